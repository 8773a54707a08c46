"""`make release`: dist/avens-<version>.tar.gz, the library views (libs/, lef/, datasheets/ and the
not-met list, which is empty then), as a user unpacks them.  Refused, with one line naming the row count,
while reports/not_met.md holds a row (SPEC 10: no release is cut while the list holds a row)."""
import gzip
import tarfile
import tomllib
from pathlib import Path

from . import AvensError, ROOT
from .notmet import PATH, count

VIEWS = ("libs", "lef", "datasheets")


def version(root=ROOT):
    return tomllib.loads((Path(root) / "pyproject.toml").read_text())["project"]["version"]


def make(root=ROOT, listing=PATH, out=None):
    """The tarball's path; AvensError (one line) if the not-met list holds a row or is not one."""
    n = count(listing)
    if n is None:
        raise AvensError(f"release refused: {Path(listing).name} is not a not-met list (run `make not-met`)")
    if n:
        raise AvensError(f"release refused: {Path(listing).name} holds {n} rows not met")
    root = Path(root)
    name = f"avens-{version(root)}"
    out = Path(out or root / "dist")
    out.mkdir(parents=True, exist_ok=True)
    tar = out / f"{name}.tar.gz"
    files = sorted(p for v in VIEWS for p in (root / v).rglob("*") if p.is_file()) + [Path(listing)]

    def same(info):                         # the same views give the same tarball
        info.mtime, info.uid, info.gid, info.uname, info.gname = 0, 0, 0, "", ""
        return info
    with gzip.GzipFile(tar, "wb", mtime=0) as z, tarfile.open(fileobj=z, mode="w") as t:
        for p in files:
            arc = f"{name}/reports/not_met.md" if p == Path(listing) else f"{name}/{p.relative_to(root)}"
            t.add(p, arcname=arc, filter=same)
    return tar
