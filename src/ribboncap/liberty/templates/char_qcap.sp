* ribboncap pin capacitance by charge integration: ${cell} pin ${pin}
* The pin is driven by VIN (rising ramp, then falling ramp, ${ramp} s full swing); the other inputs are
* held by their sources after ${t_hold} s, the outputs are open. The charge delivered by VIN over each
* full edge (ramp plus settling) divided by the supply gives rise_capacitance and fall_capacitance.
${mos_lib}
.include ${cell_netlist}
.temp ${temp_c}
.option gmin=1e-15
VDD vdd 0 ${vdd}
VSS vss 0 0
VIN pin 0 PWL(0 0 ${t_r0} 0 ${t_r1} ${vdd} ${t_f0} ${vdd} ${t_f1} 0)
${held_sources}
X1 ${instance} ${cell}
.tran ${tstep} ${tstop}
* charge into the pin = -integral of the source branch current
.meas tran q_rise integ i(VIN) from=${w_r0} to=${w_r1}
.meas tran q_fall integ i(VIN) from=${w_f0} to=${w_f1}
.end
