* load ${k}: ${load} F on Q of X${k}, ${other_word}
X${k} ${instance} ${cell}
CLQ${k} q${k} 0 ${load}
* Q falls after RESET_B falls
.save v(q${k})
.meas tran q_cell_fall_${k} trig v(rst) val=${vin_fall} fall=1 targ v(q${k}) val=${vout_fall} fall=1
.meas tran q_fall_transition_${k} trig v(q${k}) val=${out_slew_hi_f} fall=1 targ v(q${k}) val=${out_slew_lo_f} fall=1
* settling after the CLK rise and after RESET_B falls, and levels before RESET_B falls and at the end
.meas tran q_settle_rise_${k} trig v(clk) val=${vin_rise} rise=1 targ v(q${k}) val=${settle_hi} rise=1
.meas tran q_settle_fall_${k} trig v(rst) val=${vin_fall} fall=1 targ v(q${k}) val=${settle_lo} fall=1
.meas tran q_level_1_${k} find v(q${k}) at=${t_rf0}
.meas tran q_level_2_${k} find v(q${k}) at=${t_end}
*[if qn_own]
* XN${k} measures Q_N: ${load} F on its Q_N, its Q open
XN${k} ${qn_instance} ${cell}
*[end qn_own]
*[if qn]
* Q_N of load ${k}: ${load} F; Q_N rises after RESET_B falls
CLQN${k} qn${k} 0 ${load}
.save v(qn${k})
.meas tran qn_cell_rise_${k} trig v(rst) val=${vin_fall} fall=1 targ v(qn${k}) val=${vout_rise} rise=1
.meas tran qn_rise_transition_${k} trig v(qn${k}) val=${out_slew_lo_r} rise=1 targ v(qn${k}) val=${out_slew_hi_r} rise=1
.meas tran qn_settle_fall_${k} trig v(clk) val=${vin_rise} rise=1 targ v(qn${k}) val=${settle_lo} fall=1
.meas tran qn_settle_rise_${k} trig v(rst) val=${vin_fall} fall=1 targ v(qn${k}) val=${settle_hi} rise=1
.meas tran qn_level_1_${k} find v(qn${k}) at=${t_rf0}
.meas tran qn_level_2_${k} find v(qn${k}) at=${t_end}
*[end qn]
