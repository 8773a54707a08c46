"""KLayout with the kit's sky130A_mr.drc deck (feol, beol, offgrid, floating_met)."""
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .. import AvensError
from ._run import pdk_root, report_error, report_text, run, tail


def drc(gds, top, workdir):
    gds, workdir = Path(gds).resolve(), Path(workdir).resolve()
    report = workdir / f"klayout_{top}.lyrdb"
    if report.exists():
        report.unlink()
    deck = pdk_root() / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    out, _ = run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
                  "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
                  "-rd", "floating_met=1"], workdir, workdir / f"klayout_{top}.log")
    if not report.exists():                        # KLayout's own words
        raise report_error("klayout", report, f"DRC of {top} wrote no report: {tail(out)}")
    return read_lyrdb(report, top)


def read_lyrdb(path, top):
    """{'count': items, 'why': {category: items}} of a KLayout report database (XML, read by the standard
    library's parser): each <item> of <items> counted under its <category>, which the report must declare.  A
    report missing, cut short (unparseable XML, no <items>), of another top cell, or with an item of no or an
    unknown category is one AvensError line naming it, never a count."""
    text = report_text(path, "klayout")
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise report_error("klayout", path, f"DRC report of {top} is not readable XML ({e}; cut short?)") from None
    if root.tag != "report-database" or root.findtext("top-cell") != top:
        raise report_error("klayout", path, f"not a DRC report of {top} (root <{root.tag}>, top cell "
                                            f"{root.findtext('top-cell')!r})")
    declared = {c.findtext("name") for c in root.iterfind("categories//category")}
    items = root.find("items")
    if items is None:
        raise report_error("klayout", path, f"DRC report of {top} has no <items> (cut short?)")
    cats = Counter()
    for k, item in enumerate(items.iterfind("item")):
        cat = (item.findtext("category") or "").strip()
        name = cat[1:-1] if len(cat) > 1 and cat[0] == cat[-1] == "'" else cat
        if name not in declared:
            raise report_error("klayout", path, f"DRC report of {top}: item {k} has "
                                                + (f"an undeclared category {cat!r}" if cat else "no category"))
        cats[name] += 1
    return {"count": sum(cats.values()), "why": dict(cats)}


def def_to_gds(def_path, lef_paths, cell_gds, out, top):
    """The routed DEF as GDS with the cells' own layout in place of their LEF abstracts (KLayout's LEF/DEF
    reader with the kit's layer map).  cell_gds: {macro: GDS file}.  Every placed macro must have its GDS."""
    import klayout.db as db
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(pdk_root() / "sky130A/libs.tech/klayout/tech/sky130A.map")
    cfg.lef_files = [str(Path(p).resolve()) for p in lef_paths]
    cfg.read_lef_with_def = False
    cfg.dbu = 0.001
    ly = db.Layout()
    ly.read(str(def_path), opt)
    if not ly.has_cell(top):
        raise AvensError(f"KLayout read no cell {top} from {Path(def_path).name}")
    placed = {c.name for c in ly.each_cell() if c.name != top and not c.name.startswith("VIA_")}
    missing = sorted(placed - set(cell_gds))
    if missing:
        raise AvensError(f"no GDS for the placed cells {', '.join(missing)}")
    for name in placed:
        ly.cell(name).clear()                     # the LEF abstract; the cell's GDS fills it
    for name in sorted(placed):
        ly.read(str(cell_gds[name]))
    empty = [n for n in placed if ly.cell(n).bbox().empty()]
    if empty:
        raise AvensError(f"cells left empty after merging their GDS: {', '.join(sorted(empty))}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out
