# CI budget

The whole of .ci/run must end within 60 minutes on a 2-core machine; the project keeps it under
45 minutes (the architecture and specification, section 8). Each issue records the stage times of a run pinned to two
cores.

## Whole run

| run | cores | install (s) | make test (s) | whole (s) |
|---|---|---|---|---|
| `taskset -c 0,1 bash .ci/run`, CI=true, OPAL_JOBS=2, empty HOME, fresh clone of commit 6963035 with a copy of shared/ beside it | 2 of an 8-core machine | 9 | 206 | 215 |
| the same, commit dec4f05 (characteriser, Liberty, Verilog, datasheets, kit comparison) | 2 of an 8-core machine | 10 | 365 | 375 |

## Stages

The clone of commit dec4f05, build/ removed first, each stage as `taskset -c 0,1 make STAGE`
(CI=true, OPAL_JOBS=2, empty HOME) in the order `make test` runs them.

| stage | what | time (s) |
|---|---|---|
| build | two cell layouts, xschem netlists, LEF (3 s); `signoff extract` of both cells (about 5 s); characterisation, 8 ngspice runs on 2 workers (101 s); Verilog (under 1 s) | 113 |
| pytest | 235 tests; the PCell frame's kit DRC (about 42 s) and the second simulations run beside the other tests | 92 |
| check-ties | the kit's DRC deck on each cell alone, latch-up rules judged | 57 |
| signoff | `signoff run signoff/opal.toml`, all checks | 107 |
| reports | kit comparison and datasheet from this run's report.json and build/lib, with the layout picture | 4 |

signoff by check, from the same run (its own timing, in s): faults 62 (three planted faults,
each a copy with its build and its check), abutment 44, arcs 37, drc 35, logic 20, spec 16 (the
tap's bench at both corners), lvs 2, pex 2, liberty 1; lock, original, lef, rebuilt under 1.
routed does not run yet (signoff/pending).

Characterisation: one ngspice run for each of the three arcs of opal_mux2_1 at each corner
(2 side states x 49 points, 24 to 33 s each) and one for pins and leakage at each corner (6 to
7 s); 8 runs, 101 s on 2 workers.

## Unit costs measured before they are spent

| unit | run | time (s) |
|---|---|---|
| one kit DRC run, main and extra rules, density left out, on opal_mux2_1 | `taskset -c 5 python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/opal_mux2_1.gds --topcell=opal_mux2_1 --no_density`, commit 6963035, one core of 8 | 25.5 |
| the same with the density rules | as above without --no_density (the lone cell fails the chip-level density minima M1.j to M5.j, TM1.c, TM2.c, as any cell alone does) | 32.0 |
| one ngspice sweep of 49 points (one side state of A0 -> Y, rise and fall) on the extracted opal_mux2_1, typical corner | the characteriser's deck for that arc cut to one side state, `taskset -c 5 ngspice -b deck.sp`, commit dec4f05, one core of 8 | 14.6 |
| the same at the slow corner | as above | 15.6 |

At the present size the run takes about 6 minutes of its 45. A 49-point sweep costs about 15 s
on one core, about 0.3 s a point with its rising and falling edge, so a cell of the size of
opal_mux2_1 adds about 50 s on 2 cores; the Monte Carlo benches and the block will spend most of
the rest, and each is measured here when it comes.
