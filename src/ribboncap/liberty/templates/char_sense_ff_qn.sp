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
