"""A bad input stops with one clear line."""
import os
import subprocess
import sys

import pytest

from avens import ROOT


def _run(*args, env=None):
    p = subprocess.run([sys.executable, "-m", "avens", *args], cwd=ROOT, capture_output=True, text=True, env=env)
    return p.returncode, p.stderr.strip().splitlines()


def test_unknown_cell():
    rc, err = _run("verify", "nand9", "avens_s8")
    assert rc == 2 and len(err) == 1 and "unknown cell 'nand9'" in err[0]


def test_unknown_slice():
    rc, err = _run("verify", "inv_1", "avens_s9")
    assert rc == 2 and len(err) == 1 and "unknown slice 'avens_s9'" in err[0]


def test_missing_tool(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))          # no magic, klayout, ... on PATH
    p = subprocess.run([sys.executable, "-m", "avens", "verify", "inv_1", "avens_s8"], cwd=ROOT,
                       capture_output=True, text=True, env=env)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(err) == 1 and "not found on PATH" in err[0], err


def test_a_hung_tool_is_one_line(tmp_path):
    """A tool past its time guard is stopped and reported in one line naming it and its log, not a traceback
    (the guard is against a hung tool, never a pass mark: the run is a sleep 100 times its guard)."""
    from avens import AvensError
    from avens.verify._run import run
    with pytest.raises(AvensError) as e:
        run(["sleep", "20"], tmp_path, tmp_path / "sleep.log", timeout=0.2)
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith("sleep did not finish within its 0.2 s limit") and "sleep.log" in msg, msg
    assert (tmp_path / "sleep.log").exists()


@pytest.mark.parametrize("args", [["check-views", "--work"], ["check-views", "extra"], ["lef", "--build", "avens_s9"]])
def test_view_commands_refuse_bad_input(args):
    """check-views with --work and no folder or an argument it does not take, lef of an unknown library: one line."""
    rc, err = _run(*args)
    assert rc == 2 and len(err) == 1 and ("usage: python -m avens check-views" in err[0] or "unknown slice" in err[0]), err
