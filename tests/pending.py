# ----------------------------------------------------------------------------
# pending.py    the project's own rows of signoff/pending
# ----------------------------------------------------------------------------

import warnings
from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def listed(key, path=PENDING):
    """The reason of the row with this key, or None."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"no pending list at {path}")
    for line in Path(path).read_text().splitlines():
        words = line.split(None, 1)
        if words and not words[0].startswith("#") and words[0] == key:
            return words[1].strip() if len(words) > 1 else ""
    return None


def miss(key, failure, path=PENDING):
    """A failing case fails unless its row lists it, and a listed case must still fail.

    A listed miss is printed as a warning, so the case stays in and keeps
    being measured without failing the run."""
    reason = listed(key, path)
    if failure and reason is None:
        pytest.fail(failure)
    if not failure and reason is not None:
        pytest.fail(f"{key} passes now; its row must leave signoff/pending")
    if not reason and reason is not None:
        pytest.fail(f"{key} is listed in signoff/pending without a reason")
    if failure:
        warnings.warn(f"{key}: {failure} (listed: {reason})")
