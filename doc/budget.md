# CI budget

The whole of .ci/run must end within 60 minutes on a 2-core machine; the project keeps it under
45 minutes (the architecture and specification, section 8). Each issue records the stage times of a run pinned to two
cores.

## Whole run

| run | cores | install (s) | make test (s) | whole (s) |
|---|---|---|---|---|
| `taskset -c 0,1 bash .ci/run`, CI=true, OPAL_JOBS=2, empty HOME, fresh clone of commit 6963035 with a copy of shared/ beside it | 2 of an 8-core machine | 9 | 206 | 215 |
| the same, commit dec4f05 (characteriser, Liberty, Verilog, datasheets, kit comparison) | 2 of an 8-core machine | 10 | 365 | 375 |
| the same, commit 1882937 (the routed block opal_dp4, two rows of opal_mux2_1) | 2 of an 8-core machine | 7 | 434 | 441 |
| the same, commit 58a81e6 (opal_mux2i_1 and opal_einvn_1, four rows in the block) | 2 of an 8-core machine | 9 | 663 | 672 |
| the same, commit abedc85 (opal_ebufn_4, opal_tile4x4 and the assemblies' configuration) | 2 of an 8-core machine | 9 | 795 | 804 |
| the same, commit fc4f6b1 (the block at 32 bits, opal_dp32, with tap columns every 8 bits and its IR drop at both corners) | 2 of an 8-core machine, four helpers' runs on the other cores | 7 | 806 | 813 |
| the same, commit 0473e78 (the second opal_ebufn_4, the comparison from an upstream stage and the bus handover runs in the reports) | 2 of an 8-core machine, four helpers' runs on the other cores | 9 | 919 | 928 |
| the same, commit ead8ed8 (the drawn dynamic cells opal_dmuxn2_1 and opal_dmuxp2_1, and signoff/opal_dynamic.toml) | 2 of an 8-core machine, a helper's characterisation runs on the other cores | 9 | 1107 | 1116 |
| the same, commit b46c8db (the dynamic characteriser's runs keep their own cell's axes, and documents) | 2 of an 8-core machine, the other cores idle | 8 | 974 | 982 |

## Stages

A clone of commit abedc85, build/ removed first, each stage as `taskset -c 2,3 make STAGE`
(CI=true, OPAL_JOBS=2, empty HOME) in the order `make test` runs them, while the whole run
above used cores 0 and 1 of the same machine.

| stage | what | time (s) |
|---|---|---|
| build | five cell layouts, xschem netlists, LEF (about 5 s); `signoff extract` of the five cells (about 10 s); characterisation, 36 ngspice runs on 2 workers (387 s); Verilog (1 s); the block opal_dp4: netlist, placement, OpenROAD routing, GDS (about 10 s); the tile's GDS, netlist and LEF (2 s) | 427 |
| pytest | 373 tests; the PCell frame's kit DRC and the second simulations run beside the other tests | 131 |
| check-ties | the kit's DRC deck on each cell alone, latch-up rules judged | 143 |
| signoff | `signoff run signoff/opal.toml`, all checks | 129 |
| signoff-assemblies | `signoff run signoff/opal_assemblies.toml` (the tile: drc, lvs, pex, lef, its row bench) | 24 |
| reports | kit comparison and four datasheets from this run's report.json and build/lib | 4 |

signoff by check, from the same run (its own timing, in s): arcs 69, logic 61, faults 58 (three
planted faults, each a copy with its build and its check), routed 57 (DRC and LVS of opal_dp4),
abutment 54, spec 43 (the tap's bench at both corners), drc 42, lvs 5, pex 5, liberty 2, lef 1;
lock, original and rebuilt under 1.

Characterisation: one ngspice run for each arc of each cell at each corner (49 points for each
side state, 24 to 45 s), one for each three-state output's enable (about 25 s), disable (about
4 s) and driver-off capacitance (1 s), and one for pins and leakage (1 to 8 s); 36 runs. The
windows after each edge grew from 30 to 60 ns/pF with the two-device stacks of the three-state
cells, which lengthened every arc run by about a third.

### The block at 32 bits

From the whole run of commit fc4f6b1 above (its own log lines): characterisation 346 s of the
build; the block's netlist, placement, routing (0 violations, 32 s), GDS and IR drop 34 s by
the files' times;
pytest 509 tests in 131 s; signoff by check (its own timing, in s): arcs 72, routed 65 (DRC and
LVS of opal_dp32, 2048 devices), logic 64, abutment 54, faults 42, drc 38, spec 22, lvs 4, pex
4, liberty 2, lef, original and rebuilt 1 or less; the assemblies' run: drc 19, logic 9, spec
9, the rest 2 or less. signoff's routed check of the 4-bit block took 57 s at commit abedc85.
`make block-scale` (not in CI) routes 128 bits in about 104 s on two
cores (doc/block.md).

At commit 0473e78, from the same kind of log: characterisation 342 s, pytest 616 tests in 181 s,
signoff by check: arcs 78, logic 69, routed 66, faults 56, drc 48, abutment 43, spec 24; the
assemblies' run drc 25, logic 10, spec 10. The reports now run the bus handover of both pairs
(16 ngspice runs); the whole run grew by 115 s over commit fc4f6b1, with other work on the
machine's remaining cores in both runs.

At commit ead8ed8: characterisation 358 s, pytest 714 tests in 236 s, signoff of the main
configuration as before (arcs 78, logic 67, routed 66, drc 55, faults 55, abutment 46, spec
46), the assemblies' run (drc 27, logic 12, spec 12) and the new run of
signoff/opal_dynamic.toml (drc 30, abutment 35, the rest 3 s or less, by its own timing). The
whole run grew by 188 s over commit 0473e78; pytest grew by 55 s with its new tests, and the
rest was not taken apart.

At commit b46c8db: characterisation 289 s, pytest 774 tests in 210 s, signoff of the main
configuration (arcs 74, logic 67, abutment 63, faults 54, routed 46, drc 34, spec 24), the
assemblies' run (drc 24, logic 10, spec 10) and signoff/opal_dynamic.toml (abutment 40, drc 29,
the rest 4 s or less); the stages were not timed apart. A second run of the same kind at
c3c5b33, which changed only this file, took 1089 s with characterisation at 352 s, so two runs
of one tree on this machine differ by about 100 s.

## Unit costs measured before they are spent

| unit | run | time (s) |
|---|---|---|
| one kit DRC run, main and extra rules, density left out, on opal_mux2_1 | `taskset -c 5 python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/opal_mux2_1.gds --topcell=opal_mux2_1 --no_density`, commit 6963035, one core of 8 | 25.5 |
| the same with the density rules | as above without --no_density (the lone cell fails the chip-level density minima M1.j to M5.j, TM1.c, TM2.c, as any cell alone does) | 32.0 |
| one ngspice sweep of 49 points (one side state of A0 -> Y, rise and fall) on the extracted opal_mux2_1, typical corner | the characteriser's deck for that arc cut to one side state, `taskset -c 5 ngspice -b deck.sp`, commit dec4f05, one core of 8 | 14.6 |
| the same at the slow corner | as above | 15.6 |

At the present size the run takes about 13.5 minutes of its 45, characterisation the largest
part. A 49-point sweep cost about 15 s on one core with the windows of commit dec4f05 (about
0.3 s a point with its rising and falling edge) and about a third more with today's; a static
cell of the size of opal_mux2_1 adds about 70 s on 2 cores. The dynamic cells with their
constraint tables and the Monte Carlo benches will spend most of the rest, and each is measured
here when it comes.

## Dynamic cells: unit costs and the full-scope estimate

These were measured before they are spent (the architecture and specification, section 8,
and the design review's finding 19). Each unit ran alone on one core of the 8-core machine
(`taskset -c 5`), working tree on a8db9c9 with the dynamic characteriser, on the
schematic-level netlists of the review probe's sizes that `python3 -m opal_slice.char.budget`
writes (the 4:1 cells: the same circuit with four branches), unless the row says the drawn
cells. Every time step was set by a convergence check: the largest step halved (or the steps an
edge doubled) until halving it moved no delay by more than 1 ps.

| unit | run | time (s) |
|---|---|---|
| limits of opal_dmuxn2_1 (max_capacitance 43.4 fF, max_transition 1.2 ns), slow corner, 47 transients | `taskset -c 5 python3 -m opal_slice.char.budget` | 1.7 |
| the same of opal_dmuxn4_1 (41.2 fF), 173 transients; of opal_dmuxp4_1 (28.0 fF), 152 | as above | 9.4, 9.9 |
| CK -> Y of opal_dmuxn2_1, 7 x 7: convergence on one side state at the grid's corners (5 steps an edge), 4 side states screened, 49 points swept; 69 transients | as above | 9.7 typical, 9.4 slow |
| CK -> Y of opal_dmuxn4_1, the same with 32 side states; 181 transients | as above | 31.8 typical, 36.3 slow |
| CKB -> Y of opal_dmuxp4_1; 181 transients | as above, typical | 33.9 |
| D0 -> Y of opal_dmuxn4_1 and of opal_dmuxp4_1, 8 side states; 85 transients | as above, typical | 8.7, 10.0 |
| D0's three constraints of opal_dmuxn4_1, 3 x 3 each: forbidden setup, hold, legal setup | as above, typical | 34.0, 20.8, 11.8 |
| the same of opal_dmuxp4_1 | as above, typical | 68.8, 13.1, 34.2 |
| pins and leakage of opal_dmuxn4_1 (528 pin states, 160 leakage states); of opal_dmuxp4_1 | as above, typical | 244.8, 252.9 |
| one Monte Carlo sample of the 2:1 evaluation bench (the specification's pattern: history discharging every inner node, one select rising, 2 ns phase; victim driving a p-type cell's D0, a second cell evaluating into max_capacitance), its own ngspice run with the kit's mismatch models | as above, typical, converged at a 0.05 ns largest step | 0.56 (2.69 at a fixed 2 ps step) |
| the same of the 4:1 bench | as above | 0.63 (4.10 at 2 ps) |
| opal_dmuxn2_1 whole, both corners, one worker: limits, 5 arcs, 12 constraint tables, pins | `taskset -c 5 python3 -m opal_slice.char --jobs 1 --netlists build/dyn_char/netlists --lef build/dyn_char/lef_probe ...`, the same netlists as the budget module's and a stand-in LEF for the area | 400 (typical 216.5, slow 181.5) |
| opal_dmuxp2_1 whole, the same | as above | 487 (typical 229.6, slow 255.8) |
| the drawn opal_dmuxn2_1 whole, on its extracted netlist | `taskset -c 5 python3 -m opal_slice.char --jobs 1 opal_dmuxn2_1 opal_dmuxp2_1` | 398 (typical 204.3, slow 192.0, limits 2.1) |
| the drawn opal_dmuxp2_1 whole | as above | 714 (typical 349.5, slow 361.7, limits 2.9) |

The last four rows were measured with a characteriser that ran every dynamic cell's arcs and
constraints on the axes of the last cell that the command named, so the drawn opal_dmuxn2_1
ran on opal_dmuxp2_1's loads (up to 28 fF in place of 45.1). At commit 9dc734e each cell keeps
its own axes, and the same four units took these, the two commands at once on the shared
machine:

| unit | run | time (s) |
|---|---|---|
| the drawn opal_dmuxn2_1 whole | `taskset -c 5 python3 -m opal_slice.char --jobs 1 --work build/dyn_char/work --out build/dyn_char/lib opal_dmuxn2_1 opal_dmuxp2_1`, commit 9dc734e | 400 (typical 187.9, slow 210.1, limits 1.9) |
| the drawn opal_dmuxp2_1 whole | as above | 644 (typical 321.7, slow 320.3, limits 1.7) |
| opal_dmuxn2_1 whole on the budget module's netlists | `taskset -c 6 python3 -m opal_slice.char --jobs 1 --netlists build/dyn_char/netlists --work build/dyn_char/probe_work --out build/dyn_char/probe_lib opal_dmuxn2_1 opal_dmuxp2_1`, commit 9dc734e, netlists from `budget.write_probe_netlists`, the drawn cells' LEF for the area | 341 (typical 161.3, slow 177.6, limits 2.1) |
| opal_dmuxp2_1 the same | as above | 448 (typical 205.2, slow 241.0, limits 1.6) |

With these the drawn-to-probe ratios are 1.17 (n-type) and 1.44 (p-type), and the row of the
four dynamic cells below would be 3428 s in place of 3351, 77 s more. The estimate below is
still made of the earlier rows.

Of a 2:1 cell's time, the constraint tables take 78% (the forbidden setups at 1 fF alone 45%),
the arcs 14% and pins and leakage 8%. Of a 4:1 cell's, the constraints take 61 to 72% and the
pins 19 to 28%: its 8 inputs each have 3 tables of 8 side states, and its pins 528 states of the
other inputs with the selects one-hot. The converged step of a Monte Carlo sample costs a fifth
of a fixed 2 ps step, as the review found; halving it moved the evaluation delay by 0.1 ps at
most, but the droop moved by 1.3 mV (2:1) and 0.4 mV (4:1) against the 2 ps run, so a bench that
judges its droop to the millivolt should converge on it too.

### The full scope on two cores

The whole run of commit fc4f6b1 (813 s) is the base. Each row adds an estimate, in seconds of
the whole run on two cores: the measured rows above divided by the two workers, the rest
scaled from the stage times of fc4f6b1 by the number of cells, as the basis column says.

| part | basis | added (s) |
|---|---|---|
| the four dynamic cells, as characterised now (converged steps, screened side states) | n2 and p2 drawn as measured; n4 and p4 from the typical units above, twice for two corners, times the drawn-to-probe ratio of the 2:1 of their type (n-type 1.00, p-type 1.47) | 3351 |
| opal_addsub_1, as the static characteriser runs now (every side state swept) | 48 side states over 4 inputs and 2 outputs (S is non-unate in all of them), 49 points each, 0.4 s a point, two corners | 941 |
| seven Monte Carlo benches of 200 samples, typical corner | the four dynamic benches at 0.56 and 0.63 s (p-type taken as n-type), the bus handover and the two mux arc benches at 0.6 s (the review's converged figure) | 418 |
| keeper_half on one cell | 200 samples at 0.63 s and the patched copy's build (about 20 s) | 75 |
| signoff's per-cell checks for five more logic cells, and the two misordered-chain faults | fc4f6b1's checks scaled (arcs and logic by 9/4, abutment by the square of 10/5, drc by 2, 60 s for the two faults), at abedc85's ratio of signoff's wall time to the sum of its checks' (129 of 397 s) | 140 |
| check-ties on five more cells | 143 s for five at abedc85 | 143 |
| the 32-bit block with five more rows, and the divider row as an assembly | the block's stage and routed check doubled; the tile's assemblies run | 130 |
| pytest | the dynamic cells' tests and the other new cells' | 60 |
| total | | 6071 |

The levers of section 8, in their order:

| lever | what it does here | total after it (s) |
|---|---|---|
| 1. converged time steps | in the dynamic runs (5 steps an edge, 10 to 20 where the check asked) and counted in the Monte Carlo row; fixed 2 ps steps would add (2.69 and 4.10 against 0.56 and 0.63 s a sample) about 1450 s | 6071 |
| 2. side-state screening | in the dynamic runs; on opal_addsub_1 (12 sweeps and 48 screened side states in place of 48 sweeps) it saves 629 s | 5442 |
| 3. keeper_half on one cell against this run's clean count | counted (all four cells would add 225 s) | 5442 |
| 4. a 5 x 5 grid | arcs only, the constraints are 3 x 3 already: dynamic arc sweeps about 90 s, opal_addsub_1 115 s, the four static cells about 160 s | 5076 |

The levers of section 8 leave the full scope at about 85 minutes on two cores, over the 45
minutes that the project keeps and the 60 that CI allows. The dynamic cells' constraint tables
and the 4:1 cells' pins are most of it. Two more levers would take about 35 minutes off; neither
is in section 8, so taking either changes the plan:

| candidate lever | what it does | saves (s) |
|---|---|---|
| one constraint set for each class of input | D0..Dn share a table set and S0..Sn another, by the cells' symmetry, and every other input is checked at one grid point against it. On the drawn 2:1 cells the siblings' tables differ by 0.5 to 1 ps, but D0 and D1 of opal_dmuxn2_1 by up to 5.2 ps, which a shared table would have to carry as a margin | 1526 |
| the 4:1 cells' pin capacitance over the states that touch the pin | the states of the other inputs of its own branch and the clock, in place of all 528 legal states | 535 |

With both, the estimate comes to about 50 minutes, still over 45. The estimate's own weak rows
are the p-type 4:1 cell (a probe unit times the 2:1 ratio), the signoff checks and
opal_addsub_1, none of which is drawn yet. Never fewer Monte Carlo samples.
