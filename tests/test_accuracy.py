import math

import numpy as np
import pytest

from gelhold import accuracy, spectrum

CONFIG = '[spice]\noptions = "method=gear reltol=1e-4"\n\n[library]\ncells = ["a"]\n'


def test_spice_options_sets_reltol_and_adds_vntol():
    changed = accuracy.spice_options(CONFIG, reltol=1e-6, vntol=1e-8)
    assert 'options = "method=gear reltol=1e-06 vntol=1e-08"' in changed
    assert changed.endswith('[library]\ncells = ["a"]\n')


def test_spice_options_replaces_a_vntol_and_keeps_what_is_not_given():
    text = CONFIG.replace("reltol=1e-4", "reltol=1e-4 vntol=1e-6")
    assert 'options = "method=gear reltol=1e-4 vntol=1e-09"' in accuracy.spice_options(text, vntol=1e-9)
    assert accuracy.spice_options(CONFIG) == CONFIG


@pytest.mark.parametrize("text", ['[spice]\noptions = "method=gear"\n', '[library]\noptions = "reltol=1e-4"\n',
                                  '[spice]\ninit = []\n'])
def test_spice_options_without_reltol_fails(text):
    with pytest.raises(ValueError):
        accuracy.spice_options(text, reltol=1e-5)


def test_spice_options_refuses_a_garbled_value():
    with pytest.raises(ValueError):
        accuracy.spice_options(CONFIG, reltol="1e-5")
    with pytest.raises(ValueError):
        accuracy.spice_options(CONFIG, vntol=-1e-8)


def test_option_value():
    assert accuracy.option_value(CONFIG, "reltol") == "1e-4"
    assert accuracy.option_value(CONFIG, "vntol") is None


def test_step_bound_replaces_the_fourth_argument():
    text = accuracy.step_bound("* deck\ntran 0.1n 8u 0 0.5n\ntran 0.1n 2.9u 0 0.5n uic\ntran 0.1n 1u\n", "0.05n")
    assert text.splitlines()[1:] == ["tran 0.1n 8u 0 0.05n", "tran 0.1n 2.9u 0 0.05n uic", "tran 0.1n 1u"]


def test_step_bound_fails_without_a_bounded_tran_or_a_number():
    with pytest.raises(ValueError):
        accuracy.step_bound("* deck\ntran 0.1n 1u\n", "0.05n")
    with pytest.raises(ValueError):
        accuracy.step_bound("tran 0.1n 1u 0 0.5n\n", "fine")


def bench_config(tmp_path, benches=("sfdr", "function")):
    (tmp_path / "benches").mkdir(exist_ok=True)
    for bench in benches:
        (tmp_path / "benches" / f"{bench}.sp").write_text(f"* {bench}\ntran 0.1n 1u 0 0.5n\n")
    return CONFIG + "".join(f'\n[[bench]]\nname = "{bench}"\ndeck = "benches/{bench}.sp"\n' for bench in benches)


def test_rung_config_points_at_copies(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    rung = accuracy.RUNGS[3]
    changed = accuracy.rung_config(bench_config(tmp_path), rung, tmp_path / "out", ("sfdr", "function"))
    assert 'reltol=1e-06 vntol=1e-08' in changed
    for bench in ("sfdr", "function"):
        copy = tmp_path / "out" / "benches" / f"{bench}.sp"
        assert f'deck = "{copy}"\nminutes = {accuracy.MINUTES:.1f}' in changed
        assert copy.read_text() == f"* {bench}\ntran 0.1n 1u 0 0.05n\n"


def test_rung_zero_keeps_the_numerics_and_decks(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    text = bench_config(tmp_path)
    changed = accuracy.rung_config(text, accuracy.RUNGS[0], tmp_path / "out", ("sfdr",))
    assert changed == text.replace('deck = "benches/sfdr.sp"', f'deck = "benches/sfdr.sp"\nminutes = {accuracy.MINUTES:.1f}')
    assert not (tmp_path / "out").exists()


def test_rung_config_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError):
        accuracy.rung_config(bench_config(tmp_path, ("sfdr",)), accuracy.RUNGS[1], tmp_path / "out", ("sfdr", "settle"))


def test_settings_in_words():
    deck = "tran 0.1n 7.2u 0 0.5n\n"
    assert accuracy.settings(CONFIG, deck, accuracy.RUNGS[0]) == "reltol 1e-4, step 0.5 ns"
    assert accuracy.settings(CONFIG, deck, accuracy.RUNGS[4]) == "reltol 1e-7, step 0.02 ns, vntol 1e-9"


def test_the_ladder_tightens():
    rungs = accuracy.RUNGS
    assert rungs[0] == accuracy.Rung()
    for lower, upper in zip(rungs[1:], rungs[2:]):
        assert upper.reltol <= lower.reltol
        assert float(upper.step_bound[:-1]) <= float(lower.step_bound[:-1])


# THE RULE

@pytest.mark.parametrize("first, second, floor, expected", [
    (105.0, 105.5, -120.0, True),
    (105.0, 106.5, -120.0, False),   # more than 1 dB apart
    (105.0, 105.0, -112.0, False),   # 7 dB above the difference
    (105.0, 105.0, -115.0, True),    # 10 dB exactly
    (104.0, 105.0, -114.5, False),   # the higher SFDR is 9.5 dB above the difference
    (104.0, 104.9, -115.0, True),
    (104.0, 104.0, -math.inf, True),  # equal records
])
def test_converged_in_both_orders(first, second, floor, expected):
    assert accuracy.converged(first, second, floor) is expected
    assert accuracy.converged(second, first, floor) is expected


@pytest.mark.parametrize("first, second, floor", [
    (None, 105.0, -120.0), (105.0, "105", -120.0), (math.nan, 105.0, -120.0), (105.0, math.inf, -120.0),
    (105.0, 105.0, None), (105.0, 105.0, math.nan), (105.0, 105.0, math.inf), (105.0, 105.0, "-120"),
])
def test_converged_refuses_missing_or_garbled_figures(first, second, floor):
    with pytest.raises(ValueError):
        accuracy.converged(first, second, floor)


def record(spur_dbc, spur_bin=23, length=64):
    index = np.arange(length)
    tone = 0.4 * np.sin(2 * np.pi * 29 * index / length + 0.3)
    return tone + 0.4 * 10 ** (spur_dbc / 20) * np.sin(2 * np.pi * spur_bin * index / length + 1.1)


def step(samples):
    return accuracy.Step(spectrum.analyse(samples), samples, 1.0)


def test_judge_finds_the_first_converged_rung():
    # rung 0 has an error spur at bin 11 of -98 dBc; rungs 1 to 3 agree to the microvolt
    spur = record(-105.0)
    steps = [step(spur + record(-98.0, 11) - record(-400.0, 11)), step(spur), step(spur + 1e-9),
             step(spur + 2e-9 * np.cos(np.arange(64)))]
    verdicts = accuracy.judge(steps)
    assert [flag for _, flag in verdicts] == [False, True, True, False]
    assert verdicts[0][0] == pytest.approx(-98.0, abs=0.1)
    assert verdicts[1][0] < -250.0  # a DC step alone, down to rounding
    assert verdicts[3][0] is None
    assert accuracy.first_converged(verdicts) == 1


def test_judge_leaves_a_failed_run_and_its_neighbour_unjudged():
    spur = record(-105.0)
    steps = [step(spur), accuracy.Step(error="timestep too small"), step(spur)]
    assert accuracy.judge(steps) == [(None, False), (None, False), (None, False)]
    assert accuracy.first_converged(accuracy.judge(steps)) is None


def test_ladder_step_without_its_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(accuracy, "simulate", lambda *args: ({"sfdr_db": 104.5}, 1.0))
    result = accuracy.ladder_step(tmp_path / "rung.toml", "tt", tmp_path / "tt_rung0")
    assert result.analysis is None and "sfdr.raw" in result.error


def test_ladder_step_with_a_garbled_record_fails(tmp_path, monkeypatch):
    folder = tmp_path / "tt_rung0" / "spec" / "sfdr" / "tt"
    folder.mkdir(parents=True)
    (folder / "sfdr.raw").write_bytes(b"Title: cut short\nNo. Variables: 9\n")
    monkeypatch.setattr(accuracy, "simulate", lambda *args: ({"sfdr_db": 104.5}, 1.0))
    result = accuracy.ladder_step(tmp_path / "rung.toml", "tt", tmp_path / "tt_rung0")
    assert result.analysis is None and result.error


def test_ladder_step_without_figures_fails(tmp_path, monkeypatch):
    def failed(*args):
        return accuracy.figures("sfdr tt: ngspice: Error: timestep too small\n", "sfdr")
    monkeypatch.setattr(accuracy, "simulate", failed)
    assert "no figures" in accuracy.ladder_step(tmp_path / "rung.toml", "tt", tmp_path / "tt_rung0").error


# THE OTHER BENCHES

def test_figures_reads_the_bench_line():
    output = "sfdr tt: sfdr_db=86.867, spur_bin=23\nrow sfdr, met on the schematic: 86.9 dB\n"
    assert accuracy.figures(output, "sfdr") == {"sfdr_db": 86.867, "spur_bin": 23.0}


def test_figures_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        accuracy.figures("settle tt: ngspice: Error: timestep too small\n", "sfdr")
    with pytest.raises(ValueError):
        accuracy.figures("sfdr tt: sfdr_db=lots\n", "sfdr")


def test_moved_by_decibels_and_percent():
    assert accuracy.moved("sfdr_db", 70.0, 71.2)
    assert not accuracy.moved("sfdr_db", 70.0, 70.5)
    assert accuracy.moved("settle_error_uv", 100.0, 85.0)
    assert accuracy.moved("settle_error_uv", 85.0, 100.0)
    assert not accuracy.moved("settle_error_uv", 100.0, 95.0)


def test_bench_table_counts_moved_and_failed():
    results = {"settle": (({"settle_error_uv": 2.0, "cm_drift_mv": 0.05}, 1.0),
                          ({"settle_error_uv": 1.5, "cm_drift_mv": 0.05}, 2.0)),
               "power": (("power: no figures in the output of signoff sim", None), ({"power_mw": 0.6}, 1.0))}
    lines, failures = accuracy.bench_table(results, ["reltol 1e-4, step 0.5 ns", "reltol 1e-05, step 0.1 ns"])
    assert failures == 2
    assert "| settle | settle_error_uv | 2 | 1.5 | yes |" in lines
    assert "| settle | cm_drift_mv | 0.05 | 0.05 | no |" in lines
