import os
import shutil

import pytest

from avens import ROOT


@pytest.fixture
def work(tmp_path):
    return tmp_path


def pytest_configure(config):
    if not os.environ.get("PDK_ROOT"):
        raise pytest.UsageError("PDK_ROOT is not set")
