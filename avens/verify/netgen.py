"""netgen LVS with the kit's sky130A_setup.tcl."""
from pathlib import Path

from ._run import pdk_root, report_error, report_text, run, tail


def lvs(layout_spice, layout_top, sch_spice, sch_top, workdir):
    workdir = Path(workdir).resolve()
    out_txt = workdir / f"netgen_{layout_top}.txt"
    if out_txt.exists():
        out_txt.unlink()
    setup = pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    log, _ = run(["netgen", "-batch", "lvs", f"{Path(layout_spice).resolve()} {layout_top}",
                  f"{Path(sch_spice).resolve()} {sch_top}", str(setup), str(out_txt)],
                 workdir, workdir / f"netgen_{layout_top}.log")
    if not out_txt.exists():                       # netgen's own words
        raise report_error("netgen", out_txt, f"no report for {layout_top}: {tail(log)}")
    return read_report(out_txt, layout_top)


def read_report(path, top):
    """{'ok', 'verdict', 'report'} of a netgen LVS report.  A report missing, or cut short before its "Final
    result:" and the verdict after it, is one AvensError line naming it, never a verdict."""
    rep = report_text(path, "netgen")
    if "Final result:" not in rep:
        raise report_error("netgen", path, f"LVS of {top}: no \"Final result:\" (the report is cut short)")
    final = rep.split("Final result:")[-1]
    if not final.strip():
        raise report_error("netgen", path, f"LVS of {top}: nothing after \"Final result:\" (the report is cut short)")
    unique = "Circuits match uniquely." in final
    # a subcircuit's "Netlists match uniquely with property errors." too: a report cut short after the final
    # line loses "Property errors were found.", never the subcircuit's line
    prop = "Property errors were found." in rep or "with property errors" in rep or "property errors" in final.lower()
    if "Netlists do not match" in rep or "Netlists do not match" in final:
        verdict = "netlists do not match"
    elif "failed pin matching" in final:
        verdict = "pin mismatch"
    elif unique and not prop:
        verdict = "match"
    elif unique:
        verdict = "property errors"
    else:
        verdict = "no match: " + " ".join(final.split())[:120]
    return {"ok": verdict == "match", "verdict": verdict, "report": str(path)}


def pins_only(layout_spice, layout_top, sch_spice, sch_top):
    """Cells without devices (tap, fill): netgen refuses empty circuits ("has no elements and/or nodes"),
    so compare what there is: the same pins, and no device on either side."""
    from ..checks import subckt_ports
    lp, sp = set(subckt_ports(layout_spice, layout_top)), set(subckt_ports(sch_spice, sch_top))
    ldev = [l for l in Path(layout_spice).read_text().splitlines() if l[:1] and l[:1].upper() in "XM"]
    sdev = [l for l in Path(sch_spice).read_text().splitlines() if l[:1] and l[:1].upper() in "XM"]
    if lp != sp:
        verdict = f"pin mismatch: layout {sorted(lp)} schematic {sorted(sp)}"
    elif ldev or sdev:
        verdict = f"devices in a device-free cell: {(ldev + sdev)[0]}"
    else:
        verdict = "match"
    return {"ok": verdict == "match", "verdict": verdict if verdict != "match" else "match (pins only, no devices)"}
