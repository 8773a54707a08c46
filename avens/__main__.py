"""python -m avens verify CELL SLICE | char CELL SLICE CORNER | views SLICE... | datasheets | gds CELL SLICE | report [SLICE...] | damaged | compare | devices | lef SLICE... | pinaccess SLICE... | sizing | vdd | cells | abut SLICE [--seed N] | area"""
import json
import sys

from . import AvensError


def _progress(cell, lib):
    """'[k/n, t s] ' for a run under make: k counts the cell-slices finished so far (their result.json),
    t the seconds since the run began (build/.start); empty outside make."""
    import time
    from . import ROOT
    from .cells import CELLS
    from .slices import SLICES
    start = ROOT / "build" / ".start"
    if not start.exists():
        return ""
    done = sum((ROOT / "build" / s / c / "result.json").exists() for s in SLICES for c in CELLS)
    return f"[{done}/{len(SLICES) * len(CELLS)}, {time.time() - float(start.read_text()):.0f} s] "


def main(argv):
    from .cells import CELLS
    if not argv or argv[0] in ("-h", "--help"):
        print(__doc__)
        return 0
    cmd, args = argv[0], argv[1:]
    if cmd == "vdd":
        from . import vdd
        return vdd.main()
    if cmd == "sizing":
        from . import sizing
        return sizing.main()
    if cmd == "cells":
        print(" ".join(CELLS))
        return 0
    if cmd in ("verify", "gds"):
        if len(args) != 2:
            raise AvensError(f"usage: python -m avens {cmd} CELL SLICE")
        from . import flow
        from .cells import function
        from .slices import get_slice
        function(args[0])
        get_slice(args[1])
        if cmd == "gds":
            print(flow.write_gds(*args))
            return 0
        res = flow.verify(*args)
        print(f"{_progress(*args)}{args[1]}__{args[0]}: {'PASS' if res['ok'] else 'FAIL'} ({res['seconds']} s)")
        return 0 if res["ok"] else 1
    if cmd == "char":
        if len(args) != 3:
            raise AvensError("usage: python -m avens char CELL SLICE CORNER")
        from .cells import function
        from .characterize import CORNER_TEMP, run
        from .slices import get_slice
        function(args[0])
        get_slice(args[1])
        if args[2] not in CORNER_TEMP:
            raise AvensError(f"unknown corner {args[2]!r}; known: {', '.join(CORNER_TEMP)}")
        import time
        t = time.time()
        p = run(*args)
        print(f"{_progress(args[0], args[1])}{args[1]}__{args[0]} {args[2]}: characterized ({time.time() - t:.1f} s)")
        return 0
    if cmd == "views":
        from .characterize import CORNER_TEMP
        from .export import liberty, verilog
        from .slices import get_slice
        if not args:
            raise AvensError("usage: python -m avens views SLICE...")
        for lib in args:
            get_slice(lib)
            for corner in CORNER_TEMP:
                print(liberty.write(lib, corner).relative_to(liberty.ROOT))
            print(verilog.write(lib).relative_to(liberty.ROOT))
        print(liberty.report(args).relative_to(liberty.ROOT))
        return 0
    if cmd == "datasheets":
        from .datasheet import write_all
        write_all()
        return 0
    if cmd == "damaged":
        from . import damaged
        res = damaged.run()
        for cls, caught, why in res:
            print(f"{'caught' if caught else 'PASSED'}  {cls}: {why}")
        return 0 if all(c for _, c, _ in res) else 1
    if cmd == "lef":
        from .export import lef
        for lib in args or []:
            p = lef.write(lib)
            fails = lef.check(p.read_text(), lib)
            if fails:
                raise AvensError(f"{p.name}: {fails[0]}")
            print(p.relative_to(p.parent.parent))
        return 0
    if cmd == "abut":
        from .assemble import _why, abut, write_report
        seed = 1
        if "--seed" in args:
            i = args.index("--seed")
            try:
                seed = int(args[i + 1])
            except (IndexError, ValueError):
                raise AvensError("usage: python -m avens abut SLICE [--seed N]") from None
            args = args[:i] + args[i + 2:]
        if len(args) != 1:
            raise AvensError("usage: python -m avens abut SLICE [--seed N]")
        r = abut(args[0], seed)
        write_report(r)
        print(f"{args[0]} seed {seed}: {r['logic']} logic instances, Magic {r['magic']['count']} "
              f"({_why(r['magic'])}), KLayout {r['klayout']['count']} ({_why(r['klayout'])}), "
              f"{r['seconds']['total']} s")
        return 0 if r["magic"]["count"] == 0 and r["klayout"]["count"] == 0 else 1
    if cmd == "pinaccess":
        from . import ROOT
        from .slices import get_slice
        from .verify import openroad
        if not args:
            raise AvensError("usage: python -m avens pinaccess SLICE...")
        for lib in args:
            get_slice(lib)
        res = openroad.pin_access(args, ROOT / "build" / "pinaccess")
        out = ROOT / "reports" / "pinaccess.md"
        out.write_text(openroad.report(res))
        bad = 0
        for lib, r in res.items():
            cells, pins, none, one = openroad.summary(r)
            bad += len(none) + len(one)
            print(f"{lib}: {cells} cells, {pins} signal pins, {len(none)} pin placements without access"
                  + (f" ({', '.join(none)})" if none else "") + f", {len(one)} with fewer than {openroad.MIN_POINTS} access points"
                  + (f" ({', '.join(one)})" if one else ""))
        print(out.relative_to(ROOT))
        return 1 if bad else 0
    if cmd == "devices":
        from . import devices
        rows = devices.measure()
        devices.write(rows)
        for r in rows:
            print(*r)
        return 0
    if cmd == "area":
        from . import compare
        print(compare.write_area().relative_to(compare.ROOT))
        return 0
    if cmd == "compare":
        from . import compare
        rows = compare.run()
        print(f"reports/comparison.md: {len(rows)} rows")
        return 0
    if cmd == "report":
        from .report import status
        return status(*args)
    raise AvensError(f"unknown command {cmd!r}")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except AvensError as e:
        print(f"avens: error: {e}", file=sys.stderr)
        sys.exit(2)
