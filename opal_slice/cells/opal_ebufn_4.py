"""opal_ebufn_4, the three-state buffer Z = A while TE_B = 0, one bit pitch by two slices."""
import sys

from opal_slice import tech, template as T
from opal_slice.cells.frame import CellFrame
from opal_slice.pcells.draw import contact_rows, snap, stack_geometry

NAME = "opal_ebufn_4"
W_N, W_P, L = 0.74, 1.00, 0.13
HEIGHT = round(2 * T.SLICE_HEIGHT, 3)

# Each slice has one NMOS and one PMOS strip; a gate is shared (one poly across the channel)
# where both strips name the same net, and split where the enable devices take te and TE_B.
# An output stack is rail, a_b, an uncontacted node, the enable device, Z.
# Bottom slice: two output stacks mirrored about Z, then the input inverter's three fingers.
#   c0 rail | g1 a_b | g2 N:te P:TE_B | c1 Z | g3 N:te P:TE_B | g4 a_b | c2 rail
#   | g5 A | c3 a_b | g6 A | c4 rail | g7 A | c5 a_b
BOTTOM_N = ["a_b", "te", "te", "a_b", "A", "A", "A"]
BOTTOM_P = ["a_b", "TE_B", "TE_B", "a_b", "A", "A", "A"]
BOTTOM_NODES = ["rail", "", "Z", "", "rail", "a_b", "rail", "a_b"]
# Top slice, the bottom one's frame flipped: the enable inverter, then three output stacks.
#   c0 te | g1 TE_B | c1 rail | g2 a_b | g3 N:te P:TE_B | c2 Z | g4 N:te P:TE_B | g5 a_b
#   | c3 rail | g6 a_b | g7 N:te P:TE_B | c4 Z
TOP_N = ["TE_B", "a_b", "te", "te", "a_b", "a_b", "te"]
TOP_P = ["TE_B", "a_b", "TE_B", "TE_B", "a_b", "a_b", "TE_B"]
TOP_NODES = ["te", "rail", "", "Z", "", "rail", "", "Z"]

# Metal2 tracks (i of x = 0.48 i): te, Z (the pin), TE_B, a_b, A (the pin), and Z again in
# the top slice for its second output column; track 1 stays free over both slices.
TRACK = {"te": 2, "Z": 3, "TE_B": 4, "a_b": 5, "A": 6, "Z_end": 7}
PIN_Y0, PIN_Y1 = 0.60, 3.60   # A's pin, in the bottom slice


def _ceil(v):
    """Up to the manufacturing grid."""
    g = tech.grid()
    return round(-(-round(v / g, 6) // 1) * g, 4)


def strip_nets(nodes, rail):
    return [rail if n == "rail" else n for n in nodes]


def build(out_dir):
    f = CellFrame(NAME, slices=2)
    cv = f.cv
    R = tech.rule
    cut, half = R("Cnt_a"), R("Cnt_a") / 2
    poly_pad = half + R("Cnt_d")                    # half a poly contact's GatPoly pad
    metal_pad = half + R("M1_c1")                   # half its Metal1 pad, along x
    v1_m1 = R("V1_a") / 2 + R("V1_c")               # Metal1 of a Via1, half across y
    v1_m2 = R("V1_a") / 2 + R("Mn_c1")              # Metal2 end beyond a Via1's centre
    m2_half = R("Mn_a") / 2
    track = {net: T.DATA_TRACKS[i - 1] for net, i in TRACK.items()}

    def flip(y):
        return round(HEIGHT - y, 3)

    # Metal1 of the contact columns on each strip (y from the strip's bottom)
    rows_n, rows_p = contact_rows(W_N), contact_rows(W_P)
    col_n = (rows_n[0] - R("M1_c1"), rows_n[-1] + cut + R("M1_c1"))
    col_p = (rows_p[0] - R("M1_c1"), rows_p[-1] + cut + R("M1_c1"))

    # Rows of the bottom channel; the top slice uses them flipped. L and U put a poly contact's
    # Metal1 M1_b from the drain columns, M between them.
    row_l = round(T.NMOS_Y0 + col_n[1] + R("M1_b") + half, 3)
    row_u = round(T.PMOS_Y0 + col_p[0] - R("M1_b") - half, 3)
    row_m = snap((row_l + row_u) / 2)
    # Via1s beside a column keep M1_b with their taller pads
    via_l = round(T.NMOS_Y0 + col_n[1] + R("M1_b") + v1_m1, 3)
    via_u = round(T.PMOS_Y0 + col_p[0] - R("M1_b") - v1_m1, 3)

    # Strips from Act_b/2 beside the cell edge, so that the cell abuts its own mirror image.
    # The te end is long enough for g1's poly contact to keep M1_b from the te column.
    x0 = R("Act_b") / 2
    te_end = snap(R("Cnt_c") + cut + R("M1_b") + metal_pad - L / 2)
    lengths = {"bottom": [""] * 8, "top": [te_end] + [""] * 7}
    reach = round(T.PMOS_Y0 - T.NMOS_Y1, 3)
    split_n = round(row_l + poly_pad - T.NMOS_Y1, 3)     # te pieces up to their row
    split_p = round(T.PMOS_Y0 - (row_u - poly_pad), 3)   # TE_B pieces down to theirs
    gat_c = R("Gat_c")

    def ends(gates_n, gates_p):
        shared = [a == b for a, b in zip(gates_n, gates_p)]
        toward_p = [reach if s else split_n for s in shared]
        toward_n = [gat_c if s else split_p for s in shared]
        return toward_p, toward_n

    # bottom slice: NMOS strip below the PMOS strip
    to_p, to_n = ends(BOTTOM_N, BOTTOM_P)
    f.place("mos_stack", x0, T.NMOS_Y0, type="nmos", gates=BOTTOM_N, w=W_N, l=L,
            terminals=strip_nets(BOTTOM_NODES, "VSS"), node_lengths=lengths["bottom"],
            ext_top=to_p)
    f.place("mos_stack", x0, T.PMOS_Y0, type="pmos", gates=BOTTOM_P, w=W_P, l=L,
            terminals=strip_nets(BOTTOM_NODES, "VDD"), node_lengths=lengths["bottom"],
            ext_bottom=to_n)
    # top slice: PMOS strip below the NMOS strip, the bands flipped about the slice
    yp_top, yn_top = flip(T.PMOS_Y1), flip(T.NMOS_Y1)
    to_p, to_n = ends(TOP_N, TOP_P)
    f.place("mos_stack", x0, yp_top, type="pmos", gates=TOP_P, w=W_P, l=L,
            terminals=strip_nets(TOP_NODES, "VDD"), node_lengths=lengths["top"], ext_top=to_n)
    f.place("mos_stack", x0, yn_top, type="nmos", gates=TOP_N, w=W_N, l=L,
            terminals=strip_nets(TOP_NODES, "VSS"), node_lengths=lengths["top"], ext_bottom=to_p)

    def places(gates, nodes, node_lengths):
        """Gate edges, gate centres and contact columns of a strip, in the cell's x."""
        geo = stack_geometry(dict(type="nmos", gates=gates, terminals=strip_nets(nodes, "VSS"),
                                  w=W_N, l=L, node_lengths=node_lengths))
        edges = [(round(x0 + a, 3), round(x0 + b, 3)) for a, b in geo["gates"]]
        columns = {i: round(x0 + x, 3) for i, x in geo["contacts"].items()}
        return edges, [round((a + b) / 2, 3) for a, b in edges], [columns[i] for i in sorted(columns)]

    b_edges, b_gate, b_col = places(BOTTOM_N, BOTTOM_NODES, lengths["bottom"])
    t_edges, t_gate, t_col = places(TOP_N, TOP_NODES, lengths["top"])

    # y of the columns' Metal1 and of their middles, per strip
    n_lo, n_hi = T.NMOS_Y0 + col_n[0], T.NMOS_Y0 + col_n[1]
    p_lo, p_hi = T.PMOS_Y0 + col_p[0], T.PMOS_Y0 + col_p[1]
    tp_lo, tp_hi = yp_top + col_p[0], yp_top + col_p[1]
    tn_lo, tn_hi = yn_top + col_n[0], yn_top + col_n[1]
    n_mid, p_mid = round((n_lo + n_hi) / 2, 3), round((p_lo + p_hi) / 2, 3)
    tp_mid, tn_mid = round((tp_lo + tp_hi) / 2, 3), round((tn_lo + tn_hi) / 2, 3)
    rail = T.RAIL_WIDTH / 2

    def metal1(x1, y1, x2, y2):
        cv.box("Metal1", x1, y1, x2, y2)

    def row(x1, x2, y):
        metal1(x1, y - half, x2, y + half)

    def stub(x1, x2, y):
        """Metal1 from a column to a Via1 beside it, as high as the via's pad (no notch)."""
        metal1(x1, y - v1_m1, x2, y + v1_m1)

    def landing(x1, x2):
        """Row L to a Via1 at via_l, grown to M1_d from its right end x2 when short."""
        y1, y2 = row_l - half, via_l + v1_m1
        x1 = min(x1, x2 - _ceil(R("M1_d") / (y2 - y1)))
        metal1(x1, y1, x2, y2)
        return x1

    def metal2(x, y1, y2):
        cv.box("Metal2", x - m2_half, y1, x + m2_half, y2)

    def bridge(left, right, y):
        """GatPoly joining two split pieces across the Z column, one contact's pad high."""
        cv.box("GatPoly", left, y - poly_pad, right, y + poly_pad)

    # --- bottom slice ---------------------------------------------------------------------
    c0, c1, c2, c3, c4, c5 = b_col
    g1, g4 = b_gate[0], b_gate[3]

    # rails: c0, c2 and c4 to VSS below and VDD above
    for x in (c0, c2, c4):
        metal1(x - half, rail - 0.01, x + half, n_lo)
        metal1(x - half, p_hi, x + half, T.SLICE_HEIGHT - rail + 0.01)

    # a_b: the input inverter's drains (c3, c5) across the channel, row M to g1 and g4
    for x in (c3, c5):
        metal1(x - half, n_lo, x + half, p_hi)
    for x in (g1, g4):
        f.via("GatPoly", "Metal1", x, row_m)
    row(g1 - metal_pad, c5 + half, row_m)
    f.via("Metal1", "Metal2", track["a_b"], row_m)

    # A: one poly bridge over g5 to g7, its contact over the c4 rail column, which stays below
    bridge(b_edges[4][0], b_edges[6][1], row_l)
    f.via("GatPoly", "Metal1", c4, row_l)
    f.via("Metal1", "Metal2", track["A"], via_l)
    # the landing fills the room between the a_b columns, which M1_d needs
    room = c3 + half + R("M1_b")
    assert landing(room, c5 - half - R("M1_b")) == room, "A's landing is under M1_d"
    f.data_pin("A", TRACK["A"], PIN_Y0, PIN_Y1)

    # te and TE_B: the split pieces of g2 and g3 joined over Z, te near the NMOS strip
    bridge(b_edges[1][0], b_edges[2][1], row_l)
    bridge(b_edges[1][0], b_edges[2][1], row_u)
    f.via("GatPoly", "Metal1", c1, row_l)
    f.via("GatPoly", "Metal1", c1, row_u)
    f.via("Metal1", "Metal2", track["te"], via_l)
    landing(track["te"] - R("V1_a") / 2 - R("V1_c1"), c1 + metal_pad)
    f.via("Metal1", "Metal2", track["TE_B"], via_u)
    row(c1 - metal_pad, track["TE_B"] + R("V1_a") / 2 + R("V1_c1"), row_u)

    # TE_B from its Metal3 line, on Metal2 up to the top slice
    y_teb = T.control_y("TE_B")
    f.via("Metal2", "Metal3", track["TE_B"], y_teb)
    f.control_pin("TE_B")

    # Z: both drains (c1) reach the Z track over their strips
    for y in (n_mid, p_mid):
        stub(c1, track["Z"], y)
        f.via("Metal1", "Metal2", track["Z"], y)

    # --- top slice ------------------------------------------------------------------------
    t0, t1, t2, t3, t4 = t_col
    h1, h2, h5, h6 = (t_gate[i] for i in (0, 1, 4, 5))
    assert abs(t4 - track["Z_end"]) < 1e-6, "the top slice's end Z column is off its track"

    # rails: c1 and c3 to VDD below and VSS above
    for x in (t1, t3):
        metal1(x - half, T.SLICE_HEIGHT + rail - 0.01, x + half, tp_lo)
        metal1(x - half, tn_hi, x + half, HEIGHT - rail + 0.01)

    # te: the enable inverter's drains (c0) across the channel, row L to the te pieces
    metal1(t0 - half, tp_lo, t0 + half, tn_hi)
    bridge(t_edges[2][0], t_edges[3][1], flip(row_l))
    f.via("GatPoly", "Metal1", t2, flip(row_l))
    # g7 stands alone beside the end column: its pad sits over the Z side, Gat_b from g6
    x_g7 = round(t_edges[6][0] + poly_pad, 3)
    f.via("GatPoly", "Metal1", x_g7, flip(row_l))
    row(t0, x_g7 + metal_pad, flip(row_l))
    f.via("Metal1", "Metal2", track["te"], flip(via_l))

    # TE_B: row U joins the enable inverter's gate, the bridge over c2 and g7's piece
    bridge(t_edges[2][0], t_edges[3][1], flip(row_u))
    for x in (h1, t2, x_g7):
        f.via("GatPoly", "Metal1", x, flip(row_u))
    row(h1 - metal_pad, x_g7 + metal_pad, flip(row_u))
    f.via("Metal1", "Metal2", track["TE_B"], flip(via_u))

    # a_b: row M over g2, g5 and g6
    for x in (h2, h5, h6):
        f.via("GatPoly", "Metal1", x, flip(row_m))
    row(h2 - metal_pad, h6 + metal_pad, flip(row_m))
    f.via("Metal1", "Metal2", track["a_b"], flip(row_m))

    # Z: c2's drains to the Z track; c4's on track 7, joined to it over the NMOS strip
    for y in (tp_mid, tn_mid):
        stub(track["Z"], t2, y)
        f.via("Metal1", "Metal2", track["Z"], y)
        f.via("Metal1", "Metal2", track["Z_end"], y)
    metal2(track["Z_end"], tp_mid - v1_m2, tn_mid + v1_m2)
    cv.box("Metal2", track["Z"], tn_mid - m2_half, track["Z_end"], tn_mid + m2_half)

    # --- Metal2 between the slices ----------------------------------------------------------
    metal2(track["te"], via_l - v1_m2, flip(via_l) + v1_m2)
    metal2(track["TE_B"], y_teb - v1_m2, flip(via_u) + v1_m2)
    metal2(track["a_b"], row_m - v1_m2, flip(row_m) + v1_m2)
    f.data_pin("Z", TRACK["Z"], round(n_mid - v1_m2, 3), round(tn_mid + v1_m2, 3))
    return f.finish(out_dir)


if __name__ == "__main__":
    print(build(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
