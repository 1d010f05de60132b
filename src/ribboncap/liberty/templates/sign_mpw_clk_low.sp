* ribboncap sign check of a min_pulse_width arc, the low CLK pulse: ${cell} ${pin} ${table}, ${label}
* This run: ${role}, pulse width x = ${x} s.
* The check runs three decks from this template, one copy of the cell per deck: the reference (a pulse settled
* wide: settled_ns plus both ramps), the inside run x = v + a (must meet the written criterion) and the outside
* run x = v - a (must not; not run where it lies below the narrowest full-swing pulse), v the written value and
* a the margin.
* The pulse's leading edge lies at the same time in all three runs; only its trailing edge moves.
* Offset x = the pulse's width between its two input-threshold crossings, t(trailing edge) - t(leading edge).
* Sources:
*   VRST: RESET_B low from the start (clears the flop: Q = 0), rising at ${t_rst} s.
*   VCLK: CLK rising at ${t_clkset} s while D is low (the flop takes 0 and holds it while CLK stays high); the
*         measured low pulse: its leading (falling) edge starts at ${t_lead} s; its trailing (rising) edge starts at
*         ${t_trail} s and is to make Q take D (1).
*   VD:   D low at the start, rising at ${t_dset} s (CLK high) and then held high.
* Ramps are linear, full swing: the pulse's two edges ${ramp_con} s, the edges that set the flop's state
* ${ramp_prep} s (a ${slew_lo_pct}-${slew_hi_pct} % transition of the full-swing time times ${slew_span}: the kit
* header's thresholds and slew derate).
* Output Q (and Q_N where the cell has it) carries ${load} F, the smallest load of the cell's delay grid.
${mos_lib}
.include ${cell_netlist}
.temp ${temp_c}
* transient tolerances and maximum step chosen by convergence tests (config, with their history)
.option gmin=1e-15 ${tran_options}
VDD vdd 0 ${vdd}
VRST rst 0 PWL(0 0 ${t_rst} 0 ${t_rst_end} ${vdd})
VCLK clk 0 PWL(0 0 ${t_clkset} 0 ${t_clkset_end} ${vdd} ${t_lead} ${vdd} ${t_lead_end} 0 ${t_trail} 0 ${t_trail_end} ${vdd})
VD d 0 PWL(0 0 ${t_dset} 0 ${t_dset_end} ${vdd})
X0 ${instance} ${cell}
CLQ q 0 ${load}
${qn_load}
* only the nodes the .meas lines read are kept
.save v(clk) v(q)
.tran ${tstep} ${tstop} 0 ${tmax}
* the pulse's leading and trailing edges at the input threshold and their lower-to-upper transitions; Q where
* the trailing edge starts (the flop must still hold 0), Q's crossing of the output threshold after it (may not
* exist: a flop that does not take the value) and Q at the end
.meas tran t_lead when v(clk)=${vin_fall} fall=1 td=${t_lead}
.meas tran t_trail when v(clk)=${vin_rise} rise=1 td=${t_trail}
.meas tran slew_lead trig v(clk) val=${fall_hi} fall=1 td=${t_lead} targ v(clk) val=${fall_lo} fall=1 td=${t_lead}
.meas tran slew_trail trig v(clk) val=${rise_lo} rise=1 td=${t_trail} targ v(clk) val=${rise_hi} rise=1 td=${t_trail}
.meas tran q_start find v(q) at=${t_trail}
.meas tran t_q when v(q)=${vout_rise} rise=1 td=${t_trail}
.meas tran q_end find v(q) at=${t_end}
.end
