* ribboncap crosstalk bench: ${title}
* Victim V: ${victim_driver} -> ${segments}-segment RC ladder on ${layer} -> ${victim_cell}/${victim_pin}.
* Aggressor A: ${aggressor_driver} -> its own ladder -> input ${agg_load_pin} of ${agg_load}; ${a_state}.
* Aggressor B: ${aggressor_driver} (input held at ${b_input}) -> its own ladder -> input ${agg_load_pin} of ${agg_load}.
* Wire: length ${length_um} um, width ${width_um} um, space ${space_um} um; R ${r_seg} ohm per segment.
* Per unit length (aF/um): Cg A ${cg_a} V ${cg_v} B ${cg_b}; Cm A-V ${cm_av} V-B ${cm_vb} A-B ${cm_ab}.
* PVT ${pvt}: ${vdd_v} V, ${temp_c} C, MOS section ${mos}. Thresholds from the kit Liberty header.
* To rerun it: ngspice -b <this file> (with PDK=${kit_name} and the kit .spiceinit beside it).

${mos_lib}
.include ${cell_netlist}
.temp ${temp_c}

Vdd vdd 0 ${vdd_v}
Vss vss 0 0

* Stimuli (times in seconds): victim driver input, aggressor A driver input, clock, reset.
Vvin vin 0 PWL(${vin_pwl})
Vain ain 0 PWL(${ain_pwl})
Vbin bin 0 ${bin_v}
Vclk clk 0 PWL(${clk_pwl})
Vrst rst 0 ${vdd_v}

* Cells (port order from the kit netlist).
${cells}

* Ladders: node <net>_0 is the driver output, <net>_${segments} the far end.
${ladders}

* Coupling capacitances between matching ladder nodes.
${couplings}

${saves}
.tran ${step} ${stop}

${measures}

.end
