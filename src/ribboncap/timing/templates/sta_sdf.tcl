# ribboncap spine STA from SDF: ${title}
# The SDF files written by the SPEF run are read back; no SPEF is read here.
define_corners ${corners}
${read_liberty}
read_verilog ${verilog}
link_design ${top}
${read_parasitics}
read_sdc ${sdc}
${path_reports}
puts "RIBBONCAP sta done"
exit
