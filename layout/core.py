#!/usr/bin/env python3
"""Draws Puck-Fold's core cells on the sky130 layers: pf_transconductor, pf_switch_pair and pf_lo_driver."""
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]
GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# cut size, cut spacing, and the enclosure of the layers below and above
CUT = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via1": (0.15, 0.17),
    "via2": (0.20, 0.20),
}

# finger pitch: 0.15 gate, 0.08 to the contact, 0.17 contact, 0.08 to the next gate
GATE_SPACE = 0.33
STRAP = 0.26


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


def cuts(cell, layer, x0, y0, x1, y1):
    """As many cuts as fit in the box, centred; raises if none fits."""
    size, space = CUT[layer]
    pitch = size + space
    columns = int((x1 - x0 - size) // pitch + 1e-6) + 1
    rows = int((y1 - y0 - size) // pitch + 1e-6) + 1
    if x1 - x0 < size - 1e-9 or y1 - y0 < size - 1e-9:
        raise ValueError(f"no room for a {layer} cut in {x1 - x0:.3f} x {y1 - y0:.3f}")
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)


def label(cell, layer, net, x0, y0, x1, y1):
    """A port: pin shape and text on the same metal, in the cell itself."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *PIN[layer]))
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def via1_stack(cell, x0, y0, x1, y1):
    """met1 to met2 over a box at least 0.26 on a side."""
    cuts(cell, "via1", x0 + 0.055, y0 + 0.055, x1 - 0.055, y1 - 0.055)


def via2_stack(cell, x0, y0, x1, y1):
    """met2 to met3 over a box at least 0.37 on a side."""
    cuts(cell, "via2", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)


class Row:
    """One row of gate fingers of width w over one diffusion, with a contacted strip between fingers.

    strips[i] is the net of the diffusion strip left of finger i (len(fingers) + 1 of them), and fingers[i] the net of
    the gate of finger i. Each strip carries licon, li, mcon and a met1 strap over the whole width w; gates stop at
    the poly extension, so the caller contacts them. kind is "n" or "p". pullback maps a net to how far its met1
    straps stop short of the diffusion's bottom and top edges.
    """

    def __init__(self, cell, kind, x, y, w, fingers, strips, length=0.15, end=0.30, pullback=None):
        if len(strips) != len(fingers) + 1:
            raise ValueError("a row needs one strip more than fingers")
        self.cell, self.kind, self.w, self.length = cell, kind, w, length
        self.fingers, self.strips, self.pullback = fingers, strips, pullback
        self.x, self.y = x, y
        self.pitch = length + GATE_SPACE
        self.strip_x = []
        self.gate_x = []
        left = x
        for index in range(len(fingers) + 1):
            width = end if index in (0, len(fingers)) else GATE_SPACE
            self.strip_x.append(left + width / 2 if index else left + end - GATE_SPACE / 2)
            if index < len(fingers):
                gate = left + width
                self.gate_x.append(gate + length / 2)
                left = gate + length
        self.x1 = left + end
        # contacted strips
        for index, centre in enumerate(self.strip_x):
            box(cell, "li", centre - 0.085, y, centre + 0.085, y + w)
            cuts(cell, "licon", centre - 0.085, y + 0.06, centre + 0.085, y + w - 0.06)
            low, high = (pullback or {}).get(strips[index], (0.0, 0.0))
            cuts(cell, "mcon", centre - 0.085, y + low + 0.06, centre + 0.085, y + w - high - 0.06)
            box(cell, "met1", centre - STRAP / 2, y + low, centre + STRAP / 2, y + w - high)
        box(cell, "diff", x, y, self.x1, y + w)
        implant = "nsdm" if kind == "n" else "psdm"
        box(cell, implant, x - 0.125, y - 0.125, self.x1 + 0.125, y + w + 0.125)

    def gates(self, bottom, top):
        """Poly of every finger from bottom to top (past the diffusion by 0.13 or more)."""
        for centre in self.gate_x:
            box(self.cell, "poly", centre - self.length / 2, bottom, centre + self.length / 2, top)

    def strip(self, index):
        centre = self.strip_x[index]
        low, high = (self.pullback or {}).get(self.strips[index], (0.0, 0.0))
        return centre - STRAP / 2, self.y + low, centre + STRAP / 2, self.y + self.w - high


def poly_contact(cell, x0, y0, x1, y1):
    """A poly pad with licons, npc and li over it; the box is the poly pad, at least 0.33 x 0.33."""
    box(cell, "poly", x0, y0, x1, y1)
    cuts(cell, "licon", x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)
    box(cell, "npc", x0 - 0.02, y0 - 0.02, x1 + 0.02, y1 + 0.02)
    box(cell, "li", x0 + 0.0, y0 + 0.0, x1 - 0.0, y1 - 0.0)


def li_to_met1(cell, x0, y0, x1, y1):
    """mcons from li to met1 over a box; both layers drawn."""
    box(cell, "li", x0, y0, x1, y1)
    box(cell, "met1", x0, y0, x1, y1)
    cuts(cell, "mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)


def tap(cell, kind, x0, y0, x1, y1):
    """A substrate (p) or well (n) tie: tap with licons, li and met1 over it, at least 0.41 wide."""
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    box(cell, "li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    cuts(cell, "mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    box(cell, "met1", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)


def via1_column(cell, centre, y0, y1):
    """A column of via1 down the middle of a met1 strap at least 0.26 wide."""
    cuts(cell, "via1", centre - 0.075, y0 + 0.085, centre + 0.075, y1 - 0.085)


# transconductor

TRANSCONDUCTOR_FINGER = 4.0
TRANSCONDUCTOR_GAP = 0.30
TRANSCONDUCTOR_LEFT_FINGERS = 18
TRANSCONDUCTOR_RIGHT_FINGERS = 17

# gate bars above and below the diffusion, two licons deep on M1
TRANSCONDUCTOR_BAR_POLY = (0.15, 0.55)
TRANSCONDUCTOR_BAR_CONTACT = (0.265, 0.435)
TRANSCONDUCTOR_BAR_LI = (0.25, 0.45)
TRANSCONDUCTOR_GATE_POLY = (0.15, 0.82)
TRANSCONDUCTOR_GATE_CONTACTS = ((0.23, 0.40), (0.57, 0.74))
TRANSCONDUCTOR_GATE_LI = (0.23, 0.74)
TRANSCONDUCTOR_GATE_MCON = (0.40, 0.57)
TRANSCONDUCTOR_BAR_METAL = (0.15, 1.20)

# met2 bands over the diffusion, each doubled on met3
# the tail is M1's drain, and the tail's gain multiplies its coupling to the gate, so its met1 straps stop 0.6 um
# short of the gate bars and its band keeps 0.8 um from the source band
TRANSCONDUCTOR_SOURCE_BAND = (0.15, 1.40)
TRANSCONDUCTOR_TAIL_BAND = (2.20, 3.40)
TRANSCONDUCTOR_TAIL_PULLBACK = (0.60, 0.60)

# top gate bars reach the end ties on met1, passing over the end dummies' contacts
TRANSCONDUCTOR_TOP_RUN = (0.65, 1.20)

TRANSCONDUCTOR_DRAIN_BAR = (0.75, 1.05)
TRANSCONDUCTOR_TAP_ROW = (-3.00, -2.50)
TRANSCONDUCTOR_TIE_WIDTH = 0.80
TRANSCONDUCTOR_EDGE = 1.40


def transconductor_above(offsets):
    return TRANSCONDUCTOR_FINGER + offsets[0], TRANSCONDUCTOR_FINGER + offsets[1]


def transconductor_below(offsets):
    return -offsets[1], -offsets[0]



def transconductor_via1_row(cell, x0, x1, y0, y1):
    cuts(cell, "via1", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)


def transconductor_gate_bar(cell, gates, top_side):
    """Poly, li and met1 across a run of fingers, with a licon and an mcon on every finger."""
    side = transconductor_above if top_side else transconductor_below
    poly, li, mcon, metal = side(TRANSCONDUCTOR_GATE_POLY), side(TRANSCONDUCTOR_GATE_LI), side(TRANSCONDUCTOR_GATE_MCON), side(TRANSCONDUCTOR_BAR_METAL)
    first, last = gates[0], gates[-1]
    box(cell, "poly", first - 0.135, poly[0], last + 0.135, poly[1])
    box(cell, "li", first - 0.165, li[0], last + 0.165, li[1])
    box(cell, "met1", first - 0.145, metal[0], last + 0.145, metal[1])
    for centre in gates:
        for contact in TRANSCONDUCTOR_GATE_CONTACTS:
            low, high = side(contact)
            box(cell, "licon", centre - 0.085, low, centre + 0.085, high)
        box(cell, "mcon", centre - 0.085, mcon[0], centre + 0.085, mcon[1])
    return first - 0.145, last + 0.145


def transconductor_contact_stack(cell, centre, y0, y1):
    """licon, li, mcon and met1 on one spot of poly."""
    box(cell, "licon", centre - 0.085, y0, centre + 0.085, y1)
    box(cell, "li", centre - 0.165, y0, centre + 0.165, y1)
    box(cell, "mcon", centre - 0.085, y0, centre + 0.085, y1)
    box(cell, "met1", centre - 0.115, y0 - 0.06, centre + 0.115, y1 + 0.06)


def transconductor_dummy(cell, centre, outward):
    """A finger with its gate pad turned away from the next finger, contacted above the diffusion."""
    box(cell, "poly", centre - 0.075, -0.13, centre + 0.075, TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_BAR_POLY[1])
    pad = sorted((centre - outward * 0.075, centre + outward * 0.255))
    box(cell, "poly", pad[0], TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_BAR_POLY[0], pad[1], TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_BAR_POLY[1])
    transconductor_contact_stack(cell, centre + outward * 0.09, *transconductor_above(TRANSCONDUCTOR_BAR_CONTACT))


def draw_transconductor(cell):
    # one row: M1, replica, M1
    # the replica's source strip sits between its two fingers, as each of M1's does, so that it carries the same
    # contact drop; source strips on the outside would carry half of it and read about 2% high
    left_strips = ["source"] + ["source" if index % 2 else "tail" for index in range(1, TRANSCONDUCTOR_LEFT_FINGERS + 2)]
    pullback = {"tail": TRANSCONDUCTOR_TAIL_PULLBACK}
    left = Row(cell, "n", 0.0, 0.0, TRANSCONDUCTOR_FINGER, ["source"] + ["gate"] * TRANSCONDUCTOR_LEFT_FINGERS, left_strips,
               pullback=pullback)
    middle = Row(cell, "n", left.x1 + TRANSCONDUCTOR_GAP, 0.0, TRANSCONDUCTOR_FINGER, ["drain_replica", "gate_replica", "gate_replica", "drain_replica"],
                 ["drain_replica", "drain_replica", "vss", "drain_replica", "drain_replica"])
    right_strips = ["source" if (TRANSCONDUCTOR_RIGHT_FINGERS - index) % 2 == 0 else "tail" for index in range(TRANSCONDUCTOR_RIGHT_FINGERS + 1)]
    right = Row(cell, "n", middle.x1 + TRANSCONDUCTOR_GAP, 0.0, TRANSCONDUCTOR_FINGER, ["gate"] * TRANSCONDUCTOR_RIGHT_FINGERS + ["source"],
                right_strips + ["source"], pullback=pullback)
    west, east = left.x - TRANSCONDUCTOR_EDGE, right.x1 + TRANSCONDUCTOR_EDGE

    # one implant over the diffusion breaks, which are narrower than the nsdm spacing
    box(cell, "nsdm", left.x - 0.125, -0.125, right.x1 + 0.125, TRANSCONDUCTOR_FINGER + 0.125)

    # input device gates
    left_gates, right_gates = left.gate_x[1:], right.gate_x[:-1]
    for centre in left_gates + right_gates:
        box(cell, "poly", centre - 0.075, -TRANSCONDUCTOR_GATE_POLY[1], centre + 0.075, TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_GATE_POLY[1])
    bars = []
    for gates in (left_gates, right_gates):
        for top_side in (True, False):
            bars.append((transconductor_gate_bar(cell, gates, top_side), top_side))
    for (x0, x1), top_side in bars:
        if not top_side:
            transconductor_via1_row(cell, x0, x1, *transconductor_below(TRANSCONDUCTOR_BAR_METAL))

    # only the bottom link runs on met2, on the source side; the top bars reach the end ties on met1 alone
    left_top, right_top = bars[0][0], bars[2][0]
    top_metal = transconductor_above(TRANSCONDUCTOR_BAR_METAL)
    run = transconductor_above(TRANSCONDUCTOR_TOP_RUN)
    box(cell, "met1", west, run[0], left_top[0] + 0.5, run[1])
    box(cell, "met1", right_top[1] - 0.5, run[0], east, run[1])
    box(cell, "met2", west, -TRANSCONDUCTOR_BAR_METAL[1], east, -TRANSCONDUCTOR_BAR_METAL[0])
    for x0 in (west, east - TRANSCONDUCTOR_TIE_WIDTH):
        box(cell, "met1", x0, top_metal[0], x0 + TRANSCONDUCTOR_TIE_WIDTH, top_metal[1])
        box(cell, "met2", x0, top_metal[0], x0 + TRANSCONDUCTOR_TIE_WIDTH, top_metal[1])
        via1_stack(cell, x0, top_metal[0], x0 + TRANSCONDUCTOR_TIE_WIDTH, top_metal[1])
        for metal in (top_metal, transconductor_below(TRANSCONDUCTOR_BAR_METAL)):
            via2_stack(cell, x0, metal[0], x0 + TRANSCONDUCTOR_TIE_WIDTH, metal[1])
        box(cell, "met3", x0, -TRANSCONDUCTOR_BAR_METAL[1], x0 + TRANSCONDUCTOR_TIE_WIDTH, TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_BAR_METAL[1])
    for top_side in (True, False):
        contact = transconductor_above(TRANSCONDUCTOR_GATE_LI) if top_side else transconductor_below(TRANSCONDUCTOR_GATE_LI)
        box(cell, "npc", west, contact[0] - 0.1, east, contact[1] + 0.1)

    # end dummies, gate to source over the top
    for row, index, outward in ((left, 0, -1), (right, -1, 1)):
        transconductor_dummy(cell, row.gate_x[index], outward)
        strip = row.strip(index)
        box(cell, "met1", strip[0], strip[3], strip[2], TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_BAR_CONTACT[1] + 0.06)

    # replica gates, met1 to met3 between the drain strips
    first, second = middle.gate_x[1], middle.gate_x[2]
    for centre in (first, second):
        box(cell, "poly", centre - 0.075, -0.13, centre + 0.075, TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_BAR_POLY[1])
        box(cell, "licon", centre - 0.085, TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_BAR_CONTACT[0], centre + 0.085, TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_BAR_CONTACT[1])
    box(cell, "poly", first - 0.135, TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_BAR_POLY[0], second + 0.135, TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_BAR_POLY[1])
    box(cell, "li", first - 0.165, TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_BAR_LI[0], second + 0.165, TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_BAR_LI[1])
    outlet = middle.strip_x[2]
    box(cell, "mcon", outlet - 0.085, TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_BAR_CONTACT[0], outlet + 0.085, TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_BAR_CONTACT[1])
    riser = (outlet - 0.185, TRANSCONDUCTOR_FINGER + 0.2, outlet + 0.185, TRANSCONDUCTOR_FINGER + 0.57)
    box(cell, "met1", *riser)
    box(cell, "met2", *riser)
    via1_stack(cell, *riser)
    via2_stack(cell, *riser)

    # replica dummies, every terminal on drain_replica
    for index, outward in ((0, -1), (3, 1)):
        transconductor_dummy(cell, middle.gate_x[index], outward)
        box(cell, "met1", middle.strip(index)[0], TRANSCONDUCTOR_FINGER - 0.5, middle.strip(index + 1)[2], TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_DRAIN_BAR[1])
    box(cell, "met1", middle.strip(0)[0], TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_DRAIN_BAR[0], middle.strip(4)[2], TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_DRAIN_BAR[1])

    # replica source down to the substrate ties
    source = middle.strip(2)
    box(cell, "met1", source[0], TRANSCONDUCTOR_TAP_ROW[1] - 0.1, source[2], source[3])

    # replica drain switch
    switch_left = middle.strip_x[3] - 0.135
    switch_bottom = TRANSCONDUCTOR_FINGER + 1.6
    switch = Row(cell, "n", switch_left, switch_bottom, 3.0, ["vdd"], ["drain_replica", "shift"])
    drain = switch.strip(0)
    box(cell, "met1", drain[0], TRANSCONDUCTOR_FINGER + TRANSCONDUCTOR_DRAIN_BAR[0], drain[2], switch_bottom)
    switch_gate = switch.gate_x[0]
    pad_bottom = switch_bottom + 3.0 + 0.2
    switch.gates(switch_bottom - 0.13, pad_bottom + 0.1)
    poly_contact(cell, switch_gate - 0.215, pad_bottom, switch_gate + 0.215, pad_bottom + 0.43)
    li_to_met1(cell, switch_gate - 0.215, pad_bottom, switch_gate + 0.215, pad_bottom + 0.43)
    top = pad_bottom + 0.8
    box(cell, "met1", switch_gate - 0.215, pad_bottom, switch_gate + 0.215, top)
    box(cell, "met3", riser[0], riser[1], riser[2], top)

    # source and tail bands
    for row in (left, right):
        for index, net in enumerate(row.strips):
            band = TRANSCONDUCTOR_SOURCE_BAND if net == "source" else TRANSCONDUCTOR_TAIL_BAND
            via1_column(cell, row.strip_x[index], *band)
    for band in (TRANSCONDUCTOR_SOURCE_BAND, TRANSCONDUCTOR_TAIL_BAND):
        box(cell, "met2", left.x, band[0], right.x1, band[1])
        box(cell, "met3", left.x, band[0], right.x1, band[1])
        cuts(cell, "via2", left.x + 0.085, band[0] + 0.085, right.x1 - 0.085, band[1] - 0.085)

    # substrate ties
    tap(cell, "p", west, TRANSCONDUCTOR_TAP_ROW[0], east, TRANSCONDUCTOR_TAP_ROW[1])

    # ports
    label(cell, "met2", "gate", left.x, -TRANSCONDUCTOR_BAR_METAL[1], right.x1, -TRANSCONDUCTOR_BAR_METAL[0])
    label(cell, "met3", "source", left.x, TRANSCONDUCTOR_SOURCE_BAND[0], right.x1, TRANSCONDUCTOR_SOURCE_BAND[1])
    label(cell, "met3", "tail", left.x, TRANSCONDUCTOR_TAIL_BAND[0], right.x1, TRANSCONDUCTOR_TAIL_BAND[1])
    label(cell, "met3", "gate_replica", riser[0], top - 0.4, riser[2], top)
    label(cell, "met1", "vdd", switch_gate - 0.215, top - 0.4, switch_gate + 0.215, top)
    shift = switch.strip(1)
    label(cell, "met1", "shift", shift[0], shift[1] + 1.0, shift[2], shift[3] - 1.0)
    label(cell, "met1", "vss", west + 0.04, TRANSCONDUCTOR_TAP_ROW[0] + 0.04, east - 0.04, TRANSCONDUCTOR_TAP_ROW[1] - 0.04)


# switch pair

PAIR_FINGER = 5.0
PAIR_LENGTH = 0.15

# common-centroid order of the drain-sharing finger pairs
PAIR_PAIRS = "ABBAABBA"
PAIR_GATE = {"A": "lo_p", "B": "lo_n"}
PAIR_DRAIN = {"A": "ifp_int", "B": "ifn_int"}

# gate pads and buses, as offsets past the diffusion edge
PAIR_PAD = (0.20, 0.55)
PAIR_ENDCAP = 0.13

# met2 bands over the diffusion, mirror images about its centre line
PAIR_IF_TOP = (3.45, 4.85)
PAIR_TAIL_BAND = (1.80, 3.20)
PAIR_IF_BOTTOM = (PAIR_FINGER - PAIR_IF_TOP[1], PAIR_FINGER - PAIR_IF_TOP[0])

# substrate ring
PAIR_RING_GAP = 0.40
PAIR_RING_WIDTH = 0.41
PAIR_RING_OUTER = 1.00 + PAIR_RING_WIDTH

PAIR_PORT_WIDTH = 1.20


def pair_above(offsets):
    return PAIR_FINGER + offsets[0], PAIR_FINGER + offsets[1]


def pair_below(offsets):
    return -offsets[1], -offsets[0]



def pair_layout_nets():
    fingers = ["tail"]
    strips = ["tail", "tail"]
    for kind in PAIR_PAIRS:
        fingers += [PAIR_GATE[kind], PAIR_GATE[kind]]
        strips += [PAIR_DRAIN[kind], "tail"]
    fingers.append("tail")
    strips.append("tail")
    return fingers, strips


def draw_switch_pair(cell):
    fingers, strips = pair_layout_nets()
    row = Row(cell, "n", 0.0, 0.0, PAIR_FINGER, fingers, strips, length=PAIR_LENGTH)
    left, right = row.x, row.x1
    top_pad, bottom_pad = pair_above(PAIR_PAD), pair_below(PAIR_PAD)
    half = PAIR_LENGTH / 2

    # lo_p heads above the diffusion, lo_n heads below
    pad_spans = {"A": [], "B": []}
    for index, kind in enumerate(PAIR_PAIRS):
        first, second = row.gate_x[1 + 2 * index], row.gate_x[2 + 2 * index]
        x0, x1 = first - half, second + half
        pad_spans[kind].append((x0, x1))
        if kind == "A":
            for centre in (first, second):
                box(cell, "poly", centre - half, -PAIR_ENDCAP, centre + half, top_pad[1])
            poly_contact(cell, x0, top_pad[0], x1, top_pad[1])
            li_to_met1(cell, x0, top_pad[0], x1, top_pad[1])
        else:
            for centre in (first, second):
                box(cell, "poly", centre - half, bottom_pad[0], centre + half, PAIR_FINGER + PAIR_ENDCAP)
            poly_contact(cell, x0, bottom_pad[0], x1, bottom_pad[1])
            li_to_met1(cell, x0, bottom_pad[0], x1, bottom_pad[1])

    # gate buses
    # Both buses span the same run of fingers, so that lo_p and lo_n see the same wiring.
    bus_left = min(span[0] for spans in pad_spans.values() for span in spans)
    bus_right = max(span[1] for spans in pad_spans.values() for span in spans)
    box(cell, "met1", bus_left, top_pad[0], bus_right, top_pad[1])
    box(cell, "met1", bus_left, bottom_pad[0], bus_right, bottom_pad[1])

    # ring geometry
    ring_x0, ring_x1 = left - PAIR_RING_GAP - PAIR_RING_WIDTH, right + PAIR_RING_GAP + PAIR_RING_WIDTH
    ring_y0, ring_y1 = -PAIR_RING_OUTER, PAIR_FINGER + PAIR_RING_OUTER

    # lo ports on met2 across the ring
    middle = (left + right) / 2
    port_x0, port_x1 = middle - PAIR_PORT_WIDTH / 2, middle + PAIR_PORT_WIDTH / 2
    for net, (y0, y1), edge in (("lo_p", top_pad, ring_y1), ("lo_n", bottom_pad, ring_y0)):
        cuts(cell, "via1", port_x0 + 0.085, y0 + 0.1, port_x1 - 0.085, y1 - 0.1)
        box(cell, "met2", port_x0, min(y0, edge), port_x1, max(y1, edge))
        outer = edge - PAIR_RING_WIDTH if edge > 0 else edge + PAIR_RING_WIDTH
        label(cell, "met2", net, port_x0, outer, port_x1, edge)

    # dummies
    # The dummy gates are tied to tail rather than vss, because a dummy is dropped from LVS only when its gate,
    # source and drain share one net.
    for index, strip, outward in ((0, 0, -1), (len(fingers) - 1, len(strips) - 1, 1)):
        centre = row.gate_x[index]
        box(cell, "poly", centre - half, bottom_pad[0], centre + half, top_pad[1])
        inner, outer = centre - outward * half, centre + outward * (half + 0.18)
        pad_x0, pad_x1 = sorted((inner, outer))
        strip_x = row.strip_x[strip]
        li_x0, li_x1 = min(pad_x0, strip_x - 0.085), max(pad_x1, strip_x + 0.085)
        for y0, y1 in (top_pad, bottom_pad):
            poly_contact(cell, pad_x0, y0, pad_x1, y1)
            box(cell, "li", li_x0, y0, li_x1, y1)
        box(cell, "li", strip_x - 0.085, bottom_pad[0], strip_x + 0.085, top_pad[1])

    # drain and tail bands
    band_x0, band_x1 = ring_x0, ring_x1
    bands = {"ifp_int": PAIR_IF_TOP, "tail": PAIR_TAIL_BAND, "ifn_int": PAIR_IF_BOTTOM}
    for net, (y0, y1) in bands.items():
        box(cell, "met2", band_x0, y0, band_x1, y1)
        for centre, strip in zip(row.strip_x, strips):
            if strip == net:
                via1_column(cell, centre, y0, y1)
    label(cell, "met2", "tail", band_x0, PAIR_TAIL_BAND[0], band_x0 + PAIR_RING_WIDTH, PAIR_TAIL_BAND[1])
    label(cell, "met2", "ifp_int", band_x1 - PAIR_RING_WIDTH, PAIR_IF_TOP[0], band_x1, PAIR_IF_TOP[1])
    label(cell, "met2", "ifn_int", band_x1 - PAIR_RING_WIDTH, PAIR_IF_BOTTOM[0], band_x1, PAIR_IF_BOTTOM[1])

    # substrate ring
    tap(cell, "p", ring_x0, ring_y0, ring_x1, ring_y0 + PAIR_RING_WIDTH)
    tap(cell, "p", ring_x0, ring_y1 - PAIR_RING_WIDTH, ring_x1, ring_y1)
    tap(cell, "p", ring_x0, ring_y0 + PAIR_RING_WIDTH, ring_x0 + PAIR_RING_WIDTH, ring_y1 - PAIR_RING_WIDTH)
    tap(cell, "p", ring_x1 - PAIR_RING_WIDTH, ring_y0 + PAIR_RING_WIDTH, ring_x1, ring_y1 - PAIR_RING_WIDTH)
    for x0 in (ring_x0, ring_x1 - PAIR_RING_WIDTH):
        for layer in ("li", "met1"):
            box(cell, layer, x0 + 0.04, ring_y0 + 0.04, x0 + PAIR_RING_WIDTH - 0.04, ring_y1 - 0.04)
    label(cell, "met1", "vss", ring_x0 + 0.04, 1.0, ring_x0 + PAIR_RING_WIDTH - 0.04, 1.5)
    return cell


# lo driver

DRIVER_HALF_WIDTH = 4.3
DRIVER_HEIGHT = 11.35
DRIVER_RAIL = 1.2

# rows, bottom to top
DRIVER_NFET_Y = 1.5
DRIVER_NFET_W = 2.5
DRIVER_GATE_BAR = (4.35, 4.68)
DRIVER_WELL_Y = 4.85
DRIVER_PFET_Y = 5.1
DRIVER_PFET_W = 4.75

# left phase, with the nfet fingers centred under the pfet's
DRIVER_PFET_FINGERS = 4
DRIVER_NFET_FINGERS = 4
DRIVER_PFET_X = -2.69
DRIVER_FINGER_PITCH = 0.48
DRIVER_OUTPUT_BAR = (-4.19, -3.19)
DRIVER_INPUT_END = -0.2


def driver_drain_vias(cell, x0, y0, x1, y1):
    # a 0.26 strap leaves only 0.055 of met1 beside the vias, so the ends need 0.085
    cuts(cell, "via1", x0 + 0.055, y0 + 0.085, x1 - 0.055, y1 - 0.085)


def driver_strips(fingers, output, source):
    """Diffusion strips of a row whose fingers share one gate, source and output alternating from the left."""
    return [source if index % 2 == 0 else output for index in range(fingers + 1)]


def driver_draw_phase(cell, gate, output):
    nfet_x = DRIVER_PFET_X + DRIVER_FINGER_PITCH * (DRIVER_PFET_FINGERS - DRIVER_NFET_FINGERS) / 2
    pfet = Row(cell, "p", DRIVER_PFET_X, DRIVER_PFET_Y, DRIVER_PFET_W, [gate] * DRIVER_PFET_FINGERS,
               driver_strips(DRIVER_PFET_FINGERS, output, "vdd"))
    nfet = Row(cell, "n", nfet_x, DRIVER_NFET_Y, DRIVER_NFET_W, [gate] * DRIVER_NFET_FINGERS,
               driver_strips(DRIVER_NFET_FINGERS, output, "vss"))

    # gates and their contact bar
    pfet.gates(DRIVER_GATE_BAR[0] + 0.1, DRIVER_PFET_Y + DRIVER_PFET_W + 0.13)
    nfet.gates(DRIVER_NFET_Y - 0.13, DRIVER_GATE_BAR[1] - 0.1)
    bar_left = min(pfet.gate_x[0], nfet.gate_x[0]) - 0.075
    bar_right = max(pfet.gate_x[-1], nfet.gate_x[-1]) + 0.075
    poly_contact(cell, bar_left, DRIVER_GATE_BAR[0], bar_right, DRIVER_GATE_BAR[1])
    li_to_met1(cell, bar_left, DRIVER_GATE_BAR[0], bar_right, DRIVER_GATE_BAR[1])
    box(cell, "met1", bar_left, DRIVER_GATE_BAR[0], DRIVER_INPUT_END, DRIVER_GATE_BAR[1])

    # sources to the rails
    for index in range(0, DRIVER_PFET_FINGERS + 1, 2):
        x0, _, x1, y1 = pfet.strip(index)
        box(cell, "met1", x0, y1 - 0.1, x1, DRIVER_HEIGHT - DRIVER_RAIL + 0.1)
    for index in range(0, DRIVER_NFET_FINGERS + 1, 2):
        x0, y0, x1, _ = nfet.strip(index)
        box(cell, "met1", x0, DRIVER_RAIL - 0.1, x1, y0 + 0.1)

    # drains on one met2 plate
    drains = [(row, index) for row, fingers in ((pfet, DRIVER_PFET_FINGERS), (nfet, DRIVER_NFET_FINGERS))
              for index in range(1, fingers + 1, 2)]
    for row, index in drains:
        driver_drain_vias(cell, *row.strip(index))
    plate_left = min(row.strip(index)[0] for row, index in drains)
    plate_right = max(row.strip(index)[2] for row, index in drains)
    box(cell, "met2", plate_left, DRIVER_NFET_Y, plate_right, DRIVER_PFET_Y + DRIVER_PFET_W)
    box(cell, "met2", DRIVER_OUTPUT_BAR[0], DRIVER_PFET_Y, plate_right, DRIVER_PFET_Y + DRIVER_PFET_W)
    box(cell, "met2", DRIVER_OUTPUT_BAR[0], 0, DRIVER_OUTPUT_BAR[1], DRIVER_HEIGHT)


def draw_lo_driver(cell):
    phase = gdstk.Cell("phase")
    driver_draw_phase(phase, "in_p", "lo_p")

    # lo_n is the mirror image of lo_p
    for polygon in phase.polygons:
        cell.add(polygon.copy())
        cell.add(polygon.copy().mirror((0, 0), (0, 1)))

    # rails, taps and well
    box(cell, "met1", -DRIVER_HALF_WIDTH, 0, DRIVER_HALF_WIDTH, DRIVER_RAIL)
    box(cell, "met1", -DRIVER_HALF_WIDTH, DRIVER_HEIGHT - DRIVER_RAIL, DRIVER_HALF_WIDTH, DRIVER_HEIGHT)
    tap(cell, "p", -DRIVER_HALF_WIDTH + 0.2, 0.3, DRIVER_HALF_WIDTH - 0.2, 0.9)
    tap(cell, "n", -DRIVER_HALF_WIDTH + 0.2, DRIVER_HEIGHT - 0.9, DRIVER_HALF_WIDTH - 0.2, DRIVER_HEIGHT - 0.3)
    box(cell, "nwell", -DRIVER_HALF_WIDTH, DRIVER_WELL_Y, DRIVER_HALF_WIDTH, DRIVER_HEIGHT)

    # ports
    label(cell, "met1", "in_p", DRIVER_INPUT_END - 0.6, DRIVER_GATE_BAR[0], DRIVER_INPUT_END, DRIVER_GATE_BAR[1])
    label(cell, "met1", "in_n", -DRIVER_INPUT_END, DRIVER_GATE_BAR[0], -DRIVER_INPUT_END + 0.6, DRIVER_GATE_BAR[1])
    label(cell, "met2", "lo_p", DRIVER_OUTPUT_BAR[0], DRIVER_RAIL, DRIVER_OUTPUT_BAR[1], DRIVER_HEIGHT - DRIVER_RAIL)
    label(cell, "met2", "lo_n", -DRIVER_OUTPUT_BAR[1], DRIVER_RAIL, -DRIVER_OUTPUT_BAR[0], DRIVER_HEIGHT - DRIVER_RAIL)
    label(cell, "met1", "vss", -DRIVER_HALF_WIDTH, 0, DRIVER_HALF_WIDTH, DRIVER_RAIL)
    label(cell, "met1", "vdd", -DRIVER_HALF_WIDTH, DRIVER_HEIGHT - DRIVER_RAIL, DRIVER_HALF_WIDTH, DRIVER_HEIGHT)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    drawers = {
        "pf_transconductor": draw_transconductor,
        "pf_switch_pair": draw_switch_pair,
        "pf_lo_driver": draw_lo_driver,
    }
    for name in sorted(drawers) if not argv else argv:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        drawers[name](cell)
        library.write_gds(out / f"{name}.gds")
        print(f"wrote {out / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
