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

The tables and the dynamic cells' limits hold at these two corners only. At 1.08 V a cold die
is slower than at 125 C: at ss, 1.08 V, -40 C opal_dmuxp2_1 fails to evaluate into its
max_capacitance with its clock at max_transition.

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

## Dynamic cells

The dynamic muxes (kinds dynamic_n and dynamic_p in the cell table) evaluate in a 2 ns phase
(250 MHz, 50% duty cycle, the specification's phase). An n-type cell precharges Y high while
CK = 0 and may only pull it low while CK = 1; a p-type cell predischarges Y low while CKB = 1
and may only pull it high while CKB = 0. Selects are one-hot: every state that the
characteriser sets has at most one select active. Each run keeps one ngspice process open in
pipe mode (opal_slice/char/session.py), so that a search runs many transients on models loaded
once; each trial is one transient followed by `destroy all`.

| run | what it does | Liberty |
|---|---|---|
| limits (slow corner, once a cell) | max_capacitance and max_transition, below | the ends of both axes; `max_capacitance` on Y, `max_transition` on every input |
| the clock's arc | from the precharged state, the clock's evaluate edge, then its precharge edge one window later (window as for the static cells), the other inputs held | CK -> Y: cell_fall (evaluate) and cell_rise (precharge); CKB -> Y: cell_rise (evaluate) and cell_fall (predischarge); negative_unate |
| a data or select input's arc | the clock's evaluate edge (the axis' first slew), then 0.2 ns after it ends the input's legal edge: rising into an n-type cell, falling into a p-type one | only the evaluating edge: D0 -> Y cell_fall of an n-type cell, cell_rise of a p-type one; negative_unate |
| constraints | three for each data or select input, on a 3 x 3 grid, below | non_seq_setup_rising and the like, in the input's pin group, related to the clock |
| pins and leakage | as for the static cells, over legal states only, below | capacitance, leakage_power for each legal state |

Side states are the legal states of the other inputs in which the related input alone decides
whether the cell evaluates (opal_dmuxn2_1, D0: S0 = 1, S1 = 0, D1 either). They are screened
at the grid's four corner points and the slowest is swept over the whole grid: for each output
edge the one that is slowest at the most corners, a tie going to the larger sum. The time step
of a run is set by a convergence check: the largest step is the output's expected edge (as for
the static cells) over N, N doubles from 5 until doubling it moves no delay at the four corners
of the first side state by more than 1 ps, and the run uses that N.

Axes: loads are the kit's first point (1 fF) and 5, 10, 20, 40, 70 and 100% of
max_capacitance; slews are the kit's first point (0.0186 ns) and the same shares of
max_transition. Each dynamic cell has its own templates in the library header, with a comment
that states its two limits.

| limit | definition (slow corner) |
|---|---|
| max_capacitance | the largest load into which Y reaches within 10% of VDD of its evaluated rail within half the phase (1 ns) of the clock's evaluate edge at 0.0186 ns, for the slowest side state, to 0.1 fF, floored |
| max_transition | the largest slew of any input at which Y still evaluates within the phase into max_capacitance: the clock's own edge, or a data or select input's legal edge with its 50% point at the clock's; no more than 1.2 ns, a clock edge whose ramp fills the phase; to 1 ps, floored |

### Constraints and what "works" means

In a constraint's trial the clock's evaluate edge crosses 50% at 0 and its precharge edge at
2 ns; the evaluation window runs from the start to the precharge edge's 50% crossing. The
output's extreme over the window (its minimum for an n-type cell, its maximum for a p-type one)
is read at the time points and, interpolated, at the window's end.

- Undisturbed: the extreme stays within 10% of VDD of the precharged rail (n-type: the minimum
  is at least 0.9 VDD). Disturbed is the opposite: a droop of more than 10% of VDD.
- Evaluated: the extreme reaches within 10% of VDD of the other rail before the window ends
  (n-type: the minimum is at most 0.1 VDD). Not evaluated is the opposite: the output stops
  short, or the keeper pulls it back.

These are the specification's bounds for a correct evaluation (section 11), applied to one
trial.

| constraint (n-type; p-type the dual) | trial | the cell works when | load | timing_type |
|---|---|---|---|---|
| forbidden edge, setup against the evaluate edge | D0 held high with S0 = 1 through precharge, D0 falls u before CK rises | undisturbed | 1 fF (the droop is largest) | non_seq_setup_rising, fall_constraint (p: non_seq_setup_falling, rise_constraint) |
| forbidden edge, hold against the precharge edge | D0 high with S0 = 1 through evaluation, D0 falls h after CK falls | evaluated | max_capacitance (completion is slowest) | non_seq_hold_falling, fall_constraint (p: non_seq_hold_rising, rise_constraint) |
| legal edge, setup against the end of evaluation | D0 low with S0 = 1, D0 rises u before CK falls | evaluated | max_capacitance | non_seq_setup_falling, rise_constraint (p: non_seq_setup_rising, fall_constraint) |

Each value is the least offset (u or h, ns, from the input's 50% crossing to the clock's) at
which the cell works, found by bisection to 1 ps between an offset that must fail and one that
must work (each constraint's search range is in opal_slice/char/dynrun.py); if either end does
not, the run fails. The table takes the working end, so the cell works at the value and fails
1 ps short of it. Constraint tables are indexed by the input's slew (index_1) and the clock's
(index_2), at points 1, 4 and 7 of the slew axis. The time step is converged on the first side
state at the grid's fastest and slowest corner, with those searches resolved to 0.25 ps; each
corner takes the largest value over the side states (a side state that works at the largest
value so far is not searched), and the side state that holds it at the most corners is searched
at the other five points.

A hold against the precharge edge is negative: it is the time the output needs to evaluate,
less the phase. It holds for the 2 ns phase; a longer phase makes it pessimistic, a shorter one
optimistic. signoff's arcs check simulates each setup and hold at one grid point and expects the
cell disturbed 30% short of it; for these negative or near-zero values "30% short" may fall on
the working side, a risk that this document cannot settle.

### Pins, leakage and energy

Pin capacitance is the charge over a rising and a falling edge, over the swing, at 0.0966 ns
and 1 fF, the mean over the legal states of the other inputs (with the pin itself active, the
selects stay one-hot). Leakage is the power of the supply and the input drivers in an operating
point at each legal input state. The keeper makes Y bistable there, so a 1 ohm hold on Y
(1e15 ohm otherwise) picks the level that the function gives; the hold may carry leakage but
not a driven current (at most 100 nA, else the run fails), and held at VDD its power counts,
since it supplies what VDD would. Internal energy is as for the static cells: from VDD over the
edge's window, less the leakage over it and C V^2 of the load on a rise, for the edges an arc
has.

### Results on the drawn cells

`taskset -c 0,1,2,3 python3 -m opal_slice.char --jobs 4 --work build/dyn_char/work --out
build/dyn_char/lib opal_dmuxn2_1 opal_dmuxp2_1` at commit 9dc734e, on the netlists that
`signoff extract` wrote for the drawn cells of that commit
(`make build/extracted/opal_dmuxn2_1.spice build/extracted/opal_dmuxp2_1.spice`), on an 8-core
machine shared with other work. Delays at the axis' first slew.

| figure | opal_dmuxn2_1 typical | opal_dmuxn2_1 slow | opal_dmuxp2_1 typical | opal_dmuxp2_1 slow |
|---|---|---|---|---|
| max_capacitance (fF) | 45.1 | 45.1 | 28.0 | 28.0 |
| max_transition (ns) | 1.2 | 1.2 | 1.2 | 1.2 |
| evaluate delay at max_capacitance (ps) | 307.1 | 506.6 | 360.8 | 517.6 |
| the same at max_transition (ps) | 550.0 | 815.7 | 711.2 | 897.3 |
| precharge delay at max_capacitance (ps) | 300.7 | 467.7 | 145.0 | 239.4 |
| D0 -> Y at max_capacitance (ps) | 301.2 | 498.4 | 346.5 | 497.9 |
| forbidden setup, D0 and D1 (ps) | -138 to 1 | -284 to -39 | -353 to -35 | -438 to -45 |
| forbidden setup, S0 and S1 (ps) | -130 to -15 | -269 to -44 | -369 to -39 | -458 to -49 |
| hold, all inputs (ps) | -1404 to -712 | -1026 to -238 | -1363 to -550 | -1044 to -214 |
| legal setup, all inputs (ps) | 592 to 1307 | 971 to 1753 | 634 to 1495 | 953 to 1806 |
| pin capacitance D0, S0, clock (fF) | 1.39, 2.13, 3.95 | 1.36, 2.11, 3.78 | 2.01, 2.74, 3.84 | 1.97, 2.70, 3.68 |
| mean leakage (pW) | 124.9 | 469.4 | 218.8 | 1139.4 |
| the corner's runs on one core alone (s) | 187.9 | 210.1 + 1.9 of limits | 321.7 | 320.3 + 1.7 of limits |

The whole run (both cells, both corners, limits first) took 290 s on four workers. The same
command with `--jobs 1` under `taskset -c 5`, in a clone of the same commit, gave the run times
of the last row (1046 s in all) and the same two Liberty files, byte for byte. The review's
probe had found 50 fF (n-type) and 30 fF (p-type).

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
| max_capacitance of opal_dmuxn2_1, slow corner, on the schematic-level netlist of the review probe's sizes (tests/cases/dyn_char/opal_dmuxn2_1.spice) | tests/cases/dyn_char/eval_at_load.sp, CK's 50% crossing to Y at 10% of VDD by a WHEN measure, the limit search's slowest side state (tests/test_char_dynamic.py) | 43.4 fF: 0.9990 ns against the search's 0.9989 ns; 43.9 fF: 1.0085 ns | at max_capacitance from 0.95 to 1.00 ns, and over 1.00 ns half a femtofarad above it | working tree on a8db9c9; the same deck gave 0.583 ns at half the load and 1.830 ns at twice it |

max_capacitance is the figure of the dynamic cells that signoff's arcs check leaves to the
project. The second deck shares only the netlist and the models with the limit search: its own
sources, a crossing time in place of the search's minimum over a window, its own time step.
Half a femtofarad is 1.2% of the load, so a factor of 2 either way fails by far, as does a limit
searched at the typical corner or on the 50% point in place of the 10% point, both of which
give a larger load.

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
