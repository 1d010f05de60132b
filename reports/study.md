# ribboncap study report

Made by `ribboncap run` (the main job on its embedded default) from commit 5be4d4a5c2b2f79e44b564c41a0152717696ddae (clean), finished 2026-12-21T03:50+00:00. Tool runs of that command: klayout: 135 runs, 0.3 s summed, magic: 135 runs, 74.4 s summed, ngspice: 63254 runs, 56267.2 s summed, sta: 47 runs, 11.3 s summed, yosys: 4 runs, 1.3 s summed; workers busy with tool runs 97 % of 8; wall time 7273 s on 8 cores (a benchmark figure, not a test).

Crosstalk, STA and Liberty stages (the spine): three parallel Metal2 lines (aggressor A, victim V, aggressor B), minimum width, 200 um, over substrate, spacing [1, 2, 4] x minimum; victim into sg13g2_dfrbp_1/D driven by sg13g2_buf_4, aggressors by sg13g2_inv_1.

## Capacitance study (Magic and four methods)

Made by `ribboncap run`: KLayout draws each structure (the committed GDS in tests/cases/ are checked against the redraw), Magic extracts it, the four methods are compared with Magic's per-unit-length values.

- Structures extracted by Magic in this run: 135 of 135 (sample 'all').
- Not extracted in this run: none.
- Methods compared with Magic in this run: area_perimeter, single_wire, three_conductor, two_wire; not run: none.
- Geometry corners compared with Magic in this run: nominal; not run: delay, race (Magic extracts the drawn geometry only; the methods' corner values stand beside the field solution's in the independent check).

Benchmark figure (not a test): 135 Magic runs, 74.7 s summed, 9.6 s wall time on 8 workers.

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

## Independent check: the 2-D field solution

Made by `ribboncap run`. A two-dimensional electrostatic solver of each structure's cross-section (ribboncap.extraction.field2d: finite volumes on a graded tensor grid, scipy.sparse, one sparse LU per cross-section): the three lines, the planes as drawn, the substrate as ground at the top of the ITF's trench slab, the kit ITF's dielectric slabs on every layer (the process specification's thicknesses differ below Metal2: ILD1 0.54 um against the ITF's 0.50 um, ILD0's nitride 50 nm against 40 nm; the solver uses the ITF, as the specification names it as the interconnect stack).

- 2-D means infinite length: the field values are per unit length with no line-end term; the line-end term comes from Magic's 10 um structures only.
- Grid: 0.005 um cells at every conductor corner inside the domain, growing by 1.15, domain +-200 um wide and 200 um high, zero-flux outer walls. Each value is reported from one more refinement (every grid interval bisected) when it moved by at most 1%, else not reported; the largest change in this run: 0.23 % (A-V of Metal1.two_planes.s4x.delay).
- Benchmark figure (not a test): 135 cross-sections, 34780 to 110254 unknowns at the base grid and 139119 to 441955 refined; 127.2 s wall.

- Field solves in this run: 135 of 135 (sample 'all'); geometry corners solved: delay, nominal, race.
- Magic at the delay and race geometry: not run (Magic extracts the drawn layout only; the corner widths are off the 5 nm drawing grid and the metal thickness is the tech's).

### Magic against the field solution (tolerance 25%: the specification's independent-check limit; the specification's reference is what is judged)

Per family and quantity the worst |Magic - field| / field over the spacings (the same nominal solves, 1x, 2x and 4x, in CI's sample and in the main job); 35 of 45 family quantities lie beyond the tolerance or are not reported by Magic. Each stands on the unmet list by name with its measured error (a figure to reach; it does not fail CI). The known misses are named in config [field.magic_misses] (35 named, each with its measured error as its reason); check.field_magic_misses, a gate, fails CI on a miss that is not named and on a named one that now passes; in this run: check.field_magic_misses: family quantities whose miss state differs from config [field.magic_misses] 0 against 0 (met; worst item none). Values in aF/um, per unit length. The field solution is 2-D: infinitely long lines, per unit length with no line-end term (Magic's per-unit-length values cancel the line ends too; the line-end term is Magic's 10 um structures' only).

| figure | family | quantity | 1x Magic / field / error | 2x Magic / field / error | 4x Magic / field / error | verdict |
|---|---|---|---|---|---|---|
| field.magic.Metal1.one_plane.c12 | Metal1 one_plane | Cm A-V (first neighbours) | 221 / 114.2 / +93.6 % | 92.69 / 59.72 / +55.2 % | 42.89 / 26.97 / +59.0 % | worst 93.6 % at s1x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal1.one_plane.c13 | Metal1 one_plane | Cm A-B (second neighbours) | not reported / 5.15 / - | not reported / 2.877 / - | not reported / 1.051 / - | not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 5.15, 2x 2.877, 4x 1.051); named miss, on the unmet list |
| field.magic.Metal1.one_plane.ground | Metal1 one_plane | V to ground | 32.07 / 40.04 / -19.9 % | 46.64 / 55.03 / -15.2 % | 70.33 / 79.07 / -11.1 % | worst 19.9 % at s1x: within |
| field.magic.Metal1.substrate.c12 | Metal1 substrate | Cm A-V (first neighbours) | 221 / 120.7 / +83.1 % | 92.69 / 68.46 / +35.4 % | 42.89 / 38.3 / +12.0 % | worst 83.1 % at s1x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal1.substrate.c13 | Metal1 substrate | Cm A-B (second neighbours) | not reported / 11.77 / - | not reported / 8.905 / - | not reported / 6.037 / - | not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 11.77, 2x 8.905, 4x 6.037); named miss, on the unmet list |
| field.magic.Metal1.substrate.ground | Metal1 substrate | V to ground | 11.92 / 22.1 / -46.1 % | 18.05 / 28.62 / -36.9 % | 29.14 / 39.16 / -25.6 % | worst 46.1 % at s1x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal1.two_planes.c12 | Metal1 two_planes | Cm A-V (first neighbours) | 221 / 110.8 / +99.5 % | 92.69 / 55.28 / +67.7 % | 42.89 / 21.8 / +96.8 % | worst 99.5 % at s1x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal1.two_planes.c13 | Metal1 two_planes | Cm A-B (second neighbours) | not reported / 2.856 / - | not reported / 1.152 / - | not reported / 0.2222 / - | not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 2.856, 2x 1.152, 4x 0.2222); named miss, on the unmet list |
| field.magic.Metal1.two_planes.ground | Metal1 two_planes | V to ground | 50.08 / 49.74 / +0.7 % | 73.57 / 69.54 / +5.8 % | 107.1 / 100 / +7.0 % | worst 7.0 % at s4x: within |
| field.magic.Metal2.one_plane.c12 | Metal2 one_plane | Cm A-V (first neighbours) | 227.7 / 115.8 / +96.7 % | 105.1 / 61.9 / +69.7 % | 50.59 / 30.6 / +65.4 % | worst 96.7 % at s1x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal2.one_plane.c13 | Metal2 one_plane | Cm A-B (second neighbours) | not reported / 7.673 / - | not reported / 5.852 / - | not reported / 4.179 / - | not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 7.673, 2x 5.852, 4x 4.179); named miss, on the unmet list |
| field.magic.Metal2.one_plane.ground | Metal2 one_plane | V to ground | 30.8 / 38.97 / -21.0 % | 45.87 / 52.37 / -12.4 % | 66.81 / 72.36 / -7.7 % | worst 21.0 % at s1x: within |
| field.magic.Metal2.substrate.c12 | Metal2 substrate | Cm A-V (first neighbours) | 227.7 / 123.1 / +85.0 % | 105.1 / 71.16 / +47.7 % | 50.59 / 41.59 / +21.6 % | worst 85.0 % at s1x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal2.substrate.c13 | Metal2 substrate | Cm A-B (second neighbours) | not reported / 13.79 / - | not reported / 10.84 / - | not reported / 7.666 / - | not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 13.79, 2x 10.84, 4x 7.666); named miss, on the unmet list |
| field.magic.Metal2.substrate.ground | Metal2 substrate | V to ground | 7.012 / 18.17 / -61.4 % | 10.35 / 22.89 / -54.8 % | 16.77 / 30.31 / -44.7 % | worst 61.4 % at s1x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal2.two_planes.c12 | Metal2 two_planes | Cm A-V (first neighbours) | 227.7 / 109.3 / +108.4 % | 105.1 / 53.21 / +97.5 % | 50.59 / 19.73 / +156.4 % | worst 156.4 % at s4x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal2.two_planes.c13 | Metal2 two_planes | Cm A-B (second neighbours) | not reported / 2.017 / - | not reported / 0.7306 / - | not reported / 0.1189 / - | not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 2.017, 2x 0.7306, 4x 0.1189); named miss, on the unmet list |
| field.magic.Metal2.two_planes.ground | Metal2 two_planes | V to ground | 57.18 / 57.44 / -0.5 % | 83.47 / 79.9 / +4.5 % | 120 / 113 / +6.3 % | worst 6.3 % at s4x: within |
| field.magic.Metal3.one_plane.c12 | Metal3 one_plane | Cm A-V (first neighbours) | 221.6 / 116.4 / +90.4 % | 99.16 / 62.63 / +58.3 % | 47.1 / 31.31 / +50.4 % | worst 90.4 % at s1x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal3.one_plane.c13 | Metal3 one_plane | Cm A-B (second neighbours) | not reported / 7.93 / - | not reported / 6.014 / - | not reported / 4.278 / - | not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 7.93, 2x 6.014, 4x 4.278); named miss, on the unmet list |
| field.magic.Metal3.one_plane.ground | Metal3 one_plane | V to ground | 30.8 / 36.94 / -16.6 % | 45.87 / 49.56 / -7.5 % | 66.81 / 68.7 / -2.8 % | worst 16.6 % at s1x: within |
| field.magic.Metal3.substrate.c12 | Metal3 substrate | Cm A-V (first neighbours) | 221.6 / 124.2 / +78.5 % | 99.16 / 72.59 / +36.6 % | 47.1 / 43.59 / +8.1 % | worst 78.5 % at s1x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal3.substrate.c13 | Metal3 substrate | Cm A-B (second neighbours) | not reported / 15.6 / - | not reported / 12.64 / - | not reported / 9.356 / - | not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 15.6, 2x 12.64, 4x 9.356); named miss, on the unmet list |
| field.magic.Metal3.substrate.ground | Metal3 substrate | V to ground | 4.408 / 15.43 / -71.4 % | 6.407 / 19.12 / -66.5 % | 10.34 / 24.68 / -58.1 % | worst 71.4 % at s1x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal3.two_planes.c12 | Metal3 two_planes | Cm A-V (first neighbours) | 221.6 / 109.8 / +101.8 % | 99.16 / 53.87 / +84.1 % | 47.1 / 20.34 / +131.6 % | worst 131.6 % at s4x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal3.two_planes.c13 | Metal3 two_planes | Cm A-B (second neighbours) | not reported / 2.19 / - | not reported / 0.8166 / - | not reported / 0.1389 / - | not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 2.19, 2x 0.8166, 4x 0.1389); named miss, on the unmet list |
| field.magic.Metal3.two_planes.ground | Metal3 two_planes | V to ground | 58.27 / 55.53 / +4.9 % | 85.5 / 77.23 / +10.7 % | 123.4 / 109.6 / +12.6 % | worst 12.6 % at s4x: within |
| field.magic.Metal4.one_plane.c12 | Metal4 one_plane | Cm A-V (first neighbours) | 235.8 / 116.4 / +102.6 % | 117.9 / 62.63 / +88.3 % | 58.96 / 31.32 / +88.2 % | worst 102.6 % at s1x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal4.one_plane.c13 | Metal4 one_plane | Cm A-B (second neighbours) | not reported / 7.938 / - | not reported / 6.024 / - | not reported / 4.289 / - | not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 7.938, 2x 6.024, 4x 4.289); named miss, on the unmet list |
| field.magic.Metal4.one_plane.ground | Metal4 one_plane | V to ground | 30.8 / 36.93 / -16.6 % | 45.87 / 49.54 / -7.4 % | 66.81 / 68.67 / -2.7 % | worst 16.6 % at s1x: within |
| field.magic.Metal4.substrate.c12 | Metal4 substrate | Cm A-V (first neighbours) | 235.8 / 124.8 / +89.0 % | 117.9 / 73.4 / +60.7 % | 58.96 / 44.69 / +31.9 % | worst 89.0 % at s1x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal4.substrate.c13 | Metal4 substrate | Cm A-B (second neighbours) | not reported / 16.76 / - | not reported / 13.82 / - | not reported / 10.55 / - | not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 16.76, 2x 13.82, 4x 10.55); named miss, on the unmet list |
| field.magic.Metal4.substrate.ground | Metal4 substrate | V to ground | 3.181 / 13.89 / -77.1 % | 4.568 / 17.05 / -73.2 % | 7.315 / 21.67 / -66.2 % | worst 77.1 % at s1x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal4.two_planes.c12 | Metal4 two_planes | Cm A-V (first neighbours) | 235.8 / 109.8 / +114.7 % | 117.9 / 53.87 / +118.9 % | 58.96 / 20.34 / +189.9 % | worst 189.9 % at s4x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal4.two_planes.c13 | Metal4 two_planes | Cm A-B (second neighbours) | not reported / 2.19 / - | not reported / 0.8166 / - | not reported / 0.1389 / - | not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 2.19, 2x 0.8166, 4x 0.1389); named miss, on the unmet list |
| field.magic.Metal4.two_planes.ground | Metal4 two_planes | V to ground | 58.95 / 55.53 / +6.1 % | 86.77 / 77.23 / +12.3 % | 125.4 / 109.6 / +14.5 % | worst 14.5 % at s4x: within |
| field.magic.Metal5.one_plane.c12 | Metal5 one_plane | Cm A-V (first neighbours) | 231 / 116.4 / +98.5 % | 120.7 / 62.64 / +92.8 % | 61.78 / 31.33 / +97.2 % | worst 98.5 % at s1x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal5.one_plane.c13 | Metal5 one_plane | Cm A-B (second neighbours) | not reported / 7.948 / - | not reported / 6.035 / - | not reported / 4.303 / - | not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 7.948, 2x 6.035, 4x 4.303); named miss, on the unmet list |
| field.magic.Metal5.one_plane.ground | Metal5 one_plane | V to ground | 30.79 / 36.92 / -16.6 % | 45.85 / 49.52 / -7.4 % | 66.79 / 68.64 / -2.7 % | worst 16.6 % at s1x: within |
| field.magic.Metal5.substrate.c12 | Metal5 substrate | Cm A-V (first neighbours) | 231 / 125.2 / +84.4 % | 120.7 / 73.94 / +63.3 % | 61.78 / 45.43 / +36.0 % | worst 84.4 % at s1x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal5.substrate.c13 | Metal5 substrate | Cm A-B (second neighbours) | not reported / 17.59 / - | not reported / 14.68 / - | not reported / 11.43 / - | not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 17.59, 2x 14.68, 4x 11.43); named miss, on the unmet list |
| field.magic.Metal5.substrate.ground | Metal5 substrate | V to ground | 2.477 / 12.84 / -80.7 % | 3.525 / 15.66 / -77.5 % | 5.609 / 19.71 / -71.5 % | worst 80.7 % at s1x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal5.two_planes.c12 | Metal5 two_planes | Cm A-V (first neighbours) | 231 / 112.6 / +105.2 % | 120.7 / 57.26 / +110.9 % | 61.78 / 23.84 / +159.1 % | worst 159.1 % at s4x: beyond the tolerance; named miss, on the unmet list |
| field.magic.Metal5.two_planes.c13 | Metal5 two_planes | Cm A-B (second neighbours) | not reported / 3.474 / - | not reported / 1.623 / - | not reported / 0.4123 / - | not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 3.474, 2x 1.623, 4x 0.4123); named miss, on the unmet list |
| field.magic.Metal5.two_planes.ground | Metal5 two_planes | V to ground | 47.56 / 47.16 / +0.8 % | 70.35 / 65.12 / +8.0 % | 104.2 / 93.29 / +11.6 % | worst 11.6 % at s4x: within |

Magic's error against the field solution per layer pair (over the spacings solved):

| family | quantity | median error | least | greatest |
|---|---|---|---|---|
| Metal1 one_plane | Cm A-V (first neighbours) | +59.0 % | +55.2 % | +93.6 % |
| Metal1 one_plane | V to ground | -15.2 % | -19.9 % | -11.1 % |
| Metal1 substrate | Cm A-V (first neighbours) | +35.4 % | +12.0 % | +83.1 % |
| Metal1 substrate | V to ground | -36.9 % | -46.1 % | -25.6 % |
| Metal1 two_planes | Cm A-V (first neighbours) | +96.8 % | +67.7 % | +99.5 % |
| Metal1 two_planes | V to ground | +5.8 % | +0.7 % | +7.0 % |
| Metal2 one_plane | Cm A-V (first neighbours) | +69.7 % | +65.4 % | +96.7 % |
| Metal2 one_plane | V to ground | -12.4 % | -21.0 % | -7.7 % |
| Metal2 substrate | Cm A-V (first neighbours) | +47.7 % | +21.6 % | +85.0 % |
| Metal2 substrate | V to ground | -54.8 % | -61.4 % | -44.7 % |
| Metal2 two_planes | Cm A-V (first neighbours) | +108.4 % | +97.5 % | +156.4 % |
| Metal2 two_planes | V to ground | +4.5 % | -0.5 % | +6.3 % |
| Metal3 one_plane | Cm A-V (first neighbours) | +58.3 % | +50.4 % | +90.4 % |
| Metal3 one_plane | V to ground | -7.5 % | -16.6 % | -2.8 % |
| Metal3 substrate | Cm A-V (first neighbours) | +36.6 % | +8.1 % | +78.5 % |
| Metal3 substrate | V to ground | -66.5 % | -71.4 % | -58.1 % |
| Metal3 two_planes | Cm A-V (first neighbours) | +101.8 % | +84.1 % | +131.6 % |
| Metal3 two_planes | V to ground | +10.7 % | +4.9 % | +12.6 % |
| Metal4 one_plane | Cm A-V (first neighbours) | +88.3 % | +88.2 % | +102.6 % |
| Metal4 one_plane | V to ground | -7.4 % | -16.6 % | -2.7 % |
| Metal4 substrate | Cm A-V (first neighbours) | +60.7 % | +31.9 % | +89.0 % |
| Metal4 substrate | V to ground | -73.2 % | -77.1 % | -66.2 % |
| Metal4 two_planes | Cm A-V (first neighbours) | +118.9 % | +114.7 % | +189.9 % |
| Metal4 two_planes | V to ground | +12.3 % | +6.1 % | +14.5 % |
| Metal5 one_plane | Cm A-V (first neighbours) | +97.2 % | +92.8 % | +98.5 % |
| Metal5 one_plane | V to ground | -7.4 % | -16.6 % | -2.7 % |
| Metal5 substrate | Cm A-V (first neighbours) | +63.3 % | +36.0 % | +84.4 % |
| Metal5 substrate | V to ground | -77.5 % | -80.7 % | -71.5 % |
| Metal5 two_planes | Cm A-V (first neighbours) | +110.9 % | +105.2 % | +159.1 % |
| Metal5 two_planes | V to ground | +8.0 % | +0.8 % | +11.6 % |

### Every method against the field solution (reported, not judged)

The same terms as against Magic (capacitance study above); median |error| against the field. The field solution is 2-D: infinitely long lines, per unit length with no line-end term (Magic's per-unit-length values cancel the line ends too; the line-end term is Magic's 10 um structures' only).

- area_perimeter: 55.0 % over the 30 terms judged against Magic; 56.7 % over all 90 terms with a field value.
- single_wire: 28.5 % over the 24 terms judged against Magic; 40.9 % over all 45 terms with a field value.
- three_conductor: 57.5 % over the 30 terms judged against Magic; 58.6 % over all 90 terms with a field value.
- two_wire: 9.3 % over the 32 terms judged against Magic; 13.3 % over all 90 terms with a field value.

Per method and family, over the terms judged against Magic (inside the stated range, not a fit point): median |error| against Magic and against the field solution.

| method | family | terms | against Magic | against the field |
|---|---|---|---|---|
| area_perimeter | Metal1 one_plane | 2 | 0.3 % | 35.0 % |
| area_perimeter | Metal1 substrate | 2 | 0.0 % | 36.2 % |
| area_perimeter | Metal1 two_planes | 2 | 0.5 % | 37.3 % |
| area_perimeter | Metal2 one_plane | 2 | 0.6 % | 40.5 % |
| area_perimeter | Metal2 substrate | 2 | 0.0 % | 51.2 % |
| area_perimeter | Metal2 two_planes | 2 | 0.6 % | 51.6 % |
| area_perimeter | Metal3 one_plane | 2 | 0.6 % | 32.3 % |
| area_perimeter | Metal3 substrate | 2 | 0.0 % | 51.5 % |
| area_perimeter | Metal3 two_planes | 2 | 0.6 % | 48.1 % |
| area_perimeter | Metal4 one_plane | 2 | 0.6 % | 47.3 % |
| area_perimeter | Metal4 substrate | 2 | 0.0 % | 66.9 % |
| area_perimeter | Metal4 two_planes | 2 | 0.6 % | 66.3 % |
| area_perimeter | Metal5 one_plane | 2 | 0.6 % | 49.5 % |
| area_perimeter | Metal5 substrate | 2 | 0.0 % | 70.4 % |
| area_perimeter | Metal5 two_planes | 2 | 0.6 % | 60.1 % |
| single_wire | Metal1 two_planes | 3 | 16.8 % | 20.6 % |
| single_wire | Metal2 one_plane | 3 | 54.6 % | 34.1 % |
| single_wire | Metal2 two_planes | 3 | 22.0 % | 22.9 % |
| single_wire | Metal3 one_plane | 3 | 53.8 % | 35.4 % |
| single_wire | Metal3 two_planes | 3 | 20.5 % | 22.1 % |
| single_wire | Metal4 one_plane | 3 | 59.9 % | 35.4 % |
| single_wire | Metal4 two_planes | 3 | 30.0 % | 22.1 % |
| single_wire | Metal5 one_plane | 3 | 60.7 % | 35.4 % |
| three_conductor | Metal1 one_plane | 2 | 7.1 % | 44.9 % |
| three_conductor | Metal1 substrate | 2 | 6.2 % | 43.8 % |
| three_conductor | Metal1 two_planes | 2 | 8.2 % | 42.8 % |
| three_conductor | Metal2 one_plane | 2 | 5.5 % | 47.7 % |
| three_conductor | Metal2 substrate | 2 | 2.6 % | 54.6 % |
| three_conductor | Metal2 two_planes | 2 | 5.4 % | 54.1 % |
| three_conductor | Metal3 one_plane | 2 | 6.4 % | 40.9 % |
| three_conductor | Metal3 substrate | 2 | 3.3 % | 55.8 % |
| three_conductor | Metal3 two_planes | 2 | 6.3 % | 49.5 % |
| three_conductor | Metal4 one_plane | 2 | 3.3 % | 50.9 % |
| three_conductor | Metal4 substrate | 2 | 0.1 % | 67.0 % |
| three_conductor | Metal4 two_planes | 2 | 3.3 % | 62.0 % |
| three_conductor | Metal5 one_plane | 2 | 4.4 % | 51.1 % |
| three_conductor | Metal5 substrate | 2 | 1.1 % | 68.7 % |
| three_conductor | Metal5 two_planes | 2 | 3.9 % | 54.2 % |
| two_wire | Metal1 two_planes | 4 | 26.6 % | 26.0 % |
| two_wire | Metal2 one_plane | 4 | 27.2 % | 1.7 % |
| two_wire | Metal2 two_planes | 4 | 30.9 % | 23.4 % |
| two_wire | Metal3 one_plane | 4 | 25.7 % | 1.9 % |
| two_wire | Metal3 two_planes | 4 | 25.4 % | 24.6 % |
| two_wire | Metal4 one_plane | 4 | 32.5 % | 1.9 % |
| two_wire | Metal4 two_planes | 4 | 31.3 % | 24.6 % |
| two_wire | Metal5 one_plane | 4 | 33.1 % | 1.9 % |

Histograms against the field solution (beside those against Magic):

![area_perimeter against the field](cap_errors_area_perimeter_vs_field.png)
![single_wire against the field](cap_errors_single_wire_vs_field.png)
![three_conductor against the field](cap_errors_three_conductor_vs_field.png)
![two_wire against the field](cap_errors_two_wire_vs_field.png)

### Geometry corners of every layer (ground and Cm A-V of the victim, aF/um)

Delay: maximum width, minimum metal thickness, nominal dielectric; race: minimum width, nominal thickness, maximum dielectric (SG13G2 Process Specification Rev. 1.2, sections 2.13 and 2.17); the pitch is kept. The field solver draws the corner's cross-section; Magic gives none (drawn layout only). area_perimeter's sidewall term and three_conductor's table have no metal-thickness term, so their corner values move with width, spacing and dielectric only; three_conductor gives no value outside its table's spacings. The field solution is 2-D: infinitely long lines, per unit length with no line-end term (Magic's per-unit-length values cancel the line ends too; the line-end term is Magic's 10 um structures' only).

| family | spacing | corner | field ground / Cm A-V (change from nominal) | single_wire ground / Cm A-V (change from nominal) | two_wire ground / Cm A-V (change from nominal) | area_perimeter ground / Cm A-V (change from nominal) | three_conductor ground / Cm A-V (change from nominal) |
|---|---|---|---|---|---|---|---|
| Metal1 one_plane | 1x | delay | 40.25 (+0.5 %) / 107.5 (-5.8 %) | 188.3 (-2.2 %) / no coupling term | 79.58 (+2.0 %) / 113.8 (-5.2 %) | 32.25 (+0.6 %) / 252.1 (+14.0 %) | not given: s = 0.164 um outside the table span [0.18, 0.72] um |
| Metal1 one_plane | 1x | race | 35.24 (-12.0 %) / 85.23 (-25.3 %) | 170.4 (-11.5 %) / no coupling term | 65.87 (-15.6 %) / 90.04 (-25.0 %) | 31.22 (-2.7 %) / 148.1 (-33.0 %) | 36.61 (+14.1 %) / 158.7 (-28.2 %) |
| Metal1 one_plane | 2x | delay | 55.36 (+0.6 %) / 54.64 (-8.5 %) | 188.3 (-2.2 %) / no coupling term | 84.12 (+1.8 %) / 59.36 (-7.5 %) | 47.24 (+0.7 %) / 97.74 (+5.4 %) | 43.69 (-2.5 %) / 107.8 (+5.4 %) |
| Metal1 one_plane | 2x | race | 47.19 (-14.2 %) / 50.65 (-15.2 %) | 170.4 (-11.5 %) / no coupling term | 69.53 (-15.9 %) / 54.22 (-15.5 %) | 45.33 (-3.3 %) / 76.83 (-17.1 %) | 49.36 (+10.1 %) / 84.34 (-17.5 %) |
| Metal1 one_plane | 4x | delay | 79.05 (-0.0 %) / 24.13 (-10.5 %) | 188.3 (-2.2 %) / no coupling term | 90.1 (+1.6 %) / 29.39 (-8.9 %) | 71.04 (+1.0 %) / 43.94 (+2.4 %) | 69.19 (-1.6 %) / 44.24 (+3.1 %) |
| Metal1 one_plane | 4x | race | 66.5 (-15.9 %) / 25.28 (-6.3 %) | 170.4 (-11.5 %) / no coupling term | 74.68 (-15.8 %) / 29.38 (-9.0 %) | 67.34 (-4.2 %) / 39.15 (-8.7 %) | not given: s = 0.784 um outside the table span [0.18, 0.72] um |
| Metal1 substrate | 1x | delay | 22.32 (+1.0 %) / 114 (-5.5 %) | 82.14 (-2.2 %) / no coupling term | 33.87 (+1.6 %) / 120.9 (-5.0 %) | 11.93 (+0.0 %) / 252.1 (+14.0 %) | not given: s = 0.164 um outside the table span [0.18, 0.72] um |
| Metal1 substrate | 1x | race | 20.79 (-5.9 %) / 90.62 (-24.9 %) | 75.37 (-10.3 %) / no coupling term | 28.93 (-13.2 %) / 96.79 (-24.0 %) | 11.89 (-0.3 %) / 148.1 (-33.0 %) | 13.96 (+17.1 %) / 158.7 (-28.2 %) |
| Metal1 substrate | 2x | delay | 28.88 (+0.9 %) / 63.36 (-7.5 %) | 82.14 (-2.2 %) / no coupling term | 35.44 (+1.5 %) / 68.24 (-6.4 %) | 18.08 (+0.2 %) / 97.74 (+5.4 %) | 17.15 (-2.9 %) / 107.8 (+5.4 %) |
| Metal1 substrate | 2x | race | 26.27 (-8.2 %) / 57.84 (-15.5 %) | 75.37 (-10.3 %) / no coupling term | 30.23 (-13.5 %) / 61.97 (-15.0 %) | 17.91 (-0.8 %) / 76.83 (-17.1 %) | 19.7 (+11.6 %) / 84.34 (-17.5 %) |
| Metal1 substrate | 4x | delay | 39.31 (+0.4 %) / 35.34 (-7.7 %) | 82.14 (-2.2 %) / no coupling term | 37.9 (+1.2 %) / 37.35 (-6.7 %) | 29.25 (+0.4 %) / 43.94 (+2.4 %) | 28.63 (-1.8 %) / 44.24 (+3.1 %) |
| Metal1 substrate | 4x | race | 34.93 (-10.8 %) / 34.8 (-9.1 %) | 75.37 (-10.3 %) / no coupling term | 32.33 (-13.7 %) / 36.57 (-8.6 %) | 28.67 (-1.6 %) / 39.15 (-8.7 %) | not given: s = 0.784 um outside the table span [0.18, 0.72] um |
| Metal1 two_planes | 1x | delay | 49.98 (+0.5 %) / 104.1 (-6.0 %) | 210.9 (-2.1 %) / no coupling term | 90.62 (+2.2 %) / 113.8 (-5.2 %) | 49.86 (-0.4 %) / 252.1 (+14.0 %) | not given: s = 0.164 um outside the table span [0.18, 0.72] um |
| Metal1 two_planes | 1x | race | 42.74 (-14.1 %) / 82.54 (-25.5 %) | 188.9 (-12.3 %) / no coupling term | 73.34 (-17.3 %) / 90.04 (-25.0 %) | 50.61 (+1.1 %) / 148.1 (-33.0 %) | 56.83 (+13.5 %) / 158.7 (-28.2 %) |
| Metal1 two_planes | 2x | delay | 69.95 (+0.6 %) / 50.2 (-9.2 %) | 210.9 (-2.1 %) / no coupling term | 96.48 (+2.0 %) / 59.36 (-7.5 %) | 74.55 (+0.3 %) / 97.74 (+5.4 %) | 67.38 (-2.4 %) / 107.8 (+5.4 %) |
| Metal1 two_planes | 2x | race | 58.35 (-16.1 %) / 47.04 (-14.9 %) | 188.9 (-12.3 %) / no coupling term | 78.02 (-17.5 %) / 54.22 (-15.5 %) | 72.9 (-1.9 %) / 76.83 (-17.1 %) | 75.82 (+9.8 %) / 84.34 (-17.5 %) |
| Metal1 two_planes | 4x | delay | 99.81 (-0.2 %) / 19.04 (-12.7 %) | 210.9 (-2.1 %) / no coupling term | 103.5 (+1.9 %) / 29.39 (-8.9 %) | 108.1 (+1.0 %) / 43.94 (+2.4 %) | 105.4 (-1.6 %) / 44.24 (+3.1 %) |
| Metal1 two_planes | 4x | race | 82.88 (-17.1 %) / 20.84 (-4.4 %) | 188.9 (-12.3 %) / no coupling term | 84.08 (-17.2 %) / 29.38 (-9.0 %) | 102.4 (-4.3 %) / 39.15 (-8.7 %) | not given: s = 0.784 um outside the table span [0.18, 0.72] um |
| Metal2 one_plane | 1x | delay | 39.32 (+0.9 %) / 115.7 (-0.0 %) | 115.4 (-0.7 %) / no coupling term | 50.82 (+3.2 %) / 119.3 (+0.4 %) | 30.24 (-1.8 %) / 262.7 (+15.4 %) | not given: s = 0.186 um outside the table span [0.21, 0.84] um |
| Metal2 one_plane | 1x | race | 33.35 (-14.4 %) / 93.36 (-19.4 %) | 101.5 (-12.6 %) / no coupling term | 40.74 (-17.3 %) / 96.38 (-18.8 %) | 31.95 (+3.7 %) / 173.6 (-23.7 %) | 34 (+10.4 %) / 178 (-21.8 %) |
| Metal2 one_plane | 2x | delay | 52.97 (+1.2 %) / 59.37 (-4.1 %) | 115.4 (-0.7 %) / no coupling term | 54.15 (+3.1 %) / 60.49 (-3.5 %) | 46.31 (-0.3 %) / 112 (+6.6 %) | 41.43 (-3.2 %) / 116.8 (+6.5 %) |
| Metal2 one_plane | 2x | race | 44.01 (-16.0 %) / 55.41 (-10.5 %) | 101.5 (-12.6 %) / no coupling term | 43.32 (-17.5 %) / 56.44 (-10.0 %) | 46.56 (+0.2 %) / 91.89 (-12.6 %) | 46.01 (+7.5 %) / 95.73 (-12.7 %) |
| Metal2 one_plane | 4x | delay | 73.1 (+1.0 %) / 28.75 (-6.0 %) | 115.4 (-0.7 %) / no coupling term | 57.77 (+3.1 %) / 29.41 (-5.8 %) | 67.42 (+0.9 %) / 52.14 (+3.1 %) | 65.44 (-2.1 %) / 52.33 (+3.4 %) |
| Metal2 one_plane | 4x | race | 60.44 (-16.5 %) / 29.48 (-3.7 %) | 101.5 (-12.6 %) / no coupling term | 46.5 (-17.0 %) / 29.95 (-4.0 %) | 65.29 (-2.3 %) / 47.32 (-6.5 %) | not given: s = 0.896 um outside the table span [0.21, 0.84] um |
| Metal2 substrate | 1x | delay | 18.26 (+0.4 %) / 123.1 (+0.0 %) | 73.11 (-1.2 %) / no coupling term | 30.14 (+1.8 %) / 130.7 (+0.0 %) | 7.064 (+0.7 %) / 262.7 (+15.4 %) | not given: s = 0.186 um outside the table span [0.21, 0.84] um |
| Metal2 substrate | 1x | race | 16.92 (-6.9 %) / 99.4 (-19.3 %) | 67.11 (-9.3 %) / no coupling term | 26.55 (-10.3 %) / 107.1 (-18.1 %) | 6.89 (-1.7 %) / 173.6 (-23.7 %) | 7.88 (+12.4 %) / 178 (-21.8 %) |
| Metal2 substrate | 2x | delay | 23.02 (+0.6 %) / 68.74 (-3.4 %) | 73.11 (-1.2 %) / no coupling term | 31.16 (+1.7 %) / 75.51 (-2.6 %) | 10.41 (+0.6 %) / 112 (+6.6 %) | 9.893 (-3.6 %) / 116.8 (+6.5 %) |
| Metal2 substrate | 2x | race | 20.9 (-8.7 %) / 63.17 (-11.2 %) | 67.11 (-9.3 %) / no coupling term | 27.34 (-10.7 %) / 69.59 (-10.2 %) | 10.21 (-1.3 %) / 91.89 (-12.6 %) | 11.13 (+8.4 %) / 95.73 (-12.7 %) |
| Metal2 substrate | 4x | delay | 30.43 (+0.4 %) / 39.85 (-4.2 %) | 73.11 (-1.2 %) / no coupling term | 32.88 (+1.5 %) / 43.83 (-3.1 %) | 16.85 (+0.5 %) / 52.14 (+3.1 %) | 16.4 (-2.2 %) / 52.33 (+3.4 %) |
| Metal2 substrate | 4x | race | 26.97 (-11.0 %) / 39.17 (-5.8 %) | 67.11 (-9.3 %) / no coupling term | 28.74 (-11.2 %) / 43.22 (-4.4 %) | 16.57 (-1.2 %) / 47.32 (-6.5 %) | not given: s = 0.896 um outside the table span [0.21, 0.84] um |
| Metal2 two_planes | 1x | delay | 57.8 (+0.6 %) / 109.2 (-0.0 %) | 227.4 (-0.7 %) / no coupling term | 99.75 (+3.1 %) / 119.3 (+0.4 %) | 56.6 (-1.0 %) / 262.7 (+15.4 %) | not given: s = 0.186 um outside the table span [0.21, 0.84] um |
| Metal2 two_planes | 1x | race | 46.93 (-18.3 %) / 88.41 (-19.1 %) | 200.4 (-12.5 %) / no coupling term | 80.23 (-17.0 %) / 96.38 (-18.8 %) | 58.22 (+1.8 %) / 173.6 (-23.7 %) | 62.76 (+9.8 %) / 178 (-21.8 %) |
| Metal2 two_planes | 2x | delay | 80.66 (+1.0 %) / 50.68 (-4.8 %) | 227.4 (-0.7 %) / no coupling term | 106.3 (+3.1 %) / 60.49 (-3.5 %) | 84.66 (+0.2 %) / 112 (+6.6 %) | 75.73 (-3.1 %) / 116.8 (+6.5 %) |
| Metal2 two_planes | 2x | race | 64.19 (-19.7 %) / 48.69 (-8.5 %) | 200.4 (-12.5 %) / no coupling term | 85.28 (-17.3 %) / 56.44 (-10.0 %) | 83.71 (-0.9 %) / 91.89 (-12.6 %) | 83.71 (+7.1 %) / 95.73 (-12.7 %) |
| Metal2 two_planes | 4x | delay | 113.6 (+0.6 %) / 18 (-8.8 %) | 227.4 (-0.7 %) / no coupling term | 113.5 (+3.0 %) / 29.41 (-5.8 %) | 121.5 (+1.2 %) / 52.14 (+3.1 %) | 117.6 (-2.0 %) / 52.33 (+3.4 %) |
| Metal2 two_planes | 4x | race | 90.91 (-19.5 %) / 20.66 (+4.7 %) | 200.4 (-12.5 %) / no coupling term | 91.61 (-16.9 %) / 29.95 (-4.0 %) | 116.4 (-3.0 %) / 47.32 (-6.5 %) | not given: s = 0.896 um outside the table span [0.21, 0.84] um |
| Metal3 one_plane | 1x | delay | 37.25 (+0.8 %) / 116.3 (-0.0 %) | 112 (-0.7 %) / no coupling term | 48.94 (+3.1 %) / 120.2 (+0.4 %) | 30.24 (-1.8 %) / 258.1 (+16.4 %) | not given: s = 0.186 um outside the table span [0.21, 0.84] um |
| Metal3 one_plane | 1x | race | 31.79 (-13.9 %) / 93.88 (-19.3 %) | 98.9 (-12.4 %) / no coupling term | 39.49 (-16.8 %) / 97.25 (-18.7 %) | 31.95 (+3.7 %) / 166.7 (-24.8 %) | 34 (+10.4 %) / 172.6 (-22.1 %) |
| Metal3 one_plane | 2x | delay | 50.1 (+1.1 %) / 60.11 (-4.0 %) | 112 (-0.7 %) / no coupling term | 52.11 (+3.0 %) / 61.46 (-3.4 %) | 46.31 (-0.3 %) / 105.8 (+6.7 %) | 41.43 (-3.2 %) / 112.3 (+6.7 %) |
| Metal3 one_plane | 2x | race | 41.83 (-15.6 %) / 56.05 (-10.5 %) | 98.9 (-12.4 %) / no coupling term | 41.96 (-17.1 %) / 57.3 (-10.0 %) | 46.55 (+0.2 %) / 86.42 (-12.8 %) | 46 (+7.5 %) / 91.59 (-13.0 %) |
| Metal3 one_plane | 4x | delay | 69.36 (+1.0 %) / 29.48 (-5.9 %) | 112 (-0.7 %) / no coupling term | 55.72 (+2.9 %) / 30.09 (-5.5 %) | 67.41 (+0.9 %) / 48.56 (+3.1 %) | 65.44 (-2.1 %) / 48.81 (+3.6 %) |
| Metal3 one_plane | 4x | race | 57.48 (-16.3 %) / 30.16 (-3.7 %) | 98.9 (-12.4 %) / no coupling term | 45.11 (-16.7 %) / 30.6 (-3.9 %) | 65.28 (-2.3 %) / 44.02 (-6.5 %) | not given: s = 0.896 um outside the table span [0.21, 0.84] um |
| Metal3 substrate | 1x | delay | 15.5 (+0.5 %) / 124.2 (+0.0 %) | 65.33 (-1.2 %) / no coupling term | 27.21 (+1.6 %) / 132 (-0.1 %) | 4.467 (+1.3 %) / 258.1 (+16.4 %) | not given: s = 0.186 um outside the table span [0.21, 0.84] um |
| Metal3 substrate | 1x | race | 14.56 (-5.6 %) / 100.3 (-19.2 %) | 60.35 (-8.7 %) / no coupling term | 24.38 (-9.0 %) / 108.3 (-18.0 %) | 4.271 (-3.1 %) / 166.7 (-24.8 %) | 4.935 (+12.0 %) / 172.6 (-22.1 %) |
| Metal3 substrate | 2x | delay | 19.23 (+0.6 %) / 70.18 (-3.3 %) | 65.33 (-1.2 %) / no coupling term | 27.86 (+1.5 %) / 78.08 (-2.6 %) | 6.467 (+0.9 %) / 105.8 (+6.7 %) | 6.158 (-3.5 %) / 112.3 (+6.7 %) |
| Metal3 substrate | 2x | race | 17.74 (-7.2 %) / 64.38 (-11.3 %) | 60.35 (-8.7 %) / no coupling term | 24.89 (-9.3 %) / 71.73 (-10.5 %) | 6.265 (-2.2 %) / 86.42 (-12.8 %) | 6.911 (+8.3 %) / 91.59 (-13.0 %) |
| Metal3 substrate | 4x | delay | 24.77 (+0.4 %) / 41.85 (-4.0 %) | 65.33 (-1.2 %) / no coupling term | 29.04 (+1.4 %) / 47.6 (-2.8 %) | 10.4 (+0.6 %) / 48.56 (+3.1 %) | 10.11 (-2.2 %) / 48.81 (+3.6 %) |
| Metal3 substrate | 4x | race | 22.38 (-9.3 %) / 40.83 (-6.3 %) | 60.35 (-8.7 %) / no coupling term | 25.83 (-9.8 %) / 46.41 (-5.2 %) | 10.18 (-1.5 %) / 44.02 (-6.5 %) | not given: s = 0.896 um outside the table span [0.21, 0.84] um |
| Metal3 two_planes | 1x | delay | 55.86 (+0.6 %) / 109.8 (-0.0 %) | 224.1 (-0.7 %) / no coupling term | 97.87 (+3.1 %) / 120.2 (+0.4 %) | 57.56 (-1.2 %) / 258.1 (+16.4 %) | not given: s = 0.186 um outside the table span [0.21, 0.84] um |
| Metal3 two_planes | 1x | race | 45.51 (-18.0 %) / 88.87 (-19.1 %) | 197.8 (-12.4 %) / no coupling term | 78.99 (-16.8 %) / 97.25 (-18.7 %) | 59.62 (+2.3 %) / 166.7 (-24.8 %) | 64.05 (+9.9 %) / 172.6 (-22.1 %) |
| Metal3 two_planes | 2x | delay | 77.94 (+0.9 %) / 51.35 (-4.7 %) | 224.1 (-0.7 %) / no coupling term | 104.2 (+3.0 %) / 61.46 (-3.4 %) | 86.62 (+0.1 %) / 105.8 (+6.7 %) | 77.49 (-3.1 %) / 112.3 (+6.7 %) |
| Metal3 two_planes | 2x | race | 62.18 (-19.5 %) / 49.25 (-8.6 %) | 197.8 (-12.4 %) / no coupling term | 83.92 (-17.1 %) / 57.3 (-10.0 %) | 86.02 (-0.6 %) / 86.42 (-12.8 %) | 85.75 (+7.2 %) / 91.59 (-13.0 %) |
| Metal3 two_planes | 4x | delay | 110.2 (+0.6 %) / 18.6 (-8.5 %) | 224.1 (-0.7 %) / no coupling term | 111.4 (+2.9 %) / 30.09 (-5.5 %) | 124.8 (+1.1 %) / 48.56 (+3.1 %) | 120.9 (-2.0 %) / 48.81 (+3.6 %) |
| Metal3 two_planes | 4x | race | 88.25 (-19.5 %) / 21.23 (+4.4 %) | 197.8 (-12.4 %) / no coupling term | 90.21 (-16.7 %) / 30.6 (-3.9 %) | 119.9 (-2.8 %) / 44.02 (-6.5 %) | not given: s = 0.896 um outside the table span [0.21, 0.84] um |
| Metal4 one_plane | 1x | delay | 37.24 (+0.8 %) / 116.4 (-0.0 %) | 112 (-0.7 %) / no coupling term | 48.94 (+3.1 %) / 120.2 (+0.4 %) | 30.24 (-1.8 %) / 266.3 (+12.9 %) | not given: s = 0.186 um outside the table span [0.21, 0.84] um |
| Metal4 one_plane | 1x | race | 31.78 (-13.9 %) / 93.88 (-19.3 %) | 98.9 (-12.4 %) / no coupling term | 39.49 (-16.8 %) / 97.25 (-18.7 %) | 31.95 (+3.7 %) / 186.2 (-21.1 %) | 34 (+10.4 %) / 186.2 (-21.1 %) |
| Metal4 one_plane | 2x | delay | 50.09 (+1.1 %) / 60.12 (-4.0 %) | 112 (-0.7 %) / no coupling term | 52.11 (+3.0 %) / 61.46 (-3.4 %) | 46.31 (-0.3 %) / 125.1 (+6.1 %) | 41.43 (-3.2 %) / 125.1 (+6.1 %) |
| Metal4 one_plane | 2x | race | 41.81 (-15.6 %) / 56.05 (-10.5 %) | 98.9 (-12.4 %) / no coupling term | 41.96 (-17.1 %) / 57.3 (-10.0 %) | 46.55 (+0.2 %) / 104 (-11.8 %) | 46 (+7.5 %) / 104 (-11.8 %) |
| Metal4 one_plane | 4x | delay | 69.33 (+1.0 %) / 29.49 (-5.9 %) | 112 (-0.7 %) / no coupling term | 55.72 (+2.9 %) / 30.09 (-5.5 %) | 67.41 (+0.9 %) / 60.69 (+2.9 %) | 65.44 (-2.1 %) / 60.69 (+2.9 %) |
| Metal4 one_plane | 4x | race | 57.46 (-16.3 %) / 30.17 (-3.7 %) | 98.9 (-12.4 %) / no coupling term | 45.11 (-16.7 %) / 30.6 (-3.9 %) | 65.28 (-2.3 %) / 55.27 (-6.3 %) | not given: s = 0.896 um outside the table span [0.21, 0.84] um |
| Metal4 substrate | 1x | delay | 13.96 (+0.5 %) / 124.8 (+0.0 %) | 60.65 (-1.1 %) / no coupling term | 25.57 (+1.5 %) / 132.5 (-0.1 %) | 3.236 (+1.8 %) / 266.3 (+12.9 %) | not given: s = 0.186 um outside the table span [0.21, 0.84] um |
| Metal4 substrate | 1x | race | 13.2 (-5.0 %) / 100.9 (-19.2 %) | 56.22 (-8.3 %) / no coupling term | 23.13 (-8.2 %) / 108.7 (-18.0 %) | 3.05 (-4.1 %) / 186.2 (-21.1 %) | 3.548 (+11.6 %) / 186.2 (-21.1 %) |
| Metal4 substrate | 2x | delay | 17.15 (+0.6 %) / 70.99 (-3.3 %) | 60.65 (-1.1 %) / no coupling term | 26.05 (+1.4 %) / 79.32 (-2.6 %) | 4.624 (+1.2 %) / 125.1 (+6.1 %) | 4.401 (-3.5 %) / 125.1 (+6.1 %) |
| Metal4 substrate | 2x | race | 15.95 (-6.5 %) / 65.07 (-11.3 %) | 56.22 (-8.3 %) / no coupling term | 23.5 (-8.5 %) / 72.72 (-10.7 %) | 4.435 (-2.9 %) / 104 (-11.8 %) | 4.926 (+8.1 %) / 104 (-11.8 %) |
| Metal4 substrate | 4x | delay | 21.75 (+0.4 %) / 42.96 (-3.9 %) | 60.65 (-1.1 %) / no coupling term | 26.93 (+1.3 %) / 49.73 (-2.6 %) | 7.374 (+0.8 %) / 60.69 (+2.9 %) | 7.157 (-2.2 %) / 60.69 (+2.9 %) |
| Metal4 substrate | 4x | race | 19.86 (-8.4 %) / 41.76 (-6.6 %) | 56.22 (-8.3 %) / no coupling term | 24.2 (-9.0 %) / 48.14 (-5.7 %) | 7.176 (-1.9 %) / 55.27 (-6.3 %) | not given: s = 0.896 um outside the table span [0.21, 0.84] um |
| Metal4 two_planes | 1x | delay | 55.86 (+0.6 %) / 109.8 (-0.0 %) | 224.1 (-0.7 %) / no coupling term | 97.87 (+3.1 %) / 120.2 (+0.4 %) | 58.15 (-1.4 %) / 266.3 (+12.9 %) | not given: s = 0.186 um outside the table span [0.21, 0.84] um |
| Metal4 two_planes | 1x | race | 45.51 (-18.0 %) / 88.87 (-19.1 %) | 197.8 (-12.4 %) / no coupling term | 78.99 (-16.8 %) / 97.25 (-18.7 %) | 60.49 (+2.6 %) / 186.2 (-21.1 %) | 64.86 (+10.0 %) / 186.2 (-21.1 %) |
| Metal4 two_planes | 2x | delay | 77.94 (+0.9 %) / 51.35 (-4.7 %) | 224.1 (-0.7 %) / no coupling term | 104.2 (+3.0 %) / 61.46 (-3.4 %) | 87.84 (+0.0 %) / 125.1 (+6.1 %) | 78.58 (-3.1 %) / 125.1 (+6.1 %) |
| Metal4 two_planes | 2x | race | 62.18 (-19.5 %) / 49.25 (-8.6 %) | 197.8 (-12.4 %) / no coupling term | 83.92 (-17.1 %) / 57.3 (-10.0 %) | 87.47 (-0.4 %) / 104 (-11.8 %) | 87.02 (+7.3 %) / 104 (-11.8 %) |
| Metal4 two_planes | 4x | delay | 110.2 (+0.6 %) / 18.6 (-8.5 %) | 224.1 (-0.7 %) / no coupling term | 111.4 (+2.9 %) / 30.09 (-5.5 %) | 126.8 (+1.1 %) / 60.69 (+2.9 %) | 122.9 (-2.0 %) / 60.69 (+2.9 %) |
| Metal4 two_planes | 4x | race | 88.25 (-19.5 %) / 21.23 (+4.4 %) | 197.8 (-12.4 %) / no coupling term | 90.21 (-16.7 %) / 30.6 (-3.9 %) | 122.1 (-2.7 %) / 55.27 (-6.3 %) | not given: s = 0.896 um outside the table span [0.21, 0.84] um |
| Metal5 one_plane | 1x | delay | 37.22 (+0.8 %) / 122.4 (+5.2 %) | 113 (+0.1 %) / no coupling term | 49.61 (+4.5 %) / 126.4 (+5.6 %) | 29.98 (-2.6 %) / 271.1 (+17.3 %) | not given: s = 0.176 um outside the table span [0.21, 0.84] um |
| Metal5 one_plane | 1x | race | 31.76 (-14.0 %) / 96.07 (-17.5 %) | 99.46 (-11.9 %) / no coupling term | 39.86 (-16.0 %) / 99.54 (-16.8 %) | 31.83 (+3.4 %) / 189.7 (-17.9 %) | 33.65 (+9.3 %) / 187.6 (-18.8 %) |
| Metal5 one_plane | 2x | delay | 50.18 (+1.3 %) / 61.8 (-1.3 %) | 113 (+0.1 %) / no coupling term | 52.84 (+4.4 %) / 63.22 (-0.7 %) | 46.23 (-0.4 %) / 130.9 (+8.4 %) | 40.85 (-4.5 %) / 128.1 (+8.4 %) |
| Metal5 one_plane | 2x | race | 41.84 (-15.5 %) / 56.92 (-9.1 %) | 99.46 (-11.9 %) / no coupling term | 42.35 (-16.3 %) / 58.22 (-8.5 %) | 46.54 (+0.2 %) / 108.4 (-10.2 %) | 45.65 (+6.7 %) / 106.2 (-10.2 %) |
| Metal5 one_plane | 4x | delay | 69.63 (+1.4 %) / 30.06 (-4.1 %) | 113 (+0.1 %) / no coupling term | 56.52 (+4.4 %) / 30.65 (-3.8 %) | 67.64 (+1.3 %) / 64.32 (+4.1 %) | 64.84 (-2.9 %) / 64.16 (+3.9 %) |
| Metal5 one_plane | 4x | race | 57.58 (-16.1 %) / 30.53 (-2.6 %) | 99.46 (-11.9 %) / no coupling term | 45.53 (-15.9 %) / 30.96 (-2.8 %) | 65.43 (-2.0 %) / 58.38 (-5.5 %) | not given: s = 0.89 um outside the table span [0.21, 0.84] um |
| Metal5 substrate | 1x | delay | 12.85 (+0.1 %) / 131.3 (+4.9 %) | 57.67 (-0.6 %) / no coupling term | 24.64 (+2.0 %) / 138.5 (+4.2 %) | 2.55 (+2.9 %) / 271.1 (+17.3 %) | not given: s = 0.176 um outside the table span [0.21, 0.84] um |
| Metal5 substrate | 1x | race | 12.22 (-4.9 %) / 103.5 (-17.4 %) | 53.52 (-7.8 %) / no coupling term | 22.4 (-7.3 %) / 111.1 (-16.4 %) | 2.37 (-4.3 %) / 189.7 (-17.9 %) | 2.726 (+10.0 %) / 187.6 (-18.8 %) |
| Metal5 substrate | 2x | delay | 15.72 (+0.3 %) / 73.25 (-0.9 %) | 57.67 (-0.6 %) / no coupling term | 25.01 (+1.9 %) / 81.75 (-0.5 %) | 3.599 (+2.1 %) / 130.9 (+8.4 %) | 3.352 (-4.8 %) / 128.1 (+8.4 %) |
| Metal5 substrate | 2x | race | 14.7 (-6.2 %) / 66.44 (-10.1 %) | 53.52 (-7.8 %) / no coupling term | 22.69 (-7.5 %) / 74.2 (-9.6 %) | 3.418 (-3.1 %) / 108.4 (-10.2 %) | 3.77 (+7.1 %) / 106.2 (-10.2 %) |
| Metal5 substrate | 4x | delay | 19.77 (+0.3 %) / 44.33 (-2.4 %) | 57.67 (-0.6 %) / no coupling term | 25.71 (+1.8 %) / 51.79 (-1.2 %) | 5.684 (+1.3 %) / 64.32 (+4.1 %) | 5.44 (-3.0 %) / 64.16 (+3.9 %) |
| Metal5 substrate | 4x | race | 18.16 (-7.9 %) / 42.78 (-5.8 %) | 53.52 (-7.8 %) / no coupling term | 23.24 (-7.9 %) / 49.64 (-5.3 %) | 5.498 (-2.0 %) / 58.38 (-5.5 %) | not given: s = 0.89 um outside the table span [0.21, 0.84] um |
| Metal5 two_planes | 1x | delay | 47.44 (+0.6 %) / 118.6 (+5.3 %) | 209 (-0.1 %) / no coupling term | 90.12 (+4.1 %) / 126.4 (+5.6 %) | 46.76 (-1.7 %) / 271.1 (+17.3 %) | not given: s = 0.176 um outside the table span [0.21, 0.84] um |
| Metal5 two_planes | 1x | race | 39.36 (-16.6 %) / 93.18 (-17.2 %) | 185.5 (-11.3 %) / no coupling term | 73.65 (-14.9 %) / 99.54 (-16.8 %) | 48.53 (+2.1 %) / 189.7 (-17.9 %) | 52.05 (+9.4 %) / 187.6 (-18.8 %) |
| Metal5 two_planes | 2x | delay | 65.84 (+1.1 %) / 56.42 (-1.5 %) | 209 (-0.1 %) / no coupling term | 95.65 (+4.1 %) / 63.22 (-0.7 %) | 71.11 (-0.1 %) / 130.9 (+8.4 %) | 63.37 (-4.6 %) / 128.1 (+8.4 %) |
| Metal5 two_planes | 2x | race | 53.24 (-18.2 %) / 52.86 (-7.7 %) | 185.5 (-11.3 %) / no coupling term | 77.92 (-15.2 %) / 58.22 (-8.5 %) | 70.98 (-0.2 %) / 108.4 (-10.2 %) | 70.91 (+6.8 %) / 106.2 (-10.2 %) |
| Metal5 two_planes | 4x | delay | 94.35 (+1.1 %) / 22.6 (-5.2 %) | 209 (-0.1 %) / no coupling term | 102.5 (+4.0 %) / 30.65 (-3.8 %) | 105.5 (+1.3 %) / 64.32 (+4.1 %) | 101.1 (-2.9 %) / 64.16 (+3.9 %) |
| Metal5 two_planes | 4x | race | 75.76 (-18.8 %) / 24.7 (+3.6 %) | 185.5 (-11.3 %) / no coupling term | 83.75 (-15.1 %) / 30.96 (-2.8 %) | 102 (-2.1 %) / 58.38 (-5.5 %) | not given: s = 0.89 um outside the table span [0.21, 0.84] um |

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

Made by `python -c 'from ribboncap.timing import sta; sta.spine_sta()'`. Slacks, path delays and capture clock latencies per capacitance method. Times in 1ns (the kit Liberty's time unit). Each value of a method is followed by its difference from Magic's at the same analysis and Liberty (Magic's nominal pair, which stands in place of the delay and race geometry).

- OpenSTA grounds coupling capacitance at 1x in these runs (no crosstalk analysis): its wire capacitance of each net is the SPEF's ground plus coupling capacitance.
- The accuracy gate accuracy.paths judges Magic's paths (the specification's reference extraction) timed with the project's own Liberty of each PVT corner (characterised from the kit's plain cell netlists); every other method's paths, timed with the same Liberty, give the figure sta.paths.<method> against the same limit. A method whose paths miss the limit is not offered as a sign-off model. All paths timed with the kit's shipped Liberty are judged the same way and reported as a finding on the kit's tables (sta.paths_kit_liberty), not as a figure of the project.
- Items of the path check: the data-path delay ff1/CLK -> ff2/D (rise, fall) and the capture clock latency clk -> ff2/CLK (OpenSTA's capture clock path: early delays at the setup PVT, late at the hold PVT) against ngspice's at the 2nd and 3rd rising clock edge.
- The ngspice path runs use the kit's plain (unextracted) cell netlist with the SPEF's R, Cg and Cm, the clock driver and the clock wire, and a quiet aggressor held by its driver (input low); for Magic a diagnostic run grounds the aggressor's driver end instead.
- SPEF composition (spef.compose): data victim ground = Cg V + Cm V-B (line B quiet, not in the design), victim-aggressor coupling = Cm A-V, aggressor ground = Cg A + Cm A-B, clock wire ground = Cg V + Cm A-V + Cm V-B (its neighbours quiet, not in the design); a term the method gives none for is left out (each SPEF's notes name it).
- Spine: Metal2, substrate, 200 um, spacing 1x the minimum; clock driver sg13g2_buf_4.
- Magic gives the drawn (nominal) geometry only: its analysis pair is not run and its nominal pair stands in place of the delay and race geometry.
- Slacks against coupled ngspice (magic's pairs that ran, both analyses and data edges, 40 ngspice runs): push-out: ff2 takes the right value with CLK->Q at most 1.1 x the reference run's (the Liberty's criterion); capture: ff2's Q ends at the right value, whatever its delay; sta.vs_ngspice: worst |STA slack - ngspice slack|/(rel*ngspice whole path) 0.8336 against 1 (met; worst item project.magic.nominal.hold.fall).
- Magic reports no coupling between second neighbours (A-B), so the aggressor's ground in the SPEF made from Magic is its Cg A alone: Cm A-B is left out, not written as 0, as that SPEF's notes say (the field solution's A-B coupling of each family is in the field section).

| method | pair | analysis | PVT | geometry | slack, kit Liberty | slack, project Liberty | STA path rise | STA path fall | ngspice path rise | ngspice path fall | STA clk latency | ngspice clk latency (2nd / 3rd edge) | status | sign-off model |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| magic | analysis | setup | slow | delay | not run | not run | not run | not run | not run | not run | not run | not run | not run: CornerUnavailable: Magic gives only ('nominal',) (drawn geometry), not 'delay' | yes; paths met (0.601 of the allowance; worst magic.nominal.setup.fall) |
| magic | analysis | hold | fast | race | not run | not run | not run | not run | not run | not run | not run | not run | not run: CornerUnavailable: Magic gives only ('nominal',) (drawn geometry), not 'race' | yes; paths met (0.601 of the allowance; worst magic.nominal.setup.fall) |
| magic | nominal | setup | slow | nominal (in place of delay) | 1.4621 | 1.4904 | 0.5226 | 0.4660 | 0.5050 | 0.4396 | 0.2226 | 0.2212 / 0.2212 | run | yes; paths met (0.601 of the allowance; worst magic.nominal.setup.fall) |
| magic | nominal | hold | fast | nominal (in place of race) | 0.1265 | 0.1134 | 0.2302 | 0.2071 | 0.2227 | 0.1968 | 0.1066 | 0.1060 / 0.1060 | run | yes; paths met (0.601 of the allowance; worst magic.nominal.setup.fall) |
| single_wire | analysis | setup | slow | delay | 1.4855 (+0.0234) | 1.4973 (+0.0069) | 0.4319 (-0.0908) | 0.3871 (-0.0789) | 0.4424 (-0.0626) | 0.3898 (-0.0498) | 0.1323 (-0.0903) | 0.1310 (-0.0903) / 0.1310 (-0.0902) | run | yes; paths met (0.238 of the allowance; worst single_wire.nominal.hold.rise) |
| single_wire | analysis | hold | fast | race | 0.1314 (+0.0049) | 0.1176 (+0.0043) | 0.1909 (-0.0394) | 0.1734 (-0.0337) | 0.1955 (-0.0272) | 0.1752 (-0.0215) | 0.0676 (-0.0390) | 0.0671 (-0.0390) / 0.0671 (-0.0390) | run | yes; paths met (0.238 of the allowance; worst single_wire.nominal.hold.rise) |
| single_wire | nominal | setup | slow | nominal | 1.4854 (+0.0233) | 1.4973 (+0.0069) | 0.4321 (-0.0906) | 0.3873 (-0.0787) | 0.4426 (-0.0624) | 0.3900 (-0.0496) | 0.1325 (-0.0901) | 0.1312 (-0.0900) / 0.1312 (-0.0900) | run | yes; paths met (0.238 of the allowance; worst single_wire.nominal.hold.rise) |
| single_wire | nominal | hold | fast | nominal | 0.1313 (+0.0048) | 0.1176 (+0.0042) | 0.1915 (-0.0387) | 0.1740 (-0.0332) | 0.1962 (-0.0265) | 0.1758 (-0.0210) | 0.0682 (-0.0384) | 0.0677 (-0.0384) / 0.0677 (-0.0384) | run | yes; paths met (0.238 of the allowance; worst single_wire.nominal.hold.rise) |
| two_wire | analysis | setup | slow | delay | 1.4720 (+0.0099) | 1.4972 (+0.0068) | 0.4843 (-0.0383) | 0.4332 (-0.0328) | 0.4807 (-0.0243) | 0.4207 (-0.0189) | 0.1843 (-0.0383) | 0.1830 (-0.0382) / 0.1830 (-0.0382) | run | yes; paths met (0.297 of the allowance; worst two_wire.nominal.setup.fall) |
| two_wire | analysis | hold | fast | race | 0.1293 (+0.0028) | 0.1155 (+0.0022) | 0.2096 (-0.0206) | 0.1896 (-0.0175) | 0.2093 (-0.0134) | 0.1863 (-0.0105) | 0.0861 (-0.0205) | 0.0856 (-0.0205) / 0.0856 (-0.0205) | run | yes; paths met (0.297 of the allowance; worst two_wire.nominal.setup.fall) |
| two_wire | nominal | setup | slow | nominal | 1.4719 (+0.0099) | 1.4972 (+0.0068) | 0.4841 (-0.0385) | 0.4330 (-0.0330) | 0.4805 (-0.0246) | 0.4205 (-0.0191) | 0.1841 (-0.0385) | 0.1828 (-0.0384) / 0.1828 (-0.0384) | run | yes; paths met (0.297 of the allowance; worst two_wire.nominal.setup.fall) |
| two_wire | nominal | hold | fast | nominal | 0.1287 (+0.0022) | 0.1149 (+0.0015) | 0.2141 (-0.0162) | 0.1934 (-0.0137) | 0.2125 (-0.0102) | 0.1887 (-0.0080) | 0.0904 (-0.0162) | 0.0899 (-0.0162) / 0.0899 (-0.0162) | run | yes; paths met (0.297 of the allowance; worst two_wire.nominal.setup.fall) |
| area_perimeter | analysis | setup | slow | delay | 1.4575 (-0.0045) | 1.4869 (-0.0035) | 0.5383 (+0.0157) | 0.4794 (+0.0134) | 0.5132 (+0.0082) | 0.4437 (+0.0041) | 0.2383 (+0.0157) | 0.2369 (+0.0157) / 0.2369 (+0.0157) | run | yes; paths met (0.805 of the allowance; worst area_perimeter.analysis.setup.fall) |
| area_perimeter | analysis | hold | fast | race | 0.1280 (+0.0014) | 0.1143 (+0.0009) | 0.2207 (-0.0095) | 0.1991 (-0.0080) | 0.2155 (-0.0072) | 0.1905 (-0.0062) | 0.0971 (-0.0095) | 0.0966 (-0.0094) / 0.0966 (-0.0094) | run | yes; paths met (0.805 of the allowance; worst area_perimeter.analysis.setup.fall) |
| area_perimeter | nominal | setup | slow | nominal | 1.4621 (+0.0000) | 1.4904 (+0.0000) | 0.5226 (-0.0000) | 0.4660 (-0.0000) | 0.5028 (-0.0022) | 0.4358 (-0.0038) | 0.2226 (-0.0000) | 0.2212 (-0.0000) / 0.2212 (-0.0000) | run | yes; paths met (0.805 of the allowance; worst area_perimeter.analysis.setup.fall) |
| area_perimeter | nominal | hold | fast | nominal | 0.1265 (+0.0000) | 0.1134 (+0.0000) | 0.2302 (-0.0000) | 0.2071 (-0.0000) | 0.2216 (-0.0011) | 0.1952 (-0.0016) | 0.1066 (-0.0000) | 0.1060 (-0.0000) / 0.1060 (-0.0000) | run | yes; paths met (0.805 of the allowance; worst area_perimeter.analysis.setup.fall) |
| three_conductor | analysis | setup | slow | delay | not run | not run | not run | not run | not run | not run | not run | not run | not run: OutsideTableError: s = 0.186 um outside the table span [0.21, 0.84] um | yes; paths met (0.693 of the allowance; worst three_conductor.nominal.setup.fall) |
| three_conductor | analysis | hold | fast | race | 0.1278 (+0.0013) | 0.1142 (+0.0008) | 0.2217 (-0.0086) | 0.1999 (-0.0072) | 0.2162 (-0.0065) | 0.1911 (-0.0057) | 0.0980 (-0.0086) | 0.0975 (-0.0085) / 0.0975 (-0.0085) | run | yes; paths met (0.693 of the allowance; worst three_conductor.nominal.setup.fall) |
| three_conductor | nominal | setup | slow | nominal (in place of delay) | 1.4621 (+0.0000) | 1.4904 (+0.0000) | 0.5226 (-0.0000) | 0.4660 (-0.0000) | 0.5028 (-0.0022) | 0.4358 (-0.0038) | 0.2226 (-0.0000) | 0.2212 (-0.0000) / 0.2212 (-0.0000) | run | yes; paths met (0.693 of the allowance; worst three_conductor.nominal.setup.fall) |
| three_conductor | nominal | hold | fast | nominal | 0.1265 (+0.0000) | 0.1134 (+0.0000) | 0.2302 (-0.0000) | 0.2071 (-0.0000) | 0.2216 (-0.0011) | 0.1952 (-0.0016) | 0.1066 (-0.0000) | 0.1060 (-0.0000) / 0.1060 (-0.0000) | run | yes; paths met (0.693 of the allowance; worst three_conductor.nominal.setup.fall) |
| field | analysis | setup | slow | delay | 1.4737 (+0.0116) | 1.4975 (+0.0071) | 0.4782 (-0.0445) | 0.4278 (-0.0382) | 0.4763 (-0.0287) | 0.4178 (-0.0218) | 0.1782 (-0.0444) | 0.1769 (-0.0443) / 0.1769 (-0.0443) | run | yes; paths met (0.24 of the allowance; worst field.analysis.setup.fall) |
| field | analysis | hold | fast | race | 0.1296 (+0.0031) | 0.1158 (+0.0025) | 0.2071 (-0.0231) | 0.1875 (-0.0196) | 0.2076 (-0.0151) | 0.1851 (-0.0116) | 0.0836 (-0.0230) | 0.0831 (-0.0229) / 0.0831 (-0.0229) | run | yes; paths met (0.24 of the allowance; worst field.analysis.setup.fall) |
| field | nominal | setup | slow | nominal | 1.4737 (+0.0116) | 1.4975 (+0.0071) | 0.4781 (-0.0446) | 0.4277 (-0.0383) | 0.4763 (-0.0288) | 0.4178 (-0.0218) | 0.1781 (-0.0445) | 0.1768 (-0.0444) / 0.1768 (-0.0444) | run | yes; paths met (0.24 of the allowance; worst field.analysis.setup.fall) |
| field | nominal | hold | fast | nominal | 0.1290 (+0.0025) | 0.1153 (+0.0020) | 0.2114 (-0.0188) | 0.1911 (-0.0160) | 0.2107 (-0.0119) | 0.1876 (-0.0091) | 0.0879 (-0.0187) | 0.0873 (-0.0187) / 0.0873 (-0.0187) | run | yes; paths met (0.24 of the allowance; worst field.analysis.setup.fall) |

Path check per method (STA with the project's Liberty against coupled ngspice, worst |error| against path_worst_rel of the reference):

- accuracy.paths: worst |error|/max(rel*ref, abs) 0.6012 against 1 (met; worst item magic.nominal.setup.fall) (accuracy gate: Magic's paths)
- sta.paths.single_wire: worst |error|/max(rel*ref, abs) 0.2384 against 1 (met; worst item single_wire.nominal.hold.rise)
- sta.paths.two_wire: worst |error|/max(rel*ref, abs) 0.2968 against 1 (met; worst item two_wire.nominal.setup.fall)
- sta.paths.area_perimeter: worst |error|/max(rel*ref, abs) 0.8048 against 1 (met; worst item area_perimeter.analysis.setup.fall)
- sta.paths.three_conductor: worst |error|/max(rel*ref, abs) 0.6926 against 1 (met; worst item three_conductor.nominal.setup.fall)
- sta.paths.field: worst |error|/max(rel*ref, abs) 0.2395 against 1 (met; worst item field.analysis.setup.fall)

Setup and hold slacks against coupled ngspice (ribboncap.timing.slack_check; times in 1ns, errors STA - ngspice in ps, relative to the ngspice whole-path time):

- Slack check (ngspice, magic's pairs, both analyses and data edges; slack_check module): push-out: ff2 takes the right value with CLK->Q at most 1.1 x the reference run's (the Liberty's criterion); capture: ff2's Q ends at the right value, whatever its delay. Accuracy gate sta.vs_ngspice (project Liberty): |STA slack - ngspice slack (push-out)| against 0.1 of the ngspice whole-path time (setup: period - ngspice slack; hold: ngspice data arrival at ff2/D from the launch clock edge). A search that gives a bound only is judged on the bracket its runs made, at the bracket's worse end; with no run on one side it fails.
- sta.vs_ngspice: worst |STA slack - ngspice slack|/(rel*ngspice whole path) 0.8336 against 1 (met; worst item project.magic.nominal.hold.fall) (accuracy gate: the project's Liberty; push-out criterion)
- ngspice runs: 40 (4 searches)

| method | pair | analysis | Liberty source | STA slack | ngspice slack | error ps | error relative | criterion |
|---|---|---|---|---|---|---|---|---|
| magic | nominal | setup (slow), D rise | project | 1.4904 | 1.4849 (resolution 6.25 ps) | +5.4 | 0.011 | push-out (compared) |
| magic | nominal | setup (slow), D rise | project | 1.4904 | 1.5162 (resolution 25.00 ps) | -25.8 | 0.050 | capture |
| magic | nominal | setup (slow), D fall | project | 1.5771 | 1.6004 (resolution 6.25 ps) | -23.3 | 0.058 | push-out (compared) |
| magic | nominal | setup (slow), D fall | project | 1.5771 | 1.6316 (resolution 12.50 ps) | -54.5 | 0.136 | capture |
| magic | nominal | hold (fast), D rise | project | 0.1638 | 0.1604 (resolution 6.25 ps) | +3.4 | 0.015 | push-out (compared) |
| magic | nominal | hold (fast), D rise | project | 0.1638 | 0.1666 (resolution 12.50 ps) | -2.8 | 0.013 | capture |
| magic | nominal | hold (fast), D fall | project | 0.1134 | 0.0970 (resolution 6.25 ps) | +16.4 | 0.083 | push-out (compared) |
| magic | nominal | hold (fast), D fall | project | 0.1134 | 0.1157 (resolution 6.25 ps) | -2.3 | 0.012 | capture |
| magic | nominal | setup (slow), D rise | kit | 1.4621 | 1.4849 (resolution 6.25 ps) | -22.9 | 0.044 | push-out (compared) |
| magic | nominal | setup (slow), D rise | kit | 1.4621 | 1.5162 (resolution 25.00 ps) | -54.1 | 0.105 | capture |
| magic | nominal | setup (slow), D fall | kit | 1.5570 | 1.6004 (resolution 6.25 ps) | -43.3 | 0.108 | push-out (compared) |
| magic | nominal | setup (slow), D fall | kit | 1.5570 | 1.6316 (resolution 12.50 ps) | -74.6 | 0.187 | capture |
| magic | nominal | hold (fast), D rise | kit | 0.1745 | 0.1604 (resolution 6.25 ps) | +14.1 | 0.064 | push-out (compared) |
| magic | nominal | hold (fast), D rise | kit | 0.1745 | 0.1666 (resolution 12.50 ps) | +7.9 | 0.035 | capture |
| magic | nominal | hold (fast), D fall | kit | 0.1265 | 0.0970 (resolution 6.25 ps) | +29.5 | 0.150 | push-out (compared) |
| magic | nominal | hold (fast), D fall | kit | 0.1265 | 0.1157 (resolution 6.25 ps) | +10.8 | 0.055 | capture |

Findings on the kit's shipped Liberty (its tables against the kit's plain netlists in coupled ngspice; judged like the figures above, against the same path_worst_rel allowance, but not figures of the project: not recorded as figures and not on the unmet list):

- Finding sta.paths_kit_liberty: every method's paths (data path ff1/CLK -> ff2/D rise and fall, capture clock latency clk -> ff2/CLK) timed with the kit's Liberty, against coupled ngspice: worst |error| 1.71 of the allowance (worst row area_perimeter.analysis.setup.fall, error +76.0 ps (STA - ngspice)).
- Finding sta.vs_ngspice.kit_liberty: the setup and hold slacks of Magic's pairs (both data edges, push-out criterion) with the kit's Liberty, against coupled ngspice: worst |error| 1.50 of the allowance (worst row kit.magic.nominal.hold.fall, error +29.5 ps (STA - ngspice)).
- Measured in the same runs: OpenSTA's data path ff1/CLK -> ff2/D minus ngspice's on the kit's plain netlists, every method and pair; setup (slow PVT): with the kit's Liberty +25.2 to +76.0 ps over 20 paths, with the project's Liberty (characterised from the same plain netlists) -10.5 to +35.7 ps over 20 paths; hold (fast PVT): with the kit's Liberty +8.2 to +27.4 ps over 22 paths, with the project's Liberty (characterised from the same plain netlists) -4.7 to +11.9 ps over 22 paths.
- Likely cause (not established by these runs): the kit's tables appear to come from cells characterised with parasitics (extracted cell views), while the ngspice runs here use the kit's plain netlists; no extracted cell view was run to confirm it.

Hold-pair check (corner_check.corner_check): the hold pair's wire C of each net must be the least over the geometry corners the method gives, the setup pair's that of the delay corner, within 0.0001 relative.

| method | analysis | PVT | geometry | net | OpenSTA wire C (1 pF) | C at the method's corners (1 pF) | checked to equal | slack, kit Liberty | status |
|---|---|---|---|---|---|---|---|---|---|
| magic | - | - | - | - | not run | - | - | - | no analysis pair: setup: CornerUnavailable: Magic gives only ('nominal',) (drawn geometry), not 'delay'; hold: CornerUnavailable: Magic gives only ('nominal',) (drawn geometry), not 'race' |
| single_wire | setup | slow | delay | victim | 0.014622 | nominal 0.014798, delay 0.014622, race 0.013421 | the delay corner's | 1.4855 | passed |
| single_wire | setup | slow | delay | clock | 0.014622 | nominal 0.014798, delay 0.014622, race 0.013421 | the delay corner's | 1.4855 | passed |
| single_wire | hold | fast | race | victim | 0.013421 | nominal 0.014798, delay 0.014622, race 0.013421 | the least over ['delay', 'nominal', 'race'] (race) | 0.1314 | passed |
| single_wire | hold | fast | race | clock | 0.013421 | nominal 0.014798, delay 0.014622, race 0.013421 | the least over ['delay', 'nominal', 'race'] (race) | 0.1314 | passed |
| two_wire | setup | slow | delay | victim | 0.058317 | nominal 0.058187, delay 0.058317, race 0.048142 | the delay corner's | 1.4720 | passed |
| two_wire | setup | slow | delay | clock | 0.058317 | nominal 0.058187, delay 0.058317, race 0.048142 | the delay corner's | 1.4720 | passed |
| two_wire | hold | fast | race | victim | 0.048142 | nominal 0.058187, delay 0.058317, race 0.048142 | the least over ['delay', 'nominal', 'race'] (race) | 0.1293 | passed |
| two_wire | hold | fast | race | clock | 0.048142 | nominal 0.058187, delay 0.058317, race 0.048142 | the least over ['delay', 'nominal', 'race'] (race) | 0.1293 | passed |
| area_perimeter | setup | slow | delay | victim | 0.106492 | nominal 0.092471, delay 0.106492, race 0.070837 | the delay corner's | 1.4575 | passed |
| area_perimeter | setup | slow | delay | clock | 0.106492 | nominal 0.092471, delay 0.106492, race 0.070837 | the delay corner's | 1.4575 | passed |
| area_perimeter | hold | fast | race | victim | 0.070837 | nominal 0.092471, delay 0.106492, race 0.070837 | the least over ['delay', 'nominal', 'race'] (race) | 0.1280 | passed |
| area_perimeter | hold | fast | race | clock | 0.070837 | nominal 0.092471, delay 0.106492, race 0.070837 | the least over ['delay', 'nominal', 'race'] (race) | 0.1280 | passed |
| three_conductor | setup | slow | delay | - | not run | - | - | - | not run: OutsideTableError: s = 0.186 um outside the table span [0.21, 0.84] um |
| three_conductor | hold | fast | race | victim | 0.072762 | nominal 0.092471, race 0.072762 | the least over ['nominal', 'race'] (race) | 0.1278 | passed |
| three_conductor | hold | fast | race | clock | 0.072762 | nominal 0.092471, race 0.072762 | the least over ['nominal', 'race'] (race) | 0.1278 | passed |
| field | setup | slow | delay | victim | 0.052900 | nominal 0.052872, delay 0.052900, race 0.043143 | the delay corner's | 1.4737 | passed |
| field | setup | slow | delay | clock | 0.052900 | nominal 0.052872, delay 0.052900, race 0.043143 | the delay corner's | 1.4737 | passed |
| field | hold | fast | race | victim | 0.043143 | nominal 0.052872, delay 0.052900, race 0.043143 | the least over ['delay', 'nominal', 'race'] (race) | 0.1296 | passed |
| field | hold | fast | race | clock | 0.043143 | nominal 0.052872, delay 0.052900, race 0.043143 | the least over ['delay', 'nominal', 'race'] (race) | 0.1296 | passed |

## Liberty

Made by `ribboncap run` (its Liberty stage, ribboncap.liberty.liberty_stage).

### PVT typ

Liberty `ribboncap_spine_typ.lib` on the index of the kit's own delay tables of each cell (template TIMING_DELAY_7x7ds1), each interval of both axes cut into the fewest geometric steps, at least 2, of ratio at most 1.7 (input transition) and 1.7 (load) (sg13g2_inv_1: 15 x 17, loads up to 0.3 pF; sg13g2_buf_4: 15 x 20, loads up to 1.2 pF; sg13g2_dfrbp_1: 15 x 17, loads up to 0.3 pF; sg13g2_dfrbp_2: 15 x 19, loads up to 0.6 pF; sg13g2_dfrbpq_1: 15 x 17, loads up to 0.3 pF; sg13g2_nand2_1: 15 x 17, loads up to 0.3 pF).

- accuracy.lib_kit_median.typ: largest per-table median |rel error| against the kit 0.06812 against 0.25 (met; worst item sg13g2_buf_4/X/A/cell_fall)
- accuracy.lib_direct_worst.typ: worst |error|/max(rel*ref, abs) 0.1255 against 1 (met; worst item sg13g2_inv_1/A->Y/fall_transition@2.11236,0.264034)
- accuracy.lib_direct_midpoints.typ: worst |error|/max(rel*ref, abs) 0.2928 against 1 (met; worst item sg13g2_inv_1/A->Y/fall_transition@0.078622,0.0106393)
- check.pincap_independent.typ: worst |error|/max(rel*ref, abs) 0.3605 against 1 (met; worst item sg13g2_dfrbp_2/RESET_B/fall_capacitance)
- check.lib_edges.typ: worst |error|/max(rel*ref, abs) 0.2763 against 1 (met; worst item sg13g2_dfrbp_1/CLK->Q/fall_transition)

| table | median |rel error| against the kit |
|---|---|
| sg13g2_buf_4/X/A/cell_fall | 6.8 % (limit 25 %) |
| sg13g2_buf_4/X/A/cell_rise | 5.5 % (limit 25 %) |
| sg13g2_buf_4/X/A/fall_transition | 3.3 % (limit 25 %) |
| sg13g2_buf_4/X/A/rise_transition | 2.2 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/cell_fall | 3.4 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/cell_rise | 2.5 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/fall_transition | 1.1 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/rise_transition | 0.8 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/RESET_B/cell_fall | 3.6 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/RESET_B/fall_transition | 1.0 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/cell_fall | 3.1 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/cell_rise | 3.1 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/fall_transition | 2.1 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/rise_transition | 1.1 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/RESET_B/cell_rise | 3.5 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/RESET_B/rise_transition | 1.0 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/cell_fall | 5.0 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/cell_rise | 4.4 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/fall_transition | 2.3 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/rise_transition | 1.8 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/RESET_B/cell_fall | 5.2 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/RESET_B/fall_transition | 2.2 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/cell_fall | 4.2 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/cell_rise | 3.9 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/fall_transition | 3.4 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/rise_transition | 1.7 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/RESET_B/cell_rise | 4.1 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/RESET_B/rise_transition | 1.6 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/cell_fall | 3.3 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/cell_rise | 2.2 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/fall_transition | 1.0 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/rise_transition | 0.7 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/RESET_B/cell_fall | 3.6 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/RESET_B/fall_transition | 0.9 % (limit 25 %) |
| sg13g2_inv_1/Y/A/cell_fall | 4.6 % (limit 25 %) |
| sg13g2_inv_1/Y/A/cell_rise | 3.2 % (limit 25 %) |
| sg13g2_inv_1/Y/A/fall_transition | 6.3 % (limit 25 %) |
| sg13g2_inv_1/Y/A/rise_transition | 4.1 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/cell_fall | 4.3 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/cell_rise | 4.4 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/fall_transition | 3.7 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/rise_transition | 3.8 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/cell_fall | 3.3 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/cell_rise | 4.4 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/fall_transition | 3.8 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/rise_transition | 3.8 % (limit 25 %) |

Direct gate worst item: sg13g2_inv_1/A->Y/fall_transition@2.11236,0.264034: Liberty 1015.0 ps, ngspice 1008.7 ps, error 6.3 ps (0.13 of its allowance). Worst per gate point (error over allowance; the first point lies in the first interval of both axes, the second in the last):
- sg13g2_buf_4 at 0.0228531,0.00128681: 0.02 (sg13g2_buf_4/A->X/cell_fall@0.0228531,0.00128681)
- sg13g2_buf_4 at 2.11236,1.05613: 0.03 (sg13g2_buf_4/A->X/cell_fall@2.11236,1.05613)
- sg13g2_dfrbp_1 at 0.0228531,0.00130047: 0.02 (sg13g2_dfrbp_1/CLK->Q_N/fall_transition@0.0228531,0.00130047)
- sg13g2_dfrbp_1 at 2.11236,0.264034: 0.04 (sg13g2_dfrbp_1/RESET_B->Q/cell_fall@2.11236,0.264034)
- sg13g2_dfrbp_2 at 0.0228531,0.00127172: 0.01 (sg13g2_dfrbp_2/CLK->Q_N/rise_transition@0.0228531,0.00127172)
- sg13g2_dfrbp_2 at 2.11236,0.528067: 0.04 (sg13g2_dfrbp_2/RESET_B->Q/cell_fall@2.11236,0.528067)
- sg13g2_dfrbpq_1 at 0.0228531,0.00130047: 0.01 (sg13g2_dfrbpq_1/CLK->Q/rise_transition@0.0228531,0.00130047)
- sg13g2_dfrbpq_1 at 2.11236,0.264034: 0.04 (sg13g2_dfrbpq_1/RESET_B->Q/cell_fall@2.11236,0.264034)
- sg13g2_inv_1 at 0.0228531,0.00130047: 0.07 (sg13g2_inv_1/A->Y/fall_transition@0.0228531,0.00130047)
- sg13g2_inv_1 at 2.11236,0.264034: 0.13 (sg13g2_inv_1/A->Y/fall_transition@2.11236,0.264034)
- sg13g2_nand2_1 at 0.0228531,0.00130047: 0.12 (sg13g2_nand2_1/A->Y/rise_transition@0.0228531,0.00130047)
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

Other output open at PVT typ (not the tables' condition: the tables hold with Q and Q_N carrying the same load; here each output is measured with the other open, at every load of the smallest transition and the smallest and largest load of the largest; a figure, listed where it misses, not a gate):

- sg13g2_dfrbp_1: worst 0.821 x max(5 %, 2 ps) (sg13g2_dfrbp_1/CLK->Q/cell_rise@0.0186ns,13.84fF: written 211.16 ps, other output open 220.20 ps); 0 of 228 values past it.
- sg13g2_dfrbp_2: worst 1.25 x max(5 %, 2 ps) (sg13g2_dfrbp_2/CLK->Q/cell_rise@0.0186ns,46.8fF: written 274.50 ps, other output open 292.83 ps); 9 of 252 values past it (on the unmet list).

#### Constraint arcs at PVT typ

Constraint criterion (push-out, written): the least offset of the constrained edge from the related edge (input thresholds, in the safe direction) at which the flop takes the right value with its output delay at most 1.1 x its delay with the constrained edge settled 2 ns plus both ramps away; removal: the output stays within 0.1 of the supply from its held rail; min_pulse_width: at least the full-swing pulse. Search: a bracket of a failing and a passing offset at most 0.125 ps wide, the value where CLK->Q minus its limit crosses 0 in it; removal: halvings to 1 ps, the last passing offset; plain capture (reported only): halvings to 2 ps. Output load: the smallest load of the cell's delay grid; transient maximum step 20 ps with .option chgtol=1e-18 trtol=1. The flop holds the opposite value before each measured edge, whose ramps start 0.5 ns after the last edge that set it.

| arc | kit median | direct worst (of allowance) | midpoints worst | sign check (v +- a, ps) | written? |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@typ | 1.0 % | 0.01 | 0.10 | 134.0 +- 6.7: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@typ | 1.0 % | 0.02 | 0.20 | 108.9 +- 5.4: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/hold_rising/fall_constraint@typ | 10.5 % | 0.32 | 0.73 | -20.9 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@typ | 4.0 % | 0.26 | 0.54 | -42.3 +- 2.1: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/setup_rising/fall_constraint@typ | 1.4 % | 0.31 | 0.60 | 119.3 +- 6.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/setup_rising/rise_constraint@typ | 4.8 % | 0.14 | 0.35 | 120.2 +- 6.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@typ | 1.0 % | 0.70 | 0.48 | 96.7 +- 4.8: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@typ | 4.9 % | 0.02 | 0.31 | 128.3 +- 6.4: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@typ | 2.8 % | 0.06 | 0.50 | -100.4 +- 5.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@typ | 1.0 % | 0.01 | 0.09 | 130.4 +- 6.5: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@typ | 1.0 % | 0.01 | 0.13 | 142.6 +- 7.1: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/hold_rising/fall_constraint@typ | 9.7 % | 0.31 | 0.70 | -22.9 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/hold_rising/rise_constraint@typ | 4.7 % | 0.26 | 0.55 | -41.9 +- 2.1: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/setup_rising/fall_constraint@typ | 1.5 % | 0.31 | 0.60 | 119.4 +- 6.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/setup_rising/rise_constraint@typ | 4.8 % | 0.14 | 0.33 | 116.6 +- 5.8: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@typ | 1.0 % | 0.18 | 0.39 | 107.6 +- 5.4: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@typ | 4.9 % | 0.02 | 0.30 | 124.6 +- 6.2: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@typ | 2.9 % | 0.06 | 0.50 | -101.1 +- 5.1: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@typ | 1.0 % | 0.00 | 0.11 | 137.0 +- 6.9: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@typ | 1.0 % | 0.08 | 0.23 | 81.6 +- 4.1: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@typ | 11.6 % | 0.33 | 0.74 | -20.0 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@typ | 3.4 % | 0.23 | 0.51 | -46.1 +- 2.3: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@typ | 1.4 % | 0.30 | 0.60 | 117.8 +- 5.9: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@typ | 5.2 % | 0.14 | 0.35 | 123.4 +- 6.2: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@typ | 1.0 % | 0.65 | 0.61 | 83.0 +- 4.1: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@typ | 5.3 % | 0.02 | 0.33 | 131.5 +- 6.6: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@typ | 2.3 % | 0.06 | 0.50 | -98.3 +- 4.9: inside meets, outside misses | yes |

Written (push-out) and plain-capture criterion at the direct gate's points (ps):

- sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@typ at 0.0245358 ns: push-out 133.5, capture 107.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@typ at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@typ at 0.0245358 ns: push-out 109.4, capture 109.5
- sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@typ at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_1/D/hold_rising/fall_constraint@typ at 0.0245358,0.0235839 ns: push-out -21.5, capture -52.8 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/fall_constraint@typ at 2.11236,2.11236 ns: push-out -208.8, capture -229.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/rise_constraint@typ at 0.0245358,0.0235839 ns: push-out -43.2, capture -69.8 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/rise_constraint@typ at 2.11236,2.11236 ns: push-out -244.3, capture -265.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/fall_constraint@typ at 0.0245358,0.0235839 ns: push-out 119.5, capture 99.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/fall_constraint@typ at 2.11236,2.11236 ns: push-out 313.6, capture 289.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/rise_constraint@typ at 0.0245358,0.0235839 ns: push-out 120.0, capture 93.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/rise_constraint@typ at 2.11236,2.11236 ns: push-out 303.5, capture 293.6
- sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@typ at 0.0245358 ns: push-out 97.9, capture 90.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@typ at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@typ at 0.0245358,0.0235839 ns: push-out 128.1, capture 101.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@typ at 2.11236,2.11236 ns: push-out 358.9, capture 349.2
- sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@typ at 0.0245358,0.0235839 ns: push-out -100.3, capture -100.3
- sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@typ at 2.11236,2.11236 ns: push-out -347.9, capture -346.9
- sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@typ at 0.0245358 ns: push-out 130.1, capture 109.8 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@typ at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@typ at 0.0245358 ns: push-out 142.9, capture 127.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@typ at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_2/D/hold_rising/fall_constraint@typ at 0.0245358,0.0235839 ns: push-out -23.5, capture -50.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/fall_constraint@typ at 2.11236,2.11236 ns: push-out -208.0, capture -223.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/rise_constraint@typ at 0.0245358,0.0235839 ns: push-out -42.8, capture -67.8 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/rise_constraint@typ at 2.11236,2.11236 ns: push-out -242.4, capture -263.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/fall_constraint@typ at 0.0245358,0.0235839 ns: push-out 119.6, capture 100.9 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/fall_constraint@typ at 2.11236,2.11236 ns: push-out 314.4, capture 289.9 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/rise_constraint@typ at 0.0245358,0.0235839 ns: push-out 116.5, capture 94.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/rise_constraint@typ at 2.11236,2.11236 ns: push-out 304.7, capture 296.3
- sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@typ at 0.0245358 ns: push-out 108.6, capture 99.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@typ at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@typ at 0.0245358,0.0235839 ns: push-out 124.6, capture 102.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@typ at 2.11236,2.11236 ns: push-out 359.7, capture 351.5
- sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@typ at 0.0245358,0.0235839 ns: push-out -101.5, capture -101.5
- sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@typ at 2.11236,2.11236 ns: push-out -350.4, capture -349.4
- sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@typ at 0.0245358 ns: push-out 136.6, capture 106.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@typ at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@typ at 0.0245358 ns: push-out 82.7, capture 83.0
- sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@typ at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@typ at 0.0245358,0.0235839 ns: push-out -20.7, capture -56.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@typ at 2.11236,2.11236 ns: push-out -201.8, capture -236.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@typ at 0.0245358,0.0235839 ns: push-out -47.0, capture -72.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@typ at 2.11236,2.11236 ns: push-out -248.8, capture -268.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@typ at 0.0245358,0.0235839 ns: push-out 118.0, capture 96.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@typ at 2.11236,2.11236 ns: push-out 310.9, capture 286.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@typ at 0.0245358,0.0235839 ns: push-out 123.2, capture 92.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@typ at 2.11236,2.11236 ns: push-out 305.1, capture 290.6
- sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@typ at 0.0245358 ns: push-out 84.9, capture 79.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@typ at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@typ at 0.0245358,0.0235839 ns: push-out 131.3, capture 100.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@typ at 2.11236,2.11236 ns: push-out 361.0, capture 345.0
- sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@typ at 0.0245358,0.0235839 ns: push-out -98.2, capture -98.2
- sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@typ at 2.11236,2.11236 ns: push-out -344.7, capture -343.7

Swaps of two tables (each written in the other's place): the swapped values at the sign check's point (from the tables) and at the direct gates' points (against their ngspice searches: the gate's two, the fixed points and every other grid-cell midpoint), and the two tables side by side at every grid point and grid-cell midpoint of both (ribboncap.liberty.swap_check):

- sg13g2_dfrbp_1 setup_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.0245358,2.11236 ns setup_rising rise_constraint would hold -141.76 ps against -23.33 ps, 59.21 x its allowance of 2.00 ps (caught at the sign check's point: no; at 100 of the direct gates' 133 points); the two tables differ by more than the allowance at 211 of the 288 grid points and grid-cell midpoints of both (most: 130.60 ps, 65.30 x the smaller allowance, at 0.0186,2.5074 ns)
- sg13g2_dfrbp_1 hold_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.0742927,2.11236 ns hold_rising rise_constraint would hold 168.69 ps against 35.52 ps, 66.59 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 119 of the direct gates' 133 points); the two tables differ by more than the allowance at 255 of the 288 grid points and grid-cell midpoints of both (most: 142.59 ps, 71.29 x the smaller allowance, at 0.0980015,2.5074 ns)
- sg13g2_dfrbp_1 setup_rising / hold_rising rise_constraint: a swap is caught: at the sign check's point 0.0186,0.0186 ns setup_rising rise_constraint would hold -42.26 ps against 120.20 ps, 76.89 x its allowance of 2.11 ps (caught at the sign check's point: yes; at 132 of the direct gates' 134 points); the two tables differ by more than the allowance at 286 of the 288 grid points and grid-cell midpoints of both (most: 154.23 ps, 77.11 x the smaller allowance, at 0.0186,0.0299033 ns)
- sg13g2_dfrbp_1 setup_rising / hold_rising fall_constraint: a swap is caught: at the direct gates' point 0.0742927,0.0379159 ns hold_rising fall_constraint would hold 134.15 ps against -37.62 ps, 85.89 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 134 of the direct gates' 134 points); the two tables differ by more than the allowance at 288 of the 288 grid points and grid-cell midpoints of both (most: 172.49 ps, 86.25 x the smaller allowance, at 0.0563196,0.0186 ns)
- sg13g2_dfrbp_1 recovery_rising / removal_rising rise_constraint: a swap is caught: at the direct gates' point 0.0245358,0.407239 ns removal_rising rise_constraint would hold 65.68 ps against -50.38 ps, 46.07 x its allowance of 2.52 ps (caught at the sign check's point: yes; at 131 of the direct gates' 132 points); the two tables differ by more than the allowance at 287 of the 288 grid points and grid-cell midpoints of both (most: 95.18 ps, 47.12 x the smaller allowance, at 0.0186,0.51636 ns)
- sg13g2_dfrbp_1 CLK min_pulse_width high pulse (rise_constraint) / low pulse (fall_constraint): a swap is caught: at the sign check's point 0.0186 ns min_pulse_width fall_constraint would hold 108.90 ps against 133.95 ps, 4.60 x its allowance of 5.45 ps (caught at the sign check's point: yes; at 5 of the direct gates' 16 points); the two tables differ by more than the allowance at 10 of the 32 grid points and grid-cell midpoints of both (most: 25.05 ps, 4.60 x the smaller allowance, at 0.0186 ns)
- sg13g2_dfrbp_2 setup_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.0245358,2.11236 ns setup_rising rise_constraint would hold -141.46 ps against -22.46 ps, 59.50 x its allowance of 2.00 ps (caught at the sign check's point: no; at 101 of the direct gates' 133 points); the two tables differ by more than the allowance at 219 of the 288 grid points and grid-cell midpoints of both (most: 131.18 ps, 65.59 x the smaller allowance, at 0.0186,2.5074 ns)
- sg13g2_dfrbp_2 hold_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.0742927,2.11236 ns hold_rising rise_constraint would hold 168.32 ps against 36.69 ps, 65.82 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 123 of the direct gates' 133 points); the two tables differ by more than the allowance at 264 of the 288 grid points and grid-cell midpoints of both (most: 140.97 ps, 70.49 x the smaller allowance, at 0.0980015,2.5074 ns)
- sg13g2_dfrbp_2 setup_rising / hold_rising rise_constraint: a swap is caught: at the sign check's point 0.0186,0.0186 ns setup_rising rise_constraint would hold -41.89 ps against 116.59 ps, 75.66 x its allowance of 2.09 ps (caught at the sign check's point: yes; at 133 of the direct gates' 134 points); the two tables differ by more than the allowance at 284 of the 288 grid points and grid-cell midpoints of both (most: 158.48 ps, 75.66 x the smaller allowance, at 0.0186,0.0186 ns)
- sg13g2_dfrbp_2 setup_rising / hold_rising fall_constraint: a swap is caught: at the direct gates' point 0.0742927,0.0379159 ns hold_rising fall_constraint would hold 134.25 ps against -39.59 ps, 86.92 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 134 of the direct gates' 134 points); the two tables differ by more than the allowance at 287 of the 288 grid points and grid-cell midpoints of both (most: 174.60 ps, 87.30 x the smaller allowance, at 0.0563196,0.0186 ns)
- sg13g2_dfrbp_2 recovery_rising / removal_rising rise_constraint: a swap is caught: at the direct gates' point 0.0245358,0.599369 ns removal_rising rise_constraint would hold 51.12 ps against -39.56 ps, 45.34 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 132 of the direct gates' 132 points); the two tables differ by more than the allowance at 288 of the 288 grid points and grid-cell midpoints of both (most: 96.33 ps, 45.75 x the smaller allowance, at 0.0186,0.51636 ns)
- sg13g2_dfrbp_2 CLK min_pulse_width high pulse (rise_constraint) / low pulse (fall_constraint): a swap is caught: at the direct gates' point 0.0663869 ns min_pulse_width fall_constraint would hold 149.42 ps against 132.38 ps, 2.57 x its allowance of 6.62 ps (caught at the sign check's point: yes; at 5 of the direct gates' 16 points); the two tables differ by more than the allowance at 11 of the 32 grid points and grid-cell midpoints of both (most: 16.34 ps, 2.50 x the smaller allowance, at 0.0563196 ns)
- sg13g2_dfrbpq_1 setup_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.0245358,2.11236 ns setup_rising rise_constraint would hold -143.14 ps against -23.47 ps, 59.84 x its allowance of 2.00 ps (caught at the sign check's point: no; at 96 of the direct gates' 133 points); the two tables differ by more than the allowance at 205 of the 288 grid points and grid-cell midpoints of both (most: 131.66 ps, 65.83 x the smaller allowance, at 0.0186,2.5074 ns)
- sg13g2_dfrbpq_1 hold_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.0742927,2.11236 ns hold_rising rise_constraint would hold 172.44 ps against 32.91 ps, 69.76 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 116 of the direct gates' 133 points); the two tables differ by more than the allowance at 246 of the 288 grid points and grid-cell midpoints of both (most: 149.66 ps, 74.83 x the smaller allowance, at 0.0980015,2.5074 ns)
- sg13g2_dfrbpq_1 setup_rising / hold_rising rise_constraint: a swap is caught: at the sign check's point 0.0186,0.0186 ns setup_rising rise_constraint would hold -46.06 ps against 123.41 ps, 73.59 x its allowance of 2.30 ps (caught at the sign check's point: yes; at 132 of the direct gates' 134 points); the two tables differ by more than the allowance at 285 of the 288 grid points and grid-cell midpoints of both (most: 161.18 ps, 74.56 x the smaller allowance, at 0.0186,0.0299033 ns)
- sg13g2_dfrbpq_1 setup_rising / hold_rising fall_constraint: a swap is caught: at the direct gates' point 0.0742927,0.0235839 ns hold_rising fall_constraint would hold 139.21 ps against -42.21 ps, 85.96 x its allowance of 2.11 ps (caught at the sign check's point: yes; at 133 of the direct gates' 134 points); the two tables differ by more than the allowance at 287 of the 288 grid points and grid-cell midpoints of both (most: 181.28 ps, 86.16 x the smaller allowance, at 0.0742927,0.0235839 ns)
- sg13g2_dfrbpq_1 recovery_rising / removal_rising rise_constraint: a swap is caught: at the direct gates' point 0.0426946,0.599369 ns removal_rising rise_constraint would hold 58.64 ps against -42.43 ps, 47.64 x its allowance of 2.12 ps (caught at the sign check's point: yes; at 131 of the direct gates' 132 points); the two tables differ by more than the allowance at 287 of the 288 grid points and grid-cell midpoints of both (most: 103.72 ps, 47.93 x the smaller allowance, at 0.0323658,0.51636 ns)
- sg13g2_dfrbpq_1 CLK min_pulse_width high pulse (rise_constraint) / low pulse (fall_constraint): a swap is caught: at the sign check's point 0.0186 ns min_pulse_width fall_constraint would hold 81.59 ps against 137.03 ps, 13.59 x its allowance of 4.08 ps (caught at the sign check's point: yes; at 7 of the direct gates' 17 points); the two tables differ by more than the allowance at 12 of the 33 grid points and grid-cell midpoints of both (most: 55.44 ps, 13.59 x the smaller allowance, at 0.0186 ns)

Step convergence at PVT typ (the direct gate's searches and decks rerun at half the maximum step; an accuracy gate):

- accuracy.step_convergence.delay.typ: worst |half-step - full-step| / allowance 0.4989 against 1 (met; worst item sg13g2_inv_1/A->Y/rise_transition@0.0228531ns,0.00130047fF)
- accuracy.step_convergence.constraints.typ: worst |half-step - full-step| / allowance 0.4664 against 1 (met; worst item sg13g2_dfrbp_1/D/setup_rising/rise_constraint@typ@gate:2.11236,2.11236)

### PVT slow

Liberty `ribboncap_spine_slow.lib` on the index of the kit's own delay tables of each cell (template TIMING_DELAY_7x7ds1), each interval of both axes cut into the fewest geometric steps, at least 2, of ratio at most 1.7 (input transition) and 1.7 (load) (sg13g2_inv_1: 15 x 17, loads up to 0.3 pF; sg13g2_buf_4: 15 x 20, loads up to 1.2 pF; sg13g2_dfrbp_1: 15 x 17, loads up to 0.3 pF; sg13g2_dfrbp_2: 15 x 19, loads up to 0.6 pF; sg13g2_dfrbpq_1: 15 x 17, loads up to 0.3 pF; sg13g2_nand2_1: 15 x 17, loads up to 0.3 pF).

- accuracy.lib_kit_median.slow: largest per-table median |rel error| against the kit 0.06321 against 0.25 (met; worst item sg13g2_buf_4/X/A/cell_fall)
- accuracy.lib_direct_worst.slow: worst |error|/max(rel*ref, abs) 0.1239 against 1 (met; worst item sg13g2_inv_1/A->Y/fall_transition@2.11236,0.264034)
- accuracy.lib_direct_midpoints.slow: worst |error|/max(rel*ref, abs) 0.2809 against 1 (met; worst item sg13g2_inv_1/A->Y/fall_transition@0.078622,0.00629085)
- check.pincap_independent.slow: worst |error|/max(rel*ref, abs) 0.3897 against 1 (met; worst item sg13g2_dfrbp_2/RESET_B/fall_capacitance)
- check.lib_edges.slow: worst |error|/max(rel*ref, abs) 0.1432 against 1 (met; worst item sg13g2_dfrbpq_1/CLK->Q/fall_transition)

| table | median |rel error| against the kit |
|---|---|
| sg13g2_buf_4/X/A/cell_fall | 6.3 % (limit 25 %) |
| sg13g2_buf_4/X/A/cell_rise | 5.8 % (limit 25 %) |
| sg13g2_buf_4/X/A/fall_transition | 2.4 % (limit 25 %) |
| sg13g2_buf_4/X/A/rise_transition | 1.7 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/cell_fall | 3.7 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/cell_rise | 2.7 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/fall_transition | 0.7 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/rise_transition | 0.6 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/RESET_B/cell_fall | 3.5 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/RESET_B/fall_transition | 0.7 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/cell_fall | 3.0 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/cell_rise | 3.4 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/fall_transition | 1.6 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/rise_transition | 0.8 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/RESET_B/cell_rise | 3.3 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/RESET_B/rise_transition | 0.8 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/cell_fall | 5.3 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/cell_rise | 4.8 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/fall_transition | 1.7 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/rise_transition | 1.4 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/RESET_B/cell_fall | 5.0 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/RESET_B/fall_transition | 1.8 % (limit 25 %) |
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
| sg13g2_inv_1/Y/A/fall_transition | 5.3 % (limit 25 %) |
| sg13g2_inv_1/Y/A/rise_transition | 2.6 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/cell_fall | 3.5 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/cell_rise | 3.6 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/fall_transition | 2.3 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/rise_transition | 2.3 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/cell_fall | 2.9 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/cell_rise | 3.5 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/fall_transition | 1.9 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/rise_transition | 2.5 % (limit 25 %) |

Direct gate worst item: sg13g2_inv_1/A->Y/fall_transition@2.11236,0.264034: Liberty 1403.5 ps, ngspice 1394.8 ps, error 8.6 ps (0.12 of its allowance). Worst per gate point (error over allowance; the first point lies in the first interval of both axes, the second in the last):
- sg13g2_buf_4 at 0.0228531,0.00128681: 0.05 (sg13g2_buf_4/A->X/cell_fall@0.0228531,0.00128681)
- sg13g2_buf_4 at 2.11236,1.05613: 0.03 (sg13g2_buf_4/A->X/cell_fall@2.11236,1.05613)
- sg13g2_dfrbp_1 at 0.0228531,0.00130047: 0.03 (sg13g2_dfrbp_1/CLK->Q/rise_transition@0.0228531,0.00130047)
- sg13g2_dfrbp_1 at 2.11236,0.264034: 0.04 (sg13g2_dfrbp_1/RESET_B->Q/cell_fall@2.11236,0.264034)
- sg13g2_dfrbp_2 at 0.0228531,0.00127172: 0.01 (sg13g2_dfrbp_2/CLK->Q_N/fall_transition@0.0228531,0.00127172)
- sg13g2_dfrbp_2 at 2.11236,0.528067: 0.03 (sg13g2_dfrbp_2/RESET_B->Q/cell_fall@2.11236,0.528067)
- sg13g2_dfrbpq_1 at 0.0228531,0.00130047: 0.01 (sg13g2_dfrbpq_1/CLK->Q/rise_transition@0.0228531,0.00130047)
- sg13g2_dfrbpq_1 at 2.11236,0.264034: 0.04 (sg13g2_dfrbpq_1/RESET_B->Q/cell_fall@2.11236,0.264034)
- sg13g2_inv_1 at 0.0228531,0.00130047: 0.02 (sg13g2_inv_1/A->Y/cell_rise@0.0228531,0.00130047)
- sg13g2_inv_1 at 2.11236,0.264034: 0.12 (sg13g2_inv_1/A->Y/fall_transition@2.11236,0.264034)
- sg13g2_nand2_1 at 0.0228531,0.00130047: 0.03 (sg13g2_nand2_1/A->Y/fall_transition@0.0228531,0.00130047)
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
| sg13g2_inv_1/A | 3.555 fF | 3.557 fF | 3.530 fF | 2.703 fF | -0.1 % (a swap cannot be seen) |
| sg13g2_nand2_1/A | 3.555 fF | 3.559 fF | 3.570 fF | 2.722 fF | -0.1 % (a swap cannot be seen) |
| sg13g2_nand2_1/B | 3.496 fF | 3.430 fF | 3.533 fF | 2.787 fF | +1.9 % (a swap cannot be seen) |

The AC admittance gives one capacitance per pin, so the independent check cannot see rise_capacitance and fall_capacitance swapped on any pin; where the two differ by at most its allowance (25 %), marked above, a swap also moves no value by more than that allowance.

Yosys mapping with this Liberty: sg13g2_dfrbpq_1 x3, sg13g2_inv_1 x3, sg13g2_nand2_1 x4

Other output open at PVT slow (not the tables' condition: the tables hold with Q and Q_N carrying the same load; here each output is measured with the other open, at every load of the smallest transition and the smallest and largest load of the largest; a figure, listed where it misses, not a gate):

- sg13g2_dfrbp_1: worst 0.792 x max(5 %, 2 ps) (sg13g2_dfrbp_1/CLK->Q/cell_rise@0.0186ns,13.84fF: written 329.39 ps, other output open 342.97 ps); 0 of 228 values past it.
- sg13g2_dfrbp_2: worst 1.59 x max(5 %, 2 ps) (sg13g2_dfrbp_2/CLK->Q/rise_transition@0.0186ns,6.841fF: written 48.62 ps, other output open 45.03 ps); 9 of 252 values past it (on the unmet list).

#### Constraint arcs at PVT slow

Constraint criterion (push-out, written): the least offset of the constrained edge from the related edge (input thresholds, in the safe direction) at which the flop takes the right value with its output delay at most 1.1 x its delay with the constrained edge settled 2 ns plus both ramps away; removal: the output stays within 0.1 of the supply from its held rail; min_pulse_width: at least the full-swing pulse. Search: a bracket of a failing and a passing offset at most 0.125 ps wide, the value where CLK->Q minus its limit crosses 0 in it; removal: halvings to 1 ps, the last passing offset; plain capture (reported only): halvings to 2 ps. Output load: the smallest load of the cell's delay grid; transient maximum step 20 ps with .option chgtol=1e-18 trtol=1. The flop holds the opposite value before each measured edge, whose ramps start 0.5 ns after the last edge that set it.

| arc | kit median | direct worst (of allowance) | midpoints worst | sign check (v +- a, ps) | written? |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@slow | 1.0 % | 0.00 | 0.08 | 221.8 +- 11.1: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@slow | 1.0 % | 0.01 | 0.26 | 172.2 +- 8.6: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/hold_rising/fall_constraint@slow | 13.4 % | 0.28 | 0.86 | -28.7 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@slow | 9.9 % | 0.24 | 0.47 | -64.4 +- 3.2: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/setup_rising/fall_constraint@slow | 4.1 % | 0.44 | 0.61 | 195.1 +- 9.8: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/setup_rising/rise_constraint@slow | 4.3 % | 0.09 | 0.49 | 207.3 +- 10.4: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@slow | 1.0 % | 0.15 | 0.55 | 154.0 +- 7.7: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@slow | 4.3 % | 0.02 | 0.47 | 219.9 +- 11.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@slow | 3.3 % | 0.04 | 0.50 | -170.4 +- 8.5: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@slow | 1.0 % | 0.00 | 0.08 | 216.2 +- 10.8: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@slow | 1.0 % | 0.00 | 0.15 | 224.4 +- 11.2: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/hold_rising/fall_constraint@slow | 10.5 % | 0.24 | 0.85 | -31.8 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/hold_rising/rise_constraint@slow | 13.1 % | 0.24 | 0.48 | -63.8 +- 3.2: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/setup_rising/fall_constraint@slow | 3.7 % | 0.44 | 0.60 | 195.1 +- 9.8: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/setup_rising/rise_constraint@slow | 3.6 % | 0.09 | 0.47 | 201.6 +- 10.1: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@slow | 1.0 % | 0.14 | 0.45 | 171.4 +- 8.6: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@slow | 3.6 % | 0.02 | 0.45 | 214.2 +- 10.7: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@slow | 3.3 % | 0.04 | 0.50 | -171.8 +- 8.6: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@slow | 1.0 % | 0.00 | 0.10 | 226.2 +- 11.3: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@slow | 1.0 % | 0.02 | 0.09 | 128.5 +- 6.4: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@slow | 13.8 % | 0.28 | 0.84 | -27.6 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@slow | 10.1 % | 0.22 | 0.42 | -71.7 +- 3.6: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@slow | 4.0 % | 0.46 | 0.65 | 192.9 +- 9.6: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@slow | 4.5 % | 0.09 | 0.49 | 212.0 +- 10.6: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@slow | 1.0 % | 0.03 | 0.61 | 131.4 +- 6.6: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@slow | 5.0 % | 0.03 | 0.45 | 224.5 +- 11.2: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@slow | 2.9 % | 0.04 | 0.50 | -166.9 +- 8.3: inside meets, outside misses | yes |

Written (push-out) and plain-capture criterion at the direct gate's points (ps):

- sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@slow at 0.0245358 ns: push-out 221.3, capture 174.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@slow at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@slow at 0.0245358 ns: push-out 172.3, capture 172.4
- sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@slow at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_1/D/hold_rising/fall_constraint@slow at 0.0245358,0.0235839 ns: push-out -29.3, capture -82.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/fall_constraint@slow at 2.11236,2.11236 ns: push-out -263.9, capture -311.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/rise_constraint@slow at 0.0245358,0.0235839 ns: push-out -65.4, capture -118.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/rise_constraint@slow at 2.11236,2.11236 ns: push-out -359.9, capture -401.8 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/fall_constraint@slow at 0.0245358,0.0235839 ns: push-out 195.4, capture 156.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/fall_constraint@slow at 2.11236,2.11236 ns: push-out 435.7, capture 396.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/rise_constraint@slow at 0.0245358,0.0235839 ns: push-out 207.0, capture 158.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/rise_constraint@slow at 2.11236,2.11236 ns: push-out 475.3, capture 449.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@slow at 0.0245358 ns: push-out 154.7, capture 140.8 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@slow at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@slow at 0.0245358,0.0235839 ns: push-out 219.9, capture 171.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@slow at 2.11236,2.11236 ns: push-out 527.2, capture 503.2
- sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@slow at 0.0245358,0.0235839 ns: push-out -170.1, capture -170.1
- sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@slow at 2.11236,2.11236 ns: push-out -501.4, capture -501.9
- sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@slow at 0.0245358 ns: push-out 215.8, capture 176.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@slow at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@slow at 0.0245358 ns: push-out 224.5, capture 199.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@slow at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_2/D/hold_rising/fall_constraint@slow at 0.0245358,0.0235839 ns: push-out -32.3, capture -77.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/fall_constraint@slow at 2.11236,2.11236 ns: push-out -263.6, capture -305.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/rise_constraint@slow at 0.0245358,0.0235839 ns: push-out -64.7, capture -116.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/rise_constraint@slow at 2.11236,2.11236 ns: push-out -356.9, capture -398.8 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/fall_constraint@slow at 0.0245358,0.0235839 ns: push-out 195.5, capture 159.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/fall_constraint@slow at 2.11236,2.11236 ns: push-out 436.8, capture 399.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/rise_constraint@slow at 0.0245358,0.0235839 ns: push-out 201.3, capture 160.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/rise_constraint@slow at 2.11236,2.11236 ns: push-out 476.0, capture 453.3
- sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@slow at 0.0245358 ns: push-out 171.9, capture 156.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@slow at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@slow at 0.0245358,0.0235839 ns: push-out 214.2, capture 173.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@slow at 2.11236,2.11236 ns: push-out 527.8, capture 506.9
- sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@slow at 0.0245358,0.0235839 ns: push-out -172.2, capture -172.2
- sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@slow at 2.11236,2.11236 ns: push-out -504.7, capture -505.3
- sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@slow at 0.0245358 ns: push-out 225.6, capture 171.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@slow at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@slow at 0.0245358 ns: push-out 129.2, capture 129.4
- sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@slow at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@slow at 0.0245358,0.0235839 ns: push-out -28.2, capture -89.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@slow at 2.11236,2.11236 ns: push-out -258.0, capture -321.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@slow at 0.0245358,0.0235839 ns: push-out -72.6, capture -122.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@slow at 2.11236,2.11236 ns: push-out -367.5, capture -406.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@slow at 0.0245358,0.0235839 ns: push-out 193.2, capture 152.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@slow at 2.11236,2.11236 ns: push-out 432.3, capture 391.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@slow at 0.0245358,0.0235839 ns: push-out 211.5, capture 155.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@slow at 2.11236,2.11236 ns: push-out 477.9, capture 444.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@slow at 0.0245358 ns: push-out 132.6, capture 121.9 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@slow at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@slow at 0.0245358,0.0235839 ns: push-out 224.5, capture 168.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@slow at 2.11236,2.11236 ns: push-out 529.4, capture 497.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@slow at 0.0245358,0.0235839 ns: push-out -167.2, capture -167.2
- sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@slow at 2.11236,2.11236 ns: push-out -496.1, capture -495.1

Swaps of two tables (each written in the other's place): the swapped values at the sign check's point (from the tables) and at the direct gates' points (against their ngspice searches: the gate's two, the fixed points and every other grid-cell midpoint), and the two tables side by side at every grid point and grid-cell midpoint of both (ribboncap.liberty.swap_check):

- sg13g2_dfrbp_1 setup_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.0245358,2.11236 ns setup_rising rise_constraint would hold -172.93 ps against 5.31 ps, 89.12 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 85 of the direct gates' 133 points); the two tables differ by more than the allowance at 181 of the 288 grid points and grid-cell midpoints of both (most: 196.34 ps, 98.17 x the smaller allowance, at 0.0186,2.5074 ns)
- sg13g2_dfrbp_1 hold_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.129276,2.11236 ns hold_rising rise_constraint would hold 215.06 ps against 22.29 ps, 96.38 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 118 of the direct gates' 133 points); the two tables differ by more than the allowance at 255 of the 288 grid points and grid-cell midpoints of both (most: 205.69 ps, 102.85 x the smaller allowance, at 0.170532,2.5074 ns)
- sg13g2_dfrbp_1 setup_rising / hold_rising rise_constraint: a swap is caught: at the direct gates' point 0.0245358,0.157557 ns hold_rising rise_constraint would hold 157.12 ps against -37.75 ps, 97.43 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 134 of the direct gates' 134 points); the two tables differ by more than the allowance at 288 of the 288 grid points and grid-cell midpoints of both (most: 202.91 ps, 101.02 x the smaller allowance, at 0.0186,0.124261 ns)
- sg13g2_dfrbp_1 setup_rising / hold_rising fall_constraint: a swap is caught: at the direct gates' point 0.0426946,0.0235839 ns hold_rising fall_constraint would hold 203.53 ps against -37.50 ps, 120.51 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 134 of the direct gates' 134 points); the two tables differ by more than the allowance at 286 of the 288 grid points and grid-cell midpoints of both (most: 241.06 ps, 120.53 x the smaller allowance, at 0.0426946,0.0235839 ns)
- sg13g2_dfrbp_1 recovery_rising / removal_rising rise_constraint: a swap is caught: at the direct gates' point 0.0245358,1.08808 ns removal_rising rise_constraint would hold 74.37 ps against -51.13 ps, 49.09 x its allowance of 2.56 ps (caught at the sign check's point: yes; at 132 of the direct gates' 132 points); the two tables differ by more than the allowance at 287 of the 288 grid points and grid-cell midpoints of both (most: 110.81 ps, 49.69 x the smaller allowance, at 0.0323658,1.263 ns)
- sg13g2_dfrbp_1 CLK min_pulse_width high pulse (rise_constraint) / low pulse (fall_constraint): a swap is caught: at the sign check's point 0.0186 ns min_pulse_width fall_constraint would hold 172.17 ps against 221.77 ps, 5.76 x its allowance of 8.61 ps (caught at the sign check's point: yes; at 6 of the direct gates' 16 points); the two tables differ by more than the allowance at 12 of the 32 grid points and grid-cell midpoints of both (most: 49.60 ps, 5.76 x the smaller allowance, at 0.0186 ns)
- sg13g2_dfrbp_2 setup_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.0245358,2.11236 ns setup_rising rise_constraint would hold -172.52 ps against 6.21 ps, 89.36 x its allowance of 2.00 ps (caught at the sign check's point: no; at 83 of the direct gates' 133 points); the two tables differ by more than the allowance at 182 of the 288 grid points and grid-cell midpoints of both (most: 197.02 ps, 98.51 x the smaller allowance, at 0.0186,2.5074 ns)
- sg13g2_dfrbp_2 hold_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.129276,2.11236 ns hold_rising rise_constraint would hold 214.76 ps against 24.29 ps, 95.23 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 124 of the direct gates' 133 points); the two tables differ by more than the allowance at 266 of the 288 grid points and grid-cell midpoints of both (most: 203.39 ps, 101.69 x the smaller allowance, at 0.170532,2.5074 ns)
- sg13g2_dfrbp_2 setup_rising / hold_rising rise_constraint: a swap is caught: at the direct gates' point 0.0426946,0.157557 ns hold_rising rise_constraint would hold 160.64 ps against -42.59 ps, 95.44 x its allowance of 2.13 ps (caught at the sign check's point: yes; at 134 of the direct gates' 134 points); the two tables differ by more than the allowance at 288 of the 288 grid points and grid-cell midpoints of both (most: 197.26 ps, 98.63 x the smaller allowance, at 0.0186,0.124261 ns)
- sg13g2_dfrbp_2 setup_rising / hold_rising fall_constraint: a swap is caught: at the direct gates' point 0.0426946,0.0235839 ns hold_rising fall_constraint would hold 203.56 ps against -40.47 ps, 120.59 x its allowance of 2.02 ps (caught at the sign check's point: yes; at 134 of the direct gates' 134 points); the two tables differ by more than the allowance at 284 of the 288 grid points and grid-cell midpoints of both (most: 244.09 ps, 120.46 x the smaller allowance, at 0.0426946,0.0235839 ns)
- sg13g2_dfrbp_2 recovery_rising / removal_rising rise_constraint: a swap is caught: at the direct gates' point 0.0426946,1.4992 ns removal_rising rise_constraint would hold 57.68 ps against -39.33 ps, 48.50 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 132 of the direct gates' 132 points); the two tables differ by more than the allowance at 287 of the 288 grid points and grid-cell midpoints of both (most: 101.39 ps, 49.44 x the smaller allowance, at 0.0186,1.263 ns)
- sg13g2_dfrbp_2 CLK min_pulse_width high pulse (rise_constraint) / low pulse (fall_constraint): a swap is caught: at the direct gates' point 0.11276 ns min_pulse_width fall_constraint would hold 237.29 ps against 219.60 ps, 1.61 x its allowance of 10.98 ps (caught at the sign check's point: no; at 4 of the direct gates' 16 points); the two tables differ by more than the allowance at 9 of the 32 grid points and grid-cell midpoints of both (most: 17.33 ps, 1.54 x the smaller allowance, at 0.12974 ns)
- sg13g2_dfrbpq_1 setup_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.0245358,2.11236 ns setup_rising rise_constraint would hold -175.05 ps against 5.78 ps, 90.42 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 86 of the direct gates' 133 points); the two tables differ by more than the allowance at 185 of the 288 grid points and grid-cell midpoints of both (most: 198.76 ps, 99.38 x the smaller allowance, at 0.0186,2.5074 ns)
- sg13g2_dfrbpq_1 hold_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.0742927,2.11236 ns hold_rising rise_constraint would hold 241.90 ps against 38.60 ps, 101.65 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 122 of the direct gates' 133 points); the two tables differ by more than the allowance at 259 of the 288 grid points and grid-cell midpoints of both (most: 214.33 ps, 107.17 x the smaller allowance, at 0.170532,2.5074 ns)
- sg13g2_dfrbpq_1 setup_rising / hold_rising rise_constraint: a swap is caught: at the direct gates' point 0.0245358,0.157557 ns hold_rising rise_constraint would hold 159.45 ps against -45.98 ps, 89.35 x its allowance of 2.30 ps (caught at the sign check's point: yes; at 134 of the direct gates' 134 points); the two tables differ by more than the allowance at 287 of the 288 grid points and grid-cell midpoints of both (most: 185.81 ps, 92.91 x the smaller allowance, at 0.0186,0.199775 ns)
- sg13g2_dfrbpq_1 setup_rising / hold_rising fall_constraint: a swap is caught: at the direct gates' point 0.0426946,0.0235839 ns hold_rising fall_constraint would hold 201.29 ps against -36.36 ps, 118.82 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 134 of the direct gates' 134 points); the two tables differ by more than the allowance at 287 of the 288 grid points and grid-cell midpoints of both (most: 244.58 ps, 121.93 x the smaller allowance, at 0.0563196,0.0299033 ns)
- sg13g2_dfrbpq_1 recovery_rising / removal_rising rise_constraint: a swap is caught: at the direct gates' point 0.0245358,1.08808 ns removal_rising rise_constraint would hold 74.88 ps against -47.74 ps, 51.37 x its allowance of 2.39 ps (caught at the sign check's point: yes; at 132 of the direct gates' 132 points); the two tables differ by more than the allowance at 288 of the 288 grid points and grid-cell midpoints of both (most: 107.96 ps, 52.43 x the smaller allowance, at 0.0323658,1.263 ns)
- sg13g2_dfrbpq_1 CLK min_pulse_width high pulse (rise_constraint) / low pulse (fall_constraint): a swap is caught: at the sign check's point 0.0186 ns min_pulse_width fall_constraint would hold 128.46 ps against 226.23 ps, 15.22 x its allowance of 6.42 ps (caught at the sign check's point: yes; at 8 of the direct gates' 17 points); the two tables differ by more than the allowance at 14 of the 33 grid points and grid-cell midpoints of both (most: 97.77 ps, 15.22 x the smaller allowance, at 0.0186 ns)

Step convergence at PVT slow (the direct gate's searches and decks rerun at half the maximum step; an accuracy gate):

- accuracy.step_convergence.delay.slow: worst |half-step - full-step| / allowance 0.6081 against 1 (met; worst item sg13g2_nand2_1/A->Y/rise_transition@0.0228531ns,0.00130047fF)
- accuracy.step_convergence.constraints.slow: worst |half-step - full-step| / allowance 0.7157 against 1 (met; worst item sg13g2_dfrbp_2/D/hold_rising/fall_constraint@slow@gate:2.11236,2.11236)

### PVT fast

Liberty `ribboncap_spine_fast.lib` on the index of the kit's own delay tables of each cell (template TIMING_DELAY_7x7ds1), each interval of both axes cut into the fewest geometric steps, at least 2, of ratio at most 1.7 (input transition) and 1.7 (load) (sg13g2_inv_1: 15 x 17, loads up to 0.3 pF; sg13g2_buf_4: 15 x 20, loads up to 1.2 pF; sg13g2_dfrbp_1: 15 x 17, loads up to 0.3 pF; sg13g2_dfrbp_2: 15 x 19, loads up to 0.6 pF; sg13g2_dfrbpq_1: 15 x 17, loads up to 0.3 pF; sg13g2_nand2_1: 15 x 17, loads up to 0.3 pF).

- accuracy.lib_kit_median.fast: largest per-table median |rel error| against the kit 0.0666 against 0.25 (met; worst item sg13g2_buf_4/X/A/cell_fall)
- accuracy.lib_direct_worst.fast: worst |error|/max(rel*ref, abs) 0.1357 against 1 (met; worst item sg13g2_nand2_1/A->Y/cell_rise@2.11236,0.264034)
- accuracy.lib_direct_midpoints.fast: worst |error|/max(rel*ref, abs) 0.2837 against 1 (met; worst item sg13g2_nand2_1/A->Y/cell_rise@2.11236,0.0179935)
- check.pincap_independent.fast: worst |error|/max(rel*ref, abs) 0.3261 against 1 (met; worst item sg13g2_dfrbpq_1/RESET_B/fall_capacitance)
- check.lib_edges.fast: worst |error|/max(rel*ref, abs) 0.4769 against 1 (met; worst item sg13g2_dfrbpq_1/CLK->Q/fall_transition)

| table | median |rel error| against the kit |
|---|---|
| sg13g2_buf_4/X/A/cell_fall | 6.7 % (limit 25 %) |
| sg13g2_buf_4/X/A/cell_rise | 4.4 % (limit 25 %) |
| sg13g2_buf_4/X/A/fall_transition | 3.8 % (limit 25 %) |
| sg13g2_buf_4/X/A/rise_transition | 2.7 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/cell_fall | 3.4 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/cell_rise | 2.5 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/fall_transition | 1.4 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/CLK/rise_transition | 1.0 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/RESET_B/cell_fall | 3.4 % (limit 25 %) |
| sg13g2_dfrbp_1/Q/RESET_B/fall_transition | 1.4 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/cell_fall | 3.1 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/cell_rise | 3.1 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/fall_transition | 2.6 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/CLK/rise_transition | 1.4 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/RESET_B/cell_rise | 3.0 % (limit 25 %) |
| sg13g2_dfrbp_1/Q_N/RESET_B/rise_transition | 1.4 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/cell_fall | 5.1 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/cell_rise | 4.6 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/fall_transition | 2.9 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/CLK/rise_transition | 2.4 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/RESET_B/cell_fall | 4.7 % (limit 25 %) |
| sg13g2_dfrbp_2/Q/RESET_B/fall_transition | 2.8 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/cell_fall | 4.1 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/cell_rise | 4.0 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/fall_transition | 4.0 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/CLK/rise_transition | 2.2 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/RESET_B/cell_rise | 3.6 % (limit 25 %) |
| sg13g2_dfrbp_2/Q_N/RESET_B/rise_transition | 2.2 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/cell_fall | 3.2 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/cell_rise | 2.2 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/fall_transition | 1.4 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/CLK/rise_transition | 0.8 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/RESET_B/cell_fall | 3.3 % (limit 25 %) |
| sg13g2_dfrbpq_1/Q/RESET_B/fall_transition | 1.3 % (limit 25 %) |
| sg13g2_inv_1/Y/A/cell_fall | 4.0 % (limit 25 %) |
| sg13g2_inv_1/Y/A/cell_rise | 3.1 % (limit 25 %) |
| sg13g2_inv_1/Y/A/fall_transition | 4.9 % (limit 25 %) |
| sg13g2_inv_1/Y/A/rise_transition | 4.6 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/cell_fall | 4.0 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/cell_rise | 3.8 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/fall_transition | 3.9 % (limit 25 %) |
| sg13g2_nand2_1/Y/A/rise_transition | 4.7 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/cell_fall | 3.4 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/cell_rise | 3.7 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/fall_transition | 3.3 % (limit 25 %) |
| sg13g2_nand2_1/Y/B/rise_transition | 4.8 % (limit 25 %) |

Direct gate worst item: sg13g2_nand2_1/A->Y/cell_rise@2.11236,0.264034: Liberty 1246.6 ps, ngspice 1255.1 ps, error -8.5 ps (0.14 of its allowance). Worst per gate point (error over allowance; the first point lies in the first interval of both axes, the second in the last):
- sg13g2_buf_4 at 0.0228531,0.00128681: 0.01 (sg13g2_buf_4/A->X/cell_fall@0.0228531,0.00128681)
- sg13g2_buf_4 at 2.11236,1.05613: 0.04 (sg13g2_buf_4/A->X/cell_fall@2.11236,1.05613)
- sg13g2_dfrbp_1 at 0.0228531,0.00130047: 0.01 (sg13g2_dfrbp_1/CLK->Q_N/fall_transition@0.0228531,0.00130047)
- sg13g2_dfrbp_1 at 2.11236,0.264034: 0.03 (sg13g2_dfrbp_1/RESET_B->Q/cell_fall@2.11236,0.264034)
- sg13g2_dfrbp_2 at 0.0228531,0.00127172: 0.01 (sg13g2_dfrbp_2/CLK->Q_N/fall_transition@0.0228531,0.00127172)
- sg13g2_dfrbp_2 at 2.11236,0.528067: 0.03 (sg13g2_dfrbp_2/RESET_B->Q/cell_fall@2.11236,0.528067)
- sg13g2_dfrbpq_1 at 0.0228531,0.00130047: 0.01 (sg13g2_dfrbpq_1/CLK->Q/rise_transition@0.0228531,0.00130047)
- sg13g2_dfrbpq_1 at 2.11236,0.264034: 0.03 (sg13g2_dfrbpq_1/RESET_B->Q/cell_fall@2.11236,0.264034)
- sg13g2_inv_1 at 0.0228531,0.00130047: 0.07 (sg13g2_inv_1/A->Y/cell_rise@0.0228531,0.00130047)
- sg13g2_inv_1 at 2.11236,0.264034: 0.13 (sg13g2_inv_1/A->Y/cell_rise@2.11236,0.264034)
- sg13g2_nand2_1 at 0.0228531,0.00130047: 0.10 (sg13g2_nand2_1/A->Y/cell_rise@0.0228531,0.00130047)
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

Other output open at PVT fast (not the tables' condition: the tables hold with Q and Q_N carrying the same load; here each output is measured with the other open, at every load of the smallest transition and the smallest and largest load of the largest; a figure, listed where it misses, not a gate):

- sg13g2_dfrbp_1: worst 0.79 x max(5 %, 2 ps) (sg13g2_dfrbp_1/CLK->Q/cell_rise@0.0186ns,13.84fF: written 139.58 ps, other output open 145.32 ps); 0 of 228 values past it.
- sg13g2_dfrbp_2: worst 1.22 x max(5 %, 2 ps) (sg13g2_dfrbp_2/CLK->Q/cell_rise@0.0186ns,46.8fF: written 181.25 ps, other output open 192.98 ps); 6 of 252 values past it (on the unmet list).

#### Constraint arcs at PVT fast

Constraint criterion (push-out, written): the least offset of the constrained edge from the related edge (input thresholds, in the safe direction) at which the flop takes the right value with its output delay at most 1.1 x its delay with the constrained edge settled 2 ns plus both ramps away; removal: the output stays within 0.1 of the supply from its held rail; min_pulse_width: at least the full-swing pulse. Search: a bracket of a failing and a passing offset at most 0.125 ps wide, the value where CLK->Q minus its limit crosses 0 in it; removal: halvings to 1 ps, the last passing offset; plain capture (reported only): halvings to 2 ps. Output load: the smallest load of the cell's delay grid; transient maximum step 20 ps with .option chgtol=1e-18 trtol=1. The flop holds the opposite value before each measured edge, whose ramps start 0.5 ns after the last edge that set it.

| arc | kit median | direct worst (of allowance) | midpoints worst | sign check (v +- a, ps) | written? |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@fast | 1.0 % | 0.03 | 0.12 | 87.9 +- 4.4: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@fast | 1.0 % | 0.07 | 0.14 | 72.4 +- 3.6: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/hold_rising/fall_constraint@fast | 4.8 % | 0.31 | 0.55 | -13.6 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@fast | 3.9 % | 0.21 | 0.44 | -31.1 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/setup_rising/fall_constraint@fast | 5.2 % | 0.21 | 0.46 | 71.4 +- 3.6: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/D/setup_rising/rise_constraint@fast | 6.0 % | 0.13 | 0.27 | 79.3 +- 4.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@fast | 1.0 % | 0.09 | 0.33 | 65.1 +- 3.3: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@fast | 8.0 % | 0.02 | 0.20 | 84.7 +- 4.2: inside meets, outside misses | yes |
| sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@fast | 6.7 % | 0.07 | 0.50 | -66.5 +- 3.3: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@fast | 1.0 % | 0.03 | 0.11 | 85.7 +- 4.3: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@fast | 1.0 % | 0.03 | 0.10 | 92.9 +- 4.6: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/hold_rising/fall_constraint@fast | 4.1 % | 0.31 | 0.56 | -14.8 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/hold_rising/rise_constraint@fast | 3.3 % | 0.22 | 0.43 | -31.0 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/setup_rising/fall_constraint@fast | 5.2 % | 0.21 | 0.46 | 71.4 +- 3.6: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/D/setup_rising/rise_constraint@fast | 5.2 % | 0.11 | 0.26 | 77.1 +- 3.9: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@fast | 1.0 % | 0.06 | 0.27 | 73.3 +- 3.7: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@fast | 7.4 % | 0.03 | 0.20 | 82.5 +- 4.1: inside meets, outside misses | yes |
| sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@fast | 6.2 % | 0.07 | 0.50 | -67.2 +- 3.4: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@fast | 1.0 % | 0.02 | 0.13 | 89.4 +- 4.5: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@fast | 1.0 % | 0.12 | 0.26 | 55.6 +- 2.8: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@fast | 8.2 % | 0.32 | 0.56 | -13.6 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@fast | 3.3 % | 0.21 | 0.44 | -33.3 +- 2.0: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@fast | 4.8 % | 0.19 | 0.47 | 70.4 +- 3.5: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@fast | 6.4 % | 0.11 | 0.24 | 80.9 +- 4.0: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@fast | 1.0 % | 0.13 | 0.42 | 55.4 +- 2.8: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@fast | 8.1 % | 0.02 | 0.21 | 86.3 +- 4.3: inside meets, outside misses | yes |
| sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@fast | 5.6 % | 0.07 | 0.50 | -65.0 +- 3.3: inside meets, outside misses | yes |

Written (push-out) and plain-capture criterion at the direct gate's points (ps):

- sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@fast at 0.0245358 ns: push-out 87.6, capture 72.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@fast at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@fast at 0.0245358 ns: push-out 73.1, capture 73.4
- sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@fast at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_1/D/hold_rising/fall_constraint@fast at 0.0245358,0.0235839 ns: push-out -14.3, capture -31.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/fall_constraint@fast at 2.11236,2.11236 ns: push-out -148.8, capture -157.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/rise_constraint@fast at 0.0245358,0.0235839 ns: push-out -32.0, capture -46.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/hold_rising/rise_constraint@fast at 2.11236,2.11236 ns: push-out -171.3, capture -181.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/fall_constraint@fast at 0.0245358,0.0235839 ns: push-out 71.5, capture 60.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/fall_constraint@fast at 2.11236,2.11236 ns: push-out 212.8, capture 197.9 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/rise_constraint@fast at 0.0245358,0.0235839 ns: push-out 79.2, capture 62.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/D/setup_rising/rise_constraint@fast at 2.11236,2.11236 ns: push-out 203.5, capture 201.5
- sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@fast at 0.0245358 ns: push-out 66.8, capture 62.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@fast at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@fast at 0.0245358,0.0235839 ns: push-out 84.4, capture 67.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@fast at 2.11236,2.11236 ns: push-out 274.8, capture 271.3
- sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@fast at 0.0245358,0.0235839 ns: push-out -66.4, capture -66.4
- sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@fast at 2.11236,2.11236 ns: push-out -270.6, capture -269.6
- sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@fast at 0.0245358 ns: push-out 85.6, capture 73.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/CLK/min_pulse_width/fall_constraint@fast at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@fast at 0.0245358 ns: push-out 93.5, capture 84.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/CLK/min_pulse_width/rise_constraint@fast at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_2/D/hold_rising/fall_constraint@fast at 0.0245358,0.0235839 ns: push-out -15.4, capture -31.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/fall_constraint@fast at 2.11236,2.11236 ns: push-out -148.2, capture -153.4
- sg13g2_dfrbp_2/D/hold_rising/rise_constraint@fast at 0.0245358,0.0235839 ns: push-out -31.9, capture -46.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/hold_rising/rise_constraint@fast at 2.11236,2.11236 ns: push-out -170.2, capture -180.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/fall_constraint@fast at 0.0245358,0.0235839 ns: push-out 71.5, capture 60.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/fall_constraint@fast at 2.11236,2.11236 ns: push-out 213.4, capture 198.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/rise_constraint@fast at 0.0245358,0.0235839 ns: push-out 77.1, capture 63.1 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/D/setup_rising/rise_constraint@fast at 2.11236,2.11236 ns: push-out 204.2, capture 202.2
- sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@fast at 0.0245358 ns: push-out 74.6, capture 70.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/RESET_B/min_pulse_width/fall_constraint@fast at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@fast at 0.0245358,0.0235839 ns: push-out 82.3, capture 68.3 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbp_2/RESET_B/recovery_rising/rise_constraint@fast at 2.11236,2.11236 ns: push-out 275.4, capture 273.4
- sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@fast at 0.0245358,0.0235839 ns: push-out -67.1, capture -67.1
- sg13g2_dfrbp_2/RESET_B/removal_rising/rise_constraint@fast at 2.11236,2.11236 ns: push-out -271.9, capture -270.9
- sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@fast at 0.0245358 ns: push-out 89.0, capture 70.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/CLK/min_pulse_width/fall_constraint@fast at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@fast at 0.0245358 ns: push-out 57.4, capture 57.9
- sg13g2_dfrbpq_1/CLK/min_pulse_width/rise_constraint@fast at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@fast at 0.0245358,0.0235839 ns: push-out -14.3, capture -34.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@fast at 2.11236,2.11236 ns: push-out -142.4, capture -161.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@fast at 0.0245358,0.0235839 ns: push-out -34.3, capture -48.4 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/hold_rising/rise_constraint@fast at 2.11236,2.11236 ns: push-out -173.6, capture -183.7 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@fast at 0.0245358,0.0235839 ns: push-out 70.5, capture 58.0 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@fast at 2.11236,2.11236 ns: push-out 211.0, capture 196.2 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@fast at 0.0245358,0.0235839 ns: push-out 80.7, capture 60.5 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/D/setup_rising/rise_constraint@fast at 2.11236,2.11236 ns: push-out 204.5, capture 199.5
- sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@fast at 0.0245358 ns: push-out 58.1, capture 55.5
- sg13g2_dfrbpq_1/RESET_B/min_pulse_width/fall_constraint@fast at 2.11236 ns: push-out 3520.6, capture 3520.6
- sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@fast at 0.0245358,0.0235839 ns: push-out 85.9, capture 65.6 (they differ by more than the allowance: the push-out value is written, because a capture with a late output still costs the path its delay)
- sg13g2_dfrbpq_1/RESET_B/recovery_rising/rise_constraint@fast at 2.11236,2.11236 ns: push-out 276.8, capture 270.3
- sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@fast at 0.0245358,0.0235839 ns: push-out -65.0, capture -65.0
- sg13g2_dfrbpq_1/RESET_B/removal_rising/rise_constraint@fast at 2.11236,2.11236 ns: push-out -268.4, capture -267.4

Swaps of two tables (each written in the other's place): the swapped values at the sign check's point (from the tables) and at the direct gates' points (against their ngspice searches: the gate's two, the fixed points and every other grid-cell midpoint), and the two tables side by side at every grid point and grid-cell midpoint of both (ribboncap.liberty.swap_check):

- sg13g2_dfrbp_1 setup_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.0245358,2.11236 ns setup_rising rise_constraint would hold -112.76 ps against -25.39 ps, 43.68 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 97 of the direct gates' 133 points); the two tables differ by more than the allowance at 216 of the 288 grid points and grid-cell midpoints of both (most: 95.91 ps, 47.95 x the smaller allowance, at 0.0186,2.5074 ns)
- sg13g2_dfrbp_1 hold_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.0426946,2.11236 ns hold_rising rise_constraint would hold 133.93 ps against 34.96 ps, 49.49 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 119 of the direct gates' 133 points); the two tables differ by more than the allowance at 257 of the 288 grid points and grid-cell midpoints of both (most: 106.11 ps, 53.06 x the smaller allowance, at 0.0563196,2.5074 ns)
- sg13g2_dfrbp_1 setup_rising / hold_rising rise_constraint: a swap is caught: at the direct gates' point 0.0426946,0.0235839 ns hold_rising rise_constraint would hold 85.72 ps against -38.39 ps, 62.05 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 133 of the direct gates' 134 points); the two tables differ by more than the allowance at 285 of the 288 grid points and grid-cell midpoints of both (most: 571.71 ps, 63.61 x the smaller allowance, at 2.5074,0.0186 ns)
- sg13g2_dfrbp_1 setup_rising / hold_rising fall_constraint: a swap is caught: at the direct gates' point 0.129276,0.0609575 ns hold_rising fall_constraint would hold 96.43 ps against -39.88 ps, 68.15 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 133 of the direct gates' 134 points); the two tables differ by more than the allowance at 286 of the 288 grid points and grid-cell midpoints of both (most: 137.26 ps, 68.63 x the smaller allowance, at 0.0980015,0.0299033 ns)
- sg13g2_dfrbp_1 recovery_rising / removal_rising rise_constraint: a swap is caught: at the sign check's point 0.0186,0.0186 ns recovery_rising rise_constraint would hold -66.46 ps against 84.68 ps, 45.48 x its allowance of 3.32 ps (caught at the sign check's point: yes; at 131 of the direct gates' 132 points); the two tables differ by more than the allowance at 286 of the 288 grid points and grid-cell midpoints of both (most: 142.46 ps, 45.62 x the smaller allowance, at 0.0186,0.0299033 ns)
- sg13g2_dfrbp_1 CLK min_pulse_width high pulse (rise_constraint) / low pulse (fall_constraint): a swap is caught: at the sign check's point 0.0186 ns min_pulse_width fall_constraint would hold 72.38 ps against 87.90 ps, 4.29 x its allowance of 3.62 ps (caught at the sign check's point: yes; at 5 of the direct gates' 16 points); the two tables differ by more than the allowance at 8 of the 32 grid points and grid-cell midpoints of both (most: 15.52 ps, 4.29 x the smaller allowance, at 0.0186 ns)
- sg13g2_dfrbp_2 setup_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.0245358,2.11236 ns setup_rising rise_constraint would hold -112.67 ps against -24.91 ps, 43.88 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 100 of the direct gates' 133 points); the two tables differ by more than the allowance at 219 of the 288 grid points and grid-cell midpoints of both (most: 96.30 ps, 48.15 x the smaller allowance, at 0.0186,2.5074 ns)
- sg13g2_dfrbp_2 hold_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.0426946,2.11236 ns hold_rising rise_constraint would hold 133.23 ps against 35.67 ps, 48.78 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 120 of the direct gates' 133 points); the two tables differ by more than the allowance at 257 of the 288 grid points and grid-cell midpoints of both (most: 104.64 ps, 52.32 x the smaller allowance, at 0.0563196,2.5074 ns)
- sg13g2_dfrbp_2 setup_rising / hold_rising rise_constraint: a swap is caught: at the direct gates' point 2.11236,0.0235839 ns hold_rising rise_constraint would hold 357.13 ps against -173.06 ps, 61.27 x its allowance of 8.65 ps (caught at the sign check's point: yes; at 133 of the direct gates' 134 points); the two tables differ by more than the allowance at 285 of the 288 grid points and grid-cell midpoints of both (most: 566.20 ps, 62.99 x the smaller allowance, at 2.5074,0.0186 ns)
- sg13g2_dfrbp_2 setup_rising / hold_rising fall_constraint: a swap is caught: at the direct gates' point 0.129276,0.0609575 ns hold_rising fall_constraint would hold 96.51 ps against -41.13 ps, 66.93 x its allowance of 2.06 ps (caught at the sign check's point: yes; at 133 of the direct gates' 134 points); the two tables differ by more than the allowance at 286 of the 288 grid points and grid-cell midpoints of both (most: 135.79 ps, 67.89 x the smaller allowance, at 0.296742,0.321179 ns)
- sg13g2_dfrbp_2 recovery_rising / removal_rising rise_constraint: a swap is caught: at the sign check's point 0.0186,0.0186 ns recovery_rising rise_constraint would hold -67.17 ps against 82.48 ps, 44.56 x its allowance of 3.36 ps (caught at the sign check's point: yes; at 131 of the direct gates' 132 points); the two tables differ by more than the allowance at 286 of the 288 grid points and grid-cell midpoints of both (most: 141.14 ps, 44.69 x the smaller allowance, at 0.0186,0.0299033 ns)
- sg13g2_dfrbp_2 CLK min_pulse_width high pulse (rise_constraint) / low pulse (fall_constraint): a swap is caught: at the direct gates' point 0.0522391 ns min_pulse_width fall_constraint would hold 99.01 ps against 88.62 ps, 2.35 x its allowance of 4.43 ps (caught at the sign check's point: yes; at 6 of the direct gates' 17 points); the two tables differ by more than the allowance at 12 of the 33 grid points and grid-cell midpoints of both (most: 10.43 ps, 2.36 x the smaller allowance, at 0.0514445 ns)
- sg13g2_dfrbpq_1 setup_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.0245358,2.11236 ns setup_rising rise_constraint would hold -113.53 ps against -25.60 ps, 43.97 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 101 of the direct gates' 133 points); the two tables differ by more than the allowance at 215 of the 288 grid points and grid-cell midpoints of both (most: 96.37 ps, 48.19 x the smaller allowance, at 0.0186,2.5074 ns)
- sg13g2_dfrbpq_1 hold_rising rise_constraint / fall_constraint: a swap is caught: at the direct gates' point 0.0245358,2.11236 ns hold_rising rise_constraint would hold 145.34 ps against 39.54 ps, 52.90 x its allowance of 2.00 ps (caught at the sign check's point: yes; at 119 of the direct gates' 133 points); the two tables differ by more than the allowance at 253 of the 288 grid points and grid-cell midpoints of both (most: 112.94 ps, 56.47 x the smaller allowance, at 0.0563196,2.5074 ns)
- sg13g2_dfrbpq_1 setup_rising / hold_rising rise_constraint: a swap is caught: at the direct gates' point 0.0426946,0.0235839 ns hold_rising rise_constraint would hold 87.24 ps against -40.68 ps, 62.89 x its allowance of 2.03 ps (caught at the sign check's point: yes; at 132 of the direct gates' 134 points); the two tables differ by more than the allowance at 285 of the 288 grid points and grid-cell midpoints of both (most: 127.97 ps, 62.84 x the smaller allowance, at 0.0426946,0.0235839 ns)
- sg13g2_dfrbpq_1 setup_rising / hold_rising fall_constraint: a swap is caught: at the direct gates' point 0.129276,0.0609575 ns hold_rising fall_constraint would hold 95.40 ps against -40.14 ps, 67.53 x its allowance of 2.01 ps (caught at the sign check's point: yes; at 133 of the direct gates' 134 points); the two tables differ by more than the allowance at 287 of the 288 grid points and grid-cell midpoints of both (most: 136.22 ps, 68.11 x the smaller allowance, at 0.0980015,0.0299033 ns)
- sg13g2_dfrbpq_1 recovery_rising / removal_rising rise_constraint: a swap is caught: at the sign check's point 0.0186,0.0186 ns recovery_rising rise_constraint would hold -65.05 ps against 86.27 ps, 46.53 x its allowance of 3.25 ps (caught at the sign check's point: yes; at 131 of the direct gates' 132 points); the two tables differ by more than the allowance at 287 of the 288 grid points and grid-cell midpoints of both (most: 142.46 ps, 46.67 x the smaller allowance, at 0.0186,0.0299033 ns)
- sg13g2_dfrbpq_1 CLK min_pulse_width high pulse (rise_constraint) / low pulse (fall_constraint): a swap is caught: at the sign check's point 0.0186 ns min_pulse_width fall_constraint would hold 55.57 ps against 89.35 ps, 12.16 x its allowance of 2.78 ps (caught at the sign check's point: yes; at 5 of the direct gates' 16 points); the two tables differ by more than the allowance at 9 of the 32 grid points and grid-cell midpoints of both (most: 33.78 ps, 12.16 x the smaller allowance, at 0.0186 ns)

Step convergence at PVT fast (the direct gate's searches and decks rerun at half the maximum step; an accuracy gate):

- accuracy.step_convergence.delay.fast: worst |half-step - full-step| / allowance 0.2948 against 1 (met; worst item sg13g2_inv_1/A->Y/fall_transition@0.0228531ns,0.00130047fF)
- accuracy.step_convergence.constraints.fast: worst |half-step - full-step| / allowance 1 against 1 (met; worst item sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@fast@gate:2.11236,2.11236)

#### Constraint characterisation: points, ngspice runs and time per timing_type and category (benchmark figures, this process: the tables' grid searches, their reference runs, the direct gates' searches with the step-convergence reruns, and the sign check)

| timing_type | category | points | ngspice runs | runs per point | ngspice time (s, summed) |
|---|---|---|---|---|---|
| setup_rising | grid search | 2808 | 7962 | 2.84 | 5847 |
| setup_rising | reference | 522 | 522 | 1.00 | 918 |
| setup_rising | direct | 2484 | 7736 | 3.11 | 17370 |
| setup_rising | sign check | 18 | 54 | 3.00 | 102 |
| hold_rising | grid search | 2808 | 8641 | 3.08 | 7226 |
| hold_rising | reference | 522 | 522 | 1.00 | 1036 |
| hold_rising | direct | 2484 | 8164 | 3.29 | 21497 |
| hold_rising | sign check | 18 | 54 | 3.00 | 95 |
| recovery_rising | grid search | 1404 | 3876 | 2.76 | 2078 |
| recovery_rising | reference | 243 | 243 | 1.00 | 385 |
| recovery_rising | direct | 1224 | 3760 | 3.07 | 7863 |
| recovery_rising | sign check | 9 | 27 | 3.00 | 45 |
| removal_rising | grid search | 1404 | 4422 | 3.15 | 2266 |
| removal_rising | direct | 1224 | 3376 | 2.76 | 6851 |
| removal_rising | sign check | 9 | 27 | 3.00 | 42 |
| min_pulse_width | grid search | 378 | 1234 | 3.26 | 817 |
| min_pulse_width | reference | 801 | 801 | 1.00 | 1463 |
| min_pulse_width | direct | 477 | 1087 | 2.28 | 2534 |
| min_pulse_width | sign check | 27 | 81 | 3.00 | 136 |

Committed sample (tests/cases/ribboncap_sample_typ_dfrbp_1.lib: sg13g2_inv_1, sg13g2_buf_4, sg13g2_dfrbp_1, sg13g2_nand2_1 at typ, characterise.write_sample from this run's characterisation): written to liberty/samples/ribboncap_sample_typ_dfrbp_1.lib under the build folder; identical to the committed copy.


- accuracy.lib_kit_median.typ: largest per-table median |rel error| against the kit 0.06812 against 0.25 (met; worst item sg13g2_buf_4/X/A/cell_fall)
- accuracy.lib_direct_worst.typ: worst |error|/max(rel*ref, abs) 0.1255 against 1 (met; worst item sg13g2_inv_1/A->Y/fall_transition@2.11236,0.264034)
- accuracy.lib_direct_midpoints.typ: worst |error|/max(rel*ref, abs) 0.2928 against 1 (met; worst item sg13g2_inv_1/A->Y/fall_transition@0.078622,0.0106393)
- check.pincap_independent.typ: worst |error|/max(rel*ref, abs) 0.3605 against 1 (met; worst item sg13g2_dfrbp_2/RESET_B/fall_capacitance)
- check.lib_edges.typ: worst |error|/max(rel*ref, abs) 0.2763 against 1 (met; worst item sg13g2_dfrbp_1/CLK->Q/fall_transition)
- accuracy.lib_kit_median.constraints.typ: largest per-table median |rel error| against the kit 0.1156 against 0.25 (met; worst item sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@typ@0.51636,1.263)
- accuracy.lib_direct_worst.constraints.typ: worst |error|/max(rel*ref, abs) 0.7038 against 1 (met; worst item sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@typ@0.075)
- accuracy.lib_direct_midpoints.constraints.typ: worst |error|/max(rel*ref, abs) 0.7357 against 1 (met; worst item sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@typ@0.391441,0.599369)
- check.constraint_sign.typ: arcs whose value +- margin does not bracket the criterion 0 against 0 (met; worst item none)
- check.constraint_misses.typ: arcs whose miss state differs from the configuration 0 against 0 (met; worst item none)
- accuracy.step_convergence.delay.typ: worst |half-step - full-step| / allowance 0.4989 against 1 (met; worst item sg13g2_inv_1/A->Y/rise_transition@0.0228531ns,0.00130047fF)
- accuracy.step_convergence.constraints.typ: worst |half-step - full-step| / allowance 0.4664 against 1 (met; worst item sg13g2_dfrbp_1/D/setup_rising/rise_constraint@typ@gate:2.11236,2.11236)
- accuracy.lib_kit_median.slow: largest per-table median |rel error| against the kit 0.06321 against 0.25 (met; worst item sg13g2_buf_4/X/A/cell_fall)
- accuracy.lib_direct_worst.slow: worst |error|/max(rel*ref, abs) 0.1239 against 1 (met; worst item sg13g2_inv_1/A->Y/fall_transition@2.11236,0.264034)
- accuracy.lib_direct_midpoints.slow: worst |error|/max(rel*ref, abs) 0.2809 against 1 (met; worst item sg13g2_inv_1/A->Y/fall_transition@0.078622,0.00629085)
- check.pincap_independent.slow: worst |error|/max(rel*ref, abs) 0.3897 against 1 (met; worst item sg13g2_dfrbp_2/RESET_B/fall_capacitance)
- check.lib_edges.slow: worst |error|/max(rel*ref, abs) 0.1432 against 1 (met; worst item sg13g2_dfrbpq_1/CLK->Q/fall_transition)
- accuracy.lib_kit_median.constraints.slow: largest per-table median |rel error| against the kit 0.138 against 0.25 (met; worst item sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@slow@0.51636,1.263)
- accuracy.lib_direct_worst.constraints.slow: worst |error|/max(rel*ref, abs) 0.4559 against 1 (met; worst item sg13g2_dfrbpq_1/D/setup_rising/fall_constraint@slow@0.028,0.808)
- accuracy.lib_direct_midpoints.constraints.slow: worst |error|/max(rel*ref, abs) 0.8603 against 1 (met; worst item sg13g2_dfrbp_1/D/hold_rising/fall_constraint@slow@0.391441,0.599369)
- check.constraint_sign.slow: arcs whose value +- margin does not bracket the criterion 0 against 0 (met; worst item none)
- check.constraint_misses.slow: arcs whose miss state differs from the configuration 0 against 0 (met; worst item none)
- accuracy.step_convergence.delay.slow: worst |half-step - full-step| / allowance 0.6081 against 1 (met; worst item sg13g2_nand2_1/A->Y/rise_transition@0.0228531ns,0.00130047fF)
- accuracy.step_convergence.constraints.slow: worst |half-step - full-step| / allowance 0.7157 against 1 (met; worst item sg13g2_dfrbp_2/D/hold_rising/fall_constraint@slow@gate:2.11236,2.11236)
- accuracy.lib_kit_median.fast: largest per-table median |rel error| against the kit 0.0666 against 0.25 (met; worst item sg13g2_buf_4/X/A/cell_fall)
- accuracy.lib_direct_worst.fast: worst |error|/max(rel*ref, abs) 0.1357 against 1 (met; worst item sg13g2_nand2_1/A->Y/cell_rise@2.11236,0.264034)
- accuracy.lib_direct_midpoints.fast: worst |error|/max(rel*ref, abs) 0.2837 against 1 (met; worst item sg13g2_nand2_1/A->Y/cell_rise@2.11236,0.0179935)
- check.pincap_independent.fast: worst |error|/max(rel*ref, abs) 0.3261 against 1 (met; worst item sg13g2_dfrbpq_1/RESET_B/fall_capacitance)
- check.lib_edges.fast: worst |error|/max(rel*ref, abs) 0.4769 against 1 (met; worst item sg13g2_dfrbpq_1/CLK->Q/fall_transition)
- accuracy.lib_kit_median.constraints.fast: largest per-table median |rel error| against the kit 0.08235 against 0.25 (met; worst item sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@fast@0.0186,0.0186)
- accuracy.lib_direct_worst.constraints.fast: worst |error|/max(rel*ref, abs) 0.316 against 1 (met; worst item sg13g2_dfrbpq_1/D/hold_rising/fall_constraint@fast@0.225,0.043)
- accuracy.lib_direct_midpoints.constraints.fast: worst |error|/max(rel*ref, abs) 0.5571 against 1 (met; worst item sg13g2_dfrbp_2/D/hold_rising/fall_constraint@fast@0.391441,0.599369)
- check.constraint_sign.fast: arcs whose value +- margin does not bracket the criterion 0 against 0 (met; worst item none)
- check.constraint_misses.fast: arcs whose miss state differs from the configuration 0 against 0 (met; worst item none)
- accuracy.step_convergence.delay.fast: worst |half-step - full-step| / allowance 0.2948 against 1 (met; worst item sg13g2_inv_1/A->Y/fall_transition@0.0228531ns,0.00130047fF)
- accuracy.step_convergence.constraints.fast: worst |half-step - full-step| / allowance 1 against 1 (met; worst item sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@fast@gate:2.11236,2.11236)

## Methods and corners run and not run

- Structures extracted by Magic in this run: 135 of 135 (sample 'all').
- Not extracted in this run: none.
- Methods compared with Magic in this run: area_perimeter, single_wire, three_conductor, two_wire; not run: none.
- Geometry corners compared with Magic in this run: nominal; not run: delay, race (Magic extracts the drawn geometry only; the methods' corner values stand beside the field solution's in the independent check).
- Field solves in this run: 135 of 135 (sample 'all'); geometry corners solved: delay, nominal, race.
- Magic at the delay and race geometry: not run (Magic extracts the drawn layout only; the corner widths are off the 5 nm drawing grid and the metal thickness is the tech's).
- SPEF method magic: written at nominal; not written at delay (CornerUnavailable: Magic gives only ('nominal',) (drawn geometry), not 'delay'); race (CornerUnavailable: Magic gives only ('nominal',) (drawn geometry), not 'race'). OpenSTA (project and kit Liberty) and coupled ngspice run: nominal pair hold, nominal pair setup.
- SPEF method single_wire: written at nominal, delay, race. OpenSTA (project and kit Liberty) and coupled ngspice run: analysis pair hold, analysis pair setup, nominal pair hold, nominal pair setup.
- SPEF method two_wire: written at nominal, delay, race. OpenSTA (project and kit Liberty) and coupled ngspice run: analysis pair hold, analysis pair setup, nominal pair hold, nominal pair setup.
- SPEF method area_perimeter: written at nominal, delay, race. OpenSTA (project and kit Liberty) and coupled ngspice run: analysis pair hold, analysis pair setup, nominal pair hold, nominal pair setup.
- SPEF method three_conductor: written at nominal, race; not written at delay (OutsideTableError: s = 0.186 um outside the table span [0.21, 0.84] um). OpenSTA (project and kit Liberty) and coupled ngspice run: analysis pair hold, nominal pair hold, nominal pair setup.
- SPEF method field: written at nominal, delay, race. OpenSTA (project and kit Liberty) and coupled ngspice run: analysis pair hold, analysis pair setup, nominal pair hold, nominal pair setup.
- PVT typ, slow and fast: Liberty characterisation, kit and direct comparisons, OpenSTA read and Yosys mapping run at each.
- PVT typ: crosstalk bench and model run; slow and fast: not run for the bench.
- Not run: other layers, surroundings and lengths in the bench and the STA design, the other victim cells and pins, the inv_1 victim driver, CharLib, cells extracted with parasitics.

## Unmet list at the time of this run

```
ribboncap unmet list: 215 row(s)
  not built  every ID: no test-session record found (build/built.json); run the tests
  not built  method.area_perimeter: Area plus perimeter, coefficients fitted per layer pair from the project's Magic extractions
  not built  method.single_wire: Single-wire formula 1.13/1.44/1.46, coefficients as printed
  not built  method.two_wire: Two-wire ground (1.10/0.79/0.46) and coupling C12 formulas, coefficients as printed
  not built  method.three_conductor: C2 = C21 + C23 + C22 with a missing-neighbour look-up table
  not built  method.hand_eval: Formula modules match hand evaluation at unit w/e, t/e, d/e
  not built  corner.delay: Geometry corner 'delay' from the process specification, chosen by max/min tested on unequal inputs in both orders
  not built  corner.race: Geometry corner 'race' from the process specification, chosen by max/min tested on unequal inputs in both orders
  not built  analysis.setup: Corner-RC pair for setup as in limits.toml
  not built  analysis.hold: Corner-RC pair for hold as in limits.toml
  not built  analysis.typical: the typical pair (typ PVT, nominal geometry) is configured and compared with the specification, but no stage resolves it yet: the bench runs typ with Magic's drawn geometry directly
  not built  pvt.typ: PVT corner typ: ngspice decks and Liberty
  not built  pvt.slow: PVT corner slow: ngspice decks and Liberty
  not built  pvt.fast: PVT corner fast: ngspice decks and Liberty
  not built  structure.Metal1.substrate: Metal1 parallel lines, substrate: 3 spacings x 3 lengths, GDS drawn by KLayout script, extracted by Magic
  not built  structure.Metal1.one_plane: Metal1 parallel lines, one_plane: 3 spacings x 3 lengths, GDS drawn by KLayout script, extracted by Magic
  not built  structure.Metal1.two_planes: Metal1 parallel lines, two_planes: 3 spacings x 3 lengths, GDS drawn by KLayout script, extracted by Magic
  not built  structure.Metal2.substrate: Metal2 parallel lines, substrate: 3 spacings x 3 lengths, GDS drawn by KLayout script, extracted by Magic
  not built  structure.Metal2.one_plane: Metal2 parallel lines, one_plane: 3 spacings x 3 lengths, GDS drawn by KLayout script, extracted by Magic
  not built  structure.Metal2.two_planes: Metal2 parallel lines, two_planes: 3 spacings x 3 lengths, GDS drawn by KLayout script, extracted by Magic
  not built  structure.Metal3.substrate: Metal3 parallel lines, substrate: 3 spacings x 3 lengths, GDS drawn by KLayout script, extracted by Magic
  not built  structure.Metal3.one_plane: Metal3 parallel lines, one_plane: 3 spacings x 3 lengths, GDS drawn by KLayout script, extracted by Magic
  not built  structure.Metal3.two_planes: Metal3 parallel lines, two_planes: 3 spacings x 3 lengths, GDS drawn by KLayout script, extracted by Magic
  not built  structure.Metal4.substrate: Metal4 parallel lines, substrate: 3 spacings x 3 lengths, GDS drawn by KLayout script, extracted by Magic
  not built  structure.Metal4.one_plane: Metal4 parallel lines, one_plane: 3 spacings x 3 lengths, GDS drawn by KLayout script, extracted by Magic
  not built  structure.Metal4.two_planes: Metal4 parallel lines, two_planes: 3 spacings x 3 lengths, GDS drawn by KLayout script, extracted by Magic
  not built  structure.Metal5.substrate: Metal5 parallel lines, substrate: 3 spacings x 3 lengths, GDS drawn by KLayout script, extracted by Magic
  not built  structure.Metal5.one_plane: Metal5 parallel lines, one_plane: 3 spacings x 3 lengths, GDS drawn by KLayout script, extracted by Magic
  not built  structure.Metal5.two_planes: Metal5 parallel lines, two_planes: 3 spacings x 3 lengths, GDS drawn by KLayout script, extracted by Magic
  not built  bench.sg13g2_dfrbp_1.D.sg13g2_buf_4: Victim net into sg13g2_dfrbp_1/D driven by sg13g2_buf_4: quiet, same-edge, opposite-edge aggressor; delay and slew push-out; glitch peak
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
  not built  liberty.sg13g2_dfrbp_1: clk-to-q, clear and pin capacitances at every corner, setup_rising and hold_rising at slow and fast, setup_rising, recovery, removal and the pulse widths at typ are characterised and gated in CI (config [characterisation.samples.ci]); hold_rising at typ is not; the main job (`ribboncap run`) characterises every arc at every corner, which no test builds
  not built  liberty.sg13g2_dfrbp_2: characterised and gated (delay, clear, pin capacitance and constraint arcs at every corner) by the main job only; CI writes its delay, clear and pin-capacitance tables at typ and slow for the case c-qn-condition (config [characterisation.samples.ci_case]) without gating them, so no test builds it
  not built  liberty.sg13g2_dfrbpq_1: characterised (delay, clear, pin capacitance and constraint arcs at every corner) by the main job only; CI's sample does not hold it (left out so that CI ends within the specification's time on 2 cores), so no test builds it
  not built  liberty.sg13g2_sdfbbp_1: Project's own Liberty for sg13g2_sdfbbp_1 (clk-to-q or D-to-Q, setup, hold, pin capacitance) at each PVT corner
  not built  liberty.sg13g2_dlhq_1: Project's own Liberty for sg13g2_dlhq_1 (clk-to-q or D-to-Q, setup, hold, pin capacitance) at each PVT corner
  not built  liberty.sg13g2_dllrq_1: Project's own Liberty for sg13g2_dllrq_1 (clk-to-q or D-to-Q, setup, hold, pin capacitance) at each PVT corner
  not built  liberty.sg13g2_slgcp_1: Project's own Liberty for sg13g2_slgcp_1 (clk-to-q or D-to-Q, setup, hold, pin capacitance) at each PVT corner
  not built  liberty.sg13g2_buf_4: Project's own Liberty for sg13g2_buf_4 (delay, transition, pin capacitance) at each PVT corner
  not built  liberty.sg13g2_inv_1: Project's own Liberty for sg13g2_inv_1 (delay, transition, pin capacitance) at each PVT corner
  not built  charlib.sg13g2_dfrbp_1: CharLib characterises sg13g2_dfrbp_1; deltas against the kit's Liberty and the project's runs
  not built  charlib.sg13g2_dfrbp_2: CharLib characterises sg13g2_dfrbp_2; deltas against the kit's Liberty and the project's runs
  not built  charlib.sg13g2_dfrbpq_1: CharLib characterises sg13g2_dfrbpq_1; deltas against the kit's Liberty and the project's runs
  not built  charlib.sg13g2_sdfbbp_1: CharLib characterises sg13g2_sdfbbp_1; deltas against the kit's Liberty and the project's runs
  not built  charlib.sg13g2_dlhq_1: CharLib characterises sg13g2_dlhq_1; deltas against the kit's Liberty and the project's runs
  not built  charlib.sg13g2_dllrq_1: CharLib characterises sg13g2_dllrq_1; deltas against the kit's Liberty and the project's runs
  not built  charlib.sg13g2_slgcp_1: CharLib characterises sg13g2_slgcp_1; deltas against the kit's Liberty and the project's runs
  not built  sta.shift_register: two flops of sg13g2_dfrbp_1 only; the other victim cells are not in the design
  not built  spef.magic: written at nominal drawn geometry only: Magic extracts the drawn layout, so it can't give the delay or race geometry (corner widths are off the 5 nm grid; thickness is the tech's); its nominal SPEF stands in place of both in the STA table
  not built  spef.area_perimeter: SPEF written from area_perimeter for the shift register, at both geometry corners
  not built  spef.single_wire: SPEF written from single_wire for the shift register, at both geometry corners
  not built  spef.two_wire: SPEF written from two_wire for the shift register, at both geometry corners
  not built  spef.three_conductor: written at nominal and race geometry; not at delay geometry: at 1x spacing the delay corner's spacing (0.186 um) lies below its table's span (0.21-0.84 um), which it does not extrapolate (OutsideTableError), so its setup analysis pair is not run
  not built  sta.slack: setup and hold slacks per SPEF with the kit's Liberty and with the project's (its setup_rising and hold_rising arcs of sg13g2_dfrbp_1 at slow and fast); Magic's slacks are at nominal geometry in place of delay and race; three_conductor has no setup slack at delay geometry
  not built  sta.vs_ngspice: path delays and capture clock latencies of every method compared with coupled ngspice (accuracy.paths for Magic, figures sta.paths.<method>); setup and hold slacks compared for Magic's SPEF only, at its nominal pair in place of delay and race geometry, with the project's Liberty (the accuracy gate sta.vs_ngspice; the kit's Liberty is reported as a finding); the other methods' slacks are not run in ngspice
  not built  format.liberty_read: OpenSTA reads every Liberty written with no error or warning; Yosys maps a small design with it
  not built  format.spef_read: OpenSTA reads every SPEF written with no error or warning
  not built  format.sdf_read: OpenSTA reads every SDF written with no error or warning
  not built  format.playback: A model that neither tool reads is played back in ngspice against the transistor netlist
  not built  accuracy.header: Thresholds and units read from the kit Liberty header and matched
  not built  accuracy.cap_histograms: Per-method capacitance error histogram against Magic; median within limit inside each formula's range; misses by structure
  not built  accuracy.xt_unseen: Victim delay vs direct ngspice on unseen spacings: worst within max(5 %, 2 ps)
  not built  accuracy.glitch: Glitch peak within 25 mV of direct ngspice
  not built  accuracy.lib_kit_median: the plain-netlist half (25 %) is a gate of CI and of the main job; the extracted half (10 %, accuracy.lib_kit_median_rel_extracted) does not exist: no cell views extracted with parasitics are characterised
  not built  accuracy.lib_direct_worst: Liberty vs direct transistor runs: worst within max(5 %, 2 ps) on unseen points
  not built  accuracy.paths: Whole timed paths within 10 % of coupled ngspice
  not built  accuracy.interpolation: Every interpolation tested off the grid in both axes and in the last interval
  not built  fault.cm_to_ground: Cm tied to ground instead of the aggressor: opposite-edge push-out collapses (a patch on a copy, caught by the value it moves)
  not built  fault.fringe_dropped: Fringe term dropped: narrow-line C off by more than 2x (a patch on a copy, caught by the value it moves)
  not built  fault.corners_swapped: Race and delay geometry corners swapped: hold slack moves (sign flips) (a patch on a copy, caught by the value it moves)
  not built  fault.aggressor_inverted: Aggressor edge inverted (a patch on a copy, caught by the value it moves)
  not built  fault.rise_fall_swapped: Rise and fall swapped on an arc where they differ by more than the tolerance (a patch on a copy, caught by the value it moves)
  not built  fault.unit_x1000: A unit off by 1000 (a patch on a copy, caught by the value it moves)
  not built  fault.timing_sense: A wrong timing sense (a patch on a copy, caught by the value it moves)
  not built  fault.length_doubled: One transistor's length doubled (a patch on a copy, caught by the value it moves)
  not built  report.histograms: Per-method histograms
  not built  report.slack_deltas: Slack deltas per method and corner
  not built  report.charlib_deltas: CharLib deltas
  not built  report.fill_paper: The fill paper's figures reported beside the project's
  not built  report.run_and_not_run: The report says which corners and methods were run and which were not
  not built  option.fill_effective_permittivity: Metal fill as an effective-permittivity layer vs explicitly drawn fill
  not built  option.oxide_silicon_cs_rs: Oxide-over-silicon series C_S, R_S model checked against its low- and high-frequency limits
  not built  ci.sample: CI runs ngspice on a fixed sample of cells and nets and writes the models afresh
  not built  ci.time: no CI wall-time record (build/ci_time.json is written by `ribboncap check-time` in .ci/run)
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
  unmet figure  field.magic.Metal1.one_plane.c12: field.magic.Metal1.one_plane.c12: worst |Magic - field| / field 93.6 % at s1x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x +93.6 % (Magic 221, field 114.2); s2x +55.2 % (Magic 92.69, field 59.72); s4x +59.0 % (Magic 42.89, field 26.97); named miss (config [field.magic_misses]): Magic +93.6 % over the field at 1x (worst over 1x/2x/4x; +93.6/+55.2/+59.0 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal1.one_plane.c13: field.magic.Metal1.one_plane.c13: not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 5.15, 2x 2.877, 4x 1.051) (MISSED); named miss (config [field.magic_misses]): not reported by Magic (its extraction tech couples facing edges only); field 5.15, 2.877, 1.051 aF/um at 1x/2x/4x, run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal1.substrate.c12: field.magic.Metal1.substrate.c12: worst |Magic - field| / field 83.1 % at s1x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x +83.1 % (Magic 221, field 120.7); s2x +35.4 % (Magic 92.69, field 68.46); s4x +12.0 % (Magic 42.89, field 38.3); named miss (config [field.magic_misses]): Magic +83.1 % over the field at 1x (worst over 1x/2x/4x; +83.1/+35.4/+12.0 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal1.substrate.c13: field.magic.Metal1.substrate.c13: not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 11.77, 2x 8.905, 4x 6.037) (MISSED); named miss (config [field.magic_misses]): not reported by Magic (its extraction tech couples facing edges only); field 11.77, 8.905, 6.037 aF/um at 1x/2x/4x, run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal1.substrate.ground: field.magic.Metal1.substrate.ground: worst |Magic - field| / field 46.1 % at s1x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x -46.1 % (Magic 11.92, field 22.1); s2x -36.9 % (Magic 18.05, field 28.62); s4x -25.6 % (Magic 29.14, field 39.16); named miss (config [field.magic_misses]): Magic -46.1 % under the field at 1x (worst over 1x/2x/4x; -46.1/-36.9/-25.6 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal1.two_planes.c12: field.magic.Metal1.two_planes.c12: worst |Magic - field| / field 99.5 % at s1x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x +99.5 % (Magic 221, field 110.8); s2x +67.7 % (Magic 92.69, field 55.28); s4x +96.8 % (Magic 42.89, field 21.8); named miss (config [field.magic_misses]): Magic +99.5 % over the field at 1x (worst over 1x/2x/4x; +99.5/+67.7/+96.8 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal1.two_planes.c13: field.magic.Metal1.two_planes.c13: not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 2.856, 2x 1.152, 4x 0.2222) (MISSED); named miss (config [field.magic_misses]): not reported by Magic (its extraction tech couples facing edges only); field 2.856, 1.152, 0.2222 aF/um at 1x/2x/4x, run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal2.one_plane.c12: field.magic.Metal2.one_plane.c12: worst |Magic - field| / field 96.7 % at s1x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x +96.7 % (Magic 227.7, field 115.8); s2x +69.7 % (Magic 105.1, field 61.9); s4x +65.4 % (Magic 50.59, field 30.6); named miss (config [field.magic_misses]): Magic +96.7 % over the field at 1x (worst over 1x/2x/4x; +96.7/+69.7/+65.4 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal2.one_plane.c13: field.magic.Metal2.one_plane.c13: not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 7.673, 2x 5.852, 4x 4.179) (MISSED); named miss (config [field.magic_misses]): not reported by Magic (its extraction tech couples facing edges only); field 7.673, 5.852, 4.179 aF/um at 1x/2x/4x, run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal2.substrate.c12: field.magic.Metal2.substrate.c12: worst |Magic - field| / field 85.0 % at s1x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x +85.0 % (Magic 227.7, field 123.1); s2x +47.7 % (Magic 105.1, field 71.16); s4x +21.6 % (Magic 50.59, field 41.59); named miss (config [field.magic_misses]): Magic +85.0 % over the field at 1x (worst over 1x/2x/4x; +85.0/+47.7/+21.6 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal2.substrate.c13: field.magic.Metal2.substrate.c13: not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 13.79, 2x 10.84, 4x 7.666) (MISSED); named miss (config [field.magic_misses]): not reported by Magic (its extraction tech couples facing edges only); field 13.79, 10.84, 7.666 aF/um at 1x/2x/4x, run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal2.substrate.ground: field.magic.Metal2.substrate.ground: worst |Magic - field| / field 61.4 % at s1x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x -61.4 % (Magic 7.012, field 18.17); s2x -54.8 % (Magic 10.35, field 22.89); s4x -44.7 % (Magic 16.77, field 30.31); named miss (config [field.magic_misses]): Magic -61.4 % under the field at 1x (worst over 1x/2x/4x; -61.4/-54.8/-44.7 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal2.two_planes.c12: field.magic.Metal2.two_planes.c12: worst |Magic - field| / field 156.4 % at s4x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x +108.4 % (Magic 227.7, field 109.3); s2x +97.5 % (Magic 105.1, field 53.21); s4x +156.4 % (Magic 50.59, field 19.73); named miss (config [field.magic_misses]): Magic +156.4 % over the field at 4x (worst over 1x/2x/4x; +108.4/+97.5/+156.4 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal2.two_planes.c13: field.magic.Metal2.two_planes.c13: not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 2.017, 2x 0.7306, 4x 0.1189) (MISSED); named miss (config [field.magic_misses]): not reported by Magic (its extraction tech couples facing edges only); field 2.017, 0.7306, 0.1189 aF/um at 1x/2x/4x, run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal3.one_plane.c12: field.magic.Metal3.one_plane.c12: worst |Magic - field| / field 90.4 % at s1x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x +90.4 % (Magic 221.6, field 116.4); s2x +58.3 % (Magic 99.16, field 62.63); s4x +50.4 % (Magic 47.1, field 31.31); named miss (config [field.magic_misses]): Magic +90.4 % over the field at 1x (worst over 1x/2x/4x; +90.4/+58.3/+50.4 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal3.one_plane.c13: field.magic.Metal3.one_plane.c13: not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 7.93, 2x 6.014, 4x 4.278) (MISSED); named miss (config [field.magic_misses]): not reported by Magic (its extraction tech couples facing edges only); field 7.93, 6.014, 4.278 aF/um at 1x/2x/4x, run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal3.substrate.c12: field.magic.Metal3.substrate.c12: worst |Magic - field| / field 78.5 % at s1x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x +78.5 % (Magic 221.6, field 124.2); s2x +36.6 % (Magic 99.16, field 72.59); s4x +8.1 % (Magic 47.1, field 43.59); named miss (config [field.magic_misses]): Magic +78.5 % over the field at 1x (worst over 1x/2x/4x; +78.5/+36.6/+8.1 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal3.substrate.c13: field.magic.Metal3.substrate.c13: not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 15.6, 2x 12.64, 4x 9.356) (MISSED); named miss (config [field.magic_misses]): not reported by Magic (its extraction tech couples facing edges only); field 15.6, 12.64, 9.356 aF/um at 1x/2x/4x, run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal3.substrate.ground: field.magic.Metal3.substrate.ground: worst |Magic - field| / field 71.4 % at s1x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x -71.4 % (Magic 4.408, field 15.43); s2x -66.5 % (Magic 6.407, field 19.12); s4x -58.1 % (Magic 10.34, field 24.68); named miss (config [field.magic_misses]): Magic -71.4 % under the field at 1x (worst over 1x/2x/4x; -71.4/-66.5/-58.1 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal3.two_planes.c12: field.magic.Metal3.two_planes.c12: worst |Magic - field| / field 131.6 % at s4x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x +101.8 % (Magic 221.6, field 109.8); s2x +84.1 % (Magic 99.16, field 53.87); s4x +131.6 % (Magic 47.1, field 20.34); named miss (config [field.magic_misses]): Magic +131.6 % over the field at 4x (worst over 1x/2x/4x; +101.8/+84.1/+131.6 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal3.two_planes.c13: field.magic.Metal3.two_planes.c13: not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 2.19, 2x 0.8166, 4x 0.1389) (MISSED); named miss (config [field.magic_misses]): not reported by Magic (its extraction tech couples facing edges only); field 2.19, 0.8166, 0.1389 aF/um at 1x/2x/4x, run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal4.one_plane.c12: field.magic.Metal4.one_plane.c12: worst |Magic - field| / field 102.6 % at s1x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x +102.6 % (Magic 235.8, field 116.4); s2x +88.3 % (Magic 117.9, field 62.63); s4x +88.2 % (Magic 58.96, field 31.32); named miss (config [field.magic_misses]): Magic +102.6 % over the field at 1x (worst over 1x/2x/4x; +102.6/+88.3/+88.2 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal4.one_plane.c13: field.magic.Metal4.one_plane.c13: not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 7.938, 2x 6.024, 4x 4.289) (MISSED); named miss (config [field.magic_misses]): not reported by Magic (its extraction tech couples facing edges only); field 7.938, 6.024, 4.289 aF/um at 1x/2x/4x, run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal4.substrate.c12: field.magic.Metal4.substrate.c12: worst |Magic - field| / field 89.0 % at s1x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x +89.0 % (Magic 235.8, field 124.8); s2x +60.7 % (Magic 117.9, field 73.4); s4x +31.9 % (Magic 58.96, field 44.69); named miss (config [field.magic_misses]): Magic +89.0 % over the field at 1x (worst over 1x/2x/4x; +89.0/+60.7/+31.9 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal4.substrate.c13: field.magic.Metal4.substrate.c13: not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 16.76, 2x 13.82, 4x 10.55) (MISSED); named miss (config [field.magic_misses]): not reported by Magic (its extraction tech couples facing edges only); field 16.76, 13.82, 10.55 aF/um at 1x/2x/4x, run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal4.substrate.ground: field.magic.Metal4.substrate.ground: worst |Magic - field| / field 77.1 % at s1x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x -77.1 % (Magic 3.181, field 13.89); s2x -73.2 % (Magic 4.568, field 17.05); s4x -66.2 % (Magic 7.315, field 21.67); named miss (config [field.magic_misses]): Magic -77.1 % under the field at 1x (worst over 1x/2x/4x; -77.1/-73.2/-66.2 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal4.two_planes.c12: field.magic.Metal4.two_planes.c12: worst |Magic - field| / field 189.9 % at s4x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x +114.7 % (Magic 235.8, field 109.8); s2x +118.9 % (Magic 117.9, field 53.87); s4x +189.9 % (Magic 58.96, field 20.34); named miss (config [field.magic_misses]): Magic +189.9 % over the field at 4x (worst over 1x/2x/4x; +114.7/+118.9/+189.9 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal4.two_planes.c13: field.magic.Metal4.two_planes.c13: not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 2.19, 2x 0.8166, 4x 0.1389) (MISSED); named miss (config [field.magic_misses]): not reported by Magic (its extraction tech couples facing edges only); field 2.19, 0.8166, 0.1389 aF/um at 1x/2x/4x, run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal5.one_plane.c12: field.magic.Metal5.one_plane.c12: worst |Magic - field| / field 98.5 % at s1x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x +98.5 % (Magic 231, field 116.4); s2x +92.8 % (Magic 120.7, field 62.64); s4x +97.2 % (Magic 61.78, field 31.33); named miss (config [field.magic_misses]): Magic +98.5 % over the field at 1x (worst over 1x/2x/4x; +98.5/+92.8/+97.2 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal5.one_plane.c13: field.magic.Metal5.one_plane.c13: not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 7.948, 2x 6.035, 4x 4.303) (MISSED); named miss (config [field.magic_misses]): not reported by Magic (its extraction tech couples facing edges only); field 7.948, 6.035, 4.303 aF/um at 1x/2x/4x, run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal5.substrate.c12: field.magic.Metal5.substrate.c12: worst |Magic - field| / field 84.4 % at s1x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x +84.4 % (Magic 231, field 125.2); s2x +63.3 % (Magic 120.7, field 73.94); s4x +36.0 % (Magic 61.78, field 45.43); named miss (config [field.magic_misses]): Magic +84.4 % over the field at 1x (worst over 1x/2x/4x; +84.4/+63.3/+36.0 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal5.substrate.c13: field.magic.Metal5.substrate.c13: not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 17.59, 2x 14.68, 4x 11.43) (MISSED); named miss (config [field.magic_misses]): not reported by Magic (its extraction tech couples facing edges only); field 17.59, 14.68, 11.43 aF/um at 1x/2x/4x, run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal5.substrate.ground: field.magic.Metal5.substrate.ground: worst |Magic - field| / field 80.7 % at s1x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x -80.7 % (Magic 2.477, field 12.84); s2x -77.5 % (Magic 3.525, field 15.66); s4x -71.5 % (Magic 5.609, field 19.71); named miss (config [field.magic_misses]): Magic -80.7 % under the field at 1x (worst over 1x/2x/4x; -80.7/-77.5/-71.5 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal5.two_planes.c12: field.magic.Metal5.two_planes.c12: worst |Magic - field| / field 159.1 % at s4x over s1x/s2x/s4x against 25 % (MISSED); per spacing, aF/um per unit length: s1x +105.2 % (Magic 231, field 112.6); s2x +110.9 % (Magic 120.7, field 57.26); s4x +159.1 % (Magic 61.78, field 23.84); named miss (config [field.magic_misses]): Magic +159.1 % over the field at 4x (worst over 1x/2x/4x; +105.2/+110.9/+159.1 %), run of 2026-12-18 [made by: ribboncap run]
  unmet figure  field.magic.Metal5.two_planes.c13: field.magic.Metal5.two_planes.c13: not reported by Magic at [1, 2, 4]x (field solution, aF/um: 1x 3.474, 2x 1.623, 4x 0.4123) (MISSED); named miss (config [field.magic_misses]): not reported by Magic (its extraction tech couples facing edges only); field 3.474, 1.623, 0.4123 aF/um at 1x/2x/4x, run of 2026-12-18 [made by: ribboncap run]
  unmet figure  liberty.other_output_open.sg13g2_dfrbp_2@fast: liberty.other_output_open.sg13g2_dfrbp_2@fast: worst |error|/max(rel*ref, abs) 1.216 against 1 (MISSED; worst item sg13g2_dfrbp_2/CLK->Q/cell_rise@0.0186ns,46.8fF) [made by: ribboncap run]
  unmet figure  liberty.other_output_open.sg13g2_dfrbp_2@slow: liberty.other_output_open.sg13g2_dfrbp_2@slow: worst |error|/max(rel*ref, abs) 1.592 against 1 (MISSED; worst item sg13g2_dfrbp_2/CLK->Q/rise_transition@0.0186ns,6.841fF) [made by: ribboncap run]
  unmet figure  liberty.other_output_open.sg13g2_dfrbp_2@typ: liberty.other_output_open.sg13g2_dfrbp_2@typ: worst |error|/max(rel*ref, abs) 1.252 against 1 (MISSED; worst item sg13g2_dfrbp_2/CLK->Q/cell_rise@0.0186ns,46.8fF) [made by: ribboncap run]
  unmet figure  step_convergence.delay_across.fast: step_convergence.delay_across.fast: worst |half-step - full-step| / allowance 3.502 against 1 (MISSED; worst item sg13g2_inv_1/A->Y/fall_transition@2.11236ns,0.00130047fF) [made by: ribboncap run]
  unmet figure  step_convergence.delay_across.slow: step_convergence.delay_across.slow: worst |half-step - full-step| / allowance 1.612 against 1 (MISSED; worst item sg13g2_inv_1/A->Y/fall_transition@2.11236ns,0.00130047fF) [made by: ribboncap run]
  unmet figure  step_convergence.delay_across.typ: step_convergence.delay_across.typ: worst |half-step - full-step| / allowance 2.518 against 1 (MISSED; worst item sg13g2_inv_1/A->Y/fall_transition@2.11236ns,0.00130047fF) [made by: ribboncap run]
  unmet figure  xt.unseen_slew: xt.unseen_slew: worst |error|/max(rel*ref, abs) 1.023 against 1 (MISSED; worst item 2x fall opposite_edge slew) [made by: python -c 'from ribboncap.decks import xtmodel; xtmodel.run_gates()']
```
