# The main job's Liberty against the baseline of 242fee8

Made by `ribboncap compare-baseline ../shared/baseline/liberty-242fee8` (without `--rerun-moved`) in a fresh clone of
main at commit 7671f00, on the three Liberty files its main job (`ribboncap run`, 2026-12-19, started on 4 cores beside
a CI run) had written. Allowances: constraint values 0.25 ps (the search's resolution); delay and transition values
max(0.1 %, 0.1 ps). The same command on the Liberty of the main job at 2bcb417 (run A of the README) gave the same
counts and the same largest moves. The moved values were not rerun at a quarter of the step for this file (see the
README, "The main job's runs behind `reports/`").

#### PVT typ: 8989 table values compared

- constraint: 522 values moved past their allowance; largest move 6.169 ps (sg13g2_dfrbpq_1/D hold_rising rise_constraint (related CLK) at [2.5074e-09,9.80015e-11]: -295.582 -> -289.413 ps).
- delay and transition: 771 values moved past their allowance; largest move 0.890 ps (sg13g2_inv_1/Y combinational rise_transition (related A) at [1.77956e-09,1e-15]: 176.250 -> 177.140 ps).
- values whose index point moved (min_pulse_width floor points, found by a search): 17; the most sg13g2_dfrbpq_1/RESET_B min_pulse_width fall_constraint (related RESET_B) at [5.91803e-11] from 5.88096e-11.
- values in the baseline only: 0
- values in the new set only: 0
- pin capacitances: 13 compared, largest relative change +0.000 % (sg13g2_buf_4/A: 4.5250 -> 4.5250 fF).

#### PVT slow: 8989 table values compared

- constraint: 539 values moved past their allowance; largest move 4.541 ps (sg13g2_dfrbpq_1/D hold_rising rise_constraint (related CLK) at [2.5074e-09,1.86e-11]: -425.229 -> -420.688 ps).
- delay and transition: 612 values moved past their allowance; largest move 0.706 ps (sg13g2_nand2_1/Y combinational rise_transition (related A) at [2.5074e-09,1e-15]: 309.460 -> 310.166 ps).
- values whose index point moved (min_pulse_width floor points, found by a search): 17; the most sg13g2_dfrbpq_1/RESET_B min_pulse_width fall_constraint (related RESET_B) at [9.58813e-11] from 9.56526e-11.
- values in the baseline only: 0
- values in the new set only: 0
- pin capacitances: 13 compared, largest relative change +0.000 % (sg13g2_buf_4/A: 4.2772 -> 4.2772 fF).

#### PVT fast: 8989 table values compared

- constraint: 603 values moved past their allowance; largest move 8.472 ps (sg13g2_dfrbp_1/D hold_rising rise_constraint (related CLK) at [2.5074e-09,9.80015e-11]: -199.253 -> -190.782 ps).
- delay and transition: 879 values moved past their allowance; largest move 1.021 ps (sg13g2_inv_1/Y combinational rise_transition (related A) at [1.77956e-09,1e-15]: 152.230 -> 153.251 ps).
- values whose index point moved (min_pulse_width floor points, found by a search): 16; the most sg13g2_dfrbpq_1/RESET_B min_pulse_width fall_constraint (related RESET_B) at [3.77811e-11] from 3.73393e-11.
- values in the baseline only: 0
- values in the new set only: 0
- pin capacitances: 13 compared, largest relative change +0.000 % (sg13g2_buf_4/A: 4.7774 -> 4.7774 fF).

