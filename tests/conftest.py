# ----------------------------------------------------------------------
# conftest.py  Shared fixtures of the tests
# ----------------------------------------------------------------------

import pytest

from sorrel import claims


@pytest.fixture(scope="module")
def limits():
    return claims.load_limits()
