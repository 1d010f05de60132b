* ribboncap sign check of a recovery_rising arc: ${cell} ${pin} ${table} (related ${related}), ${label}
* This run: ${role}, offset x = ${x} s.
* The check runs three decks from this template, one copy of the cell per deck: the reference (the RESET_B
* release settled far before CLK: settled_ns plus both ramps), the inside run x = v + a (must meet the written
* criterion) and the outside run x = v - a (must not), v the written value and a the margin.
* The measured CLK edge lies at the same time in all three runs (its crossing prep_step_ns, then settled_ns
* plus both ramps, after the last edge that sets the state); only the RESET_B edge moves.
* Offset x = t(CLK crossing) - t(RESET_B crossing), both at the input threshold: RESET_B rises x before the CLK rise.
* Sources:
*   VD:   D low at the start, rising at ${t_dset} s and then held high.
*   VRST: RESET_B low from the start (clears the flop: Q = 0); its measured rising edge (the release) starts at
*         ${t_rst} s.
*   VCLK: CLK low; the measured CLK rise starts at ${t_clk} s and is to make Q take D (1).
* Ramps are linear, full swing: RESET_B's measured edge ${ramp_con} s, the measured CLK edge ${ramp_rel} s, D's edge
* ${ramp_prep} s (a ${slew_lo_pct}-${slew_hi_pct} % transition of the full-swing time times ${slew_span}: the kit
* header's thresholds and slew derate).
* Output Q (and Q_N where the cell has it) carries ${load} F, the smallest load of the cell's delay grid.
${mos_lib}
.include ${cell_netlist}
.temp ${temp_c}
* transient tolerances and maximum step chosen by convergence tests (config, with their history)
.option gmin=1e-15 ${tran_options}
VDD vdd 0 ${vdd}
VD d 0 PWL(0 0 ${t_dset} 0 ${t_dset_end} ${vdd})
VRST rst 0 PWL(0 0 ${t_rst} 0 ${t_rst_end} ${vdd})
VCLK clk 0 PWL(0 0 ${t_clk} 0 ${t_clk_end} ${vdd})
X0 ${instance} ${cell}
CLQ q 0 ${load}
${qn_load}
* only the nodes the .meas lines read are kept
.save v(clk) v(q) v(rst)
.tran ${tstep} ${tstop} 0 ${tmax}
* the measured CLK and RESET_B edges at the input threshold and their lower-to-upper transitions; Q where the CLK
* edge starts (the flop must hold 0), Q's crossing of the output threshold after it (may not exist: a flop that
* does not take the value) and Q at the end
.meas tran t_clk when v(clk)=${vin_rise} rise=1 td=${t_clk}
.meas tran t_rst when v(rst)=${vin_rise} rise=1 td=${t_rst}
.meas tran slew_clk trig v(clk) val=${rise_lo} rise=1 td=${t_clk} targ v(clk) val=${rise_hi} rise=1 td=${t_clk}
.meas tran slew_rst trig v(rst) val=${rise_lo} rise=1 td=${t_rst} targ v(rst) val=${rise_hi} rise=1 td=${t_rst}
.meas tran q_start find v(q) at=${t_clk}
.meas tran t_q when v(q)=${vout_rise} rise=1 td=${t_clk}
.meas tran q_end find v(q) at=${t_end}
.end
