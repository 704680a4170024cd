import pytest

from benches import sequencer

GOOD = "unknown_outputs = 0\nfailures = 0\n98 passed, 0 failed\n"


def test_parses_a_clean_log():
    assert sequencer.parse(GOOD, 0) == {"failures": 0, "unknown_outputs": 0}


def test_failed_checks_are_counted():
    log = "unknown_outputs = 0\nfailures = 2\n96 passed, 2 failed\n"
    assert sequencer.parse(log, 1)["failures"] == 2


@pytest.mark.parametrize("log", [
    "",
    "failures = 0\n98 passed, 0 failed\n",
    "unknown_outputs = 0\nfailures = 0\n",
    "unknown_outputs = 0\nfailures = 0\nfailures = 0\n98 passed, 0 failed\n",
    "unknown_outputs = 0\nfailures = 0\n97 passed, 1 failed\n",
])
def test_incomplete_or_inconsistent_logs_fail(log):
    with pytest.raises(ValueError):
        sequencer.parse(log, 0)


def test_crash_without_failed_check_fails():
    with pytest.raises(ValueError):
        sequencer.parse(GOOD, 1)
