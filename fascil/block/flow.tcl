# Fascil block flow (docs/block.md): our own OpenROAD script, no ORFS
# platform.  Run by fascil/block/__main__.py as
#   openroad -no_init -no_splash -exit fascil/block/flow.tcl
# with the environment:
#   TECH_LEF ROW_LEF CML_LEF LIB_TT LIB_SS LIB_FF NETLIST TOP OUT   (OUT = the run folder)
#   GEOM  = "die_w die_h core_x0 core_y0 core_w core_h"  (um; from fascil.block)
#   MACROS = "inst x y orient inst x y orient ..."        (current-mode cells, FIXED)
#   TAP_DIST  (um between tap cells in a row), ROW_H (row height, um)
#   CLOCK (the block's clock input port), FLOPS (flip-flop instances it clocks)
# Sources tracks.tcl (our routing tracks) and pdn.tcl (our power grid).
# Writes OUT/fascil_block.{odb,def,v}, OUT/route_drc.rpt, OUT/sta.rpt (worst max and min
# path per corner tt/ss/ff, each flip-flop's D checks and output path per corner, then
# the setup check at ss and the hold check at ff).
set out $::env(OUT)
proc step {msg} { puts "== block flow: $msg" ; flush stdout }
# One fixed seed for every step that takes one, so that a run is the same on any
# machine and any day: FastRoute's random seed (set_global_routing_random, no capacity
# perturbation) and the detailed router's (-or_seed, ORFS's OR_SEED).  The other steps
# take none: place_pins places by assignment (its -random_seed is obsolete),
# global_placement (RePlAce) and detailed_placement are deterministic.  OpenROAD has no
# global set_random_seed command.
set seed 42
puts "block flow: seed $seed"

step "read"
read_lef $::env(TECH_LEF)
read_lef $::env(ROW_LEF)
read_lef $::env(CML_LEF)
# three corners of our Liberty: setup is signed off at ss, hold at ff, tt is typical
define_corners tt ss ff
read_liberty -corner tt $::env(LIB_TT)
read_liberty -corner ss $::env(LIB_SS)
read_liberty -corner ff $::env(LIB_FF)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

step "floorplan on FascilSite"
lassign $::env(GEOM) die_w die_h cx cy cw ch
initialize_floorplan -die_area [list 0 0 $die_w $die_h] \
  -core_area [list $cx $cy [expr {$cx + $cw}] [expr {$cy + $ch}]] -site FascilSite
set block [ord::get_db_block]
set dbu [[$block getTech] getDbUnitsPerMicron]
# The core must come out exactly as asked (no snapping): our tracks and rails assume it.
set core [$block getCoreArea]
if {abs([$core xMin] - round($cx * $dbu)) > 0 || abs([$core yMin] - round($cy * $dbu)) > 0} {
  error "core origin snapped to ([$core xMin], [$core yMin]) dbu: fix GEOM"
}

source [file join [file dirname [info script]] tracks.tcl]

step "current-mode macros in their own row"
foreach {inst x y orient} $::env(MACROS) {
  place_inst -name $inst -location [list $x $y] -orientation $orient -status FIRM
}
# the rows under the macros go: no row cell, tap or fill shares their row
cut_rows -halo_width_x 0 -halo_width_y 0 -row_min_width 4.8
foreach row [$block getRows] {
  puts "row [$row getName] [$row getOrient] x [[$row getBBox] xMin]..[[$row getBBox] xMax] y [[$row getBBox] yMin]"
}

step "tap cells"
tapcell -tapcell_master fascil_tap -distance $::env(TAP_DIST) -halo_width_x 0 -halo_width_y 0 -row_min_width 4.8
foreach row [$block getRows] { puts "row after tapcell [$row getName] [[$row getBBox] yMin]" }

source [file join [file dirname [info script]] pdn.tcl]

step "pins, placement"
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 2 -min_distance 1.5
global_placement -skip_initial_place -density 0.6
detailed_placement
check_placement -verbose
filler_placement {fascil_fill8 fascil_fill4 fascil_fill2 fascil_fill1}
check_placement -verbose

step "route"
set_routing_layers -signal Metal2-Metal4
set_global_routing_random -seed $seed -capacities_perturbation_percentage 0
global_route -allow_congestion -verbose
detailed_route -output_drc $out/route_drc.rpt -verbose 1 -droute_end_iter 64 -or_seed $seed
set n [detailed_route_num_drvs]
puts "block flow: route DRC violations $n"

write_db $out/fascil_block.odb
write_def $out/fascil_block.def
write_verilog -include_pwr_gnd $out/fascil_block.v

step "timing of the routed block (global-route parasitics)"
# the block's clock on its clock port (2 ns), propagated through the routed clock
# net to the flip-flops; inputs and outputs timed against it (the 2 ns budget)
create_clock -name clk -period 2 [get_ports $::env(CLOCK)]
set_propagated_clock [get_clocks clk]
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
set_wire_rc -signal -layer Metal2
estimate_parasitics -global_routing
set fh [open $out/sta.rpt w]
close $fh
proc rpt_line {text} {
  set fh [open $::env(OUT)/sta.rpt a]
  puts $fh $text
  close $fh
}
# every corner's worst max and min path (tt for reference)
foreach corner {tt ss ff} {
  rpt_line "=== corner $corner"
  report_checks -corner $corner -path_delay max -fields {slew cap input_pins} -digits 4 >> $out/sta.rpt
  report_checks -corner $corner -path_delay min -digits 4 >> $out/sta.rpt
}
# the logic chain din -> dout through the four logic cells, at every corner
foreach corner {tt ss ff} {
  rpt_line "=== path din -> dout at corner $corner"
  report_checks -corner $corner -from [get_ports din] -to [get_ports dout] -path_delay max -fields {slew cap input_pins} -digits 4 >> $out/sta.rpt
  report_checks -corner $corner -from [get_ports din] -to [get_ports dout] -path_delay min -digits 4 >> $out/sta.rpt
}
# each flip-flop: its D against the clock (setup and hold) and its output path from
# the clock pin, at every corner
foreach flop $::env(FLOPS) {
  foreach corner {tt ss ff} {
    rpt_line "=== flop $flop setup at corner $corner"
    report_checks -corner $corner -to [get_pins $flop/D] -path_delay max -digits 4 >> $out/sta.rpt
    rpt_line "=== flop $flop hold at corner $corner"
    report_checks -corner $corner -to [get_pins $flop/D] -path_delay min -digits 4 >> $out/sta.rpt
    rpt_line "=== flop $flop output at corner $corner"
    report_checks -corner $corner -from [get_pins $flop/CLK] -path_delay max -digits 4 >> $out/sta.rpt
  }
}
# the checks: setup at the slow corner (ss), hold at the fast corner (ff); the slack
# per path group and each endpoint's worst slack (every endpoint, worst first)
rpt_line "=== setup check (max delay) at corner ss"
report_checks -corner ss -path_delay max -format slack_only -digits 4 >> $out/sta.rpt
report_checks -corner ss -path_delay max -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4 >> $out/sta.rpt
rpt_line "=== hold check (min delay) at corner ff"
report_checks -corner ff -path_delay min -format slack_only -digits 4 >> $out/sta.rpt
report_checks -corner ff -path_delay min -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4 >> $out/sta.rpt
rpt_line "=== end"
step "done"
