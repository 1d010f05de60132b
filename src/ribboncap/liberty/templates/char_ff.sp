* ribboncap characterisation: ${cell} ${clkpin} -> ${outpins} (rising_edge), ${label}
* RESET_B low until ${t_rst0} s (Q cleared), D rises before the first CLK rise and falls while CLK is low
* before the second CLK rise: the first CLK rise makes Q rise, the second makes Q fall.
* CLK rising ramps are linear; full-swing time ${ramp_rise} s gives a ${slew_lo_pct}-${slew_hi_pct} % transition
* equal to the table index (kit header thresholds and slew derate). The CLK fall between them, and the D and
* RESET_B edges, use the full-swing time ${ramp_fast} s of the smallest index (no table is measured on them).
* Each output edge is given ${wait} s after the CLK ramp ends before the next event.
* ${instances_text}
${mos_lib}
.include ${cell_netlist}
.temp ${temp_c}
* transient tolerances and maximum step chosen by convergence tests (config, with their history)
.option gmin=1e-15 ${tran_options}
VDD vdd 0 ${vdd}
VSS vss 0 0
VRST rst 0 PWL(0 0 ${t_rst0} 0 ${t_rst1} ${vdd})
VD d 0 PWL(0 0 ${t_d0} 0 ${t_d1} ${vdd} ${t_d2} ${vdd} ${t_d3} 0)
VCLK clk 0 PWL(0 0 ${t_c1r0} 0 ${t_c1r1} ${vdd} ${t_c1f0} ${vdd} ${t_c1f1} 0 ${t_c2r0} 0 ${t_c2r1} ${vdd})
* only the nodes the .meas lines read are kept (each load block adds its outputs)
.save v(clk)
.tran ${tstep} ${tstop} 0 ${tmax}
* measured CLK transition on the rising edges (must equal the index times the slew derate)
.meas tran slew_clk_rise trig v(clk) val=${in_slew_lo_r} rise=1 targ v(clk) val=${in_slew_hi_r} rise=1
.meas tran slew_clk_rise2 trig v(clk) val=${in_slew_lo_r} rise=2 targ v(clk) val=${in_slew_hi_r} rise=2
${loads}
.end
