# ribboncap spine STA from SDF: ${title}
# The SDF files written by the SPEF run are read back; no SPEF is read here.
define_corners ${setup_pvt} ${hold_pvt}
read_liberty -corner ${setup_pvt} ${setup_lib}
read_liberty -corner ${hold_pvt} ${hold_lib}
read_verilog ${verilog}
link_design ${top}
read_sdf -scene ${setup_pvt} ${setup_sdf}
read_sdf -scene ${hold_pvt} ${hold_sdf}
read_sdc ${sdc}
report_checks -unconstrained -path_delay max -scenes ${setup_pvt} -rise_to [get_pins ${endpoint}] -format json > setup_rise.json
report_checks -unconstrained -path_delay max -scenes ${setup_pvt} -fall_to [get_pins ${endpoint}] -format json > setup_fall.json
report_checks -unconstrained -path_delay min -scenes ${hold_pvt} -rise_to [get_pins ${endpoint}] -format json > hold_rise.json
report_checks -unconstrained -path_delay min -scenes ${hold_pvt} -fall_to [get_pins ${endpoint}] -format json > hold_fall.json
report_checks -unconstrained -path_delay max -scenes ${setup_pvt} -rise_to [get_pins ${endpoint}] -fields {slew cap} -digits 6 > setup_rise.txt
report_checks -unconstrained -path_delay max -scenes ${setup_pvt} -fall_to [get_pins ${endpoint}] -fields {slew cap} -digits 6 > setup_fall.txt
report_checks -unconstrained -path_delay min -scenes ${hold_pvt} -rise_to [get_pins ${endpoint}] -fields {slew cap} -digits 6 > hold_rise.txt
report_checks -unconstrained -path_delay min -scenes ${hold_pvt} -fall_to [get_pins ${endpoint}] -fields {slew cap} -digits 6 > hold_fall.txt
puts "RIBBONCAP sta done"
exit
