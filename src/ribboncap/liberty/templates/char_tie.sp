* ribboncap response check: constant cell ${cell}, output ${outpin} loaded by ${load} F
* The supplies ramp up from 0 over ${t_ramp} s; the output level is read at ${t_read} s.
${mos_lib}
.include ${cell_netlist}
.temp ${temp_c}
VDD vdd 0 PWL(0 0 ${t_ramp} ${vdd})
VSS vss 0 0
X1 ${instance} ${cell}
CL out 0 ${load}
* only the node the .meas line reads is kept
.save v(out)
.tran ${tstep} ${tstop}
.meas tran out_level find v(out) at=${t_read}
.end
