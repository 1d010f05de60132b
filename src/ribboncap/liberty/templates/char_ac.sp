* ribboncap pin capacitance by AC input admittance: ${cell} pin ${pin} at DC biases ${biases} V
* C(bias) = Im(Y)/omega at ${freq} Hz, with Y the small-signal current into the pin per volt.
* One instance X<k> per bias, each with its own pin source VIN<k>, held inputs and open outputs;
* the instances share only the supplies. Hs<k> turns the VIN<k> branch current into the voltage
* of node ipin<k> (1 V per A).
${mos_lib}
.include ${cell_netlist}
.temp ${temp_c}
.option gmin=1e-15
VDD vdd 0 ${vdd}
VSS vss 0 0
.ac lin 3 ${f_lo} ${f_hi}
${blocks}
.end
