"""Listed misses"""

import pytest

from conftest import listed_misses


def test_misses_rows_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n"
                       "release1:sizing   not built\n"
                       "misses:test_one   first reason\n"
                       "misses:test_two:ss  second   reason\n")
    misses = listed_misses(pending)
    print(f"read {misses}")
    assert misses == {"test_one": "first reason", "test_two:ss": "second   reason"}


def test_pending_without_misses(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("release1:sizing   not built\n")
    assert listed_misses(pending) == {}


@pytest.mark.parametrize("row", ["misses:test_one", "misses:   a reason without a case"])
def test_misses_row_without_case_or_reason(tmp_path, row):
    pending = tmp_path / "pending"
    pending.write_text(row + "\n")
    with pytest.raises(ValueError, match="needs a case and a reason"):
        listed_misses(pending)


def test_missing_pending(tmp_path):
    with pytest.raises(FileNotFoundError):
        listed_misses(tmp_path / "pending")
