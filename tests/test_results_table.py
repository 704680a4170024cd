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
    assert "| Wake-up to armed | at most 10 | 6.5 | us | ss_cold | extracted core | met |" in block


MODEL_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| {about} | at most 40 | 9.439 | mV | tt | 0.569 | 9.439 | met on the schematic |
"""


def test_each_row_says_where_its_figure_comes_from(tmp_path):
    config = results_table.datasheet_table.config(results_table.ROOT / "signoff" / "mintrip.toml")
    abouts = {spec["figure"]: spec["about"] for spec in config["spec"]}
    found = results_table.origins(config)
    assert found[abouts["model.vint_error_mv"]] == "model against the extracted core"
    assert found[abouts["model_sweep.margin_mv"]] == "model"
    assert found[abouts["diagnosis.margin_mv"]] == "extracted core"
    assert found[abouts["bias.ig_na"]] == "schematic"
    table = tmp_path / "table.md"
    table.write_text(MODEL_TABLE.format(about=abouts["model.vint_error_mv"]))
    block = results_table.render(table, "run")
    assert "| model against the extracted core | met |" in block


def test_row_missing_from_the_configuration_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(MODEL_TABLE.format(about="a row that no configuration holds"))
    with pytest.raises(ValueError):
        results_table.render(table, "run")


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
