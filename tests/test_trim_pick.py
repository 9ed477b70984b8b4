# Trim code search
from pathlib import Path

import pytest

import pick

CASES = Path(__file__).resolve().parent / "cases"


def quiet(*_):
    pass


def search_file(name, target=24.0):
    return pick.search(pick.table_reader(pick.read_table(CASES / name)), target, log=quiet)


def test_known_table_gives_nearest_code():
    code, table = search_file("trim_rising.txt")
    assert code == 6
    assert pick.UNTRIMMED_CODE in table
    assert len(table) <= 5, "the walk should read few codes"


@pytest.mark.parametrize(
    "target, expected", [(23.0, 5), (23.5, 6), (15.0, 0), (15.8, 0), (16.0, 1), (40.0, 15), (37.0, 15)]
)
def test_nearest_code_on_either_side(target, expected):
    code, _ = search_file("trim_rising.txt", target)
    assert code == expected


def test_reversed_table_is_caught():
    with pytest.raises(pick.TrimError, match="reversed"):
        search_file("trim_reversed.txt")


def test_non_monotonic_reading_is_caught():
    table = pick.read_table(CASES / "trim_rising.txt")
    table[6] = 20.0
    with pytest.raises(pick.TrimError, match="not monotonic"):
        pick.search(pick.table_reader(table), 24.0, log=quiet)


def test_garbled_table_fails():
    with pytest.raises(pick.TrimError, match="garbled"):
        pick.read_table(CASES / "trim_garbled.txt")


def test_missing_reading_fails():
    with pytest.raises(pick.TrimError, match="no reading for code"):
        search_file("trim_missing.txt")


def test_reading_parsed_from_log():
    assert pick.parse_reading((CASES / "iq_log_good.txt").read_text()) == pytest.approx(24.1234)


@pytest.mark.parametrize("name", ["iq_log_garbled.txt", "iq_log_missing.txt"])
def test_bad_log_fails(name):
    with pytest.raises(pick.TrimError):
        pick.parse_reading((CASES / name).read_text(), name)


def test_code_table_round_trip(tmp_path):
    path = tmp_path / "codes.spice"
    pick.write_codes({0: 7, 1: 11, 2: 4}, {0: 24.2, 1: 23.9}, path)
    assert pick.table_codes(path) == {0: 7, 1: 11, 2: 4}
    assert "not searched yet" in path.read_text()
