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
