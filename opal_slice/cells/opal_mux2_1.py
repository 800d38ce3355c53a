"""opal_mux2_1: Y = S ? A1 : A0, one bit pitch by one slice."""
import sys

from opal_slice import tech, template as T
from opal_slice.cells.frame import CellFrame
from opal_slice.pcells.draw import contact_rows, stack_geometry

NAME = "opal_mux2_1"
W_N, W_P, L = 0.74, 1.00, 0.13

# gates and nodes left to right, as the slice template sketches them ("opal_mux2_1")
GATES_N = ["S", "A0", "s_b", "S", "A1", "y_b"]
TERMS_N = ["s_b", "VSS", "", "y_b", "", "VSS", "Y"]
GATES_P = ["S", "A0", "S", "s_b", "A1", "y_b"]
TERMS_P = ["s_b", "VDD", "", "y_b", "", "VDD", "Y"]
# Diffusion lengths (um) between gate edges: c0 is long so that g1's poly contact keeps M1_b
# from the s_b column; the uncontacted nodes leave room for poly contact pads (Gat_b).
NODE_LENGTHS = [0.475, 0.38, 0.27, 0.38, 0.29, 0.38, 0.34]
ACTIV_X0 = 0.215          # puts c2 on track 4 and c4 on track 7

# Rows of the channel between the strips (y of contact centres, um)
ROW_L = 1.46              # NMOS-side poly contacts: Cnt_e above the NMOS Activ
ROW_U = 2.45              # PMOS-side poly contacts: Cnt_e below the PMOS Activ
Y_A0 = 1.95               # A0's poly contact, clear of the s_b contact beside it
Y_YB = 1.85               # y_b's Metal1 run to g6
SB_LINK = (1.85, 1.98)    # poly link joining the s_b gate pieces


def build(out_dir):
    f = CellFrame(NAME)
    cv = f.cv
    yn, yp = T.NMOS_Y0, T.PMOS_Y0
    common = dict(w=W_N, l=L, node_lengths=NODE_LENGTHS)
    gb = tech.rule("Gat_c")
    # poly ends (um beyond Activ): shared gates meet the other strip; split ones stop at pads
    reach = round(yp - (yn + W_N), 3)
    ext_top_n = [reach, reach, round(SB_LINK[1] - (yn + W_N), 3), round(ROW_L - (yn + W_N), 3),
                 reach, reach]
    ext_bot_p = [gb, gb, round(yp - ROW_U, 3), round(yp - SB_LINK[0], 3), gb, gb]
    geo = stack_geometry(dict(type="nmos", gates=GATES_N, terminals=TERMS_N, **common))
    f.place("mos_stack", ACTIV_X0, yn, type="nmos", gates=GATES_N, terminals=TERMS_N,
            ext_top=ext_top_n, **common)
    f.place("mos_stack", ACTIV_X0, yp, type="pmos", gates=GATES_P, terminals=TERMS_P,
            w=W_P, l=L, node_lengths=NODE_LENGTHS, ext_bottom=ext_bot_p)
    gx = [round(ACTIV_X0 + (a + b) / 2, 3) for a, b in geo["gates"]]
    cx = {i: round(ACTIV_X0 + x, 3) for i, x in geo["contacts"].items()}
    c0, c1, c2, c3, c4 = cx[0], cx[1], cx[3], cx[5], cx[6]
    g1, g2, g3, g4, g5, g6 = gx

    a, cap = tech.rule("Cnt_a"), tech.rule("M1_c1")
    half = a / 2
    rn, rp = contact_rows(W_N), contact_rows(W_P)
    n_lo, n_hi = yn + rn[0] - cap, yn + rn[-1] + a + cap        # Metal1 of the NMOS columns
    p_lo, p_hi = yp + rp[0] - cap, yp + rp[-1] + a + cap
    n_mid, p_mid = round((n_lo + n_hi) / 2, 3), round((p_lo + p_hi) / 2, 3)
    pad = half + cap                                             # half a poly contact's Metal1
    m2_half = tech.rule("Mn_a") / 2                              # half a Metal2 wire
    v1_m1 = tech.rule("V1_a") / 2 + tech.rule("V1_c1")          # Metal1 beyond a Via1's centre
    v1_m2 = tech.rule("V1_a") / 2 + tech.rule("Mn_c1")          # Metal2 end beyond a Via1's centre

    # s_b link in poly: NMOS g3 piece up, across to g4, PMOS g4 piece down.
    # g3 and g4 take opposite selects on the two strips, so their poly is split.
    cv.box("GatPoly", g3 - L / 2, SB_LINK[0], g4 + L / 2, SB_LINK[1])
    for x, y in ((g1, ROW_U), (g3, ROW_U), (g3, ROW_L), (g4, ROW_L), (g2, Y_A0), (g5, ROW_U),
                 (g6, Y_YB)):
        f.via("GatPoly", "Metal1", x, y)

    # rails: c1 and c3 to VSS and VDD
    rail = T.RAIL_WIDTH / 2
    for x in (c1, c3):
        cv.box("Metal1", x - half, rail - 0.01, x + half, n_lo)
        cv.box("Metal1", x - half, p_hi, x + half, T.SLICE_HEIGHT - rail + 0.01)
    # s_b: column c0 joins both drains, row L takes it to g3's NMOS piece
    cv.box("Metal1", c0 - half, n_lo, c0 + half, p_hi)
    cv.box("Metal1", c0 - half, ROW_L - half, g3 + pad, ROW_L + half)

    tr = T.DATA_TRACKS
    x_a0, x_sa, x_yb, x_sb, x_y = tr[1], tr[2], tr[3], tr[4], tr[6]
    y_s = T.control_y("S")
    # S: row U joins g1 and g3's PMOS piece; g4's NMOS piece has its own drop from Metal3
    cv.box("Metal1", g1 - pad, ROW_U - half, g3 + pad, ROW_U + half)
    f.via("Metal1", "Metal2", x_sa, ROW_U)
    f.via("Metal2", "Metal3", x_sa, y_s)
    cv.box("Metal2", x_sa - m2_half, y_s, x_sa + m2_half, ROW_U)
    cv.box("Metal1", g4 - pad, ROW_L - half, x_sb + v1_m1, ROW_L + half)
    f.via("Metal1", "Metal2", x_sb, ROW_L)
    f.via("Metal2", "Metal3", x_sb, y_s)
    cv.box("Metal2", x_sb - m2_half, 1.0, x_sb + m2_half, y_s)       # long enough for Mn_d
    f.control_pin("S")

    # A0 and A1: poly contact to a Metal2 pin
    cv.box("Metal1", x_a0 - v1_m1, Y_A0 - half, g2 + pad, Y_A0 + half)
    f.via("Metal1", "Metal2", x_a0, Y_A0)
    f.data_pin("A0", 2, 0.60, 3.60)
    # 20 nm past g5's contact: the run meets M1_d
    cv.box("Metal1", x_sb - v1_m1, ROW_U - half, g5 + pad + 0.02, ROW_U + half)
    f.via("Metal1", "Metal2", x_sb, ROW_U)
    f.data_pin("A1", 5, 2.305, 3.60)

    # y_b: both drains (c2) to Metal2 on track 4, then Metal1 to g6.
    # The drains meet in Metal2 so that no Metal1 column cuts the channel between the strips.
    for y in (n_mid, p_mid, Y_YB):
        f.via("Metal1", "Metal2", x_yb, y)
    cv.box("Metal2", x_yb - m2_half, n_mid - v1_m2, x_yb + m2_half, p_mid + v1_m2)
    cv.box("Metal1", x_yb - v1_m1, Y_YB - half, g6 + pad, Y_YB + half)

    # Y: both drains (c4) to the Metal2 pin on track 7
    for y in (n_mid, p_mid):
        f.via("Metal1", "Metal2", x_y, y)
    f.data_pin("Y", 7, 0.60, 3.60)
    assert abs(c2 - x_yb) < 1e-6 and abs(c4 - x_y) < 1e-6, "drain columns off their tracks"
    return f.finish(out_dir)


if __name__ == "__main__":
    print(build(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
