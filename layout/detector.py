#!/usr/bin/env python3
"""Layout of the rail detector, its well-diode cell and a picture of it."""

import re
from pathlib import Path

import gdstk

from sbi_ring import (CUT, DIFF, DNWELL, DNWELL_INSIDE, DNWELL_OUTSIDE, Drawing, ENDCAP, IMPLANT_ENCLOSURE, LI,
                      LICON, LVTN, LVT_ENCLOSURE, MET1, MET1_LABEL, MET2, MET2_LABEL, NDIFF_TO_NWELL, NPC, NSDM,
                      NWELL, PAD, POLY, PSDM, PTAP_TO_NWELL, RAIL, SOURCE_DRAIN, TAP, TAP_WIDTH, TRACK, Transistor,
                      layout_arguments, snap, write_outputs)

ROOT = Path(__file__).resolve().parent.parent
UNITS = 8

VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

# MIM rules, in um
PLATE_ENCLOSURE = 0.14   # met3 around capm
PLATE_SPACE = 1.21       # between bottom plates
STRIP = 0.75             # met3 left of each capm, where the neighbour's top plate lands
CONTACT_INSET = 0.3      # via3 on capm, from its edge

# Area capacitance in aF/um2: what Magic gives every well, the kit's p-well junction at tt, and the
# kit's deep n-well and n-well junctions (the ps2dn and ps2nw cards' cj)
MAGIC_WELL_CAP = 120.0
PWELL_JUNCTION_CAP = 382.4
JUNCTION_CAP = {"ps2dn": 78.544, "ps2nw": 91.55}


def detector_sizes(path=ROOT / "circuits" / "detector.spice"):
    """W and L of every device of the detector, by instance name."""
    sizes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(x\w+)\s.*?\bw=([\d.]+)\s+l=([\d.]+)", line, re.I)
        if match:
            sizes[match[1].lower()] = (float(match[2]), float(match[3]))
    needed = ({f"xdiv{n}" for n in range(1, UNITS + 1)} | {f"xleg{n}" for n in range(1, UNITS + 1)}
              | {f"xtrim{n}" for n in range(1, 6)} | {f"xref{n}" for n in range(1, 11)}
              | {f"xload{n}" for n in range(1, 9)} | {f"xpull{n}" for n in range(1, 5)}
              | {f"xcut{n}" for n in range(2, 5)}
              | {"xmirror", "xsink1", "xsink2", "xhold", "xsecond", "xbarp", "xbarn", "xoutp", "xoutn", "xxcap"})
    missing = needed - set(sizes)
    if missing:
        raise SystemExit(f"detector.py: {path} lacks {', '.join(sorted(missing))}")
    return sizes


def card_area(drawn, junction):
    """Area of a ps2dn or ps2nw well card: the drawn area less the share that Magic already extracts as
    capacitance, and 1 um2 at least, because the card divides its 900 ohm series resistance by it."""
    return max(1.0, drawn * (1 - MAGIC_WELL_CAP / JUNCTION_CAP[junction]))


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def perimeter(box):
    return 2 * (box[2] - box[0] + box[3] - box[1])


class Layout(Drawing):
    def licon_row(self, x0, x1, y):
        """Licons at pitch along a row, and li over them."""
        count = max(1, int((x1 - x0 - 2 * 0.06 + 0.17) / (CUT + 0.17) + 1e-9))
        span = count * CUT + (count - 1) * 0.17
        first = snap((x0 + x1) / 2 - span / 2)
        for n in range(count):
            left = snap(first + n * (CUT + 0.17))
            self.box(LICON, left, y - CUT / 2, left + CUT, y + CUT / 2)
        self.box(LI, min(first - 0.08, x0), y - CUT / 2, max(first + span + 0.08, x1), y + CUT / 2)

    def tap_row(self, kind, x0, x1, y):
        self.box(TAP, x0, y - TAP_WIDTH / 2, x1, y + TAP_WIDTH / 2)
        self.box(PSDM if kind == "p" else NSDM, x0 - IMPLANT_ENCLOSURE, y - TAP_WIDTH / 2 - IMPLANT_ENCLOSURE,
                 x1 + IMPLANT_ENCLOSURE, y + TAP_WIDTH / 2 + IMPLANT_ENCLOSURE)
        self.licon_row(x0 + 0.06, x1 - 0.06, y)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.square(MET2, x, y, 0.37)
        self.square(MET3, x, y, 0.37)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.2)
        self.square(MET3, x, y, 0.4)
        self.square(MET4, x, y, 0.4)

    def stack(self, x, y):
        """met1 up to met3."""
        self.via(x, y)
        self.via2(x, y)

    def drop(self, x, y_from, y_to, track=True):
        """A met1 wire from a contact at y_from to a met2 track at y_to."""
        self.mcon(x, y_from)
        self.box(MET1, x - TRACK / 2, min(y_from, y_to) - 0.145, x + TRACK / 2, max(y_from, y_to) + 0.145)
        if track:
            self.via(x, y_to)

    def mim(self, x0, y0, width, length):
        """A MIM unit with its met3 bottom plate; x0, y0 is the capm's lower left corner."""
        self.box(CAPM, x0, y0, x0 + width, y0 + length)
        self.box(MET3, x0 - PLATE_ENCLOSURE, y0 - PLATE_ENCLOSURE, x0 + width + PLATE_ENCLOSURE,
                 y0 + length + PLATE_ENCLOSURE)

        def places(start, size):
            span = size - 2 * CONTACT_INSET - 0.2
            count = min(6, int(span / 0.5) + 1)
            if count == 1:
                return [start + size / 2]
            return [start + CONTACT_INSET + 0.1 + n * span / (count - 1) for n in range(count)]

        for x in places(x0, width):
            for y in places(y0, length):
                self.square(VIA3, x, y, 0.2)


class Upright:
    """One finger with its gate across: source row at the bottom, drain row at the top."""

    def __init__(self, drawing, kind, x0, y0, width, length):
        self.drawing = drawing
        self.x0, self.y0 = snap(x0), snap(y0)
        self.x1, self.y1 = snap(x0 + width), snap(y0 + 2 * SOURCE_DRAIN + length)
        self.gate = (snap(y0 + SOURCE_DRAIN), snap(y0 + SOURCE_DRAIN + length))
        self.source_y, self.drain_y = snap(y0 + SOURCE_DRAIN / 2), snap(self.y1 - SOURCE_DRAIN / 2)
        drawing.box(DIFF, self.x0, self.y0, self.x1, self.y1)
        drawing.box(NSDM if kind == "n" else PSDM, self.x0 - IMPLANT_ENCLOSURE, self.y0 - IMPLANT_ENCLOSURE,
                    self.x1 + IMPLANT_ENCLOSURE, self.y1 + IMPLANT_ENCLOSURE)
        drawing.box(LVTN, self.x0 - LVT_ENCLOSURE, self.y0 - LVT_ENCLOSURE, self.x1 + LVT_ENCLOSURE, self.y1 + LVT_ENCLOSURE)
        drawing.box(POLY, self.x0 - ENDCAP, self.gate[0], self.x1 + ENDCAP, self.gate[1])
        drawing.licon_row(self.x0, self.x1, self.source_y)
        drawing.licon_row(self.x0, self.x1, self.drain_y)

    def contact(self, side, y):
        """A gate contact left (side -1) or right (side 1) of the diffusion, at height y."""
        x = snap(self.x0 - 0.3 - PAD / 2 if side < 0 else self.x1 + 0.3 + PAD / 2)
        self.drawing.box(POLY, min(x, self.x0), y - PAD / 2, max(x, self.x1), y + PAD / 2)
        self.drawing.poly_contact(x, y)
        return x


class Detector:
    def __init__(self, sizes):
        self.sizes = sizes
        self.d = Layout()
        self.tracks = {}
        self.holes = []

        leg, _ = sizes["xleg1"]
        self.leg = leg
        self.pitch = snap(round((STRIP + leg + PLATE_ENCLOSURE + PLATE_SPACE) / 0.05 + 0.499) * 0.05)

        # Rows, from the divider's diffusion at 0 down to the comparator and up to the capacitors.
        # Sense has a short track to itself, 1.2 um from the next, since what it has to VSS and x holds
        # it under RAIL before the trip. Bias runs over the mirror row's n-well at the height of the
        # references' drains, so that what it has to the wells follows RAIL.
        self.y_plate = 4.0
        self.y_pfet = -9.8
        self.y_rail = -10.8
        self.y_vss = -3.2
        self.y_nfet = -8.2
        self.track_y = {"bias": -6.2, "sense": -12.6, "x": -14.2, "readyb": -15.0, "ready": -15.8}
        self.nfet_x = 21.0
        self.mirror_x = 60.0

    def frame(self, n):
        return n * self.pitch

    def track(self, name, x):
        """Note that a net's met2 track reaches x."""
        low, high = self.tracks.get(name, (x, x))
        self.tracks[name] = (min(low, x), max(high, x))

    # Capacitors

    def legs(self):
        """Dummy, eight legs and dummy in one row. Each top plate lands on the next unit's strip."""
        d, leg = self.d, self.leg
        y0 = self.y_plate + PLATE_ENCLOSURE
        bridge = (y0 + leg / 2 - 1.0, y0 + leg / 2 + 1.0)
        for n in range(UNITS + 2):
            x0 = self.frame(n) + STRIP
            d.mim(x0, y0, leg, leg)
            d.box(MET3, self.frame(n), self.y_plate, x0, y0 + leg + PLATE_ENCLOSURE)
            # Both dummies have their plates joined: the left one on VSS, the right one on RAIL
            top_left = self.frame(n) if n in (0, UNITS + 1) else x0 + 0.2
            d.box(MET4, top_left, y0, x0 + leg, y0 + leg)
            if n == 0:
                for y in (bridge[0] + 0.5, bridge[0] + 1.0, bridge[0] + 1.5):
                    d.via3(self.frame(n) + 0.3, y)
            if n <= UNITS:
                d.box(MET4, x0 + leg, bridge[0], self.frame(n + 1) + 0.55, bridge[1])
                for y in (bridge[0] + 0.5, bridge[0] + 1.0, bridge[0] + 1.5):
                    d.via3(self.frame(n + 1) + 0.3, y)
        self.leg_top = y0 + leg + PLATE_ENCLOSURE

    def trims(self):
        """Trim k above leg k, bottom plates on a VSS bus that joins the left dummy's plate."""
        d = self.d
        sizes = [self.sizes[f"xtrim{k}"] for k in range(1, 6)]
        y0 = self.leg_top + PLATE_SPACE + PLATE_ENCLOSURE
        bus = snap(y0 + max(length for _, length in sizes) + PLATE_ENCLOSURE + 0.3)
        for k, (width, length) in enumerate(sizes, 1):
            centre = self.frame(k) + STRIP + self.leg / 2
            x0 = snap(centre - width / 2)
            d.mim(x0, y0, width, length)
            d.box(MET3, x0 - PLATE_ENCLOSURE, y0, x0 + width + PLATE_ENCLOSURE, bus)
            d.box(MET4, centre - 0.5, self.leg_top - 1.0, centre + 0.5, y0 + 0.5)
            d.box(MET4, x0, y0, x0 + width, y0 + length)
        d.box(MET3, 0, bus, x0 + width + PLATE_ENCLOSURE, bus + 0.6)
        d.box(MET3, 0, self.leg_top - 0.5, 0.6, bus + 0.6)

    def tongue(self, n, y_bottom):
        """met3 from unit n's strip down to y_bottom."""
        x = self.frame(n)
        self.d.box(MET3, x, y_bottom - 0.3, x + 0.6, self.y_plate + 0.1)
        return x + 0.3

    # Divider

    def divider(self):
        d = self.d
        w, l = self.sizes["xdiv1"]
        tap_x, x0 = 1.4, snap(1.4 + TAP_WIDTH / 2 + 0.27)
        contact_y = snap(w + 0.3 + PAD / 2)
        for n in range(1, UNITS + 1):
            dx = self.frame(n)
            unit = Transistor(d, "n", dx + x0, 0, w, l, 1)
            source, drain = unit.columns
            unit.single_gate(1, drain, contact_y)
            unit.extend_column(drain, contact_y)
            d.tap("p", dx + tap_x, 0, w)
            d.box(LI, dx + tap_x, w / 2 - CUT / 2, source, w / 2 + CUT / 2)
            hole = (dx + tap_x - TAP_WIDTH / 2 - PTAP_TO_NWELL, -NDIFF_TO_NWELL, unit.x1 + NDIFF_TO_NWELL,
                    contact_y + PAD / 2 + 0.2)
            self.holes.append(tuple(snap(v) for v in hole))
            d.mcon(dx + tap_x, w / 2)
            d.mcon(drain, w / 2)
            self.drain_x = drain - dx

        # One bar a tap: a unit's drain, the tongue of the next leg's plate and the next unit's p-well tap
        y = w / 2
        for n in range(UNITS + 1):
            left = self.frame(n) + self.drain_x if n else self.frame(1) + 0.3
            right = self.frame(n + 1) + tap_x if n < UNITS else self.frame(n + 1) + 0.3
            d.box(MET1, left - 0.145, y - TRACK / 2, right + 0.145, y + TRACK / 2)
            d.stack(self.frame(n + 1) + 0.3, y)
            if 1 <= n < UNITS:
                d.label(MET1_LABEL, f"tap{n}", (left + right) / 2, y)
        for n in range(1, UNITS + 1):
            self.tongue(n, y)

    # Comparator

    def mirror(self):
        """The mirror row of upright pfets, sources on RAIL at the bottom, and the inverters' pfets."""
        d = self.d
        y0 = self.y_pfet
        x = self.mirror_x
        w, l = self.sizes["xmirror"]
        middle = y0 + SOURCE_DRAIN + l / 2
        self.strap = []
        for name in ("xpull2", "xpull1", "xmirror", "xpull3", "xpull4"):
            pull = Upright(d, "p", x + 0.85, y0, *self.sizes[name])
            self.strap.append(pull)
            gate_x = pull.contact(-1, middle + 1.0)
            d.drop(gate_x, middle + 1.0, self.track_y["bias"])
            self.track("bias", gate_x)
            if name == "xmirror":
                d.drop(pull.x1 - 0.35, pull.drain_y, self.track_y["bias"])
                self.track("bias", pull.x1 - 0.35)
                x = pull.x1 + 0.85
                continue
            if name == "xpull1":
                # upside down, so that sense leaves from the bottom row and RAIL comes down over the gate
                self.strap.remove(pull)
                d.drop(pull.x0 + 0.35, pull.drain_y, self.y_rail)
                d.drop(pull.x1 - 0.35, pull.source_y, self.track_y["sense"])
                self.track("rail", pull.x0 + 0.35)
                self.track("sense", pull.x1 - 0.35)
                x = pull.x1 + 0.85
                continue
            # The switch sits between RAIL and the copy's source, off sense: its bottom row is on
            # RAIL, the two top rows are joined, and the copy's bottom row is sense
            cut = Upright(d, "p", pull.x1 + 0.6, y0, *self.sizes[f"xcut{name[-1]}"])
            self.strap.remove(pull)
            self.strap.append(cut)
            d.box(LI, pull.x1 - 0.3, pull.drain_y - CUT / 2, cut.x0 + 0.1, pull.drain_y + CUT / 2)
            gate_x = cut.contact(1, y0 + SOURCE_DRAIN + 0.5)
            d.drop(gate_x, y0 + SOURCE_DRAIN + 0.5, self.track_y["x"])
            self.track("x", gate_x)
            sense_x = (pull.x0 + pull.x1) / 2
            d.drop(sense_x, pull.source_y, self.track_y["sense"])
            self.track("sense", sense_x)
            x = gate_x + PAD / 2 + 0.5

        # second stage, then READYB's and READY's pull-ups
        for name, gate, out in (("xsecond", "sense", "x"), ("xbarp", "x", "readyb"), ("xoutp", "readyb", "ready")):
            device = Upright(d, "p", x + 0.85, y0, *self.sizes[name])
            self.strap.append(device)
            gate_y = (device.gate[0] + device.gate[1]) / 2
            gate_x = device.contact(-1, gate_y)
            d.drop(gate_x, gate_y, self.track_y[gate])
            d.drop((device.x0 + device.x1) / 2, device.drain_y, self.track_y[out])
            self.track(gate, gate_x)
            self.track(out, (device.x0 + device.x1) / 2)
            x = device.x1 + 0.35
        self.mirror_end = x

        # n-tap strip under the row, joined to every source
        strip_y = snap(y0 - 0.27 - TAP_WIDTH / 2)
        left, right = self.mirror_x + 0.2, self.mirror_end + 0.2
        d.tap_row("n", left, right, strip_y)
        self.dnwell_bottom = strip_y - TAP_WIDTH / 2 - 0.5
        # A narrow device's drain comes down over its source, so only the wide ones reach the rail track
        for device in self.strap:
            column = device.x0 + 0.2
            d.box(LI, column - CUT / 2, strip_y, column + CUT / 2, device.source_y)
            if device.x1 - device.x0 > 1:
                d.drop(column, strip_y, self.y_rail)
                self.track("rail", column)

    def nfets(self):
        d = self.d
        y0, y_vss = self.y_nfet, self.y_vss
        x = self.nfet_x

        def substrate_tap():
            d.tap("p", x, y0, y_vss + 0.2)
            d.mcon(x, y_vss)
            d.via(x, y_vss)
            self.track("vss", x)
            return x + 0.75

        def grounded(width, length, fingers, drain_net):
            """Parallel fingers with gates and sources on VSS, the drains on one track."""
            device = Transistor(d, "n", x, y0, width * fingers, length, fingers)
            device.gate_strap(1, device.sources[0])
            self.sources_to_vss(device, device.sources)
            middle = (device.y0 + device.y1) / 2
            for column in device.drains:
                d.mcon(column, middle)
            d.box(MET1, device.drains[0] - 0.145, middle - 0.145, device.drains[-1] + 0.145, middle + 0.145)
            d.drop(device.drains[0], middle, self.track_y[drain_net])
            self.track(drain_net, device.drains[0])
            return device.x1 + 0.6

        def gated(device, gate, out):
            """A device with its gate contact right of it below, the drain on a track."""
            contact_x = snap(device.x1 + 0.35)
            contact_y = snap(device.y0 - 0.3 - PAD / 2)
            if len(device.gates) == 1:
                device.single_gate(-1, contact_x, contact_y)
            else:
                device.gate_strap(-1, contact_x)
            if gate == "tap3":
                # straight across to the tongue of tap 3, which comes down beside the sink
                d.mcon(contact_x, contact_y)
                d.via(contact_x, contact_y)
                tongue = self.tongue(4, contact_y)
                d.via2(tongue, contact_y)
                d.box(MET2, contact_x - 0.16, contact_y - 0.2, tongue, contact_y + 0.2)
            else:
                d.drop(contact_x, contact_y, self.track_y[gate])
                self.track(gate, contact_x)
            self.sources_to_vss(device, device.columns[:1])
            drain = device.columns[-1]
            d.drop(drain, (device.y0 + device.y1) / 2, self.track_y[out])
            self.track(out, drain)
            return contact_x + PAD / 2 + 0.9

        x = substrate_tap()
        for name, gate, out in (("xoutn", "readyb", "ready"), ("xbarn", "x", "readyb")):
            x = gated(Transistor(d, "n", x, y0, *self.sizes[name], 1), gate, out)
        x = grounded(*self.sizes["xload1"], 8, "x")
        x = substrate_tap()
        x = grounded(*self.sizes["xref10"], 1, "bias")
        x = grounded(*self.sizes["xref1"], 9, "bias")
        x = substrate_tap()

        # Sink: two 2/2 in series, VSS, sink, sense
        w, l = self.sizes["xsink1"]
        self.nfet_end = gated(Transistor(d, "n", x, y0, 2 * w, l, 2), "tap3", "sense")

    def sources_to_vss(self, device, sources):
        d, y = self.d, self.y_vss
        for column in sources:
            device.extend_column(column, y + 0.165)
            d.mcon(column, y)
            d.via(column, y)
            self.track("vss", column)
        d.box(LI, sources[0] - CUT / 2, y - 0.165, sources[-1] + CUT / 2, y + 0.165)

    # Hold and x capacitors, right of the mirror row

    def small_mims(self):
        d = self.d
        width, length = self.sizes["xhold"]
        x0, y0 = snap(self.mirror_end + 2.5), snap(self.y_pfet)
        d.mim(x0, y0, width, length)
        d.box(MET4, x0 + 0.2, y0, x0 + width, y0 + length)
        left = x0 - PLATE_ENCLOSURE
        d.box(MET3, left - 0.8, self.track_y["bias"] - 0.3, left, self.track_y["bias"] + 0.3)
        d.via2(left - 0.4, self.track_y["bias"])
        self.track("bias", left - 0.4)
        # top plate on RAIL through the right dummy's tongue
        rail_x = self.tongue(UNITS + 1, self.y_rail)
        d.box(MET4, x0 + width, y0 + length / 2 - 1.0, rail_x + 0.3, y0 + length / 2)
        d.via3(rail_x, y0 + length / 2 - 0.5)
        d.via2(rail_x, self.y_rail)
        self.track("rail", rail_x)
        self.hold_right = x0 + width + PLATE_ENCLOSURE

        width, length = self.sizes["xxcap"]
        x0 = snap(x0 + self.sizes["xhold"][0] + PLATE_ENCLOSURE + PLATE_SPACE + 1.0)
        y0 = snap(self.y_vss - 0.6 - length)
        d.mim(x0, y0, width, length)
        left = x0 - PLATE_ENCLOSURE
        d.box(MET3, left, y0 + length, left + 0.6, self.y_vss + 0.3)
        d.via2(left + 0.3, self.y_vss)
        self.track("vss", left + 0.3)
        island = x0 + width + PLATE_ENCLOSURE + PLATE_SPACE
        d.box(MET4, x0 + 0.2, y0, island + 0.6, y0 + length)
        d.box(MET3, island, self.track_y["x"] - 0.3, island + 0.6, y0 + length / 2 + 0.3)
        d.via3(island + 0.3, y0 + length / 2)
        d.via2(island + 0.3, self.track_y["x"])
        self.track("x", island + 0.3)

    # Wells

    def wells(self):
        d = self.d
        holes = [gdstk.rectangle(h[:2], h[2:]) for h in self.holes]
        top = max(h[3] for h in self.holes) + DNWELL_INSIDE
        bottom = min(h[1] for h in self.holes) - DNWELL_INSIDE
        left = self.holes[0][0] - DNWELL_INSIDE
        right = self.holes[-1][2] + DNWELL_INSIDE
        parts = [gdstk.rectangle((left, bottom), (right, top)),
                 gdstk.rectangle((self.mirror_x, self.dnwell_bottom), (self.hold_right + 1.0, bottom))]
        dnwell = gdstk.boolean(parts, [], "or", layer=DNWELL[0], datatype=DNWELL[1])
        outer = gdstk.offset(dnwell, DNWELL_OUTSIDE, join="miter")
        ring = gdstk.boolean(outer, holes, "not", layer=NWELL[0], datatype=NWELL[1])
        d.shapes.setdefault(DNWELL, []).extend(dnwell)
        d.shapes.setdefault(NWELL, []).extend(ring)

        def edge_length(polygons):
            total = 0.0
            for polygon in polygons:
                points = polygon.points
                for a, b in zip(points, list(points[1:]) + [points[0]]):
                    total += abs(a[0] - b[0]) + abs(a[1] - b[1])
            return total

        dn_area = sum(p.area() for p in dnwell)
        self.found = {"pw": [(area(h), perimeter(h)) for h in self.holes],
                      "dn": (dn_area, edge_length(dnwell)),
                      "nw": (sum(p.area() for p in outer) - dn_area, edge_length(outer))}

    def draw(self):
        d = self.d
        self.legs()
        self.trims()
        self.divider()
        self.mirror()
        self.nfets()
        self.small_mims()
        self.wells()

        # Tracks. VSS comes down the tongue of the first leg.
        x = self.tongue(1, self.y_vss)
        d.via2(x, self.y_vss)
        self.track("vss", x)
        rows = dict(self.track_y, rail=self.y_rail, vss=self.y_vss)
        for name, (low, high) in self.tracks.items():
            d.box(MET2, low - 0.2, rows[name] - RAIL / 2, high + 0.2, rows[name] + RAIL / 2)
        for name in ("rail", "vss", "ready", "readyb"):
            d.label(MET2_LABEL, name, self.tracks[name][1], rows[name])

    def cell(self):
        d = self.d
        cell = gdstk.Cell("detector")
        closing = {NSDM: 0.19, PSDM: 0.19, LVTN: 0.19, NPC: 0.14}
        for layer in d.shapes:
            cell.add(*d.merged(layer, closing.get(layer, 0.0)))
        cell.add(*d.labels)
        return cell

    def wells_netlist(self, script):
        # Magic already extracts every well as area capacitance at 120 aF/um2, so each card carries
        # only the rest: the sidewalls, the leakage and, for a p-well, the share of the junction's area
        # capacitance at zero bias that 120 aF/um2 leaves out. The deep n-well and n-well junctions
        # have less area capacitance than that, and their cards keep 1 um2 only because the card
        # divides its 900 ohm series resistance by the area.
        share = 1 - MAGIC_WELL_CAP / PWELL_JUNCTION_CAP
        taps = " ".join(f"tap{n}" for n in range(1, UNITS))
        lines = [f"* Generated by {script} from the drawn well areas and perimeters (um2, um). Do not edit",
                 f".subckt detector_wells {taps} rail vss"]
        for n, (well_area, well_perimeter) in enumerate(self.found["pw"]):
            node = f"tap{n}" if n else "vss"
            lines.append(f"xpw{n} {node} rail sky130_fd_pr__model__parasitic__diode_pw2dn_card "
                         f"area={well_area * share:.4g} perim={well_perimeter:.4g}")
        lines.append(f"xdn vss rail sky130_fd_pr__model__parasitic__diode_ps2dn_card area=1 "
                     f"perim={self.found['dn'][1]:.4g}")
        lines.append(f"xnw vss rail sky130_fd_pr__model__parasitic__diode_ps2nw_card area=1 "
                     f"perim={self.found['nw'][1]:.4g}")
        lines.append(".ends detector_wells")
        return "\n".join(lines) + "\n"


def main():
    args = layout_arguments(__doc__)
    detector = Detector(detector_sizes())
    detector.draw()
    width, height = write_outputs(detector.cell(), args, "layout/detector.py", detector.wells_netlist,
                                  height=3.6, frame=(0.05, 0.14, 0.82, 0.84),
                                  layers={MET3: ("met3", "#8c564b"), CAPM: ("capm", "#17becf")})
    print(f"detector: {width:.2f} x {height:.2f} um, divider pitch {detector.pitch:.2f} um")


if __name__ == "__main__":
    main()
