"""opal_einvn_1, the three-state inverter Z = !A while TE_B = 0, one bit pitch by one slice."""
import sys

from opal_slice import tech, template as T
from opal_slice.cells.frame import CellFrame
from opal_slice.pcells.draw import contact_rows, stack_geometry

NAME = "opal_einvn_1"
W_N, W_P, L = 0.74, 1.00, 0.13

# left to right: c0 Z | g1 N:te P:TE_B | stack node | g2 A | c1 rail | g3 TE_B | c2 te
GATES_N = ["te", "A", "TE_B"]
TERMS_N = ["Z", "", "VSS", "te"]
GATES_P = ["TE_B", "A", "TE_B"]
TERMS_P = ["Z", "", "VDD", "te"]
# Diffusion lengths (um) between gate edges. The stack node keeps the poly pads of g1 and g2
# Gat_b apart; the te end is long so that g3's poly contact keeps M1_b from the te column.
NODE_LENGTHS = [0.34, 0.35, 0.38, 0.475]
TRACK_Z, TRACK_A = 1, 2   # the TE_B drop shares A's track, above the A pin

# Rows of the channel between the strips (y of contact centres, um)
ROW_L = 1.46              # A's poly contact: Cnt_e above the NMOS Activ
ROW_M = 1.90              # te's poly contact on g1's NMOS piece
ROW_U = 2.45              # TE_B's poly contacts: Cnt_e below the PMOS Activ
PIN_Y0, PIN_Y1 = 0.60, 3.60


def build(out_dir):
    f = CellFrame(NAME)
    cv = f.cv
    yn, yp = T.NMOS_Y0, T.PMOS_Y0
    z_track, a_track = T.DATA_TRACKS[TRACK_Z - 1], T.DATA_TRACKS[TRACK_A - 1]
    cut = tech.rule("Cnt_a")
    half = cut / 2
    activ_x0 = round(z_track - tech.rule("Cnt_c") - half, 3)    # Z column on its track

    # both strips: g1 split into its te and TE_B pieces, g2 and g3 shared
    poly_pad = half + tech.rule("Cnt_d")
    reach = round(yp - (yn + W_N), 3)
    ext_top_n = [round(ROW_M + poly_pad - (yn + W_N), 3), reach, reach]
    ext_bottom_p = [round(yp - (ROW_U - poly_pad), 3), tech.rule("Gat_c"), tech.rule("Gat_c")]
    common = dict(l=L, node_lengths=NODE_LENGTHS)
    geo = stack_geometry(dict(type="nmos", gates=GATES_N, terminals=TERMS_N, w=W_N, **common))
    f.place("mos_stack", activ_x0, yn, type="nmos", gates=GATES_N, terminals=TERMS_N, w=W_N,
            ext_top=ext_top_n, **common)
    f.place("mos_stack", activ_x0, yp, type="pmos", gates=GATES_P, terminals=TERMS_P, w=W_P,
            ext_bottom=ext_bottom_p, **common)
    enable_x, a_x, inverter_x = [round(activ_x0 + (x0 + x1) / 2, 3) for x0, x1 in geo["gates"]]
    columns = {i: round(activ_x0 + x, 3) for i, x in geo["contacts"].items()}
    z_column, rail_column, te_column = columns[0], columns[2], columns[3]

    end_cap = tech.rule("M1_c1")
    rows_n, rows_p = contact_rows(W_N), contact_rows(W_P)
    n_low, n_high = yn + rows_n[0] - end_cap, yn + rows_n[-1] + cut + end_cap
    p_low, p_high = yp + rows_p[0] - end_cap, yp + rows_p[-1] + cut + end_cap
    n_mid, p_mid = round((n_low + n_high) / 2, 3), round((p_low + p_high) / 2, 3)
    metal_pad = half + end_cap                                   # half a poly contact's Metal1
    m2_half = tech.rule("Mn_a") / 2
    via_m2 = tech.rule("V1_a") / 2 + tech.rule("Mn_c1")          # Metal2 end beyond a Via1's centre

    # poly contacts
    for x, y in ((a_x, ROW_L), (enable_x, ROW_M), (enable_x, ROW_U), (inverter_x, ROW_U)):
        f.via("GatPoly", "Metal1", x, y)

    # rails
    rail = T.RAIL_WIDTH / 2
    cv.box("Metal1", rail_column - half, rail - 0.01, rail_column + half, n_low)
    cv.box("Metal1", rail_column - half, p_high, rail_column + half, T.SLICE_HEIGHT - rail + 0.01)

    # te: column joins both drains, row M takes it to g1's NMOS piece
    cv.box("Metal1", te_column - half, n_low, te_column + half, p_high)
    cv.box("Metal1", enable_x - metal_pad, ROW_M - half, te_column, ROW_M + half)

    # TE_B: row U joins g1's PMOS piece and g3, dropped from Metal3 on A's track
    cv.box("Metal1", enable_x - metal_pad, ROW_U - half, inverter_x + metal_pad, ROW_U + half)
    f.via("Metal1", "Metal2", a_track, ROW_U)
    f.via("Metal2", "Metal3", a_track, T.control_y("TE_B"))
    drop_y0 = round(ROW_U + via_m2 - tech.rule("Mn_d") / tech.rule("Mn_a"), 3)   # meets Mn_d
    cv.box("Metal2", a_track - m2_half, drop_y0, a_track + m2_half, ROW_U)
    f.control_pin("TE_B")

    # A: row L from g2's poly contact to the Metal2 pin below the TE_B drop
    cv.box("Metal1", a_track, ROW_L - half, a_x + metal_pad, ROW_L + half)
    f.via("Metal1", "Metal2", a_track, ROW_L)
    f.data_pin("A", TRACK_A, PIN_Y0, round(ROW_L + via_m2, 3))

    # Z: both drains to the Metal2 pin, so that no Metal1 crosses the channel at the output
    for y in (n_mid, p_mid):
        f.via("Metal1", "Metal2", z_track, y)
    f.data_pin("Z", TRACK_Z, PIN_Y0, PIN_Y1)
    assert abs(z_column - z_track) < 1e-6, "Z column off its track"
    return f.finish(out_dir)


if __name__ == "__main__":
    print(build(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
