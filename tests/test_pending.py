# ----------------------------------------------------------------------------
# test_pending.py    listed misses of the project's own tests
# ----------------------------------------------------------------------------

import pytest

import pending

ROWS = """# a comment
vudra_central:faults:c2r_no_keeper         miss: a signoff row
test:case_listed                           miss: 2.7 % over the test's 2 %
test:case_bare
"""


@pytest.fixture
def rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text(ROWS)
    return path


def test_listed_reason(rows):
    assert pending.listed("test:case_listed", rows) == "miss: 2.7 % over the test's 2 %"
    assert pending.listed("test:case_other", rows) is None
    assert pending.listed("#", rows) is None


def test_listed_miss_warns(rows):
    with pytest.warns(UserWarning, match="test:case_listed: off by 3 %"):
        pending.miss("test:case_listed", "off by 3 %", rows)


def test_unlisted_miss_fails(rows):
    with pytest.raises(pytest.fail.Exception, match="off by 3 %"):
        pending.miss("test:case_other", "off by 3 %", rows)


def test_listed_case_that_passes_fails(rows):
    with pytest.raises(pytest.fail.Exception, match="passes now"):
        pending.miss("test:case_listed", None, rows)


def test_row_without_reason_fails(rows):
    with pytest.raises(pytest.fail.Exception, match="without a reason"):
        pending.miss("test:case_bare", "off by 3 %", rows)


def test_unlisted_pass(rows):
    pending.miss("test:case_other", None, rows)


def test_missing_list(tmp_path):
    with pytest.raises(FileNotFoundError, match="no pending list"):
        pending.miss("test:case_listed", "off by 3 %", tmp_path / "absent")
