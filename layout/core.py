import sys
from pathlib import Path

import klayout.db as db

# kit layers (gds layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
POLY_RESISTOR = (66, 13)
LVTN = (125, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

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


# mos islands
SD_WIDTH = 0.48
ENDCAP = 0.13
GATE_BAR_GAP = 0.4
GATE_BAR_WIDTH = 0.5
DIFF_CUT_END = 0.06
LI_CUT_END = 0.08
STRAP_WIDTH = 0.29
STRAP_END = 0.06
PAD_WIDTH = 0.33
LI_LEAST_LENGTH = 0.4
NPC_MARGIN = 0.1
IMPLANT_MARGIN = 0.125
LVTN_MARGIN = 0.3
WELL_MARGIN = 1.0
ISLAND_GAP = 1.0

# routing channel
VIA_SIZE = 0.15
VIA_END = 0.085
TRACK_WIDTH = 0.32
TRACK_PITCH = 0.6
TRACK_MARGIN = 0.2
CHANNEL_CLEARANCE = 0.3
TAP_CLEARANCE = 0.5
# from a row's edge to the centre line of its tap strip, past the gate bar
RAIL_OFFSET = GATE_BAR_GAP + GATE_BAR_WIDTH + TAP_CLEARANCE
CUT_CLEARANCE = 0.2
# fingers shorter than this take their gate contacts beyond the diffusion's ends
SHORT_GATE = 0.5
GATE_END_REACH = 0.5
TIE_CLEARANCE = 0.35


def snap(value):
    return round(value / 0.005) * 0.005


def tap_strip(cell, x0, x1, y0, implant):
    y1 = y0 + RING_WIDTH
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, implant, x0 - IMPLANT_MARGIN, y0 - IMPLANT_MARGIN, x1 + IMPLANT_MARGIN,
         y1 + IMPLANT_MARGIN)
    rect(cell, LI, x0, y0, x1, y1)
    inset = (RING_WIDTH - LICON_SIZE) / 2
    cuts(cell, LICON, x0 + CUT_CLEARANCE, y0 + inset, x1 - CUT_CLEARANCE, y1 - inset, LICON_SIZE,
         LICON_SPACE)


def draw_tracks(cell, tracks, vias, ports):
    """Metal2 tracks spanning each net's vias, ports labelled at their left ends."""
    for net, centre in tracks.items():
        x0, x1 = min(vias[net]) - TRACK_MARGIN, max(vias[net]) + TRACK_MARGIN
        rect(cell, MET2, x0, centre - TRACK_WIDTH / 2, x1, centre + TRACK_WIDTH / 2)
        if net in ports:
            label(cell, MET2, net, x0 + TRACK_MARGIN / 2, centre)


def tap_metal(cell, x0, x1, y0):
    """metal1 on a stretch of tap strip"""
    y1 = y0 + RING_WIDTH
    rect(cell, MET1, x0, y0, x1, y1)
    inset = (RING_WIDTH - MCON_SIZE) / 2
    cuts(cell, MCON, x0 + CUT_CLEARANCE, y0 + inset, x1 - CUT_CLEARANCE, y1 - inset, MCON_SIZE,
         MCON_SPACE)


def span(length, fingers):
    return fingers * (length + SD_WIDTH) + SD_WIDTH


def cover(cell, layer, boxes, margin):
    rect(cell, layer, min(box[0] for box in boxes) - margin, min(box[1] for box in boxes) - margin,
         max(box[2] for box in boxes) + margin, max(box[3] for box in boxes) + margin)


class Row:
    """mos islands between a tap rail and the channel, base their diffusion edge on the channel"""

    def __init__(self, cell, base, toward, rail, rail_centre, tracks, vias):
        self.cell = cell
        self.base = base
        self.toward = toward
        self.rail = rail
        self.rail_centre = rail_centre
        self.tracks = tracks
        self.vias = vias

    def bar(self, edge, away):
        """gate bar beside a diffusion edge, away = +1 toward the channel and -1 toward the rail"""
        step = self.toward * away
        near = edge + step * GATE_BAR_GAP
        far = near + step * GATE_BAR_WIDTH
        return min(near, far), max(near, far)

    def strap(self, centre, y0, y1, net):
        """metal1 from a contact column to the rail or to the net's track, with its via"""
        if net == self.rail:
            y0, y1 = min(y0, self.rail_centre), max(y1, self.rail_centre)
        else:
            track = self.tracks[net]
            reach = VIA_SIZE / 2 + VIA_END
            y0, y1 = min(y0, track - reach), max(y1, track + reach)
            rect(self.cell, VIA, centre - VIA_SIZE / 2, track - VIA_SIZE / 2, centre + VIA_SIZE / 2,
                 track + VIA_SIZE / 2)
            self.vias.setdefault(net, []).append(centre)
        rect(self.cell, MET1, centre - STRAP_WIDTH / 2, y0, centre + STRAP_WIDTH / 2, y1)

    def column(self, centre, y0, y1, net):
        half = LICON_SIZE / 2
        rows = cut_positions(y0 + DIFF_CUT_END, y1 - DIFF_CUT_END, LICON_SIZE, LICON_SPACE)
        for y in rows:
            rect(self.cell, LICON, centre - half, y, centre + half, y + LICON_SIZE)
        li0, li1 = rows[0] - LI_CUT_END, rows[-1] + LICON_SIZE + LI_CUT_END
        # a single cut leaves li just short of its least area
        if li1 - li0 < LI_LEAST_LENGTH:
            li0, li1 = li0 - LI_CUT_END / 2, li1 + LI_CUT_END / 2
        rect(self.cell, LI, centre - half, li0, centre + half, li1)
        rows = cut_positions(li0, li1, MCON_SIZE, MCON_SPACE)
        for y in rows:
            rect(self.cell, MCON, centre - half, y, centre + half, y + MCON_SIZE)
        self.strap(centre, rows[0] - STRAP_END, rows[-1] + MCON_SIZE + STRAP_END, net)

    def gate_contact(self, centre, bar, net):
        """poly contact on a gate bar, strapped to the channel unless its net is the rail"""
        middle = (bar[0] + bar[1]) / 2
        half = LICON_SIZE / 2
        rect(self.cell, LICON, centre - half, middle - half, centre + half, middle + half)
        rect(self.cell, MCON, centre - half, middle - half, centre + half, middle + half)
        pad = PAD_WIDTH / 2
        rect(self.cell, LI, centre - pad, middle - pad, centre + pad, middle + pad)
        # a dummy's contact lies under the rail strap of the column between its fingers
        if net != self.rail:
            reach = half + STRAP_END
            self.strap(centre, middle - reach, middle + reach, net)

    def island(self, x, width, length, nets, gates):
        """one diffusion with len(gates) fingers and the source and drain nets between them"""
        cell = self.cell
        rail_edge = self.base - self.toward * width
        y0, y1 = min(self.base, rail_edge), max(self.base, rail_edge)
        pitch = length + SD_WIDTH
        x1 = x + span(length, len(gates))
        rect(cell, DIFF, x, y0, x1, y1)

        for index, net in enumerate(nets):
            self.column(x + SD_WIDTH / 2 + index * pitch, y0, y1, net)

        # dummy gates on the rail side, all others on the channel side
        for start, stop in runs(gates):
            net = gates[start]
            left = x + SD_WIDTH + start * pitch
            right = x + SD_WIDTH + stop * pitch + length
            if net == self.rail:
                bar = self.bar(rail_edge, -1)
                end = self.base + self.toward * ENDCAP
                centres = [x + SD_WIDTH / 2 + index * pitch for index in range(start + 1, stop + 1)]
            elif length < SHORT_GATE:
                # contacts at the bar's ends, because one over each finger would crowd the
                # source and drain straps
                bar = self.bar(self.base, 1)
                end = rail_edge - self.toward * ENDCAP
                left, right = x - GATE_END_REACH, x1 + GATE_END_REACH
                centres = [left + GATE_END_REACH / 2, right - GATE_END_REACH / 2]
            else:
                bar = self.bar(self.base, 1)
                end = rail_edge - self.toward * ENDCAP
                centres = [left + index * pitch + length / 2 for index in range(stop - start + 1)]
            for index in range(start, stop + 1):
                finger = x + SD_WIDTH + index * pitch
                rect(cell, POLY, finger, min(bar[0], end), finger + length, max(bar[1], end))
            rect(cell, POLY, left, bar[0], right, bar[1])
            middle = (bar[0] + bar[1]) / 2
            rect(cell, NPC, left, middle - LICON_SIZE / 2 - NPC_MARGIN, right,
                 middle + LICON_SIZE / 2 + NPC_MARGIN)
            for centre in centres:
                self.gate_contact(centre, bar, net)
        return (x, y0, x1, y1)


def runs(items):
    """first and last index of each run of equal items"""
    start = 0
    for index in range(1, len(items) + 1):
        if index == len(items) or items[index] != items[start]:
            yield start, index - 1
            start = index


def units(order, source, gate, dummy, fingers):
    """nets of a row of units that share their sources, two-finger dummies at both ends"""
    nets, gates = [source], []
    for drain in [dummy] + order + [dummy]:
        count = 2 if drain == dummy else fingers
        nets += [drain, source] * (count // 2)
        gates += [dummy if drain == dummy else gate] * count
    return nets, gates


# nmos units 16/2 as two fingers, pmos units 96/6 as four, both rows in common centroid
NMOS_ORDER = ["tail", "sinkc", "nb", "vnb", "tail", "sinkc", "vpc", "vnb", "sinkc", "nfd",
              "biasr", "sinkc", "vnb", "vps", "sinkc", "tail", "vnb", "nb", "sinkc", "tail"]
PMOS_ORDER = ["biasf", "biasf", "biasf", "biasu", "pd", "biasq", "biasg", "biasf", "biasf", "biasf"]
NMOS_WIDTH = 8.0
NMOS_LENGTH = 2.0
NMOS_FINGERS = 2
PMOS_WIDTH = 24.0
PMOS_LENGTH = 6.0
PMOS_FINGERS = 4

# lvt cascodes on ibias, 8/0.5 fingers
CASCODES = [["vnb"] + ["ibias", "vnb"] * 4, ["sinkc"] + ["sink", "sinkc"] * 3,
            ["nb", "ibuf", "nb"], ["nfd", "vpb"]]
CASCODE_LENGTH = 0.5

# single lvt pmos after the units (width, length, source, drain, gate)
SINGLES = [(8.0, 0.5, "pd", "vpb", "vpc"), (2.0, 2.0, "vdd", "vpc", "vpc"),
           (1.0, 1.0, "vdd", "vps", "vps"), (2.0, 6.0, "vdd", "k", "vpb"),
           (2.0, 1.0, "vpb", "vss", "k")]

# gate capacitor of the start-up kick's node, regular threshold, after the cascodes
# (width, length, source, drain, gate)
KICK_NMOS = (2.0, 2.0, "vss", "vss", "k")

# channel tracks from the nmos side up, the nets that both rows reach in the middle
# Straps of the single pmos to vpc and vps would short to the cascode strap to vpb at the
# same x, so the singles must stay clear of the cascodes in x.
TRACKS = ["vnb", "tail", "sinkc", "sink", "biasr", "nb", "nfd", "ibuf", "ibias", "vss", "k", "vps", "vpc",
          "vpb", "pd", "biasq", "biasf", "biasu", "biasg"]
PORTS = ["ibias", "vnb", "vpc", "vps", "tail", "sink", "ibuf", "biasu", "biasq", "biasr", "biasf",
         "biasg"]


def channel_tracks(nmos_base, names):
    """metal2 track centres above an nmos row's gate bars, and the channel's top edge"""
    first_track = nmos_base + GATE_BAR_GAP + GATE_BAR_WIDTH + CHANNEL_CLEARANCE + TRACK_WIDTH / 2
    tracks = {net: first_track + index * TRACK_PITCH for index, net in enumerate(names)}
    return tracks, tracks[names[-1]] + TRACK_WIDTH / 2


def bias_mirror(layout):
    cell = layout.create_cell("bias_mirror")
    vias = {}

    # rows and channel
    # The pmos fingers are too wide for one row of n-taps to keep every p-diffusion within 15 um
    # (LU.3), so a second strip runs between their gate bars and the channel. Its li is tied to
    # vdd only at the ends, because the straps into the channel cross it on metal1.
    nmos_base = NMOS_WIDTH
    tracks, channel_top = channel_tracks(nmos_base, TRACKS)
    well_tap = snap(channel_top + CHANNEL_CLEARANCE)
    pmos_base = well_tap + RING_WIDTH + RAIL_OFFSET
    vss_tap = nmos_base - NMOS_WIDTH - RAIL_OFFSET - RING_WIDTH
    vdd_tap = pmos_base + PMOS_WIDTH + RAIL_OFFSET
    nmos = Row(cell, nmos_base, 1, "vss", vss_tap + RING_WIDTH / 2, tracks, vias)
    pmos = Row(cell, pmos_base, -1, "vdd", vdd_tap + RING_WIDTH / 2, tracks, vias)

    # pmos units and singles
    nets, gates = units(PMOS_ORDER, "vdd", "vpb", "vdd", PMOS_FINGERS)
    lvt = [pmos.island(0, PMOS_WIDTH, PMOS_LENGTH, nets, gates)]
    for width, length, source, drain, gate in SINGLES:
        lvt.append(pmos.island(lvt[-1][2] + ISLAND_GAP, width, length, [source, drain], [gate]))
    pmos_right = lvt[-1][2]

    # nmos units and cascodes under the pmos units, the wider gap clearing the lvt implant
    nets, gates = units(NMOS_ORDER, "vss", "vnb", "vss", NMOS_FINGERS)
    nmos_span = span(NMOS_LENGTH, len(gates)) + 1.5 * ISLAND_GAP + sum(
        span(CASCODE_LENGTH, len(nets) - 1) + ISLAND_GAP for nets in CASCODES) - ISLAND_GAP
    nmos_left = snap((lvt[0][2] - nmos_span) / 2)
    unit_row = nmos.island(nmos_left, NMOS_WIDTH, NMOS_LENGTH, nets, gates)
    x = unit_row[2] + 1.5 * ISLAND_GAP
    cascodes = []
    for nets in CASCODES:
        gates = ["ibias"] * (len(nets) - 1)
        cascodes.append(nmos.island(x, NMOS_WIDTH, CASCODE_LENGTH, nets, gates))
        x = cascodes[-1][2] + ISLAND_GAP
    width, length, source, drain, gate = KICK_NMOS
    kick = nmos.island(x, width, length, [source, drain], [gate])
    # the vss track rises from the rail beyond the kick's capacitor
    column = kick[2] + ISLAND_GAP
    riser(nmos, column, nmos.rail_centre, "vss")
    nmos_right = column + ISLAND_GAP

    # implants, taps and well
    cover(cell, NSDM, [unit_row] + cascodes + [kick], IMPLANT_MARGIN)
    cover(cell, LVTN, cascodes, LVTN_MARGIN)
    cover(cell, PSDM, lvt, IMPLANT_MARGIN)
    cover(cell, LVTN, lvt, LVTN_MARGIN)
    tap_strip(cell, nmos_left, nmos_right, vss_tap, PSDM)
    tap_metal(cell, nmos_left, nmos_right, vss_tap)
    label(cell, MET1, "vss", (nmos_left + nmos_right) / 2, vss_tap + RING_WIDTH / 2)
    tie = TIE_CLEARANCE + RING_WIDTH
    left, right = -tie, pmos_right + tie
    tap_strip(cell, left, right, vdd_tap, NSDM)
    tap_metal(cell, left, right, vdd_tap)
    label(cell, MET1, "vdd", (left + right) / 2, vdd_tap + RING_WIDTH / 2)
    tap_strip(cell, left, right, well_tap, NSDM)
    for x in (left, right - RING_WIDTH):
        tap_metal(cell, x, x + RING_WIDTH, well_tap)
        rect(cell, MET1, x, well_tap, x + RING_WIDTH, vdd_tap + RING_WIDTH)
    rect(cell, NWELL, left - WELL_MARGIN, well_tap - WELL_MARGIN, right + WELL_MARGIN,
         vdd_tap + RING_WIDTH + WELL_MARGIN)

    draw_tracks(cell, tracks, vias, PORTS)
    return cell


DNWELL = (64, 18)

# isolated p-wells in one deep n-well
HOLE_MARGIN = 0.5
HOLE_GAP = 1.0
DNWELL_MARGIN = 1.5
DNWELL_OVERLAP = 0.5
RING_TAP_GAP = 0.5
SUBSTRATE_GAP = 1.5
# Magic draws p-well only within 0.55 um of diffusion and taps, so a hole's tap must lie within
# 1.1 um of its island, or the devices' bodies float apart from the tap's net.
HOLE_TAP_CLEARANCE = 0.1


def frame(cell, layer, outer, holes):
    """one shape over the outer box with the holes left open"""
    region = db.Region(db.Box(*[dbu(value) for value in outer]))
    for hole in holes:
        region -= db.Region(db.Box(*[dbu(value) for value in hole]))
    cell.shapes(cell.layout().layer(*layer)).insert(region)


def chain(source, pairs, dummy, fingers=2):
    """nets and gates of units (drain, gate) that share their sources, two-finger dummies at both ends"""
    nets, gates = [source], []
    for drain, gate in [(dummy, dummy)] + pairs + [(dummy, dummy)]:
        count = 2 if drain == dummy else fingers
        nets += [drain, source] * (count // 2)
        gates += [gate] * count
    return nets, gates


def riser(row, centre, y, net):
    """metal1 from y to the track of net, with its via, the row's own rail included"""
    track = row.tracks[net]
    reach = VIA_SIZE / 2 + VIA_END
    rect(row.cell, VIA, centre - VIA_SIZE / 2, track - VIA_SIZE / 2, centre + VIA_SIZE / 2,
         track + VIA_SIZE / 2)
    row.vias.setdefault(net, []).append(centre)
    rect(row.cell, MET1, centre - STRAP_WIDTH / 2, min(y, track - reach), centre + STRAP_WIDTH / 2,
         max(y, track + reach))


# lvt nfet units 7/1.4 as two fingers, each body group in its own hole, left to right
# (body, [(drain, gate)]), xmn xmf xmn xma | xmb | xmu xmu | xls
LOOP_WIDTH = 3.5
LOOP_LENGTH = 1.4
HOLES = [("s", [("mn", "x"), ("fd", "y"), ("mn", "x"), ("ma", "a")]), ("a", [("u", "u")]),
         ("x", [("fold", "u"), ("fold", "u")]), ("r", [("vdd", "q")])]

# nfets on the substrate (width, length, nets, gates): xdd and xmd, xmsh, xcq, and after them the
# lvt cascode gate xgr and the cascodes xmfc and xmac
SUBSTRATE = [(4.0, 1.0, ["dd", "vss", "x", "vss", "dd"], ["dd"] * 4),
             (3.25, 0.35, ["vss", "s", "vss", "s", "vss"], ["r"] * 4),
             (2.0, 2.0, ["vss", "vss"], ["q"]),
             (4.0, 3.75, ["vss"] * 9, ["g"] * 8)]
SUBSTRATE_LVT = [(1.3, 1.0, ["s", "g"], ["g"]), (3.0, 0.5, ["fd", "q", "fd", "q"], ["g"] * 3),
                 (3.0, 0.5, ["ma", "a", "ma", "a"], ["g"] * 3),
                 (4.0, 0.5, ["mn", "nn"] * 8, ["g"] * 15)]
SUBSTRATE_WIDTH = 4.0

# sensing diode and its copies as 2.825/0.7 fingers in common centroid, lvt pfets 2/0.5
MIRROR_ORDER = ["nd", "dd", "zc", "zc", "dd", "nd", "nd", "dd", "zc", "zc", "dd", "nd",
                "nd", "dd", "zc", "zc", "dd", "nd", "nd", "dd", "zc", "zc", "dd", "nd"]
MIRROR_WIDTH = 2.825
MIRROR_LENGTH = 0.7
SENSE_CASCODE = ["nd", "nn", "nd", "nn", "nd"]
COPY_CASCODE = ["zc", "z", "zc", "z", "zc"]
FOLD = ["fold", "z", "fold", "z", "fold", "z", "fold", "z", "fold"]
# second folding cascode right of the vdd bar, where no nfet strap rises into the channel
FOLD_SECOND = ["fold", "z", "fold", "z", "fold", "z", "fold", "z", "fold"]
SECOND_FOLD_GAP = ISLAND_GAP
PFET_WIDTH = 2.0
PFET_LENGTH = 0.5
# The pfets end this far short of the vdd bar, which puts one of the drain vias of the two
# sinking units on the nn track onto a gate via of the mirror and the other 0.44 um from the
# nearest one. Most other offsets bring two vias closer than the via or metal1 spacing allows.
PFET_BAR_GAP = 1.87

# channel tracks from the nfet side up: nfet nets, shared nets, pfet nets
# An nfet strap to a shared track would short to a pfet strap at the same x that reaches a
# lower shared track, so the mirror stays clear of xdd and xmd, and the sensing cascode clear of
# xgr and xmn.
CONVEYOR_TRACKS = ["vdd", "r", "q", "fd", "ma", "mn", "y", "s", "a", "u", "x", "fold", "g", "nn", "dd",
                   "nd", "zc", "z", "vps", "vpc"]
CONVEYOR_PORTS = ["x", "z", "u", "q", "r", "fold", "vpc", "vps", "g"]

# divider segments of res_high_po_1p41
# The resistor marker spans l from slot to slot. Magic trims 0.08 um off each end of it and adds
# the 0.16 um back in the device line.
SEGMENT_WIDTH = 1.41
SEGMENT_LENGTH = 10.6
SEGMENT_SPACE = 0.48
HEAD_LENGTH = 2.16
SLOT_WIDTH = 0.19
SLOT_LENGTH = 2.0
SLOT_OFFSETS = (0.255, 0.965)
# Li and metal1 reach this far into the body, as in the kit's PCell.
HEAD_OVERLAP = 0.08
HEAD_CUT_MARGIN = 0.08
RPM_MARGIN = 0.2
RESISTOR_NPC_MARGIN = 0.095
LINK_WIDTH = 0.3
LINK_SPACE = 0.14
DIVIDER_CLEARANCE = 0.6
DIVIDER_GAP = 1.0
EXIT_INSET = 0.2

# segments from the top down as (left head, right head), xrt and xrb in common centroid
# (t b b t t b b t) between two dummies
# The dummies are whole resistors with both heads on the ring, so LVS drops them as shorted.
DIVIDER = [("vss", "vss"), ("d1", "inp"), ("e3", "x"), ("e3", "e2"), ("d1", "d2"), ("d3", "d2"),
           ("e1", "e2"), ("e1", "y"), ("d3", "y"), ("vss", "vss")]
DIVIDER_EXITS = ["inp", "x", "y"]

# speed-up capacitor over the divider, bottom plate on inp, top plate on y
COMPENSATION_SIDE = 9.85
VIA2_SIZE = 0.2
# metal2 and metal3 around a via2, metal3 and metal4 around a via3
VIA2_ENCLOSURE = 0.085
VIA3_ENCLOSURE = 0.09
DROP_INSET = 0.5
# half the side of the metal3 island under the y drop, for metal3's least area
ISLAND_HALF = 0.25


def links(heads):
    """(net, first, last, level) for each net on one side of the divider, level 0 for neighbours"""
    spans = {}
    for index, net in enumerate(heads):
        first, _ = spans.get(net, (index, index))
        spans[net] = (first, index)
    found = []
    for net, (first, last) in sorted(spans.items(), key=lambda item: item[1][1] - item[1][0]):
        if last - first == 1:
            found.append((net, first, last, 0))
        elif last > first:
            inner = [level for _, low, high, level in found if first < low and high < last]
            found.append((net, first, last, max(inner, default=0) + 1))
    return found


def divider(cell, right, top, tracks, vias):
    """resistor segments in a tap ring with (right, top) its outer corner, returns its outer bottom"""
    pitch = SEGMENT_WIDTH + SEGMENT_SPACE
    inner_right, inner_top = right - RING_WIDTH, top - RING_WIDTH
    head_right = inner_right - DIVIDER_CLEARANCE
    body_right = head_right - HEAD_LENGTH
    body_left = body_right - SEGMENT_LENGTH
    head_left = body_left - HEAD_LENGTH
    first = inner_top - DIVIDER_CLEARANCE
    last = first - len(DIVIDER) * pitch + SEGMENT_SPACE
    inner_left, inner_bottom = head_left - DIVIDER_CLEARANCE, last - DIVIDER_CLEARANCE

    def segment(index):
        return first - index * pitch - SEGMENT_WIDTH, first - index * pitch

    # segments and heads
    pads = ((head_left, body_left + HEAD_OVERLAP), (body_right - HEAD_OVERLAP, head_right))
    for index in range(len(DIVIDER)):
        y0, y1 = segment(index)
        rect(cell, POLY, head_left, y0, head_right, y1)
        rect(cell, POLY_RESISTOR, body_left, y0, body_right, y1)
        for start in (body_left - SLOT_LENGTH, body_right):
            for offset in SLOT_OFFSETS:
                rect(cell, LICON, start, y0 + offset, start + SLOT_LENGTH, y0 + offset + SLOT_WIDTH)
        for x0, x1 in pads:
            rect(cell, LI, x0, y0, x1, y1)
            rect(cell, MET1, x0, y0, x1, y1)
            cuts(cell, MCON, x0 + HEAD_CUT_MARGIN, y0 + HEAD_CUT_MARGIN, x1 - HEAD_CUT_MARGIN,
                 y1 - HEAD_CUT_MARGIN, MCON_SIZE, MCON_SPACE)
    rect(cell, RPM, head_left - RPM_MARGIN, last - RPM_MARGIN, head_right + RPM_MARGIN,
         first + RPM_MARGIN)
    rect(cell, NPC, head_left - RESISTOR_NPC_MARGIN, last - RESISTOR_NPC_MARGIN,
         head_right + RESISTOR_NPC_MARGIN, first + RESISTOR_NPC_MARGIN)
    rect(cell, PSDM, inner_left, inner_bottom, inner_right, inner_top)
    substrate_ring(cell, inner_left, inner_bottom, inner_right, inner_top, "vss")

    # metal1 links between heads, bridges for neighbours and bars outside the heads for the rest
    for side, (outer, step) in enumerate(((head_left, -1), (head_right, 1))):
        x0, x1 = pads[side]
        for net, low, high, level in links([nets[side] for nets in DIVIDER]):
            if net == "vss":
                continue
            y0, y1 = segment(high)[0], segment(low)[1]
            if level == 0:
                rect(cell, MET1, x0, y0, x1, y1)
                continue
            near = outer + step * (LINK_SPACE + (level - 1) * (LINK_WIDTH + LINK_SPACE))
            far = near + step * LINK_WIDTH
            rect(cell, MET1, min(near, far), y0, max(near, far), y1)
            for index in (low, high):
                y0, y1 = segment(index)
                rect(cell, MET1, min(outer, far), y0, max(outer, far), y1)

    # dummies tied to the ring
    for index, nets in enumerate(DIVIDER):
        if nets[0] == "vss":
            y0, y1 = segment(index)
            edge = inner_top if index == 0 else inner_bottom
            for x0, x1 in pads:
                rect(cell, MET1, x0, min(y0, edge), x1, max(y1, edge))

    # inp, x and y on metal2 across the ring, x and y down a column to their tracks
    column = right + DIVIDER_GAP / 2
    exits = {}
    for net in DIVIDER_EXITS:
        rows = [segment(index) for index, nets in enumerate(DIVIDER) if nets[1] == net]
        centre = (min(row[0] for row in rows) + max(row[1] for row in rows)) / 2
        via = head_right - EXIT_INSET - VIA_SIZE / 2
        rect(cell, VIA, via - VIA_SIZE / 2, centre - VIA_SIZE / 2, via + VIA_SIZE / 2,
             centre + VIA_SIZE / 2)
        end = right if net not in tracks else column + TRACK_WIDTH / 2
        rect(cell, MET2, via - VIA_SIZE / 2 - VIA_END, centre - TRACK_WIDTH / 2, end,
             centre + TRACK_WIDTH / 2)
        if net in tracks:
            track = tracks[net]
            rect(cell, MET2, column - TRACK_WIDTH / 2, min(centre, track) - TRACK_WIDTH / 2,
                 column + TRACK_WIDTH / 2, max(centre, track) + TRACK_WIDTH / 2)
            vias.setdefault(net, []).append(column)
        else:
            label(cell, MET2, net, right - TRACK_MARGIN / 2, centre)
        exits[net] = centre

    # speed-up capacitor, its plates dropped onto the inp and y exits near the ring's edge
    drop = right - DROP_INSET
    cap_left = body_left
    cap_top = segment(1)[1]
    cap = (cap_left, cap_top - COMPENSATION_SIDE, cap_left + COMPENSATION_SIDE, cap_top)
    rect(cell, CAPM, *cap)
    stripe = (cap[0] + cap[2]) / 2
    cuts(cell, VIA3, stripe - VIA3_SIZE / 2, cap[1] + VIA3_MARGIN, stripe + VIA3_SIZE / 2,
         cap[3] - VIA3_MARGIN, VIA3_SIZE, VIA3_SPACE)
    plate = MIM_BOTTOM_MARGIN
    rect(cell, MET3, cap[0] - plate, cap[1] - plate, drop + VIA2_SIZE / 2 + VIA2_ENCLOSURE,
         max(cap[3] + plate, exits["inp"] + VIA2_SIZE / 2 + VIA2_ENCLOSURE))
    for net in ("inp", "y"):
        centre = exits[net]
        rect(cell, VIA2, drop - VIA2_SIZE / 2, centre - VIA2_SIZE / 2, drop + VIA2_SIZE / 2,
             centre + VIA2_SIZE / 2)
    island = ISLAND_HALF
    low = exits["y"]
    rect(cell, MET3, drop - island, low - island, drop + island, low + island)
    rect(cell, VIA3, drop - VIA3_SIZE / 2, low - VIA3_SIZE / 2, drop + VIA3_SIZE / 2,
         low + VIA3_SIZE / 2)
    rect(cell, MET4, stripe - STRIPE_WIDTH / 2, low - island, stripe + STRIPE_WIDTH / 2, cap[3])
    rect(cell, MET4, stripe - STRIPE_WIDTH / 2, low - island, drop + island, low + island)
    return inner_bottom - RING_WIDTH


def conveyor(layout):
    cell = layout.create_cell("conveyor")
    vias = {}

    # rows and channel
    base = 0.0
    tracks, channel_top = channel_tracks(base, CONVEYOR_TRACKS)
    hole_offset = GATE_BAR_GAP + GATE_BAR_WIDTH + HOLE_TAP_CLEARANCE
    pfet_base = snap(channel_top + CHANNEL_CLEARANCE + GATE_BAR_GAP + GATE_BAR_WIDTH)
    vss_tap = base - SUBSTRATE_WIDTH - RAIL_OFFSET - RING_WIDTH
    hole_tap = base - LOOP_WIDTH - hole_offset - RING_WIDTH
    vdd_tap = pfet_base + max(PFET_WIDTH, MIRROR_WIDTH) + RAIL_OFFSET

    # substrate nfets
    substrate = Row(cell, base, 1, "vss", vss_tap + RING_WIDTH / 2, tracks, vias)
    lvt = []
    x = 0.0
    for width, length, nets, gates in SUBSTRATE_LVT:
        lvt.append(substrate.island(x, width, length, nets, gates))
        x = lvt[-1][2] + ISLAND_GAP
    islands = list(lvt)
    for width, length, nets, gates in SUBSTRATE:
        islands.append(substrate.island(x, width, length, nets, gates))
        x = islands[-1][2] + ISLAND_GAP
    substrate_right = islands[-1][2]
    cover(cell, NSDM, islands, IMPLANT_MARGIN)
    cover(cell, LVTN, lvt, LVTN_MARGIN)
    tap_strip(cell, 0, substrate_right, vss_tap, PSDM)
    tap_metal(cell, 0, substrate_right, vss_tap)
    label(cell, MET1, "vss", substrate_right / 2, vss_tap + RING_WIDTH / 2)

    # lvt units, one hole for each body net
    x = substrate_right + SUBSTRATE_GAP + DNWELL_OVERLAP + DNWELL_MARGIN + HOLE_MARGIN
    holes = []
    for body, pairs in HOLES:
        row = Row(cell, base, 1, body, hole_tap + RING_WIDTH / 2, tracks, vias)
        nets, gates = chain(body, pairs, body)
        island = row.island(x, LOOP_WIDTH, LOOP_LENGTH, nets, gates)
        cover(cell, NSDM, [island], IMPLANT_MARGIN)
        cover(cell, LVTN, [island], LVTN_MARGIN)
        tap_strip(cell, island[0], island[2], hole_tap, PSDM)
        tap_metal(cell, island[0], island[2], hole_tap)
        # the body reaches its track on the column between the first dummy's fingers
        riser(row, x + SD_WIDTH / 2 + LOOP_LENGTH + SD_WIDTH, row.rail_centre, body)
        holes.append((island[0] - HOLE_MARGIN, hole_tap - HOLE_MARGIN, island[2] + HOLE_MARGIN,
                      base + HOLE_MARGIN))
        x = island[2] + 2 * HOLE_MARGIN + HOLE_GAP

    # deep n-well, its n-well ring and tap, and the vdd bar up the right side
    left, bottom = holes[0][0] - DNWELL_MARGIN, holes[0][1] - DNWELL_MARGIN
    right, top = holes[-1][2] + DNWELL_MARGIN, holes[0][3] + DNWELL_MARGIN
    rect(cell, DNWELL, left, bottom, right, top)
    frame(cell, NWELL, (left - DNWELL_OVERLAP, bottom - DNWELL_OVERLAP, right + DNWELL_OVERLAP,
                        top + DNWELL_OVERLAP), holes)
    ring_tap = holes[0][1] - RING_TAP_GAP - RING_WIDTH
    bar = holes[-1][2] + RING_TAP_GAP
    tap_strip(cell, holes[0][0], bar + RING_WIDTH, ring_tap, NSDM)
    tap_metal(cell, holes[0][0], bar + RING_WIDTH, ring_tap)
    rect(cell, MET1, bar, ring_tap, bar + RING_WIDTH, vdd_tap + RING_WIDTH)

    # pfets, right-aligned against the bar, the sensing cascode left of the mirror
    pfet = Row(cell, pfet_base, -1, "vdd", vdd_tap + RING_WIDTH / 2, tracks, vias)
    riser(pfet, bar + RING_WIDTH / 2, tracks["vdd"], "vdd")
    nets, gates = units(MIRROR_ORDER, "vdd", "nn", "vdd", 2)
    fingers = [len(SENSE_CASCODE) - 1, len(COPY_CASCODE) - 1, len(FOLD) - 1]
    length = span(MIRROR_LENGTH, len(gates)) + sum(
        span(PFET_LENGTH, count) for count in fingers) + 4 * ISLAND_GAP
    pfet_left = snap(bar - PFET_BAR_GAP - length)
    sense = pfet.island(pfet_left, PFET_WIDTH, PFET_LENGTH, SENSE_CASCODE, ["vps"] * fingers[0])
    mirror = pfet.island(sense[2] + 1.5 * ISLAND_GAP, MIRROR_WIDTH, MIRROR_LENGTH, nets, gates)
    lvt = [pfet.island(mirror[2] + 1.5 * ISLAND_GAP, PFET_WIDTH, PFET_LENGTH, COPY_CASCODE,
                       ["vps"] * fingers[1])]
    lvt.append(pfet.island(lvt[-1][2] + ISLAND_GAP, PFET_WIDTH, PFET_LENGTH, FOLD,
                           ["vpc"] * fingers[2]))
    second = pfet.island(bar + RING_WIDTH + SECOND_FOLD_GAP, PFET_WIDTH, PFET_LENGTH, FOLD_SECOND,
                         ["vpc"] * (len(FOLD_SECOND) - 1))
    cover(cell, PSDM, [second, sense, mirror] + lvt, IMPLANT_MARGIN)
    cover(cell, LVTN, [sense], LVTN_MARGIN)
    cover(cell, LVTN, lvt + [second], LVTN_MARGIN)
    tap_left, tap_right = pfet_left - TIE_CLEARANCE, second[2] + TIE_CLEARANCE
    tap_strip(cell, tap_left, tap_right, vdd_tap, NSDM)
    tap_metal(cell, tap_left, tap_right, vdd_tap)
    label(cell, MET1, "vdd", (tap_left + bar) / 2, vdd_tap + RING_WIDTH / 2)
    rect(cell, NWELL, tap_left - WELL_MARGIN, pfet_base - WELL_MARGIN, tap_right + WELL_MARGIN,
         vdd_tap + RING_WIDTH + WELL_MARGIN)

    # divider left of the substrate row, level with the top of the pfet well, its ring on metal1
    # down to the substrate row's tap
    top = vdd_tap + RING_WIDTH + WELL_MARGIN
    bottom = divider(cell, -DIVIDER_GAP, top, tracks, vias)
    rect(cell, MET1, -DIVIDER_GAP - RING_WIDTH, vss_tap, -DIVIDER_GAP, bottom)
    rect(cell, MET1, -DIVIDER_GAP - RING_WIDTH, vss_tap, 0, vss_tap + RING_WIDTH)

    draw_tracks(cell, tracks, vias, CONVEYOR_PORTS)
    return cell


# deep n-well under an isolated p-well, nwell ring across its edge
DNWELL_ENCLOSURE = 1.03
RING_OVERLAP = 0.4

# pair units 7/1.4 as two 3.5 um fingers like the conveyor's, load 11.3/0.7 and its cascodes
# 8/0.5 one finger a device
PAIR_WIDTH = 3.5
PAIR_LENGTH = 1.4
LOAD_WIDTH = 11.3
LOAD_LENGTH = 0.7
LOAD_CASCODE_WIDTH = 8.0
LOAD_CASCODE_LENGTH = 0.5
DUMMY_GAP = 0.3
CASCODE_GAP = 1.0

# pair as A B B A A B B A, load as 1 2 2 1, so both sides share each row's centroid
PAIR_NETS = ["out", "tail", "d1", "tail", "out", "tail", "d1", "tail", "out"]
PAIR_GATES = ["inp", "inn", "inn", "inp", "inp", "inn", "inn", "inp"]
LOAD_NETS = ["l1", "vdd", "l2", "vdd", "l1"]
LOAD_GATES = ["d1"] * 4
LOAD_CASCODES = [(["d1", "l1"], ["vps"]), (["l2", "out"], ["vps"])]

# channel tracks from the pair up
# The pair reaches the lower four and the load the upper five. Only a pair strap to d1 and a
# load strap to out can cross, so the cascode into out stays clear of the pair's middle column.
GM_TRACKS = ["inp", "inn", "out", "d1", "l1", "l2", "vps"]
GM_PORTS = ["inp", "inn", "out", "vps"]


def dummy(row, x, width, length):
    net = row.rail
    return row.island(x, width, length, [net] * 3, [net] * 2)


def transconductor(layout):
    cell = layout.create_cell("transconductor")
    vias = {}

    # rows and channel
    nmos_base = PAIR_WIDTH
    tracks, channel_top = channel_tracks(nmos_base, GM_TRACKS)
    pmos_base = snap(channel_top + CHANNEL_CLEARANCE + GATE_BAR_WIDTH + GATE_BAR_GAP)
    tail_tap = nmos_base - PAIR_WIDTH - RAIL_OFFSET - RING_WIDTH
    vdd_tap = pmos_base + LOAD_WIDTH + RAIL_OFFSET
    nmos = Row(cell, nmos_base, 1, "tail", tail_tap + RING_WIDTH / 2, tracks, vias)
    pmos = Row(cell, pmos_base, -1, "vdd", vdd_tap + RING_WIDTH / 2, tracks, vias)

    # pair between two dummies, centred on x = 0
    pair_span = span(PAIR_LENGTH, len(PAIR_GATES))
    dummy_span = span(PAIR_LENGTH, 2)
    x = snap(-pair_span / 2 - DUMMY_GAP - dummy_span)
    pair = [dummy(nmos, x, PAIR_WIDTH, PAIR_LENGTH)]
    pair.append(nmos.island(pair[-1][2] + DUMMY_GAP, PAIR_WIDTH, PAIR_LENGTH, PAIR_NETS,
                            PAIR_GATES))
    pair.append(dummy(nmos, pair[-1][2] + DUMMY_GAP, PAIR_WIDTH, PAIR_LENGTH))

    # load between two dummies, a cascode outside each
    load_span = span(LOAD_LENGTH, len(LOAD_GATES))
    dummy_span = span(LOAD_LENGTH, 2)
    cascode_span = span(LOAD_CASCODE_LENGTH, 1)
    x = snap(-load_span / 2 - DUMMY_GAP - dummy_span - CASCODE_GAP - cascode_span)
    nets, gates = LOAD_CASCODES[0]
    load = [pmos.island(x, LOAD_CASCODE_WIDTH, LOAD_CASCODE_LENGTH, nets, gates)]
    load.append(dummy(pmos, load[-1][2] + CASCODE_GAP, LOAD_WIDTH, LOAD_LENGTH))
    load.append(pmos.island(load[-1][2] + DUMMY_GAP, LOAD_WIDTH, LOAD_LENGTH, LOAD_NETS,
                            LOAD_GATES))
    load.append(dummy(pmos, load[-1][2] + DUMMY_GAP, LOAD_WIDTH, LOAD_LENGTH))
    nets, gates = LOAD_CASCODES[1]
    load.append(pmos.island(load[-1][2] + CASCODE_GAP, LOAD_CASCODE_WIDTH, LOAD_CASCODE_LENGTH,
                            nets, gates))

    # implants and taps
    cover(cell, NSDM, pair, IMPLANT_MARGIN)
    cover(cell, LVTN, pair, LVTN_MARGIN)
    cover(cell, PSDM, load, IMPLANT_MARGIN)
    for cascode in (load[0], load[-1]):
        cover(cell, LVTN, [cascode], LVTN_MARGIN)
    nmos_left, nmos_right = pair[0][0], pair[-1][2]
    pmos_left, pmos_right = load[0][0], load[-1][2]
    tap_strip(cell, nmos_left, nmos_right, tail_tap, PSDM)
    tap_metal(cell, nmos_left, nmos_right, tail_tap)
    label(cell, MET1, "tail", (nmos_left + nmos_right) / 2, tail_tap + RING_WIDTH / 2)
    tap_strip(cell, pmos_left, pmos_right, vdd_tap, NSDM)
    tap_metal(cell, pmos_left, pmos_right, vdd_tap)
    label(cell, MET1, "vdd", (pmos_left + pmos_right) / 2, vdd_tap + RING_WIDTH / 2)

    # wells
    # The load's nwell and the ring round the deep n-well are one shape, so the ring is tied to
    # vdd by the load's taps and needs none of its own.
    bar_top = nmos_base + GATE_BAR_GAP + GATE_BAR_WIDTH
    hole = (nmos_left - WELL_MARGIN, tail_tap - WELL_MARGIN, nmos_right + WELL_MARGIN,
            bar_top + WELL_MARGIN)
    deep = (hole[0] - DNWELL_ENCLOSURE, hole[1] - DNWELL_ENCLOSURE, hole[2] + DNWELL_ENCLOSURE,
            hole[3] + DNWELL_ENCLOSURE)
    rect(cell, DNWELL, *deep)
    well = (min(deep[0] - RING_OVERLAP, pmos_left - WELL_MARGIN), deep[1] - RING_OVERLAP,
            max(deep[2] + RING_OVERLAP, pmos_right + WELL_MARGIN),
            vdd_tap + RING_WIDTH + WELL_MARGIN)
    frame(cell, NWELL, well, [hole])

    draw_tracks(cell, tracks, vias, GM_PORTS)
    substrate_ring(cell, well[0] - RING_SPACE, well[1] - RING_SPACE, well[2] + RING_SPACE,
                   well[3] + RING_SPACE, "vss")
    return cell


CELLS = {"section_cap": section_cap, "bias_mirror": bias_mirror, "conveyor": conveyor,
         "transconductor": transconductor}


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
