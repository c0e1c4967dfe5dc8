import math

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

def reset_table(resistance, cubic, artifact, peak, label="", drift=0.0, count=16):
    lines = []
    for index in range(count):
        instant = (10 + index) * 100e-9 + 44e-9
        angle = 2 * math.pi * 7 / (16 * 100e-9) * instant
        current, quadrature = peak * math.sin(angle), peak * math.cos(angle)
        # a third-order part that grows linearly with the drive, as the deck shows
        rise = (resistance * current - 0.02 * resistance * quadrature + cubic * current**3
                + artifact * peak * (current / peak) ** 3 + drift * index)
        lines.append(f"x {label}at {instant:.6g} s: current {current:.9g} A, quadrature {quadrature:.9g} A, "
                     f"rise {rise:.9g} V")
    return lines


def reset_text(resistance, cubic, artifact=0.0, drift=0.0, count=16, peaks=(22e-6, 44e-6)):
    lines = (reset_table(resistance, cubic, artifact, peaks[0], "", drift, count)
             + reset_table(resistance, cubic, artifact, peaks[1], "doubled ", drift, count))
    return "noise line\n" + "\n".join(lines) + "\n"


@pytest.mark.parametrize("resistance, cubic, artifact", [
    (120.0, -1.2e9, 0.0), (600.0, -5e9, 0.0), (120.0, 2e9, 0.0),
    (120.0, 2e7, 1.2), (120.0, -2e7, -1.2),
])
def test_reset_fit_recovers_both_terms(resistance, cubic, artifact):
    fitted_resistance, fitted_cubic = modelbench.reset_terms(reset_text(resistance, cubic, artifact, drift=2e-6))
    assert fitted_resistance == pytest.approx(resistance, rel=1e-3)
    assert fitted_cubic == pytest.approx(cubic, rel=0.02)


def test_reset_fit_one_drive_would_take_the_linear_part_for_a_cubic():
    # 1.2 V/A at 22 uA reads as a cubic of about -2.5e9 V/A^3 from one drive alone
    rows = modelbench.table_rows(reset_text(120.0, 0.0, -1.2), modelbench.RESET_PATTERN.format(""),
                                 16, "xreset")
    _, term, peak = modelbench.reset_fit(rows)
    assert term / peak**3 == pytest.approx(-1.2 / peak**2, rel=1e-3)
    assert modelbench.reset_terms(reset_text(120.0, 0.0, -1.2))[1] == pytest.approx(0.0, abs=1e6)


def test_reset_fit_needs_every_sample():
    text = reset_text(300.0, -1e9, count=15)
    with pytest.raises(ValueError, match="found 15 table lines, expected 16"):
        modelbench.reset_terms(text)


def test_reset_fit_needs_the_doubled_drive():
    text = "\n".join(line for line in reset_text(300.0, -1e9).splitlines() if "doubled" not in line)
    with pytest.raises(ValueError, match="doubled"):
        modelbench.reset_terms(text)


def test_reset_fit_refuses_drives_in_the_wrong_order():
    with pytest.raises(ValueError, match="not larger"):
        modelbench.reset_terms(reset_text(300.0, -1e9, peaks=(44e-6, 22e-6)))


def test_reset_fit_refuses_a_garbled_rise():
    text = reset_text(300.0, -1e9).replace(" V\n", "x V\n", 1)
    with pytest.raises(ValueError):
        modelbench.reset_terms(text)


# MODEL CHECK BINS

def test_check_bins_read_in_order():
    assert modelbench.check_bins("7 19") == [7, 19]
    assert modelbench.check_bins("19 7") == [19, 7]
    assert modelbench.check_bins("") == []


@pytest.mark.parametrize("text", ["8", "33", "0", "-7", "seven", "7.5"])
def test_check_bins_refuse_bins_outside_the_record(text):
    with pytest.raises(ValueError):
        modelbench.check_bins(text)


def test_prepare_moves_the_tone(tmp_path):
    deck = modelbench.prepare("sfdr", tmp_path / "bin7", tmp_path / "header.sp", tmp_path / "cells.spice", None, 7)
    text = deck.read_text()
    assert "ffreq={7/(64*tclk)}" in text and "29/(64*tclk)" not in text
    unmoved = modelbench.prepare("sfdr", tmp_path / "bin29", tmp_path / "header.sp", tmp_path / "cells.spice", None)
    assert "ffreq={29/(64*tclk)}" in unmoved.read_text()


def test_prepare_refuses_a_deck_without_a_tone(tmp_path):
    with pytest.raises(ValueError, match="tone"):
        modelbench.prepare("settle", tmp_path / "settle", tmp_path / "header.sp", tmp_path / "cells.spice", None, 7)
