# ribboncap study report

Made by `ribboncap run` (the main job on its embedded default). Tool runs of that command: klayout: 135 runs, 0.5 s summed, magic: 135 runs, 98.5 s summed, ngspice: 1628 runs, 2199.0 s summed, sta: 11 runs, 1.4 s summed, yosys: 4 runs, 0.6 s summed; wall time 389 s on 8 cores (a benchmark figure, not a test).

Crosstalk, STA and Liberty stages (the spine): three parallel Metal2 lines (aggressor A, victim V, aggressor B), minimum width, 200 um, over substrate, spacing [1, 2, 4] x minimum; victim into sg13g2_dfrbp_1/D driven by sg13g2_buf_4, aggressors by sg13g2_inv_1.

## Capacitance study (Magic and four methods)

Made by `ribboncap run`: KLayout draws each structure (the committed GDS in tests/cases/ are checked against the redraw), Magic extracts it, the four methods are compared with Magic's per-unit-length values.

- Structures extracted by Magic in this run: 135 of 135 (sample 'all').
- Not extracted in this run: none.
- Methods compared with Magic in this run: area_perimeter, single_wire, three_conductor, two_wire; not run: none.
- Geometry corners of the capacitance study in this run: nominal; not run: delay, race (Magic extracts the drawn geometry only).

Benchmark figure (not a test): 135 Magic runs, 101.5 s summed, 13.0 s wall time on 8 workers.

### Magic per unit length (aF/um, (C(200 um) - C(50 um)) / 150 um)

| family | spacing | V to substrate | V to plane below | V to plane above | A to ground | Cm A-V | Cm A-B |
|---|---|---|---|---|---|---|---|
| Metal1 substrate | 1x | 11.92 | - | - | 48.35 | 221 | not reported |
| Metal1 substrate | 2x | 18.05 | - | - | 51.41 | 92.69 | not reported |
| Metal1 substrate | 4x | 29.14 | - | - | 56.96 | 42.89 | not reported |
| Metal1 one_plane | 1x | 11.92 | - | 20.15 | 93.04 | 221 | not reported |
| Metal1 one_plane | 2x | 18.05 | - | 28.59 | 100.3 | 92.69 | not reported |
| Metal1 one_plane | 4x | 29.14 | - | 41.19 | 112.2 | 42.89 | not reported |
| Metal1 two_planes | 1x | 0 | 29.93 | 20.15 | 117.3 | 221 | not reported |
| Metal1 two_planes | 2x | 0 | 44.98 | 28.59 | 129 | 92.69 | not reported |
| Metal1 two_planes | 4x | 0 | 65.87 | 41.19 | 145.8 | 42.89 | not reported |
| Metal2 substrate | 1x | 7.012 | - | - | 40.12 | 227.7 | not reported |
| Metal2 substrate | 2x | 10.35 | - | - | 41.79 | 105.1 | not reported |
| Metal2 substrate | 4x | 16.77 | - | - | 45 | 50.59 | not reported |
| Metal2 one_plane | 1x | 0 | 30.8 | - | 76.08 | 227.7 | not reported |
| Metal2 one_plane | 2x | 0 | 45.87 | - | 83.61 | 105.1 | not reported |
| Metal2 one_plane | 4x | 0 | 66.81 | - | 94.08 | 50.59 | not reported |
| Metal2 two_planes | 1x | 0 | 30.8 | 26.38 | 130.7 | 227.7 | not reported |
| Metal2 two_planes | 2x | 0 | 45.87 | 37.6 | 143.9 | 105.1 | not reported |
| Metal2 two_planes | 4x | 0 | 66.81 | 53.2 | 162.1 | 50.59 | not reported |
| Metal3 substrate | 1x | 4.408 | - | - | 34.76 | 221.6 | not reported |
| Metal3 substrate | 2x | 6.407 | - | - | 35.75 | 99.16 | not reported |
| Metal3 substrate | 4x | 10.34 | - | - | 37.72 | 47.1 | not reported |
| Metal3 one_plane | 1x | 0 | 30.8 | - | 78.32 | 221.6 | not reported |
| Metal3 one_plane | 2x | 0 | 45.87 | - | 85.86 | 99.16 | not reported |
| Metal3 one_plane | 4x | 0 | 66.81 | - | 96.33 | 47.1 | not reported |
| Metal3 two_planes | 1x | 0 | 30.8 | 27.47 | 136.4 | 221.6 | not reported |
| Metal3 two_planes | 2x | 0 | 45.87 | 39.64 | 150.1 | 99.16 | not reported |
| Metal3 two_planes | 4x | 0 | 66.81 | 56.55 | 169 | 47.1 | not reported |
| Metal4 substrate | 1x | 3.181 | - | - | 31.57 | 235.8 | not reported |
| Metal4 substrate | 2x | 4.568 | - | - | 32.26 | 117.9 | not reported |
| Metal4 substrate | 4x | 7.315 | - | - | 33.64 | 58.96 | not reported |
| Metal4 one_plane | 1x | 0 | 30.8 | - | 80.02 | 235.8 | not reported |
| Metal4 one_plane | 2x | 0 | 45.87 | - | 87.56 | 117.9 | not reported |
| Metal4 one_plane | 4x | 0 | 66.81 | - | 98.03 | 58.96 | not reported |
| Metal4 two_planes | 1x | 0 | 30.8 | 28.14 | 140.3 | 235.8 | not reported |
| Metal4 two_planes | 2x | 0 | 45.87 | 40.9 | 154.2 | 117.9 | not reported |
| Metal4 two_planes | 4x | 0 | 66.81 | 58.64 | 173.5 | 58.96 | not reported |
| Metal5 substrate | 1x | 2.477 | - | - | 29.48 | 231 | not reported |
| Metal5 substrate | 2x | 3.525 | - | - | 30 | 120.7 | not reported |
| Metal5 substrate | 4x | 5.609 | - | - | 31.05 | 61.78 | not reported |
| Metal5 one_plane | 1x | 0 | 30.79 | - | 81.32 | 231 | not reported |
| Metal5 one_plane | 2x | 0 | 45.85 | - | 88.85 | 120.7 | not reported |
| Metal5 one_plane | 4x | 0 | 66.79 | - | 99.31 | 61.78 | not reported |
| Metal5 two_planes | 1x | 0 | 30.79 | 16.76 | 127 | 231 | not reported |
| Metal5 two_planes | 2x | 0 | 45.85 | 24.49 | 138.4 | 120.7 | not reported |
| Metal5 two_planes | 4x | 0 | 66.79 | 37.37 | 155.3 | 61.78 | not reported |

### Line-end term (C(10 um) - 10 um x per-unit-length)

| family | spacing | V ground end term (aF) | Cm A-V end term (aF) |
|---|---|---|---|
| Metal1 substrate | 1x | 12.67 | -0.006667 |
| Metal1 substrate | 2x | 12.67 | 0.005333 |
| Metal1 substrate | 4x | 12.66 | -0.0006667 |
| Metal1 one_plane | 1x | 22.02 | -0.006667 |
| Metal1 one_plane | 2x | 22.03 | 0.005333 |
| Metal1 one_plane | 4x | 22.02 | -0.0006667 |
| Metal1 two_planes | 1x | 25.78 | -0.006667 |
| Metal1 two_planes | 2x | 25.78 | 0.005333 |
| Metal1 two_planes | 4x | 25.77 | -0.0006667 |
| Metal2 substrate | 1x | 13.92 | 4.547e-13 |
| Metal2 substrate | 2x | 13.92 | -0.005333 |
| Metal2 substrate | 4x | 13.92 | -0.0006667 |
| Metal2 one_plane | 1x | 21.58 | 4.547e-13 |
| Metal2 one_plane | 2x | 21.58 | -0.005333 |
| Metal2 one_plane | 4x | 21.58 | -0.0006667 |
| Metal2 two_planes | 1x | 35.47 | 4.547e-13 |
| Metal2 two_planes | 2x | 35.46 | -0.005333 |
| Metal2 two_planes | 4x | 35.46 | -0.0006667 |
| Metal3 substrate | 1x | 12.54 | 0.003333 |
| Metal3 substrate | 2x | 12.54 | -0.006 |
| Metal3 substrate | 4x | 12.54 | 0.002667 |
| Metal3 one_plane | 1x | 22.48 | 0.003333 |
| Metal3 one_plane | 2x | 22.49 | -0.006 |
| Metal3 one_plane | 4x | 22.48 | 0.002667 |
| Metal3 two_planes | 1x | 37.54 | 0.003333 |
| Metal3 two_planes | 2x | 37.54 | -0.006 |
| Metal3 two_planes | 4x | 37.55 | 0.002667 |
| Metal4 substrate | 1x | 11.63 | 0 |
| Metal4 substrate | 2x | 11.63 | 0 |
| Metal4 substrate | 4x | 11.63 | -0.004667 |
| Metal4 one_plane | 1x | 23.16 | 0 |
| Metal4 one_plane | 2x | 23.17 | 0 |
| Metal4 one_plane | 4x | 23.16 | -0.004667 |
| Metal4 two_planes | 1x | 38.95 | 0 |
| Metal4 two_planes | 2x | 38.96 | 0 |
| Metal4 two_planes | 4x | 38.96 | -0.004667 |
| Metal5 substrate | 1x | 11.01 | 0.006667 |
| Metal5 substrate | 2x | 11.02 | 0.006 |
| Metal5 substrate | 4x | 11.01 | -1.137e-13 |
| Metal5 one_plane | 1x | 23.68 | 0.006667 |
| Metal5 one_plane | 2x | 23.68 | 0.006 |
| Metal5 one_plane | 4x | 23.68 | -1.137e-13 |
| Metal5 two_planes | 1x | 36.88 | 0.006667 |
| Metal5 two_planes | 2x | 36.88 | 0.006 |
| Metal5 two_planes | 4x | 36.88 | -1.137e-13 |

### Methods against Magic (limit: median |error| at most 10% over the terms inside each method's stated range; a figure to reach)

- cap.median.single_wire (median over 24 judged terms): median |rel error| 0.4723 against 0.1 (MISSED; worst item Metal4.one_plane.s1x.total)
- cap.median.two_wire (median over 32 judged terms): median |rel error| 0.2662 against 0.1 (MISSED; worst item Metal5.one_plane.s4x.c12)
- cap.median.area_perimeter (median over 30 judged terms): median |rel error| 3.771e-06 against 0.1 (met; worst item Metal3.one_plane.s2x.ground)
- cap.median.three_conductor (median over 30 judged terms): median |rel error| 0.04951 against 0.1 (met; worst item Metal1.one_plane.s2x.c12)

- single_wire: 45 terms; judged 24; outside the stated range 21; fit points (not judged) 0; misses (judged, beyond 10%) 21.
- two_wire: 90 terms; judged 32; outside the stated range 58; fit points (not judged) 0; misses (judged, beyond 10%) 30.
- area_perimeter: 90 terms; judged 30; outside the stated range 0; fit points (not judged) 60; misses (judged, beyond 10%) 0.
- three_conductor: 90 terms; judged 30; outside the stated range 0; fit points (not judged) 60; misses (judged, beyond 10%) 3.

Median per family (judged terms only):

| method | family | judged terms | median abs error |
|---|---|---|---|
| area_perimeter | Metal1 one_plane | 2 | 0.3 % |
| area_perimeter | Metal1 substrate | 2 | 0.0 % |
| area_perimeter | Metal1 two_planes | 2 | 0.5 % |
| area_perimeter | Metal2 one_plane | 2 | 0.6 % |
| area_perimeter | Metal2 substrate | 2 | 0.0 % |
| area_perimeter | Metal2 two_planes | 2 | 0.6 % |
| area_perimeter | Metal3 one_plane | 2 | 0.6 % |
| area_perimeter | Metal3 substrate | 2 | 0.0 % |
| area_perimeter | Metal3 two_planes | 2 | 0.6 % |
| area_perimeter | Metal4 one_plane | 2 | 0.6 % |
| area_perimeter | Metal4 substrate | 2 | 0.0 % |
| area_perimeter | Metal4 two_planes | 2 | 0.6 % |
| area_perimeter | Metal5 one_plane | 2 | 0.6 % |
| area_perimeter | Metal5 substrate | 2 | 0.0 % |
| area_perimeter | Metal5 two_planes | 2 | 0.6 % |
| single_wire | Metal1 two_planes | 3 | 16.8 % |
| single_wire | Metal2 one_plane | 3 | 54.6 % |
| single_wire | Metal2 two_planes | 3 | 22.0 % |
| single_wire | Metal3 one_plane | 3 | 53.8 % |
| single_wire | Metal3 two_planes | 3 | 20.5 % |
| single_wire | Metal4 one_plane | 3 | 59.9 % |
| single_wire | Metal4 two_planes | 3 | 30.0 % |
| single_wire | Metal5 one_plane | 3 | 60.7 % |
| three_conductor | Metal1 one_plane | 2 | 7.1 % |
| three_conductor | Metal1 substrate | 2 | 6.2 % |
| three_conductor | Metal1 two_planes | 2 | 8.2 % |
| three_conductor | Metal2 one_plane | 2 | 5.5 % |
| three_conductor | Metal2 substrate | 2 | 2.6 % |
| three_conductor | Metal2 two_planes | 2 | 5.4 % |
| three_conductor | Metal3 one_plane | 2 | 6.4 % |
| three_conductor | Metal3 substrate | 2 | 3.3 % |
| three_conductor | Metal3 two_planes | 2 | 6.3 % |
| three_conductor | Metal4 one_plane | 2 | 3.3 % |
| three_conductor | Metal4 substrate | 2 | 0.1 % |
| three_conductor | Metal4 two_planes | 2 | 3.3 % |
| three_conductor | Metal5 one_plane | 2 | 4.4 % |
| three_conductor | Metal5 substrate | 2 | 1.1 % |
| three_conductor | Metal5 two_planes | 2 | 3.9 % |
| two_wire | Metal1 two_planes | 4 | 26.6 % |
| two_wire | Metal2 one_plane | 4 | 27.2 % |
| two_wire | Metal2 two_planes | 4 | 30.9 % |
| two_wire | Metal3 one_plane | 4 | 25.7 % |
| two_wire | Metal3 two_planes | 4 | 25.4 % |
| two_wire | Metal4 one_plane | 4 | 32.5 % |
| two_wire | Metal4 two_planes | 4 | 31.3 % |
| two_wire | Metal5 one_plane | 4 | 33.1 % |

Histograms:

![single_wire](cap_errors_single_wire.png)
![two_wire](cap_errors_two_wire.png)
![area_perimeter](cap_errors_area_perimeter.png)
![three_conductor](cap_errors_three_conductor.png)

### area_perimeter coefficients against the kit's Magic extraction tech

The method's form (area plus a fringe shielded by the neighbour as (2/pi) atan(s/h), sidewall cs/(s + s0)) is close to the rule the kit's tech gives Magic, so its agreement with Magic measures how well the fit recovers Magic's own rule from the 1x and 4x structures, not the field: Magic is the reference the specification names. h has no declared value in the tech.

| layer | reference | coefficient | fitted | tech | rel_diff | statement |
|---|---|---|---|---|---|---|
| Metal1 | GatPoly | ca | 71.78 | 78.65 | -0.08741 | defaultoverlap |
| Metal1 | GatPoly | cf | 47.43 | 49.38 | -0.03937 | defaultsideoverlap |
| Metal1 | GatPoly | h | 0.5709 | None | None | None |
| Metal1 | Metal2 | ca | 64.03 | 67.22 | -0.04751 | defaultoverlap |
| Metal1 | Metal2 | cf | 29.49 | 31.07 | -0.05082 | defaultsideoverlap |
| Metal1 | Metal2 | h | 0.6666 | None | None | None |
| Metal1 | substrate | ca | 35.02 | 35.02 | 6.556e-06 | defaultareacap |
| Metal1 | substrate | cf | 39.59 | 39.59 | 7.992e-07 | defaultperimeter |
| Metal1 | substrate | h | 1.428 | None | None | None |
| Metal2 | Metal1 | ca | 60.64 | 67.22 | -0.09794 | defaultoverlap |
| Metal2 | Metal1 | cf | 47.28 | 49.54 | -0.04575 | defaultsideoverlap |
| Metal2 | Metal1 | h | 0.655 | None | None | None |
| Metal2 | Metal3 | ca | 62.32 | 67.22 | -0.07301 | defaultoverlap |
| Metal2 | Metal3 | cf | 35.22 | 36.91 | -0.04575 | defaultsideoverlap |
| Metal2 | Metal3 | h | 0.655 | None | None | None |
| Metal2 | substrate | ca | 18.18 | 18.18 | 8.142e-06 | defaultareacap |
| Metal2 | substrate | cf | 34.8 | 34.8 | -4.254e-07 | defaultperimeter |
| Metal2 | substrate | h | 2.75 | None | None | None |
| Metal3 | Metal2 | ca | 60.64 | 67.22 | -0.09795 | defaultoverlap |
| Metal3 | Metal2 | cf | 47.27 | 49.54 | -0.04576 | defaultsideoverlap |
| Metal3 | Metal2 | h | 0.655 | None | None | None |
| Metal3 | Metal4 | ca | 61.91 | 67.22 | -0.07909 | defaultoverlap |
| Metal3 | Metal4 | cf | 38.19 | 40.02 | -0.04576 | defaultsideoverlap |
| Metal3 | Metal4 | h | 0.655 | None | None | None |
| Metal3 | substrate | ca | 11.99 | 11.99 | 5.627e-06 | defaultareacap |
| Metal3 | substrate | cf | 31.35 | 31.35 | -1.81e-06 | defaultperimeter |
| Metal3 | substrate | h | 4.169 | None | None | None |
| Metal4 | Metal3 | ca | 60.64 | 67.22 | -0.09795 | defaultoverlap |
| Metal4 | Metal3 | cf | 47.27 | 49.54 | -0.04576 | defaultsideoverlap |
| Metal4 | Metal3 | h | 0.655 | None | None | None |
| Metal4 | Metal5 | ca | 61.65 | 67.22 | -0.08299 | defaultoverlap |
| Metal4 | Metal5 | cf | 40.04 | 41.96 | -0.04575 | defaultsideoverlap |
| Metal4 | Metal5 | h | 0.655 | None | None | None |
| Metal4 | substrate | ca | 8.948 | 8.948 | 7.416e-06 | defaultareacap |
| Metal4 | substrate | cf | 29.08 | 29.08 | -8.012e-07 | defaultperimeter |
| Metal4 | substrate | h | 5.588 | None | None | None |
| Metal5 | Metal4 | ca | 60.64 | 67.22 | -0.09789 | defaultoverlap |
| Metal5 | Metal4 | cf | 47.25 | 49.52 | -0.04576 | defaultsideoverlap |
| Metal5 | Metal4 | h | 0.655 | None | None | None |
| Metal5 | TopMetal1 | ca | 40.68 | 42.71 | -0.04743 | defaultoverlap |
| Metal5 | TopMetal1 | cf | 33.21 | 36.38 | -0.08697 | defaultsideoverlap |
| Metal5 | TopMetal1 | h | 1.015 | None | None | None |
| Metal5 | substrate | ca | 7.136 | 7.136 | -2.588e-05 | defaultareacap |
| Metal5 | substrate | cf | 27.53 | 27.53 | 1.276e-06 | defaultperimeter |
| Metal5 | substrate | h | 7.007 | None | None | None |
| Metal1 | Metal1 | cs | 28.73 | 28.73 | -2.191e-08 | defaultsidewall |
| Metal1 | Metal1 | s0 | -0.05 | -0.057 | 0.1228 | defaultsidewall |
| Metal2 | Metal2 | cs | 40.98 | 40.98 | 6.365e-06 | defaultsidewall |
| Metal2 | Metal2 | s0 | -0.03 | -0.033 | 0.09095 | defaultsidewall |
| Metal3 | Metal3 | cs | 37.68 | 37.68 | 1.713e-07 | defaultsidewall |
| Metal3 | Metal3 | s0 | -0.04 | -0.045 | 0.1111 | defaultsidewall |
| Metal4 | Metal4 | cs | 49.53 | 49.53 | -1.158e-06 | defaultsidewall |
| Metal4 | Metal4 | s0 | -1.583e-07 | 0.004 | -1 | defaultsidewall |
| Metal5 | Metal5 | cs | 53.13 | 53.13 | 2.559e-06 | defaultsidewall |
| Metal5 | Metal5 | s0 | 0.02 | 0.021 | -0.04758 | defaultsidewall |

### The lecture's layout example beside the project's values (a paper's figures, never a pass mark)

Lecture 8, Local and Global Interconnects, "Modeling Interconnects – layout capacitance example" (fF/mm, equal to aF/um). The project's columns are Magic's: for one conductor, an isolated line (2 x outer line - victim at 4x spacing); for two conductors, outer line A at 1x.

| lecture case | lecture (aF/um) | Metal1 | Metal2 | Metal3 |
|---|---|---|---|---|
| one conductor above substrate, C1 | 70 | 84.77 | 73.23 | 65.1 |
| one conductor, one plane, C1 | 120 | 154 | 121.4 | 125.8 |
| one conductor, two planes, C1 + C1b | 150 | 184.5 | 204.3 | 214.6 |
| two conductors, one plane, C1 | 90 | 93.04 | 76.08 | 78.32 |
| two conductors, one plane, C12 | 50 | 221 | 227.7 | 221.6 |

## Crosstalk bench and model

Made by `python -c 'from ribboncap.decks import xtmodel; xtmodel.run_gates()'`. Model fitted on spacings [1, 4] only, judged at [2] against direct ngspice (delay: accuracy gate; glitch: accuracy gate; transition: a figure to reach).

Crosstalk bench at typ (times in 1ns, voltages in 1V; push-out = value - value with A quiet):

| spacing | edge | mode | delay | push-out | transition | push-out |
|---|---|---|---|---|---|---|
| 1x | rise | quiet | 0.10731 | +0.00000 | 0.09626 | +0.00000 |
| 1x | rise | same_edge | 0.08963 | -0.01769 | 0.05035 | -0.04592 |
| 1x | rise | opposite_edge | 0.12062 | +0.01331 | 0.11097 | +0.01471 |
| 1x | fall | quiet | 0.09103 | +0.00000 | 0.04244 | +0.00000 |
| 1x | fall | same_edge | 0.07838 | -0.01265 | 0.03305 | -0.00939 |
| 1x | fall | opposite_edge | 0.09889 | +0.00786 | 0.04457 | +0.00213 |
| 2x | rise | quiet | 0.09782 | +0.00000 | 0.05168 | +0.00000 |
| 2x | rise | same_edge | 0.08730 | -0.01052 | 0.03958 | -0.01210 |
| 2x | rise | opposite_edge | 0.10749 | +0.00967 | 0.05678 | +0.00510 |
| 2x | fall | quiet | 0.08659 | +0.00000 | 0.03427 | +0.00000 |
| 2x | fall | same_edge | 0.07751 | -0.00908 | 0.02998 | -0.00429 |
| 2x | fall | opposite_edge | 0.09257 | +0.00597 | 0.03551 | +0.00124 |
| 4x | rise | quiet | 0.09152 | +0.00000 | 0.03595 | +0.00000 |
| 4x | rise | same_edge | 0.08563 | -0.00589 | 0.03275 | -0.00319 |
| 4x | rise | opposite_edge | 0.09756 | +0.00604 | 0.03781 | +0.00186 |
| 4x | fall | quiet | 0.08252 | +0.00000 | 0.02810 | +0.00000 |
| 4x | fall | same_edge | 0.07686 | -0.00566 | 0.02652 | -0.00157 |
| 4x | fall | opposite_edge | 0.08647 | +0.00395 | 0.02875 | +0.00065 |

| spacing | victim held | glitch peak |
|---|---|---|
| 1x | low | +0.04872 |
| 1x | high | -0.09585 |
| 2x | low | +0.03887 |
| 2x | high | -0.07660 |
| 4x | low | +0.02690 |
| 4x | high | -0.05307 |

- accuracy.xt_unseen: worst |error|/max(rel*ref, abs) 0.1322 against 1 (met; worst item 2x fall opposite_edge delay)
- xt.unseen_slew: worst |error|/max(rel*ref, abs) 1.023 against 1 (MISSED; worst item 2x fall opposite_edge slew)
- accuracy.glitch: worst |error| 0.003938 against 0.025 (met; worst item 2x glitch high)

Fitted curves:

- edge fall opposite_edge delay_s: power a=-20.0869 b=0.0982976
- edge fall opposite_edge slew_s: linear a=2.33251e-11 b=229.764
- edge fall quiet delay_s: power a=-20.9622 b=0.0718939
- edge fall quiet slew_s: linear a=2.31843e-11 b=208.233
- edge fall same_edge delay_s: power a=-22.8405 b=0.0142936
- edge fall same_edge slew_s: linear a=2.42889e-11 b=94.7252
- edge rise opposite_edge delay_s: power a=-18.1745 b=0.1554
- edge rise opposite_edge slew_s: linear a=1.27329e-11 b=1062.17
- edge rise quiet delay_s: power a=-19.4574 b=0.11655
- edge rise quiet slew_s: linear a=1.5275e-11 b=875.668
- edge rise same_edge delay_s: power a=-22.1326 b=0.0334115
- edge rise same_edge slew_s: linear a=2.67208e-11 b=255.445
- glitch high glitch glitch_v: log a=-1.03599 b=-0.031326
- glitch low glitch glitch_v: log a=0.528086 b=0.0159728

## OpenSTA against coupled ngspice

Made by `python -c 'from ribboncap.timing import sta; sta.spine_sta()'`.

- OpenSTA grounds coupling capacitance at 1x in these runs (no crosstalk analysis): its wire capacitance of each net is the SPEF's ground plus coupling capacitance.
- The accuracy gate accuracy.paths times the path with the project's own Liberty of each PVT corner (characterised from the kit's plain cell netlists); the same paths timed with the kit's shipped Liberty give the figure sta.paths_kit_liberty.
- The ngspice path runs use the kit's plain (unextracted) cell netlist with the SPEF's R, Cg and Cm and a quiet aggressor held by its driver (input low).
- Magic's SPEF: the victim's coupling to its other neighbour (line B, not in the design) is written as ground capacitance of the victim; the aggressor is line A. The two-wire formula has one neighbour only, so its SPEF has no line B.
- Spacing of the SPEF: 1x the minimum spacing.

Times in ns (the kit Liberty's time unit).

| Liberty | method | analysis | PVT | geometry | slack | STA path rise | STA path fall | ngspice rise | ngspice fall | status |
|---|---|---|---|---|---|---|---|---|---|---|
| project | two_wire | setup | slow | delay | - | 0.45135 | 0.40375 | 0.4462 | 0.39015 | run: no slack: the Liberty has no setup or hold arc at the flop's D (not characterised yet), so OpenSTA reports ff2/D as an unconstrained endpoint; its data path is timed |
| project | two_wire | hold | fast | race | - | 0.19725 | 0.17885 | 0.19664 | 0.17517 | run: no slack: the Liberty has no setup or hold arc at the flop's D (not characterised yet), so OpenSTA reports ff2/D as an unconstrained endpoint; its data path is timed |
| project | magic | setup | slow | nominal (in place of delay) | - | 0.52272 | 0.46593 | 0.50503 | 0.43956 | run: no slack: the Liberty has no setup or hold arc at the flop's D (not characterised yet), so OpenSTA reports ff2/D as an unconstrained endpoint; its data path is timed |
| project | magic | hold | fast | nominal (in place of race) | - | 0.23019 | 0.20698 | 0.22268 | 0.19675 | run: no slack: the Liberty has no setup or hold arc at the flop's D (not characterised yet), so OpenSTA reports ff2/D as an unconstrained endpoint; its data path is timed |
| kit | two_wire | setup | slow | delay | 1.3039 | 0.49031 | 0.43766 | 0.4462 | 0.39015 | run |
| kit | two_wire | hold | fast | race | 0.20945 | 0.21149 | 0.19116 | 0.19664 | 0.17517 | run |
| kit | magic | setup | slow | nominal (in place of delay) | 1.1906 | 0.56808 | 0.50604 | 0.50503 | 0.43956 | run |
| kit | magic | hold | fast | nominal (in place of race) | 0.24835 | 0.24796 | 0.22261 | 0.22268 | 0.19675 | run |
| project | magic | setup | slow | delay | - | - | - | - | - | not run: Magic extracts the drawn layout only; the setup pair was run with the nominal-geometry SPEF instead |
| project | magic | hold | fast | race | - | - | - | - | - | not run: Magic extracts the drawn layout only; the hold pair was run with the nominal-geometry SPEF instead |
| kit | magic | setup | slow | delay | - | - | - | - | - | not run: Magic extracts the drawn layout only; the setup pair was run with the nominal-geometry SPEF instead |
| kit | magic | hold | fast | race | - | - | - | - | - | not run: Magic extracts the drawn layout only; the hold pair was run with the nominal-geometry SPEF instead |

- accuracy.paths: worst |error|/max(rel*ref, abs) 0.5998 against 1 (met; worst item magic.setup.fall)
- sta.paths_kit_liberty: worst |error|/max(rel*ref, abs) 1.512 against 1 (MISSED; worst item magic.setup.fall)

## Liberty

Made by `python -c 'from ribboncap.liberty import liberty_stage; liberty_stage.run()'`.

### PVT typ

Liberty `ribboncap_spine_typ.lib` on the index of the kit's own delay tables of each cell (template TIMING_DELAY_7x7ds1), each interval of both axes cut into 2 geometric steps (sg13g2_inv_1: 13 x 13, loads up to 0.3 pF; sg13g2_buf_4: 13 x 13, loads up to 1.2 pF; sg13g2_dfrbp_1: 13 x 13, loads up to 0.3 pF; sg13g2_nand2_1: 13 x 13, loads up to 0.3 pF).

- accuracy.lib_kit_median.typ: largest per-table median |rel error| against the kit 0.06803 against 0.25 (met; worst item sg13g2_buf_4/X/A/cell_fall)
- accuracy.lib_direct_worst.typ: worst |error|/max(rel*ref, abs) 0.6325 against 1 (met; worst item sg13g2_inv_1/A->Y/rise_transition@0.0280788,0.0021994)
- liberty.direct_cell_sample.typ: worst |error|/max(rel*ref, abs) 0.629 against 1 (met; worst item sg13g2_inv_1/A->Y/cell_rise@0.280821,0.0021994)
- check.pincap_independent.typ: worst |error|/max(rel*ref, abs) 0.09855 against 1 (met; worst item sg13g2_dfrbp_1/RESET_B/fall_capacitance)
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
- sg13g2_inv_1 at 0.0280788,0.0021994: 0.63 (sg13g2_inv_1/A->Y/rise_transition@0.0280788,0.0021994)
- sg13g2_inv_1 at 2.11236,0.264034: 0.13 (sg13g2_inv_1/A->Y/fall_transition@2.11236,0.264034)
- sg13g2_nand2_1 at 0.0280788,0.0021994: 0.49 (sg13g2_nand2_1/A->Y/rise_transition@0.0280788,0.0021994)
- sg13g2_nand2_1 at 2.11236,0.264034: 0.11 (sg13g2_nand2_1/A->Y/rise_transition@2.11236,0.264034)

| pin | rise_capacitance | fall_capacitance | AC admittance (independent) | kit (reference) |
|---|---|---|---|---|
| sg13g2_buf_4/A | 4.521 fF | 4.529 fF | 4.547 fF | 3.702 fF |
| sg13g2_dfrbp_1/CLK | 3.748 fF | 3.749 fF | 3.742 fF | 2.796 fF |
| sg13g2_dfrbp_1/D | 1.719 fF | 1.720 fF | 1.707 fF | 1.550 fF |
| sg13g2_dfrbp_1/RESET_B | 3.936 fF | 3.802 fF | 3.898 fF | 5.133 fF |
| sg13g2_inv_1/A | 3.743 fF | 3.747 fF | 3.742 fF | 2.867 fF |
| sg13g2_nand2_1/A | 3.748 fF | 3.751 fF | 3.754 fF | 2.886 fF |
| sg13g2_nand2_1/B | 3.696 fF | 3.625 fF | 3.700 fF | 2.978 fF |

Yosys mapping with this Liberty: sg13g2_dfrbp_1 x3, sg13g2_inv_1 x2, sg13g2_nand2_1 x4

### PVT slow

Liberty `ribboncap_spine_slow.lib` on the index of the kit's own delay tables of each cell (template TIMING_DELAY_7x7ds1), each interval of both axes cut into 2 geometric steps (sg13g2_inv_1: 13 x 13, loads up to 0.3 pF; sg13g2_buf_4: 13 x 13, loads up to 1.2 pF; sg13g2_dfrbp_1: 13 x 13, loads up to 0.3 pF; sg13g2_nand2_1: 13 x 13, loads up to 0.3 pF).

- accuracy.lib_kit_median.slow: largest per-table median |rel error| against the kit 0.06316 against 0.25 (met; worst item sg13g2_buf_4/X/A/cell_fall)
- accuracy.lib_direct_worst.slow: worst |error|/max(rel*ref, abs) 0.3506 against 1 (met; worst item sg13g2_inv_1/A->Y/rise_transition@0.0280788,0.0021994)
- liberty.direct_cell_sample.slow: worst |error|/max(rel*ref, abs) 0.6321 against 1 (met; worst item sg13g2_inv_1/A->Y/cell_rise@0.280821,0.0021994)
- check.pincap_independent.slow: worst |error|/max(rel*ref, abs) 0.3816 against 1 (met; worst item sg13g2_dfrbp_1/RESET_B/fall_capacitance)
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
- sg13g2_inv_1 at 0.0280788,0.0021994: 0.35 (sg13g2_inv_1/A->Y/rise_transition@0.0280788,0.0021994)
- sg13g2_inv_1 at 2.11236,0.264034: 0.12 (sg13g2_inv_1/A->Y/fall_transition@2.11236,0.264034)
- sg13g2_nand2_1 at 0.0280788,0.0021994: 0.16 (sg13g2_nand2_1/A->Y/rise_transition@0.0280788,0.0021994)
- sg13g2_nand2_1 at 2.11236,0.264034: 0.11 (sg13g2_nand2_1/A->Y/rise_transition@2.11236,0.264034)

| pin | rise_capacitance | fall_capacitance | AC admittance (independent) | kit (reference) |
|---|---|---|---|---|
| sg13g2_buf_4/A | 4.277 fF | 4.278 fF | 4.366 fF | 3.464 fF |
| sg13g2_dfrbp_1/CLK | 3.556 fF | 3.557 fF | 3.530 fF | 2.614 fF |
| sg13g2_dfrbp_1/D | 1.631 fF | 1.631 fF | 1.603 fF | 1.463 fF |
| sg13g2_dfrbp_1/RESET_B | 3.693 fF | 3.562 fF | 3.938 fF | 4.779 fF |
| sg13g2_inv_1/A | 3.554 fF | 3.557 fF | 3.530 fF | 2.703 fF |
| sg13g2_nand2_1/A | 3.555 fF | 3.559 fF | 3.570 fF | 2.722 fF |
| sg13g2_nand2_1/B | 3.496 fF | 3.430 fF | 3.533 fF | 2.787 fF |

Yosys mapping with this Liberty: sg13g2_dfrbp_1 x3, sg13g2_inv_1 x2, sg13g2_nand2_1 x4

### PVT fast

Liberty `ribboncap_spine_fast.lib` on the index of the kit's own delay tables of each cell (template TIMING_DELAY_7x7ds1), each interval of both axes cut into 2 geometric steps (sg13g2_inv_1: 13 x 13, loads up to 0.3 pF; sg13g2_buf_4: 13 x 13, loads up to 1.2 pF; sg13g2_dfrbp_1: 13 x 13, loads up to 0.3 pF; sg13g2_nand2_1: 13 x 13, loads up to 0.3 pF).

- accuracy.lib_kit_median.fast: largest per-table median |rel error| against the kit 0.0664 against 0.25 (met; worst item sg13g2_buf_4/X/A/cell_fall)
- accuracy.lib_direct_worst.fast: worst |error|/max(rel*ref, abs) 0.4373 against 1 (met; worst item sg13g2_inv_1/A->Y/cell_rise@0.0280788,0.0021994)
- liberty.direct_cell_sample.fast: worst |error|/max(rel*ref, abs) 0.6278 against 1 (met; worst item sg13g2_inv_1/A->Y/cell_rise@0.280821,0.0021994)
- check.pincap_independent.fast: worst |error|/max(rel*ref, abs) 0.3227 against 1 (met; worst item sg13g2_dfrbp_1/RESET_B/fall_capacitance)
- check.lib_edges.fast: worst |error|/max(rel*ref, abs) 0.08964 against 1 (met; worst item sg13g2_dfrbp_1/RESET_B->Q/fall_transition)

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
- sg13g2_inv_1 at 0.0280788,0.0021994: 0.44 (sg13g2_inv_1/A->Y/cell_rise@0.0280788,0.0021994)
- sg13g2_inv_1 at 2.11236,0.264034: 0.13 (sg13g2_inv_1/A->Y/cell_rise@2.11236,0.264034)
- sg13g2_nand2_1 at 0.0280788,0.0021994: 0.39 (sg13g2_nand2_1/A->Y/cell_rise@0.0280788,0.0021994)
- sg13g2_nand2_1 at 2.11236,0.264034: 0.14 (sg13g2_nand2_1/A->Y/cell_rise@2.11236,0.264034)

| pin | rise_capacitance | fall_capacitance | AC admittance (independent) | kit (reference) |
|---|---|---|---|---|
| sg13g2_buf_4/A | 4.780 fF | 4.775 fF | 4.749 fF | 3.994 fF |
| sg13g2_dfrbp_1/CLK | 3.954 fF | 3.954 fF | 3.980 fF | 3.020 fF |
| sg13g2_dfrbp_1/D | 1.817 fF | 1.818 fF | 1.821 fF | 1.652 fF |
| sg13g2_dfrbp_1/RESET_B | 4.204 fF | 4.076 fF | 4.434 fF | 5.519 fF |
| sg13g2_inv_1/A | 3.946 fF | 3.950 fF | 3.980 fF | 3.058 fF |
| sg13g2_nand2_1/A | 3.952 fF | 3.958 fF | 3.917 fF | 3.073 fF |
| sg13g2_nand2_1/B | 3.904 fF | 3.838 fF | 3.854 fF | 3.196 fF |

Yosys mapping with this Liberty: sg13g2_dfrbp_1 x3, sg13g2_inv_1 x2, sg13g2_nand2_1 x4


- accuracy.lib_kit_median.typ: largest per-table median |rel error| against the kit 0.06803 against 0.25 (met; worst item sg13g2_buf_4/X/A/cell_fall)
- accuracy.lib_direct_worst.typ: worst |error|/max(rel*ref, abs) 0.6325 against 1 (met; worst item sg13g2_inv_1/A->Y/rise_transition@0.0280788,0.0021994)
- liberty.direct_cell_sample.typ: worst |error|/max(rel*ref, abs) 0.629 against 1 (met; worst item sg13g2_inv_1/A->Y/cell_rise@0.280821,0.0021994)
- check.pincap_independent.typ: worst |error|/max(rel*ref, abs) 0.09855 against 1 (met; worst item sg13g2_dfrbp_1/RESET_B/fall_capacitance)
- check.lib_edges.typ: worst |error|/max(rel*ref, abs) 0.0917 against 1 (met; worst item sg13g2_dfrbp_1/RESET_B->Q/fall_transition)
- accuracy.lib_kit_median.slow: largest per-table median |rel error| against the kit 0.06316 against 0.25 (met; worst item sg13g2_buf_4/X/A/cell_fall)
- accuracy.lib_direct_worst.slow: worst |error|/max(rel*ref, abs) 0.3506 against 1 (met; worst item sg13g2_inv_1/A->Y/rise_transition@0.0280788,0.0021994)
- liberty.direct_cell_sample.slow: worst |error|/max(rel*ref, abs) 0.6321 against 1 (met; worst item sg13g2_inv_1/A->Y/cell_rise@0.280821,0.0021994)
- check.pincap_independent.slow: worst |error|/max(rel*ref, abs) 0.3816 against 1 (met; worst item sg13g2_dfrbp_1/RESET_B/fall_capacitance)
- check.lib_edges.slow: worst |error|/max(rel*ref, abs) 0.1009 against 1 (met; worst item sg13g2_dfrbp_1/RESET_B->Q/fall_transition)
- accuracy.lib_kit_median.fast: largest per-table median |rel error| against the kit 0.0664 against 0.25 (met; worst item sg13g2_buf_4/X/A/cell_fall)
- accuracy.lib_direct_worst.fast: worst |error|/max(rel*ref, abs) 0.4373 against 1 (met; worst item sg13g2_inv_1/A->Y/cell_rise@0.0280788,0.0021994)
- liberty.direct_cell_sample.fast: worst |error|/max(rel*ref, abs) 0.6278 against 1 (met; worst item sg13g2_inv_1/A->Y/cell_rise@0.280821,0.0021994)
- check.pincap_independent.fast: worst |error|/max(rel*ref, abs) 0.3227 against 1 (met; worst item sg13g2_dfrbp_1/RESET_B/fall_capacitance)
- check.lib_edges.fast: worst |error|/max(rel*ref, abs) 0.08964 against 1 (met; worst item sg13g2_dfrbp_1/RESET_B->Q/fall_transition)

## Methods and corners run and not run

- Structures extracted by Magic in this run: 135 of 135 (sample 'all').
- Not extracted in this run: none.
- Methods compared with Magic in this run: area_perimeter, single_wire, three_conductor, two_wire; not run: none.
- Geometry corners of the capacitance study in this run: nominal; not run: delay, race (Magic extracts the drawn geometry only).
- SPEF method magic: SPEF from Magic's extraction of the drawn GDS (nominal geometry only)
- SPEF method two_wire: SPEF from the two-wire formulas at delay and race geometry
- PVT typ, slow and fast: Liberty characterisation, kit and direct comparisons, OpenSTA read and Yosys mapping run at each.
- PVT typ: crosstalk bench and model run; slow and fast: not run for the bench.
- Corner-RC pair setup (slow PVT, delay geometry): OpenSTA and coupled ngspice run for two_wire; for Magic with nominal geometry in place of delay geometry.
- Corner-RC pair hold (fast PVT, race geometry): OpenSTA and coupled ngspice run for two_wire; for Magic with nominal geometry in place of race geometry.
- Not run: other layers, surroundings and lengths in the bench and the STA design, the other victim cells and pins, the inv_1 victim driver, setup and hold arcs, CharLib, cells extracted with parasitics.

## Unmet list at the time of this run

```
ribboncap unmet list: 127 row(s)
  not built  analysis.typical: the typical pair (typ PVT, nominal geometry) is configured and compared with the specification, but no stage resolves it yet: the bench runs typ with Magic's drawn geometry directly
  not built  bench.sg13g2_dfrbp_1.D.sg13g2_inv_1: the spine drives the victim with sg13g2_buf_4 only
  not built  bench.sg13g2_dfrbp_1.CLK.sg13g2_buf_4: Victim net into sg13g2_dfrbp_1/CLK driven by sg13g2_buf_4: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_dfrbp_1.CLK.sg13g2_inv_1: Victim net into sg13g2_dfrbp_1/CLK driven by sg13g2_inv_1: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  capture.sg13g2_dfrbp_1: the capture check is not built
  not built  bench.sg13g2_dfrbp_2.D.sg13g2_buf_4: Victim net into sg13g2_dfrbp_2/D driven by sg13g2_buf_4: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_dfrbp_2.D.sg13g2_inv_1: Victim net into sg13g2_dfrbp_2/D driven by sg13g2_inv_1: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_dfrbp_2.CLK.sg13g2_buf_4: Victim net into sg13g2_dfrbp_2/CLK driven by sg13g2_buf_4: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_dfrbp_2.CLK.sg13g2_inv_1: Victim net into sg13g2_dfrbp_2/CLK driven by sg13g2_inv_1: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  capture.sg13g2_dfrbp_2: Capture check: does a glitch at D/CLK of sg13g2_dfrbp_2 flip the stored state
  not built  bench.sg13g2_dfrbpq_1.D.sg13g2_buf_4: Victim net into sg13g2_dfrbpq_1/D driven by sg13g2_buf_4: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_dfrbpq_1.D.sg13g2_inv_1: Victim net into sg13g2_dfrbpq_1/D driven by sg13g2_inv_1: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_dfrbpq_1.CLK.sg13g2_buf_4: Victim net into sg13g2_dfrbpq_1/CLK driven by sg13g2_buf_4: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_dfrbpq_1.CLK.sg13g2_inv_1: Victim net into sg13g2_dfrbpq_1/CLK driven by sg13g2_inv_1: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  capture.sg13g2_dfrbpq_1: Capture check: does a glitch at D/CLK of sg13g2_dfrbpq_1 flip the stored state
  not built  bench.sg13g2_sdfbbp_1.D.sg13g2_buf_4: Victim net into sg13g2_sdfbbp_1/D driven by sg13g2_buf_4: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_sdfbbp_1.D.sg13g2_inv_1: Victim net into sg13g2_sdfbbp_1/D driven by sg13g2_inv_1: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_sdfbbp_1.CLK.sg13g2_buf_4: Victim net into sg13g2_sdfbbp_1/CLK driven by sg13g2_buf_4: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_sdfbbp_1.CLK.sg13g2_inv_1: Victim net into sg13g2_sdfbbp_1/CLK driven by sg13g2_inv_1: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  capture.sg13g2_sdfbbp_1: Capture check: does a glitch at D/CLK of sg13g2_sdfbbp_1 flip the stored state
  not built  bench.sg13g2_dlhq_1.D.sg13g2_buf_4: Victim net into sg13g2_dlhq_1/D driven by sg13g2_buf_4: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_dlhq_1.D.sg13g2_inv_1: Victim net into sg13g2_dlhq_1/D driven by sg13g2_inv_1: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_dlhq_1.GATE.sg13g2_buf_4: Victim net into sg13g2_dlhq_1/GATE driven by sg13g2_buf_4: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_dlhq_1.GATE.sg13g2_inv_1: Victim net into sg13g2_dlhq_1/GATE driven by sg13g2_inv_1: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  capture.sg13g2_dlhq_1: Capture check: does a glitch at D/GATE of sg13g2_dlhq_1 flip the stored state
  not built  bench.sg13g2_dllrq_1.D.sg13g2_buf_4: Victim net into sg13g2_dllrq_1/D driven by sg13g2_buf_4: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_dllrq_1.D.sg13g2_inv_1: Victim net into sg13g2_dllrq_1/D driven by sg13g2_inv_1: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_dllrq_1.GATE_N.sg13g2_buf_4: Victim net into sg13g2_dllrq_1/GATE_N driven by sg13g2_buf_4: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_dllrq_1.GATE_N.sg13g2_inv_1: Victim net into sg13g2_dllrq_1/GATE_N driven by sg13g2_inv_1: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  capture.sg13g2_dllrq_1: Capture check: does a glitch at D/GATE_N of sg13g2_dllrq_1 flip the stored state
  not built  bench.sg13g2_slgcp_1.GATE.sg13g2_buf_4: Victim net into sg13g2_slgcp_1/GATE driven by sg13g2_buf_4: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_slgcp_1.GATE.sg13g2_inv_1: Victim net into sg13g2_slgcp_1/GATE driven by sg13g2_inv_1: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_slgcp_1.CLK.sg13g2_buf_4: Victim net into sg13g2_slgcp_1/CLK driven by sg13g2_buf_4: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  bench.sg13g2_slgcp_1.CLK.sg13g2_inv_1: Victim net into sg13g2_slgcp_1/CLK driven by sg13g2_inv_1: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
  not built  capture.sg13g2_slgcp_1: Capture check: does a glitch at GATE/CLK of sg13g2_slgcp_1 flip the stored state
  not built  liberty.sg13g2_dfrbp_1: clk-to-q, clear arcs and pin capacitances built; setup and hold arcs are not
  not built  liberty.sg13g2_dfrbp_2: Project's own Liberty for sg13g2_dfrbp_2 (clk-to-q or D-to-Q, setup, hold, pin capacitance) at each PVT corner
  not built  liberty.sg13g2_dfrbpq_1: Project's own Liberty for sg13g2_dfrbpq_1 (clk-to-q or D-to-Q, setup, hold, pin capacitance) at each PVT corner
  not built  liberty.sg13g2_sdfbbp_1: Project's own Liberty for sg13g2_sdfbbp_1 (clk-to-q or D-to-Q, setup, hold, pin capacitance) at each PVT corner
  not built  liberty.sg13g2_dlhq_1: Project's own Liberty for sg13g2_dlhq_1 (clk-to-q or D-to-Q, setup, hold, pin capacitance) at each PVT corner
  not built  liberty.sg13g2_dllrq_1: Project's own Liberty for sg13g2_dllrq_1 (clk-to-q or D-to-Q, setup, hold, pin capacitance) at each PVT corner
  not built  liberty.sg13g2_slgcp_1: Project's own Liberty for sg13g2_slgcp_1 (clk-to-q or D-to-Q, setup, hold, pin capacitance) at each PVT corner
  not built  charlib.sg13g2_dfrbp_1: CharLib characterises sg13g2_dfrbp_1; deltas against the kit's Liberty and the project's runs
  not built  charlib.sg13g2_dfrbp_2: CharLib characterises sg13g2_dfrbp_2; deltas against the kit's Liberty and the project's runs
  not built  charlib.sg13g2_dfrbpq_1: CharLib characterises sg13g2_dfrbpq_1; deltas against the kit's Liberty and the project's runs
  not built  charlib.sg13g2_sdfbbp_1: CharLib characterises sg13g2_sdfbbp_1; deltas against the kit's Liberty and the project's runs
  not built  charlib.sg13g2_dlhq_1: CharLib characterises sg13g2_dlhq_1; deltas against the kit's Liberty and the project's runs
  not built  charlib.sg13g2_dllrq_1: CharLib characterises sg13g2_dllrq_1; deltas against the kit's Liberty and the project's runs
  not built  charlib.sg13g2_slgcp_1: CharLib characterises sg13g2_slgcp_1; deltas against the kit's Liberty and the project's runs
  not built  sta.shift_register: two flops of sg13g2_dfrbp_1 only; the other victim cells are not in the design
  not built  spef.magic: written at nominal drawn geometry only: Magic extracts the drawn layout, so it can't give the delay or race geometry (corner widths are off the 5 nm grid; thickness is the tech's)
  not built  spef.area_perimeter: the SPEF of the STA stage is written from Magic and two_wire only
  not built  spef.single_wire: the SPEF of the STA stage is written from Magic and two_wire only
  not built  spef.three_conductor: the SPEF of the STA stage is written from Magic and two_wire only
  not built  sta.slack: slacks from the Magic and two-wire SPEFs timed with the kit's Liberty only (the project's Liberty has no setup or hold arc yet, so its runs give data-path delays and no slack); area_perimeter, single_wire and three_conductor SPEFs are not written
  not built  sta.vs_ngspice: path delays compared with coupled ngspice; slacks are not (setup and hold are not measured in ngspice yet)
  not built  format.playback: A model that neither tool reads is played back in ngspice against the transistor netlist
  not built  accuracy.lib_kit_median: plain netlists only; no extracted cell views are characterised
  not built  fault.corners_swapped: Race and delay geometry corners swapped: hold slack moves (sign flips) (a patch on a copy, caught by the value it moves)
  not built  fault.aggressor_inverted: Aggressor edge inverted (a patch on a copy, caught by the value it moves)
  not built  fault.rise_fall_swapped: Rise and fall swapped on an arc where they differ by more than the tolerance (a patch on a copy, caught by the value it moves)
  not built  fault.unit_x1000: A unit off by 1000 (a patch on a copy, caught by the value it moves)
  not built  fault.timing_sense: A wrong timing sense (a patch on a copy, caught by the value it moves)
  not built  fault.length_doubled: One transistor's length doubled (a patch on a copy, caught by the value it moves)
  not built  report.slack_deltas: Slack deltas per method and corner
  not built  report.charlib_deltas: CharLib deltas
  not built  report.fill_paper: The fill paper's figures reported beside the project's
  not built  option.fill_effective_permittivity: Metal fill as an effective-permittivity layer vs explicitly drawn fill
  not built  option.oxide_silicon_cs_rs: Oxide-over-silicon series C_S, R_S model checked against its low- and high-frequency limits
  unmet figure  cap.error.single_wire.Metal1.two_planes.s1x.total: cap.error.single_wire.Metal1.two_planes.s1x.total: median |rel error| 0.5623 against 0.1 (MISSED; worst item Metal1.two_planes.s1x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal1.two_planes.s2x.total: cap.error.single_wire.Metal1.two_planes.s2x.total: median |rel error| 0.1682 against 0.1 (MISSED; worst item Metal1.two_planes.s2x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal1.two_planes.s4x.total: cap.error.single_wire.Metal1.two_planes.s4x.total: median |rel error| 0.117 against 0.1 (MISSED; worst item Metal1.two_planes.s4x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal2.one_plane.s1x.total: cap.error.single_wire.Metal2.one_plane.s1x.total: median |rel error| 0.761 against 0.1 (MISSED; worst item Metal2.one_plane.s1x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal2.one_plane.s2x.total: cap.error.single_wire.Metal2.one_plane.s2x.total: median |rel error| 0.5463 against 0.1 (MISSED; worst item Metal2.one_plane.s2x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal2.one_plane.s4x.total: cap.error.single_wire.Metal2.one_plane.s4x.total: median |rel error| 0.3085 against 0.1 (MISSED; worst item Metal2.one_plane.s4x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal2.two_planes.s1x.total: cap.error.single_wire.Metal2.two_planes.s1x.total: median |rel error| 0.5531 against 0.1 (MISSED; worst item Metal2.two_planes.s1x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal2.two_planes.s2x.total: cap.error.single_wire.Metal2.two_planes.s2x.total: median |rel error| 0.2199 against 0.1 (MISSED; worst item Metal2.two_planes.s2x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal3.one_plane.s1x.total: cap.error.single_wire.Metal3.one_plane.s1x.total: median |rel error| 0.7619 against 0.1 (MISSED; worst item Metal3.one_plane.s1x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal3.one_plane.s2x.total: cap.error.single_wire.Metal3.one_plane.s2x.total: median |rel error| 0.5377 against 0.1 (MISSED; worst item Metal3.one_plane.s2x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal3.one_plane.s4x.total: cap.error.single_wire.Metal3.one_plane.s4x.total: median |rel error| 0.2989 against 0.1 (MISSED; worst item Metal3.one_plane.s4x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal3.two_planes.s1x.total: cap.error.single_wire.Metal3.two_planes.s1x.total: median |rel error| 0.5498 against 0.1 (MISSED; worst item Metal3.two_planes.s1x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal3.two_planes.s2x.total: cap.error.single_wire.Metal3.two_planes.s2x.total: median |rel error| 0.2045 against 0.1 (MISSED; worst item Metal3.two_planes.s2x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal4.one_plane.s1x.total: cap.error.single_wire.Metal4.one_plane.s1x.total: median |rel error| 0.7753 against 0.1 (MISSED; worst item Metal4.one_plane.s1x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal4.one_plane.s2x.total: cap.error.single_wire.Metal4.one_plane.s2x.total: median |rel error| 0.5993 against 0.1 (MISSED; worst item Metal4.one_plane.s2x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal4.one_plane.s4x.total: cap.error.single_wire.Metal4.one_plane.s4x.total: median |rel error| 0.3889 against 0.1 (MISSED; worst item Metal4.one_plane.s4x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal4.two_planes.s1x.total: cap.error.single_wire.Metal4.two_planes.s1x.total: median |rel error| 0.5745 against 0.1 (MISSED; worst item Metal4.two_planes.s1x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal4.two_planes.s2x.total: cap.error.single_wire.Metal4.two_planes.s2x.total: median |rel error| 0.3002 against 0.1 (MISSED; worst item Metal4.two_planes.s2x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal5.one_plane.s1x.total: cap.error.single_wire.Metal5.one_plane.s1x.total: median |rel error| 0.7709 against 0.1 (MISSED; worst item Metal5.one_plane.s1x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal5.one_plane.s2x.total: cap.error.single_wire.Metal5.one_plane.s2x.total: median |rel error| 0.6071 against 0.1 (MISSED; worst item Metal5.one_plane.s2x.total) [made by: ribboncap run]
  unmet figure  cap.error.single_wire.Metal5.one_plane.s4x.total: cap.error.single_wire.Metal5.one_plane.s4x.total: median |rel error| 0.4069 against 0.1 (MISSED; worst item Metal5.one_plane.s4x.total) [made by: ribboncap run]
  unmet figure  cap.error.three_conductor.Metal1.one_plane.s2x.c12: cap.error.three_conductor.Metal1.one_plane.s2x.c12: median |rel error| 0.1033 against 0.1 (MISSED; worst item Metal1.one_plane.s2x.c12) [made by: ribboncap run]
  unmet figure  cap.error.three_conductor.Metal1.substrate.s2x.c12: cap.error.three_conductor.Metal1.substrate.s2x.c12: median |rel error| 0.1033 against 0.1 (MISSED; worst item Metal1.substrate.s2x.c12) [made by: ribboncap run]
  unmet figure  cap.error.three_conductor.Metal1.two_planes.s2x.c12: cap.error.three_conductor.Metal1.two_planes.s2x.c12: median |rel error| 0.1033 against 0.1 (MISSED; worst item Metal1.two_planes.s2x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal1.two_planes.s2x.c12: cap.error.two_wire.Metal1.two_planes.s2x.c12: median |rel error| 0.3077 against 0.1 (MISSED; worst item Metal1.two_planes.s2x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal1.two_planes.s2x.ground: cap.error.two_wire.Metal1.two_planes.s2x.ground: median |rel error| 0.2851 against 0.1 (MISSED; worst item Metal1.two_planes.s2x.ground) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal1.two_planes.s4x.c12: cap.error.two_wire.Metal1.two_planes.s4x.c12: median |rel error| 0.2474 against 0.1 (MISSED; worst item Metal1.two_planes.s4x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal2.one_plane.s2x.c12: cap.error.two_wire.Metal2.one_plane.s2x.c12: median |rel error| 0.4032 against 0.1 (MISSED; worst item Metal2.one_plane.s2x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal2.one_plane.s2x.ground: cap.error.two_wire.Metal2.one_plane.s2x.ground: median |rel error| 0.1447 against 0.1 (MISSED; worst item Metal2.one_plane.s2x.ground) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal2.one_plane.s4x.c12: cap.error.two_wire.Metal2.one_plane.s4x.c12: median |rel error| 0.3832 against 0.1 (MISSED; worst item Metal2.one_plane.s4x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal2.one_plane.s4x.ground: cap.error.two_wire.Metal2.one_plane.s4x.ground: median |rel error| 0.161 against 0.1 (MISSED; worst item Metal2.one_plane.s4x.ground) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal2.two_planes.s2x.c12: cap.error.two_wire.Metal2.two_planes.s2x.c12: median |rel error| 0.4032 against 0.1 (MISSED; worst item Metal2.two_planes.s2x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal2.two_planes.s2x.ground: cap.error.two_wire.Metal2.two_planes.s2x.ground: median |rel error| 0.2352 against 0.1 (MISSED; worst item Metal2.two_planes.s2x.ground) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal2.two_planes.s4x.c12: cap.error.two_wire.Metal2.two_planes.s4x.c12: median |rel error| 0.3832 against 0.1 (MISSED; worst item Metal2.two_planes.s4x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal3.one_plane.s2x.c12: cap.error.two_wire.Metal3.one_plane.s2x.c12: median |rel error| 0.3581 against 0.1 (MISSED; worst item Metal3.one_plane.s2x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal3.one_plane.s2x.ground: cap.error.two_wire.Metal3.one_plane.s2x.ground: median |rel error| 0.1031 against 0.1 (MISSED; worst item Metal3.one_plane.s2x.ground) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal3.one_plane.s4x.c12: cap.error.two_wire.Metal3.one_plane.s4x.c12: median |rel error| 0.3237 against 0.1 (MISSED; worst item Metal3.one_plane.s4x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal3.one_plane.s4x.ground: cap.error.two_wire.Metal3.one_plane.s4x.ground: median |rel error| 0.1896 against 0.1 (MISSED; worst item Metal3.one_plane.s4x.ground) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal3.two_planes.s2x.c12: cap.error.two_wire.Metal3.two_planes.s2x.c12: median |rel error| 0.3581 against 0.1 (MISSED; worst item Metal3.two_planes.s2x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal3.two_planes.s2x.ground: cap.error.two_wire.Metal3.two_planes.s2x.ground: median |rel error| 0.1834 against 0.1 (MISSED; worst item Metal3.two_planes.s2x.ground) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal3.two_planes.s4x.c12: cap.error.two_wire.Metal3.two_planes.s4x.c12: median |rel error| 0.3237 against 0.1 (MISSED; worst item Metal3.two_planes.s4x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal3.two_planes.s4x.ground: cap.error.two_wire.Metal3.two_planes.s4x.ground: median |rel error| 0.1223 against 0.1 (MISSED; worst item Metal3.two_planes.s4x.ground) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal4.one_plane.s2x.c12: cap.error.two_wire.Metal4.one_plane.s2x.c12: median |rel error| 0.4603 against 0.1 (MISSED; worst item Metal4.one_plane.s2x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal4.one_plane.s2x.ground: cap.error.two_wire.Metal4.one_plane.s2x.ground: median |rel error| 0.1031 against 0.1 (MISSED; worst item Metal4.one_plane.s2x.ground) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal4.one_plane.s4x.c12: cap.error.two_wire.Metal4.one_plane.s4x.c12: median |rel error| 0.4597 against 0.1 (MISSED; worst item Metal4.one_plane.s4x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal4.one_plane.s4x.ground: cap.error.two_wire.Metal4.one_plane.s4x.ground: median |rel error| 0.1896 against 0.1 (MISSED; worst item Metal4.one_plane.s4x.ground) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal4.two_planes.s2x.c12: cap.error.two_wire.Metal4.two_planes.s2x.c12: median |rel error| 0.4603 against 0.1 (MISSED; worst item Metal4.two_planes.s2x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal4.two_planes.s2x.ground: cap.error.two_wire.Metal4.two_planes.s2x.ground: median |rel error| 0.1661 against 0.1 (MISSED; worst item Metal4.two_planes.s2x.ground) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal4.two_planes.s4x.c12: cap.error.two_wire.Metal4.two_planes.s4x.c12: median |rel error| 0.4597 against 0.1 (MISSED; worst item Metal4.two_planes.s4x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal4.two_planes.s4x.ground: cap.error.two_wire.Metal4.two_planes.s4x.ground: median |rel error| 0.1369 against 0.1 (MISSED; worst item Metal4.two_planes.s4x.ground) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal5.one_plane.s2x.c12: cap.error.two_wire.Metal5.one_plane.s2x.c12: median |rel error| 0.4729 against 0.1 (MISSED; worst item Metal5.one_plane.s2x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal5.one_plane.s2x.ground: cap.error.two_wire.Metal5.one_plane.s2x.ground: median |rel error| 0.1034 against 0.1 (MISSED; worst item Metal5.one_plane.s2x.ground) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal5.one_plane.s4x.c12: cap.error.two_wire.Metal5.one_plane.s4x.c12: median |rel error| 0.4844 against 0.1 (MISSED; worst item Metal5.one_plane.s4x.c12) [made by: ribboncap run]
  unmet figure  cap.error.two_wire.Metal5.one_plane.s4x.ground: cap.error.two_wire.Metal5.one_plane.s4x.ground: median |rel error| 0.1893 against 0.1 (MISSED; worst item Metal5.one_plane.s4x.ground) [made by: ribboncap run]
  unmet figure  cap.median.single_wire: cap.median.single_wire (median over 24 judged terms): median |rel error| 0.4723 against 0.1 (MISSED; worst item Metal4.one_plane.s1x.total) [made by: ribboncap run]
  unmet figure  cap.median.two_wire: cap.median.two_wire (median over 32 judged terms): median |rel error| 0.2662 against 0.1 (MISSED; worst item Metal5.one_plane.s4x.c12) [made by: ribboncap run]
  unmet figure  sta.paths_kit_liberty: sta.paths_kit_liberty: worst |error|/max(rel*ref, abs) 1.512 against 1 (MISSED; worst item magic.setup.fall) [made by: python -c 'from ribboncap.timing import sta; sta.spine_sta()']
  unmet figure  xt.unseen_slew: xt.unseen_slew: worst |error|/max(rel*ref, abs) 1.023 against 1 (MISSED; worst item 2x fall opposite_edge slew) [made by: python -c 'from ribboncap.decks import xtmodel; xtmodel.run_gates()']
```
