"""Each gate's input read by a named reader (avens/gates.py Gate.reads), fed the report a real run wrote
(tests/cases/garbled/: real reports, cut down, machine paths taken out), then the same report missing and
garbled (cut short, its key line removed, a value it cannot read): the good one reads to the values the flow
used, each bad one is one AvensError line naming the tool and the file, never a passing value (issue 44).
No tool runs here: the readers are pure."""
import re
from pathlib import Path

import pytest

from avens import ROOT, AvensError, gates, libcheck, notmet
from avens.export import lef, liberty
from avens.verify import klayout, magic, netgen, ngspice, openroad, sta
from avens.verify._run import pdk_root, report_text

CASES = Path(__file__).resolve().parent / "cases" / "garbled"
LI3, CLEAN = "gates_li_spacing_under_rule", "gates_li_spacing_at_rule"
INV = "avens_s8__inv_1"
PA_LEF = CASES.parent / "gates_pin_access.lef"
WAVE_STOP = 1.228e-08            # the committed waveform's last time point (its first 20 rows)


# KLayout's reports are tool output, not committed: made here, once, by the kit's deck on the two li1 squares of
# tests/test_gates_tools.py (spaced at li.3, and one grid step under it)
GENERATED = {}


@pytest.fixture(scope="module", autouse=True)
def klayout_reports(tmp_path_factory):
    from test_gates_tools import li_pair_gds
    d = tmp_path_factory.mktemp("klayout")
    for case, name in (("under_rule", "klayout_li3.lyrdb"), ("at_rule", "klayout_clean.lyrdb")):
        gds, top = li_pair_gds(case, d)
        klayout.drc(gds, top, d / case)
        GENERATED[name] = d / case / f"klayout_{top}.lyrdb"
    yield
    GENERATED.clear()


def _report(name):
    """A good report: made by its tool here (GENERATED), else the committed one (tests/cases/garbled)."""
    return GENERATED.get(name, CASES / name)


def _cells(lef_file, macro):
    """openroad.read_access's cells: [(macro, width, signal pins)] of one macro of a LEF."""
    return [c for c in openroad._cells(lef_file)[2] if c[0] == macro]


def _deck(name):
    """The deck of a committed ngspice log, beside it (its .meas lines; .lib and .include left out)."""
    return CASES / f"{name}.spice"


# reader: (its call on a report path, the committed report, a word of the tool it names)
READERS = {
    "avens.verify.magic.read_drc": (lambda p: magic.read_drc(p, LI3), "magic_drc_li3.txt", "magic"),
    "avens.verify.magic.read_netlist": (lambda p: [l.split()[5] for l in magic.read_netlist(p, INV).splitlines()
                                                   if l.startswith("X")], "magic_inv_1_lvs.spice", "magic"),
    "avens.verify.netgen.read_report": (lambda p: netgen.read_report(p, INV), "netgen_match.txt", "netgen"),
    "avens.verify.klayout.read_lyrdb": (lambda p: klayout.read_lyrdb(p, LI3), "klayout_li3.lyrdb", "klayout"),
    "avens.verify.ngspice.read_log": (lambda p: ngspice.read_log(p, _deck(p.stem)), "ngspice_tran_inv_1.txt", "ngspice"),
    "avens.verify.ngspice.read_wave": (lambda p: {k: (len(v), v[0], v[-1])
                                                  for k, v in ngspice.read_wave(p, stop=WAVE_STOP).items()},
                                       "ngspice_wave_inv_1.txt", "ngspice"),
    "avens.verify.ngspice.read_echo": (lambda p: ngspice.read_echo(report_text(p, "ngspice"), "AVENS_LIMIT", p),
                                       "ngspice_clock_dlxtp_1.txt", "ngspice"),
    "avens.verify.openroad.read_access": (lambda p: openroad.read_access(p, _cells(PA_LEF, "gates_pa_2"), "N"),
                                          "openroad_pin_access.txt", "OpenROAD"),
    "avens.verify.openroad.read_route": (lambda p: openroad.read_route(p, "blk", "avens_s8"), "openroad_route.txt",
                                         "OpenROAD"),
    "avens.verify.sta.read_log": (lambda p: sta.read_log(p, "blk", spef="blk_nom.spef", clock_port="clk"),
                                  "sta_blk_tt.txt", "OpenSTA"),
    "avens.verify.sta.read_path": (lambda p: sta.read_path(p, "CIN0", "COUT0"), "sta_stack_csa4.txt", "OpenSTA"),
    "avens.export.liberty.cell_groups": (lambda p: list(liberty.cell_groups(p)), "avens_s8_tt_small.lib", "Liberty"),
    "avens.export.liberty.cell_group_of": (lambda p: float(liberty.cell_group_of(p, INV)["area"]),
                                           "avens_s8_tt_small.lib", "Liberty"),
    "avens.export.liberty.dont_use": (lambda p: list(liberty.dont_use(p)), "avens_s8_tt_small.lib", "Liberty"),
    "avens.export.liberty.shape_faults": (lambda p: liberty.shape_faults(p, "tt"), "avens_s8_tt_small.lib", "Liberty"),
    "avens.export.lef.parse_macros": (lambda p: {k: m["size"] for k, m in lef.parse_macros(p).items()},
                                      "avens_s8_inv_1.lef", "LEF"),
    "avens.libcheck.read_result": (lambda p: [(r["entry"], r["ok"]) for r in libcheck.read_result(p)["rows"]],
                                   "bench_inv_1.json", "bench"),
    "avens.notmet.read_ci_time": (lambda p: (notmet.read_ci_time(p)["minutes"], notmet.read_ci_time(p)["cores"]),
                                  "ci_time.json", "CI"),
    "avens.notmet.read_rows": (lambda p: {k: [w for w, _ in v] for k, v in notmet.read_rows(p).items()},
                               "not_met_small.md", "not-met list"),
}

# what each good report reads to (the values the flow used)
GOOD = {
    "avens.verify.magic.read_drc": {"count": 2, "why": {"Local interconnect spacing < 0.17um (li.3)": 2}},
    "avens.verify.magic.read_netlist": ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"],
    "avens.verify.netgen.read_report": {"ok": True, "verdict": "match", "report": str(CASES / "netgen_match.txt")},
    "avens.verify.klayout.read_lyrdb": {"count": 1, "why": {"li.3": 1}},
    "avens.verify.ngspice.read_log": {"v_y_0": 4.999996e-01, "v_y_1": 1.129839e-05, "v_y_2": 4.999893e-01,
                                      "stack": 0.0},        # ngspice's "Stack = 0 bytes." reads as a name = value line too
    "avens.verify.ngspice.read_wave": {"time": (20, 0.0, 1.228e-08), "v(in_a)": (20, 0.0, 0.0),
                                       "v(out_y)": (20, 4.99999741e-01, 4.99999677e-01),
                                       "i(va)": (20, 0.0, -1.38355600e-15), "i(vdd)": (20, -2.28284839e-13, -2.11552997e-13)},
    "avens.verify.ngspice.read_echo": [[1.5048e-07, 1.47398e-07]],
    "avens.verify.openroad.read_access": ("done", {("gates_pa_2", "A"): 4, ("gates_pa_2", "Y"): 2}),
    "avens.verify.openroad.read_route": {
        "violations": 0, "utilisation": 0.48, "area_um2": 983.0,
        "spef_rules": {f"build/blocks/avens_s8/pnr/blk_{rc}.spef":
                       f"$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.magic" for rc in ("max", "nom")}},
    "avens.verify.sta.read_log": {"setup_ns": 0.0, "hold_ns": 5.9390004025772214e-8 * 1e9, "arrival_ns": 11054.04,
                                  "unconstrained": ["f[12]", "f[13]", "r[0]", "r[10]", "r[14]", "r[15]", "r[1]", "r[2]",
                                                    "r[3]", "r[4]", "r[5]", "r[6]", "r[7]", "r[8]", "r[9]"],
                                  "unannotated": [], "ff_setup_ns": 7052.85, "borrow_ns": [582.19, 9695.24]},
    "avens.verify.sta.read_path": 92.476,
    "avens.export.liberty.cell_groups": [INV, "avens_s8__xor_3t"],
    "avens.export.liberty.cell_group_of": 3.7536,
    "avens.export.liberty.dont_use": ["avens_s8__xor_3t"],
    "avens.export.liberty.shape_faults": [],
    "avens.export.lef.parse_macros": {INV: (1380, 2720)},
    "avens.libcheck.read_result": [("leakage_power", True), ("timing_sense/timing_type", True),
                                   ("cell_rise/cell_fall", True), ("rise/fall_transition", True),
                                   ("max_transition/max_capacitance", True), ("internal_power", True),
                                   ("pin capacitance", True)],
    "avens.notmet.read_ci_time": (136.8, 2),
    "avens.notmet.read_rows": {"dont_use": ["avens_s8__ff_025C_0v50.lib: tinv"],
                               "liberty": ["avens_s12n__ss_025C_0v50.lib: fa_tg20 rise/fall_transition",
                                           "avens_s12n__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition"]},
}


def _sub(pattern, repl, count=0, flags=re.M):
    """A garbling: pattern replaced by repl in the report's text (it must occur)."""
    def f(text):
        new, n = re.subn(pattern, repl, text, count=count, flags=flags)
        assert n, f"the case's pattern {pattern!r} is not in the report"
        return new
    return f


def _cut(marker, keep=False):
    """The report cut short just before (or, keep, just after) the first line holding marker."""
    def f(text):
        i = text.index(marker)
        return text[:text.index("\n", i) + 1] if keep else text[:text.rindex("\n", 0, i) + 1]
    return f


# (reader, way, garbling, report if not the reader's own, words the message must hold)
GARBLED = [
    ("avens.verify.ngspice.read_echo", "nan_value", _sub(r"^AVENS_LIMIT 1.5048E-07 ", "AVENS_LIMIT -nan "), None,
     "without finite numbers"),
    ("avens.verify.ngspice.read_echo", "unreadable_value", _sub(r"^AVENS_LIMIT 1.5048E-07 ", "AVENS_LIMIT 1.5048E-0 7 x"),
     None, "unreadable AVENS_LIMIT line"),
    ("avens.verify.ngspice.read_echo", "cut_in_the_line", _sub(r"^AVENS_LIMIT 1.5048E-07 1.47398E-07", "AVENS_LIMIT"),
     None, "without finite numbers"),
    ("avens.verify.magic.read_drc", "cut_short_after_a_zero_count", _cut("AVENS_DRC_COUNT", keep=True),
     "magic_drc_clean.txt", "cut short"),
    ("avens.verify.magic.read_drc", "count_line_removed", _sub(r"^AVENS_DRC_COUNT.*\n", ""), None, "gave no count"),
    ("avens.verify.magic.read_drc", "unreadable_count", _sub(r"^AVENS_DRC_COUNT 2$", "AVENS_DRC_COUNT 2x"), None,
     "unreadable count"),
    ("avens.verify.magic.read_drc", "unreadable_rule_line", _sub(r"^AVENS_DRC_WHY 2 ", "AVENS_DRC_WHY two "), None,
     "unreadable rule"),
    ("avens.verify.magic.read_netlist", "cut_short", _sub(r"^\.ends\n", ""), None, "has no .ends"),
    ("avens.verify.magic.read_netlist", "another_subckt", _sub(r"^\.subckt avens_s8__inv_1 ", ".subckt inv_1 "), None,
     "no .subckt avens_s8__inv_1"),
    ("avens.verify.netgen.read_report", "cut_short", _cut("Final result:"), None, 'no "Final result:"'),
    ("avens.verify.netgen.read_report", "cut_after_final_result", _sub(r"Final result:(.|\n)*", "Final result: "), None,
     'nothing after "Final result:"'),
    ("avens.verify.klayout.read_lyrdb", "cut_short_after_items", _cut("<items>", keep=True), None, "not readable XML"),
    ("avens.verify.klayout.read_lyrdb", "cut_short_in_an_item", _cut("<values>", keep=True), None, "not readable XML"),
    ("avens.verify.klayout.read_lyrdb", "items_removed", _sub(r"^ <items>\n(.|\n)*^ </items>\n", ""), None,
     "no <items>"),
    ("avens.verify.klayout.read_lyrdb", "item_without_category", _sub(r"^   <category>'li\.3'</category>\n", ""), None,
     "item 0 has no category"),
    ("avens.verify.klayout.read_lyrdb", "unknown_category", _sub(r"'li\.3'</category>", "'li.33'</category>"), None,
     "undeclared category"),
    ("avens.verify.klayout.read_lyrdb", "another_top_cell", _sub(LI3 + "</top-cell>", CLEAN + "</top-cell>"), None,
     f"not a DRC report of {LI3}"),
    ("avens.verify.ngspice.read_log", "cut_short", _cut("Total analysis time"), None, "cut short"),
    ("avens.verify.ngspice.read_log", "a_meas_line_removed", _sub(r"^v_y_1 .*\n", ""), None,
     "measurement v_y_1 of ngspice_tran_inv_1.spice: no value"),
    ("avens.verify.ngspice.read_log", "unreadable_meas_value", _sub(r"^(v_y_2 += +)4\.999893e-01$", r"\g<1>-nan",
                                                                     count=1), None,
     "measurement v_y_2 of ngspice_tran_inv_1.spice: unreadable value '-nan'"),
    ("avens.verify.ngspice.read_log", "a_control_meas_removed", _sub(r"^v1 .*\n", ""), "ngspice_clock_dlxtp_1.txt",
     "measurement v1 of ngspice_clock_dlxtp_1.spice: no value"),
    ("avens.verify.ngspice.read_log", "control_run_cut_short", _sub(r"^Note: Simulation executed.*\n", ""),
     "ngspice_dc_tieh.txt", "cut short"),
    ("avens.verify.ngspice.read_log", "a_failed_measurement",       # as ngspice prints it: an error, then the line
     _sub(r"^v_y_2 .*\n", "\nError: measure  v_y_2  find(AT) : out of interval\n .meas tran v_y_2 find v(out_y) "
                          "at=5.98e-07 failed!\n\n", count=1), None, "Error: measure v_y_2 find(AT) : out of interval"),
    ("avens.verify.ngspice.read_log", "a_failed_measurement_line", _sub(r"^v_y_2 .*\n", " .meas tran v_y_2 find v(out_y) "
                                                                       "at=5.98e-07 failed!\n", count=1), None,
     ".meas tran v_y_2 find v(out_y) at=5.98e-07 failed!"),
    ("avens.verify.ngspice.read_wave", "cut_short_in_a_row", lambda t: t[:-20], None, "cut short"),
    ("avens.verify.ngspice.read_wave", "cut_short_at_a_row", _cut("1.12800000e-08"), None,
     "ends at 1.028e-08 s, short of 1.228e-08 s"),
    ("avens.verify.ngspice.read_wave", "a_value_removed", _sub(r"^( 1\.00000000e-11)  0\.00000000e\+00", r"\1", count=1),
     None, "line 3 has 4 values for 5 vectors"),
    ("avens.verify.ngspice.read_wave", "unreadable_value", _sub(r"4\.99999741e-01", "4.99999741e-0l", count=1), None,
     "'4.99999741e-0l' is not a number"),
    ("avens.verify.ngspice.read_wave", "header_removed", _sub(r"\A.*\n", ""), None, "without its header"),
    ("avens.verify.openroad.read_access", "cut_short", _cut('AVENS_AP ["gates_pa_2", "Y"'), None, "failed"),
    ("avens.verify.openroad.read_access", "unreadable_access_point", _sub(r'"Y", 690, 590, "li1"\]', '"Y", 690, 5'),
     None, "unreadable access point"),
    ("avens.verify.openroad.read_route", "count_line_removed", _sub(r"^AVENS_ROUTE_VIOLATIONS.*\n", ""), None,
     "no readable AVENS_ROUTE_VIOLATIONS line"),
    ("avens.verify.openroad.read_route", "unreadable_count", _sub(r"^AVENS_ROUTE_VIOLATIONS 0$", "AVENS_ROUTE_VIOLATIONS"),
     None, "no readable AVENS_ROUTE_VIOLATIONS line"),
    ("avens.verify.openroad.read_route", "area_line_removed", _sub(r"^Design area.*\n", ""), None,
     "no readable Design area line"),
    ("avens.verify.openroad.read_route", "cut_short", _cut("AVENS_DONE"), None, "failed"),
    ("avens.verify.sta.read_log", "cut_short", _cut("AVENS_STA_DONE"), None, "cut short"),
    ("avens.verify.sta.read_log", "cut_short_in_the_flip_flop_table", _cut("cells.u_ff/D"), None, "cut short"),
    ("avens.verify.sta.read_log", "slack_lines_removed", _sub(r"^AVENS_(SETUP|HOLD) .*\n", ""), None, "no slack lines"),
    ("avens.verify.sta.read_log", "unreadable_slack", _sub(r"^AVENS_SETUP 0\.0$", "AVENS_SETUP 0.0.0"), None,
     "unreadable setup slack '0.0.0'"),
    ("avens.verify.sta.read_log", "unreadable_flip_flop_slack", _sub(r"3504\.48 7052\.85 \(MET\)", "3504.48 7052.8S (MET)"),
     None, "unreadable flip-flop slack '7052.8S'"),
    ("avens.verify.sta.read_log", "flip_flop_row_removed", _sub(r"^cells\.u_ff/D .*\n", ""), None,
     "the flip-flops' slack table has no readable row"),
    ("avens.verify.sta.read_log", "unreadable_borrow", _sub(r"^(max time borrow\s+)9695\.24", r"\1"), None,
     "unreadable time borrow lines"),
    ("avens.verify.sta.read_log", "annotation_cut_short", _sub(r"^Found 0 partially unannotated drivers\.\n", ""), None,
     "no parasitic annotation report for blk_nom.spef"),
    ("avens.verify.sta.read_path", "arrival_removed", _sub(r"^.*data arrival time\n", ""), None, "without its arrival"),
    ("avens.verify.sta.read_path", "cut_short", _cut("X0/COUT"), None, "without its arrival"),
    ("avens.verify.sta.read_path", "another_path", _sub(r"^Endpoint: COUT0", "Endpoint: COUT3"), None,
     "no path CIN0 -> COUT0"),
    ("avens.verify.sta.read_path", "unreadable_arrival", _sub(r"92\.4760(\s+data arrival)", r"92.47-60\1"), None,
     "unreadable arrival '92.47-60'"),
    ("avens.export.liberty.cell_groups", "cut_short", lambda t: t[:len(t) // 2], None, "liberty-parser cannot read it"),
    ("avens.export.liberty.cell_groups", "last_brace_removed", lambda t: t.rstrip()[:-1], None,
     "liberty-parser cannot read it"),
    ("avens.export.liberty.cell_group_of", "cut_short", lambda t: t[:len(t) // 3], None, "liberty-parser cannot read it"),
    ("avens.export.liberty.cell_group_of", "cell_renamed", _sub(r"cell \(avens_s8__inv_1\)", "cell (avens_s8__inv_2)"),
     None, "no cell avens_s8__inv_1"),
    ("avens.export.liberty.dont_use", "cut_short", _cut("cell (avens_s8__xor_3t)"), None, "liberty-parser cannot read it"),
    ("avens.export.liberty.shape_faults", "cut_short", lambda t: t[:2 * len(t) // 3], None,
     "liberty-parser cannot read it"),
    ("avens.export.liberty.shape_faults", "unreadable_table_value",
     _sub(r'(cell_rise \(delay_9x5\) \{\n(?:.*\n)*?\s+")([\d.]+)', r"\g<1>1.2.3", count=1), None,
     "a value that is not a number"),
    ("avens.export.lef.parse_macros", "cut_short", _cut("  PIN Y"), None, "no END LIBRARY"),
    ("avens.export.lef.parse_macros", "macro_end_removed", _sub(r"^END avens_s8__inv_1\n", ""), None,
     "MACRO avens_s8__inv_1 has no END avens_s8__inv_1"),
    ("avens.export.lef.parse_macros", "unreadable_size", _sub(r"^  SIZE 1\.380 BY 2\.720 ;$", "  SIZE 1.380 BY ;"), None,
     "MACRO avens_s8__inv_1 has no readable SIZE"),
    ("avens.libcheck.read_result", "cut_short", lambda t: t[:len(t) // 2], None, "not readable JSON"),
    ("avens.libcheck.read_result", "verdict_removed", _sub(r'^   "ok": true,\n', "", count=1), None,
     "row 0 lacks its entry/what/ok"),
    ("avens.libcheck.read_result", "unreadable_ratio", _sub(r'^(   "ratio": )([\d.]+)', r'\1"\2"', count=1), None,
     "row 0 (leakage_power when !A): ratio '0.9996320372868881' is not a number"),
    ("avens.libcheck.read_result", "rows_and_reason_removed", _sub(r',\n "dont_use": ""', ""), "bench_fill_2.json",
     "no rows, and neither dont_use nor an error"),
    ("avens.notmet.read_ci_time", "cut_short", lambda t: t[:len(t) // 2], None, "not readable JSON"),
    ("avens.notmet.read_ci_time", "minutes_removed", _sub(r'^ "minutes": .*\n', ""), None, "no readable minutes"),
    ("avens.notmet.read_ci_time", "unreadable_minutes", _sub(r'^ "minutes": ([\d.]+),', r' "minutes": "\1 min",'), None,
     "no readable minutes"),
    ("avens.notmet.read_rows", "cut_short", _cut("| 3 | avens_s12n"), None, "says 3 rows and holds 2"),
    ("avens.notmet.read_rows", "count_removed", _sub(r"^Rows: 3\.\n", ""), None, "says no number of rows"),
    ("avens.notmet.read_rows", "section_renamed", _sub(r"^## Liberty entries", "## Liberty rows"), None,
     "is no kind of the list"),
    ("avens.notmet.read_rows", "row_before_a_section", _sub(r"^## Cells without timing.*\n", ""), None,
     "a row before any section"),
]


def _one_line(e, reader, name):
    """The AvensError's message: one line, naming the tool (its word in READERS) and the file."""
    msg = str(e.value)
    assert "\n" not in msg, msg
    assert READERS[reader][2] in msg and name in msg, (reader, name, msg)
    return msg


@pytest.mark.parametrize("reader", sorted(GOOD))
def test_good(reader):
    """Each committed report reads to the values the flow used."""
    call, name, _ = READERS[reader]
    assert call(_report(name)) == GOOD[reader]


def test_good_others():
    """The other committed reports: the clean DRC logs (0 errors), netgen's property errors, the
    waveform, the control-mode and DC logs, OpenROAD stopping at a pin with no access point, the dont_use
    bench result."""
    assert magic.read_drc(CASES / "magic_drc_clean.txt", CLEAN) == {"count": 0, "why": {}}
    assert klayout.read_lyrdb(_report("klayout_clean.lyrdb"), CLEAN) == {"count": 0, "why": {}}
    assert netgen.read_report(CASES / "netgen_property.txt", INV)["verdict"] == "property errors"
    assert ngspice.read_wave(CASES / "ngspice_wave_inv_1.txt")["time"][-1] == WAVE_STOP      # no stop given
    m = ngspice.read_log(CASES / "ngspice_clock_dlxtp_1.txt", _deck("ngspice_clock_dlxtp_1"))
    assert (m["v0"], m["v1"]) == (4.999996e-01, 1.321723e-05)        # the last run's
    assert ngspice.measures(_deck("ngspice_clock_dlxtp_1").read_text()) == ["v0", "v1"]   # not the loop's own
    assert ngspice.read_log(CASES / "ngspice_dc_tieh.txt", _deck("ngspice_dc_tieh")) == {}
    got = openroad.read_access(CASES / "openroad_no_access.txt", _cells(CASES / "avens_s8_inv_1.lef", INV), "N")
    assert got == ("no access", [(INV, "A")])
    r = libcheck.read_result(CASES / "bench_fill_2.json")
    assert (r["rows"], r["dont_use"]) == ([], "")


@pytest.mark.parametrize("reader", sorted(READERS))
def test_missing(reader, tmp_path):
    """The report missing: one AvensError line naming the tool and the file."""
    call, name, _ = READERS[reader]
    with pytest.raises(AvensError) as e:
        call(tmp_path / name)
    assert "missing" in _one_line(e, reader, name)


@pytest.mark.parametrize("reader,garble,report,words",
                         [pytest.param(r, g, f, w, id=f"{r}-{way}") for r, way, g, f, w in GARBLED])
def test_garbled(reader, garble, report, words, tmp_path):
    """The report garbled: one AvensError line naming the tool, the file and what is wrong."""
    call, name, _ = READERS[reader]
    name = report or name
    bad = tmp_path / name
    text = _report(name).read_text()
    bad.write_text(garble(text))
    assert bad.read_text() != text
    with pytest.raises(AvensError) as e:
        call(bad)
    assert words in _one_line(e, reader, name)


def test_a_log_without_its_deck(tmp_path):
    """ngspice's log read without the deck that says what it must measure: one line naming the deck."""
    with pytest.raises(AvensError) as e:
        ngspice.read_log(CASES / "ngspice_tran_inv_1.txt", tmp_path / "ngspice_tran_inv_1.spice")
    assert "missing" in _one_line(e, "avens.verify.ngspice.read_log", "ngspice_tran_inv_1.spice")


def test_a_property_report_cut_after_its_final_line_still_fails(tmp_path):
    """netgen's property report cut short after "Final result: Circuits match uniquely." (its "Property errors
    were found." lost) is still property errors, from the subcircuit's line: never a match."""
    cut = _cut("Property errors were found.")((CASES / "netgen_property.txt").read_text())
    assert "Property errors were found." not in cut and "Final result: Circuits match uniquely." in cut
    bad = tmp_path / "netgen_property.txt"
    bad.write_text(cut)
    r = netgen.read_report(bad, INV)
    assert not r["ok"] and r["verdict"] == "property errors", r


def test_every_reader_has_its_cases():
    """Every reader a gate names (avens/gates.py Gate.reads) is here, with a good report, a missing one and at
    least one garbled one; and nothing here is a reader no gate names but the Liberty group reader."""
    named = {r for g in gates.GATES for r in g.reads}
    garbled = {r for r, *_ in GARBLED}
    assert named <= set(READERS), named - set(READERS)
    assert set(READERS) <= named | {"avens.export.liberty.cell_group_of"}, set(READERS) - named
    assert garbled == set(READERS) == set(GOOD), (set(READERS) ^ garbled, set(READERS) ^ set(GOOD))


def test_the_area_gates_lef_reads(tmp_path, monkeypatch):
    """The area gate's other inputs: the kit twin's SIZE in the kit's LEF (compare.kit_area) and every cell
    with a twin in the avens_s8 LEF (compare.twin_ratios): a twin's macro without a readable SIZE, or a cell
    missing from the LEF, is one AvensError line naming the LEF, never a row that silently goes."""
    from avens import compare
    kit = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    assert compare.kit_area("inv_1") == pytest.approx(1.38 * 2.72, rel=1e-12, abs=0)
    bad = tmp_path / kit.relative_to(pdk_root())
    bad.parent.mkdir(parents=True)
    bad.write_text(re.sub(r"(MACRO sky130_fd_sc_hd__inv_1\n(?:.*\n)*?)  SIZE [^\n]*\n", r"\1", kit.read_text(), count=1))
    monkeypatch.setattr(compare, "pdk_root", lambda: tmp_path)
    with pytest.raises(AvensError) as e:
        compare.kit_area("inv_1")
    assert "\n" not in str(e.value) and "sky130_fd_sc_hd.lef" in str(e.value) and "SIZE" in str(e.value), e.value
    monkeypatch.undo()
    text = (ROOT / "lef" / "avens_s8.lef").read_text()
    cut = re.sub(r"^MACRO avens_s8__inv_1\n.*?^END avens_s8__inv_1\n", "", text, count=1, flags=re.M | re.S)
    assert cut != text
    with pytest.raises(AvensError) as e:
        compare.twin_ratios(cut)
    assert "\n" not in str(e.value) and "avens_s8__inv_1" in str(e.value), e.value


def test_a_missing_pin_access_result_is_a_row(tmp_path, monkeypatch):
    """The access-points gate's saved result (build/pinaccess/<slice>.json) missing for a slice: a row of the
    not-met list naming it, not a list without pin rows; garbled, one AvensError line."""
    from avens.verify import openroad as o
    real = o.access_path
    monkeypatch.setattr(o, "access_path", lambda lib: tmp_path / f"{lib}.json" if lib == "avens_s10" else real(lib))
    rows = [r for r in notmet.pins() if r["what"] == "avens_s10: pin access"]
    assert len(rows) == 1 and rows[0]["measured"] == "no pin-access result in this build", rows
    (tmp_path / "avens_s10.json").write_text('{"avens_s10__inv_1": [["N", "A"')
    with pytest.raises(AvensError) as e:
        notmet.pins()
    assert "\n" not in str(e.value) and "avens_s10.json" in str(e.value), e.value
