# CI budget

The whole of .ci/run must end within 60 minutes on a 2-core machine; the project keeps it under
45 minutes (architecture section 8). Each issue records the stage times of a run pinned to two
cores.

## Whole run

| run | cores | install (s) | make test (s) | whole (s) |
|---|---|---|---|---|
| `taskset -c 0,1 bash .ci/run`, CI=true, OPAL_JOBS=2, empty HOME, fresh clone of commit 6963035 with a copy of shared/ beside it | 2 of an 8-core machine | 9 | 206 | 215 |

## Stages

The same clone and commit, build/ removed first, each stage as `taskset -c 0,1 make STAGE`
(OPAL_JOBS=2) in the order `make test` runs them.

| stage | what | time (s) |
|---|---|---|
| build | two cell layouts, their xschem netlists, LEF | 3 |
| pytest | 129 tests; the PCell frame's kit DRC (about 42 s) runs beside the other tests | 63 |
| check-ties | the kit's DRC deck on each cell alone, latch-up rules judged | 50 |
| signoff | `signoff run signoff/opal.toml`, all checks | 92 |
| reports | area comparison from this run's report.json | 0.3 |

signoff by check, from the same run (its own timing, in s): drc 23, abutment 34, faults 56
(three planted faults, each a copy with its build and its check), lvs 2, pex 2; lock, original,
lef, rebuilt under 1. logic, liberty, arcs, spec and routed do not run yet (signoff/pending).

## Unit costs measured before they are spent

| unit | run | time (s) |
|---|---|---|
| one kit DRC run, main and extra rules, density left out, on opal_mux2_1 | `taskset -c 5 python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/opal_mux2_1.gds --topcell=opal_mux2_1 --no_density`, commit 6963035, one core of 8 | 25.5 |
| the same with the density rules | as above without --no_density (the lone cell fails the chip-level density minima M1.j to M5.j, TM1.c, TM2.c, as any cell alone does) | 32.0 |
| one ngspice sweep of 49 points on a mux2-sized netlist at each corner | not measured yet: it comes with the characteriser (next issue) | - |

At the present size the run takes under 4 minutes of its 45; the characteriser, the Monte Carlo
benches and the block will spend the rest, and each is measured here when it comes.
