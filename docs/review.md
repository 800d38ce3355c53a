# Design review: findings and what shows each fix

One row for each finding of the design review of the architecture (revision 1), by number and
title, with the test or run in this repository that shows the fix, or the pending row that
stands for it until its part is built. "make test" runs every test named here; the signoff
checks named here run in its `signoff run signoff/opal.toml`.

| # | finding | test or run that shows the fix | state |
|---|---|---|---|
| 1 | Tapless logic cells fail LVS | Every cell draws ptap1 and ntap1 strips under its rails (opal_slice/cells/frame.py). `signoff run` passes lvs and pex (which runs `signoff extract`) on opal_mux2_1 and opal_tap. The planted copy without the ptap strip (tests/faults/mux2_no_ptap.patch) still passes signoff's lvs, which does not judge a cell's own well ties; the own check `make check-ties` (the kit's latch-up rules on each cell alone) catches it as fault mux2_no_ptap_ties | fixed; the lvs catch is open as pending row opal:faults:mux2_no_ptap (tool:) |
| 2 | Metal2 pins half a pitch off the router's tracks | Pins at x = 0.48 i (template DATA_TRACKS); tests/test_template.py checks every Metal2 pin of lef/*.lef on a track, with a case 5 nm off that fails | fixed for the cells; the routed-DEF test waits for the block (project:block:routed) |
| 3 | The xschem export as planned gives no LVS netlist | tests/test_xschem_export.py exports each cell and checks the first card `.subckt CELL` in the symbol's pin order; xschem keeps only the last --tcl given, so the export passes one --tcl with all four settings | fixed |
| 4 | [[rebuilt]] would compare each view with itself | Generators write only under build/; `make views` copies; [[rebuilt]] pairs lef/*.lef with build/lef/*.lef; fault lef_pin_moved (A0 of lef/opal_mux2_1.lef moved by 0.48 um) fails rebuilt; `make test` fails if the build changed a committed file (`git status --porcelain lef docs`) | fixed for LEF; the Liberty case waits for Liberty (project:fault:lib_value_2pct) |
| 5 | `make` would read signoff's report before signoff runs | Order in the Makefile: build, pytest, `signoff run`, `make reports` from this run's report.json, then tests/after_signoff/test_reports.py compares docs/comparison.md with the one just made | fixed for the reports that exist (area comparison); datasheets and the Monte Carlo list come later |
| 6 | The 4-bit divider row is one bit too narrow | not built | pending: project:usecase4:divider_model, project:assembly:divider_row |
| 7 | Fault keeper_half could not be caught as planned | not built | pending: project:fault:keeper_half |
| 8 | Locked bench semantics could be met vacuously | benches not built; the locked rows fail until then | pending: opal:spec:* rows |
| 9 | A failing Monte Carlo sample would void its run | not built | pending: project:usecase3:mc_report |
| 10 | A PCell's refusal is silent in the flow | make_variant() checks parameters first and refuses an empty variant or one with error-layer shapes; tests/test_pcells.py: w = 0.10 exits non-zero naming Act_a, an off-grid value is refused, w = 0.15 builds, and a variant made past the check is refused | fixed |
| 11 | The tile would be characterised like a cell | not built | pending: project:assembly:opal_tile4x4 |
| 12 | CI time on 2 cores rests on two unmeasured unit costs | One kit DRC run on one cell and the whole .ci/run pinned to two cores are timed in docs/budget.md; the 49-point ngspice sweep comes with the characteriser | partly: the ngspice unit cost is pending with project:views:liberty |
