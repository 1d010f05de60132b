* ribboncap characterisation: ${cell} ${rstpin} -> ${qpin} (clear) and ${rstpin} -> ${qnpin} (preset), ${label}
* RESET_B is low until ${t_rst0} s (Q cleared), then high; D rises, CLK rises once (Q high) and stays high;
* then RESET_B falls with a linear ramp of full-swing time ${ramp_fall} s, giving a ${slew_lo_pct}-${slew_hi_pct} %
* transition equal to the table index (kit header thresholds and slew derate): Q falls, Q_N (where the cell has it) rises.
* The RESET_B release, D and CLK edges use the full-swing time ${ramp_fast} s of the smallest index.
* Each output edge is given ${wait} s after the ramp that starts it ends before the next event.
* ${instances_text}
${mos_lib}
.include ${cell_netlist}
.temp ${temp_c}
* transient tolerances and maximum step chosen by convergence tests (config, with their history)
.option gmin=1e-15 ${tran_options}
VDD vdd 0 ${vdd}
VSS vss 0 0
VRST rst 0 PWL(0 0 ${t_rst0} 0 ${t_rst1} ${vdd} ${t_rf0} ${vdd} ${t_rf1} 0)
VD d 0 PWL(0 0 ${t_d0} 0 ${t_d1} ${vdd})
VCLK clk 0 PWL(0 0 ${t_c0} 0 ${t_c1} ${vdd})
* only the nodes the .meas lines read are kept (each load block adds its outputs)
.save v(rst) v(clk)
.tran ${tstep} ${tstop} 0 ${tmax}
* measured RESET_B fall transition (must equal the index times the slew derate)
.meas tran slew_rst_fall trig v(rst) val=${in_slew_hi_f} fall=1 targ v(rst) val=${in_slew_lo_f} fall=1
${loads}
.end
