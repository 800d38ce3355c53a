Second review of the plan: cases and what became of them
========================================================

Cases found by reading the plan and the specification, each entered here where it held for the
plan. The first review's findings and their tests are in docs/review.md.

Case 1: a latched evaluation hidden by the views of the dynamic muxes
----------------------------------------------------------------------

An input of an n-type cell that falls during evaluation after the cell has already discharged
leaves the output low until the next precharge, but a Verilog model that is a plain function
returns to 1 and a Liberty file with delay arcs only reports nothing. The plan states the
monotonic window only in the sign-off configuration, which a user of the library never reads.

Rule for the dynamic cells (not built yet): their Liberty carries non-sequential setup and hold
constraints of data and selects against CK (CKB for p-type), characterised like the other
arcs, and their Verilog model holds its evaluated output until the next precharge and carries
the matching timing checks. Status: not built yet; pending row project:case:dyn_latched_eval.

Case 2: dynamic outputs beside switching wires
----------------------------------------------

The router may put any net on the Metal2 tracks beside an n-type output, which is held high only
by its keeper. Two falling neighbours along a long wire couple enough charge to pull the output
far below the 10% bound before the keeper answers, and the yield benches drive a plain load.

Rule for the dynamic cells and the block (not built yet): dynamic output nets get a shielding or
spacing rule and a largest coupled length in the block flow, and the non-evaluating bench of each
dynamic cell adds falling aggressors (rising for p-type) at that coupling. Status: not built yet;
pending row project:case:dyn_output_coupling.

Case 3: contention charge understated when the bus falls
--------------------------------------------------------

VDD supplies the bus charge only when the bus rises. Subtracting 50 fF x VDD (60 fC) from the
VDD charge of a 1-to-0 handover removes charge that VDD never supplied there, and hides real
contention under the 120 fC bound; one figure for two directions can also hide the worse one.

Rule for the handover bench (not built yet): subtract 50 fF x VDD only for the 0-to-1 handover,
nothing for 1-to-0, and print the larger of the two directions as contention_fC, with both
directions printed beside it. Status: not built yet; pending row project:case:contention_direction.

Case 4: each select-arc sigma row covers one of two paths
---------------------------------------------------------

The locked rows name a select arc by its output edge only, and each output edge has two paths.
For Y rising: S rising with A0 = 0, A1 = 1, where S switches a branch directly, and S falling
with A0 = 1, A1 = 0, which goes through the select inverter first; for Y falling the two swap.
One simulation at the typical corner shows their delays differ by about 30%, so their spreads
can differ too:

=====================  ==========================  ==========================
output edge            S rising, delay (ps)        S falling, delay (ps)
=====================  ==========================  ==========================
Y rises                108.5                       143.2
Y falls                152.4                       120.7
=====================  ==========================  ==========================

Run: ``make select-paths`` (benches/select_paths.sp in ngspice on the opal_mux2_1 netlist that
``signoff extract signoff/opal.toml opal_mux2_1`` writes; mos_tt, 1.2 V, 25 C, 0.1 ns ramp,
10 fF), at commit 6963035, one ngspice thread on an 8-core machine. A second simulation on the
schematic's netlist (tests/test_select_paths.py) gives 109.4, 148.5, 161.1 and 123.2 ps, within
6% and in the same order.

Fix: signoff/opal.toml adds the rows mux2_arc_sigma_sf_rise, mux2_arc_sigma_sf_fall,
mux2i_arc_sigma_sf_rise and mux2i_arc_sigma_sf_fall (S falling, each sigma/mean <= 0.05 over
200 samples); the arc benches measure the locked tpd_s_rise and tpd_s_fall with S rising and
print tpd_sf_rise and tpd_sf_fall for S falling. Status: still open until the benches exist;
the rows stand in signoff/pending, with project:case:select_arc_both_edges.
