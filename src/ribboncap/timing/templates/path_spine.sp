* ribboncap spine path: ${title}
* ff1/CLK -> Q -> ${driver} -> victim ladder (${segments} segments) -> ff2/D, coupled to a quiet aggressor
* ladder held by ${agg_driver}; clock -> ff1/CLK and -> ${clk_driver} -> clock-wire ladder -> ff2/CLK.
* PVT ${pvt}: ${mos_lib}, vdd ${vdd} V, ${temp} C. Plain kit cell netlist.
${mos_lib_line}
.include ${cell_netlist}
.temp ${temp}

Vvdd vdd 0 ${vdd}
Vvss vss 0 0

* clock and data sources: linear ramps of 0-100 % time ${ramp_s} s
Vclk ${clk} 0 PWL(${clk_pwl})${clk_cap_source}
Vd ${d_in} 0 PWL(${d_pwl})
* quiet aggressor: its driver's input held at ${agg_level} V
Vagg ${agg_in} 0 ${agg_level}

${instances}

* victim, aggressor and clock-wire ladders (R per segment, C to ground, Cm between matching nodes)
${ladders}

.tran ${tstep} ${tstop}

${path_meas}${extra_meas}.end
