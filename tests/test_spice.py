# ==========================================================================
# test_spice.py  logical lines of a SPICE file
# ==========================================================================

import pytest

from measurement.spice import logical_lines


def test_comments_dropped_and_continuations_joined():
    text = "* title\nr1 a b 1k ; load\n+ m=2\n\n  * indented comment\nc1 b 0 1p\n"
    assert logical_lines(text) == ["r1 a b 1k  m=2", "c1 b 0 1p"]


def test_continuation_with_nothing_to_continue_fails():
    with pytest.raises(ValueError):
        logical_lines("+ r1 a b 1k\n")
