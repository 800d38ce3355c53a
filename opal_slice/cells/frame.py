"""What every opal-slice cell shares: boundary, rails, tap strips, NWell and pSD regions, pins."""
import os

import klayout.db as db

from opal_slice import tech, template as T
from opal_slice.pcells import make_variant, verify_variant
from opal_slice.pcells.draw import Canvas as _Canvas


class CellFrame:
    """The frame of one cell. A generator draws its devices and wires into cv (a Canvas on the
    top cell), places PCell variants with place(), and calls finish(), which flattens the cell
    and refuses it if any variant came out broken.

    A double-height frame (slices = 2) has rails VSS, VDD and VSS, its top slice the bottom one
    flipped; such a cell starts only on an unflipped row, a parity the placer keeps."""

    def __init__(self, name, bits=1, slices=1):
        if slices not in (1, 2):
            raise NotImplementedError(f"{name}: frames are one or two slices high, not {slices}")
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.width = T.width_of(bits)
        self.slices = slices
        self.height = round(slices * T.SLICE_HEIGHT, 3)
        self.cv = _Canvas(self.layout, self.cell)
        self.variants = []
        self._draw_frame()

    # -- placing primitives ---------------------------------------------------------------
    def place(self, pcell, x, y, **params):
        """Make a variant of an OpalSlice PCell and place its origin at (x, y) um."""
        variant = make_variant(self.layout, pcell, **params)
        self.variants.append((pcell, variant))
        self.cell.insert(db.CellInstArray(variant.cell_index(),
                                          db.Trans(int(round(x * 1000)), int(round(y * 1000)))))
        return variant

    def via(self, bottom, top, x, y):
        """A one-cut strap whose pads a wire of the cell continues."""
        side = max(tech.rule("V1_a"), tech.rule("Vn_a")) if bottom.startswith("Metal") \
            else tech.rule("Cnt_a")
        return self.place("strap", x, y, bottom=bottom, top=top, width=side, length=side, cuts=1,
                          alone=False)

    # -- pins -----------------------------------------------------------------------------
    def pin(self, name, layer_name, x1, y1, x2, y2):
        """A pin: drawn metal, the same box on the .pin layer, and its name on .text."""
        self.cv.box(layer_name, x1, y1, x2, y2)
        self.cv.box(layer_name + ".pin", x1, y1, x2, y2)
        self.cv.label(layer_name + ".text", name, round((x1 + x2) / 2, 3), round((y1 + y2) / 2, 3))

    def data_pin(self, name, track, y1, y2):
        """A Metal2 data pin on track x = 0.48 i."""
        x = T.DATA_TRACKS[track - 1]
        half = tech.rule("Mn_a") / 2
        self.pin(name, "Metal2", x - half, y1, x + half, y2)

    def control_pin(self, role, name=None, slice=0):
        """A Metal3 control line on its role's track, the full cell width; in a double-height
        cell slice 1 is the flipped one, where the role's track is mirrored."""
        y = round(slice * T.SLICE_HEIGHT + T.control_y(role, flipped=slice % 2 == 1), 3)
        half = tech.rule("Mn_a") / 2
        self.pin(name or role, "Metal3", 0, y - half, self.width, y + half)

    # -- frame ----------------------------------------------------------------------------
    def _draw_frame(self):
        w, h, cv = self.width, self.height, self.cv
        cv.box("prBoundary.boundary", 0, 0, w, h)
        # rails VSS, VDD (and VSS again on top of a double-height cell): slice 1 is slice 0
        # flipped, so its PMOS half meets slice 0's across the shared VDD rail
        half = T.RAIL_WIDTH / 2
        rails = [("VSS" if k % 2 == 0 else "VDD", round(k * T.SLICE_HEIGHT, 3))
                 for k in range(self.slices + 1)]
        for net, y in rails:
            self.pin(net, "Metal1", 0, y - half, w, y + half)
        # ties under every rail: the cell's wells are tied inside it (design review, finding 1)
        pitch = T.M2_PITCH
        for net, y in rails:
            kind = "ptap1" if net == "VSS" else "ntap1"
            self.place("tap_strip", 0, y, kind=kind, length=w, pitch=pitch, offset=pitch / 2)
        # one NWell around each VDD rail: beyond the cell's edge, or into the flipped slice
        e = tech.rule("NW_e")
        reach = round(T.SLICE_HEIGHT - T.NWELL_Y, 3)
        for net, y in rails:
            if net == "VDD":
                top = y + T.tap_strip_height() / 2 + e if y == h else y + reach
                cv.box("NWell", -e, y - reach, w + e, top)
        # pSD over each PMOS half
        for s in range(self.slices):
            y0 = s * T.SLICE_HEIGHT
            if s % 2 == 0:
                cv.box("pSD", 0, y0 + T.PSD_Y, w, y0 + T.PSD_TOP)
            else:
                cv.box("pSD", 0, y0 + T.SLICE_HEIGHT - T.PSD_TOP, w, y0 + T.SLICE_HEIGHT - T.PSD_Y)

    def finish(self, out_dir):
        for name, variant in self.variants:
            verify_variant(self.layout, variant, name)
        self.cell.flatten(True)
        # keep only the top cell: flattening leaves the variants' layouts behind
        for c in list(self.layout.each_cell()):
            if c.cell_index() != self.cell.cell_index():
                self.layout.delete_cell(c.cell_index())
        if self.cell.bbox().empty():
            raise RuntimeError(f"{self.name}: the cell came out empty")
        err = self.layout.error_layer()
        if not self.cell.shapes(err).is_empty():
            raise RuntimeError(f"{self.name}: shapes on the error layer")
        os.makedirs(out_dir, exist_ok=True)
        path = os.path.join(out_dir, self.name + ".gds")
        opts = db.SaveLayoutOptions()
        opts.write_context_info = False   # a plain GDS: no PCell context for other readers
        self.layout.write(path, opts)
        return path
