"""opal_mux2i_1: Y = !(S ? A1 : A0), one bit pitch by one slice."""
import sys

from opal_slice import tech, template as T
from opal_slice.cells.frame import CellFrame
from opal_slice.pcells.draw import contact_rows, stack_geometry

NAME = "opal_mux2i_1"
# W at the top of both bands: a wider branch stack needs a second finger, which one bit pitch lacks
W_N, W_P, L = 0.74, 1.00, 0.13

# opal_mux2_1 without its output inverter: the branches drive Y at c2
GATES_N = ["S", "A0", "s_b", "S", "A1"]
TERMS_N = ["s_b", "VSS", "", "Y", "", "VSS"]
GATES_P = ["S", "A0", "S", "s_b", "A1"]
TERMS_P = ["s_b", "VDD", "", "Y", "", "VDD"]
# Diffusion lengths (um) between gate edges: c0 is long so that g1's poly contact keeps M1_b
# from the s_b column; the uncontacted nodes leave room for poly contact pads (Gat_b).
NODE_LENGTHS = [0.475, 0.38, 0.27, 0.38, 0.29, 0.34]
ACTIV_X0 = 0.215          # puts c2 (Y) on track 4

# Rows of the channel between the strips (y of contact and via centres, um)
Y_LINK = 1.93             # s_b poly link and its contact; A1's contact
Y_A0_VIA = 1.15           # A0's Via1, 30 nm under the highest that keeps Mn_b to the S drop
A0_PIN_Y0 = 0.24          # Metal3 tracks 1 and 2 land their Via2 pads inside the A0 pin


def build(out_dir):
    f = CellFrame(NAME)
    cv = f.cv
    yn, yp = T.NMOS_Y0, T.PMOS_Y0
    common = dict(w=W_N, l=L, node_lengths=NODE_LENGTHS)
    gb, half_l = tech.rule("Gat_c"), L / 2
    a, cap = tech.rule("Cnt_a"), tech.rule("M1_c1")
    rn, rp = contact_rows(W_N), contact_rows(W_P)
    n_lo, n_hi = yn + rn[0] - cap, yn + rn[-1] + a + cap        # Metal1 of the NMOS columns
    p_lo, p_hi = yp + rp[0] - cap, yp + rp[-1] + a + cap
    n_mid, p_mid = round((n_lo + n_hi) / 2, 3), round((p_lo + p_hi) / 2, 3)
    # poly contact rows nearest the strips: M1_b from the diffusion columns' Metal1
    row_l = round(n_hi + tech.rule("M1_b") + a / 2, 3)          # 1.46
    row_u = round(p_lo - tech.rule("M1_b") - a / 2, 3)          # 2.45
    link = (round(Y_LINK - half_l, 3), round(Y_LINK + half_l, 3))
    # poly ends (um beyond Activ): shared gates meet the other strip; split ones stop at pads
    reach = round(yp - (yn + W_N), 3)
    ext_top_n = [reach, reach, round(link[1] - (yn + W_N), 3), round(row_l - (yn + W_N), 3),
                 reach]
    ext_bot_p = [gb, gb, round(yp - row_u, 3), round(yp - link[0], 3), gb]
    geo = stack_geometry(dict(type="nmos", gates=GATES_N, terminals=TERMS_N, **common))
    f.place("mos_stack", ACTIV_X0, yn, type="nmos", gates=GATES_N, terminals=TERMS_N,
            ext_top=ext_top_n, **common)
    f.place("mos_stack", ACTIV_X0, yp, type="pmos", gates=GATES_P, terminals=TERMS_P,
            w=W_P, l=L, node_lengths=NODE_LENGTHS, ext_bottom=ext_bot_p)
    gx = [round(ACTIV_X0 + (x0 + x1) / 2, 3) for x0, x1 in geo["gates"]]
    cx = {i: round(ACTIV_X0 + x, 3) for i, x in geo["contacts"].items()}
    c0, c1, c2, c3 = cx[0], cx[1], cx[3], cx[5]
    g1, g2, g3, g4, g5 = gx

    half = a / 2
    pad = half + cap                                             # half a poly contact's Metal1
    m2_half = tech.rule("Mn_a") / 2                              # half a Metal2 wire
    v1_m1 = tech.rule("V1_a") / 2 + tech.rule("V1_c1")          # Metal1 beyond a Via1's centre
    v1_m2 = tech.rule("V1_a") / 2 + tech.rule("Mn_c1")          # Metal2 end beyond a Via1's centre

    # s_b link in poly: NMOS g3 piece up, across to g4, PMOS g4 piece down
    cv.box("GatPoly", g3 - half_l, link[0], g4 + half_l, link[1])
    for x, y in ((g1, row_u), (g3, row_u), (g3, Y_LINK), (g4, row_l), (g2, row_l),
                 (g5, Y_LINK)):
        f.via("GatPoly", "Metal1", x, y)

    # rails: c1 and c3 to VSS and VDD
    rail = T.RAIL_WIDTH / 2
    for x in (c1, c3):
        cv.box("Metal1", x - half, rail - 0.01, x + half, n_lo)
        cv.box("Metal1", x - half, p_hi, x + half, T.SLICE_HEIGHT - rail + 0.01)

    # s_b: column c0 joins both drains, a row at the link's height takes it to the link contact
    cv.box("Metal1", c0 - half, n_lo, c0 + half, p_hi)
    cv.box("Metal1", c0 - half, Y_LINK - half, g3 + pad, Y_LINK + half)

    tr = T.DATA_TRACKS
    x_s, x_y, x_a1 = tr[2], tr[3], tr[5]
    y_s = T.control_y("S")
    # S: row U joins g1 and g3's PMOS piece, a column at g4 takes it down to g4's NMOS piece
    # over the s_b link; one drop on track 3 from Metal3
    cv.box("Metal1", g1 - pad, row_u - half, g4 + half, row_u + half)
    cv.box("Metal1", g4 - half, row_l - half, g4 + half, row_u + half)
    f.via("Metal1", "Metal2", x_s, row_u)
    f.via("Metal2", "Metal3", x_s, y_s)
    cv.box("Metal2", x_s - m2_half, y_s, x_s + m2_half, row_u)
    f.control_pin("S")

    # A0: g2's contact at row L, down over the uncontacted node to a short pin on track 3
    # below the S drop
    f.via("Metal1", "Metal2", x_s, Y_A0_VIA)
    cv.box("Metal1", x_s - v1_m1, Y_A0_VIA - half, x_s + v1_m1, row_l + half)
    cv.box("Metal1", g2 - pad, row_l - half, x_s, row_l + half)
    f.data_pin("A0", 3, A0_PIN_Y0, round(Y_A0_VIA + v1_m2, 3))

    # A1: g5's contact at the link's height to the pin on track 6
    cv.box("Metal1", g5, Y_LINK - half, x_a1, Y_LINK + half)
    f.via("Metal1", "Metal2", x_a1, Y_LINK)
    f.data_pin("A1", 6, 0.60, 3.60)

    # Y: both drains (c2) to the Metal2 pin on track 4
    for y in (n_mid, p_mid):
        f.via("Metal1", "Metal2", x_y, y)
    f.data_pin("Y", 4, 0.60, 3.60)
    assert abs(c2 - x_y) < 1e-6, "Y's drain column off track 4"
    return f.finish(out_dir)


if __name__ == "__main__":
    print(build(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
