# fdtd: coupled-bus FDTD with nth-power CMOS drivers

Solver: `src/hushwire/fdtd/solver.py`, eqs (1)-(21) of the active-shielding paper (section 3):
leap-frog V/I on an n-line ladder (n = 2..8) with full R, L, C, G; near end = each line's
driver (NthPower Ip - In, Cm, Cd, eqs (8)-(17)) solved by **Newton on the near-end node
equation at every step** (n x n Jacobian; driver I(V) sampled from `NthPower.ids` on a 2 mV
grid, linear in between); far end = capacitive load (eqs (18)-(21)). Courant: dt <= dX/v_max,
v_max from the fastest mode of LC (smallest eigenvalue of LC); a larger `--dt` is refused with
both numbers. The time loop runs in a small C kernel (`templates/fdtd_kernel.c`, `cc -O3`, no
`-march=native`, built once into the run folder); the numpy loop is kept as the reference and
fallback (`HUSHWIRE_FDTD_KERNEL=numpy`), they agree to 2e-15 V.

Setup unless stated: 3 signal lines, victim 2, met2 min pitch (Magic extraction,
`wire.rlc.extract`), 2 mm, 40 segments, buf_4 drivers (`cell.driver.driver_model`), tt 25 C,
10 fF loads, 50 ps input slew; thresholds from the kit Liberty header tt_025C_1v80 (50 % / 20-80 %).

## Crosstalk, no shield vs active shield (`hushwire fdtd --case C --shield S`)

| case | figure | no shield | active shield |
|---|---|---|---|
| quiet | noise peak | 621.7 mV | 177.6 mV (-71 %) |
| quiet | noise area | 977.6 mV ns | 202.2 mV ns (-79 %) |
| in-phase | 50 % delay | 228.4 ps | 177.2 ps |
| out-of-phase | 50 % delay | 2567 ps | 683 ps (-73 %) |

Same trend as the paper (noise -66.6 %, out-of-phase delay -83 %). At 150 C the thresholds come
from tt_100C_1v80 (nearest kit header) and the output says so, with the kit-extrapolation note.

## Proof 1: FDTD vs ngspice on the identical ladder (`hushwire fdtd-check --case C [--cpl]`)

ngspice .tran of the same ladder (R dX, L dX with K, Cg/Cc dX, half cells at the ends), drivers
as B-sources with eqs (8)-(13) (`templates/ladder_tran.sp`), same Cm, Cd, gate PWL, loads.

| case | metric | FDTD | ngspice | error |
|---|---|---|---|---|
| quiet | noise peak | 621.69 mV | 621.72 mV | -0.006 % |
| quiet | noise area | 977.6 mV ns | 979.2 mV ns | -0.16 % |
| in-phase | delay | 228.35 ps | 227.52 ps | +0.36 % |
| in-phase | overshoot peak | 81.47 mV | 81.41 mV | +0.08 % |
| out-of-phase | delay | 2567.3 ps | 2565.9 ps | +0.056 % |

Victim far-end waveform: max |dV| 24 mV (1.3 % of vdd, at the steepest edge). Tests
(`tests/test_fdtd_ngspice.py`, hand driver, 4 cases incl. active shield) hold 1 % on delay and
peak, 2 % on area and energy.

**CPL** (ngspice's coupled line, same constant RLGC): fails. With the buf_4 drivers ngspice-45
stops ("Timestep too small" at 0.23 ns, also with tmax = 1 ps); with the hand driver and
tmax = 1 ps it runs but the far ends settle off the rails (victim 2.18 V for a 1.8 V swing,
aggressors 2.08 V in the quiet case; delay +129 %). A 2-line CPL fed a 1 V step through 500 ohm
settles at 1.12-1.32 V for R = 8.9e3..8.9e5 ohm/m, so CPL does not reproduce the DC solution of
these lossy lines. Test kept as `xfail(strict)` with that measured reason.

## Proof 2: vs transistor-level kit cells (`hushwire fdtd-cells --temp 85,140 --length 1mm,3mm`)

buf_4 netlist from the kit (BSIM, combined model library) on every track driving the same
ladder; 85/140 C and 1/3 mm are used in no fit (device fits at -40/25/125/150 C; lines from
50/100 um extractions). Split: driver = B-source ladder vs cells, solver = FDTD vs B-source ladder.

| T | length | case | cells | FDTD | total | driver | solver |
|---|---|---|---|---|---|---|---|
| 85 | 1 mm | quiet noise | 553.95 mV | 493.42 mV | **-10.93 %** | -10.94 % | +0.01 % |
| 85 | 1 mm | in-phase delay | 150.46 ps | 152.97 ps | +1.67 % | +1.57 % | +0.10 % |
| 85 | 1 mm | out-of-phase delay | 1187.5 ps | 1205.5 ps | +1.51 % | +1.40 % | +0.11 % |
| 85 | 3 mm | quiet noise | 818.31 mV | 806.65 mV | -1.42 % | -1.41 % | -0.02 % |
| 85 | 3 mm | in-phase delay | 300.01 ps | 304.33 ps | +1.44 % | +0.98 % | +0.46 % |
| 85 | 3 mm | out-of-phase delay | 3732.3 ps | 3761.2 ps | +0.78 % | +0.73 % | +0.05 % |
| 140 | 1 mm | quiet noise | 607.49 mV | 557.37 mV | **-8.25 %** | -8.26 % | +0.01 % |
| 140 | 1 mm | in-phase delay | 150.30 ps | 152.27 ps | +1.31 % | +1.18 % | +0.13 % |
| 140 | 1 mm | out-of-phase delay | 1135.3 ps | 1149.8 ps | +1.28 % | +1.15 % | +0.13 % |
| 140 | 3 mm | quiet noise | 849.60 mV | 843.20 mV | -0.75 % | -0.73 % | -0.03 % |
| 140 | 3 mm | in-phase delay | 296.53 ps | 298.38 ps | +0.62 % | +0.11 % | +0.51 % |
| 140 | 3 mm | out-of-phase delay | 3598.2 ps | 3607.2 ps | +0.25 % | +0.19 % | +0.05 % |

Delay: worst 1.67 % (bound 5 %). Noise peak at 1 mm misses 5 % - all driver error: the
nth-power nMOS (per finger, W = 0.65 um) overestimates the BSIM linear-region current at
Vgs = vdd by +22/+20/+16 % (85 C) and +20/+18/+15 % (140 C) at Vds = 0.1/0.2/0.3 V, the region
where a quiet victim's holding transistor works (checked in the same run, `hold_iv.sp`); at 3 mm
the line resistance dominates and the error drops below 1.5 %. Solver error <= 0.51 % everywhere.
(Numbers from cell.driver as committed at 6a914f8; the cell engineer's width tuning may move the
driver column.)

## Planted faults (each fails its value check)

| fault | check | result |
|---|---|---|
| dt above Courant | refused | `dt 1e-12 s exceeds the Courant limit 3.427e-13 s (dX 5e-05 m / v 1.459e+08 m/s)` |
| C off-diagonals sign-flipped | `wire.rlc.check_maxwell` + noise vs ngspice (true C) | 4 violations; noise peak -0.903 V vs +0.916 V (-199 %) |
| victim driver B x4 | in-phase delay vs ngspice | 87.4 ps vs 105.7 ps (-17.3 %) |
| 25 C Vt in a 150 C run | out-of-phase delay vs ngspice (150 C driver) | fails the 1 % check (correct 150 C run passes) |

## Speed (`python bench/fdtd_vs_ngspice.py`), same run, same ladder

| case | steps | FDTD | ngspice .tran | ratio | FDTD err | ngspice err |
|---|---|---|---|---|---|---|
| quiet (noise peak) | 15476 | 0.025 s | 0.632 s | 25.7x | -0.006 % | +0.000 % |
| in-phase (delay) | 15476 | 0.026 s | 0.680 s | 26.5x | +0.363 % | -0.011 % |
| out-of-phase (delay) | 15476 | 0.040 s | 0.673 s | 16.8x | +0.056 % | -0.001 % |

Errors against a tight ngspice run (tmax = dt/2, reltol 1e-6). ngspice at its default step
control is more accurate than the FDTD at 0.95 x Courant (0.36 % on in-phase delay); with
reltol 1e-2 ngspice keeps its accuracy (its step is capped at t_stop/2000) and time. The numpy
loop alone takes 2.0-3.3 s (0.2-0.3x ngspice). Cost growth (in-phase, FDTD / ngspice):
segments 20/40/80/160: 0.014/0.021/0.061/0.178 s vs 0.50/0.68/1.12/2.01 s (steps double with
segments: Courant); lines 2/3/5/8 at 40 segments: 0.019/0.028/0.047/0.120 s vs
0.51/0.73/1.39/3.30 s (~n^2 per step in the FDTD).

## SPEF

`hushwire fdtd --spef out.spef` / `hushwire.fdtd.spef.write_spef(path, nets, line, length_m,
nseg, drivers=, receivers=)`: *D_NET, *CONN, *CAP (ground + coupling, coupling listed in both
nets), *RES, same segmentation as the FDTD, no inductance. OpenSTA `read_spef` reads it with no
warning; its wire capacitance of the victim equals C_ii x length to 0.1 %
(`test_spef_read_by_opensta_without_warning`).
