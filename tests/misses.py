import pytest


def listed_miss(reason):
    """A known miss of signoff/pending, run by make misses as a strict expected failure. Only the
    bound may fail, so that a crash or a failed run still fails the test."""
    def mark(test):
        return pytest.mark.listed_miss(pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)(test))
    return mark
