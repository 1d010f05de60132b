# ribboncap spine STA: ${title}
# Setup at (${setup_pvt} PVT, SPEF ${setup_spef_label}); hold at (${hold_pvt} PVT, SPEF ${hold_spef_label}).
# OpenSTA grounds coupling capacitance at 1x here (no crosstalk analysis in this run).
define_corners ${setup_pvt} ${hold_pvt}
read_liberty -corner ${setup_pvt} ${setup_lib}
read_liberty -corner ${hold_pvt} ${hold_lib}
read_verilog ${verilog}
link_design ${top}
read_spef -corner ${setup_pvt} ${setup_spef}
read_spef -corner ${hold_pvt} ${hold_spef}
read_sdc ${sdc}
${net_reports}
report_checks -unconstrained -path_delay max -scenes ${setup_pvt} -rise_to [get_pins ${endpoint}] -format json > setup_rise.json
report_checks -unconstrained -path_delay max -scenes ${setup_pvt} -fall_to [get_pins ${endpoint}] -format json > setup_fall.json
report_checks -unconstrained -path_delay min -scenes ${hold_pvt} -rise_to [get_pins ${endpoint}] -format json > hold_rise.json
report_checks -unconstrained -path_delay min -scenes ${hold_pvt} -fall_to [get_pins ${endpoint}] -format json > hold_fall.json
report_checks -unconstrained -path_delay max -scenes ${setup_pvt} -rise_to [get_pins ${endpoint}] -fields {slew cap} -digits 6 > setup_rise.txt
report_checks -unconstrained -path_delay max -scenes ${setup_pvt} -fall_to [get_pins ${endpoint}] -fields {slew cap} -digits 6 > setup_fall.txt
report_checks -unconstrained -path_delay min -scenes ${hold_pvt} -rise_to [get_pins ${endpoint}] -fields {slew cap} -digits 6 > hold_rise.txt
report_checks -unconstrained -path_delay min -scenes ${hold_pvt} -fall_to [get_pins ${endpoint}] -fields {slew cap} -digits 6 > hold_fall.txt
write_sdf -scene ${setup_pvt} -digits 6 -no_timestamp -no_version ${setup_sdf}
write_sdf -scene ${hold_pvt} -digits 6 -no_timestamp -no_version ${hold_sdf}
puts "RIBBONCAP sta done"
exit
