* ribboncap characterisation: ${cell} ${inpin} -> ${outpin} (${timing_sense}), ${label}
* Other inputs are held by VH_ sources. Input ramps are linear; full-swing times ${ramp_rise} s (rise) and ${ramp_fall} s (fall) give a
* ${slew_lo_pct}-${slew_hi_pct} % input transition equal to the table index (kit header thresholds and slew derate).
* One instance X<k> per load CL<k>, all driven by the same input source; they share no other node but the supplies.
* Each output edge is given ${wait} s after the input ramp ends before the next event.
${mos_lib}
.include ${cell_netlist}
.temp ${temp_c}
* transient tolerances and maximum step chosen by convergence tests (config, with their history)
.option gmin=1e-15 ${tran_options}
VDD vdd 0 ${vdd}
VSS vss 0 0
VIN in 0 PWL(0 0 ${t_r0} 0 ${t_r1} ${vdd} ${t_f0} ${vdd} ${t_f1} 0)
${side_sources}
* only the nodes the .meas lines read are kept (each load block adds its outputs)
.save v(in)
.tran ${tstep} ${tstop} 0 ${tmax}
* measured input transition (must equal the index times the slew derate)
.meas tran slew_in_rise trig v(in) val=${in_slew_lo_r} rise=1 targ v(in) val=${in_slew_hi_r} rise=1
.meas tran slew_in_fall trig v(in) val=${in_slew_hi_f} fall=1 targ v(in) val=${in_slew_lo_f} fall=1
${loads}
.end
