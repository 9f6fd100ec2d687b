#!/usr/bin/env python3
"""Layout of the clock buffer, its well-diode cell and a picture of it."""

import re
from pathlib import Path

import gdstk

from detector import Layout, area, card_area, perimeter
from sbi_ring import (CUT, DNWELL, DNWELL_INSIDE, DNWELL_OUTSIDE, LI, LVTN, MET1, MET1_LABEL, MET2, MET2_LABEL,
                      NDIFF_TO_NWELL, NPC, NSDM, NWELL, NWELL_ENCLOSURE, NWELL_TO_DNWELL, PAD, PSDM, PTAP_TO_NWELL,
                      RAIL, SOURCE_DRAIN, STRAP_GAP, TAP_WIDTH, TRACK, Transistor, VIA_PAD, fingers_for,
                      layout_arguments, snap, write_outputs)

ROOT = Path(__file__).resolve().parent.parent
STAGES = 4
NFET_FINGER = 8.0

# Layout, in um
WELL_SPACE = 1.3        # between PMOS n-wells on different nets
TRACK_PITCH = 0.6
SUBSTRATE_TO_DNWELL = 0.85


def buffer_sizes(path=ROOT / "circuits" / "clock_buffer.spice"):
    """W and L of the NMOS and of one PMOS of each stage, from chain a, once chain b is found equal."""
    sizes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(x\w+)\s.*?\bw=([\d.]+)\s+l=([\d.]+)", line, re.I)
        if match:
            sizes[match[1].lower()] = (float(match[2]), float(match[3]))
    stacks = [f"x{p}{k}{n}" for p in "pq" for k in range(1, STAGES) for n in "abcd"]
    needed = {f"x{n}{k}" for n in "nm" for k in range(1, STAGES + 1)} | {f"xp{STAGES}", f"xq{STAGES}"} | set(stacks)
    missing = needed - set(sizes)
    if missing:
        raise SystemExit(f"clock_buffer.py: {path} lacks {', '.join(sorted(missing))}")
    # Chain b is drawn as the mirror image of chain a, so both must hold the same devices
    for name in needed:
        twin = name.translate(str.maketrans("npmq", "mqnp"))
        if sizes[name] != sizes[twin]:
            raise SystemExit(f"clock_buffer.py: {name} and {twin} differ in size")
    for k in range(1, STAGES):
        if len({sizes[f"xp{k}{n}"] for n in "abcd"}) > 1:
            raise SystemExit(f"clock_buffer.py: the stacked PMOS of stage {k} differ in size")
    return [(sizes[f"xn{k}"], sizes[f"xp{k}a" if k < STAGES else f"xp{k}"]) for k in range(1, STAGES + 1)]


class Stage:
    """Where a stage's parts sit, relative to its output column.

    The NMOS row has its output on its last drain (the first for the output stage). Above it the PMOS
    stack reads mid, VDDR, mid, output, mid, so that its output column lines up with the NMOS's and
    its gate contact sits under the middle column. The output PMOS has VDDR and the output, with its
    gate contact beyond VDDR. The n-tap of the well comes last."""

    def __init__(self, index, nmos, pmos):
        (self.wn, self.ln), (self.wp, self.lp) = nmos, pmos
        self.stacked = index < STAGES
        self.n_fingers = fingers_for(self.wn, NFET_FINGER)
        pitch = self.ln + SOURCE_DRAIN
        column = (self.n_fingers if self.n_fingers % 2 else self.n_fingers - 1) if self.stacked else 1
        self.n_x0 = -SOURCE_DRAIN / 2 - column * pitch
        self.n_x1 = self.n_x0 + self.n_fingers * self.ln + (self.n_fingers + 1) * SOURCE_DRAIN

        pitch = self.lp + SOURCE_DRAIN
        self.p_fingers = 4 if self.stacked else 1
        self.p_x0 = -SOURCE_DRAIN / 2 - (3 if self.stacked else 1) * pitch
        self.p_x1 = self.p_x0 + self.p_fingers * self.lp + (self.p_fingers + 1) * SOURCE_DRAIN
        self.vddr = -2 * pitch if self.stacked else -pitch
        self.gate = -pitch if self.stacked else self.vddr - 0.64
        self.tap = self.p_x1 + 0.27 + TAP_WIDTH / 2
        self.well_margin = max(NWELL_ENCLOSURE, (0.84 - self.wp) / 2 + 0.01)
        self.well_x = (self.p_x0 - NWELL_ENCLOSURE, self.tap + TAP_WIDTH / 2 + NWELL_ENCLOSURE)
        self.left = min(self.n_x0, self.well_x[0], self.gate - PAD / 2)
        self.right = max(self.n_x1, self.well_x[1])


class Buffer:
    def __init__(self, sizes):
        self.stages = [Stage(k, *size) for k, size in enumerate(sizes, 1)]
        self.half = Layout()   # chain b, right of the axis; chain a is its mirror image
        self.d = Layout()
        self.verticals = []
        self.wells = []

        # Stage columns from the axis outwards, the first wells WELL_SPACE apart across it
        self.outputs = []
        left = WELL_SPACE / 2
        for stage in self.stages:
            self.outputs.append(snap(left - stage.left))
            left = self.outputs[-1] + stage.right + WELL_SPACE

        # Rows: the NMOS diffusion starts at 0, VDDR's taps over the gate straps, then the tracks
        # over the ring and the PMOS wells NWELL_TO_DNWELL above the deep n-well
        top = max(stage.wn / stage.n_fingers for stage in self.stages)
        self.y_vss = -0.45
        self.y_ptap = snap(top + STRAP_GAP + PAD + 0.3 + TAP_WIDTH / 2)
        reach = snap(max(stage.n_x1 + out for stage, out in zip(self.stages, self.outputs)) + NDIFF_TO_NWELL)
        self.hole = (-reach, -NDIFF_TO_NWELL, reach, snap(self.y_ptap + TAP_WIDTH / 2 + PTAP_TO_NWELL))
        self.y_ntap = snap(self.hole[3] + NWELL_ENCLOSURE + TAP_WIDTH / 2)
        self.y_vddr = snap((self.y_ptap + self.y_ntap) / 2)
        self.dnwell = tuple(snap(v) for v in (self.hole[0] - DNWELL_INSIDE, self.hole[1] - DNWELL_INSIDE,
                                              self.hole[2] + DNWELL_INSIDE, self.hole[3] + DNWELL_INSIDE))
        self.y_sub = snap(self.dnwell[1] - SUBSTRATE_TO_DNWELL - TAP_WIDTH / 2)
        self.y_well = snap(self.dnwell[3] + NWELL_TO_DNWELL + 0.05)

    def track_y(self, chain, k):
        """Chain b's node k, chain a's node k and a VDDR shield, stage by stage upwards, so that each
        pair has VDDR on both sides and the chains see the same wiring."""
        index = 3 * (k - 1) + {"b": 0, "a": 1, "shield": 2}[chain]
        return snap(self.y_vddr + TRACK_PITCH * (index + 1))

    # Chain b

    def stage(self, k):
        d, stage, x = self.half, self.stages[k - 1], self.outputs[k - 1]
        gate, vddr, tap = x + stage.gate, x + stage.vddr, x + stage.tap

        # NMOS: sources down to VSS and the substrate tap, drains to the output
        nmos = Transistor(d, "n", x + stage.n_x0, 0, stage.wn, stage.ln, stage.n_fingers)
        strap_y = nmos.gate_strap(1, gate)
        d.mcon(gate, strap_y)
        for column in nmos.sources:
            nmos.extend_column(column, self.y_vss - 0.165)
            d.mcon(column, self.y_vss)
            d.via(column, self.y_vss)
        d.box(LI, nmos.sources[0] - CUT / 2, self.y_vss - 0.165, nmos.sources[-1] + CUT / 2, self.y_vss + 0.165)
        for column in {nmos.sources[0], nmos.sources[-1]}:
            d.mcon(column, self.y_sub)
            d.box(MET1, column - 0.145, self.y_sub - 0.145, column + 0.145, self.y_vss)
        middle = snap(nmos.finger_width / 2)
        for column in nmos.drains:
            d.mcon(column, middle)
        d.box(MET1, nmos.drains[0] - 0.145, middle - TRACK / 2, nmos.drains[-1] + 0.145, middle + TRACK / 2)

        # PMOS in its own n-well
        pmos = Transistor(d, "p", x + stage.p_x0, self.y_well + stage.well_margin, stage.p_fingers * stage.wp,
                          stage.lp, stage.p_fingers)
        p_middle = snap((pmos.y0 + pmos.y1) / 2)
        contact_y = snap(pmos.y0 - STRAP_GAP - PAD / 2)
        if stage.stacked:
            pmos.gate_strap(-1, gate)
            mids = pmos.columns[0::2]
            top = snap(pmos.y1 + 0.45)
            for column in mids:
                pmos.extend_column(column, top + 0.165)
            d.box(LI, mids[0] - CUT / 2, top - 0.165, mids[-1] + CUT / 2, top + 0.165)
        else:
            pmos.single_gate(-1, gate, contact_y)
        d.mcon(gate, contact_y)
        for column in (vddr, x):
            d.mcon(column, p_middle)
        d.tap("n", tap, pmos.y0, pmos.y1)
        d.mcon(tap, p_middle)
        well = (snap(x + stage.well_x[0]), self.y_well, snap(x + stage.well_x[1]), snap(pmos.y1 + stage.well_margin))
        d.box(NWELL, *well)
        self.wells.append(well)

        # Verticals: input and output from the NMOS to the PMOS, VDDR down to the taps' rail and the
        # well down to its tracks
        d.box(MET1, gate - TRACK / 2, strap_y - 0.145, gate + TRACK / 2, contact_y + 0.145)
        d.box(MET1, x - TRACK / 2, middle - TRACK / 2, x + TRACK / 2, p_middle + 0.145)
        # The output PMOS is tall enough to reach the shield over the outputs' tracks
        vddr_top = p_middle + 0.145
        if not stage.stacked:
            vddr_top = max(vddr_top, self.track_y("shield", k) + VIA_PAD / 2)
        d.box(MET1, vddr - TRACK / 2, self.y_vddr - VIA_PAD / 2, vddr + TRACK / 2, vddr_top)
        d.box(LI, vddr - CUT / 2, self.y_ptap, vddr + CUT / 2, self.y_ntap)
        d.mcon(vddr, self.y_vddr)
        d.via(vddr, self.y_vddr)
        d.box(MET1, tap - TRACK / 2, self.track_y("b", k) - VIA_PAD / 2, tap + TRACK / 2, p_middle + 0.145)
        self.verticals.append({"gate": gate, "out": x, "vddr": vddr, "tap": tap, "vddr_top": vddr_top})

    # Shared: wells, taps, rails and the tracks between the chains

    def wells_and_taps(self):
        d = self.d
        hole, dnwell = self.hole, self.dnwell
        d.box(DNWELL, *dnwell)
        outer = (dnwell[0] - DNWELL_OUTSIDE, dnwell[1] - DNWELL_OUTSIDE, dnwell[2] + DNWELL_OUTSIDE,
                 dnwell[3] + DNWELL_OUTSIDE)
        ring = gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]), gdstk.rectangle(hole[:2], hole[2:]), "not",
                             layer=NWELL[0], datatype=NWELL[1])
        d.shapes.setdefault(NWELL, []).extend(ring)
        self.ring = outer

        # VDDR on the p-well and the ring above the gate straps, VSS on the substrate below the ring
        inside = hole[2] - PTAP_TO_NWELL
        d.tap_row("p", -inside, inside, self.y_ptap)
        d.tap_row("n", -inside, inside, self.y_ntap)
        d.tap_row("p", outer[0], outer[2], self.y_sub)
        d.box(MET2, hole[0], self.y_vss - RAIL / 2, hole[2], self.y_vss + RAIL / 2)
        d.box(MET2, hole[0], self.y_vddr - RAIL / 2, hole[2], self.y_vddr + RAIL / 2)
        d.label(MET2_LABEL, "vss", hole[0] + 0.3, self.y_vss)
        d.label(MET2_LABEL, "vddr", hole[0] + 0.3, self.y_vddr)

    def tracks(self):
        """Each node runs from its own stage's output to the next stage's input and across the axis to
        the other chain's well of the same stage."""
        d = self.d
        names = {"a": ["a1", "a2", "a3", "clk"], "b": ["b1", "b2", "b3", "clkb"]}
        for chain, side in (("b", 1), ("a", -1)):
            for k in range(1, STAGES + 1):
                y = self.track_y(chain, k)
                here = self.verticals[k - 1]
                points = [side * here["out"], -side * here["tap"]]
                if k < STAGES:
                    points.append(side * self.verticals[k]["gate"])
                for x in points:
                    d.via(x, y)
                d.box(MET2, min(points) - VIA_PAD / 2, y - RAIL / 2, max(points) + VIA_PAD / 2, y + RAIL / 2)
                d.label(MET2_LABEL, names[chain][k - 1], side * here["out"], y)
        for k in range(1, STAGES + 1):
            y = self.track_y("shield", k)
            d.box(MET2, self.hole[0], y - RAIL / 2, self.hole[2], y + RAIL / 2)
            for here in self.verticals:
                if here["vddr_top"] >= y + VIA_PAD / 2:
                    d.via(here["vddr"], y)
                    d.via(-here["vddr"], y)
        first = self.verticals[0]["gate"]
        d.label(MET1_LABEL, "oscb", first, self.y_vddr + 0.6)
        d.label(MET1_LABEL, "osc", -first, self.y_vddr + 0.6)

    def draw(self):
        for k in range(1, STAGES + 1):
            self.stage(k)
        self.wells_and_taps()
        self.tracks()

    def cell(self):
        cell = gdstk.Cell("clock_buffer")
        closing = {NSDM: 0.19, PSDM: 0.19, LVTN: 0.19, NPC: 0.14}
        layers = set(self.d.shapes) | set(self.half.shapes)
        for layer in layers:
            mirrored = [shape.copy().mirror((0, 0), (0, 1)) for shape in self.half.shapes.get(layer, [])]
            self.d.shapes.setdefault(layer, []).extend(self.half.shapes.get(layer, []) + mirrored)
            cell.add(*self.d.merged(layer, closing.get(layer, 0.0)))
        cell.add(*self.d.labels)
        return cell

    def wells_netlist(self, script):
        # Magic already extracts every well as area capacitance at 120 aF/um2, more than the n-well's or
        # the deep n-well's own junction, so each card carries the sidewall and the leakage. A card keeps
        # 1 um2 only because it divides its 900 ohm series resistance by the area.
        def card(name, net, model, well_area, well_perimeter):
            return (f"{name} vss {net} sky130_fd_pr__model__parasitic__diode_{model}_card "
                    f"area={card_area(well_area, model):.4g} perim={well_perimeter:.4g}")

        lines = [f"* Generated by {script} from the drawn well areas and perimeters (um2, um). Do not edit",
                 ".subckt clock_buffer_wells a1 a2 a3 b1 b2 b3 clk clkb vddr vss"]
        # Chain b's well of stage k sits on a_k, its mirror image in chain a on b_k
        for k, well in enumerate(self.wells, 1):
            for net in ((f"a{k}", f"b{k}") if k < STAGES else ("clk", "clkb")):
                lines.append(card(f"xnw_{net}", net, "ps2nw", area(well), perimeter(well)))
        lines.append(card("xdn", "vddr", "ps2dn", area(self.dnwell), perimeter(self.dnwell)))
        lines.append(card("xring", "vddr", "ps2nw", area(self.ring) - area(self.dnwell), perimeter(self.ring)))
        lines.append("* The p-well sits on VDDR like its deep n-well, so it has no diode")
        lines.append(".ends clock_buffer_wells")
        return "\n".join(lines) + "\n"


def main():
    args = layout_arguments(__doc__)
    buffer = Buffer(buffer_sizes())
    buffer.draw()
    width, height = write_outputs(buffer.cell(), args, "layout/clock_buffer.py", buffer.wells_netlist,
                                  height=3.4, frame=(0.05, 0.14, 0.82, 0.84))
    print(f"clock_buffer: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
