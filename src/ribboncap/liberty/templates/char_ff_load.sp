* load ${k}: ${load} F on Q of X${k}, ${other_word}
X${k} ${instance} ${cell}
CLQ${k} q${k} 0 ${load}
* Q rises after the first CLK rise, falls after the second
.save v(q${k})
.meas tran q_cell_rise_${k} trig v(clk) val=${vin_rise} rise=1 targ v(q${k}) val=${vout_rise} rise=1
.meas tran q_rise_transition_${k} trig v(q${k}) val=${out_slew_lo_r} rise=1 targ v(q${k}) val=${out_slew_hi_r} rise=1
.meas tran q_cell_fall_${k} trig v(clk) val=${vin_rise} rise=2 targ v(q${k}) val=${vout_fall} fall=1
.meas tran q_fall_transition_${k} trig v(q${k}) val=${out_slew_hi_f} fall=1 targ v(q${k}) val=${out_slew_lo_f} fall=1
* settling after each CLK rise (to the settle band of the rail), and levels before the CLK fall and at the end
.meas tran q_settle_rise_${k} trig v(clk) val=${vin_rise} rise=1 targ v(q${k}) val=${settle_hi} rise=1
.meas tran q_settle_fall_${k} trig v(clk) val=${vin_rise} rise=2 targ v(q${k}) val=${settle_lo} fall=1
.meas tran q_level_1_${k} find v(q${k}) at=${t_c1f0}
.meas tran q_level_2_${k} find v(q${k}) at=${t_end}
*[if qn_own]
* XN${k} measures Q_N: ${load} F on its Q_N, its Q open
XN${k} ${qn_instance} ${cell}
*[end qn_own]
*[if qn]
* Q_N of load ${k}: ${load} F; Q_N falls after the first CLK rise, rises after the second
CLQN${k} qn${k} 0 ${load}
.save v(qn${k})
.meas tran qn_cell_fall_${k} trig v(clk) val=${vin_rise} rise=1 targ v(qn${k}) val=${vout_fall} fall=1
.meas tran qn_fall_transition_${k} trig v(qn${k}) val=${out_slew_hi_f} fall=1 targ v(qn${k}) val=${out_slew_lo_f} fall=1
.meas tran qn_cell_rise_${k} trig v(clk) val=${vin_rise} rise=2 targ v(qn${k}) val=${vout_rise} rise=1
.meas tran qn_rise_transition_${k} trig v(qn${k}) val=${out_slew_lo_r} rise=1 targ v(qn${k}) val=${out_slew_hi_r} rise=1
.meas tran qn_settle_fall_${k} trig v(clk) val=${vin_rise} rise=1 targ v(qn${k}) val=${settle_lo} fall=1
.meas tran qn_settle_rise_${k} trig v(clk) val=${vin_rise} rise=2 targ v(qn${k}) val=${settle_hi} rise=1
.meas tran qn_level_1_${k} find v(qn${k}) at=${t_c1f0}
.meas tran qn_level_2_${k} find v(qn${k}) at=${t_end}
*[end qn]
