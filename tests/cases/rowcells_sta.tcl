# OpenSTA batch check of a row-cell Liberty: env LIB = the .lib, NETLIST = the Verilog.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design rowcells_sta
create_clock -name vclk -period 5
set_input_delay 0 -clock vclk [get_ports din]
set_output_delay 0 -clock vclk [get_ports dout]
set_input_transition 0.05 [get_ports din]
set_load 0.01 [get_ports dout]
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
exit
