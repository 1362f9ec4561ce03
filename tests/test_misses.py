# ==============================================================
# test_misses.py  Listed misses read from the pending list
# ==============================================================

import pytest

from conftest import PENDING, listed_misses

NODE = "tests/test_x.py::test_y[a-b]"


def test_rows_by_node_id():
    text = f"uglift:spec:row  a figure\n# comment\n{NODE}  x\ntest:{NODE}  too slow\n"
    assert listed_misses(text) == {NODE: "too slow"}


def test_row_without_reason_fails():
    with pytest.raises(ValueError, match="no reason"):
        listed_misses(f"test:{NODE}\n")


def test_row_without_node_id_fails():
    with pytest.raises(ValueError, match="no test node id"):
        listed_misses("test:tests/test_x.py  a reason\n")


def test_row_given_twice_fails():
    with pytest.raises(ValueError, match="listed twice"):
        listed_misses(f"test:{NODE}  one\ntest:{NODE}  two\n")


def test_pending_list_reads():
    assert all("::" in node for node in listed_misses(PENDING.read_text()))
