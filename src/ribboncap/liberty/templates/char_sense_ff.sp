* ribboncap response check: ${cell} (clock ${clkpin}, data ${dpin}, reset ${rstpin}, outputs ${outpins})
* One input moves at a time; every level is read just before the next move:
${steps}
${mos_lib}
.include ${cell_netlist}
.temp ${temp_c}
VDD vdd 0 ${vdd}
VSS vss 0 0
VRST rst 0 PWL(${rst_pwl})
VD d 0 PWL(${d_pwl})
VCLK clk 0 PWL(${clk_pwl})
X1 ${instance} ${cell}
CLQ q 0 ${load}
* only the nodes the .meas lines read are kept
.save v(clk) v(q) v(rst)
.tran ${tstep} ${tstop}
${reads}
* crossing times of the first two CLK rising edges and of the first edges of Q, by direction only
.meas tran t_clk_rise1 when v(clk)=${vin_rise} rise=1
.meas tran t_clk_rise2 when v(clk)=${vin_rise} rise=2
.meas tran t_q_rise when v(q)=${vout_rise} rise=1
.meas tran t_q_fall when v(q)=${vout_fall} fall=1
* lower and upper slew threshold crossings of the same first edges
.meas tran t_q_rise_lo when v(q)=${out_slew_lo_r} rise=1
.meas tran t_q_rise_hi when v(q)=${out_slew_hi_r} rise=1
.meas tran t_q_fall_hi when v(q)=${out_slew_hi_f} fall=1
.meas tran t_q_fall_lo when v(q)=${out_slew_lo_f} fall=1
* RESET_B falling (last step): the second fall of Q
.meas tran t_rst_fall when v(rst)=${vin_fall} fall=1
.meas tran t_q_fall2 when v(q)=${vout_fall} fall=2
.meas tran t_q_fall2_hi when v(q)=${out_slew_hi_f} fall=2
.meas tran t_q_fall2_lo when v(q)=${out_slew_lo_f} fall=2
*[if qn]
* Q_N (where the cell has it): its load, the first edges by direction only, their slew threshold
* crossings, and its second rise after RESET_B falls
CLQN qn 0 ${load}
.save v(qn)
.meas tran t_qn_rise when v(qn)=${vout_rise} rise=1
.meas tran t_qn_fall when v(qn)=${vout_fall} fall=1
.meas tran t_qn_rise_lo when v(qn)=${out_slew_lo_r} rise=1
.meas tran t_qn_rise_hi when v(qn)=${out_slew_hi_r} rise=1
.meas tran t_qn_fall_hi when v(qn)=${out_slew_hi_f} fall=1
.meas tran t_qn_fall_lo when v(qn)=${out_slew_lo_f} fall=1
.meas tran t_qn_rise2 when v(qn)=${vout_rise} rise=2
.meas tran t_qn_rise2_lo when v(qn)=${out_slew_lo_r} rise=2
.meas tran t_qn_rise2_hi when v(qn)=${out_slew_hi_r} rise=2
*[end qn]

.end
