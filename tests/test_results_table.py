import pytest

from scripts import results_table

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wake-up to armed | at most 10 | 6.5 | us | ss_cold | 6.5 | 6.5 | met on the schematic |
"""


def test_renders_each_row(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE)
    block = results_table.render(table, "signoff run signoff/mintrip.toml")
    assert "| Wake-up to armed | at most 10 | 6.5 | us | ss_cold | met on the schematic |" in block


def test_garbled_row_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE + "| only | two |\n")
    with pytest.raises(ValueError):
        results_table.render(table, "run")


def test_empty_table_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("")
    with pytest.raises(ValueError):
        results_table.render(table, "run")
