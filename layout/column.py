#!/usr/bin/env python3
"""Draw Trovane's column on sky130A in klayout.db and write build/gds/*.gds."""

import argparse
from pathlib import Path

import klayout.db as db

# Layers (GDS layer, datatype)
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# Column pitch and the vertical met2 tracks that every leaf cell carries full height
PITCH = 4.6
RAIL = 0.48
TRACK = {"VSS": (0.30, 0.30), "BL": (1.25, 0.20), "nBL": (2.30, 0.20),
         "REF": (3.35, 0.20), "VDD": (4.30, 0.30)}

# Rules used below (um)
CONTACT = 0.17
GATE_TO_CONTACT = 0.055
DIFF_ENCLOSURE = 0.06
POLY_END = 0.13
IMPLANT_ENCLOSURE = 0.125
NWELL_ENCLOSURE = 0.18


def um(value):
    return int(round(value * 1000))


class Drawing:
    """One cell being drawn, in um."""

    def __init__(self, layout, name, height):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.height = height
        self.transposed = False

    def box(self, layer, x1, y1, x2, y2):
        if self.transposed:
            x1, y1, x2, y2 = y1, x1, y2, x2
        index = self.layout.layer(*LAYER[layer])
        self.cell.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)),
                                              um(max(x1, x2)), um(max(y1, y2))))

    def label(self, layer, text, x, y):
        for table in (LABEL, PIN):
            index = self.layout.layer(*table[layer])
            self.cell.shapes(index).insert(db.Text(text, db.Trans(um(x), um(y))))

    def pin(self, layer, text, x1, y1, x2, y2):
        """Metal with its pin shape and label."""
        self.box(layer, x1, y1, x2, y2)
        index = self.layout.layer(*PIN[layer])
        self.cell.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)),
                                              um(max(x1, x2)), um(max(y1, y2))))
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(um((x1 + x2) / 2),
                                                               um((y1 + y2) / 2))))

    def label_pin(self, layer, text, x, y):
        """A label and a small pin shape on metal drawn by a subcell."""
        self.label(layer, text, x, y)
        index = self.layout.layer(*PIN[layer])
        self.cell.shapes(index).insert(db.Box(um(x - 0.07), um(y - 0.07), um(x + 0.07), um(y + 0.07)))

    # Contacts

    def licon(self, x, y):
        """A diffusion or tap contact centred at (x, y) with its li1 cover."""
        half = CONTACT / 2
        self.box("licon", x - half, y - half, x + half, y + half)

    def mcon(self, x, y, upright=False):
        """upright puts the wider met1 enclosure above and below, for landing on a vertical wire."""
        half = CONTACT / 2
        self.box("mcon", x - half, y - half, x + half, y + half)
        self.box("li", x - half, y - half, x + half, y + half)
        # met1 around mcon: 0.03 all round, 0.06 on two opposite sides
        wide, narrow = (0.03, 0.06) if upright else (0.06, 0.03)
        self.box("met1", x - half - wide, y - half - narrow, x + half + wide, y + half + narrow)

    def via1(self, x, y):
        half = 0.075
        self.box("via", x - half, y - half, x + half, y + half)
        self.box("met1", x - half - 0.085, y - half - 0.055, x + half + 0.085, y + half + 0.055)
        self.box("met2", x - half - 0.055, y - half - 0.085, x + half + 0.055, y + half + 0.085)

    def poly_contact(self, x, y, upright=False):
        """Poly pad with licon, npc and li1, centred at (x, y); the pad is 0.33 wide, 0.27 high.

        upright turns the pad to 0.27 wide, 0.33 high, so it fits between gates at a close pitch.
        """
        half = CONTACT / 2
        wide, narrow = (0.05, 0.08) if upright else (0.08, 0.05)
        self.box("poly", x - half - wide, y - half - narrow, x + half + wide, y + half + narrow)
        self.box("licon", x - half, y - half, x + half, y + half)
        self.box("npc", x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
        self.box("li", x - half, y - half - 0.08, x + half, y + half + 0.08)

    # Devices

    def strip(self, kind, x0, y0, width, gates, contacts=None, gap=GATE_TO_CONTACT,
              vertical=False):
        """A row of transistors on one horizontal diffusion strip.

        gates lists the gate lengths from left to right. contacts lists, for each of the
        len(gates) + 1 diffusion regions, whether it gets a column of contacts; an uncontacted
        region between two gates is the shared node of a series stack. gap is the space from a
        gate to the contacts beside it; a wider one leaves room for a gate contact between two
        contact columns. Returns the x centres of the regions and of the gates. The strip's
        bottom edge is y0.

        vertical turns the strip upright: it is width wide from x0, the gates stack upward from
        y0 with horizontal poly, and the centres returned are y values.
        """
        if vertical:
            self.transposed = True
            try:
                return self.strip(kind, y0, x0, width, gates, contacts, gap)
            finally:
                self.transposed = False
        regions = len(gates) + 1
        if contacts is None:
            contacts = [True] * regions
        x = x0
        region_x, gate_x = [], []
        for index in range(regions):
            if contacts[index]:
                inner = gap if index > 0 else 0.04
                outer = gap if index < regions - 1 else 0.04
                region_x.append(x + inner + CONTACT / 2)
                x += inner + CONTACT + outer
            else:
                region_x.append(x + 0.105)
                x += 0.21
            if index < regions - 1:
                length = gates[index]
                gate_x.append(x + length / 2)
                x += length
        x1 = x
        self.box("diff", x0, y0, x1, y0 + width)
        implant = "nsdm" if kind == "n" else "psdm"
        self.box(implant, x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE,
                 x1 + IMPLANT_ENCLOSURE, y0 + width + IMPLANT_ENCLOSURE)

        # contact columns, one licon every 0.34 um along the width
        for index, cx in enumerate(region_x):
            if not contacts[index]:
                continue
            count = max(1, int((width - 2 * DIFF_ENCLOSURE + 0.17) // 0.34))
            span = (count - 1) * 0.34
            for row in range(count):
                self.licon(cx, y0 + width / 2 - span / 2 + row * 0.34)
            self.box("li", cx - CONTACT / 2, y0 + width / 2 - span / 2 - CONTACT / 2 - 0.08,
                     cx + CONTACT / 2, y0 + width / 2 + span / 2 + CONTACT / 2 + 0.08)

        for gx, length in zip(gate_x, gates):
            self.box("poly", gx - length / 2, y0 - POLY_END, gx + length / 2, y0 + width + POLY_END)
        return region_x, gate_x, x1

    def tap(self, kind, x0, y0, x1, y1):
        """Substrate (p) or well (n) tap with licons and li1 along its length."""
        self.box("tap", x0, y0, x1, y1)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE,
                 x1 + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE)
        y = (y0 + y1) / 2
        count = max(1, int((x1 - x0 - 0.24 + 0.17) // 0.34))
        span = (count - 1) * 0.34
        for index in range(count):
            self.licon((x0 + x1) / 2 - span / 2 + index * 0.34, y)
        self.box("li", (x0 + x1) / 2 - span / 2 - 0.165, y - 0.085,
                 (x0 + x1) / 2 + span / 2 + 0.165, y + 0.085)
        for index in range(0, count, 3):
            self.mcon((x0 + x1) / 2 - span / 2 + index * 0.34, y)

    # Frame shared by every leaf cell

    def frame(self, tracks, well_bottom, through=()):
        """Rails, taps, the n-well from well_bottom up, and the met2 tracks the cell carries.

        Tracks named in through only cross the cell. They are labelled as ports all the same,
        so the cell's extracted netlist carries their wire.

        VSS runs on the lower edge and VDD on the upper, each over its tap, so a cell and its
        mirror image share a rail, a tap and the well where they abut.
        """
        self.tap("p", 0.2, -0.205, PITCH - 0.2, 0.205)
        self.tap("n", 0.2, self.height - 0.205, PITCH - 0.2, self.height + 0.205)
        self.box("nwell", 0, well_bottom, PITCH, self.height + 0.205 + NWELL_ENCLOSURE)
        self.box("met1", 0, -RAIL / 2, PITCH, RAIL / 2)
        self.box("met1", 0, self.height - RAIL / 2, PITCH, self.height + RAIL / 2)
        for name in tracks:
            x, width = TRACK[name]
            self.box("met2", x - width / 2, 0, x + width / 2, self.height)
        for name in through:
            x, width = TRACK[name]
            self.pin("met2", name, x - width / 2, self.height / 2 - 0.3,
                     x + width / 2, self.height / 2 + 0.3)
        for name, y in (("VSS", 0), ("VDD", self.height)):
            x, width = TRACK[name]
            self.via1(x, y)
            self.pin("met1", name, 0, y - RAIL / 2, PITCH, y + RAIL / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in DRAWERS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        layout.write(str(out / f"{name}.gds"))

    layout = db.Layout()
    layout.dbu = 0.001
    draw_core(layout)
    layout.write(str(out / "trovane_core.gds"))
    print(f"wrote {len(DRAWERS) + 1} cells to {out}")

def draw_write_driver(layout):
    """Two inverters, D to DB to BL; the BL stage's drains sit on the BL track."""
    d = Drawing(layout, "trovane_write_driver", 4.8)
    d.frame(TRACK, 2.12, through=("nBL", "REF"))

    # BL stage, drains on the BL track
    x0 = TRACK["BL"][0] - 0.125
    n_regions, n_gates, _ = d.strip("n", x0, 0.5, 1.0, [0.15])
    p_regions, p_gates, _ = d.strip("p", x0, 2.3, 2.0, [0.18])
    # DB gate strap from the nmos to the pmos gate, and out to its contact
    d.box("poly", n_gates[0] - 0.075, 1.6, p_gates[0] + 0.09, 2.3)
    d.box("poly", n_gates[0] - 0.075, 1.825, 2.0, 1.975)
    d.poly_contact(2.1, 1.9)
    d.box("li", n_regions[0] - 0.085, 0.42, n_regions[0] + 0.085, 4.38)
    d.mcon(n_regions[0], 1.9)
    d.via1(n_regions[0], 1.9)
    d.box("li", n_regions[1] - 0.085, 0, n_regions[1] + 0.085, 1.58)
    d.box("li", p_regions[1] - 0.085, 2.22, p_regions[1] + 0.085, d.height)

    # input stage
    n_regions, n_gates, _ = d.strip("n", 2.6, 0.5, 0.42, [0.15])
    p_regions, p_gates, _ = d.strip("p", 2.6, 2.3, 0.84, [0.18])
    d.box("poly", n_gates[0] - 0.075, 1.02, p_gates[0] + 0.09, 2.3)
    d.box("poly", n_gates[0] - 0.075, 1.825, 3.4, 1.975)
    d.poly_contact(3.45, 1.9)
    d.box("li", n_regions[0] - 0.085, 0.42, n_regions[0] + 0.085, 3.22)
    d.box("li", 2.1, 1.815, n_regions[0], 1.985)
    d.box("li", n_regions[1] - 0.085, 0, n_regions[1] + 0.085, 1.0)
    d.box("li", p_regions[1] - 0.085, 2.22, p_regions[1] + 0.085, d.height)
    d.mcon(3.45, 1.9)
    d.pin("met1", "D", 3.2, 1.75, 3.75, 2.05)

    d.pin("met2", "BL", TRACK["BL"][0] - 0.1, 3.0, TRACK["BL"][0] + 0.1, 3.6)
    return d


def draw_precharge(layout):
    """nBL precharge and the REF sampler as a matched pair, over this column's VREF decoupling."""
    d = Drawing(layout, "trovane_precharge", 16.1)
    d.frame(TRACK, 14.1, through=("BL",))

    # VREF decoupling, both 4 x 4 devices as three parallel fingers of W = 2.665 (8 um in all,
    # 0.06 % short), L = 4 across the cell, with their gates joined by a poly spine on the right
    left, right = 0.4, 3.065
    y = 0.5
    rows = []
    for finger in range(3):
        rows.append(y + (0.04 if finger == 0 else 0.055) + 0.085)
        y += 0.265 if finger == 0 else 0.28
        d.box("poly", left - 0.13, y, right + 0.35, y + 4.0)
        y += 4.0
    rows.append(y + 0.055 + 0.085)
    y += 0.265
    d.box("diff", left, 0.5, right, y)
    d.box("nsdm", left - IMPLANT_ENCLOSURE, 0.5 - IMPLANT_ENCLOSURE,
          right + IMPLANT_ENCLOSURE, y + IMPLANT_ENCLOSURE)
    d.box("poly", right + 0.1, 0.765, right + 0.35, y - 0.265)
    for row_y in rows:
        for index in range(7):
            d.licon(left + 0.205 + index * 0.375, row_y)
        d.box("li", left + 0.04, row_y - 0.085, right - 0.04, row_y + 0.085)
    # source and drain rows to VSS through a spine on the left
    d.box("li", 0.265, 0, 0.435, rows[-1] + 0.085)
    for row_y in rows:
        d.box("li", 0.265, row_y - 0.085, left + 0.2, row_y + 0.085)
    d.poly_contact(3.45, 13.0)
    d.mcon(3.45, 13.0)

    # matched PMOS, drains on the nBL and REF tracks, both gates on one poly bar
    x_pre = TRACK["nBL"][0] - 0.125
    x_ref = TRACK["REF"][0] - 0.125
    pre_regions, pre_gates, _ = d.strip("p", x_pre, 14.6, 1.0, [0.18])
    ref_regions, ref_gates, _ = d.strip("p", x_ref, 14.6, 1.0, [0.18])
    d.box("psdm", x_pre, 14.6 - IMPLANT_ENCLOSURE, x_ref, 15.6 + IMPLANT_ENCLOSURE)
    d.box("poly", pre_gates[0] - 0.09, 14.1, ref_gates[0] + 0.09, 14.47)
    d.box("poly", 1.6, 14.1, pre_gates[0], 14.25)
    d.poly_contact(1.45, 14.175)
    d.mcon(1.45, 14.175)
    d.pin("met1", "PCH_B", 0, 13.96, PITCH, 14.39)
    d.pin("met1", "VREF", 0, 12.85, PITCH, 13.15)

    # drains up to their tracks, sources to VDD and VREF
    for regions, track in ((pre_regions, "nBL"), (ref_regions, "REF")):
        d.mcon(regions[0], 15.1)
        d.via1(regions[0], 15.1)
    d.box("li", pre_regions[1] - 0.085, 14.52, pre_regions[1] + 0.085, d.height)
    d.box("li", ref_regions[1] - 0.085, 13.0, ref_regions[1] + 0.085, 15.68)
    d.mcon(ref_regions[1], 13.0)
    d.pin("met2", "nBL", TRACK["nBL"][0] - 0.1, 10.0, TRACK["nBL"][0] + 0.1, 10.6)
    d.pin("met2", "REF", TRACK["REF"][0] - 0.1, 10.0, TRACK["REF"][0] + 0.1, 10.6)
    return d


def draw_bitcell(layout):
    """Ten-transistor cell: latch stack, inverter A beside it and the read port on nBL."""
    d = Drawing(layout, "trovane_bitcell", 3.3)
    d.frame(TRACK, 2.0, through=("REF",))
    n_bottom, width = 0.5, 0.42
    n_top = n_bottom + width
    # contact levels between the rows, each carrying one word line
    low = n_top + 0.3
    mid = low + 0.44
    high = mid + 0.42
    # Magic keeps a poly contact 0.235 from p+ diffusion
    p_bottom = high + 0.32
    gap = 0.075

    # Latch stack: NT, NB, NC below and PC, PB, PT above, so WL, QB and nWL each run as one
    # poly column. nb and pb get contacts too, which brings inverter B's source and drain
    # lengths within 0.035 um of inverter A's; both inverters face the same way.
    n_x, n_gates, n_end = d.strip("n", 0.25, n_bottom, width, [0.15, 0.25, 0.15], gap=gap)
    p_x, p_gates, p_end = d.strip("p", 0.22, p_bottom, width, [0.18, 0.25, 0.18], gap=gap)

    # inverter A, the same devices one column over, and the read stack sharing its VSS
    a_x, a_gates, _ = d.strip("n", 2.31, n_bottom, width, [0.25], gap=gap)
    pa_x, _, _ = d.strip("p", 2.31, p_bottom, width, [0.25], gap=gap)
    r_x, r_gates, _ = d.strip("n", a_x[1] - 0.125, n_bottom, width, [0.15, 0.15],
                              [True, False, True])
    # implant across the gaps between strips
    d.box("nsdm", n_end, n_bottom - IMPLANT_ENCLOSURE, 2.31, n_top + IMPLANT_ENCLOSURE)
    d.box("psdm", p_end, p_bottom - IMPLANT_ENCLOSURE, 2.31, p_bottom + width + IMPLANT_ENCLOSURE)

    # gate columns from row to row
    for n_gate, p_gate, n_length, p_length in ((n_gates[0], p_gates[0], 0.15, 0.18),
                                               (n_gates[1], p_gates[1], 0.25, 0.25),
                                               (n_gates[2], p_gates[2], 0.15, 0.18),
                                               (a_gates[0], a_gates[0], 0.25, 0.25)):
        d.box("poly", min(n_gate - n_length / 2, p_gate - p_length / 2), n_top + 0.1,
              max(n_gate + n_length / 2, p_gate + p_length / 2), p_bottom - 0.1)
    d.box("poly", r_gates[0] - 0.075, n_top, r_gates[0] + 0.075, mid)
    d.box("poly", r_gates[1] - 0.075, n_top, r_gates[1] + 0.075, low)

    # Gate contacts sit 0.34 from the nearest li column. The read device's contact moves
    # right, off the QB contact next to it.
    q_lower, q_upper = n_x[1], p_x[2]
    qb_lower, qb_upper = a_x[0], pa_x[1]
    wl_x = q_lower - 0.34
    qb_gate_x = q_lower + 0.34
    q_gate_x = qb_upper - 0.34
    rwl_x = r_gates[1] + 0.17
    for x, y in ((wl_x, mid), (qb_gate_x, mid), (n_gates[2], low), (q_gate_x, high),
                 (r_gates[0], mid), (rwl_x, low)):
        d.poly_contact(x, y)
    d.box("npc", wl_x - 0.185, low - 0.185, rwl_x + 0.185, high + 0.185)

    # Q and QB cross over each other's gates on two levels
    d.box("li", q_lower - 0.085, n_bottom + 0.1, q_lower + 0.085, high + 0.085)
    d.box("li", q_lower - 0.085, high - 0.085, q_gate_x + 0.085, high + 0.085)
    d.box("li", q_upper - 0.085, high - 0.085, q_upper + 0.085, p_bottom + 0.2)
    d.box("li", qb_lower - 0.085, n_bottom + 0.1, qb_lower + 0.085, mid + 0.085)
    d.box("li", qb_gate_x - 0.085, mid - 0.085, r_gates[0] + 0.085, mid + 0.085)
    d.box("li", qb_upper - 0.085, mid - 0.085, qb_upper + 0.085, p_bottom + 0.2)
    d.box("li", qb_upper - 0.085, mid - 0.085, r_gates[0] + 0.085, mid + 0.165)
    d.pin("li", "Q", q_gate_x - 0.5, high - 0.085, q_gate_x, high + 0.085)
    d.pin("li", "QB", qb_lower + 0.1, mid - 0.085, qb_upper - 0.1, mid + 0.085)

    # rails
    for x in (n_x[3], a_x[1]):
        d.box("li", x - 0.085, 0, x + 0.085, n_bottom + 0.2)
    for x in (p_x[0], pa_x[0]):
        d.box("li", x - 0.085, p_bottom + 0.2, x + 0.085, d.height)
        # joins the tap's li without a notch where it starts
        d.box("li", x - 0.085, d.height - 0.085, x + 0.3, d.height)

    # word lines
    for name, y in (("nWL", low), ("WL", mid), ("RWL", high)):
        d.pin("met1", name, 0, y - 0.115, PITCH, y + 0.115)
    d.mcon(wl_x, mid)
    d.mcon(n_gates[2], low)
    d.box("li", rwl_x - 0.085, low, rwl_x + 0.085, high + 0.085)
    d.mcon(rwl_x, high)

    # BL from both rows and nBL from the read drain, each by a met1 stub to its track
    n_middle, p_middle = n_bottom + width / 2, p_bottom + width / 2
    for x, y, track in ((n_x[0], n_middle, "BL"), (p_x[3], p_middle, "BL"),
                        (r_x[2], n_middle, "nBL")):
        track_x = TRACK[track][0]
        d.mcon(x, y)
        d.via1(track_x, y)
        d.box("met1", min(x - 0.145, track_x - 0.16), y - 0.13, max(x + 0.145, track_x + 0.16),
              y + 0.13)
    # REF gets a stub of the same length as nBL's, tied to nothing, so both lines carry about
    # the same wire per cell and the precharge kick stays common mode
    stub = abs(r_x[2] - TRACK["nBL"][0]) + 0.305
    ref_x = TRACK["REF"][0]
    d.via1(ref_x, p_middle + 0.16)
    d.box("met1", 4.0 - stub, p_middle + 0.03, 4.0, p_middle + 0.29)
    for name in ("BL", "nBL"):
        x = TRACK[name][0]
        d.pin("met2", name, x - 0.1, 1.4, x + 0.1, 2.0)
    return d


def draw_ref_dummy(layout):
    """Fifteen off read ports and the replica read stack on REF, with the DIS inverter."""
    d = Drawing(layout, "trovane_ref_dummy", 5.24)
    d.frame(TRACK, 3.9, through=("BL", "nBL"))
    width = 0.42
    rows = (0.5, 1.52, 2.44)
    quads = (0.2, 1.58, 2.96)
    top = rows[2] + width
    # contact levels above the third row, as in the bitcell
    low = top + 0.3
    mid = low + 0.44
    high = mid + 0.42
    p_bottom = high + 0.32

    # Twelve off ports in two rows of pairs. A pair's gates meet in one poly contact between
    # the rows, tied to the VSS contact that the pair shares, and each REF drain stands alone
    # like nBL's in the cell.
    d.box("nsdm", 0.075, rows[0] - IMPLANT_ENCLOSURE, 4.195, rows[2] + 0.84 + IMPLANT_ENCLOSURE)
    for x0 in quads:
        for y0 in rows[:2]:
            regions, gates, _ = d.strip("n", x0, y0, width, [0.15, 0.15])
        for x in gates:
            d.box("poly", x - 0.075, rows[0] + width, x + 0.075, rows[1])
        d.poly_contact(regions[1], (rows[0] + width + rows[1]) / 2)
        d.box("li", regions[1] - 0.085, 0, regions[1] + 0.085, rows[2] + 0.3)

    # third row: one more pair, then an off port sharing VSS with the replica stack
    pair_x, pair_gates, _ = d.strip("n", quads[0], rows[2], width, [0.15, 0.15])
    stack_x, stack_gates, _ = d.strip("n", quads[1], rows[2], width, [0.15, 0.15, 0.15],
                                      [True, True, False, True])
    for x in pair_gates:
        d.box("poly", x - 0.075, top, x + 0.075, low + 0.135)
    d.poly_contact(pair_x[1], low)
    d.box("li", pair_x[1] - 0.085, top - 0.2, pair_x[1] + 0.085, low)

    off_x = stack_x[1] - 0.34
    d.box("poly", stack_gates[0] - 0.075, top, stack_gates[0] + 0.075, low)
    d.poly_contact(off_x, low)
    d.box("li", stack_x[1] - 0.085, top - 0.2, stack_x[1] + 0.085, low + 0.085)
    d.box("li", off_x - 0.085, low - 0.085, stack_x[1] + 0.085, low + 0.085)

    # replica stack, contacted as the cell's read stack
    rwlr_x = stack_gates[2] + 0.17
    d.box("poly", stack_gates[1] - 0.075, top, stack_gates[1] + 0.075, mid)
    d.box("poly", stack_gates[2] - 0.075, top, stack_gates[2] + 0.075, low)
    d.poly_contact(stack_gates[1], mid)
    d.poly_contact(rwlr_x, low)
    d.box("npc", pair_x[1] - 0.185, low - 0.185, rwlr_x + 0.185, mid + 0.185)

    # DIS inverter over the third pair column
    n_x, n_gates, _ = d.strip("n", 3.39, rows[2], 0.84, [0.15])
    p_x, _, _ = d.strip("p", 3.375, p_bottom, width, [0.18])
    d.box("poly", n_gates[0] - 0.09, rows[2] + 0.94, n_gates[0] + 0.09, p_bottom - 0.1)
    pch_x = n_x[1] - 0.34
    d.poly_contact(pch_x, high)
    d.box("li", p_x[0] - 0.085, p_bottom + 0.2, p_x[0] + 0.085, d.height)
    d.box("li", n_x[1] - 0.085, rows[2] + 0.5, p_x[1] + 0.085, p_bottom + 0.2)
    d.box("li", stack_gates[1] - 0.085, mid - 0.085, p_x[1] + 0.085, mid + 0.085)

    # lines
    d.pin("met1", "RWLR", 0, low - 0.115, PITCH, low + 0.115)
    d.pin("met1", "PCH_B", 0, high - 0.115, PITCH, high + 0.115)
    d.mcon(rwlr_x, low)
    d.mcon(pch_x, high)

    # REF drains of the lower rows on one met1 strap each to the track
    ref_x = TRACK["REF"][0]
    drains = [x + offset for x in quads for offset in (0.125, 0.985)]
    for y0 in rows[:2]:
        y = y0 + width / 2
        for x in drains:
            d.mcon(x, y)
        d.box("met1", min(drains) - 0.145, y - 0.13, max(max(drains) + 0.145, ref_x + 0.16),
              y + 0.13)
        d.via1(ref_x, y)

    # The third row's drains drop on li to the drains below them. A met1 strap there ran
    # beside RWLR and gave REF 0.37 fF to it, against nBL's 0.06 fF to the selected RWL, which
    # lifted REF by about 15 mV as RWLR rose.
    join = rows[1] + width - 0.08
    for x in (pair_x[0], pair_x[2], stack_x[0]):
        d.box("li", x - 0.085, join, x + 0.085, rows[2] + 0.08)
    below = quads[2] + 0.125
    middle = (rows[1] + width + rows[2]) / 2
    d.box("li", stack_x[3] - 0.085, middle - 0.085, stack_x[3] + 0.085, rows[2] + 0.08)
    d.box("li", stack_x[3] - 0.085, middle - 0.085, below + 0.085, middle + 0.085)
    d.box("li", below - 0.085, join, below + 0.085, middle + 0.085)
    d.pin("met2", "REF", ref_x - 0.1, 3.0, ref_x + 0.1, 3.6)
    return d


def draw_sense_amp(layout):
    """StrongARM latch, output buffers, NAND hold latch and output inverter, mirrored about x = 2.3.

    The latch PMOS sit in a band of n-well right over the NMOS latch. The logic above has its
    NMOS rows in a hole of the n-well, which a strip at the left edge keeps in one piece.
    """
    # rows, bottom to top
    tail_y, pair_y, latch_y = 0.83, 2.09, 4.77
    pair_top = pair_y + 2.0
    latch_top = latch_y + 2.0
    top_y = latch_top + 1.13
    vdd_bus = top_y + 1.26
    buf_p = vdd_bus + 0.21
    pad_low = buf_p + 0.84 + 0.32
    pad_high = pad_low + 0.42
    buf_n = pad_high + 0.275
    buf_top = buf_n + 0.84
    hold_n = buf_top + 0.87
    gap_low = hold_n + 0.84 + 0.275
    gap_high = gap_low + 0.42
    hold_p = gap_high + 0.32
    hold_top = hold_p + 0.84
    height = round(hold_top + 0.96, 3)

    d = Drawing(layout, "trovane_sense_amp", height)
    axis = PITCH / 2

    def mirror(x):
        return PITCH - x

    # XN and XP climb beside the latch to the reset devices
    xn_x, xp_x = 0.6, mirror(0.6)

    # The pair's middle (XN) region is wider than XP's two ends together: the extra junction
    # area makes up for XP's longer route (across to the far end, and beside REF). The width
    # was trimmed on the extracted offset.
    filler = 0.31
    half_width = 0.265 + 0.5 + 0.28 + 0.5 + 0.21

    # SAE line and tail, two fingers a side under the pair's tail regions
    # The tail's gate strap runs out to both edges, where poly rises to the reset devices.
    d.pin("met1", "SAE", 0, 0.415, PITCH, 0.645)
    tail_x = axis - filler / 2 - 0.85
    for x0 in (tail_x, mirror(tail_x)):
        regions, _, _ = d.strip("n", x0 - 0.555, tail_y, 0.5, [0.15, 0.15])
        for x in (regions[0], regions[2]):
            d.box("li", x - 0.085, 0, x + 0.085, tail_y + 0.3)
    d.box("nsdm", 1.8, tail_y - IMPLANT_ENCLOSURE, mirror(1.8), tail_y + 0.5 + IMPLANT_ENCLOSURE)
    d.box("poly", 0, tail_y - 0.37, PITCH, tail_y - 0.1)
    d.poly_contact(axis, 0.53)
    d.mcon(axis, 0.53)

    # input pair, INN outside and INP inside (ABBA), TAIL shared
    # Drawn as two halves with a filler between, the middle contacted by one column on the axis.
    half, half_gates, x1 = d.strip("n", axis - filler / 2 - half_width, pair_y, 2.0, [0.5, 0.5],
                                   contacts=[True, True, False])
    other, other_gates, _ = d.strip("n", mirror(x1), pair_y, 2.0, [0.5, 0.5],
                                    contacts=[False, True, True])
    d.box("diff", x1, pair_y, mirror(x1), pair_y + 2.0)
    d.box("nsdm", x1, pair_y - IMPLANT_ENCLOSURE, mirror(x1), pair_y + 2.0 + IMPLANT_ENCLOSURE)
    for row in range(6):
        d.licon(axis, pair_y + 0.15 + row * 0.34)
    d.box("li", axis - 0.085, pair_y - 0.015, axis + 0.085, pair_y + 2.015)
    pair = [half[0], half[1], axis, other[1], other[2]]
    gates = half_gates + other_gates
    for gx in gates:
        d.box("poly", gx - 0.25, pair_y - 0.41, gx + 0.25, pair_y)
        d.poly_contact(gx, pair_y - 0.275)
    for x in (pair[1], pair[3]):
        d.box("li", x - 0.085, tail_y + 0.1, x + 0.085, pair_y + 0.5)
    d.box("li", gates[1] - 0.085, pair_y - 0.36, gates[2] + 0.085, pair_y - 0.19)
    d.box("li", axis - 0.085, 0.95, axis + 0.085, pair_y - 0.19)
    d.mcon(axis, 0.95)
    d.via1(axis, 0.95)
    # the pair's two TAIL regions joined on met1 under the input straps
    for x in (pair[1], pair[3]):
        d.mcon(x, 1.34)
    d.box("met1", pair[1], 1.225, pair[3], 1.455)
    for gx in (gates[0], gates[3]):
        d.mcon(gx, pair_y - 0.275)
    d.box("met1", gates[0], pair_y - 0.39, gates[3], pair_y - 0.16)
    d.via1(TRACK["REF"][0], pair_y - 0.275)
    d.pin("met2", "INP", axis - 0.1, 0.9, axis + 0.1, 1.6)
    d.pin("met2", "INN", TRACK["REF"][0] - 0.1, 0.9, TRACK["REF"][0] + 0.1, 1.6)

    # cross-coupled NMOS, two fingers each, sources outside and drain in the middle
    left, left_gates, _ = d.strip("n", 0.855, latch_y, 2.0, [0.25, 0.25])
    right, right_gates, _ = d.strip("n", mirror(0.855) - 1.31, latch_y, 2.0, [0.25, 0.25])
    d.box("nsdm", 2.0, latch_y - IMPLANT_ENCLOSURE, mirror(2.0), latch_top + IMPLANT_ENCLOSURE)

    # XN and XP between the pair and the latch
    # XN is the pair's middle region and XP its two ends, so XP crosses over on met1.
    band = 4.5
    d.box("li", left[2] - 0.085, pair_top - 0.015, pair[2] + 0.085, pair_top + 0.17)
    d.box("li", left[2] - 0.085, pair_top - 0.015, left[2] + 0.085, latch_y)
    d.box("li", xn_x - 0.085, band - 0.085, left[2] + 0.085, band + 0.085)
    d.box("li", right[0] - 0.085, band - 0.085, xp_x + 0.085, band + 0.085)
    d.box("li", pair[4] - 0.085, pair_top, pair[4] + 0.085, band + 0.085)
    for x in (left[0], left[2], right[0], right[2]):
        d.box("li", x - 0.085, band, x + 0.085, latch_y)
    for x in (pair[0], pair[4]):
        d.mcon(x, pair_top - 0.09)
    d.box("met1", pair[0], pair_top - 0.205, pair[4], pair_top + 0.025)
    # XN gets a met1 run over the latch's lower edge, like XP's over the pair's upper edge
    d.mcon(left[0], latch_y + 0.115)
    d.box("met1", pair[0] - 0.145, latch_y, xp_x - 0.21, latch_y + 0.45)
    d.box("met1", pair[0] - 0.145, band - 0.145, xn_x + 0.115, latch_y + 0.1)

    # cross-coupled PMOS in one strip over the latch, the reset pairs upright beside it
    upper, upper_gates, _ = d.strip("p", 1.595, top_y, 1.0, [0.3, 0.3])
    reset_y = top_y - 0.2
    reset_l, sae_l, _ = d.strip("p", 0.3, reset_y, 0.5, [0.18, 0.18], vertical=True)
    d.strip("p", mirror(0.8), reset_y, 0.5, [0.18, 0.18], vertical=True)
    reset_x = (0.55, mirror(0.55))
    for gy in sae_l:
        d.box("poly", 0, gy - 0.09, 0.3, gy + 0.09)
        d.box("poly", mirror(0.3), gy - 0.09, PITCH, gy + 0.09)
    for x in (0, PITCH - 0.15):
        d.box("poly", x, tail_y - 0.37, x + 0.15, sae_l[1] + 0.09)

    # XN and XP climb beside the latch to the reset devices' lower regions
    for x, device in ((xn_x, reset_x[0]), (xp_x, reset_x[1])):
        d.mcon(x, band, upright=True)
        d.mcon(device, reset_l[0])
        d.box("met1", x - 0.07, band - 0.115, x + 0.07, reset_l[0] + 0.115)

    # latch cross-coupling, laid out as two inverters
    # OUTP's gates (XLN, XUN) are one poly piece on the left, OUTN's on the right; the crossing
    # is two met1 tracks, OUTP low and OUTN high.
    outp_y, outn_y = latch_top + 0.365, latch_top + 0.785
    d.box("poly", left_gates[0] - 0.125, latch_top + 0.1, left_gates[1] + 0.125, latch_top + 0.465)
    d.box("poly", left_gates[1] - 0.125, latch_top + 0.1, upper_gates[0] + 0.15, top_y - 0.1)
    d.box("poly", right_gates[0] - 0.125, latch_top + 0.1,
          right_gates[1] + 0.125, latch_top + 0.465)
    d.box("poly", upper_gates[1] - 0.15, latch_top + 0.1, right_gates[0] + 0.125, top_y - 0.1)
    pad_l, pad_r = 2.05, mirror(2.05)
    d.poly_contact(pad_l, outp_y)
    d.poly_contact(pad_r, outn_y)
    d.box("npc", pad_l - 0.185, outp_y - 0.185, pad_r + 0.185, outn_y + 0.185)
    d.mcon(pad_l, outp_y)
    d.mcon(pad_r, outn_y, upright=True)
    drain_x = (1.0, mirror(1.0))
    # OUTP: XLP and XROP drains on li, XUP's drain and the left pad on met1
    d.box("li", right[1] - 0.085, latch_top, right[1] + 0.085, outp_y + 0.085)
    d.box("li", drain_x[1] - 0.085, outp_y - 0.085, drain_x[1] + 0.085, reset_l[2] + 0.085)
    d.box("li", drain_x[1] - 0.085, reset_l[2] - 0.085, reset_x[1], reset_l[2] + 0.085)
    d.box("li", right[1] - 0.085, outp_y - 0.085, drain_x[1] + 0.085, outp_y + 0.085)
    d.mcon(right[1], outp_y)
    d.box("met1", pad_l - 0.145, outp_y - 0.115, right[1] + 0.145, outp_y + 0.115)
    d.mcon(upper[2], top_y + 0.5, upright=True)
    d.box("met1", upper[2] - 0.07, outp_y - 0.115, upper[2] + 0.07, top_y + 0.5)
    # OUTN: XLN and XRON drains on li, XUN's drain and the right pad on met1
    d.box("li", left[1] - 0.085, latch_top, left[1] + 0.085, outn_y + 0.085)
    d.box("li", drain_x[0] - 0.085, outn_y - 0.085, drain_x[0] + 0.085, reset_l[2] + 0.085)
    d.box("li", reset_x[0], reset_l[2] - 0.085, drain_x[0] + 0.085, reset_l[2] + 0.085)
    d.box("li", drain_x[0] - 0.085, outn_y - 0.085, left[1] + 0.085, outn_y + 0.085)
    d.mcon(left[1], outn_y)
    d.box("met1", left[1] - 0.145, outn_y - 0.115, pad_r + 0.115, outn_y + 0.115)
    d.mcon(upper[0], top_y + 0.5, upright=True)
    d.box("met1", upper[0] - 0.07, outn_y - 0.115, upper[0] + 0.07, top_y + 0.5)

    # VDD over the latch PMOS row, from the VDD track
    d.box("li", upper[1] - 0.085, top_y + 0.3, upper[1] + 0.085, vdd_bus)
    for x, edge in ((reset_x[0], 0.13), (reset_x[1], mirror(0.13))):
        d.box("li", min(x, edge) - 0.085, reset_l[1] - 0.085,
              max(x, edge) + 0.085, reset_l[1] + 0.085)
        d.box("li", edge - 0.085, reset_l[1] - 0.085, edge + 0.085, vdd_bus)
    d.box("li", 0.045, vdd_bus - 0.085, PITCH - 0.045, vdd_bus + 0.085)
    d.mcon(TRACK["VDD"][0], vdd_bus)
    d.via1(TRACK["VDD"][0], vdd_bus)

    # buffers: two inverters a side in one strip, A on OUTN or OUTP, B on A's output
    buffers = {}
    for name, x0 in (("set", 1.22), ("reset", 2.72)):
        n_regions, n_gates, _ = d.strip("n", x0, buf_n, 0.84, [0.15, 0.15])
        p_regions, p_gates, _ = d.strip("p", x0 - 0.015, buf_p, 0.84, [0.18, 0.18])
        buffers[name] = (n_regions, n_gates, p_regions, p_gates)
        for gn, gp in zip(n_gates, p_gates):
            d.box("poly", min(gn - 0.075, gp - 0.09), buf_p + 0.94,
                  max(gn + 0.075, gp + 0.09), buf_n - 0.1)
        # VDD down to the bus
        d.box("li", p_regions[1] - 0.085, vdd_bus, p_regions[1] + 0.085, buf_p + 0.4)
        # input pad low, second gate's pad high, the outputs' joins jogged outward
        a_pad, b_pad = n_gates[0] - 0.01, n_gates[1] + 0.025
        d.poly_contact(a_pad, pad_low, upright=True)
        d.poly_contact(b_pad, pad_high, upright=True)
        d.box("npc", a_pad - 0.185, pad_low - 0.185, b_pad + 0.185, pad_high + 0.185)
        out_a = a_pad - 0.34
        out_b = b_pad + 0.34
        for x, region in ((out_a, 0), (out_b, 2)):
            d.box("li", x - 0.085, buf_p + 0.5, x + 0.085, buf_n + 0.34)
            for regions, y in ((p_regions, buf_p + 0.5), (n_regions, buf_n + 0.34)):
                d.box("li", min(x, regions[region]) - 0.085, y - 0.085,
                      max(x, regions[region]) + 0.085, y + 0.085)
        d.box("li", out_a - 0.085, pad_high - 0.085, b_pad, pad_high + 0.085)
        d.mcon(a_pad, pad_low, upright=True)
        buffers[name] += (a_pad, out_b)
    # one p implant from the latch PMOS up over the buffers' PMOS, one n implant over their
    # NMOS, so no narrow implant gaps
    d.box("psdm", 0.175, top_y + 0.5, mirror(0.175), buf_p + 0.84 + IMPLANT_ENCLOSURE)
    d.box("nsdm", 1.22 - IMPLANT_ENCLOSURE, buf_n - IMPLANT_ENCLOSURE, 3.83 + IMPLANT_ENCLOSURE,
          buf_n + 0.84 + IMPLANT_ENCLOSURE)
    # OUTN and OUTP up from the XU drains to the buffers' first gates
    for drain, pad in ((upper[0], buffers["set"][4]), (upper[2], buffers["reset"][4])):
        d.box("met1", min(drain, pad) - 0.07, pad_low - 0.145,
              max(drain, pad) + 0.07, pad_low + 0.145)
        d.box("met1", drain - 0.07, top_y + 0.5, drain + 0.07, pad_low + 0.145)

    # substrate tap between the buffers' NMOS and the hold latch's NMOS, on the VSS track
    tap_y = buf_top + 0.27
    # The tap stays 0.235 clear of the SETB and RSTB gate contacts beside it.
    d.box("tap", 2.7, tap_y, 3.59, tap_y + 0.29)
    d.box("psdm", 2.7 - IMPLANT_ENCLOSURE, tap_y - IMPLANT_ENCLOSURE, 3.59 + IMPLANT_ENCLOSURE,
          tap_y + 0.29 + IMPLANT_ENCLOSURE)
    vss_y = tap_y + 0.145
    for x in (2.905, 3.245):
        d.licon(x, vss_y)
    d.box("li", 2.74, vss_y - 0.085, 3.41, vss_y + 0.085)
    # VSS bus under the SETB gate contact, joined to the tap right of it
    vss_bus = buf_top + 0.17
    d.box("li", TRACK["VSS"][0] - 0.085, vss_bus - 0.085, 3.41, vss_bus + 0.085)
    d.box("li", 2.74, vss_bus, 3.41, vss_y)
    d.mcon(TRACK["VSS"][0], vss_bus)
    d.via1(TRACK["VSS"][0], vss_bus)
    for name in ("set", "reset"):
        x = buffers[name][0][1]
        d.box("li", x - 0.085, buf_top - 0.1, x + 0.085, vss_bus)

    # hold latch NMOS: the output inverter upright on the left, then both NAND stacks in one
    # strip with SN and RN drawn wide so the gates can be contacted between the drains
    xon, xon_gates, _ = d.strip("n", 1.2, hold_n, 0.42, [0.15, 0.15], vertical=True)
    stack_a, stack_a_gates, _ = d.strip("n", 2.0, hold_n, 0.84, [0.15], contacts=[True, False])
    stack_b, stack_b_gates, _ = d.strip("n", 2.625, hold_n, 0.84, [0.15, 0.15],
                                        contacts=[False, True, False])
    stack_c, stack_c_gates, _ = d.strip("n", 3.625, hold_n, 0.84, [0.15], contacts=[False, True])
    d.box("nsdm", 1.2, hold_n - IMPLANT_ENCLOSURE, 2.2, hold_n + 0.84 + IMPLANT_ENCLOSURE)
    n_cols = [stack_a_gates[0], stack_b_gates[0], stack_b_gates[1], stack_c_gates[0]]
    lq_n, vss_n, lqb_n = stack_a[0], stack_b[1], stack_c[1]

    # hold latch PMOS: output inverter (two fingers) and both NAND gates
    xop, xop_gates, _ = d.strip("p", 0.5, hold_p, 0.84, [0.18, 0.18])
    nand, p_cols, _ = d.strip("p", 2.08, hold_p, 0.84, [0.18] * 4)
    d.box("psdm", 1.5, hold_p - IMPLANT_ENCLOSURE, 2.2, hold_p + 0.84 + IMPLANT_ENCLOSURE)
    for gn, gp in zip(n_cols, p_cols):
        d.box("poly", min(gn - 0.075, gp - 0.09), hold_n + 0.94,
              max(gn + 0.075, gp + 0.09), hold_p - 0.1)

    # SETB and RSTB reach their NAND gates under the NMOS row, from the buffers' outputs
    for name, col in (("set", n_cols[0]), ("reset", n_cols[3])):
        line = buffers[name][5]
        d.box("poly", col - 0.075, hold_n - 0.3, col + 0.075, hold_n)
        d.poly_contact(col, hold_n - 0.275, upright=True)
        d.mcon(col, hold_n - 0.275, upright=True)
        d.mcon(line, pad_high, upright=True)
        d.box("met1", min(col, line) - 0.115, hold_n - 0.42, max(col, line) + 0.115, hold_n - 0.13)
        d.box("met1", line - 0.07, pad_high, line + 0.07, hold_n - 0.13)

    # LQ: NAND set drains to the reset NAND's LQ gate, all on li
    d.box("li", lq_n - 0.085, hold_n + 0.7, lq_n + 0.085, gap_high + 0.085)
    d.box("li", lq_n - 0.085, gap_high - 0.085, nand[1] + 0.085, gap_high + 0.085)
    d.box("li", nand[1] - 0.085, gap_high - 0.085, nand[1] + 0.085, hold_p + 0.1)
    d.box("li", nand[1] - 0.085, gap_low - 0.085, nand[1] + 0.085, gap_high)
    lq_pad = n_cols[2]
    d.box("li", nand[1] - 0.085, gap_low - 0.085, lq_pad, gap_low + 0.085)
    d.poly_contact(lq_pad, gap_low, upright=True)
    # LQB: reset NAND drains joined at the upper level
    d.box("li", lqb_n - 0.085, hold_n + 0.7, lqb_n + 0.085, gap_high + 0.085)
    d.box("li", nand[3] - 0.085, gap_high - 0.085, lqb_n + 0.085, gap_high + 0.085)
    d.box("li", nand[3] - 0.085, gap_high - 0.085, nand[3] + 0.085, hold_p + 0.1)
    # NMOS VSS down to the tap
    d.box("li", vss_n - 0.085, vss_y, vss_n + 0.085, hold_n + 0.2)

    # output inverter: Q regions joined on the left, VSS to the track, gates by a spine
    q_x = 0.99
    d.box("li", q_x - 0.085, xon[0] - 0.085, q_x + 0.085, hold_p + 0.1)
    d.box("li", xop[1] - 0.085, hold_top - 0.2, xop[1] + 0.085, hold_p + 0.1)
    d.box("li", q_x - 0.085, hold_p + 0.015, xop[1] + 0.085, hold_p + 0.185)
    for y in (xon[0], xon[2]):
        d.box("li", q_x - 0.085, y - 0.085, 1.41, y + 0.085)
    d.mcon(1.41, xon[1])
    d.box("met1", TRACK["VSS"][0], xon[1] - 0.115, 1.41, xon[1] + 0.115)
    d.via1(TRACK["VSS"][0], xon[1])
    d.mcon(q_x, gap_low)
    d.pin("met1", "Q", q_x - 0.145, gap_low - 0.2, q_x + 0.145, gap_low + 0.2)
    spine = 1.825
    d.box("poly", 1.7, xon_gates[0] - 0.09, spine + 0.075, xon_gates[1] + 0.09)
    strap_y = hold_top + 0.34
    d.box("poly", spine - 0.075, xon_gates[0] - 0.09, spine + 0.075, strap_y + 0.15)

    # LQB strap over the PMOS row: output inverter gates, the spine, XSP2's gate, and a pad to
    # the reset NAND's drain
    for gx in (xop_gates[0], xop_gates[1], p_cols[1]):
        d.box("poly", gx - 0.09, hold_top, gx + 0.09, strap_y + 0.15)
    d.box("poly", xop_gates[0] - 0.09, strap_y, nand[3] + 0.165, strap_y + 0.15)
    d.poly_contact(nand[3], strap_y + 0.135)
    d.box("li", nand[3] - 0.085, hold_top - 0.2, nand[3] + 0.085, strap_y + 0.135)
    # VDD straight up to the rail
    for x in (xop[0], xop[2], nand[0], nand[2], nand[4]):
        d.box("li", x - 0.085, hold_top - 0.2, x + 0.085, height)

    # n-well: a band over the latch up to the buffers' PMOS, and a strip at the left edge up to
    # the frame's well, so the well stays one piece around the NMOS rows of the logic
    well_top = buf_p + 0.84 + 0.18
    well_bottom = hold_n + 1.11 + 0.34
    d.box("nwell", 0, latch_top + 0.34, PITCH, well_top)
    d.box("nwell", 0, well_top - 0.1, 0.84, well_bottom + 0.1)

    d.frame(("VSS", "nBL", "REF", "VDD"), well_bottom)
    return d


# Column, bottom to top, and the names its leaf ports take at the top. A port left out is
# labelled by another block or is internal (the bitcell's Q and QB).
STACK = [
    ("trovane_sense_amp", {"SAE": "SAE", "Q": "Q", "VDD": "VDD", "VSS": "VSS"}),
    ("trovane_write_driver", {"D": "D", "BL": "BL"}),
    ("trovane_ref_dummy", {"REF": "REF", "RWLR": "RWLR", "PCH_B": "PCH_B"}),
    ("trovane_precharge", {"nBL": "nBL", "VREF": "VREF"}),
] + [("trovane_bitcell", {"WL": f"WL{row}", "nWL": f"nWL{row}", "RWL": f"RWL{row}"})
     for row in range(4)]


def draw_core(layout):
    """The drawn column: sense amplifier, write driver, REF dummy, precharge and four cells.

    Cells abut with every other one mirrored, so neighbours share their VDD or VSS rail.
    """
    leaves = {}
    for name, _ in STACK:
        if name not in leaves:
            leaves[name] = DRAWERS[name](layout)
    top = Drawing(layout, "trovane_core", 0)

    y = 0.0
    pch_b = []
    for index, (name, ports) in enumerate(STACK):
        leaf = leaves[name].cell
        height = leaves[name].height
        if index % 2 == 0:
            trans = db.DTrans(0, False, 0, y)
        else:
            trans = db.DTrans(db.DTrans.M0, 0, y + height)
        top.cell.insert(db.DCellInstArray(leaf.cell_index(), trans))
        for layer_name, (layer, datatype) in LABEL.items():
            for shape in leaf.shapes(layout.layer(layer, datatype)).each():
                if not shape.is_text():
                    continue
                text = shape.dtext.transformed(trans)
                if shape.text_string == "PCH_B":
                    pch_b.append(text.y)
                if shape.text_string in ports:
                    top.label_pin(layer_name, ports[shape.text_string], text.x, text.y)
        y += height
    top.height = y

    # PCH_B of the REF dummy and of the precharge, joined on met2 between the VSS and BL tracks
    x = 0.75
    top.box("met2", x - 0.1, min(pch_b) - 0.115, x + 0.1, max(pch_b) + 0.115)
    for y_pin in pch_b:
        top.via1(x, y_pin)
    return top


DRAWERS = {"trovane_write_driver": draw_write_driver, "trovane_precharge": draw_precharge,
           "trovane_bitcell": draw_bitcell, "trovane_ref_dummy": draw_ref_dummy,
           "trovane_sense_amp": draw_sense_amp}

if __name__ == "__main__":
    main()
