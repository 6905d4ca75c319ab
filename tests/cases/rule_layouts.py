#!/usr/bin/env python3
# layer numbers are typed in from the kit, not taken from layout/rules.py, so a wrong number there is caught
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "TM2": (134, 0)}

PSD_ENCLOSURE = 0.2  # pSD drawn this far around a tie's Activ


class Drawing:
    """One layout with the top cell TOP; coordinates in um."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def nplus(self, x1, y1, x2, y2, cell=None):
        """N+ active outside NWell: Activ without pSD."""
        self.box(ACTIV, x1, y1, x2, y2, cell)

    def polygon(self, layer, points):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))

    def tie(self, x1, y1, x2, y2, cell=None):
        """Substrate tie: Activ under pSD, outside NWell."""
        self.box(ACTIV, x1, y1, x2, y2, cell)
        e = PSD_ENCLOSURE
        self.box(PSD, x1 - e, y1 - e, x2 + e, y2 + e, cell)

    def lines(self, metal, width, space, run, x=0.0, y=50.0, width2=None, shift=0.0):
        """Two horizontal lines, one above the other, space apart; the upper one is shifted
        right by shift so that they run side by side over run - shift."""
        self.box(METAL[metal], x, y, x + run, y + width)
        top = y + width + space
        self.box(METAL[metal], x + shift, top, x + shift + run, top + (width2 or width))

    def write(self, path):
        self.layout.write(str(path))


def device(drawing):
    """A tie with an N+ area 2 um away (largest tie distance 3 um)."""
    drawing.tie(0, 0, 1, 1)
    drawing.nplus(3, 0, 4, 1)


def narrow_metal1(drawing):
    drawing.box(METAL[1], 0, 40, 10, 40.2)


# CLEAN
def clean(d):
    # A guard ring of tie, 1 um wide, around an NMOS in its centre, drawn in a subcell and
    # placed at (100, 0) so that the measurement has to flatten. The farthest N+ point is
    # the centre of the N+ area, 14 um from the ring's inside.
    ring = d.layout.create_cell("GUARD")
    d.tie(0, 0, 30, 1, ring)
    d.tie(0, 29, 30, 30, ring)
    d.tie(0, 1, 1, 29, ring)
    d.tie(29, 1, 30, 29, ring)
    d.nplus(14, 14, 16, 16, ring)
    d.top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(db.DVector(100, 0))))
    # An NWell 35 um from the ring with a PMOS (P+, not a tie) and an N+ well tap (N+ inside
    # NWell, not an N+ area of LU.b) far from any tie.
    d.box(NWELL, 165, 0, 200, 30)
    d.box(ACTIV, 170, 10, 172, 12)
    d.box(PSD, 169.8, 9.8, 172.2, 12.2)
    d.box(ACTIV, 190, 10, 192, 12)
    # Wide lines at legal spaces on every measured metal.
    d.lines(1, 0.5, 0.3, 5, y=50)
    for n in range(2, 6):
        d.lines(n, 0.5, 0.3, 5, y=50 + 5 * n)
    d.lines(3, 12, 0.7, 15, x=20, y=50)
    d.lines("TM2", 6, 6, 60, y=100)


# LU.b
def lub_far(d):
    """The only tie 25 um from an N+ area 0.5 um wide: its far edge is 25.5 um away."""
    d.tie(0, 0, 1, 1)
    d.nplus(26, 0, 26.5, 1)
    narrow_metal1(d)


def lub_tie_19(d):
    d.tie(0, 0, 1, 1)
    d.nplus(19.5, 0, 20, 1)
    narrow_metal1(d)


def lub_long(d):
    """One N+ area from 9 um to 25 um past the tie: its near end is in reach, its far end not."""
    d.tie(0, 0, 1, 1)
    d.nplus(10, 0, 26, 1)
    narrow_metal1(d)


def lub_diagonal_20(d):
    """Far corner 12 um right of and 16 um above the tie's corner: exactly 20 um."""
    d.tie(0, 0, 1, 1)
    d.nplus(12, 16, 13, 17)
    narrow_metal1(d)


def lub_diagonal_21(d):
    """Far corner 15 um right of and 15 um above the tie's corner: 21.213 um, though within
    20 um along each axis."""
    d.tie(0, 0, 1, 1)
    d.nplus(15, 15, 16, 16)
    narrow_metal1(d)


def lub_nwell_pplus(d):
    """P+ in an NWell 2.5 um from the N+ area is no tie; the real tie is 25 um away."""
    lub_far(d)
    d.box(NWELL, 28, -2, 34, 3)
    d.box(ACTIV, 29, 0, 30, 1)
    d.box(PSD, 28.8, -0.2, 30.2, 1.2)


def lub_blocked(d):
    """Activ under nSD.block or PWell.block, 30 um from the tie, is no N+ area of LU.b."""
    device(d)
    narrow_metal1(d)
    d.box(ACTIV, 30, 0, 31, 1)
    d.box(NSD_BLOCK, 29.8, -0.2, 31.2, 1.2)
    d.box(ACTIV, 0, 30, 1, 31)
    d.box(PWELL_BLOCK, -0.2, 29.8, 1.2, 31.2)


def lub_slanted_tie(d):
    """An octagonal tie with 45-degree sides. One N+ area reaches 19 um from its right side
    and passes; the other reaches 21.001 um from its upper right side (the line x + y = 3)."""
    octagon = [(-1, -2), (-2, -1), (-2, 1), (-1, 2), (1, 2), (2, 1), (2, -1), (1, -2)]
    d.polygon(ACTIV, octagon)
    d.polygon(PSD, [(x * 1.2, y * 1.2) for x, y in octagon])
    d.nplus(20, -0.5, 21, 0.5)
    d.nplus(15.5, 15.5, 16.35, 16.35)
    narrow_metal1(d)


def lub_no_tie(d):
    d.nplus(0, 0, 1, 1)
    narrow_metal1(d)


# WIDE-METAL SPACING
def m1_wide_0p20(d):
    device(d)
    d.lines(1, 0.5, 0.20, 2)


def m1_wide_narrow_0p20(d):
    """A wide line beside a narrow one: the rule needs only one of them wide."""
    device(d)
    d.lines(1, 0.5, 0.20, 2, width2=0.2)


def m1_notch_0p20(d):
    """A U of wide Metal1 whose arms are 0.2 um apart over 3 um: a notch."""
    device(d)
    d.box(METAL[1], 0, 50, 0.5, 53.5)
    d.box(METAL[1], 0.7, 50, 1.2, 53.5)
    d.box(METAL[1], 0, 49.5, 1.2, 50)


def m2_wide_0p23(d):
    device(d)
    d.lines(2, 0.5, 0.23, 2)


def m3_ten_0p50(d):
    device(d)
    d.lines(3, 12, 0.5, 12)


def tm2_4um(d):
    device(d)
    d.lines("TM2", 6, 4, 60)


def m1_wide_0p22(d):
    device(d)
    d.lines(1, 0.5, 0.22, 2)


def m1_narrow_0p20(d):
    """Two lines exactly 0.3 um wide: not wider than 0.3 um, so M1.e does not apply."""
    device(d)
    d.lines(1, 0.3, 0.20, 2)


def m1_run_1um(d):
    """Wide lines 0.2 um apart side by side over exactly 1 um."""
    device(d)
    d.lines(1, 0.5, 0.20, 3, shift=2)


def m2_wide_0p24(d):
    device(d)
    d.lines(2, 0.5, 0.24, 2)


def m3_ten_0p60(d):
    device(d)
    d.lines(3, 12, 0.6, 12)


def m3_ten_run_10um(d):
    device(d)
    d.lines(3, 12, 0.5, 15, shift=5)


def tm2_5um(d):
    device(d)
    d.lines("TM2", 6, 5, 60)


def tm2_run_50um(d):
    device(d)
    d.lines("TM2", 6, 4, 60, shift=10)


def tm2_inductor(d):
    """TopMetal2 under IND is left out of the wide part."""
    device(d)
    d.lines("TM2", 6, 4, 60)
    d.box(IND, -5, 45, 65, 75)


# SEVERAL
def several(d):
    """Two N+ areas out of reach on either side of one tie, an M1.e and a TM2.bR violation."""
    d.tie(0, 0, 1, 1)
    d.nplus(26, 0, 26.5, 1)
    d.nplus(-30, 0, -25, 1)
    d.lines(1, 0.5, 0.2, 2)
    d.lines("TM2", 6, 4, 60, y=100)


# CANNOT RUN
def no_nplus(d):
    d.tie(0, 0, 1, 1)
    narrow_metal1(d)


def no_metal(d):
    device(d)


def two_tops(d):
    device(d)
    narrow_metal1(d)
    other = d.layout.create_cell("OTHER")
    d.box(METAL[2], 0, 0, 1, 1, other)


CASES = {
    function.__name__: function
    for function in [
        clean,
        lub_far,
        lub_tie_19,
        lub_long,
        lub_diagonal_20,
        lub_diagonal_21,
        lub_nwell_pplus,
        lub_blocked,
        lub_slanted_tie,
        lub_no_tie,
        m1_wide_0p20,
        m1_wide_narrow_0p20,
        m1_notch_0p20,
        m2_wide_0p23,
        m3_ten_0p50,
        tm2_4um,
        m1_wide_0p22,
        m1_narrow_0p20,
        m1_run_1um,
        m2_wide_0p24,
        m3_ten_0p60,
        m3_ten_run_10um,
        tm2_5um,
        tm2_run_50um,
        tm2_inductor,
        several,
        no_nplus,
        no_metal,
        two_tops,
    ]
}


def write_all(folder):
    """Draw every case into folder as NAME.gds; returns {name: path}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, draw in CASES.items():
        drawing = Drawing()
        draw(drawing)
        paths[name] = folder / f"{name}.gds"
        drawing.write(paths[name])
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tests/cases/rule_layouts.py FOLDER")
    for path in write_all(sys.argv[1]).values():
        print(path)
