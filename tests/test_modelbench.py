import math

import numpy as np
import pytest

from gelhold import modelbench

SCHEMATIC = """* cells
.subckt gelhold_sampler INP INN OUTP OUTN XP XN VX PH1 PH1B PH1E PH2 PH2B VDD VSS
XBIP INP AP PH1 PH1B VDD VSS gelhold_bootswitch
XMRP XP PH1E VX VSS sg13_lv_nmos w=4u l=0.13u
.ends
"""

EXTRACTED = """* cells
.subckt gelhold_sampler INP INN OUTP OUTN XP XN VX PH1 PH1B PH1E PH2 PH2B VDD VSS
X0 AP xbip_gate INP xbip_well sg13_lv_nmos w=2u l=0.13u
X1 xbip_top PH1B VDD xbip_top sg13_hv_pmos w=1u l=0.45u
C0 xbip_gate VSS 1.2f
.ends
.subckt gelhold_ota INP INM OUTP OUTN CMFB VBP VBPC VBNC VBN VDD VSS
.ends
"""


# NETLIST KIND

def test_schematic_sampler_keeps_hierarchical_names():
    nodes = modelbench.extracted_nodes(SCHEMATIC)
    assert nodes is None
    text = ".ic v(xsamp.xbip.gate)=1"
    assert modelbench.map_inner_names(text, nodes) == text


def test_extracted_sampler_names_are_flattened():
    nodes = modelbench.extracted_nodes(EXTRACTED)
    assert "xbip_gate" in nodes and "ap" in nodes
    text = ".ic v(xsamp.xbip.gate)=1 v(xsamp.ap)=0.6 v(xperi.cmfb)=0.4"
    assert modelbench.map_inner_names(text, nodes) == ".ic v(xsamp.xbip_gate)=1 v(xsamp.ap)=0.6 v(xperi.cmfb)=0.4"


def test_unknown_inner_name_fails():
    nodes = modelbench.extracted_nodes(EXTRACTED)
    with pytest.raises(ValueError, match="xbfp_gate"):
        modelbench.map_inner_names("save v(xsamp.xbfp.gate)", nodes)


def test_missing_drawn_cell_fails():
    with pytest.raises(ValueError, match="gelhold_sampler"):
        modelbench.extracted_nodes(".subckt gelhold_ota A B\n.ends\n")


# DECKS

def test_includes_are_written_in_place(tmp_path):
    (tmp_path / "inner.sp").write_text("C1 a 0 1p\n.include /opt/kit/models.lib\n")
    (tmp_path / "deck.sp").write_text("title\n.include inner.sp\nR1 a 0 1k\n")
    lines = modelbench.inline(tmp_path / "deck.sp", root=tmp_path)
    assert lines == ["title", "C1 a 0 1p", ".include /opt/kit/models.lib", "R1 a 0 1k"]


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include nowhere.sp\n")
    with pytest.raises(FileNotFoundError, match="nowhere.sp"):
        modelbench.inline(tmp_path / "deck.sp", root=tmp_path)


# TABLES AND FIGURES

def test_table_reads_levels_and_values_in_order():
    text = "ron at 0.34 V: 51.2\nnoise\nron at 0.91 V: 53.1\n"
    assert modelbench.table_rows(text, r"^ron at (\S+) V: (\S+)$", 2, "bootswitch") == [(0.34, 51.2), (0.91, 53.1)]


def test_short_table_fails():
    with pytest.raises(ValueError, match="found 1 table lines, expected 2"):
        modelbench.table_rows("ron at 0.34 V: 51.2\n", r"^ron at (\S+) V: (\S+)$", 2, "bootswitch")


def test_garbled_table_value_fails():
    with pytest.raises(ValueError):
        modelbench.table_rows("ron at 0.34 V: 5x1.2\nron at 0.4 V: 51\n", r"^ron at (\S+) V: (\S+)$", 2, "bootswitch")


def test_missing_figure_fails():
    values = modelbench.figures("slew_v_per_us = 46.2\nsettle_error_uv = 0.6\n")
    assert values["slew_v_per_us"] == 46.2
    with pytest.raises(ValueError, match="tau_ns"):
        modelbench.figure(values, "tau_ns", "ota_settle")


# X RESET SWITCH FIT

def reset_text(resistance, cubic, drift=0.0, count=16, peak=16e-6):
    lines = []
    for index in range(count):
        instant = (10 + index) * 100e-9 + 44e-9
        angle = 2 * math.pi * 7 / (16 * 100e-9) * instant
        current, quadrature = peak * math.sin(angle), peak * math.cos(angle)
        rise = resistance * current - 0.02 * resistance * quadrature + cubic * current**3 + drift * index
        lines.append(f"x at {instant:.6g} s: current {current:.9g} A, quadrature {quadrature:.9g} A, "
                     f"rise {rise:.9g} V")
    return "noise line\n" + "\n".join(lines) + "\n"


@pytest.mark.parametrize("resistance, cubic", [(300.0, -1.2e9), (600.0, -5e9), (300.0, 2e9)])
def test_reset_fit_recovers_both_terms(resistance, cubic):
    fitted_resistance, fitted_cubic = modelbench.reset_terms(reset_text(resistance, cubic, drift=2e-6))
    assert fitted_resistance == pytest.approx(resistance, rel=1e-3)
    assert fitted_cubic == pytest.approx(cubic, rel=0.02)


def test_reset_fit_needs_every_sample():
    text = reset_text(300.0, -1e9, count=15)
    with pytest.raises(ValueError, match="found 15 table lines, expected 16"):
        modelbench.reset_terms(text)


def test_reset_fit_refuses_a_garbled_rise():
    text = reset_text(300.0, -1e9).replace(" V\n", "x V\n", 1)
    with pytest.raises(ValueError):
        modelbench.reset_terms(text)


# MODEL CHECK BINS

def test_check_bins_read_in_order():
    assert modelbench.check_bins("7 19") == [7, 19]
    assert modelbench.check_bins("19 7") == [19, 7]
    assert modelbench.check_bins("") == []


def test_check_bins_take_undersampled_tones():
    assert modelbench.check_bins("7 137") == [7, 137]
    assert modelbench.check_bins("33 159") == [33, 159]


@pytest.mark.parametrize("text", ["8", "160", "161", "0", "-7", "seven", "7.5", "7 138"])
def test_check_bins_refuse_bins_outside_the_record(text):
    with pytest.raises(ValueError):
        modelbench.check_bins(text)


def test_prepare_moves_the_tone_above_the_sample_rate(tmp_path):
    deck = modelbench.prepare("sfdr", tmp_path / "bin137", tmp_path / "header.sp", tmp_path / "cells.spice", None,
                              137, record=True)
    assert "ffreq={137/(64*tclk)}" in deck.read_text()


def test_prepare_moves_the_tone(tmp_path):
    deck = modelbench.prepare("sfdr", tmp_path / "bin7", tmp_path / "header.sp", tmp_path / "cells.spice", None, 7)
    text = deck.read_text()
    assert "ffreq={7/(64*tclk)}" in text and "29/(64*tclk)" not in text
    unmoved = modelbench.prepare("sfdr", tmp_path / "bin29", tmp_path / "header.sp", tmp_path / "cells.spice", None)
    assert "ffreq={29/(64*tclk)}" in unmoved.read_text()


def test_prepare_refuses_a_deck_without_a_tone(tmp_path):
    with pytest.raises(ValueError, match="tone"):
        modelbench.prepare("settle", tmp_path / "settle", tmp_path / "header.sp", tmp_path / "cells.spice", None, 7)


# CONVERGED RECORD AND FROZEN INPUT

SFDR_DECK = """* sfdr
.param famp=0.2 ffreq={29/(64*tclk)}
VINP vinp 0 SIN({vdd/2} {famp} {ffreq})
VINN vinn 0 SIN({vdd/2} {-famp} {ffreq})
.control
tran 0.1n 7.2u 0 0.5n
.endc
"""


def test_converged_record_tightens_the_step_bound_and_reltol():
    body = modelbench.converged(SFDR_DECK, "sfdr")
    assert body.startswith(".option reltol=1e-6\n")
    assert "tran 0.1n 7.2u 0 0.05n" in body and "0.5n" not in body


def test_converged_record_needs_exactly_one_bounded_tran():
    with pytest.raises(ValueError, match="found 0 tran lines"):
        modelbench.converged(SFDR_DECK.replace("tran 0.1n 7.2u 0 0.5n", "tran 0.1n 7.2u"), "sfdr")
    with pytest.raises(ValueError, match="found 2 tran lines"):
        modelbench.converged(SFDR_DECK + "tran 0.1n 1u 0 0.5n\n", "sfdr")


def pwl_points(line):
    numbers = [float(word) for word in line[line.index("PWL(") + 4:line.rindex(")")].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_frozen_sources_hold_the_sine_at_each_sampling_instant():
    instants = [50.5e-9 + index * 100e-9 for index in range(4)]
    frequency = 29 / 6.4e-6
    positive, negative = modelbench.frozen_sources(instants, 0.6, 0.4, frequency).splitlines()
    assert positive.startswith("VINP vinp 0 PWL(") and negative.startswith("VINN vinn 0 PWL(")
    points = pwl_points(positive)
    for index, instant in enumerate(instants):
        level = 0.6 + 0.2 * math.sin(2 * math.pi * frequency * instant)
        times, values = zip(*points)
        assert abs(float(np.interp(instant, times, values)) - level) < 1e-12
    # the step of sample 2 lies in the middle of the hold after sample 1, 0.2 ns wide
    edges = [time for time, _ in points[1:]]
    assert abs(edges[2] - (instants[1] + 25e-9 - 0.1e-9)) < 1e-15
    assert abs(edges[3] - (instants[1] + 25e-9 + 0.1e-9)) < 1e-15
    for (time_p, value_p), (time_n, value_n) in zip(points, pwl_points(negative)):
        assert time_p == time_n and abs(value_p + value_n - 1.2) < 1e-12


def test_frozen_sources_refuse_too_few_or_crowded_instants():
    with pytest.raises(ValueError, match="at least two"):
        modelbench.frozen_sources([50e-9], 0.6, 0.4, 1e6)
    with pytest.raises(ValueError, match="a clock period apart"):
        modelbench.frozen_sources([50e-9, 60e-9], 0.6, 0.4, 1e6)


def test_freeze_replaces_both_input_sources_in_place():
    text = modelbench.freeze(SFDR_DECK, "VINP vinp 0 PWL(0 0.7)\nVINN vinn 0 PWL(0 0.5)")
    assert "SIN(" not in text
    lines = text.splitlines()
    assert lines[2] == "VINP vinp 0 PWL(0 0.7)" and lines[3] == "VINN vinn 0 PWL(0 0.5)"
    assert lines[4].startswith(".control")


def test_freeze_needs_both_sources():
    with pytest.raises(ValueError, match="found 1 input sources"):
        modelbench.freeze(SFDR_DECK.replace("VINN", "* VINN"), "VINP vinp 0 PWL(0 0.7)")


def test_switch_takes_zero_or_one_only():
    assert modelbench.switch("1", "X") is True and modelbench.switch("0", "X") is False
    for text in ("", "2", "yes"):
        with pytest.raises(ValueError, match="must be 0 or 1"):
            modelbench.switch(text, "X")
