import sys
from pathlib import Path

import klayout.db as db

# kit layers (gds layer, datatype)
TAP = (65, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
TEXT = {MET1: (68, 5), MET3: (70, 5), MET4: (71, 5)}

# mim unit, 24.85 um on a side in the schematic
MIM_SIDE = 24.85
MIM_GAP = 2.0
MIM_BOTTOM_MARGIN = 0.2
STRIPE_OFFSETS = (6.21, MIM_SIDE - 6.21)
STRIPE_WIDTH = 1.0
BAR_WIDTH = 1.0
VIA3_SIZE = 0.2
VIA3_SPACE = 0.2
VIA3_MARGIN = 0.14

# substrate tap ring
RING_WIDTH = 0.47
RING_SPACE = 0.5
PSDM_MARGIN = 0.125
LICON_SIZE = 0.17
LICON_SPACE = 0.17
MCON_SIZE = 0.17
MCON_SPACE = 0.19
CORNER_CLEARANCE = 0.1


def dbu(value):
    return int(round(value * 1000))


def rect(cell, layer, x0, y0, x1, y1):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))


def label(cell, layer, text, x, y):
    index = cell.layout().layer(*TEXT[layer])
    cell.shapes(index).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))


def cut_positions(start, stop, size, space):
    pitch = size + space
    count = int((stop - start + space) / pitch + 1e-9)
    # centre the row, snapped to the 5 nm grid
    first = round((start + (stop - start - (count * pitch - space)) / 2) / 0.005) * 0.005
    return [first + index * pitch for index in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    for x in cut_positions(x0, x1, size, space):
        for y in cut_positions(y0, y1, size, space):
            rect(cell, layer, x, y, x + size, y + size)


def ring(cell, layer, x0, y0, x1, y1, width):
    rect(cell, layer, x0, y0, x1, y0 + width)
    rect(cell, layer, x0, y1 - width, x1, y1)
    rect(cell, layer, x0, y0, x0 + width, y1)
    rect(cell, layer, x1 - width, y0, x1, y1)


def substrate_ring(cell, x0, y0, x1, y1, net):
    """p+ tap ring with li and metal1 on it, (x0, y0, x1, y1) its inner edge"""
    ox0, oy0 = x0 - RING_WIDTH, y0 - RING_WIDTH
    ox1, oy1 = x1 + RING_WIDTH, y1 + RING_WIDTH
    ring(cell, TAP, ox0, oy0, ox1, oy1, RING_WIDTH)
    ring(cell, PSDM, ox0 - PSDM_MARGIN, oy0 - PSDM_MARGIN, ox1 + PSDM_MARGIN, oy1 + PSDM_MARGIN,
         RING_WIDTH + 2 * PSDM_MARGIN)
    ring(cell, LI, ox0, oy0, ox1, oy1, RING_WIDTH)
    ring(cell, MET1, ox0, oy0, ox1, oy1, RING_WIDTH)

    # contacts along each side, none in the corners
    for layer, size, space in ((LICON, LICON_SIZE, LICON_SPACE), (MCON, MCON_SIZE, MCON_SPACE)):
        inset = (RING_WIDTH - size) / 2
        for offset in (ox0 + inset, x1 + inset):
            for y in cut_positions(y0 + CORNER_CLEARANCE, y1 - CORNER_CLEARANCE, size, space):
                rect(cell, layer, offset, y, offset + size, y + size)
        for offset in (oy0 + inset, y1 + inset):
            for x in cut_positions(x0 + CORNER_CLEARANCE, x1 - CORNER_CLEARANCE, size, space):
                rect(cell, layer, x, offset, x + size, offset + size)

    label(cell, MET1, net, (ox0 + ox1) / 2, oy0 + RING_WIDTH / 2)


def mim_unit(cell, x, y):
    """capm with two via3 columns under the top plate stripes, (x, y) the lower left corner"""
    rect(cell, CAPM, x, y, x + MIM_SIDE, y + MIM_SIDE)
    for offset in STRIPE_OFFSETS:
        centre = x + offset
        cuts(cell, VIA3, centre - VIA3_SIZE - VIA3_SPACE / 2, y + VIA3_MARGIN,
             centre + VIA3_SIZE + VIA3_SPACE / 2, y + MIM_SIDE - VIA3_MARGIN, VIA3_SIZE, VIA3_SPACE)


def section_cap(layout):
    cell = layout.create_cell("section_cap")
    half = MIM_GAP / 2 + MIM_SIDE
    origins = (-half, MIM_GAP / 2)

    # 2 by 2 units about the origin
    for x in origins:
        for y in origins:
            mim_unit(cell, x, y)

    # top plate comb
    # Metal4 covers only the via3 stripes and a bar in the gap, because Magic counts metal4 over
    # capm as wiring capacitance to metal3, where in silicon the capm plate shields it.
    for x in origins:
        for offset in STRIPE_OFFSETS:
            centre = x + offset
            rect(cell, MET4, centre - STRIPE_WIDTH / 2, -half, centre + STRIPE_WIDTH / 2, half)
    rect(cell, MET4, -half, -BAR_WIDTH / 2, half, BAR_WIDTH / 2)

    # bottom plate
    # One metal3 sheet lies under the units and the gaps, so the top plate and its comb see
    # the bottom plate and no substrate.
    bottom = half + MIM_BOTTOM_MARGIN
    rect(cell, MET3, -bottom, -bottom, bottom, bottom)

    # ports
    label(cell, MET4, "top", 0, 0)
    label(cell, MET3, "bot", 0, -bottom + MIM_BOTTOM_MARGIN / 2)

    inner = bottom + RING_SPACE
    substrate_ring(cell, -inner, -inner, inner, inner, "vss")
    return cell


CELLS = {"section_cap": section_cap}


def main(arguments):
    folder = Path(arguments[0]) if arguments else Path("build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CELLS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
