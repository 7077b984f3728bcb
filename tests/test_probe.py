"""skald.probe: the limit of a verdict function read from its verdicts (what the spec
check compares with spec.toml), on made-up verdicts."""
from __future__ import annotations

import pytest

from skald import probe as P


def test_two_sided_limit():
    assert P.two_sided(lambda x: abs(x) <= 0.05) == pytest.approx(0.05)
    assert P.two_sided(lambda x: abs(x) <= 5.0) == pytest.approx(5.0)


def test_two_sided_signs_that_disagree_give_none_both_orders():
    assert P.two_sided(lambda x: -0.05 <= x <= 0.06) is None
    assert P.two_sided(lambda x: -0.06 <= x <= 0.05) is None


def test_verdict_false_at_zero():
    assert P.boundary(lambda x: x > 1.0, 10.0) == -1.0
    assert P.two_sided(lambda x: x > 1.0) is None
    assert P.one_sided(lambda x: x > 1.0, 10.0) is None


def test_one_sided_limit_and_a_verdict_that_never_fails():
    assert P.one_sided(lambda x: x <= 2.0, 1000.0) == pytest.approx(2.0)
    assert P.one_sided(lambda x: True, 1000.0) is None
