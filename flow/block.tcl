# Place and route one block on one Avens slice library (plain OpenROAD Tcl; run by avens/verify/openroad.py,
# which sets: tech_lef, cell_lef, liberty, netlist, top, lib, site, util, tap_distance, strap_pitch, density, clock_port,
# sdc (the tt SDC avens/verify/sta.py writes from flow/constraints.toml: the clock CTS builds), rcx (RC corner and the
# kit's OpenRCX rule file, pairs, from flow/constraints.toml), out).
read_lef $tech_lef
read_lef $cell_lef
read_liberty $liberty
read_verilog $netlist
link_design $top

# rows of the slice SITE, alternately N and FS so neighbouring rows share a rail
initialize_floorplan -site $site -utilization $util -aspect_ratio 1 -core_space 8.28
make_tracks

# taps in every row within latch-up reach; every row starts and ends on a tap (README: row ends)
tapcell -distance $tap_distance -tapcell_master ${lib}__tap -endcap_master ${lib}__tap

# power: the cells' met1 rails, strapped by met4 stripes that are the block's power pins
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins {met4}
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch $strap_pitch -offset 2.0 -extend_to_core_ring
add_pdn_ring -grid core -layers {met3 met4} -widths 1.6 -spacings 1.6 -core_offsets 0.8
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met3 met4}
pdngen

place_pins -hor_layers met3 -ver_layers met2
set_routing_layers -signal met1-met4
global_placement -density $density
detailed_placement
# clock tree of the library's clkbuf_1 (its wires' RC from the tech LEF's met3), legalised before the fills
if {$clock_port ne ""} {
  read_sdc $sdc
  set_wire_rc -clock -layer met3
  set_wire_rc -signal -layer met2
  clock_tree_synthesis -buf_list ${lib}__clkbuf_1 -root_buf ${lib}__clkbuf_1 -dont_use_dummy_load
  detailed_placement
}
filler_placement "${lib}__fill_8 ${lib}__fill_4 ${lib}__fill_2 ${lib}__fill_1"
check_placement -verbose

global_route
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 64 -verbose 0
puts "AVENS_ROUTE_VIOLATIONS [detailed_route_num_drvs]"

check_placement
write_def $out/$top.def
write_verilog $out/${top}_routed.v

# wire parasitics for OpenSTA: OpenRCX on the detailed routes, once per RC corner with the kit's rule file of
# that corner (its model 0), one SPEF each (as ORFS's final_report.tcl does for one corner).  The process corner is
# defined once: each extract_parasitics reads its own rule file (the SPEF of each corner equals a fresh run's).
# After the DEF is written: extraction re-orders the routed wires in the database, and a DEF written from them
# re-encodes the wiring and failed met3 minimum area where the router's own DEF is clean (avens_s10: Magic met3.6
# x5, KLayout m3.6 x1)
define_process_corner -ext_model_index 0 X
foreach {rc rules} $rcx {
  extract_parasitics -ext_model_file $rules
  write_spef $out/${top}_$rc.spef
  puts "AVENS_SPEF_WRITTEN $out/${top}_$rc.spef"
}
report_design_area
puts "AVENS_DONE"
