"""A pytest plugin: a session in which any test is skipped or xfailed (or a module skipped at collection)
fails, naming them (issue 22: nothing is skipped; what is not met is a row of reports/not_met.md).
tests/conftest.py loads it; tests/test_noskip.py runs an inner pytest with it."""
import pytest

SKIPPED = []


def pytest_collectreport(report):
    if report.skipped:
        SKIPPED.append(f"{report.nodeid} (skipped at collection)")


def pytest_runtest_logreport(report):
    if hasattr(report, "wasxfail"):
        SKIPPED.append(f"{report.nodeid} (xfail)")
    elif report.skipped:
        SKIPPED.append(f"{report.nodeid} (skipped)")


def pytest_sessionfinish(session, exitstatus):
    if SKIPPED and session.exitstatus == pytest.ExitCode.OK:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def pytest_terminal_summary(terminalreporter):
    if SKIPPED:
        terminalreporter.write_line(f"FAILED: {len(SKIPPED)} tests skipped or xfailed; nothing may be (reports/not_met.md "
                                    "lists what is not met): " + ", ".join(SKIPPED), red=True)
