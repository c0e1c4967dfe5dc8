import json

import pytest

from gelhold import crossings

OUTPUT = """ota_settle ff_cold: v0=3.9e-09, vs=-0.3998, vf=-0.3998, settle_error_uv=0.4
row ota_settle, met on the schematic: 0.4 uV (at most 100) at ff_cold
stress ss_hot_bcs vdd=1.32: vmax_lv_v=1.43, devices_checked=212
row stress, missed on the schematic: 1.47 V (at most 1.45) at ss_hot_bcs vdd=1.32
Not a sign-off. Schematic of gelhold_bias, gelhold_ota; runs in build/crossings/x/signoff
"""


def test_output_gives_figures_and_rows():
    figures, rows = crossings.parse_output(OUTPUT)
    assert figures == [("ff_cold", {"v0": "3.9e-09", "vs": "-0.3998", "vf": "-0.3998", "settle_error_uv": "0.4"}),
                       ("ss_hot_bcs vdd=1.32", {"vmax_lv_v": "1.43", "devices_checked": "212"})]
    assert [(name, status) for name, status, _ in rows] == [("ota_settle", "met on the schematic"),
                                                            ("stress", "missed on the schematic")]


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        crossings.parse_output("ota_gain ff_cold: gain0_db=70.1, gain_swing_db\n")


@pytest.mark.parametrize("first,second,expected", [("met on the schematic", "missed on the schematic", "missed"),
                                                   ("missed on the schematic", "met on the schematic", "missed"),
                                                   ("met on the schematic", "not measured", "failed"),
                                                   ("not measured", "met on the schematic", "failed"),
                                                   ("met on the schematic", "met on the schematic", "met")])
def test_verdict_takes_the_worst_row_in_either_order(first, second, expected):
    rows = [("a", first, "1 (at most 2)"), ("b", second, "3 (at most 2)")]
    assert crossings.verdict(rows)[0] == expected


def test_no_row_is_a_failure():
    assert crossings.verdict([])[0] == "failed"


def write_corners(folder, crossing_names, own_names):
    config = folder / "crossings.toml"
    own = folder / "own.toml"
    config.write_text("".join(f'[[corner]]\nname = "{name}"\n' for name in crossing_names))
    own.write_text("".join(f'[[corner]]\nname = "{name}"\n' for name in own_names))
    return config, own


def test_crossing_corners_refuse_a_sign_off_corner(tmp_path):
    config, own = write_corners(tmp_path, ["ff_cold", "ss_hot"], ["tt", "ss_hot"])
    with pytest.raises(ValueError, match="ss_hot"):
        crossings.crossing_corners(config, own)
    config, own = write_corners(tmp_path, ["ff_cold"], ["tt", "ss_hot"])
    assert crossings.crossing_corners(config, own) == ["ff_cold"]


def test_crossing_corners_need_a_corner(tmp_path):
    config, own = write_corners(tmp_path, [], ["tt"])
    with pytest.raises(ValueError):
        crossings.crossing_corners(config, own)


def test_project_crossings_are_apart_from_sign_off():
    assert len(crossings.crossing_corners()) == 5


def test_collect_marks_missing_and_broken_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(crossings, "DOCUMENT", tmp_path / "crossings.rst")
    monkeypatch.setattr(crossings, "BENCHES", ("ota_settle", "stress"))
    monkeypatch.setattr(crossings, "crossing_corners", lambda: ["ff_cold"])
    folder = tmp_path / "runs" / "ota_settle.ff_cold"
    folder.mkdir(parents=True)
    record = {"bench": "ota_settle", "corner": "ff_cold", "commit": "abc", "date": "2026-01-01 00:00 UTC",
              "returncode": 0, "stdout": OUTPUT.splitlines()[0] + "\n" + OUTPUT.splitlines()[1] + "\n",
              "stderr": ""}
    (folder / "run.json").write_text(json.dumps(record))
    crossings.collect()
    text = (tmp_path / "crossings.rst").read_text()
    assert "settle_error_uv 0.4" in text
    assert "     - met" in text
    assert "no run" in text
    assert "     - failed" in text
