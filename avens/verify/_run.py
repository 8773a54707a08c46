import os
import shutil
import subprocess
from pathlib import Path

from .. import AvensError


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise AvensError("PDK_ROOT is not set to a folder holding sky130A")
    return Path(root)


def need(tool):
    path = shutil.which(tool)
    if not path:
        raise AvensError(f"required tool '{tool}' not found on PATH")
    return path


def run(cmd, cwd, log, timeout=1800, stdin=subprocess.DEVNULL, env=None):
    """Run cmd in cwd, keep stdout+stderr in log; return the text.  env: variables to set on top of
    this process's environment.  A tool still running after timeout seconds (a guard against a hung tool,
    never a pass mark) is stopped and raises one AvensError line naming it and its log."""
    need(cmd[0])
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    try:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=stdin,
                           text=True, errors="replace", timeout=timeout,
                           env={**os.environ, **env} if env else None)
    except subprocess.TimeoutExpired as e:
        out = e.stdout.decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or "")
        Path(log).write_text(out)
        raise AvensError(f"{Path(cmd[0]).name} did not finish within its {timeout:g} s limit (log: {log})") from None
    Path(log).write_text(p.stdout)
    return p.stdout, p.returncode


def report_error(tool, path, why):
    """One AvensError line naming the tool and its report file (the file's name; the words on one line)."""
    return AvensError(f"{tool} {Path(path).name}: {' '.join(str(why).split())}")


def report_text(path, tool):
    """The text of a report a tool wrote; a missing one is one AvensError line naming the tool and the file."""
    path = Path(path)
    if not path.is_file():
        raise report_error(tool, path, "missing (the tool wrote no report)")
    return path.read_text(errors="replace")


def report_json(path, tool):
    """The data of a JSON report; one AvensError line naming the tool and the file when it is missing or is not
    JSON (cut short)."""
    import json
    try:
        return json.loads(report_text(path, tool))
    except ValueError as e:
        raise report_error(tool, path, f"not readable JSON ({e}; cut short?)") from None


def tail(text, n=5):
    lines = [l for l in text.strip().splitlines() if l.strip()]
    return " | ".join(lines[-n:])
