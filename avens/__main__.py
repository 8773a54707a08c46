"""python -m avens verify CELL SLICE | corners CELL SLICE | corners-report [SLICE...] | vmin | longchannel [SLICE... | --report] | char CELL SLICE CORNER | libcheck SLICE CORNER [CELL...] | libcheck-report | views [--corners CORNER... --] SLICE... | views --cells CELL... -- SLICE... | datasheets | gds CELL SLICE | report [SLICE...] | damaged | compare [CELL... SLICE...] | compare-energy [SLICE...] | ripple CELL SLICE | devices | lef [--build] SLICE... | check-views [--work DIR] | pinaccess SLICE... | sizing | vdd | block SLICE | blocks SLICE... | cells [--restored] | abut SLICE [--seed N] | area | sizes | retarget
   | stacks [--failing] | stack NAME SLICE | stack kit VDD | stacks-report SLICE... | not-met [--print] | gates | release"""
import json
import sys

from . import AvensError


def _progress(cell, lib):
    """'[k/n, t s] ' for a run under make: k counts the cell-slices finished so far (their result.json),
    t the seconds since the run began (build/.start); empty outside make."""
    import time
    from . import ROOT
    from .cells import CELLS
    from .slices import ALL, SLICES
    start = ROOT / "build" / ".start"
    if not start.exists():
        return ""
    libs = [s for s in ALL if s in SLICES or s == lib or (ROOT / "build" / s).is_dir()]
    done = sum((ROOT / "build" / s / c / "result.json").exists() for s in libs for c in CELLS)
    return f"[{done}/{len(libs) * len(CELLS)}, {time.time() - float(start.read_text()):.0f} s] "


def main(argv):
    from .cells import CELLS, function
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
    if cmd == "cells":                        # --restored: CELL:BUFFER for each Schmitt buffer a cell's proof reads
        if args == ["--restored"]:
            print(" ".join(f"{c}:{b}" for c in CELLS for b in sorted(set(function(c).get("restore", {}).values()))))
            return 0
        if args:
            raise AvensError("usage: python -m avens cells [--restored]")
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
    if cmd == "corners":
        if len(args) != 2:
            raise AvensError("usage: python -m avens corners CELL SLICE")
        from . import flow
        from .slices import get_slice
        function(args[0])
        get_slice(args[1])
        res = flow.corners(*args)
        bad = [c for c, r in res.items() if c != "seconds" and not r["ok"]]
        print(f"{args[1]}__{args[0]} at {', '.join(c for c in res if c != 'seconds')}: "
              f"{'fails at ' + ', '.join(bad) if bad else 'pass'} ({res['seconds']} s)")
        return 0
    if cmd == "libcheck":                     # SLICE CORNER [CELL...]: the independent bench against the committed Liberty
        if len(args) < 2:
            raise AvensError("usage: python -m avens libcheck SLICE CORNER [CELL...]")
        from . import libcheck
        from .corners import model
        from .slices import get_slice
        get_slice(args[0])
        model(args[1])
        return libcheck.main(args)
    if cmd == "check-views":                  # [--work DIR]: every shipped view against this build (issue 42)
        from . import viewcheck
        return viewcheck.main(args)
    if cmd == "libcheck-report":
        from . import libcheck
        print(libcheck.report().relative_to(libcheck.ROOT))
        for p in libcheck.write_entries():
            print(p.relative_to(libcheck.ROOT))
        return 0
    if cmd == "char":                          # CELL SLICE CORNER: characterize
        if len(args) != 3:
            raise AvensError("usage: python -m avens char CELL SLICE CORNER")
        from .cells import function
        from .characterize import run
        from .corners import model
        from .slices import get_slice
        function(args[0])
        get_slice(args[1])
        model(args[2])
        import time
        t = time.time()
        run(*args)
        print(f"{_progress(args[0], args[1])}{args[1]}__{args[0]} {args[2]}: characterized ({time.time() - t:.1f} s)")
        return 0
    if cmd == "views":
        from .corners import CORNERS, PROOF, model
        from . import report
        from .export import liberty, verilog
        from .slices import get_slice
        corners = PROOF
        if args[:1] == ["--cells"]:              # views --cells CELL... -- SLICE...: those cells' groups only,
            if "--" not in args:                 # in the committed Liberty of every corner that has one
                raise AvensError("usage: python -m avens views --cells CELL... -- SLICE...")
            cells, libs = args[1:args.index("--")], args[args.index("--") + 1:]
            for lib in libs:
                get_slice(lib)
                for corner in CORNERS:
                    if liberty.lib_path(lib, corner).exists():
                        print(liberty.update(lib, corner, cells).relative_to(liberty.ROOT))
                print(verilog.write(lib).relative_to(liberty.ROOT))
            print(report.refresh_liberty_per_corner().relative_to(liberty.ROOT))
            return 0
        if args[:1] == ["--corners"]:            # views --corners C... -- SLICE...: the Liberty at those corners only
            if "--" not in args:
                raise AvensError("usage: python -m avens views [--corners CORNER... --] SLICE...")
            corners, args = args[1:args.index("--")], args[args.index("--") + 1:]
            for c in corners:
                model(c)
        if not args:
            raise AvensError("usage: python -m avens views [--corners CORNER... --] SLICE...")
        for lib in args:
            get_slice(lib)
            for corner in corners:
                print(liberty.write(lib, corner).relative_to(liberty.ROOT))
            if corners == PROOF:
                print(verilog.write(lib).relative_to(liberty.ROOT))
        if corners == PROOF:
            print(liberty.report(args).relative_to(liberty.ROOT))
        print(report.refresh_liberty_per_corner().relative_to(liberty.ROOT))
        return 0
    if cmd == "longchannel":
        from . import longchannel
        from .slices import get_slice
        if args == ["--report"]:                # reports/leakage.md again from build/lc/<cell>.json
            print(longchannel.report_from_build().relative_to(longchannel.ROOT))
            return 0
        for lib in args:
            get_slice(lib)
        recs = longchannel.run(slices=tuple(args) or None)
        for r in recs:
            print(f"{r['cell']}: {len(r['devices'])} devices lengthened; "
                  + ", ".join(f"{s['lib']} {'-' if s['proof'] is None else 'PASS' if s['proof']['ok'] else 'FAIL'}" for s in r["slices"]))
        print("reports/leakage.md")
        return 0
    if cmd == "vmin":
        from . import vmin
        rows = vmin.run()
        for r in rows:
            print(f"{r['cell']} {r['corner']}: Vmin {r['vmin']} V ({r['runs']} runs)")
        return 0
    if cmd == "corners-report":
        from . import ROOT
        from .report import corners
        print(corners(*args).relative_to(ROOT))
        return 0
    if cmd == "sizes":
        from . import sizes
        print(sizes.write().relative_to(sizes.ROOT))
        return 0
    if cmd == "retarget":
        from . import retarget
        print(retarget.report(*args).relative_to(retarget.ROOT))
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
    if cmd == "lef":                          # [--build] SLICE...: lef/<lib>.lef, or build/lef/<lib>.lef to compare
        from .export import lef
        into = None
        if "--build" in args:
            from .viewcheck import build_lef
            args = [a for a in args if a != "--build"]
            into = build_lef
        for lib in args or []:
            p = lef.write(lib, into(lib) if into else None)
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
        from .gates import drc_ok
        return 0 if drc_ok(r["magic"]["count"]) and drc_ok(r["klayout"]["count"]) else 1
    if cmd == "block":
        from . import block
        from .slices import get_slice
        if len(args) != 1:
            raise AvensError("usage: python -m avens block SLICE")
        get_slice(args[0])
        res = block.run(args[0])
        print(f"{args[0]} block: {'PASS' if res['ok'] else 'FAIL'} ({res['seconds']} s)")
        return 0 if res["ok"] else 1
    if cmd == "blocks":
        from . import block
        print(block.write_report(args).relative_to(block.ROOT))
        return 0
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
        # every count, for the cell verdicts (reports/status.md) and the tests (tests/test_pinaccess.py)
        for lib, r in res.items():
            openroad.save_access(lib, r)
        bad = 0
        for lib, r in res.items():
            cells, pins, none, one = openroad.summary(r)
            bad += len(none) + len(one)
            print(f"{lib}: {cells} cells, {pins} signal pins, {len(none)} pin placements without access"
                  + (f" ({', '.join(none)})" if none else "") + f", {len(one)} with fewer than {openroad.MIN_POINTS} access points"
                  + (f" ({', '.join(one)})" if one else ""))
        print(out.relative_to(ROOT))
        return 1 if bad else 0
    if cmd == "stacks":                       # the stacks make stacks builds; --failing: those in FAILING
        from .stack import stacks
        if args not in ([], ["--failing"]):
            raise AvensError("usage: python -m avens stacks [--failing]")
        print(" ".join(stacks(failing=bool(args))))
        return 0
    if cmd == "stack":
        from . import stack
        if len(args) == 2 and args[0] == "kit":
            if args[1] not in map(str, stack.KIT_VDD):
                raise AvensError(f"usage: python -m avens stack kit VDD, VDD one of {stack.KIT_VDD}")
            r = stack.kit_verify(float(args[1]))
            print(f"{r['cell']} at {args[1]} V: {'PASS' if r['ok'] else 'FAIL'} ({r['seconds']} s)")
            return 0 if r["ok"] else 1
        if len(args) != 2:
            raise AvensError("usage: python -m avens stack NAME SLICE | stack kit VDD")
        from .slices import get_slice
        stack.parse(args[0])
        get_slice(args[1])
        r = stack.verify(*args)
        print(f"{args[1]}__{args[0]}: {'PASS' if r['ok'] else 'FAIL'} ({r['seconds']} s)")
        return 0 if r["ok"] else 1
    if cmd == "stacks-report":
        from .stack import report
        from .slices import SLICES, get_slice
        for lib in args:
            get_slice(lib)
        p, ok = report(args or list(SLICES))
        print(p.relative_to(p.parent.parent), "" if ok else "(failures)")
        return 0 if ok else 1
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
    if cmd == "compare-energy":             # [SLICE...]: the Liberty's power against the bench's walk (issue 25)
        from . import compare
        from .slices import get_slice
        for lib in args:
            get_slice(lib)
        rows = compare.energy_rows(args or None)
        print(compare.write_energy(rows).relative_to(compare.ROOT))
        for r in rows:
            print(f"{r['lib']}__{r['cell']} {r['corner']}: bench {r['bench'] * 1e15:.3f} fJ/vector, Liberty "
                  f"{r['liberty'] * 1e15:.3f} ({r['ratio']:.3f}{'' if r['ok'] else ', off'})")
        return 0
    if cmd == "compare":
        from . import compare
        from .slices import SLICES
        if args:                    # only these cells' rows (at the slices named), into the committed table
            libs = [a for a in args if a in SLICES] or None
            rows = compare.update([a for a in args if a not in SLICES], libs)
            print(f"reports/comparison.md: {len(rows)} rows updated")
            return 0
        rows = compare.run()
        print(f"reports/comparison.md: {len(rows)} rows")
        return 0
    if cmd == "ripple":
        if len(args) != 2:
            raise AvensError("usage: python -m avens ripple CELL SLICE")
        from . import ripple
        from .checks import slowest_arc
        ok = True
        for corner in ("tt", "ss"):
            r = ripple.run(*args, corner)
            ok &= r["ok"]
            lv = ", ".join(f"{o} {v['low']:.4f}/{v['high']:.4f}" for o, v in r["levels"].items())
            cw = slowest_arc(r["arcs"], "CIN", "COUT")
            print(f"{args[1]}__{args[0]} ripple{ripple.BITS} {corner}: {'ok' if r['ok'] else 'FAIL'}, period "
                  f"{r['period'] * 1e6:g} us, worst {r['delay'] * 1e9:.0f} ns ({r['arc']}), CIN->COUT "
                  f"{cw[0] * 1e9 if cw else 0:.0f} ns, {r['energy_per_vector'] * 1e15:.2f} fJ/vector; levels {lv}")
            for f in r["fails"][:4]:
                print("   ", f)
        return 0 if ok else 1
    if cmd == "report":
        from .report import status
        return status(*args)
    if cmd == "not-met":                      # reports/not_met.md; --print: the whole list on stdout too
        from . import notmet
        if args not in ([], ["--print"]):
            raise AvensError("usage: python -m avens not-met [--print]")
        path, rows = notmet.write()
        if args:
            print(path.read_text(), end="")
        print(f"{path.relative_to(notmet.ROOT)}: {len(rows)} rows not met")
        return 0
    if cmd == "gates":                        # reports/gates.md: every gate, its limit and its tests
        from . import gates
        if args:
            raise AvensError("usage: python -m avens gates")
        gates.PATH.write_text(gates.report())
        print(f"{gates.PATH.relative_to(gates.PATH.parent.parent)}: {len(gates.GATES)} gates")
        return 0
    if cmd == "release":
        from . import release
        if args:
            raise AvensError("usage: python -m avens release")
        print(release.make().relative_to(release.ROOT))
        return 0
    raise AvensError(f"unknown command {cmd!r}")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except AvensError as e:
        print(f"avens: error: {e}", file=sys.stderr)
        sys.exit(2)
