# A test file for tests/test_pending.py: three expected failures in the forms pytest takes, and one
# test that is not one. It is read as text and never collected (its name does not start with test_).
import pytest


@pytest.mark.xfail(strict=True, reason="listed")
def test_marked_and_listed():
    assert False


@pytest.mark.xfail(reason="not listed")
def test_marked_not_listed():
    assert False


@pytest.mark.xfail
def test_marked_bare():
    assert False


@pytest.mark.parametrize("x", [1])
def test_not_marked(x):
    assert x
