# OpenSTA batch check of a row-cell Liberty: env LIB = the .lib, NETLIST = the Verilog.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design rowcells_sta
# every instance and the library cell it linked to (tie, tap and fill cells have no
# timing arc, but must be in the Liberty and link)
foreach inst [get_cells *] {
  puts "linked [get_full_name $inst] [get_property [get_lib_cells -of_objects $inst] full_name]"
}
# one clock: the latch u7 is transparent in its high phase (0 .. 2.5 ns) and closes
# at its falling edge, the flip-flop u9 takes D at its rising edge; din/dout are
# timed against it too
create_clock -name clk -period 5 [get_ports clk]
set_input_delay 0 -clock clk [get_ports din]
set_output_delay 0 -clock clk [get_ports {dout lq fq}]
set_input_transition 0.05 [get_ports {din clk}]
set_load 0.01 [get_ports {dout lq fq}]
puts "=== din -> dout"
report_checks -from [get_ports din] -to [get_ports dout] -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -from [get_ports din] -to [get_ports dout] -path_delay min -digits 4
puts "=== latch setup (u7/D against the falling clk)"
report_checks -to [get_pins u7/D] -path_delay max -fields {slew cap input_pins} -digits 4
puts "=== latch hold (u7/D)"
report_checks -to [get_pins u7/D] -path_delay min -digits 4
puts "=== through the latch (u7/Q -> lq)"
report_checks -through [get_pins u7/Q] -to [get_ports lq] -path_delay max -fields {slew cap input_pins} -digits 4
puts "=== dff setup (u9/D against the rising clk)"
report_checks -to [get_pins u9/D] -path_delay max -fields {slew cap input_pins} -digits 4
puts "=== dff hold (u9/D)"
report_checks -to [get_pins u9/D] -path_delay min -digits 4
puts "=== from the flip-flop (u9/CLK -> u9/Q -> fq)"
report_checks -from [get_pins u9/CLK] -to [get_ports fq] -path_delay max -fields {slew cap input_pins} -digits 4
puts "=== end"
exit
