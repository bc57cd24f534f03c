# set by the run's wrapper: liberty_files, verilog_file, top, sdf_file

foreach liberty_file $liberty_files {
  read_liberty $liberty_file
}
read_verilog $verilog_file
link_design $top
read_sdf $sdf_file
