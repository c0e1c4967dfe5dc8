from pathlib import Path

import pytest

from gelhold import tables

CASES = Path(__file__).parent / "cases" / "tables"


def test_rows_split_between_the_limits_file_and_our_own():
    text = tables.render((CASES / "table.md").read_text(), (CASES / "limits.toml").read_text(), "run A")
    specification, own = text.split("Rows of our own configurations")
    assert "SFDR, 64-point record" in specification and "model distance" in specification
    assert "common-mode drift" not in specification
    assert "common-mode drift" in own and "SFDR" not in own
    assert "     - 80.5" in specification
    assert "run A" in text.splitlines()[0]


def test_empty_cells_stay_visible():
    text = tables.render((CASES / "table.md").read_text(), (CASES / "limits.toml").read_text(), "run A")
    block = text[text.index("* - model distance"):].splitlines()[:8]
    assert block[2] == "     - .."


def test_cli_joins_tables(tmp_path):
    second = tmp_path / "second.md"
    second.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                      "| noise on the schematic | at most 180 | 150 | uV | ff_hot | 140 | 150 | met on the schematic |\n")
    output = tmp_path / "out.rst"
    tables.main([str(CASES / "table.md"), str(second), str(CASES / "limits.toml"), str(output), "run B"])
    assert "noise on the schematic" in output.read_text().split("Rows of our own")[1]


@pytest.mark.parametrize("text", [
    "",
    "| Row | Limit |\n|---|---|\n| a | b |\n",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| a | b |\n",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n",
])
def test_garbled_tables_fail(text):
    with pytest.raises(ValueError):
        tables.render(text, (CASES / "limits.toml").read_text(), "run")


def test_no_locked_row_fails():
    table = (CASES / "table.md").read_text()
    with pytest.raises(ValueError):
        tables.render(table, '[[spec]]\nname = "x"\nabout = "something else"\n', "run")


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.main([str(tmp_path / "none.md"), str(CASES / "limits.toml"), str(tmp_path / "out.rst"), "run"])
