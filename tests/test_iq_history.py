# Trim history run
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import iq_history  # noqa: E402
from pick import TrimError

CASES = Path(__file__).resolve().parent / "cases"


def test_good_log_gives_three_currents():
    figures = iq_history.parse_history((CASES / "history_log_good.txt").read_text(), "good")
    assert figures["history_codes"] == 8 * 256 + 0 * 16 + 15
    assert figures["history_second_ua"] == pytest.approx(22.0936)


def test_missing_reading_is_caught():
    with pytest.raises(TrimError, match="history_third_ua"):
        iq_history.parse_history((CASES / "history_log_missing.txt").read_text(), "missing")


def test_garbled_reading_is_caught():
    with pytest.raises(TrimError, match="history_second_ua"):
        iq_history.parse_history((CASES / "history_log_garbled.txt").read_text(), "garbled")


def test_deck_reads_codes_8_0_15():
    assert iq_history.deck_codes() == [8, 0, 15]
