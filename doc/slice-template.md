# The slice template

Every number that generators, the LEF writer, the placer, docs and tests share lives in
opal_slice/template.py. Rule values are read from the kit by name (opal_slice/tech.py: the
rule-value JSON of the kit's PCells, the KLayout layer properties, the technology LEF); the
numbers below that are not rules are the template's own choices, each with the rule or run
behind it. A change is a library-wide revision and is recorded here with its reason.

## Grid, site and rails

| quantity | value | rule or run behind it |
|---|---|---|
| Metal2 pitch, vertical | 0.48 um | technology LEF, LAYER Metal2 PITCH (read at run time) |
| Metal1 and Metal3 pitch, horizontal | 0.42 um | technology LEF, PITCH of Metal1 and Metal3 |
| bit pitch | 8 Metal2 tracks = 3.84 um | opal_mux2_1 fits in one bit pitch (run 1 below) |
| slice height | 10 Metal1 tracks = 4.20 um | opal_mux2_1 fits in one slice (run 1 below) |
| site | `opal_slice`, 0.48 x 4.20, CLASS CORE, SYMMETRY X Y | one Metal2 track wide, so tap columns need not be a bit pitch (lef/opal_site.lef) |
| VSS rail | Metal1, centred on y = 0, 0.44 um wide (half inside the cell) | holds the tie's contact row with room; flipped rows share it |
| VDD rail | Metal1, centred on y = 4.20, 0.44 um wide | as VSS |
| ties | tap_strip ptap1 under VSS, ntap1 under VDD, the full cell width, contacts at x = 0.24 + 0.48 k | Activ height Cnt_a + 2 Cnt_c = 0.30 um; the cell's wells are tied inside it (design review, finding 1); LU.a and LU.b hold for each cell alone (`make check-ties`) |
| NWell | y = 2.10 to 4.59 (ntap Activ top + NW_e), x from -NW_e to the width + NW_e | NW.c (0.31) around PMOS Activ, NW.d (0.31) to NMOS Activ, NW.e (0.24) around the ntap |
| pSD, PMOS half | y = 2.10 to 4.02, the full width | 4.02 = ntap Activ bottom - pSD_d1 (0.03); pSD.i (0.30) around every PFET gate; pSD.j (0.30) from NFET gates |
| pSD of the VSS tie | ptap Activ + pSD_c1 (0.03) | pSD.c1 |
| NMOS Activ band | y = 0.48 to 1.22 (W up to 0.74 um) | 0.48 = tie pSD top (0.18) + pSD_j (0.30) |
| PMOS Activ band | y = 2.69 to 3.69 (W up to 1.00 um) | pSD.i to 4.02 above; Cnt_e (0.14) to the channel's poly contacts below |

## Pins and control tracks

Data pins are Metal2 rectangles on x = 0.48 i, i = 1..7, inside the cell; the boundary track
x = 0 belongs to no cell (design review, finding 2). Control lines are Metal3 pins that run the
full cell width on the track of their role, so that abutting any two cells joins only lines of
the same role. A slice has 9 Metal3 tracks inside it; the boundary tracks y = 0 and y = 4.20 stay
free. In a flipped slice a role's track is mirrored: y = 4.20 - 0.42 j.

| role | Metal3 track j | y in an unflipped slice (um) | used by |
|---|---|---|---|
| Q | 1 | 0.42 | opal_addsub_1 (divider row) |
| S0 | 2 | 0.84 | dynamic muxes |
| S1 | 3 | 1.26 | dynamic muxes |
| S | 4 | 1.68 | opal_mux2_1, opal_mux2i_1 |
| TE_B | 5 | 2.10 | opal_einvn_1, opal_ebufn_4 |
| S2 | 6 | 2.52 | 4:1 dynamic muxes |
| S3 | 7 | 2.94 | 4:1 dynamic muxes |
| CK | 8 | 3.36 | n-type dynamic muxes |
| CKB | 9 | 3.78 | p-type dynamic muxes |

The 4:1 dynamic muxes take one-hot selects S0..S3, one series device each, and the 2:1 dynamic
muxes S0 and S1; the static 2:1 cells decode S themselves.

## Tap columns and power straps in a block

A block row stands as the placer draws it (block/place.py): opal_tap at both ends of every slice
and a tap column after every 8 bits, each slice abutted whole. Metal4 straps of the block's
power grid feed every tap column, so every Metal1 rail is fed from both sides of each 8-bit
span (at 32 bits, five columns 31.68 um apart).

| quantity | value | rule or run behind it |
|---|---|---|
| tap column | after every 8 bits and at both ends of every slice | TAP_COLUMN_BITS; placer refuses a column one site off (tests/test_block.py) |
| VDD strap | Metal4 over the tap's middle track (x = 0.48 in the tap) | the track the tap leaves free |
| VSS strap | Metal4 two tracks from VDD, on the next cell's track 1 (the last column: on the cell before it, track 7) | pdngen drops a second net's strap on the very next track (run 4) |
| strap width | 0.34 um | 2 (Metal4 pitch - Mn_b) - Mn_a: the neighbouring Metal4 tracks stay free |
| via stack keep-out | a cell's Metal2 on tracks 1 and 7 stays 0.57 um from each rail's centre | pdngen pads each via stack's Metal2 to Mn_d along the track (0.72 um), plus Mn_b; tests/test_template.py checks every row cell's LEF |
| control line | one Metal3 line a row and role, from the block pin at x = 0 to the row's last cell, drawn by the placer as a special net | the detailed router takes abutted pins as apart (architecture, section 9); tests/test_block.py finds each line whole on the routed DEF |

Run 4: `make block` at commit 5d55bf3 on the 8-core machine; pdngen with the VSS strap
on the tap's boundary track (one track from VDD) dropped every VSS strap and stopped on PDN-0179;
two tracks apart both nets' straps stand and the detailed router leaves 0 violations.

## Dynamic nets

A dynamic node is held only by its keeper, so in a dynamic cell the dynamic output and each data
input that a dynamic output of the other type may drive (D0 to D3) run beside a switching signal
on a neighbouring track of their own layer for at most 1.0 um in all (DYNAMIC_PARALLEL_RUN);
beside a free track or a VDD or VSS wire they may run any length. Two Metal2 wires one track
apart couple about 0.06 fF a um (the kit's Metal2 THICKNESS 0.45 um over the 0.28 um gap, plate
term only, an estimate), so the limit keeps the coupling near a third of the 0.3 fF that raised
the n 2:1 droop from 48 to 85 mV at review. opal_slice/dynrule.py judges each dynamic cell's LEF
(its obstructions taken as switching) and will judge the routed block's dynamic nets alike;
tests/test_dynrule.py holds the drawn cells to it and fails planted copies that break it.

## The first cells

| cell | size (bit pitches x slices) | area (um2) | Metal2 tracks used | run |
|---|---|---|---|---|
| opal_mux2_1 | 1 x 1 | 16.128 | 2 (A0), 3 (S drop, y 1.68 to 2.45), 4 (inner node y_b), 5 (S drop below y 1.83, A1 above y 2.30), 7 (Y); tracks 1 and 6 free | run 1 |
| opal_tap | 0.25 x 1 (2 sites, 0.96 um) | 4.032 | none: track 1 (x = 0.48) is left for the block's Metal1-to-Metal4 via stack on each rail | run 1 |
| opal_mux2i_1 | 1 x 1 | 16.128 | 3 (A0 y 0.24 to 1.295, S drop y 1.535 to 2.595), 4 (Y), 6 (A1); tracks 1, 2, 5 and 7 free | run 2 |
| opal_einvn_1 | 1 x 1 | 16.128 | 1 (Z), 2 (A below y 1.605, TE_B drop y 1.875 to 2.595); tracks 3 to 7 free | run 2 |
| opal_ebufn_4 | 1 x 2 | 32.256 | 2 (TE_B), 3 (te), 4 (ng), 5 (Z in the bottom slice, A in the top one), 6 (pg); tracks 1 and 7 free | run 3 (first design); second design: its section below |
| opal_dmuxn2_1 | 1 x 2 | 32.256 | 2 (S0 drop, D0, Y), 4 (CK drop), 6 (S1 drop, D1); tracks 1, 3, 5 and 7 free | its section below |
| opal_dmuxp2_1 | 1 x 2 | 32.256 | 1 (S0 drop), 2 (Y), 3 (D0), 4 (foot), 5 (D1), 6 (CKB), 7 (S1 drop); each pin's neighbouring tracks free over its length | its section below |

opal_mux2_1 beside the kit's sg13g2_mux2_1 (4.80 x 3.78 = 18.144 um2): 0.889 of its area
(doc/comparison.md). Its delay, energy and leakage come with the characteriser.

Run 1: `signoff run signoff/opal.toml` inside `bash .ci/run` (drc, lvs, pex, lef, original and
abutment pass for both cells; areas are its figures CELL.area_um2), at commit 6963035, pinned to
2 cores of an 8-core machine (doc/budget.md).

Run 3: `signoff run signoff/opal.toml` with opal_ebufn_4 added (all checks pass for it, routed
with its row in opal_dp4), 8 cores.

Run 2: `signoff run signoff/opal.toml` with the four cells, all checks, on the sources that add
opal_mux2i_1 and opal_einvn_1 (drc, lvs, pex, lef, original, abutment, logic, liberty, arcs and
routed pass for both), 8 cores.

### opal_mux2_1

Y = S ? A1 : A0 in one bit pitch by one slice. The schematic has a select inverter s_b = !S,
two clocked-inverter branches that drive y_b = !(S ? A1 : A0), and an output inverter
Y = !y_b. Inputs land on gates only.

The devices stand in one NMOS and one PMOS strip, contacted nodes (c) and gates (g) from left
to right. N: and P: name a gate's net on the NMOS and on the PMOS strip where the two differ. A
rail node is VSS on the NMOS strip and VDD on the PMOS strip.

```text
c0 s_b | g1 S | c1 rail | g2 A0 | g3 N:s_b P:S | c2 y_b | g4 N:S P:s_b | g5 A1 | c3 rail | g6 y_b | c4 Y
```

The gates g3 and g4 take opposite selects on the two strips, so their poly is split. The s_b
pieces (g3 NMOS, g4 PMOS) are joined by a poly link under the Metal1 of S, and that Metal1 with
the help of the Metal3 line of S joins g1, g3 PMOS and g4 NMOS. y_b rises to Metal2 on track 4
(x = 1.92), so no Metal1 column cuts the channel between the strips.

### opal_mux2i_1

Y = !(S ? A1 : A0): opal_mux2_1 without its output inverter, the inner node y_b now the output.
The strip is opal_mux2_1's without g6 and c4, the gates at the same x.

```text
c0 s_b | g1 S | c1 rail | g2 A0 | g3 N:s_b P:S | c2 Y | g4 N:S P:s_b | g5 A1 | c3 rail
```

One Metal1 path joins g1, g3's PMOS piece and g4's NMOS piece (S), with one drop from Metal3 on
track 3. A0's pin is short, below the S drop on track 3, so the router reaches it from below or
through a Via2 from Metal3 at y 0.42 or 0.84. Y is pulled through two devices in series, so it
has about half the drive of opal_mux2_1's output inverter; the devices keep the widths of the
template's bands (W_N 0.74 um, W_P 1.00 um), since a second finger would not fit.

### opal_einvn_1

Z = !A while TE_B = 0: an inverter makes te = !TE_B, and the stacks VDD, P(A), P(TE_B), Z and Z,
N(te), N(A), VSS put the enable devices next to the output, so a disabled Z sees only their two
drains.

```text
c0 Z | g1 N:te P:TE_B | g2 A | c1 rail | g3 TE_B | c2 te
```

g1's poly is split: the NMOS piece takes te from the c2 column on a Metal1 row at y 1.90, the
PMOS piece TE_B on the row at y 2.45 that also reaches g3. TE_B comes down from its Metal3 track
on Metal2 track 2, above the A pin; both Z drains meet on Metal2 track 1.

### opal_ebufn_4

Z = A while TE_B = 0, drive 4, one bit pitch by two slices: rails VSS, VDD, VSS, the top slice
the flipped copy of the bottom one's frame, one NWell from y 2.10 to 6.30 over both PMOS bands.
This is the second design. Z is driven by single devices, MP1 gated by
pg = NAND(A, te) and MN1 by ng = NOR(A, TE_B), with te = !TE_B, so that no series stack sits on
Z and A drives only the predriver's inputs. The bottom slice holds the output devices and the
enable inverter, the top slice the NAND and the NOR. The cell takes TE_B on Metal3 track 5 of its
bottom slice (y = 2.10) and draws no other Metal3; it starts only on an unflipped row.

| stage | device | drain, gate, source | W (um) | fingers | slice |
|---|---|---|---|---|---|
| enable inverter | MP0, MN0 | te, TE_B, VDD or VSS | 1.00, 0.74 | 1, 1 | bottom |
| output | MP1 | Z, pg, VDD | 5.00 | 5 | bottom |
| output | MN1 | Z, ng, VSS | 3.70 | 5 | bottom |
| NAND pull-up | MP2, MP3 | pg, A or te, VDD | 0.75 each | 1 each | top |
| NAND pull-down, two stacks | MN2_k, MN3_k | pg, A, xk and xk, te, VSS | 0.74 each | 2 stacks | top |
| NOR pull-up, two stacks | MP4_k, MP5_k | ng, A, yk and yk, TE_B, VDD | 1.00 each | 2 stacks | top |
| NOR pull-down | MN4, MN5 | ng, A or TE_B, VSS | 0.35 each | 1 each | top |

All devices have L = 0.13 um. A sees 4.58 um of gate (MN2 1.48, MP2 0.75, MP4 2.00, MN4 0.35).
In each stack the device on A sits next to the output node, as the input that switches.

The strips, contacted nodes (c) and gates (g) from left to right; x and y are uncontacted
nodes, a rail node is VSS on NMOS and VDD on PMOS. The bottom slice's NMOS and PMOS strips are
one plan, the gate g1 shared and g2 to g6 split.

```text
bottom N (W 0.74), P (W 1.00): c0 te | g1 TE_B | c1 rail | g2 N:ng P:pg | c2 Z | g3 | c3 rail | g4 | c4 Z | g5 | c5 rail | g6 | c6 Z
top P, NOR (W 1.00):  c0 ng | g1 A | y1 | g2 TE_B | c1 VDD | g3 TE_B | y2 | g4 A | c2 ng
top P, NAND (W 0.75): c0 VDD | g1 A | c1 pg | g2 te | c2 VDD
top N, NOR (W 0.35):  c0 ng | g1 A | c1 VSS | g2 TE_B | c2 ng
top N, NAND (W 0.74): c0 VSS | g1 te | x1 | g2 A | c1 pg | g3 A | x2 | g4 te | c2 VSS
```

The top slice's two pieces in each band stand Act_b apart, the NOR's first. Its gate g1 on A
runs from the PMOS to the NMOS strip, as does the NAND's te gate (P g2, N g4); the 0.35 um
pull-down sits in the middle of its band, where its columns' Metal1, grown to M1_d, keeps M1_b
from row L and from the rail.

In the bottom channel the N pieces of g2 to g6 meet on a poly bar at row L (ng) and the P
pieces on one at row U (pg), each with a poly tab to its contact and Via1 at row M. The Z
drains are joined by Metal1 on rows L and U, over those bars. In the top channel one poly bar at
row M joins all six gates on A, the NOR's PMOS gates on TE_B meet on a bar at row U, and te's
contacts sit on row L. The NOR's outer drains are joined by Metal1 across the channel, its inner
drain and the pull-down's drains by Metal2 over the N strip.

| Metal2 track | net | where |
|---|---|---|
| 1, 7 | none | free over both slices, for the block's power straps |
| 2 | TE_B | from its Via2 off the Metal3 line (y 2.10) up to row U of the top slice |
| 3 | te | from the inverter (bottom, row M) to the NAND (top, row L) |
| 4 | ng | from the output gates (bottom, row M) to the NOR's drains (top) |
| 5 | Z pin, y 1.16 to 2.75; A pin, y 5.815 to 7.075 | Z in the bottom slice, A in the top one |
| 6 | pg | from the output gates (bottom, row M) to the NAND's drains (top) |

The first design (three input fingers and five series stacks on Z) gave A 9.71 fF at
TE_B = 0, 162.3 and 147.4 ps from an ideal ramp and 246.0 and 224.8 ps from sg13g2_buf_1's
input at 50 fF (typical corner), and 32.7 fC in the 0 to 1 handover (from the review of that
design).

#### Targets and figures

Targets of the second design, each against a kit cell at both corners: A to Z at 50 fF from
sg13g2_buf_1's input at most 0.85 of sg13g2_ebufn_4's, A's capacitance at most 1.2 times
sg13g2_ebufn_4's, A to Z at 50 fF from an ideal 0.1 ns ramp at most 0.6 of sg13g2_ebufn_2's,
and the 0 to 1 handover's contention on 50 fF at most a pair of sg13g2_ebufn_4's. Delays are
rise / fall of Z, in ps.

| figure | corner | ours | kit | ours / kit | bound | met |
|---|---|---|---|---|---|---|
| from buf_1's input, bench (beside sg13g2_ebufn_4) | typ | 201.0 / 206.7 | 236.3 / 227.5 | 0.851 / 0.909 | 0.85 | no |
| from buf_1's input, bench | slow | 299.0 / 310.9 | 357.0 / 342.9 | 0.838 / 0.907 | 0.85 | rise only |
| from buf_1's input, Liberty | typ | 199.2 / 208.5 | 230.3 / 220.5 | 0.865 / 0.945 | 0.85 | no |
| from buf_1's input, Liberty | slow | 297.3 / 313.4 | 348.2 / 328.4 | 0.854 / 0.954 | 0.85 | no |
| A capacitance, bench at TE_B = 0 (fF) | typ | 8.76 | 3.41 | 2.57 | 1.2 | no |
| A capacitance, bench at TE_B = 0 (fF) | slow | 8.47 | 3.29 | 2.57 | 1.2 | no |
| A capacitance, Liberty (fF) | typ | 6.91 | 2.96 | 2.33 | 1.2 | no |
| A capacitance, Liberty (fF) | slow | 6.72 | 2.77 | 2.43 | 1.2 | no |
| ideal ramp, bench (beside sg13g2_ebufn_2) | typ | 121.4 / 131.1 | 236.9 / 199.3 | 0.512 / 0.658 | 0.6 | rise only |
| ideal ramp, bench | slow | 171.1 / 190.0 | 353.1 / 300.5 | 0.485 / 0.632 | 0.6 | rise only |
| ideal ramp, Liberty | typ | 121.6 / 130.9 | 236.3 / 198.4 | 0.515 / 0.659 | 0.6 | rise only |
| ideal ramp, Liberty | slow | 171.1 / 189.7 | 354.2 / 295.1 | 0.483 / 0.643 | 0.6 | rise only |
| 0 to 1 handover contention, two of each (fC) | typ | 34.1 | 26.3 | 1.30 | 1 | no |
| 0 to 1 handover contention, two of each (fC) | slow | 30.9 | 22.8 | 1.36 | 1 | no |

The 1 to 0 handover draws 51.7 fC (typical) and 43.5 fC (slow) against the kit pair's 23.3 and
21.1: the taking driver's NOR turns MN1 on one stage after TE_B, while the releasing driver's
MP1 turns off two stages after it, through te and the NAND. Handing over without a change of
value costs the pair 24.2 fC (1 to 1) and 22.3 fC (0 to 0) at the typical corner, against the
kit pair's 8.8 and 9.0: disabling a driver that holds A = 1 charges pg, the gate of MP1.

Runs behind the figures. Bench: ngspice on the cell's netlist from `signoff extract` and the
kit cells' (sg13g2_ebufn_4, sg13g2_ebufn_2, sg13g2_buf_1), 50 fF on Z, a 0.1 ns ramp (20 to 80%)
on A or on buf_1's input, delays at 50%; A's capacitance is the charge A takes over a rise and a
fall with TE_B = 0 and 1 fF on Z, divided by VDD (the characteriser's way, one state). The
bench reproduces the review's figures of the first design to 0.2 ps and 0.01 fF. Liberty: the
characteriser on that netlist (`python3 -m opal_slice.char`, 10 runs, 81 s on 2 workers) and the
kit comparison's reading of both Liberty files (opal_slice/compare/timing.py and targets.py);
the kit's table loads include its own output capacitance, ours do not, so the Liberty ratios
put the kit cell at a lighter outside load. Handover: opal_slice/compare/handover.py on the
extracted netlists, the charge drawn from VDD from 0.2 ns before the TE_B edge to 2.5 ns after,
less 50 fF x VDD for the 0 to 1 direction; every handover settles within 10% of VDD 0.5 ns
after the edge. All on the sources of commit c89942c, 2 cores of an 8-core machine.

Sizes come from a study on schematic-level ngspice decks (kit models as the characteriser loads
them, estimated wiring of 0.6 to 1.5 fF on each inner net) against the kit cells' extracted
netlists. Within the two slices' bands, the least worst ratio of the four delays came near
1.03 at the typical corner, with A at about 9 fF at TE_B = 0; keeping A at 1.2 times the kit's
(4.1 fF) left the buf_1 figures near 0.93 to 0.94 and the ideal fall near 0.76 of their kit
cells, so the delay targets were taken first. Before drawing, the exported schematic predicted 125.8 /
125.9 ps (ideal) and 209.9 / 204.0 ps (from buf_1) at the typical corner. The drawn cell's ng
carries 3.5 fF of wiring (1.0 fF of it to te on the next track) where the study took 1.5 fF,
and its ideal fall came out 5 ps slower than predicted.

Not met: the buf_1 target's fall edge (0.909, bench, typical), the ideal-ramp target's fall
edge (0.658), A's capacitance (2.6 times the kit's at TE_B = 0) and the 0 to 1 contention
(1.30 times the kit pair's). The buf_1 target's rise edge is 0.851 at the typical corner and
0.838 at the slow one.

### opal_dmuxn2_1

Y = !(CK & ((S0 & D0) | (S1 & D1))), the n-type dynamic 2:1 mux, one bit pitch by two slices
(3.84 x 8.40 um, 32.256 um2), rails VSS, VDD, VSS as opal_ebufn_4's frame. While CK = 0 the
PMOS MP0 precharges Y high; while CK = 1 a selected branch with its data high pulls Y low
through its select device (next to Y), its data device and the clocked foot. The keeper MP1,
gated by keeper_b = !Y from the inverter MP2, MN2, holds Y high. Selects are one-hot and inputs
may only rise while CK = 1 (architecture, section 5). The cell takes S0 (y = 0.84), S1 (1.26)
and CK (3.36) on Metal3 in its bottom slice, draws no other Metal3, and starts only on an
unflipped row. The bottom slice evaluates (both branches, the foot, the precharge); the top
slice keeps (keeper and inverter), so that only Y crosses the VDD rail.

| device | drain, gate, source | W (um) | L (um) | fingers | slice | probe at review |
|---|---|---|---|---|---|---|
| MP0 precharge | Y, CK, VDD | 0.60 | 0.13 | 1 | bottom | 0.60 |
| MN3, MN5 select | Y, S0 or S1, mid0 or mid1 | 0.74 | 0.13 | 1 each | bottom | 0.80 |
| MN4, MN6 data | mid0 or mid1, D0 or D1, foot | 0.74 | 0.13 | 1 each | bottom | 0.80 |
| MN1 foot | foot, CK, VSS | 1.48 | 0.13 | 2 | bottom | 1.20 |
| MP1 keeper | Y, keeper_b, VDD | 0.30 | 0.50 | 1 | top | 0.30 / 0.50 |
| MP2, MN2 keeper inverter | keeper_b, Y, VDD or VSS | 0.80, 0.40 | 0.13 | 1 each | top | 0.30, 0.15 |

The keeper is 2 x Act_a wide (0.30 um), the least the architecture allows. The branch devices
take the NMOS band's 0.74 um in one finger instead of 0.80 in two, so that each branch's mid
node is one uncontacted diffusion; the foot gets two fingers of the band's width, since both
stand in the branch strip. The keeper's inverter is larger than the probe's for the charge on
Y that it adds: on the exported schematic the droop fell from 108.3 to 94.1 mV and the slow
evaluation rose from 1.070 to 1.080 ns. At these sizes one NMOS band would need the branch
strip (2.96 um at least, 3.40 as drawn) and the inverter's NMOS (0.81 um) side by side, Act_b
apart, where 3.63 um lies between the cell's Act_b margins, so the cell takes two slices.

The strips, contacted nodes (c) and gates (g) from left to right; mid0 and mid1 are
uncontacted nodes.

```text
bottom N (W 0.74): c0 Y | g1 S0 | mid0 | g2 D0 | c1 foot | g3 CK | c2 VSS | g4 CK | c3 foot | g5 D1 | mid1 | g6 S1 | c4 Y
bottom P (W 0.60): c0 Y | g3 CK | c1 VDD           (on g3's poly, from x = 1.26)
top P: keeper (W 0.30, L 0.50) c0 Y | g keeper_b | c1 VDD, then inverter (W 0.80) c0 VDD | g Y | c1 keeper_b
top N (W 0.40):    inverter c0 VSS | g Y | c1 keeper_b   (under its PMOS)
```

The branch strip is centred on track 4, so the VSS column and the bar that joins the CK
contacts sit on it. Its Y ends are 0.56 um long: each select's poly contact on row L sits off
its gate, away from the data gate whose poly passes it to row M, and keeps M1_b from the Y
column. Bottom channel rows: L (y = 1.46) holds the select contacts and the foot nodes' join,
M (1.96) the data and CK contacts, U (2.445) Y from both ends to the precharge drain. Top
channel rows: U' (5.955) keeper_b from the inverter's drains to the keeper's gate, M' (6.445) Y
from the keeper's drain to the inverter's gate, whose contact sits off the gate, away from the
keeper_b column.

| Metal2 track | net | y (um) |
|---|---|---|
| 1, 3, 5, 7 | none | free over both slices |
| 2 | S0 drop (Via2 at 0.84, Via1 on row L) | 0.695 to 1.605 |
| 2 | D0 pin | 1.815 to 2.535 |
| 2 | Y pin, across the VDD rail to row M' | 2.745 to 6.590 |
| 4 | CK drop (Via1 on row M, Via2 at 3.36) | 1.815 to 3.505 |
| 6 | S1 drop (Via2 at 1.26, Via1 on row L) | 0.885 to 1.605 |
| 6 | D1 pin | 1.815 to 2.535 |

Y and D0 have tracks 1 and 3 free on both sides over their whole length, D1 tracks 5 and 7:
no Metal2 of the cell runs beside them, and none on tracks 1 and 7, where the block's straps
land. On track 2 D0's pin meets S0's drop below and Y above end to end, Mn_b (0.21 um) apart.
Beside switching nets in Metal1, poly and Metal3 the extracted netlist has these couplings
(fF): D0 to S0 0.139, to CK 0.118, to Y 0.156; D1 to S1 0.143, to CK 0.118, to Y 0.110; Y to CK
0.210, to foot 0.087, to S0 0.073, to S1 0.076, and to keeper_b 0.284. D0's and D1's come from
their row M contacts, which end 0.25 um from the CK bar, their poly beside the select's pad at
Gat_b, and the end-to-end drops; Y crosses the CK line on Metal3 once (0.20 x 0.20 um).

#### Figures

Evaluation is the time from CK at 50% to Y at 10% of VDD into 50 fF (the review probe's load;
max_capacitance is 45.1 fF), the keeper fighting; S0 and S1 with their data high before CK
rises, and "D0 late" with D0 rising 0.1 ns after CK begins to rise. Droop is VDD less the least
Y in the evaluation at 1 fF, for the worst one-hot pattern with its history: evaluations with
both data high and both selects low, a precharge with the data still high, both data falling
0.5 ns before CK rises, and one select rising 0.3 ns into the evaluation; the worse of S0 and S1.

| figure | corner | exported schematic, probe sizes | exported schematic | extracted |
|---|---|---|---|---|
| evaluation, S0 or S1 (ns) | slow | 1.117 | 1.080 | 1.103 |
| evaluation, D0 late (ns) | slow | 1.207 | 1.173 | 1.198 |
| evaluation, S0 or S1 (ns) | typ | | 0.665 | 0.677 |
| evaluation, D0 late (ns) | typ | | 0.762 | 0.776 |
| droop (mV, bound 120) | typ | 106.0 | 94.1 | 3.2 |
| droop (mV, bound 108) | slow | | 98.1 | 2.9 |

Every evaluating Y ends the phase under 5 mV and every Y is within 5 mV of VDD at the end of the
next precharge. The drawn mid nodes are uncontacted diffusion of 0.18 x 0.74 um with 0.016 fF of
wiring, where the schematic runs take the model's default diffusion (0.34 um at each source and
drain) and 0.5 fF of estimated wiring; with 0.5 fF added to mid0 and mid1 of the extracted
netlist the droop is 37.0 mV. The droop stays under 5 mV on the extracted netlist for select
edges of 0.02 to 1 ns rising 0.05 to 1 ns into the evaluation, and a foot node charged through
a selected branch with its data falling before CK rises droops Y by 0.4 mV.

The stack's pull, with CK, S0 and D0 high and Y held at VDD/2, is 114.8 uA in a DC run of the
extracted netlist at the typical corner; the hand figure from the model's on-current of each
device alone (290.0 uA for the select and the data NMOS, 579.9 uA for the foot), the stack as
one device of their series strength 1 / (2 / 290.0 + 1 / 579.9), is 116.0 uA (ratio 0.990).

Runs behind the figures. Exported schematic: `python3 -m opal_slice.views.xschem_export`, with
0.5 fF from mid0, mid1, foot and keeper_b to VSS; probe sizes: the same netlist with the
review's sizes (select and data 0.80 in two fingers, foot 1.20, inverter 0.15 and 0.30).
Extracted: `signoff extract` of the drawn cell. Decks tests/cases/opal_dmuxn2_1/evaluation_slow.cir,
evaluation_typ.cir, droop_typ.cir and droop_slow.cir (kit models as the characteriser loads
them, one thread a run); stack: stack_current.cir and device_current.cir there. Sign-off: drc,
lvs, pex, lef, original and abutment pass with opal_tap in a configuration of the work folder,
and abutment passes with the five built cells; the extracted wiring is 6.33 fF, 2.32 fF of it on
Y. All on the working tree at commit 005f13f with this issue's files, cores 2 to 7 of an 8-core
machine (taskset).

### opal_dmuxp2_1

Y = !CKB & ((!S0 & !D0) | (!S1 & !D1)), the p-type (NORA) dynamic 2:1 mux, one bit pitch by two
slices (3.84 x 8.40 um, 32.256 um2), rails VSS, VDD, VSS as opal_ebufn_4's frame. While CKB = 1
the NMOS MNP predischarges Y low; while CKB = 0 a selected branch with its data low pulls Y high
through its select device (next to Y), its data device and the clocked foot MPF. The keeper MNK,
gated by keeper_b = !Y from the inverter MPI, MNI, holds Y low. Selects are one-hot (at most one
of S0, S1 low) and inputs may only fall while CKB = 0 (architecture, section 5). The cell takes
S0 (y = 0.84), S1 (1.26) and CKB (3.78) on Metal3 in its bottom slice, draws no other Metal3, and
starts only on an unflipped row. The bottom slice holds both branches and no clocked device; the
top slice the foot, the predischarge, the keeper and its inverter, so that Y, foot and CKB cross
the VDD rail and nothing else.

| device | drain, gate, source | W (um) | L (um) | fingers | slice | probe at review |
|---|---|---|---|---|---|---|
| MNP predischarge | Y, CKB, VSS | 0.50 | 0.13 | 1 | top | 0.50 |
| MPS0_k, MPS1_k select | Y, S0 or S1, midi_k | 0.80 each, 1.60 a branch | 0.13 | 2 stacks a branch | bottom | 1.60 |
| MPD0_k, MPD1_k data | midi_k, D0 or D1, foot | 0.80 each, 1.60 a branch | 0.13 | 2 stacks a branch | bottom | 1.60 |
| MPF foot | foot, CKB, VDD | 2.00 | 0.13 | 2 | top | 2.40 |
| MNK keeper | Y, keeper_b, VSS | 0.30 | 0.50 | 1 | top | 0.30 / 0.50 |
| MPI, MNI keeper inverter | keeper_b, Y, VDD or VSS | 0.30, 0.15 | 0.13 | 1 each | top | 0.30, 0.15 |

Each branch is two series stacks of one finger, k = 1 and 2, each with its own uncontacted inner
node, as the schematic draws them. The keeper is 2 x Act_a wide (0.30 um), the least the
architecture allows. The foot takes two fingers of the band's full 1.00 um on either side of one
foot contact, 2.00 um where the probe had 2.40: three fingers would put a second foot contact
beyond a VDD column, to be joined through the top channel that the CKB bar, keeper_b and Y
already fill. On the exported schematic the smaller foot slows the slow corner's evaluation from
0.981 to 1.051 ns and leaves the droop as it was (figures below). The branches' eight PMOS gates
alone fill 3.58 um of strip, where a band holds 3.63 um between the cell's Act_b margins, and the
foot and the inverter's PMOS need three more, so the cell takes two slices.

The strips, contacted nodes (c) and gates (g) from left to right; mid0_1 to mid1_2 are
uncontacted nodes.

```text
bottom P (W 0.80): c0 foot | g1 D0 | mid0_1 | g2 S0 | c1 Y | g3 S0 | mid0_2 | g4 D0 | c2 foot | g5 D1 | mid1_1 | g6 S1 | c3 Y | g7 S1 | mid1_2 | g8 D1 | c4 foot
top P: inverter (W 0.30) c0 keeper_b | g Y | c1 VDD, then foot (W 1.00, from x = 1.26) c0 VDD | g CKB | c1 foot | g CKB | c2 VDD
top N: inverter (W 0.15) c0 keeper_b | g Y | c1 VSS, keeper (W 0.30, L 0.50) c0 Y | g keeper_b | c1 VSS, predischarge (W 0.50) c0 Y | g CKB | c1 VSS
```

The bottom slice has no NMOS, so its PMOS strip stands at y = 2.60 to 3.40, below the
template's band (NW_c from the NWell edge still holds): the two Y columns then meet on a Metal1
row at y = 3.68 between the strip's columns (M1_b) and the VDD rail (M1_e, for the row runs
1.8 um beside the wide rail). Bottom channel rows: U (y = 2.36) joins the three foot columns; M
(1.99) holds each branch's select contact, on a tab down from a thin bar Gat_d under the strip
that joins its two select gates, with a Metal1 row over the data gate to the select's track; L
(1.05) holds each branch's data bar, between the Metal3 lines of S0 and S1, with the pin's
contact and via on it. The select poly thus runs beside the data gates only 0.20 um below the
strip. Top channel rows: U' (6.00) the CKB bar over both foot gates and the predischarge's
gate, its contact and via on track 6; M' (6.50) keeper_b from the inverter's drains (one column
across the channel) to the keeper's gate; L' (6.94) Y from the inverter's gate, whose contact
sits on a tab off the gate, away from the keeper_b column, to the keeper's and the
predischarge's drains and Y's via on track 2.

| Metal2 track | net | y (um) |
|---|---|---|
| 1 | S0 drop (Via2 at 0.84, Via1 on row M) | 0.695 to 2.135 |
| 2 | Y pin, from the bottom strip across the VDD rail to row L' | 2.855 to 7.085 |
| 3 | D0 pin | 0.475 to 1.195 |
| 4 | foot, from the bottom strip's middle foot column to the foot contact | 2.855 to 5.355 |
| 5 | D1 pin | 0.475 to 1.195 |
| 6 | CKB (Via2 at 3.78, Via1 on row U') | 3.635 to 6.145 |
| 7 | S1 drop (Via2 at 1.26, Via1 on row M) | 1.115 to 2.135 |

Y has tracks 1 and 3 free on both sides over its whole length, D0 tracks 2 and 4, D1 tracks 4
and 6: no Metal2 of the cell runs beside them on a neighbouring track (opal_slice/dynrule.py on
the cell's LEF finds no switching net beside a dynamic one). Tracks 1 and 7 carry Metal2 only
from 0.695 to 2.135 um, clear of the straps' keep-out. Two tracks away, D0's pin runs 0.50 um
beside S0's drop and 0.72 um beside D1's pin, D1's 0.08 um beside S1's drop, and Y 2.50 um
beside the foot. In Metal1, poly and
Metal3 the extracted netlist has these couplings to switching nets (fF): Y to foot 0.499, to
keeper_b 0.346, to CKB 0.097, to S0 0.031, to S1 0.026, to D0 0.017, to D1 0.013; D0 to S0
0.165, to D1 0.119, to S1 0.011, to CKB 0.004; D1 to S1 0.133, to S0 0.019, to CKB 0.005. A
low Y is pushed up only by a rising neighbour, the foot, which rises as CKB falls after a
predischarge that drained it through a selected branch (the third droop pattern below); falling
selects and CKB push it down. Of Y's coupling to the foot 0.44 fF lies in the bottom slice,
where Y's columns stand between the foot's, 0.66 um apart, and the two Metal2 wires run two
tracks apart. D0 and D1, held high by an n-type keeper, are
pulled down by a falling neighbour: D0's 0.165 fF to S0 comes from the select's poly, contact and
row inside the data gates' bar, its drop and its Metal3 line (0.20 fF with the data bar just
above S1's line; Magic on variants of the layout, without LVS).

#### Figures

Evaluation is the time from CKB at 50% to Y at 90% of VDD into 30 fF (the review probe's load;
max_capacitance is 28.0 fF), the keeper fighting; the selected branch's select and data low from
the start of the predischarge before, so that the evaluation charges its inner nodes and the
foot again. Droop is the highest Y in the phase at 1 fF, for the worst one-hot pattern with its
history: evaluations with both data low and both selects high (every inner node charged), a
predischarge with the data still low, both data rising 0.9 ns before CKB falls, and one select
falling 0.5 ns into the evaluation; the worse of S0 and S1. The foot pattern adds the foot
rising under Y: after an evaluation that charges every node, D1 rises early in the predischarge,
S0 and D0 low drain the foot and S0's inner nodes through Y, and both rise again before CKB
falls; S1 falls 0.5 ns into the phase.

| figure | corner | exported schematic, probe sizes | exported schematic | extracted |
|---|---|---|---|---|
| evaluation, S0 or S1 (ns) | slow | 0.981, 0.970 | 1.051, 1.039 | 1.059, 1.053 |
| evaluation, S0 or S1 (ns) | typ | 0.656, 0.648 | 0.705, 0.697 | 0.709, 0.705 |
| droop (mV, bound 120) | typ | 93.9 | 93.9 | 11.0 |
| droop (mV; 10% of VDD is 108) | slow | 118.8 | 118.9 | 12.5 |
| droop, foot pattern (mV) | typ | 90.3 | 90.3 | 10.2 |
| droop, foot pattern (mV) | slow | 108.4 | 108.4 | 10.3 |

With the select falling 0.05 to 1.0 ns into the phase the worst droop is 95.3 mV (typical) and
122.3 mV (slow) on the exported schematic, 11.4 and 12.8 mV on the extracted netlist, each with
the select 0.2 ns in. On the extracted netlist select edges of 0.02 to 1.0 ns (the full swing)
give 2.4 to 11.9 mV (typical) and 3.9 to 12.5 mV (slow), the slower edges less, and the foot
pattern 6.1 to 10.3 and 3.7 to 10.3 mV. Every evaluating Y ends its phase within
5 mV of VDD, and every Y is within 1 mV of VSS at the end of each predischarge (the states test).
The data rising before CKB falls lifts the charged inner nodes to about 1.41 V (typical), and
the select, falling, turns its device on over them. The drawn inner nodes are uncontacted
diffusion of 0.18 x 0.80 um with under 0.02 fF of wiring, where the schematic runs take the
model's default diffusion (0.34 um at each source and drain) and 0.5 fF of estimated wiring;
on the extracted netlist the select's gate overlap on the Y side, pulling Y down as it falls,
takes most of the charge that the inner nodes give. A second run of each netlist shows the
share of the estimates: the exported schematic without the 0.5 fF on the inner nodes droops
47.8 mV (typical, select 0.2 ns in), the extracted netlist with 0.5 fF added to each of them
54.5 mV.

The stack's pull, with CKB, the select and the data low and Y held at VDD/2, less the same with
the data high (the keeper's 0.1 uA), is 99.5 uA for either branch in a DC run of the extracted
netlist at the typical corner. The hand figure takes the stack as one device as wide as the
select (1.60 um) and 0.364 um long, the length of equal W/L in the linear region
(0.13 x 1.60 x (1/2.00 + 1/1.60 + 1/1.60)), in opal_ebufn_4's critical-field model with the
kit card's uo, toxo and epsroxo: 383.6 uA, ratio 0.259 (opal_ebufn_4's single output PMOS:
0.316). tests/test_opal_dmuxp2_1.py holds the ratio within 1.4 times either way.

Runs behind the figures. Exported schematic: `python3 -m opal_slice.views.xschem_export`, with
0.5 fF from foot, mid0_1, mid0_2, mid1_1, mid1_2 and keeper_b to VSS; probe sizes: the same
netlist with the foot 2.40 um in three fingers. Extracted: `signoff extract` of the drawn cell
(7.98 fF of wiring, 2.34 fF of it on Y). Decks tests/cases/opal_dmuxp2_1/evaluate.cir and
droop.cir, written for the typical corner and moved to the slow one by replacing the model
section, temperature and supply with the lock's (kit models as the characteriser loads them,
one thread a run); stack.cir for the DC run, states.cir for the function. `python3 -m pytest
tests/test_opal_dmuxp2_1.py -s` runs them on the extracted netlist and prints the figures.
Sign-off: drc, lvs, pex, lef, original and abutment pass with opal_tap in a configuration of the
work folder, abutment passes with the six drawn cells (opal_dmuxn2_1 among them), and the kit's
latch-up rules hold for the cell alone (opal_slice/wellties.py). All on the working tree at
commit bd16a1e with this cell's files, cores 2 to 7 of an 8-core machine (taskset).

## The assembly opal_tile4x4

Four bit pitches by four slices, drawn from the cells' own GDS by opal_slice/cells/opal_tile4x4.py:
slice 0 opal_mux2_1 x 4, slice 1 opal_mux2i_1 x 4 (flipped), slices 2 and 3 opal_ebufn_4 x 4 (one
double-height row on unflipped slice 2), opal_tap at both ends of every slice, 17.28 x 16.80 um.
Its ports are PIN_rR_bB (row R by the slice it starts in, bit B) and PIN_rR for a row's control
line, with VDD and VSS. signoff/opal_assemblies.toml judges it as a block (LEF CLASS BLOCK):
drc, lvs, pex and lef, and a bench that drives one vector through every row in place of logic.
