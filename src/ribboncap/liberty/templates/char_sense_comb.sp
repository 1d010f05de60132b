* ribboncap response check: ${cell} ${inpin} -> ${outpin}
* The input rises, then falls (other inputs held by VH_ sources); the output level is read before the rise, after the rise and after the fall.
${mos_lib}
.include ${cell_netlist}
.temp ${temp_c}
VDD vdd 0 ${vdd}
VSS vss 0 0
VIN in 0 PWL(0 0 ${t_r0} 0 ${t_r1} ${vdd} ${t_f0} ${vdd} ${t_f1} 0)
${side_sources}
X1 ${instance} ${cell}
CL out 0 ${load}
* only the nodes the .meas lines read are kept
.save v(in) v(out)
.tran ${tstep} ${tstop}
.meas tran in_0 find v(in) at=${t_a}
.meas tran out_0 find v(out) at=${t_a}
.meas tran in_1 find v(in) at=${t_b}
.meas tran out_1 find v(out) at=${t_b}
.meas tran in_2 find v(in) at=${t_c}
.meas tran out_2 find v(out) at=${t_c}
${crossings}
.end
