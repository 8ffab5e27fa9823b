# OpenSTA batch check of a row-cell Liberty: env LIB = the .lib, NETLIST = the Verilog.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design rowcells_sta
# every instance and the library cell it linked to (tie, tap and fill cells have no
# timing arc, but must be in the Liberty and link)
foreach inst [get_cells *] {
  puts "linked [get_full_name $inst] [get_property [get_lib_cells -of_objects $inst] full_name]"
}
create_clock -name vclk -period 5
set_input_delay 0 -clock vclk [get_ports din]
set_output_delay 0 -clock vclk [get_ports dout]
set_input_transition 0.05 [get_ports din]
set_load 0.01 [get_ports dout]
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
exit
