"""The session fails when any test is skipped or xfailed (tests/noskip.py, loaded by conftest.py).  The plugin is
fed pytest's own report objects as a run makes them: a test skipped in its call, one xfailed, a module skipped at
collection each turn a passing session into a failing one, naming the test; a session of passing tests keeps
passing, in an inner pytest run with the plugin on tests/cases/inner_pass.py.  (No test here skips: the skip
is the report pytest would make of one.)"""
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

import noskip

HERE = Path(__file__).resolve().parent


def _session_after(report, monkeypatch):
    monkeypatch.setattr(noskip, "SKIPPED", [])
    if isinstance(report, pytest.CollectReport):
        noskip.pytest_collectreport(report)
    else:
        noskip.pytest_runtest_logreport(report)
    session = SimpleNamespace(exitstatus=pytest.ExitCode.OK)
    noskip.pytest_sessionfinish(session, pytest.ExitCode.OK)
    return session, list(noskip.SKIPPED)


def _report(outcome, when="call", **extra):
    r = pytest.TestReport("inner.py::test_case", ("inner.py", 1, "test_case"), {}, outcome,
                          ("inner.py", 1, "Skipped: why") if outcome == "skipped" else None, when)
    for k, v in extra.items():
        setattr(r, k, v)
    return r


@pytest.mark.parametrize("report, word", [
    (_report("skipped"), "skipped"),
    (_report("skipped", when="setup"), "skipped"),
    (_report("skipped", wasxfail="an xfailed test"), "xfail"),
    (_report("passed", wasxfail="an xpassed test"), "xfail"),
    (pytest.CollectReport("inner.py", "skipped", ("inner.py", 1, "Skipped: why"), []), "skipped at collection"),
])
def test_one_skip_or_xfail_fails_the_session(report, word, monkeypatch):
    session, named = _session_after(report, monkeypatch)
    assert session.exitstatus == pytest.ExitCode.TESTS_FAILED
    assert len(named) == 1 and named[0].startswith("inner.py") and f"({word})" in named[0], named


@pytest.mark.parametrize("outcome", ["passed", "failed"])
def test_a_report_without_skip_leaves_the_session_as_it_is(outcome, monkeypatch):
    session, named = _session_after(_report(outcome), monkeypatch)
    assert session.exitstatus == pytest.ExitCode.OK and named == []


def test_an_inner_session_without_skips_passes(tmp_path):
    """The plugin in a real run: a copy of the case module alone in tmp_path, the plugin, no conftest."""
    shutil.copy(HERE / "cases" / "inner_pass.py", tmp_path / "inner_pass.py")
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "noskip", "-p", "no:cacheprovider",
                        "--noconftest", "--rootdir", str(tmp_path), "inner_pass.py"],
                       cwd=tmp_path, env={**os.environ, "PYTHONPATH": str(HERE)}, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout
    assert "2 passed" in r.stdout and "skipped or xfailed" not in r.stdout
