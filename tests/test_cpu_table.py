import pytest

from scripts import cpu_table

LOG = [
    "ngspice|/x/build/signoff/mintrip/spec/threshold/tt_sample_3|9.50 0.50 10.20|-b a.sp\n",
    "ngspice|/x/build/signoff/mintrip/spec/threshold/tt_sample_4|4.00 1.00 5.00|-b b.sp\n",
    "ngspice|/x/build/signoff/mintrip/spec/sleep/ff_hot|30.00 0.00 31.00|-b run.sp\n",
    "magic|/x/build/signoff/mintrip_sense/drc|1.00 0.00 2.00|-dnull\n",
    "magic|/var/tmp/signoff-abc/clone|0.50 0.50 1.00|-dnull\n",
]


def test_groups_and_sums():
    rows = cpu_table.parse(LOG)
    text = cpu_table.table(rows)
    assert "| mintrip: threshold | 2 | 15 | 15 |" in text
    assert "| mintrip: sleep | 1 | 30 | 31 |" in text
    assert "| mintrip_sense: magic (DRC, LVS, extraction) | 1 | 1 | 2 |" in text
    assert "| faults: magic on patched copies | 1 | 1 | 1 |" in text
    assert text.splitlines()[-1] == "| all tool runs | 5 | 47 | 49 |"


@pytest.mark.parametrize("order", [1, -1])
def test_largest_first_in_either_order(order):
    text = cpu_table.table(cpu_table.parse(LOG[::order]))
    names = [line.split("|")[1].strip() for line in text.splitlines()[2:-1]]
    assert names[0] == "mintrip: sleep"
    assert names[1] == "mintrip: threshold"


@pytest.mark.parametrize("line", ["ngspice|/x|9.5 0.5|-b a.sp", "ngspice|/x|a b c|-b", "ngspice"])
def test_garbled_line_fails(line):
    with pytest.raises(cpu_table.LogError):
        cpu_table.parse([line])


def test_empty_log_fails():
    with pytest.raises(cpu_table.LogError):
        cpu_table.parse(["\n"])
