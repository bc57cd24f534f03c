read_liberty $::env(SPEF_STA_LIBERTY)
read_verilog tests/cases/spef_sta_net01.v
link_design net01
read_spef $::env(SPEF_STA_FILE)
report_parasitic_annotation -report_unannotated
report_net -digits 4 net01
