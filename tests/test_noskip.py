"""The session fails when any test is skipped or xfailed (tests/noskip.py, loaded by conftest.py): an inner
pytest with the plugin on tests/cases/inner_skip.py fails with one skip, fails with one xfail, and passes
with neither."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent


def _inner(case, tmp_path):
    """The inner session: a copy of the case module alone in tmp_path, the plugin and no conftest."""
    shutil.copy(HERE / "cases" / "inner_skip.py", tmp_path / "inner_skip.py")
    env = {**os.environ, "AVENS_INNER": case, "PYTHONPATH": str(HERE)}
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "noskip", "-p", "no:cacheprovider",
                           "--noconftest", "--rootdir", str(tmp_path), "inner_skip.py"],
                          cwd=tmp_path, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("case", ["skip", "xfail"])
def test_one_skip_or_xfail_fails_the_session(case, tmp_path):
    r = _inner(case, tmp_path)
    assert r.returncode == pytest.ExitCode.TESTS_FAILED, r.stdout
    assert "1 tests skipped or xfailed" in r.stdout and "inner_skip.py::test_case" in r.stdout, r.stdout


def test_a_session_without_skips_passes(tmp_path):
    r = _inner("pass", tmp_path)
    assert r.returncode == 0, r.stdout
    assert "2 passed" in r.stdout
