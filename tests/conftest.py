import os

import pytest

from noskip import (pytest_collectreport, pytest_runtest_logreport, pytest_sessionfinish,  # noqa: F401
                    pytest_terminal_summary)


@pytest.fixture
def work(tmp_path):
    return tmp_path


def pytest_configure(config):
    if not os.environ.get("PDK_ROOT"):
        raise pytest.UsageError("PDK_ROOT is not set")
