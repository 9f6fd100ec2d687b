#!/usr/bin/env python3
"""Layout of the eleven-stage self-bias inverter ring, its well-diode cell and a picture of it."""

import argparse
import math
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
STAGES = 11
GRID = 0.005

# GDS layers
DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)

# Rules used, in um, with a little margin where the kit allows it
CUT = 0.17            # licon and mcon
CUT_SPACE = 0.17
SOURCE_DRAIN = 0.29   # licon with 0.06 to the gate and to the diffusion edge
ENDCAP = 0.15
STRAP_GAP = 0.30      # diffusion to gate strap
PAD = 0.33            # poly or li pad around one licon
TAP_WIDTH = 0.41
IMPLANT_ENCLOSURE = 0.13
LVT_ENCLOSURE = 0.18
TRACK = 0.30          # met1
RAIL = 0.40           # met2
VIA_PAD = 0.32
NDIFF_TO_NWELL = 0.35
PTAP_TO_NWELL = 0.15
NWELL_ENCLOSURE = 0.20  # of p-diffusion and n-taps
DNWELL_INSIDE = 1.03  # n-well ring over the deep n-well
DNWELL_OUTSIDE = 0.40
DNWELL_SPACE = 6.30
NWELL_TO_DNWELL = 4.50


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def stage_sizes(path=ROOT / "circuits" / "sbi_stage.spice"):
    """W and L of the four devices of sbi_stage, by instance name."""
    sizes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(x\w+)\s.*?\bw=([\d.]+)\s+l=([\d.]+)", line, re.I)
        if match:
            sizes[match[1].lower()] = (float(match[2]), float(match[3]))
    missing = {"xn", "xp", "xfn", "xfp"} - set(sizes)
    if missing:
        raise SystemExit(f"sbi_ring.py: {path} lacks {', '.join(sorted(missing))}")
    return sizes


class Drawing:
    def __init__(self):
        self.shapes = {}
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes.setdefault(layer, []).append(gdstk.rectangle((x0, y0), (x1, y1)))
        return x0, y0, x1, y1

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.labels.append(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def merged(self, layer, closing=0.0):
        polygons = gdstk.boolean(self.shapes.get(layer, []), [], "or", layer=layer[0], datatype=layer[1])
        if closing:
            polygons = gdstk.offset(polygons, closing, join="miter", layer=layer[0], datatype=layer[1])
            polygons = gdstk.offset(polygons, -closing, join="miter", layer=layer[0], datatype=layer[1])
        return polygons

    # Contacts and vias

    def licon_column(self, x, y0, y1):
        """Licons at pitch along a diffusion or tap column, and li over them."""
        count = max(1, math.floor((y1 - y0 - 2 * 0.06 + CUT_SPACE) / (CUT + CUT_SPACE) + 1e-9))
        span = count * CUT + (count - 1) * CUT_SPACE
        first = snap((y0 + y1) / 2 - span / 2)
        for n in range(count):
            bottom = snap(first + n * (CUT + CUT_SPACE))
            self.box(LICON, x - CUT / 2, bottom, x + CUT / 2, bottom + CUT)
        self.box(LI, x - CUT / 2, min(first - 0.08, y0), x + CUT / 2, max(first + span + 0.08, y1))

    def poly_contact(self, x, y):
        self.square(POLY, x, y, PAD)
        self.square(LICON, x, y, CUT)
        self.square(NPC, x, y, CUT + 0.2)
        self.square(LI, x, y, PAD)

    def mcon(self, x, y):
        self.square(MCON, x, y, CUT)
        self.square(MET1, x, y, 0.29)

    def via(self, x, y):
        self.square(VIA, x, y, 0.15)
        self.square(MET1, x, y, VIA_PAD)
        self.square(MET2, x, y, VIA_PAD)

    def tap(self, kind, x, y0, y1):
        """A one-licon-wide tap column, with its implant."""
        self.box(TAP, x - TAP_WIDTH / 2, y0, x + TAP_WIDTH / 2, y1)
        self.box(PSDM if kind == "p" else NSDM, x - TAP_WIDTH / 2 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE,
                 x + TAP_WIDTH / 2 + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE)
        self.licon_column(x, y0 + 0.06, y1 - 0.06)


class Transistor:
    """A row of fingers with vertical gates. Column 0 is a source, and sources and drains alternate."""

    def __init__(self, drawing, kind, x0, y0, width, length, fingers):
        self.kind, self.length, self.fingers = kind, length, fingers
        self.finger_width = snap(width / fingers)
        self.x0, self.y0 = snap(x0), snap(y0)
        self.x1 = snap(x0 + fingers * length + (fingers + 1) * SOURCE_DRAIN)
        self.y1 = snap(y0 + self.finger_width)
        self.columns = [snap(x0 + SOURCE_DRAIN / 2 + n * (length + SOURCE_DRAIN)) for n in range(fingers + 1)]
        self.gates = [snap(x0 + SOURCE_DRAIN + n * (length + SOURCE_DRAIN)) for n in range(fingers)]
        self.drawing = drawing

        drawing.box(DIFF, self.x0, self.y0, self.x1, self.y1)
        drawing.box(NSDM if kind == "n" else PSDM, self.x0 - IMPLANT_ENCLOSURE, self.y0 - IMPLANT_ENCLOSURE,
                    self.x1 + IMPLANT_ENCLOSURE, self.y1 + IMPLANT_ENCLOSURE)
        drawing.box(LVTN, self.x0 - LVT_ENCLOSURE, self.y0 - LVT_ENCLOSURE, self.x1 + LVT_ENCLOSURE, self.y1 + LVT_ENCLOSURE)
        for x in self.columns:
            drawing.licon_column(x, self.y0, self.y1)

    @property
    def sources(self):
        return self.columns[0::2]

    @property
    def drains(self):
        return self.columns[1::2]

    def gate_strap(self, side, contact_x):
        """Join the gates by a poly strap above (side 1) or below (side -1) the diffusion, with one contact."""
        edge = self.y1 if side > 0 else self.y0
        centre = edge + side * (STRAP_GAP + PAD / 2)
        for x in self.gates:
            self.drawing.box(POLY, x, self.y0 - (ENDCAP if side > 0 else 0), x + self.length,
                             self.y1 + (ENDCAP if side < 0 else 0))
            self.drawing.box(POLY, x, edge, x + self.length, centre)
        left = min(self.gates[0], contact_x - PAD / 2)
        right = max(self.gates[-1] + self.length, contact_x + PAD / 2)
        self.drawing.box(POLY, left, centre - PAD / 2, right, centre + PAD / 2)
        self.drawing.poly_contact(contact_x, centre)
        return centre

    def single_gate(self, side, contact_x, contact_y):
        """One gate, carried to a contact at contact_y on the given side."""
        x = self.gates[0]
        self.drawing.box(POLY, x, self.y0 - (ENDCAP if side > 0 else 0), x + self.length, self.y1 + (ENDCAP if side < 0 else 0))
        edge = self.y1 if side > 0 else self.y0
        self.drawing.box(POLY, x, edge, x + self.length, contact_y)
        self.drawing.box(POLY, min(x, contact_x - PAD / 2), contact_y - PAD / 2, max(x + self.length, contact_x + PAD / 2), contact_y + PAD / 2)
        self.drawing.poly_contact(contact_x, contact_y)

    def extend_column(self, x, y):
        """Carry a column's li to height y."""
        self.drawing.box(LI, x - CUT / 2, min(y, self.y0), x + CUT / 2, max(y, self.y1))


def fingers_for(width, longest):
    return max(1, math.ceil(width / longest - 1e-9))


class Ring:
    def __init__(self, sizes):
        self.sizes = sizes
        self.drawing = Drawing()
        self.wells = []
        self.plan()

    def plan(self):
        """Columns and rows of one stage, in its own frame, from the device sizes."""
        (wn, ln), (wp, lp) = self.sizes["xn"], self.sizes["xp"]
        (wfn, lfn), (wfp, lfp) = self.sizes["xfn"], self.sizes["xfp"]
        self.main_n_fingers = fingers_for(wn, 3.5)
        fingers = fingers_for(wp, 5.0)
        self.main_p_fingers = fingers + (fingers + 1) % 2  # odd, so that the last column is a drain
        self.main_n_length = self.main_n_fingers * ln + (self.main_n_fingers + 1) * SOURCE_DRAIN
        main_p_length = self.main_p_fingers * lp + (self.main_p_fingers + 1) * SOURCE_DRAIN

        # Vertical tracks: in, out (over the main nfet's last column) and the well net fb
        self.x_out = 0.0
        self.x_fb = snap(self.x_out + 0.65)
        main_n_x0 = self.x_out + SOURCE_DRAIN / 2 - self.main_n_length
        self.feedback_p_source = snap(self.x_fb - lfp - SOURCE_DRAIN)
        self.main_p_x0 = snap(self.x_out + SOURCE_DRAIN / 2 - main_p_length)
        self.ring_tap_x = snap(self.feedback_p_source - SOURCE_DRAIN / 2 - 0.27 - TAP_WIDTH / 2)
        self.x_in = snap(min(main_n_x0 + SOURCE_DRAIN / 2, self.ring_tap_x - 0.6,
                             self.main_p_x0 + SOURCE_DRAIN / 2 - 0.7))
        self.main_n_x0 = snap(main_n_x0)

        # Rows: the main nfet's diffusion starts at 0
        self.main_n_width = snap(wn / self.main_n_fingers)
        self.y_middle = snap(self.main_n_width / 2)
        self.y_vss = -0.45
        hole_top = self.main_n_width + STRAP_GAP + PAD + 0.15
        self.hole = (snap(min(self.main_n_x0, self.x_in - PAD / 2) - NDIFF_TO_NWELL), -NDIFF_TO_NWELL,
                     snap(self.x_fb + TAP_WIDTH / 2 + PTAP_TO_NWELL), snap(hole_top))
        self.feedback_p_y0 = snap(hole_top + 0.25)
        left = min(self.hole[0], self.ring_tap_x - TAP_WIDTH / 2 - NWELL_ENCLOSURE) - DNWELL_INSIDE
        top = max(hole_top + DNWELL_INSIDE, self.feedback_p_y0 + wfp + 0.3)
        self.dnwell = (snap(left), snap(self.hole[1] - DNWELL_INSIDE), snap(self.hole[2] + DNWELL_INSIDE), snap(top))
        self.pitch = snap(math.ceil((self.dnwell[2] - self.dnwell[0] + DNWELL_SPACE) / 0.05) * 0.05)

        # Tracks over the gap between the deep n-well and the main pfet's n-well
        self.y_vddr = snap(self.dnwell[3] + 1.0)
        self.y_link = snap(self.y_vddr + 1.0)
        self.y_return = snap(self.y_link + 1.0)
        self.main_p_well_y0 = snap(self.dnwell[3] + NWELL_TO_DNWELL + 0.05)
        self.main_p_y0 = snap(self.main_p_well_y0 + NWELL_ENCLOSURE)

        # Feedback nfet on the substrate, right of the ring
        self.feedback_n_x0 = snap(self.dnwell[2] + DNWELL_OUTSIDE + 0.45)
        self.feedback_n_y1 = snap(self.y_middle - 0.45)

    def stage(self, index):
        d = self.drawing
        dx = index * self.pitch
        (wn, ln), (wp, lp) = self.sizes["xn"], self.sizes["xp"]
        (wfn, lfn), (wfp, lfp) = self.sizes["xfn"], self.sizes["xfp"]
        x_in, x_out, x_fb = dx + self.x_in, dx + self.x_out, dx + self.x_fb

        # Deep n-well with its n-well ring on VDDR, the p-well hole inside
        dn = (self.dnwell[0] + dx, self.dnwell[1], self.dnwell[2] + dx, self.dnwell[3])
        hole = (self.hole[0] + dx, self.hole[1], self.hole[2] + dx, self.hole[3])
        d.box(DNWELL, *dn)
        outer = (dn[0] - DNWELL_OUTSIDE, dn[1] - DNWELL_OUTSIDE, dn[2] + DNWELL_OUTSIDE, dn[3] + DNWELL_OUTSIDE)
        ring = gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]), gdstk.rectangle(hole[:2], hole[2:]), "not",
                             layer=NWELL[0], datatype=NWELL[1])
        d.shapes.setdefault(NWELL, []).extend(ring)

        # Main nfet in the p-well: sources down to VSS, drains to out, gates to in
        main_n = Transistor(d, "n", self.main_n_x0 + dx, 0, wn, ln, self.main_n_fingers)
        strap_y = main_n.gate_strap(1, x_in)
        for x in main_n.sources:
            main_n.extend_column(x, self.y_vss - 0.165)
            d.mcon(x, self.y_vss)
            d.via(x, self.y_vss)
        d.box(LI, main_n.sources[0] - CUT / 2, self.y_vss - 0.165, main_n.sources[-1] + CUT / 2, self.y_vss + 0.165)
        for x in main_n.drains:
            d.mcon(x, self.y_middle)
        d.box(MET1, main_n.drains[0] - 0.145, self.y_middle - TRACK / 2, x_out, self.y_middle + TRACK / 2)

        # P-well tap on fb
        d.tap("p", x_fb, 0.1, self.main_n_width - 0.1)

        # Feedback pfet and the ring's tap in the top band of the ring
        feedback_p = Transistor(d, "p", self.feedback_p_source - SOURCE_DRAIN / 2 + dx, self.feedback_p_y0, wfp, lfp, 1)
        gate_y = feedback_p.y1 + 0.45
        feedback_p.single_gate(1, x_out, gate_y)
        d.mcon(x_out, gate_y)

        # VDDR reaches the source through the ring's tap, which leaves the gate contact room over a short pfet
        ring_tap_x = self.ring_tap_x + dx
        tap_y = (feedback_p.y0 + feedback_p.y1) / 2
        d.tap("n", ring_tap_x, feedback_p.y0, feedback_p.y1)
        d.box(LI, ring_tap_x, feedback_p.y0, feedback_p.sources[0], feedback_p.y1)
        d.mcon(ring_tap_x, tap_y)
        d.box(MET1, ring_tap_x - 0.145, tap_y, ring_tap_x + 0.145, self.y_vddr)
        d.via(ring_tap_x, self.y_vddr)

        # fb: p-well tap, feedback pfet drain and up to the main pfet's n-well
        drain_top = gate_y + 0.5
        d.box(LI, x_fb - CUT / 2, 0.1, x_fb + CUT / 2, drain_top + 0.1)
        d.mcon(x_fb, drain_top)

        # Feedback nfet on the substrate, with the substrate tap on VSS
        feedback_n = Transistor(d, "n", self.feedback_n_x0 + dx, self.feedback_n_y1 - snap(wfn), wfn, lfn, 1)
        gate_x = feedback_n.gates[0] + lfn / 2
        feedback_n.single_gate(1, gate_x, self.y_middle)
        d.mcon(gate_x, self.y_middle)
        d.box(MET1, x_out, self.y_middle - TRACK / 2, gate_x, self.y_middle + TRACK / 2)
        # Its drain faces the p-well tap, so its two columns swap roles
        drain, source = feedback_n.columns
        fb_y = (feedback_n.y0 + feedback_n.y1) / 2
        d.box(LI, x_fb - CUT / 2, fb_y - CUT / 2, drain + CUT / 2, fb_y + CUT / 2)
        d.box(LI, x_fb - CUT / 2, fb_y - CUT / 2, x_fb + CUT / 2, 0.1)
        substrate_x = feedback_n.x1 + 0.27 + TAP_WIDTH / 2
        d.tap("p", substrate_x, feedback_n.y0, feedback_n.y1)
        d.box(LI, source - CUT / 2, feedback_n.y0, substrate_x, feedback_n.y1)
        feedback_n.extend_column(source, self.y_vss - 0.165)
        d.mcon(source, self.y_vss)
        d.via(source, self.y_vss)

        # Main pfet in its own n-well on fb, 4.5 um above the deep n-well
        main_p = Transistor(d, "p", self.main_p_x0 + dx, self.main_p_y0, wp, lp, self.main_p_fingers)
        strap_p = main_p.gate_strap(-1, x_in)
        for x in main_p.drains:
            d.mcon(x, main_p.y0 + 0.2)
        d.box(MET1, main_p.drains[0] - 0.145, main_p.y0 + 0.2, x_out + 0.145, main_p.y0 + 0.5)
        if len(main_p.sources) > 1:
            top = main_p.y1 + 0.45
            for x in main_p.sources:
                main_p.extend_column(x, top + 0.165)
            d.box(LI, main_p.sources[0] - CUT / 2, top - 0.165, main_p.sources[-1] + CUT / 2, top + 0.165)
        source = main_p.sources[0]
        d.mcon(source, main_p.y0 + 0.2)
        # One via on the rail serves both VDDR stubs, which can nearly line up
        d.box(MET1, source - 0.145, self.y_vddr, source + 0.145, main_p.y0 + 0.345)
        d.box(MET1, min(source, ring_tap_x) - 0.145, self.y_vddr - VIA_PAD / 2, max(source, ring_tap_x) + 0.145,
              self.y_vddr + VIA_PAD / 2)
        d.tap("n", x_fb, main_p.y0, main_p.y1)
        d.mcon(x_fb, main_p.y0 + 0.2)
        well = (main_p.x0 - NWELL_ENCLOSURE, self.main_p_well_y0, x_fb + TAP_WIDTH / 2 + NWELL_ENCLOSURE,
                main_p.y1 + NWELL_ENCLOSURE)
        d.box(NWELL, *well)

        # Vertical tracks
        d.box(MET1, x_in - TRACK / 2, strap_y, x_in + TRACK / 2, strap_p)
        d.mcon(x_in, strap_y)
        d.mcon(x_in, strap_p)
        d.box(MET1, x_out - TRACK / 2, self.y_middle - TRACK / 2, x_out + TRACK / 2, main_p.y0 + 0.5)
        d.box(MET1, x_fb - TRACK / 2, drain_top - 0.145, x_fb + TRACK / 2, main_p.y0 + 0.345)

        self.wells.append(self.well_areas(dn, hole, outer, well))
        return x_in, x_out, x_fb

    @staticmethod
    def well_areas(dnwell, hole, outer, pfet_well):
        def area(box):
            return (box[2] - box[0]) * (box[3] - box[1])

        def perimeter(box):
            return 2 * (box[2] - box[0] + box[3] - box[1])

        return {"pw2dn": (area(hole), perimeter(hole)),
                "ps2dn": (area(dnwell), perimeter(dnwell)),
                "ps2nw_fb": (area(pfet_well), perimeter(pfet_well)),
                "ps2nw_ring": (area(outer) - area(dnwell), perimeter(outer))}

    def draw(self):
        d = self.drawing
        tracks = [self.stage(n) for n in range(STAGES)]
        left = self.dnwell[0] - DNWELL_OUTSIDE
        right = (STAGES - 1) * self.pitch + self.feedback_n_x0 + 2.0

        # Rails
        d.box(MET2, left, self.y_vss - RAIL / 2, right, self.y_vss + RAIL / 2)
        d.box(MET2, left, self.y_vddr - RAIL / 2, right, self.y_vddr + RAIL / 2)
        d.label(MET2_LABEL, "vss", left + 0.3, self.y_vss)
        d.label(MET2_LABEL, "vddr", left + 0.3, self.y_vddr)

        # Stage to stage, then the return wire from the last stage past every stage to the first
        for (_, out, _), (into, _, _) in zip(tracks, tracks[1:]):
            d.box(MET2, out - VIA_PAD / 2, self.y_link - RAIL / 2, into + VIA_PAD / 2, self.y_link + RAIL / 2)
            d.via(out, self.y_link)
            d.via(into, self.y_link)
        first_in, last_out = tracks[0][0], tracks[-1][1]
        d.box(MET2, first_in - VIA_PAD / 2, self.y_return - RAIL / 2, last_out + VIA_PAD / 2, self.y_return + RAIL / 2)
        d.via(first_in, self.y_return)
        d.via(last_out, self.y_return)

        # Ports on met1
        y_label = (self.y_link + self.y_return) / 2
        d.label(MET1_LABEL, "osc", tracks[0][1], y_label)
        d.label(MET1_LABEL, "oscb", tracks[1][1], y_label)
        for n, (_, _, fb) in enumerate(tracks, 1):
            d.label(MET1_LABEL, f"fb{n}", fb, y_label)

    def cell(self):
        d = self.drawing
        cell = gdstk.Cell("sbi_ring")
        closing = {NSDM: 0.19, PSDM: 0.19, LVTN: 0.19, NPC: 0.14}
        for layer in d.shapes:
            cell.add(*d.merged(layer, closing.get(layer, 0.0)))
        cell.add(*d.labels)
        return cell

    def wells_netlist(self, script):
        # Magic extracts these wells again as plain area capacitance (120 aF/um2), about a third of
        # the p-well junction's, so the extracted ring carries that share of the well load twice.
        # We keep both, since the surplus only slows the ring.
        ports = " ".join(f"fb{n}" for n in range(1, STAGES + 1))
        lines = [f"* Generated by {script} from the drawn well areas and perimeters (um2, um). Do not edit",
                 f".subckt sbi_ring_wells {ports} vddr vss"]
        cards = {"pw2dn": ("xpw", "fb{n} vddr", "pw2dn"), "ps2dn": ("xdn", "vss vddr", "ps2dn"),
                 "ps2nw_fb": ("xnw", "vss fb{n}", "ps2nw"), "ps2nw_ring": ("xring", "vss vddr", "ps2nw")}
        for n, found in enumerate(self.wells, 1):
            for key, (name, nodes, model) in cards.items():
                area, perimeter = found[key]
                lines.append(f"{name}{n} {nodes.format(n=n)} sky130_fd_pr__model__parasitic__diode_{model}_card "
                             f"area={area:.4g} perim={perimeter:.4g}")
        lines.append(".ends sbi_ring_wells")
        return "\n".join(lines) + "\n"


def picture(cell, path, script="layout/sbi_ring.py", height=1.8, frame=(0.05, 0.25, 0.84, 0.72), layers=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    # The committed picture is compared byte for byte with a fresh drawing, so the script ignores any
    # matplotlibrc, fixes the figure's size and DPI, and leaves the software version out of the file
    matplotlib.rcdefaults()
    colours = {DNWELL: ("deep n-well", "#c8c8c8"), NWELL: ("n-well", "#f2d98c"), DIFF: ("diffusion", "#5cb85c"),
               TAP: ("tap", "#2f7a2f"), POLY: ("poly", "#d9534f"), LI: ("li", "#7b5ea7"), MET1: ("met1", "#3a7bd5"),
               MET2: ("met2", "#e08a1e")}
    colours.update(layers or {})
    dpi = 110
    figure = plt.figure(figsize=(12, height), dpi=dpi)
    axes = figure.add_axes(frame)
    for order, (layer, (name, colour)) in enumerate(colours.items()):
        polygons = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.55, zorder=order, label=name))
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    figure.savefig(path, dpi=dpi, metadata={"Software": None, "Description": f"Generated by {script}"})
    plt.close(figure)


def layout_arguments(description, wells=True):
    """Command line of every layout script: the GDS, the well-diode netlist (for a block with wells of
    its own nets) and the picture to write."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--gds", type=Path, help="GDS to write")
    if wells:
        parser.add_argument("--wells", type=Path, help="well-diode netlist to write")
    parser.add_argument("--png", type=Path, help="picture to write")
    return parser.parse_args()


def write_outputs(cell, args, script, wells_netlist=None, **drawing):
    """Writes what the command line asks for, and returns the cell's width and height in um."""
    if args.gds:
        args.gds.parent.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(args.gds)
    if getattr(args, "wells", None):
        args.wells.parent.mkdir(parents=True, exist_ok=True)
        args.wells.write_text(wells_netlist(script))
    if args.png:
        picture(cell, args.png, script, **drawing)
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


def main():
    args = layout_arguments(__doc__)
    ring = Ring(stage_sizes())
    ring.draw()
    width, height = write_outputs(ring.cell(), args, "layout/sbi_ring.py", ring.wells_netlist)
    print(f"sbi_ring: {width:.2f} x {height:.2f} um, stage pitch {ring.pitch:.2f} um")


if __name__ == "__main__":
    main()
