from pathlib import Path

import pytest

from gelhold import tables

CASES = Path(__file__).parent / "cases" / "tables"


def test_rows_split_between_the_limits_file_and_our_own():
    text = tables.render([((CASES / "table.md").read_text(), "extracted")], (CASES / "limits.toml").read_text(), "run A")
    specification, own = text.split("Rows of our own configurations")
    assert "SFDR, 64-point record" in specification and "model distance" in specification
    assert "common-mode drift" not in specification
    assert "common-mode drift" in own and "SFDR" not in own
    assert "     - 80.5" in specification
    assert "     - extracted" in specification
    assert "run A" in text.splitlines()[0]


def test_row_with_no_figure_has_no_source():
    text = tables.render([((CASES / "table.md").read_text(), "extracted")], (CASES / "limits.toml").read_text(), "run")
    block = text[text.index("* - model distance"):].splitlines()[:9]
    assert block[-1] == "     - none"


def test_empty_cells_stay_visible():
    text = tables.render([((CASES / "table.md").read_text(), "extracted")], (CASES / "limits.toml").read_text(), "run A")
    block = text[text.index("* - model distance"):].splitlines()[:9]
    assert block[2] == "     - .."


def test_cli_joins_tables(tmp_path):
    second = tmp_path / "second.md"
    second.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                      "| noise on the schematic | at most 180 | 150 | uV | ff_hot | 140 | 150 | met on the schematic |\n")
    output = tmp_path / "out.rst"
    tables.main([f"{CASES / 'table.md'}=extracted", f"{second}=schematic", str(CASES / "limits.toml"), str(output),
                 "run B"])
    own = output.read_text().split("Rows of our own")[1]
    assert "noise on the schematic" in own
    assert own.index("     - schematic") > own.index("noise on the schematic")


@pytest.mark.parametrize("text", [
    "",
    "| Row | Limit |\n|---|---|\n| a | b |\n",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| a | b |\n",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n",
])
def test_garbled_tables_fail(text):
    with pytest.raises(ValueError):
        tables.render([(text, "extracted")], (CASES / "limits.toml").read_text(), "run")


def test_no_locked_row_fails():
    table = (CASES / "table.md").read_text()
    with pytest.raises(ValueError):
        tables.render([(table, "extracted")], '[[spec]]\nname = "x"\nabout = "something else"\n', "run")


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.main([f"{tmp_path / 'none.md'}=extracted", str(CASES / "limits.toml"), str(tmp_path / "out.rst"), "run"])


def test_table_without_source_fails():
    with pytest.raises(ValueError):
        tables.render([((CASES / "table.md").read_text(), "")], (CASES / "limits.toml").read_text(), "run")


def test_rows_of_schematic_benches_are_marked():
    config = '[[spec]]\nname = "drift"\nfigure = "ota_gain.cm_drift_mv"\nabout = "held output common-mode drift"\n'
    limits = (CASES / "limits.toml").read_text().replace('name = "sfdr"', 'name = "sfdr"\nfigure = "sfdr.sfdr_db"')
    limits = limits.replace('name = "model"', 'name = "model"\nfigure = "model.sfdr_gap_db"')
    text = tables.render([((CASES / "table.md").read_text(), "extracted")], limits, "run", {"ota_gain"}, [config])
    own = text.split("Rows of our own")[1]
    specification = text.split("Rows of our own")[0]
    assert own.rstrip().splitlines()[-1] == "     - schematic"
    assert "     - extracted" in specification


def test_unknown_row_with_schematic_benches_fails():
    with pytest.raises(ValueError, match="no configuration"):
        tables.render([((CASES / "table.md").read_text(), "extracted")], (CASES / "limits.toml").read_text(), "run",
                      {"ota_gain"}, [])


def test_rows_of_model_benches_are_marked():
    limits = (CASES / "limits.toml").read_text().replace('name = "sfdr"', 'name = "sfdr"\nfigure = "sfdr.sfdr_db"')
    limits = limits.replace('name = "model"', 'name = "model"\nfigure = "model.sfdr_gap_db"')
    table = (CASES / "table.md").read_text().replace("| model distance | at most 3 |  | dB |  |  |  | not measured |",
                                                     "| model distance | at most 3 | 1.5 | dB | tt | 0.9 | 1.5 | met |")
    config = '[[spec]]\nname = "drift"\nfigure = "sfdr.cm_drift_mv"\nabout = "held output common-mode drift"\n'
    text = tables.render([(table, "extracted")], limits, "run", (), [config], {"model"})
    specification = text.split("Rows of our own")[0]
    model_row = specification.split("model distance")[1]
    sfdr_row = specification.split("SFDR, 64-point record")[1].split("model distance")[0]
    assert model_row.rstrip().splitlines()[-1] == "     - model"
    assert sfdr_row.rstrip().splitlines()[-2] == "     - extracted"
