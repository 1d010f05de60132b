* load ${k}: ${load} F
X${k} ${instance} ${cell}
CL${k} out${k} 0 ${load}
* delay and output transition after the input rising edge (output edge: ${edge_a})
.save v(out${k})
.meas tran delay_a_${k} trig v(in) val=${vin_rise} rise=1 targ v(out${k}) val=${vout_a} ${edge_a}=1
.meas tran tran_a_${k} trig v(out${k}) val=${tr_a_trig} ${edge_a}=1 targ v(out${k}) val=${tr_a_targ} ${edge_a}=1
* delay and output transition after the input falling edge (output edge: ${edge_b})
.meas tran delay_b_${k} trig v(in) val=${vin_fall} fall=1 targ v(out${k}) val=${vout_b} ${edge_b}=1
.meas tran tran_b_${k} trig v(out${k}) val=${tr_b_trig} ${edge_b}=1 targ v(out${k}) val=${tr_b_targ} ${edge_b}=1
* settling: time from the input's threshold crossing to the output within the settle band of its rail,
* and the output levels just before the input falls and at the end
.meas tran settle_a_${k} trig v(in) val=${vin_rise} rise=1 targ v(out${k}) val=${settle_a} ${edge_a}=1
.meas tran settle_b_${k} trig v(in) val=${vin_fall} fall=1 targ v(out${k}) val=${settle_b} ${edge_b}=1
.meas tran level_a_${k} find v(out${k}) at=${t_f0}
.meas tran level_b_${k} find v(out${k}) at=${t_end}
