# Liberty stage on every cell and constraint arc (sample all)

Made by the main job's Liberty stage, `ribboncap.liberty.libcompare.liberty_stage()` after `characterise.use_sample("all")` (every cell of [characterisation].cells and every constraint arc of the three D flip-flops), run on 2026-12-17 by a script that called it once per PVT corner, the three corners in three processes side by side on 6 cores. `ribboncap run` runs the same stage for the three corners in one process, with the rest of the study; that whole job was not rerun for this report. The run used this issue's grid, floor points and criterion; its searches' first brackets were seeded row by row (from the row's previous points), before the point-by-point seeding of the code as committed, which changes run counts, not the criterion. The benchmark rows count each process's ngspice runs of the constraint arcs; their times are the summed wall times of the runs, with 18 runs at a time on 6 cores (three processes of 6 workers), so each run took about three times what it takes alone.

## PVT typ (wall time of the corner's process: 61 min)

### PVT typ

Liberty `ribboncap_spine_typ.lib` on the index of the kit's own delay tables of each cell (template TIMING_DELAY_7x7ds1), each interval of both axes cut into 2 geometric steps (sg13g2_inv_1: 13 x 13, loads up to 0.3 pF; sg13g2_buf_4: 13 x 13, loads up to 1.2 pF; sg13g2_dfrbp_1: 13 x 13, loads up to 0.3 pF; sg13g2_dfrbp_2: 13 x 13, loads up to 0.6 pF; sg13g2_dfrbpq_1: 13 x 13, loads up to 0.3 pF; sg13g2_nand2_1: 13 x 13, loads up to 0.3 pF).

- accuracy.lib_kit_median.typ: largest per-table median |rel error| against the kit 0.06803 against 0.25 (met; worst item sg13g2_buf_4/X/A/cell_fall)
- accuracy.lib_direct_worst.typ: worst |error|/max(rel*ref, abs) 0.6325 against 1 (met; worst item sg13g2_inv_1/A->Y/rise_transition@0.0280788,0.0021994)
- liberty.direct_cell_sample.typ: worst |error|/max(rel*ref, abs) 0.629 against 1 (met; worst item sg13g2_inv_1/A->Y/cell_rise@0.280821,0.0021994)
- check.pincap_independent.typ: worst |error|/max(rel*ref, abs) 0.3605 against 1 (met; worst item sg13g2_dfrbp_2/RESET_B/fall_capacitance)
- check.lib_edges.typ: worst |error|/max(rel*ref, abs) 0.0917 against 1 (met; worst item sg13g2_dfrbp_1/RESET_B->Q/fall_transition)

| table | median |rel error| against the kit |
|---|---|
| sg13g2_buf_4/X/A/cell_fall | 6.8 % (limit 25 %) |
| sg13g2_buf_4/X/A/cell_rise | 5.5 % (limit 25 %) |
| sg13g2_buf_4/X/A/fall_transition | 3.3 % (limit 25 %) |
| sg13g2_buf_4/X/A/rise_transition | 2.2 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/cell_fall | 3.3 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/cell_rise | 2.5 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/fall_transition | 1.1 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/rise_transition | 0.8 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/RESET_B/cell_fall | 3.6 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/RESET_B/fall_transition | 1.1 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/cell_fall | 3.1 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/cell_rise | 3.1 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/fall_transition | 2.2 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/rise_transition | 1.1 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/RESET_B/cell_rise | 3.5 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/RESET_B/rise_transition | 1.0 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/cell_fall | 5.0 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/cell_rise | 4.4 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/fall_transition | 2.4 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/rise_transition | 1.8 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/RESET_B/cell_fall | 5.2 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/RESET_B/fall_transition | 2.4 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/cell_fall | 4.2 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/cell_rise | 3.9 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/fall_transition | 3.5 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/rise_transition | 1.8 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/RESET_B/cell_rise | 4.1 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/RESET_B/rise_transition | 1.7 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/cell_fall | 3.3 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/cell_rise | 2.2 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/fall_transition | 1.0 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/rise_transition | 0.7 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/RESET_B/cell_fall | 3.6 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/RESET_B/fall_transition | 1.0 % (limit 25 %) |
| sg13g2_inv_1/Y/A/cell_fall | 4.6 % (limit 25 %) |
| sg13g2_inv_1/Y/A/cell_rise | 3.2 % (limit 25 %) |
| sg13g2_inv_1/Y/A/fall_transition | 6.3 % (limit 25 %) |
| sg13g2_inv_1/Y/A/rise_transition | 4.1 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/cell_fall | 4.3 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/cell_rise | 4.4 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/fall_transition | 3.9 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/rise_transition | 3.8 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/cell_fall | 3.3 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/cell_rise | 4.4 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/fall_transition | 3.8 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/rise_transition | 4.5 % (limit 25 %) |

Direct gate worst item: sg13g2_inv_1/A->Y/rise_transition@0.0280788,0.0021994: Liberty 17.9 ps, ngspice 16.6 ps, error 1.3 ps (0.63 of its allowance). Worst per gate point (error over allowance; the first point lies in the first interval of both axes, the second in the last):
- sg13g2_buf_4 at 0.0280788,0.00311042: 0.13 (sg13g2_buf_4/A->X/cell_rise@0.0280788,0.00311042)
- sg13g2_buf_4 at 2.11236,1.05613: 0.03 (sg13g2_buf_4/A->X/cell_fall@2.11236,1.05613)
- sg13g2_dfrbp_1 at 0.0280788,0.0021994: 0.30 (sg13g2_dfrbp_1/CLK->Q_N/fall_transition@0.0280788,0.0021994)
- sg13g2_dfrbp_1 at 2.11236,0.264034: 0.04 (sg13g2_dfrbp_1/RESET_B->Q/cell_fall@2.11236,0.264034)
- sg13g2_dfrbp_2 at 0.0280788,0.00261554: 0.24 (sg13g2_dfrbp_2/CLK->Q_N/fall_transition@0.0280788,0.00261554)
- sg13g2_dfrbp_2 at 2.11236,0.528067: 0.04 (sg13g2_dfrbp_2/RESET_B->Q/cell_fall@2.11236,0.528067)
- sg13g2_dfrbpq_1 at 0.0280788,0.0021994: 0.22 (sg13g2_dfrbpq_1/CLK->Q/rise_transition@0.0280788,0.0021994)
- sg13g2_dfrbpq_1 at 2.11236,0.264034: 0.04 (sg13g2_dfrbpq_1/RESET_B->Q/cell_fall@2.11236,0.264034)
- sg13g2_inv_1 at 0.0280788,0.0021994: 0.63 (sg13g2_inv_1/A->Y/rise_transition@0.0280788,0.0021994)
- sg13g2_inv_1 at 2.11236,0.264034: 0.13 (sg13g2_inv_1/A->Y/fall_transition@2.11236,0.264034)
- sg13g2_nand2_1 at 0.0280788,0.0021994: 0.49 (sg13g2_nand2_1/A->Y/rise_transition@0.0280788,0.0021994)
- sg13g2_nand2_1 at 2.11236,0.264034: 0.11 (sg13g2_nand2_1/A->Y/rise_transition@2.11236,0.264034)

| pin | rise_capacitance | fall_capacitance | AC admittance (independent) | kit (reference) | rise - fall |
|---|---|---|---|---|---|
| sg13g2_buf_4/A | 4.521 fF | 4.529 fF | 4.547 fF | 3.702 fF | -0.2 % (a swap cannot be seen) |
| sg13g2_dfrbp_1/CLK | 3.748 fF | 3.749 fF | 3.742 fF | 2.796 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbp_1/D | 1.719 fF | 1.720 fF | 1.707 fF | 1.550 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbp_1/RESET_B | 3.936 fF | 3.802 fF | 3.898 fF | 5.133 fF | +3.4 % (a swap cannot be seen) |
| sg13g2_dfrbp_2/CLK | 3.748 fF | 3.749 fF | 3.742 fF | 2.806 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbp_2/D | 1.719 fF | 1.720 fF | 1.707 fF | 1.553 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbp_2/RESET_B | 3.936 fF | 3.802 fF | 4.179 fF | 5.184 fF | +3.4 % (a swap cannot be seen) |
| sg13g2_dfrbpq_1/CLK | 3.748 fF | 3.749 fF | 3.742 fF | 2.770 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbpq_1/D | 1.719 fF | 1.720 fF | 1.707 fF | 1.420 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbpq_1/RESET_B | 3.936 fF | 3.802 fF | 4.155 fF | 5.087 fF | +3.4 % (a swap cannot be seen) |
| sg13g2_inv_1/A | 3.743 fF | 3.747 fF | 3.742 fF | 2.867 fF | -0.1 % (a swap cannot be seen) |
| sg13g2_nand2_1/A | 3.748 fF | 3.751 fF | 3.754 fF | 2.886 fF | -0.1 % (a swap cannot be seen) |
| sg13g2_nand2_1/B | 3.696 fF | 3.625 fF | 3.700 fF | 2.978 fF | +1.9 % (a swap cannot be seen) |

The AC admittance gives one capacitance per pin, so the independent check cannot see rise_capacitance and fall_capacitance swapped on any pin; where the two differ by at most its allowance (25 %), marked above, a swap also moves no value by more than that allowance.

Yosys mapping with this Liberty: sg13g2_dfrbpq_1 x3, sg13g2_inv_1 x3, sg13g2_nand2_1 x4

#### Constraint arcs at PVT typ

Constraint criterion (push-out, written): the least offset of the constrained edge from the related edge (input thresholds, in the safe direction) at which the flop takes the right value with its output delay at most 1.1 x its delay with the constrained edge settled 2 ns plus both ramps away; removal: the output stays within 0.1 of the supply from its held rail; min_pulse_width: at least the full-swing pulse. Bisection to 2 ps, then the crossing of the delay with its limit between the last passing and failing runs. Output load: the smallest load of the cell's delay grid; transient maximum step 10 ps. The flop holds the opposite value before each measured edge.

| arc | kit median | direct worst (of allowance) | sample worst | sign check (v +- a, ps) | written? |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@typ | 1.0 % | 0.02 | 0.19 | 133.9 +- 6.7: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@typ | 1.0 % | 0.05 | 0.21 | 109.0 +- 5.4: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/hold_rising/fall_constraint@typ | 10.6 % | 0.77 | 0.65 | -21.0 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@typ | 3.5 % | 0.48 | 0.47 | -42.5 +- 2.1: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/setup_rising/fall_constraint@typ | 1.4 % | 0.52 | 0.51 | 119.2 +- 6.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/setup_rising/rise_constraint@typ | 4.7 % | 0.34 | 0.37 | 120.1 +- 6.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@typ | 1.0 % | 0.19 | 0.48 | 96.5 +- 4.8: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@typ | 4.9 % | 0.23 | 0.32 | 128.1 +- 6.4: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@typ | 2.4 % | 0.31 | 0.78 | -100.4 +- 5.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@typ | 1.0 % | 0.03 | 0.19 | 130.4 +- 6.5: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@typ | 1.0 % | 0.02 | 0.13 | 142.9 +- 7.1: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/hold_rising/fall_constraint@typ | 9.8 % | 0.77 | 0.56 | -23.2 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/hold_rising/rise_constraint@typ | 4.3 % | 0.48 | 0.42 | -42.2 +- 2.1: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/setup_rising/fall_constraint@typ | 1.5 % | 0.53 | 0.53 | 119.3 +- 6.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/setup_rising/rise_constraint@typ | 4.7 % | 0.34 | 0.32 | 116.5 +- 5.8: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@typ | 1.0 % | 0.13 | 0.39 | 107.5 +- 5.4: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@typ | 4.9 % | 0.23 | 0.25 | 124.6 +- 6.2: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@typ | 3.1 % | 0.30 | 0.22 | -101.8 +- 5.1: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@typ | 1.0 % | 0.12 | 0.22 | 136.9 +- 6.8: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@typ | 1.0 % | 0.00 | 0.25 | 82.7 +- 4.1: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@typ | 11.1 % | 0.79 | 0.70 | -20.0 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@typ | 3.6 % | 0.47 | 0.53 | -46.8 +- 2.3: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@typ | 1.5 % | 0.53 | 0.48 | 117.4 +- 5.9: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@typ | 5.1 % | 0.33 | 0.31 | 123.2 +- 6.2: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@typ | 1.0 % | 0.29 | 0.61 | 82.5 +- 4.1: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@typ | 5.3 % | 0.22 | 0.28 | 131.3 +- 6.6: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@typ | 2.4 % | 0.31 | 0.15 | -97.6 +- 4.9: inside meets, outside misses | yes |

Written (push-out) and plain-capture criterion at the direct gate's points (ps):

- sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@typ at 0.0281801 ns: push-out 133.3, capture 108.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@typ at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@typ at 0.0281801 ns: push-out 110.0, capture 110.3
- sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@typ at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_1/D/hold_rising/fall_constraint@typ at 0.0281801,0.0281801 ns: push-out -21.2, capture -52.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/fall_constraint@typ at 1.77956,2.11236 ns: push-out -171.0, capture -189.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/rise_constraint@typ at 0.0281801,0.0281801 ns: push-out -43.5, capture -70.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/rise_constraint@typ at 1.77956,2.11236 ns: push-out -219.3, capture -237.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/fall_constraint@typ at 0.0281801,0.0281801 ns: push-out 118.8, capture 98.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/fall_constraint@typ at 1.77956,2.11236 ns: push-out 268.1, capture 243.8 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/rise_constraint@typ at 0.0281801,0.0281801 ns: push-out 119.2, capture 92.8 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/rise_constraint@typ at 1.77956,2.11236 ns: push-out 273.3, capture 265.5
- sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@typ at 0.0281801 ns: push-out 98.4, capture 91.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@typ at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@typ at 0.0281801,0.0281801 ns: push-out 127.4, capture 100.8 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@typ at 1.77956,2.11236 ns: push-out 317.1, capture 308.8
- sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@typ at 0.0281801,0.0281801 ns: push-out -100.1, capture -100.1
- sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@typ at 1.77956,2.11236 ns: push-out -307.4, capture -307.4
- sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@typ at 0.0281801 ns: push-out 130.0, capture 109.8 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@typ at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@typ at 0.0281801 ns: push-out 143.6, capture 128.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@typ at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_2/D/hold_rising/fall_constraint@typ at 0.0281801,0.0281801 ns: push-out -23.3, capture -50.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/fall_constraint@typ at 1.77956,2.11236 ns: push-out -170.5, capture -185.8 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/rise_constraint@typ at 0.0281801,0.0281801 ns: push-out -43.2, capture -68.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/rise_constraint@typ at 1.77956,2.11236 ns: push-out -217.5, capture -237.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/fall_constraint@typ at 0.0281801,0.0281801 ns: push-out 118.9, capture 100.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/fall_constraint@typ at 1.77956,2.11236 ns: push-out 269.0, capture 246.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/rise_constraint@typ at 0.0281801,0.0281801 ns: push-out 115.8, capture 94.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/rise_constraint@typ at 1.77956,2.11236 ns: push-out 274.3, capture 268.1
- sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@typ at 0.0281801 ns: push-out 109.0, capture 100.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@typ at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@typ at 0.0281801,0.0281801 ns: push-out 123.9, capture 102.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@typ at 1.77956,2.11236 ns: push-out 318.0, capture 311.2
- sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@typ at 0.0281801,0.0281801 ns: push-out -101.3, capture -101.3
- sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@typ at 1.77956,2.11236 ns: push-out -309.7, capture -309.7
- sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@typ at 0.0281801 ns: push-out 135.6, capture 106.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@typ at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@typ at 0.0281801 ns: push-out 84.9, capture 84.9
- sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@typ at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@typ at 0.0281801,0.0281801 ns: push-out -20.9, capture -56.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@typ at 1.77956,2.11236 ns: push-out -163.9, capture -196.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@typ at 0.0281801,0.0281801 ns: push-out -47.4, capture -71.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@typ at 1.77956,2.11236 ns: push-out -223.5, capture -240.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@typ at 0.0281801,0.0281801 ns: push-out 117.3, capture 95.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@typ at 1.77956,2.11236 ns: push-out 265.5, capture 241.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@typ at 0.0281801,0.0281801 ns: push-out 121.7, capture 91.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@typ at 1.77956,2.11236 ns: push-out 274.5, capture 262.2
- sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@typ at 0.0281801 ns: push-out 85.7, capture 80.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@typ at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@typ at 0.0281801,0.0281801 ns: push-out 129.9, capture 99.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@typ at 1.77956,2.11236 ns: push-out 318.8, capture 305.8
- sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@typ at 0.0281801,0.0281801 ns: push-out -97.5, capture -97.5
- sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@typ at 1.77956,2.11236 ns: push-out -304.3, capture -304.3

#### Constraint characterisation: ngspice runs and time per timing_type (benchmark figures, this process; the grid, direct, sample, capture and sign runs together)

| timing_type | ngspice runs | ngspice time (s, summed) |
|---|---|---|
| setup_rising | 3114 | 5258 |
| hold_rising | 3081 | 5949 |
| recovery_rising | 1519 | 2572 |
| removal_rising | 1520 | 2565 |
| min_pulse_width | 888 | 1114 |

## PVT slow (wall time of the corner's process: 63 min)

### PVT slow

Liberty `ribboncap_spine_slow.lib` on the index of the kit's own delay tables of each cell (template TIMING_DELAY_7x7ds1), each interval of both axes cut into 2 geometric steps (sg13g2_inv_1: 13 x 13, loads up to 0.3 pF; sg13g2_buf_4: 13 x 13, loads up to 1.2 pF; sg13g2_dfrbp_1: 13 x 13, loads up to 0.3 pF; sg13g2_dfrbp_2: 13 x 13, loads up to 0.6 pF; sg13g2_dfrbpq_1: 13 x 13, loads up to 0.3 pF; sg13g2_nand2_1: 13 x 13, loads up to 0.3 pF).

- accuracy.lib_kit_median.slow: largest per-table median |rel error| against the kit 0.06316 against 0.25 (met; worst item sg13g2_buf_4/X/A/cell_fall)
- accuracy.lib_direct_worst.slow: worst |error|/max(rel*ref, abs) 0.3506 against 1 (met; worst item sg13g2_inv_1/A->Y/rise_transition@0.0280788,0.0021994)
- liberty.direct_cell_sample.slow: worst |error|/max(rel*ref, abs) 0.6321 against 1 (met; worst item sg13g2_inv_1/A->Y/cell_rise@0.280821,0.0021994)
- check.pincap_independent.slow: worst |error|/max(rel*ref, abs) 0.3897 against 1 (met; worst item sg13g2_dfrbp_2/RESET_B/fall_capacitance)
- check.lib_edges.slow: worst |error|/max(rel*ref, abs) 0.1009 against 1 (met; worst item sg13g2_dfrbp_1/RESET_B->Q/fall_transition)

| table | median |rel error| against the kit |
|---|---|
| sg13g2_buf_4/X/A/cell_fall | 6.3 % (limit 25 %) |
| sg13g2_buf_4/X/A/cell_rise | 5.8 % (limit 25 %) |
| sg13g2_buf_4/X/A/fall_transition | 2.4 % (limit 25 %) |
| sg13g2_buf_4/X/A/rise_transition | 1.8 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/cell_fall | 3.7 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/cell_rise | 2.7 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/fall_transition | 0.7 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/rise_transition | 0.6 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/RESET_B/cell_fall | 3.5 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/RESET_B/fall_transition | 0.8 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/cell_fall | 3.0 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/cell_rise | 3.4 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/fall_transition | 1.6 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/rise_transition | 0.8 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/RESET_B/cell_rise | 3.3 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/RESET_B/rise_transition | 0.8 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/cell_fall | 5.3 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/cell_rise | 4.8 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/fall_transition | 1.8 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/rise_transition | 1.5 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/RESET_B/cell_fall | 5.0 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/RESET_B/fall_transition | 1.9 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/cell_fall | 4.1 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/cell_rise | 4.3 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/fall_transition | 2.7 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/rise_transition | 1.6 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/RESET_B/cell_rise | 3.9 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/RESET_B/rise_transition | 1.4 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/cell_fall | 3.7 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/cell_rise | 2.5 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/fall_transition | 0.9 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/rise_transition | 0.5 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/RESET_B/cell_fall | 3.5 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/RESET_B/fall_transition | 0.7 % (limit 25 %) |
| sg13g2_inv_1/Y/A/cell_fall | 4.8 % (limit 25 %) |
| sg13g2_inv_1/Y/A/cell_rise | 3.1 % (limit 25 %) |
| sg13g2_inv_1/Y/A/fall_transition | 5.1 % (limit 25 %) |
| sg13g2_inv_1/Y/A/rise_transition | 2.6 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/cell_fall | 3.6 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/cell_rise | 3.6 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/fall_transition | 2.3 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/rise_transition | 2.3 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/cell_fall | 2.9 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/cell_rise | 3.5 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/fall_transition | 1.8 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/rise_transition | 2.4 % (limit 25 %) |

Direct gate worst item: sg13g2_inv_1/A->Y/rise_transition@0.0280788,0.0021994: Liberty 25.1 ps, ngspice 24.4 ps, error 0.7 ps (0.35 of its allowance). Worst per gate point (error over allowance; the first point lies in the first interval of both axes, the second in the last):
- sg13g2_buf_4 at 0.0280788,0.00311042: 0.15 (sg13g2_buf_4/A->X/cell_rise@0.0280788,0.00311042)
- sg13g2_buf_4 at 2.11236,1.05613: 0.03 (sg13g2_buf_4/A->X/cell_fall@2.11236,1.05613)
- sg13g2_dfrbp_1 at 0.0280788,0.0021994: 0.32 (sg13g2_dfrbp_1/CLK->Q_N/fall_transition@0.0280788,0.0021994)
- sg13g2_dfrbp_1 at 2.11236,0.264034: 0.04 (sg13g2_dfrbp_1/RESET_B->Q/cell_fall@2.11236,0.264034)
- sg13g2_dfrbp_2 at 0.0280788,0.00261554: 0.27 (sg13g2_dfrbp_2/CLK->Q_N/fall_transition@0.0280788,0.00261554)
- sg13g2_dfrbp_2 at 2.11236,0.528067: 0.03 (sg13g2_dfrbp_2/RESET_B->Q/cell_fall@2.11236,0.528067)
- sg13g2_dfrbpq_1 at 0.0280788,0.0021994: 0.16 (sg13g2_dfrbpq_1/CLK->Q/rise_transition@0.0280788,0.0021994)
- sg13g2_dfrbpq_1 at 2.11236,0.264034: 0.04 (sg13g2_dfrbpq_1/RESET_B->Q/cell_fall@2.11236,0.264034)
- sg13g2_inv_1 at 0.0280788,0.0021994: 0.35 (sg13g2_inv_1/A->Y/rise_transition@0.0280788,0.0021994)
- sg13g2_inv_1 at 2.11236,0.264034: 0.12 (sg13g2_inv_1/A->Y/fall_transition@2.11236,0.264034)
- sg13g2_nand2_1 at 0.0280788,0.0021994: 0.16 (sg13g2_nand2_1/A->Y/rise_transition@0.0280788,0.0021994)
- sg13g2_nand2_1 at 2.11236,0.264034: 0.11 (sg13g2_nand2_1/A->Y/rise_transition@2.11236,0.264034)

| pin | rise_capacitance | fall_capacitance | AC admittance (independent) | kit (reference) | rise - fall |
|---|---|---|---|---|---|
| sg13g2_buf_4/A | 4.277 fF | 4.278 fF | 4.366 fF | 3.464 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbp_1/CLK | 3.556 fF | 3.557 fF | 3.530 fF | 2.614 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbp_1/D | 1.631 fF | 1.631 fF | 1.603 fF | 1.463 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbp_1/RESET_B | 3.693 fF | 3.562 fF | 3.938 fF | 4.779 fF | +3.5 % (a swap cannot be seen) |
| sg13g2_dfrbp_2/CLK | 3.556 fF | 3.557 fF | 3.530 fF | 2.622 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbp_2/D | 1.631 fF | 1.631 fF | 1.603 fF | 1.467 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbp_2/RESET_B | 3.693 fF | 3.562 fF | 3.947 fF | 4.830 fF | +3.5 % (a swap cannot be seen) |
| sg13g2_dfrbpq_1/CLK | 3.556 fF | 3.557 fF | 3.530 fF | 2.587 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbpq_1/D | 1.631 fF | 1.631 fF | 1.603 fF | 1.345 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbpq_1/RESET_B | 3.693 fF | 3.562 fF | 3.923 fF | 4.741 fF | +3.5 % (a swap cannot be seen) |
| sg13g2_inv_1/A | 3.554 fF | 3.557 fF | 3.530 fF | 2.703 fF | -0.1 % (a swap cannot be seen) |
| sg13g2_nand2_1/A | 3.555 fF | 3.559 fF | 3.570 fF | 2.722 fF | -0.1 % (a swap cannot be seen) |
| sg13g2_nand2_1/B | 3.496 fF | 3.430 fF | 3.533 fF | 2.787 fF | +1.9 % (a swap cannot be seen) |

The AC admittance gives one capacitance per pin, so the independent check cannot see rise_capacitance and fall_capacitance swapped on any pin; where the two differ by at most its allowance (25 %), marked above, a swap also moves no value by more than that allowance.

Yosys mapping with this Liberty: sg13g2_dfrbpq_1 x3, sg13g2_inv_1 x3, sg13g2_nand2_1 x4

#### Constraint arcs at PVT slow

Constraint criterion (push-out, written): the least offset of the constrained edge from the related edge (input thresholds, in the safe direction) at which the flop takes the right value with its output delay at most 1.1 x its delay with the constrained edge settled 2 ns plus both ramps away; removal: the output stays within 0.1 of the supply from its held rail; min_pulse_width: at least the full-swing pulse. Bisection to 2 ps, then the crossing of the delay with its limit between the last passing and failing runs. Output load: the smallest load of the cell's delay grid; transient maximum step 10 ps. The flop holds the opposite value before each measured edge.

| arc | kit median | direct worst (of allowance) | sample worst | sign check (v +- a, ps) | written? |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@slow | 1.0 % | 0.01 | 0.10 | 221.8 +- 11.1: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@slow | 1.0 % | 0.03 | 0.23 | 172.5 +- 8.6: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/hold_rising/fall_constraint@slow | 13.6 % | 0.86 | 0.53 | -28.9 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@slow | 10.1 % | 0.47 | 0.26 | -64.9 +- 3.2: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/setup_rising/fall_constraint@slow | 4.0 % | 0.54 | 0.80 | 195.1 +- 9.8: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/setup_rising/rise_constraint@slow | 4.3 % | 0.32 | 0.28 | 207.3 +- 10.4: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@slow | 1.0 % | 0.05 | 0.51 | 153.8 +- 7.7: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@slow | 4.1 % | 0.24 | 0.20 | 219.9 +- 11.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@slow | 3.3 % | 0.28 | 0.56 | -169.7 +- 8.5: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@slow | 1.0 % | 0.00 | 0.11 | 216.1 +- 10.8: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@slow | 1.0 % | 0.01 | 0.14 | 224.7 +- 11.2: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/hold_rising/fall_constraint@slow | 10.6 % | 0.86 | 0.53 | -31.9 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/hold_rising/rise_constraint@slow | 13.2 % | 0.48 | 0.26 | -64.1 +- 3.2: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/setup_rising/fall_constraint@slow | 3.7 % | 0.54 | 0.83 | 195.2 +- 9.8: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/setup_rising/rise_constraint@slow | 3.6 % | 0.33 | 0.26 | 201.5 +- 10.1: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@slow | 1.0 % | 0.04 | 0.42 | 171.3 +- 8.6: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@slow | 3.6 % | 0.24 | 0.19 | 214.2 +- 10.7: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@slow | 3.3 % | 0.28 | 0.54 | -172.5 +- 8.6: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@slow | 1.0 % | 0.03 | 0.10 | 226.2 +- 11.3: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@slow | 1.0 % | 0.00 | 0.31 | 129.3 +- 6.5: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@slow | 14.2 % | 0.86 | 0.57 | -27.6 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@slow | 10.4 % | 0.46 | 0.29 | -72.1 +- 3.6: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@slow | 3.9 % | 0.54 | 0.76 | 192.8 +- 9.6: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@slow | 5.0 % | 0.33 | 0.26 | 212.0 +- 10.6: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@slow | 1.0 % | 0.08 | 0.55 | 131.2 +- 6.6: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@slow | 5.1 % | 0.25 | 0.21 | 224.6 +- 11.2: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@slow | 2.9 % | 0.28 | 0.60 | -166.9 +- 8.3: inside meets, outside misses | yes |

Written (push-out) and plain-capture criterion at the direct gate's points (ps):

- sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@slow at 0.0281801 ns: push-out 221.0, capture 175.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@slow at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@slow at 0.0281801 ns: push-out 172.8, capture 173.0
- sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@slow at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_1/D/hold_rising/fall_constraint@slow at 0.0281801,0.0281801 ns: push-out -29.2, capture -82.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/fall_constraint@slow at 1.77956,2.11236 ns: push-out -211.4, capture -255.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/rise_constraint@slow at 0.0281801,0.0281801 ns: push-out -65.8, capture -119.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/rise_constraint@slow at 1.77956,2.11236 ns: push-out -321.0, capture -358.8 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/fall_constraint@slow at 0.0281801,0.0281801 ns: push-out 195.0, capture 157.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/fall_constraint@slow at 1.77956,2.11236 ns: push-out 369.9, capture 331.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/rise_constraint@slow at 0.0281801,0.0281801 ns: push-out 206.1, capture 157.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/rise_constraint@slow at 1.77956,2.11236 ns: push-out 427.1, capture 404.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@slow at 0.0281801 ns: push-out 155.2, capture 141.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@slow at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@slow at 0.0281801,0.0281801 ns: push-out 219.1, capture 170.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@slow at 1.77956,2.11236 ns: push-out 469.6, capture 446.8
- sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@slow at 0.0281801,0.0281801 ns: push-out -169.7, capture -169.7
- sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@slow at 1.77956,2.11236 ns: push-out -446.3, capture -446.3
- sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@slow at 0.0281801 ns: push-out 215.6, capture 176.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@slow at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@slow at 0.0281801 ns: push-out 224.8, capture 199.9 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@slow at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_2/D/hold_rising/fall_constraint@slow at 0.0281801,0.0281801 ns: push-out -32.3, capture -77.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/fall_constraint@slow at 1.77956,2.11236 ns: push-out -211.3, capture -249.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/rise_constraint@slow at 0.0281801,0.0281801 ns: push-out -65.2, capture -116.8 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/rise_constraint@slow at 1.77956,2.11236 ns: push-out -318.3, capture -357.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/fall_constraint@slow at 0.0281801,0.0281801 ns: push-out 195.0, capture 159.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/fall_constraint@slow at 1.77956,2.11236 ns: push-out 370.7, capture 334.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/rise_constraint@slow at 0.0281801,0.0281801 ns: push-out 200.6, capture 159.9 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/rise_constraint@slow at 1.77956,2.11236 ns: push-out 428.0, capture 406.9
- sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@slow at 0.0281801 ns: push-out 172.2, capture 157.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@slow at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@slow at 0.0281801,0.0281801 ns: push-out 213.6, capture 172.9 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@slow at 1.77956,2.11236 ns: push-out 470.3, capture 450.5
- sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@slow at 0.0281801,0.0281801 ns: push-out -172.0, capture -172.0
- sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@slow at 1.77956,2.11236 ns: push-out -449.3, capture -449.3
- sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@slow at 0.0281801 ns: push-out 225.1, capture 172.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@slow at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@slow at 0.0281801 ns: push-out 131.1, capture 131.1
- sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@slow at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@slow at 0.0281801,0.0281801 ns: push-out -28.2, capture -89.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@slow at 1.77956,2.11236 ns: push-out -206.0, capture -264.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@slow at 0.0281801,0.0281801 ns: push-out -73.1, capture -121.9 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@slow at 1.77956,2.11236 ns: push-out -328.1, capture -362.8 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@slow at 0.0281801,0.0281801 ns: push-out 192.7, capture 152.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@slow at 1.77956,2.11236 ns: push-out 366.5, capture 328.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@slow at 0.0281801,0.0281801 ns: push-out 210.4, capture 154.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@slow at 1.77956,2.11236 ns: push-out 429.4, capture 398.9 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@slow at 0.0281801 ns: push-out 133.5, capture 123.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@slow at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@slow at 0.0281801,0.0281801 ns: push-out 223.4, capture 167.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@slow at 1.77956,2.11236 ns: push-out 471.5, capture 442.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@slow at 0.0281801,0.0281801 ns: push-out -166.7, capture -166.7
- sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@slow at 1.77956,2.11236 ns: push-out -441.3, capture -441.3

#### Constraint characterisation: ngspice runs and time per timing_type (benchmark figures, this process; the grid, direct, sample, capture and sign runs together)

| timing_type | ngspice runs | ngspice time (s, summed) |
|---|---|---|
| setup_rising | 3137 | 5428 |
| hold_rising | 3189 | 6142 |
| recovery_rising | 1546 | 2546 |
| removal_rising | 1548 | 2389 |
| min_pulse_width | 980 | 985 |

## PVT fast (wall time of the corner's process: 61 min)

### PVT fast

Liberty `ribboncap_spine_fast.lib` on the index of the kit's own delay tables of each cell (template TIMING_DELAY_7x7ds1), each interval of both axes cut into 2 geometric steps (sg13g2_inv_1: 13 x 13, loads up to 0.3 pF; sg13g2_buf_4: 13 x 13, loads up to 1.2 pF; sg13g2_dfrbp_1: 13 x 13, loads up to 0.3 pF; sg13g2_dfrbp_2: 13 x 13, loads up to 0.6 pF; sg13g2_dfrbpq_1: 13 x 13, loads up to 0.3 pF; sg13g2_nand2_1: 13 x 13, loads up to 0.3 pF).

- accuracy.lib_kit_median.fast: largest per-table median |rel error| against the kit 0.0664 against 0.25 (met; worst item sg13g2_buf_4/X/A/cell_fall)
- accuracy.lib_direct_worst.fast: worst |error|/max(rel*ref, abs) 0.4373 against 1 (met; worst item sg13g2_inv_1/A->Y/cell_rise@0.0280788,0.0021994)
- liberty.direct_cell_sample.fast: worst |error|/max(rel*ref, abs) 0.6278 against 1 (met; worst item sg13g2_inv_1/A->Y/cell_rise@0.280821,0.0021994)
- check.pincap_independent.fast: worst |error|/max(rel*ref, abs) 0.3261 against 1 (met; worst item sg13g2_dfrbpq_1/RESET_B/fall_capacitance)
- check.lib_edges.fast: worst |error|/max(rel*ref, abs) 0.09565 against 1 (met; worst item sg13g2_dfrbpq_1/RESET_B->Q/fall_transition)

| table | median |rel error| against the kit |
|---|---|
| sg13g2_buf_4/X/A/cell_fall | 6.6 % (limit 25 %) |
| sg13g2_buf_4/X/A/cell_rise | 4.4 % (limit 25 %) |
| sg13g2_buf_4/X/A/fall_transition | 3.8 % (limit 25 %) |
| sg13g2_buf_4/X/A/rise_transition | 2.7 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/cell_fall | 3.3 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/cell_rise | 2.5 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/fall_transition | 1.4 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/rise_transition | 1.0 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/RESET_B/cell_fall | 3.4 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/RESET_B/fall_transition | 1.4 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/cell_fall | 3.1 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/cell_rise | 3.1 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/fall_transition | 2.7 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/rise_transition | 1.5 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/RESET_B/cell_rise | 3.0 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/RESET_B/rise_transition | 1.4 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/cell_fall | 5.1 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/cell_rise | 4.6 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/fall_transition | 3.0 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/rise_transition | 2.4 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/RESET_B/cell_fall | 4.7 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/RESET_B/fall_transition | 3.0 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/cell_fall | 4.1 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/cell_rise | 4.0 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/fall_transition | 4.1 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/rise_transition | 2.3 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/RESET_B/cell_rise | 3.6 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/RESET_B/rise_transition | 2.2 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/cell_fall | 3.2 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/cell_rise | 2.2 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/fall_transition | 1.4 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/rise_transition | 0.9 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/RESET_B/cell_fall | 3.3 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/RESET_B/fall_transition | 1.4 % (limit 25 %) |
| sg13g2_inv_1/Y/A/cell_fall | 4.0 % (limit 25 %) |
| sg13g2_inv_1/Y/A/cell_rise | 3.2 % (limit 25 %) |
| sg13g2_inv_1/Y/A/fall_transition | 4.4 % (limit 25 %) |
| sg13g2_inv_1/Y/A/rise_transition | 4.6 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/cell_fall | 4.1 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/cell_rise | 3.8 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/fall_transition | 3.9 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/rise_transition | 4.4 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/cell_fall | 3.4 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/cell_rise | 3.7 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/fall_transition | 3.4 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/rise_transition | 4.1 % (limit 25 %) |

Direct gate worst item: sg13g2_inv_1/A->Y/cell_rise@0.0280788,0.0021994: Liberty 19.4 ps, ngspice 20.3 ps, error -0.9 ps (0.44 of its allowance). Worst per gate point (error over allowance; the first point lies in the first interval of both axes, the second in the last):
- sg13g2_buf_4 at 0.0280788,0.00311042: 0.16 (sg13g2_buf_4/A->X/cell_fall@0.0280788,0.00311042)
- sg13g2_buf_4 at 2.11236,1.05613: 0.03 (sg13g2_buf_4/A->X/cell_fall@2.11236,1.05613)
- sg13g2_dfrbp_1 at 0.0280788,0.0021994: 0.18 (sg13g2_dfrbp_1/CLK->Q_N/fall_transition@0.0280788,0.0021994)
- sg13g2_dfrbp_1 at 2.11236,0.264034: 0.03 (sg13g2_dfrbp_1/RESET_B->Q/cell_fall@2.11236,0.264034)
- sg13g2_dfrbp_2 at 0.0280788,0.00261554: 0.23 (sg13g2_dfrbp_2/CLK->Q/rise_transition@0.0280788,0.00261554)
- sg13g2_dfrbp_2 at 2.11236,0.528067: 0.03 (sg13g2_dfrbp_2/RESET_B->Q/cell_fall@2.11236,0.528067)
- sg13g2_dfrbpq_1 at 0.0280788,0.0021994: 0.07 (sg13g2_dfrbpq_1/CLK->Q/cell_fall@0.0280788,0.0021994)
- sg13g2_dfrbpq_1 at 2.11236,0.264034: 0.03 (sg13g2_dfrbpq_1/RESET_B->Q/cell_fall@2.11236,0.264034)
- sg13g2_inv_1 at 0.0280788,0.0021994: 0.44 (sg13g2_inv_1/A->Y/cell_rise@0.0280788,0.0021994)
- sg13g2_inv_1 at 2.11236,0.264034: 0.13 (sg13g2_inv_1/A->Y/cell_rise@2.11236,0.264034)
- sg13g2_nand2_1 at 0.0280788,0.0021994: 0.39 (sg13g2_nand2_1/A->Y/cell_rise@0.0280788,0.0021994)
- sg13g2_nand2_1 at 2.11236,0.264034: 0.14 (sg13g2_nand2_1/A->Y/cell_rise@2.11236,0.264034)

| pin | rise_capacitance | fall_capacitance | AC admittance (independent) | kit (reference) | rise - fall |
|---|---|---|---|---|---|
| sg13g2_buf_4/A | 4.780 fF | 4.775 fF | 4.749 fF | 3.994 fF | +0.1 % (a swap cannot be seen) |
| sg13g2_dfrbp_1/CLK | 3.954 fF | 3.954 fF | 3.980 fF | 3.020 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbp_1/D | 1.817 fF | 1.818 fF | 1.821 fF | 1.652 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbp_1/RESET_B | 4.204 fF | 4.076 fF | 4.434 fF | 5.519 fF | +3.0 % (a swap cannot be seen) |
| sg13g2_dfrbp_2/CLK | 3.954 fF | 3.954 fF | 3.980 fF | 3.029 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbp_2/D | 1.817 fF | 1.818 fF | 1.821 fF | 1.655 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbp_2/RESET_B | 4.204 fF | 4.076 fF | 4.432 fF | 5.570 fF | +3.0 % (a swap cannot be seen) |
| sg13g2_dfrbpq_1/CLK | 3.954 fF | 3.954 fF | 3.980 fF | 2.993 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbpq_1/D | 1.817 fF | 1.818 fF | 1.821 fF | 1.510 fF | -0.0 % (a swap cannot be seen) |
| sg13g2_dfrbpq_1/RESET_B | 4.204 fF | 4.076 fF | 4.438 fF | 5.457 fF | +3.0 % (a swap cannot be seen) |
| sg13g2_inv_1/A | 3.946 fF | 3.950 fF | 3.980 fF | 3.058 fF | -0.1 % (a swap cannot be seen) |
| sg13g2_nand2_1/A | 3.952 fF | 3.958 fF | 3.917 fF | 3.073 fF | -0.1 % (a swap cannot be seen) |
| sg13g2_nand2_1/B | 3.904 fF | 3.838 fF | 3.854 fF | 3.196 fF | +1.7 % (a swap cannot be seen) |

The AC admittance gives one capacitance per pin, so the independent check cannot see rise_capacitance and fall_capacitance swapped on any pin; where the two differ by at most its allowance (25 %), marked above, a swap also moves no value by more than that allowance.

Yosys mapping with this Liberty: sg13g2_dfrbpq_1 x3, sg13g2_inv_1 x3, sg13g2_nand2_1 x4

#### Constraint arcs at PVT fast

Constraint criterion (push-out, written): the least offset of the constrained edge from the related edge (input thresholds, in the safe direction) at which the flop takes the right value with its output delay at most 1.1 x its delay with the constrained edge settled 2 ns plus both ramps away; removal: the output stays within 0.1 of the supply from its held rail; min_pulse_width: at least the full-swing pulse. Bisection to 2 ps, then the crossing of the delay with its limit between the last passing and failing runs. Output load: the smallest load of the cell's delay grid; transient maximum step 10 ps. The flop holds the opposite value before each measured edge.

| arc | kit median | direct worst (of allowance) | sample worst | sign check (v +- a, ps) | written? |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@fast | 1.0 % | 0.22 | 0.07 | 88.1 +- 4.4: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@fast | 1.0 % | 0.00 | 0.10 | 73.7 +- 3.7: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/hold_rising/fall_constraint@fast | 4.8 % | 0.78 | 0.57 | -12.7 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@fast | 3.4 % | 0.48 | 0.76 | -31.2 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/setup_rising/fall_constraint@fast | 5.1 % | 0.59 | 0.20 | 71.2 +- 3.6: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/setup_rising/rise_constraint@fast | 6.0 % | 0.39 | 0.22 | 79.4 +- 4.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@fast | 1.0 % | 0.27 | 0.28 | 64.9 +- 3.2: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@fast | 8.1 % | 0.24 | 0.14 | 84.8 +- 4.2: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@fast | 6.7 % | 0.27 | 0.20 | -66.5 +- 3.3: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@fast | 1.0 % | 0.21 | 0.07 | 86.0 +- 4.3: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@fast | 1.0 % | 0.07 | 0.10 | 93.4 +- 4.7: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/hold_rising/fall_constraint@fast | 3.9 % | 0.79 | 0.55 | -14.2 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/hold_rising/rise_constraint@fast | 2.9 % | 0.49 | 0.58 | -30.5 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/setup_rising/fall_constraint@fast | 5.3 % | 0.56 | 0.26 | 71.4 +- 3.6: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/setup_rising/rise_constraint@fast | 5.2 % | 0.39 | 0.22 | 77.2 +- 3.9: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@fast | 1.0 % | 0.17 | 0.25 | 73.2 +- 3.7: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@fast | 7.4 % | 0.24 | 0.14 | 82.6 +- 4.1: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@fast | 6.1 % | 0.26 | 0.20 | -66.5 +- 3.3: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@fast | 1.0 % | 0.10 | 0.08 | 89.3 +- 4.5: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@fast | 1.0 % | 0.21 | 0.65 | 55.6 +- 2.8: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@fast | 7.8 % | 0.85 | 0.77 | -12.8 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@fast | 3.0 % | 0.48 | 0.80 | -33.9 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@fast | 4.7 % | 0.53 | 0.43 | 70.1 +- 3.5: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@fast | 6.3 % | 0.37 | 0.18 | 80.6 +- 4.0: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@fast | 1.0 % | 0.15 | 0.31 | 54.9 +- 2.7: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@fast | 8.2 % | 0.23 | 0.21 | 86.1 +- 4.3: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@fast | 5.0 % | 0.27 | 0.20 | -65.0 +- 3.3: inside meets, outside misses | yes |

Written (push-out) and plain-capture criterion at the direct gate's points (ps):

- sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@fast at 0.0281801 ns: push-out 87.5, capture 72.9 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@fast at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@fast at 0.0281801 ns: push-out 75.4, capture 75.4
- sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@fast at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_1/D/hold_rising/fall_constraint@fast at 0.0281801,0.0281801 ns: push-out -14.2, capture -31.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/fall_constraint@fast at 1.77956,2.11236 ns: push-out -122.2, capture -130.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/rise_constraint@fast at 0.0281801,0.0281801 ns: push-out -33.0, capture -46.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/rise_constraint@fast at 1.77956,2.11236 ns: push-out -153.7, capture -162.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/fall_constraint@fast at 0.0281801,0.0281801 ns: push-out 70.3, capture 58.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/fall_constraint@fast at 1.77956,2.11236 ns: push-out 182.0, capture 167.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/rise_constraint@fast at 0.0281801,0.0281801 ns: push-out 78.4, capture 62.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/rise_constraint@fast at 1.77956,2.11236 ns: push-out 183.4, capture 181.4
- sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@fast at 0.0269209 ns: push-out 67.1, capture 62.9 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@fast at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@fast at 0.0281801,0.0281801 ns: push-out 83.7, capture 67.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@fast at 1.77956,2.11236 ns: push-out 240.0, capture 237.1
- sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@fast at 0.0281801,0.0281801 ns: push-out -66.5, capture -66.5
- sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@fast at 1.77956,2.11236 ns: push-out -235.5, capture -235.5
- sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@fast at 0.0281801 ns: push-out 85.6, capture 74.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@fast at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@fast at 0.0281801 ns: push-out 94.5, capture 85.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@fast at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_2/D/hold_rising/fall_constraint@fast at 0.0281801,0.0281801 ns: push-out -14.9, capture -30.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/fall_constraint@fast at 1.77956,2.11236 ns: push-out -121.9, capture -128.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/rise_constraint@fast at 0.0281801,0.0281801 ns: push-out -32.0, capture -46.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/rise_constraint@fast at 1.77956,2.11236 ns: push-out -152.6, capture -163.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/fall_constraint@fast at 0.0281801,0.0281801 ns: push-out 70.5, capture 60.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/fall_constraint@fast at 1.77956,2.11236 ns: push-out 182.4, capture 168.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/rise_constraint@fast at 0.0281801,0.0281801 ns: push-out 76.4, capture 63.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/rise_constraint@fast at 1.77956,2.11236 ns: push-out 184.1, capture 182.1
- sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@fast at 0.0281801 ns: push-out 75.4, capture 69.8 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@fast at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@fast at 0.0281801,0.0281801 ns: push-out 81.6, capture 68.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@fast at 1.77956,2.11236 ns: push-out 240.5, capture 237.6
- sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@fast at 0.0281801,0.0281801 ns: push-out -67.3, capture -67.3
- sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@fast at 1.77956,2.11236 ns: push-out -236.9, capture -236.9
- sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@fast at 0.0281801 ns: push-out 89.0, capture 72.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@fast at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@fast at 0.0249022 ns: push-out 58.2, capture 58.2
- sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@fast at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@fast at 0.0281801,0.0281801 ns: push-out -14.6, capture -34.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@fast at 1.77956,2.11236 ns: push-out -114.9, capture -133.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@fast at 0.0281801,0.0281801 ns: push-out -35.3, capture -48.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@fast at 1.77956,2.11236 ns: push-out -156.2, capture -165.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@fast at 0.0281801,0.0281801 ns: push-out 69.2, capture 57.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@fast at 1.77956,2.11236 ns: push-out 179.7, capture 165.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@fast at 0.0281801,0.0281801 ns: push-out 80.0, capture 61.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@fast at 1.77956,2.11236 ns: push-out 184.2, capture 179.2
- sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@fast at 0.0247461 ns: push-out 57.7, capture 55.6
- sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@fast at 1.77956 ns: push-out 2965.9, capture 2965.9
- sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@fast at 0.0281801,0.0281801 ns: push-out 85.2, capture 66.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@fast at 1.77956,2.11236 ns: push-out 241.5, capture 235.6
- sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@fast at 0.0281801,0.0281801 ns: push-out -65.4, capture -65.4
- sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@fast at 1.77956,2.11236 ns: push-out -233.9, capture -233.9

#### Constraint characterisation: ngspice runs and time per timing_type (benchmark figures, this process; the grid, direct, sample, capture and sign runs together)

| timing_type | ngspice runs | ngspice time (s, summed) |
|---|---|---|
| setup_rising | 3042 | 5103 |
| hold_rising | 2998 | 5782 |
| recovery_rising | 1508 | 2651 |
| removal_rising | 1500 | 2633 |
| min_pulse_width | 860 | 1101 |

