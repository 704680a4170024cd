import pytest

from scripts import datasheet_table

VALUES = """row,where,value,unit,netlist
armed,ss_cold vhv=8.0,6.5,us,schematic
sleep_current,ff_hot,158.0,nA,schematic
margin,tt vhv=8.0,493.0,mV,schematic
margin,tt vhv=10.0,627.0,mV,schematic
margin,ff_hot vhv=10.0,207.0,mV,schematic
"""

CONFIG = {
    "spec": [
        {"name": "armed", "figure": "timing.armed_us", "max": 10, "unit": "us"},
        {"name": "margin", "figure": "diagnosis.margin_mv", "min": 250, "unit": "mV"},
        {"name": "model", "figure": "model.vint_error_mv", "max": 40, "unit": "mV"},
    ],
    "bench": [
        {"name": "timing", "deck": "benches/timing.sp"},
        {"name": "diagnosis", "command": "python3 benches/diagnosis.py",
         "cell": ["mintrip_bias", "mintrip_sense"]},
    ],
    "cell": [{"name": "mintrip_sense", "layout": "build/layout/mintrip_sense.gds"}],
}


def table(tmp_path, text=VALUES):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return datasheet_table.render(CONFIG, datasheet_table.values(path), "run")


def test_each_corner_in_its_column(tmp_path):
    block = table(tmp_path)
    assert "| armed | <= 10 | us |  | 6.5 |  | extracted core | met |" in block
    assert "| margin | >= 250 | mV | 493 to 627 |  | 207 | extracted core | missed |" in block


def test_least_and_greatest_in_either_order(tmp_path):
    swapped = VALUES.replace("493.0", "X").replace("627.0", "493.0").replace("X", "627.0")
    assert "493 to 627" in table(tmp_path, swapped)


def test_row_without_bench_is_not_measured(tmp_path):
    assert "| model | <= 40 | mV |  |  |  | no bench | not measured |" in table(tmp_path)


def test_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError):
        table(tmp_path, VALUES + "armed,tt,six,us,schematic\n")
    with pytest.raises(ValueError):
        table(tmp_path, "name,value\narmed,6.5\n")
