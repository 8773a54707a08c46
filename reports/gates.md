# Gates at their limits

Written by `python -m avens gates` from `avens/gates.py`, where each limit and the function the flow
applies live. Each gate is tried just inside its limit (must pass) and just past it (must fail), on each
side: a judged gate by `tests/test_gates.py` on the flow's own function, a gate a tool applies by the
tool on a case at each side. `tests/test_gates.py` checks that every test named here is collected.
The last column names the functions that read the gate's input reports (`avens.` left out): each, fed
its report missing or garbled (cut short, a key line removed, a value it cannot read), raises one
AvensError line naming the tool and the file, never a passing value (`tests/test_garbled.py`).

| gate | what | limit | fails | kind | spec | just inside (passes) | just past (fails) | reads |
|---|---|---|---|---|---|---|---|---|
| level_full | full-swing output level | within 5% of VDD of its rail (>= 0.475 V, <= 0.025 V) | high level below, low level above | level | SPEC 4.3 | `test_just_inside_passes[level_full]` | `test_just_past_fails[level_full]` | `verify.ngspice.read_log` |
| level_reduced | reduced-swing output level | within 20% of each rail (>= 0.4 V, <= 0.1 V) | high level below, low level above | level | SPEC 4.3 | `test_just_inside_passes[level_reduced]` | `test_just_past_fails[level_reduced]` | `verify.ngspice.read_log` |
| level_restored | reduced-swing output after its Schmitt buffer | within 5% of VDD | high level below, low level above | level | SPEC 4.3 | `test_just_inside_passes[level_restored]` | `test_just_past_fails[level_restored]` | `verify.ngspice.read_log` |
| tie_level | tie output under 1000 Mohm to the other rail and 5 fF | within 5% of VDD of its rail | TIEHI below, TIELO above | level | SPEC 4.3 | `test_just_inside_passes[tie_level]` | `test_just_past_fails[tie_level]` | `verify.ngspice.read_log`<br>`verify.ngspice.read_echo` |
| logic_threshold | COUT (and a block output) read as a logic value | 1 at or above 50% of VDD | a 1 below, a 0 above | level | SPEC 4.3 | `test_just_inside_passes[logic_threshold]` | `test_just_past_fails[logic_threshold]` | `verify.ngspice.read_log` |
| hysteresis | Schmitt hysteresis width (VIH - VIL) | >= 5% of VDD (25 mV) | below | width | SPEC 4.3 | `test_just_inside_passes[hysteresis]` | `test_just_past_fails[hysteresis]` | `verify.ngspice.read_log` |
| clock_limit | a sequential cell's clock-limit run (ngspice condition) | Q within 5% of each rail (a toggle: Q moves by more than 90% of VDD) | high below, low above, swing short | level | SPEC 4.3 | `test_clock_limit_condition[inside]` (test_gates_tools.py) | `test_clock_limit_condition[past]` (test_gates_tools.py) | `verify.ngspice.read_log`<br>`verify.ngspice.read_echo` |
| spot | an arc re-simulated off the table grid against its interpolation | within 10% | slow and fast | ratio | SPEC 6 | `test_just_inside_passes[spot]` | `test_just_past_fails[spot]` | `verify.ngspice.read_log`<br>`verify.ngspice.read_wave` |
| table_grows | a delay or transition row of a Liberty table over its loads (every committed file, avens/export/liberty.py shape_faults) | never falls: each value at least the one at the lighter load | below (a heavier load's value under a lighter one's, by one unit of the 4th digit) | time | README Physical tables, issue 40 | `test_just_inside_passes[table_grows]` | `test_just_past_fails[table_grows]` | `export.liberty.shape_faults` |
| liberty_bench | every Liberty entry against the independent bench (tb/libbench.py) | cell_rise/cell_fall 10%, rise/fall_transition 10%, setup/hold 10%, min_pulse_width 10%, min_period 10%, internal_power 20%, leakage_power 20%, pin capacitance 20% | slow and fast (a value above and below the simulation) | ratio | SPEC 10, issue 23 | `test_the_delay_tolerance_at_its_limit[high-False]` (test_libbench.py)<br>`test_the_delay_tolerance_at_its_limit[low-False]` (test_libbench.py)<br>`test_a_liberty_off_by[1.09-False]` (test_libbench.py)<br>`test_a_liberty_off_by[0.91-False]` (test_libbench.py)<br>`test_every_tolerance_at_its_limit[inside]` (test_libbench.py) | `test_the_delay_tolerance_at_its_limit[high-True]` (test_libbench.py)<br>`test_the_delay_tolerance_at_its_limit[low-True]` (test_libbench.py)<br>`test_a_liberty_off_by[1.11-True]` (test_libbench.py)<br>`test_a_liberty_off_by[0.89-True]` (test_libbench.py)<br>`test_every_tolerance_at_its_limit[past]` (test_libbench.py) | `libcheck.read_result`<br>`notmet.read_rows` |
| liberty_limits | max_capacitance against the table loads and the output's max_transition | at least the smallest table load; no transition past max_transition below it | below the table, past the output limit | count | SPEC 10, issue 24 | `test_every_cell_is_benched[avens_s8-tt]` (test_libbench.py) | `test_a_max_capacitance_below_the_table_is_caught` (test_libbench.py)<br>`test_a_max_capacitance_past_the_output_limit_is_caught` (test_libbench.py) | `libcheck.read_result` |
| max_transition | an output's transitions within the table's largest input transition (avens/characterize.py limits: what max_capacitance keeps) | <= max_transition | above | time | SPEC 6, issue 24 | `test_limits_at_max_transition[inside]` (test_characterize.py) | `test_limits_at_max_transition[past]` (test_characterize.py) | `verify.ngspice.read_log`<br>`verify.ngspice.read_wave` |
| sim_sta | a stack's simulated carry delay against OpenSTA's | between 0.75 and 1.33x | low and high | ratio | SPEC 7, issue 14 | `test_just_inside_passes[sim_sta]` | `test_just_past_fails[sim_sta]` | `verify.ngspice.read_log`<br>`verify.ngspice.read_wave`<br>`verify.sta.read_path` |
| area | cell area at avens_s8 against its kit twin | <= 1.20x | above | ratio | SPEC 4.4 | `test_just_inside_passes[area]` | `test_just_past_fails[area]` | `export.lef.parse_macros` |
| access_points | legal met1 access points of a signal pin (OpenROAD pin_access) | >= 2 | below | count | SPEC 4.1 | `test_just_inside_passes[access_points]`<br>`test_pin_access_points[2]` (test_gates_tools.py) | `test_just_past_fails[access_points]`<br>`test_pin_access_points[1]` (test_gates_tools.py) | `verify.openroad.read_access`<br>`export.lef.parse_macros` |
| drc | DRC errors, Magic drc(full) and the kit's KLayout deck | 0 | above | count | SPEC 4.1 | `test_just_inside_passes[drc]`<br>`test_drc_spacing[magic-at_rule]` (test_gates_tools.py)<br>`test_drc_spacing[klayout-at_rule]` (test_gates_tools.py) | `test_just_past_fails[drc]`<br>`test_drc_spacing[magic-under_rule]` (test_gates_tools.py)<br>`test_drc_spacing[klayout-under_rule]` (test_gates_tools.py) | `verify.magic.read_drc`<br>`verify.klayout.read_lyrdb`<br>`verify.openroad.read_route` |
| lvs_width | a device width against the schematic's (netgen, the kit's sky130A_setup.tcl) | the kit's property tolerance (1% on w and l for sky130_fd_pr__nfet_01v8_lvt and pfet_01v8, of the two widths' mean) | wider and narrower | ratio | SPEC 4.2 | `test_lvs_width[inside-wider]` (test_gates_tools.py)<br>`test_lvs_width[inside-narrower]` (test_gates_tools.py) | `test_lvs_width[past-wider]` (test_gates_tools.py)<br>`test_lvs_width[past-narrower]` (test_gates_tools.py) | `verify.magic.read_netlist`<br>`verify.netgen.read_report` |
| latchup | distance from a diffusion's far edge to its tap's contact centre, as a square (Magic LU.2, LU.3; 5 nm resolved) | <= 15 um | above | distance | SPEC 4.1 | `test_latchup_distance[inside]` (test_gates_tools.py) | `test_latchup_distance[past]` (test_gates_tools.py) | `verify.magic.read_drc` |
| ff_slack | a block's worst setup slack at a flip-flop, and its hold slack (OpenSTA) | >= 0 ns | below | slack | SPEC 7 | `test_just_inside_passes[ff_slack]` | `test_just_past_fails[ff_slack]` | `verify.sta.read_log` |
| latch_borrow | time a latch borrows against the timer's max time borrow (OpenSTA) | <= max time borrow | above | time | SPEC 7 | `test_just_inside_passes[latch_borrow]` | `test_just_past_fails[latch_borrow]` | `verify.sta.read_log` |
| tour_energy | the Liberty's booking of the comparison walk against the energy VDD delivers | within 20% | low and high | ratio | issue 25 | `test_just_inside_passes[tour_energy]` | `test_just_past_fails[tour_energy]` | `verify.ngspice.read_log`<br>`verify.ngspice.read_wave`<br>`export.liberty.cell_groups`<br>`export.liberty.dont_use` |
| ci_time | the README's test command on a clean clone | <= 60 min on 2 cores | above; another core count | time | SPEC 9 | `test_just_inside_passes[ci_time]` | `test_just_past_fails[ci_time]` | `notmet.read_ci_time` |
| ci_goal | the README's test command on a clean clone | <= 45 min on 2 cores | above; another core count | time | issue 27 | `test_just_inside_passes[ci_goal]` | `test_just_past_fails[ci_goal]` | `notmet.read_ci_time` |
| retarget | the retarget goals at avens_s12 | narrow >= 20% fewer columns or strong >= 25% faster | below (both) | ratio | issue 16 | `test_just_inside_passes[retarget]` | `test_just_past_fails[retarget]` | `verify.ngspice.read_log`<br>`verify.ngspice.read_wave` |
| tg_adder | the best transmission-gate adder against fa_1 (area, energy, delay) | <= 0.8x, 1.0x, 0.2x | above (each) | ratio | issue 17 | `test_just_inside_passes[tg_adder]` | `test_just_past_fails[tg_adder]` | `verify.ngspice.read_log`<br>`verify.ngspice.read_wave`<br>`export.lef.parse_macros` |
| lc_alone | delay cost of one device drawn long (long-channel option) | <= 2% | above | ratio | SPEC 8 | `test_just_inside_passes[lc_alone]` | `test_just_past_fails[lc_alone]` | `verify.ngspice.read_log`<br>`verify.ngspice.read_wave` |
| lc_together | delay cost of all off-critical devices drawn long together | <= 5% | above | ratio | SPEC 8 | `test_just_inside_passes[lc_together]` | `test_just_past_fails[lc_together]` | `verify.ngspice.read_log`<br>`verify.ngspice.read_wave` |

27 gates; the cases of a judged gate are its `inside` and `past` arguments in `avens/gates.py` (1 mV for a level, 0.1% for a ratio, one for a count).
