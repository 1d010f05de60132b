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
Vclk ${clk} 0 PWL(${clk_pwl})
Vd ${d_in} 0 PWL(${d_pwl})
* quiet aggressor: its driver's input held at ${agg_level} V
Vagg ${agg_in} 0 ${agg_level}

${instances}

* victim, aggressor and clock-wire ladders (R per segment, C to ground, Cm between matching nodes)
${ladders}

.tran ${tstep} ${tstop}

* data-path delay ff1/CLK -> ff2/D, rising and falling data; ff1 CLK -> Q for reference
.meas tran path_rise TRIG v(${clk}) VAL=${clk_th} RISE=1 TD=${td_rise} TARG v(${d2}) VAL=${d_th_rise} RISE=1 TD=${td_rise}
.meas tran path_fall TRIG v(${clk}) VAL=${clk_th} RISE=1 TD=${td_fall} TARG v(${d2}) VAL=${d_th_fall} FALL=1 TD=${td_fall}
.meas tran clkq_rise TRIG v(${clk}) VAL=${clk_th} RISE=1 TD=${td_rise} TARG v(${q1}) VAL=${q_th_rise} RISE=1 TD=${td_rise}
.meas tran clkq_fall TRIG v(${clk}) VAL=${clk_th} RISE=1 TD=${td_fall} TARG v(${q1}) VAL=${q_th_fall} FALL=1 TD=${td_fall}
* capture clock latency clk -> ff2/CLK at the second and the third rising clock edge
.meas tran clk_edge2 TRIG v(${clk}) VAL=${clk_th} RISE=1 TD=${td_rise} TARG v(${clk2}) VAL=${clk_th} RISE=1 TD=${td_rise}
.meas tran clk_edge3 TRIG v(${clk}) VAL=${clk_th} RISE=1 TD=${td_fall} TARG v(${clk2}) VAL=${clk_th} RISE=1 TD=${td_fall}
.end
