import pytest

from gelhold import accuracy


def test_tightened_divides_reltol_by_ten():
    text = '[spice]\noptions = "method=gear reltol=1e-4"\n'
    assert 'reltol=1e-05' in accuracy.tightened(text)


def test_tightened_without_reltol_fails():
    with pytest.raises(ValueError):
        accuracy.tightened('[spice]\noptions = "method=gear"\n')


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


def test_unlimited_step_drops_the_fourth_argument():
    text, count = accuracy.unlimited_step("* deck\ntran 0.1n 8u 0 0.5n\ntran 0.1n 2.9u 0 0.5n uic\ntran 0.1n 1u\n")
    assert count == 2
    assert text.splitlines()[1:] == ["tran 0.1n 8u", "tran 0.1n 2.9u uic", "tran 0.1n 1u"]


def test_tight_benches_point_at_copies(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "benches").mkdir()
    for bench in accuracy.BENCHES:
        (tmp_path / "benches" / f"{bench}.sp").write_text(f"* {bench}\ntran 0.1n 1u 0 0.5n\n")
    config = "".join(f'[[bench]]\nname = "{bench}"\ndeck = "benches/{bench}.sp"\n' for bench in accuracy.BENCHES)
    changed = accuracy.tight_benches(config, tmp_path / "out")
    for bench in accuracy.BENCHES:
        copy = tmp_path / "out" / "benches" / f"{bench}.sp"
        assert f'deck = "{copy}"' in changed
        assert copy.read_text() == f"* {bench}\ntran 0.1n 1u\n"


def test_tight_benches_missing_deck_fails(tmp_path):
    with pytest.raises(ValueError):
        accuracy.tight_benches('[[bench]]\nname = "sfdr"\ndeck = "benches/sfdr.sp"\n', tmp_path)
