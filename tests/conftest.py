import pytest


def check_failed(result, message):
    """A measurement that cannot be made exits non-zero, says why and prints no figure."""
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


@pytest.fixture
def assert_fails():
    return check_failed
