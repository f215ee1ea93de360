#!/usr/bin/env python3
"""Draws Puck-Fold's core cells on the sky130 layers: pf_transconductor, pf_switch_pair and pf_lo_driver."""
import math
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
    the poly extension, so the caller contacts them. kind is "n" or "p".
    """

    def __init__(self, cell, kind, x, y, w, fingers, strips, length=0.15, end=0.30):
        if len(strips) != len(fingers) + 1:
            raise ValueError("a row needs one strip more than fingers")
        self.cell, self.kind, self.w, self.length = cell, kind, w, length
        self.fingers, self.strips = fingers, strips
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
            cuts(cell, "mcon", centre - 0.085, y + 0.06, centre + 0.085, y + w - 0.06)
            box(cell, "met1", centre - STRAP / 2, y, centre + STRAP / 2, y + w)
        box(cell, "diff", x, y, self.x1, y + w)
        implant = "nsdm" if kind == "n" else "psdm"
        box(cell, implant, x - 0.125, y - 0.125, self.x1 + 0.125, y + w + 0.125)

    def gates(self, bottom, top):
        """Poly of every finger from bottom to top (past the diffusion by 0.13 or more)."""
        for centre in self.gate_x:
            box(self.cell, "poly", centre - self.length / 2, bottom, centre + self.length / 2, top)

    def strip(self, index):
        centre = self.strip_x[index]
        return centre - STRAP / 2, self.y, centre + STRAP / 2, self.y + self.w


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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    drawers = {}
    for name in sorted(drawers) if not argv else argv:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        drawers[name](cell)
        library.write_gds(out / f"{name}.gds")
        print(f"wrote {out / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
