# set by the run's wrapper: liberty_files, verilog_file, top, spef_file, launch_pin, input_slew_ns,
# rise_report, fall_report, clock_report, annotation_report, sdf_file

foreach liberty_file $liberty_files {
  read_liberty $liberty_file
}
read_verilog $verilog_file
link_design $top
read_spef $spef_file
report_parasitic_annotation -report_unannotated > $annotation_report

# an ideal clock gives the flop's clock pin no slew, so the clock is propagated and the port's input
# transition reaches launch/CLK
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition $input_slew_ns [all_inputs]
set_input_delay 0 -clock clk [get_ports {d_in rst_n}]

set clock_channel [open $clock_report w]
puts $clock_channel "propagated [get_property [get_clocks clk] is_propagated]"
close $clock_channel

# paths start at the launch clock pin, so the latch's path from d_in through D is never reported.
# -unconstrained keeps the path where the Liberty has no setup check at capture/D. The json format
# prints four significant digits whatever -digits asks for
report_checks -from [get_pins launch/$launch_pin] -rise_to [get_pins capture/D] -path_delay max \
  -unconstrained -fields {slew cap} -format json > $rise_report
report_checks -from [get_pins launch/$launch_pin] -fall_to [get_pins capture/D] -path_delay max \
  -unconstrained -fields {slew cap} -format json > $fall_report

write_sdf -digits 9 -no_timestamp -no_version $sdf_file
