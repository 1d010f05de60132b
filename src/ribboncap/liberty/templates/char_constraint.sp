* ribboncap constraint characterisation: ${cell} ${pin} ${timing_type} ${table} (related ${related}), ${label}
* ${scenario}
* Offset: ${offset_text}
* Ramps are linear; a full-swing time T gives a ${slew_lo_pct}-${slew_hi_pct} % transition of T * ${slew_span} (kit
* header thresholds and slew derate): the constrained edge ${ramp_con} s, the related edge ${ramp_rel} s; the
* edges that only set the flop's state use ${ramp_fast} s (the smallest index).
* Output ${outpin} carries ${load} F (the smallest load of the cell's delay grid).
${mos_lib}
.include ${cell_netlist}
.temp ${temp_c}
* transient tolerances and maximum step chosen by convergence tests (config, with their history)
.option gmin=1e-15 ${tran_options}
VDD vdd 0 ${vdd}
VSS vss 0 0
VRST rst 0 PWL(${pwl_rst})
VD d 0 PWL(${pwl_d})
VCLK clk 0 PWL(${pwl_clk})
X0 ${instance} ${cell}
CLQ q 0 ${load}
${qn_load}
* VEND marks the end of the run: it crosses 0.5 V at t_end, ${settle} s after the last measured ramp ends
VEND tend 0 PWL(${pwl_end})
* only the nodes the .meas lines read are kept
.save v(clk) v(d) v(rst) v(q) v(tend)
.tran ${tstep} ${tstop} 0 ${tmax}
* Every .meas line below is the same for every run of this arc at this corner (an ngspice session alters the
* sources and reruns .tran with the .meas lines loaded once): each looks from t_prep = ${t_prep} s, after the edges
* that set the flop's state and before the measured ones, and the end of the run is marked by VEND.
* the related (measured) edge and the constrained edge at the input threshold, and their transitions
.meas tran t_rel when v(${rel_node})=${v_rel} ${rel_dir}=1 td=${td_prep}
.meas tran t_con when v(${con_node})=${v_con} ${con_dir}=1 td=${td_prep}
.meas tran slew_rel trig v(${rel_node}) val=${rel_trig} ${rel_dir}=1 td=${td_prep} targ v(${rel_node}) val=${rel_targ} ${rel_dir}=1 td=${td_prep}
.meas tran slew_con trig v(${con_node}) val=${con_trig} ${con_dir}=1 td=${td_prep} targ v(${con_node}) val=${con_targ} ${con_dir}=1 td=${td_prep}
* the output: its level where the edge it answers (${out_from}) starts, at that edge's first transition
* threshold (the flop must hold the opposite of the value it is to take; removal: the value it keeps), its
* threshold crossing (may not exist: a flop that does not take the value), its extremes from t_prep to the end,
* and its level at the end (VEND's crossing)
.meas tran out_start find v(q) when v(${watch_node})=${watch_trig} ${watch_dir}=1 td=${td_prep}
.meas tran t_out when v(q)=${v_out} ${out_dir}=1 td=${td_prep}
.meas tran out_max max v(q) from=${t_prep}
.meas tran out_min min v(q) from=${t_prep}
.meas tran out_end find v(q) when v(tend)=0.5 rise=1
.end
