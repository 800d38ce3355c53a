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
0.5 ns + 60 ns/pF times the load, after which the output must lie within 1% of its rail, or
the run fails (a stack of two x1 devices at the slow corner needs about 45 ns/pF). The largest time step is a twentieth of the fastest output edge expected at the
point (at least 0.02 ns + 4 ns/pF times the load, and a seventieth of the input ramp). Only the
probed nodes are saved and each point ends with `destroy all`, so memory stays flat.

A run that cannot finish fails the whole characterisation, naming it: a missing netlist, model
or compiled model, an ngspice error, a measure that failed, an output that did not settle, a
delay or a capacitance that is not positive.

## Three-state outputs

An input that turns an output on and off (TE_B of opal_einvn_1) gets an enable arc and a
disable arc in place of a combinational one, in their own runs.

| quantity | how it is measured |
|---|---|
| enable delay (timing_type three_state_enable) | before the edge a switch holds the output at the rail opposite to the level it will be driven to and lets go 10 ps before the edge; the enable input's 50% crossing to the output's 50% crossing, with the load of the grid point. cell_rise is the state that drives 1 (for opal_einvn_1, A = 0), cell_fall the state that drives 0 |
| enable transition | the output from 20% to 80% after the enable edge |
| disable delay (three_state_disable) | the output held at VDD/2 by an ideal source while the cell drives it; the enable input's 50% crossing to the moment the current the cell drives into that source falls to a tenth of its value before the edge. cell_rise is 0 to Z (disabling a cell that drives 0), cell_fall 1 to Z. It does not depend on the load, so each row repeats one value; the transition tables repeat the delay, as the kit's libraries do, since OpenSTA wants one with each delay |
| energy of the enable input | energy from VDD over the enable window, less leakage and C V^2 of the load on a rise |
| output capacitance (pin Z) | charge drawn from a source driving the disabled output over a rising and a falling edge, over the swing; mean over the states of the other inputs |

A slow enable edge may turn the output on before it crosses 50% itself, so an enable delay may
be negative (opal_einvn_1 at 2.5 ns and 1 fF); one that comes before the edge starts fails the
run. signoff's arcs check re-simulates the enable arcs and says in its notes that it does not
simulate three_state_disable: the disable delays and the output capacitance have tests of
their own (second simulations, below).

## Cells without logic

opal_tap is the slice end. Its Liberty entry holds its area, `dont_use` and `dont_touch`;
signoff's logic and arcs checks take its stated bench instead (benches/tap_rails.sp, spec row
tap_rail_current: the DC current from VDD to VSS through the cell, at most 1 pA).

## Second simulations

The figures below are found a second time, by another route, in the tests named beside them.

| figure | second simulation | result | bound | run |
|---|---|---|---|---|
| the kit's sg13g2_mux2_1, A0 to X cell_rise and cell_fall at 0.0186 ns and 0.001 pF, typical corner | the kit cell as `signoff extract` extracts it, in ngspice (tests/test_kit_delay_resim.py) | rise 74.7 ps against the table's 77.8 ps (-4%), fall 99.1 ps against 97.2 ps (+2%) | within 10% | the same deck swept over all 49 points of the kit's typical table came within -7.2% and +5.4% |
| input capacitance of A0 of opal_mux2_1 and of sg13g2_mux2_1, typical corner | a hand figure from the gate area of the devices on A0 (tests/test_pin_cap_hand.py) | ours 3.14 fF against 5.82 fF by hand (0.54), the kit's 2.78 fF against 5.34 fF (0.52) | Liberty over hand figure from 0.38 to 0.76 | commit afe714c; our own charge over the swing in ngspice (mean of S = 0 and 1, both edges) gave 3.15 fF |
| opal_einvn_1, capacitance of Z with the driver off, typical corner | a hand figure from the junctions, overlaps and fringe of the devices on Z and the extracted wiring (tests/test_three_state.py) | 1.969 fF against 2.078 fF by hand (0.95), 2.186 fF with the junctions at 0 V | Liberty over hand figure from 0.65 to 1.35 | working tree on 1882937; our own charge over the swing in ngspice (A = 0 and 1) gave 1.969 fF |
| opal_einvn_1, TE_B to Z three_state_disable cell_rise (0 to Z) and cell_fall (1 to Z) at 2.5074 ns, typical corner | tests/cases/opal_einvn_1_disable.sp on the extracted netlist, Z held at VDD/2 (tests/test_three_state.py) | rise 142.61 ps against 142.62 ps, fall 30.88 ps against 30.87 ps | within 2% or 2 ps | working tree on 1882937; the same deck over the table's 7 slews came within 0.11 ps (0.7%) |
| opal_einvn_1, TE_B to Z three_state_enable cell_rise and cell_fall at 0.0966 ns and 0.0648 pF, typical corner | tests/cases/opal_einvn_1_enable.sp on the extracted netlist, Z floating from 10 ps before the edge (tests/test_three_state.py) | rise 467.3 ps against 467.1 ps (+0.04%), fall 330.9 ps against 331.1 ps (-0.07%) | within 5%, and the same check fails on both edges with the enable and disable groups swapped or the enable rise and fall swapped | working tree on 1882937; the same deck over all 49 points came within 0.42% |

The kit delay's grid point is the one where the kit's rise and fall differ most, fall being 1.25
times rise. With the edges swapped the figures would be 23% and 27% off, so the 10% bound and
the test's nearer-edge check each catch a swap, and a factor of 2 fails by far.

The hand figure is Cox W L plus both overlaps, from toxo, epsroxo, toxovo and lov of the kit's
model cards (pre_layout 0, as extracted), plus the extracted wiring on the pin. A0 of either
cell gates one sg13_lv_nmos (W 0.74 um) and one sg13_lv_pmos (W 1.0 um), both L 0.13 um. The
figure runs high. It counts the whole oxide over the whole swing at drawn length, while below
threshold the channel is depleted and the model's CV length is shorter than drawn: one such
nmos alone, source and drain grounded, draws 0.94 fF over the swing against 1.95 fF by hand.
The band is 0.54 times or over 1.41, so a factor of 2 either way (1.08 or 0.27) fails.

The three-state figures of opal_einvn_1 are those that signoff's arcs check does not simulate. Z
with the driver off touches the source of one sg13_lv_pmos (W 1.0 um) and one sg13_lv_nmos
(W 0.74 um). The hand figure takes, by name from the kit's model cards, JUNCAP2's bottom,
STI-edge and gate-edge junctions (cjorbot, cjorsti, cjorgat with their vbir and grading p) over
as, ps and W, the overlap eps0 epsroxo / toxovo times lov, and the outer fringe cfrw, plus
0.740 fF of extracted wiring on Z. Each junction sees 0 to VDD of reverse bias over a swing, the
nmos to VSS and the pmos to VDD, so it is taken at its charge over that swing, 0.571 fF against
0.679 fF at zero bias. The figure runs 5% high because the off devices deplete their overlaps.
Each device alone in ngspice draws its bottom and STI junctions within 2% of the hand figure,
its overlap, fringe and gate edge 11% (nmos) and 17% (pmos) under it. A factor of 2 either way
(1.90 or 0.47) leaves the band.

The disable deck holds Z at VDD/2 by an ideal source and finds the moment the current the cell
drives into it falls to a tenth of that of a copy held enabled, which is its value before the
edge. Its point is the slowest slew, where the 1 to Z delay is largest and 2 ps is 6.5% of it.
The enable deck holds Z at the other rail by .ic in the operating point and lets it float from
the start of the transient, 10 ps before TE_B's edge, with A = 0 for the rise and A = 1 for the
fall. At its point the enable rise is 1.41 times the fall and the disable delays are
44 ps and 6 ps. The check takes the parsed cell, and the test calls it also on a copy with the
enable and disable groups swapped and on one with the enable arc's rise and fall swapped, each
of which must fail on both edges.
