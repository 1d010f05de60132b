# ribboncap spine STA: ${title}
${pair_comments}
# OpenSTA grounds coupling capacitance at 1x here (no crosstalk analysis in this run).
define_corners ${corners}
${read_liberty}
read_verilog ${verilog}
link_design ${top}
${read_parasitics}
read_sdc ${sdc}
${net_reports}
${path_reports}
${write_sdf}
puts "RIBBONCAP sta done"
exit
