#!/usr/bin/env python3
"""Layout of the five-stage charge pump, its well-diode cell and a picture of it."""

import re
from pathlib import Path

import gdstk

from detector import CAPM, MET3, MET4, PLATE_ENCLOSURE, Layout, area, card_area, perimeter
from sbi_ring import (CUT, DNWELL, DNWELL_INSIDE, DNWELL_OUTSIDE, LI, LVTN, MET1, MET1_LABEL, MET2, NDIFF_TO_NWELL,
                      NPC, NSDM, NWELL, NWELL_ENCLOSURE, NWELL_TO_DNWELL, PAD, PSDM, PTAP_TO_NWELL, RAIL,
                      SOURCE_DRAIN, STRAP_GAP, TAP_WIDTH, TRACK, Transistor, layout_arguments, snap, write_outputs)

ROOT = Path(__file__).resolve().parent.parent
STAGES = 5
UNITS = 4                # MIM units a flying capacitor, two by two
NFET_FINGERS = 8
MET3_LABEL = (70, 5)

# MIM units of one capacitor share their bottom plate, so capm.2a spacing is enough between them
UNIT_SPACE = 0.9
ISLAND_TO_PLATE = 1.25   # capm.2b_a, met3 that is no bottom plate
STRAP = 3.2


def stage_sizes(path=ROOT / "circuits" / "pump_stage.spice"):
    """W and L of every device of pump_stage, by instance name."""
    sizes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(x\w+)\s.*?\bw=([\d.]+)\s+l=([\d.]+)", line, re.I)
        if match:
            sizes[match[1].lower()] = (float(match[2]), float(match[3]))
    needed = {"xna", "xnb", "xpa", "xpb"} | {f"xc{side}{n}" for side in "ab" for n in range(1, UNITS + 1)}
    missing = needed - set(sizes)
    if missing:
        raise SystemExit(f"pump.py: {path} lacks {', '.join(sorted(missing))}")
    units = {sizes[f"xc{side}{n}"] for side in "ab" for n in range(1, UNITS + 1)}
    if len(units) != 1:
        raise SystemExit(f"pump.py: the MIM units of {path} differ in size")
    return sizes


class Pump:
    def __init__(self, sizes):
        self.sizes = sizes
        self.d = Layout()
        self.unit = sizes["xca1"][0]
        self.unit_pitch = snap(self.unit + UNIT_SPACE)
        self.pitch = snap(2 * self.unit_pitch)
        self.wells = []

        # Rows of the device strip between the capacitor rows; the nfets' diffusion starts at 0
        self.y_in = -0.45
        self.y_vss = -2.3
        self.y_b = 3.9
        self.y_a = 4.7
        self.b_plate_top = -2.6
        self.a_plate_bottom = snap(self.y_a + 0.8 + ISLAND_TO_PLATE)

        # Columns of one stage, from its frame's left edge
        self.x_nfet_well = 1.0
        self.x_a = 17.5
        self.x_b = 25.0

    # Flying capacitors

    def capacitor(self, stage, side):
        """Two by two units of one flying capacitor, top plates joined on met4, and its tongue into the strip."""
        d, unit = self.d, self.unit
        x0 = stage * self.pitch
        toward = 1 if side == "a" else -1
        first = self.a_plate_bottom + PLATE_ENCLOSURE if side == "a" else self.b_plate_top - PLATE_ENCLOSURE - unit
        boxes = {}
        for column in range(2):
            for row in range(2):
                x = snap(x0 + column * self.unit_pitch)
                y = snap(first + toward * row * self.unit_pitch)
                d.mim(x, y, unit, unit)
                d.box(MET4, x, y, x + unit, y + unit)
                boxes[column, row] = (x, y)

        # Each unit of the far row joins its near neighbour, and the near ones join each other. The
        # straps are wider than 3 um, so that Magic takes them as part of the large metal4 and does not
        # check their pieces in the gap against each other (met4.5a).
        for column in range(2):
            x, y = boxes[column, 1]
            middle = x + unit / 2
            d.box(MET4, middle - STRAP / 2, boxes[column, 0][1] + unit / 2, middle + STRAP / 2, y + unit / 2)
        x, y = boxes[0, 0]
        d.box(MET4, x + unit / 2, y + unit / 2 - STRAP / 2, x + self.unit_pitch + unit / 2, y + unit / 2 + STRAP / 2)

        # Tongue from the near unit of the second column to its island on the stage's track
        x = x0 + (self.x_a if side == "a" else self.x_b)
        track = self.y_a if side == "a" else self.y_b
        via3_y = track + toward * 0.6
        near = boxes[1, 0][1] + (0 if side == "a" else unit)
        d.box(MET4, x - 0.5, via3_y - 0.2, x + 0.5, near + toward * 0.5)
        d.via3(x, via3_y)
        d.via2(x, track)
        d.box(MET3, x - 0.2, min(track, via3_y) - 0.2, x + 0.2, max(track, via3_y) + 0.2)
        return x

    def plates(self):
        """One met3 bottom plate for all units on CLK above the strip, one on CLKB below it."""
        d, unit = self.d, self.unit
        right = (STAGES - 1) * self.pitch + self.unit_pitch + unit + PLATE_ENCLOSURE
        left = -PLATE_ENCLOSURE
        depth = 2 * unit + UNIT_SPACE + 2 * PLATE_ENCLOSURE
        d.box(MET3, left, self.a_plate_bottom, right, self.a_plate_bottom + depth)
        d.box(MET3, left, self.b_plate_top - depth, right, self.b_plate_top)
        d.label(MET3_LABEL, "clk", left + 0.07, self.a_plate_bottom + depth / 2)
        d.label(MET3_LABEL, "clkb", left + 0.07, self.b_plate_top - depth / 2)
        self.left, self.right = left, right

    # Switches

    def nfets(self, x0, tracks):
        """Both nfets on one diffusion with a shared source column, in a p-well hole of the deep n-well on in."""
        d = self.d
        w, l = self.sizes["xna"]
        finger = w / NFET_FINGERS
        tap_x = snap(x0 + DNWELL_OUTSIDE + DNWELL_INSIDE + PTAP_TO_NWELL + TAP_WIDTH / 2)
        na = Transistor(d, "n", tap_x + TAP_WIDTH / 2 + 0.27, 0, w, l, NFET_FINGERS)
        nb = Transistor(d, "n", na.x1 - SOURCE_DRAIN, 0, w, l, NFET_FINGERS)
        strap_y = na.gate_strap(1, na.columns[5])
        nb.gate_strap(1, nb.columns[3])

        # p-well tap on the first source
        d.tap("p", tap_x, 0.1, finger - 0.1)
        d.box(LI, tap_x, finger / 2 - CUT / 2, na.columns[0], finger / 2 + CUT / 2)

        # sources down to in, with the ring's n-tap row under them
        hole = (snap(tap_x - TAP_WIDTH / 2 - PTAP_TO_NWELL), -NDIFF_TO_NWELL, snap(nb.x1 + NDIFF_TO_NWELL),
                snap(finger + STRAP_GAP + PAD + 0.15))
        tap_y = snap(hole[1] - 0.2 - TAP_WIDTH / 2)
        d.tap_row("n", hole[0], hole[2], tap_y)
        sources = na.sources + nb.sources[1:]
        for x in sources:
            na.extend_column(x, self.y_in - 0.165)
        d.box(LI, sources[0] - CUT / 2, tap_y - CUT / 2, sources[-1] + CUT / 2, self.y_in + 0.165)
        d.mcon(sources[0], self.y_in)
        d.mcon(sources[-1], self.y_in)
        d.box(MET1, sources[0] - 0.145, self.y_in - TRACK / 2, sources[-1] + 0.145, self.y_in + TRACK / 2)

        # drains joined on met1, then up to their tracks with the crossed gates
        middle = finger / 2
        for device, net, gate_net, contact in ((na, "a", "b", na.columns[5]), (nb, "b", "a", nb.columns[3])):
            for x in device.drains:
                d.mcon(x, middle)
            d.box(MET1, device.drains[0] - 0.145, middle - 0.145, device.drains[-1] + 0.145, middle + 0.145)
            drain = device.drains[0] if net == "a" else device.drains[-1]
            self.riser(drain, middle, net, tracks)
            d.mcon(contact, strap_y)
            self.riser(contact, strap_y, gate_net, tracks)

        # deep n-well and its n-well ring, the hole left as p-well
        dnwell = (snap(hole[0] - DNWELL_INSIDE), snap(hole[1] - DNWELL_INSIDE), snap(hole[2] + DNWELL_INSIDE),
                  snap(hole[3] + DNWELL_INSIDE))
        outer = (dnwell[0] - DNWELL_OUTSIDE, dnwell[1] - DNWELL_OUTSIDE, dnwell[2] + DNWELL_OUTSIDE,
                 dnwell[3] + DNWELL_OUTSIDE)
        d.box(DNWELL, *dnwell)
        ring = gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]), gdstk.rectangle(hole[:2], hole[2:]), "not",
                             layer=NWELL[0], datatype=NWELL[1])
        d.shapes.setdefault(NWELL, []).extend(ring)
        return sources, dnwell, outer

    def pfets(self, x0, tracks):
        """Both pfets on one diffusion, drains outside and the source shared, with the n-well's tap left of them."""
        d = self.d
        w, l = self.sizes["xpa"]
        tap_x = snap(x0 + NWELL_ENCLOSURE + TAP_WIDTH / 2)
        pa = Transistor(d, "p", tap_x + TAP_WIDTH / 2 + 0.27, 0, w, l, 1)
        pb = Transistor(d, "p", pa.x1 - SOURCE_DRAIN, 0, w, l, 1)
        source = pa.columns[1]
        contact_y = snap(w + STRAP_GAP + PAD / 2)
        for device in (pa, pb):
            middle_x = device.gates[0] + l / 2
            device.single_gate(1, middle_x, contact_y)
            d.mcon(middle_x, contact_y)

        # n-well tap and source down to out
        d.tap("n", tap_x, 0, w)
        for x in (tap_x, source):
            d.box(LI, x - CUT / 2, self.y_in - 0.165, x + CUT / 2, 0.2)
        d.box(LI, tap_x - CUT / 2, self.y_in - 0.165, source + CUT / 2, self.y_in + 0.165)
        d.mcon(source, self.y_in)

        # drains and crossed gates up to their tracks
        middle = w / 2
        for drain, net in ((pa.columns[0], "a"), (pb.columns[1], "b")):
            d.mcon(drain, middle)
            self.riser(drain, middle, net, tracks)
        self.riser(pa.gates[0] + l / 2, contact_y, "b", tracks)
        self.riser(pb.gates[0] + l / 2, contact_y, "a", tracks)

        well = (snap(x0), -0.25, snap(pb.x1 + NWELL_ENCLOSURE), snap(w + 0.25))
        d.box(NWELL, *well)
        return source, well

    def riser(self, x, y, net, tracks):
        """met1 from a contact at y up to the met2 track of net a or b."""
        top = self.y_a if net == "a" else self.y_b
        self.d.box(MET1, x - TRACK / 2, y - 0.145, x + TRACK / 2, top + 0.16)
        self.d.via(x, top)
        tracks[net].append(x)

    def substrate_tap(self, x):
        d = self.d
        d.tap("p", x, self.y_vss - 0.2, 0.5)
        d.mcon(x, self.y_vss)

    # Stage and chain

    def stage(self, index):
        d = self.d
        x0 = index * self.pitch
        tracks = {"a": [], "b": []}
        tracks["a"].append(self.capacitor(index, "a"))
        tracks["b"].append(self.capacitor(index, "b"))

        sources, dnwell, outer = self.nfets(x0 + self.x_nfet_well, tracks)
        pfet_well_x = snap(dnwell[2] + NWELL_TO_DNWELL + 0.05)
        self.substrate_tap(snap((outer[2] + pfet_well_x) / 2))
        out, pfet_well = self.pfets(pfet_well_x, tracks)

        for net, y in (("a", self.y_a), ("b", self.y_b)):
            d.box(MET2, min(tracks[net]) - 0.2, y - RAIL / 2, max(tracks[net]) + 0.2, y + RAIL / 2)

        self.wells.append({"dn": (area(dnwell), perimeter(dnwell)),
                           "ring": (area(outer) - area(dnwell), perimeter(outer)),
                           "nw": (area(pfet_well), perimeter(pfet_well))})
        return sources[0], out

    def draw(self):
        d = self.d
        self.plates()
        ends = [self.stage(n) for n in range(STAGES)]

        # in, the links from each stage's out to the next stage's in, and out, all on met1
        nets = ["in"] + [f"n{n}" for n in range(1, STAGES)] + ["out"]
        starts = [self.left + 0.145] + [out for _, out in ends]
        stops = [into for into, _ in ends] + [self.right - 0.145]
        for net, start, stop in zip(nets, starts, stops):
            d.box(MET1, start - 0.145, self.y_in - TRACK / 2, stop + 0.145, self.y_in + TRACK / 2)
            d.label(MET1_LABEL, net, (start + stop) / 2, self.y_in)

        d.box(MET1, self.left, self.y_vss - TRACK / 2, self.right, self.y_vss + TRACK / 2)
        d.label(MET1_LABEL, "vss", self.left + 0.5, self.y_vss)

    def cell(self):
        d = self.d
        cell = gdstk.Cell("pump")
        closing = {NSDM: 0.19, PSDM: 0.19, LVTN: 0.19, NPC: 0.14}
        for layer in d.shapes:
            cell.add(*d.merged(layer, closing.get(layer, 0.0)))
        cell.add(*d.labels)
        return cell

    def wells_netlist(self, script):
        # Magic already extracts every well as area capacitance at 120 aF/um2, more than either
        # junction's own, so the cards carry the sidewalls and the leakage. They keep 1 um2 because
        # the card divides its 900 ohm series resistance by the area.
        nodes = ["in"] + [f"n{n}" for n in range(1, STAGES)] + ["out"]
        lines = [f"* Generated by {script} from the drawn well areas and perimeters (um2, um). Do not edit",
                 f".subckt pump_wells {' '.join(nodes)} vss"]
        for n, found in enumerate(self.wells):
            into, out = nodes[n], nodes[n + 1]
            for name, node, key, junction in (("xdn", into, "dn", "ps2dn"), ("xring", into, "ring", "ps2nw"),
                                              ("xnw", out, "nw", "ps2nw")):
                well_area, well_perimeter = found[key]
                lines.append(f"{name}{n + 1} vss {node} sky130_fd_pr__model__parasitic__diode_{junction}_card "
                             f"area={card_area(well_area, junction):.4g} perim={well_perimeter:.4g}")
        lines.append(".ends pump_wells")
        return "\n".join(lines) + "\n"


def main():
    args = layout_arguments(__doc__)
    pump = Pump(stage_sizes())
    pump.draw()
    width, height = write_outputs(pump.cell(), args, "layout/pump.py", pump.wells_netlist,
                                  height=5.6, frame=(0.05, 0.08, 0.82, 0.9),
                                  layers={MET3: ("met3", "#8c564b"), CAPM: ("capm", "#17becf"),
                                          MET4: ("met4", "#9467bd")})
    print(f"pump: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, stage pitch {pump.pitch:.2f} um")


if __name__ == "__main__":
    main()
