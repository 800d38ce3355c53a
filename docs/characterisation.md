# Characterisation

`opal_slice/char` simulates each cell in ngspice and writes one Liberty file per corner,
build/lib/opal_CORNER.lib, which `make views` copies to lib/. It simulates the netlist that
`signoff extract` writes (build/extracted/CELL.spice), the one that signoff's own model checks
simulate again, with the kit's models (cornerMOSlv.lib and the compiled models that the kit's
.spiceinit loads).

    python3 -m opal_slice.char --out build/lib CELL [CELL ...]     # `make char`

## Corners and grid

| corner | models | VDD (V) | temperature (C) |
|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 | 25 |
| slow_1p08V_125C | mos_ss | 1.08 | 125 |

The corners are read from the locked signoff/opal.limits.toml. Every table is 7 x 7 on the
index points of the kit's own delay template (TIMING_DELAY_7x7ds1 of the kit's Liberty file of
the same corner name), so that our tables and the kit's compare point for point:

| axis | points |
|---|---|
| input transition (ns) | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 |
| output load (pF) | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 |

## What each run does

One ngspice process for each (cell, corner, arc), one thread each, every side state and every
grid point inside that run, so the models load once. A pool of `OPAL_JOBS` workers (default:
the core count) shares the cores; each run has its own folder under build/char/CORNER/CELL/.

| quantity | how it is measured |
|---|---|
| input edge | a straight ramp from 0 to VDD whose 20-80% time is the table's transition, so the full ramp takes transition / 0.6 |
| delay | input at 50% of VDD to output at 50% |
| transition | output from 20% to 80% (thresholds and derate are the kit's, read from its Liberty header) |
| side states | every state of the other inputs under which the output follows the input, read from the cell table's function |
| arc tables | a unate arc takes, point by point, its slowest side state; a non-unate arc gets one arc under `when` for each side state and a default arc that takes the slowest |
| internal energy | energy from VDD over the edge's window, less the leakage over the window, less C V^2 of the load on an output rise; per side state, the default arc takes the mean |
| pin capacitance | charge drawn from the input's source over a rising and a falling edge (transition 0.0966 ns, load 1 fF), over the swing; mean over the states of the other inputs |
| leakage | power of all sources (VDD and the input drivers) at the operating point, each input state |

Each input rises at 0.02 ns and falls one window later. A window is the input ramp plus
0.5 ns + 30 ns/pF times the load, after which the output must lie within 1% of its rail, or
the run fails. The largest time step is a twentieth of the fastest output edge expected at the
point (at least 0.02 ns + 4 ns/pF times the load, and a seventieth of the input ramp). Only the
probed nodes are saved and each point ends with `destroy all`, so memory stays flat.

A run that cannot finish fails the whole characterisation, naming it: a missing netlist, model
or compiled model, an ngspice error, a measure that failed, an output that did not settle, a
delay or a capacitance that is not positive.

## Cells without logic

opal_tap is the slice end. Its Liberty entry holds its area, `dont_use` and `dont_touch`;
signoff's logic and arcs checks take its stated bench instead (benches/tap_rails.sp, spec row
tap_rail_current: the DC current from VDD to VSS through the cell, at most 1 pA).
