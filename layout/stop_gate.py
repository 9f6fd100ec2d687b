#!/usr/bin/env python3
"""Layout of the stop gate, its well-diode cell and a picture of it."""

import re
from pathlib import Path

import gdstk

from detector import (CAPM, MET3, MET4, PLATE_ENCLOSURE, PLATE_SPACE, STRIP, Layout, area, card_area,
                      perimeter)
from sbi_ring import (CUT, ENDCAP, LI, LVTN, MET2, MET2_LABEL, NPC, NSDM, NWELL, NWELL_ENCLOSURE, PAD, POLY, PSDM,
                      RAIL, TAP_WIDTH, Transistor, layout_arguments, snap, write_outputs)

ROOT = Path(__file__).resolve().parent.parent


def stop_gate_sizes(path=ROOT / "circuits" / "stop_gate.spice"):
    """W and L of every device of the stop gate, by instance name."""
    sizes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(x\w+)\s.*?\bw=([\d.]+)\s+l=([\d.]+)", line, re.I)
        if match:
            sizes[match[1].lower()] = (float(match[2]), float(match[3]))
    missing = {"xpready", "xpen", "xnready", "xnen", "xhold", "xclamp"} - set(sizes)
    if missing:
        raise SystemExit(f"stop_gate.py: {path} lacks {', '.join(sorted(missing))}")
    return sizes


def gate(device, index, side, contact_x, contact_y):
    """One gate of a row, carried to its own contact above (side 1) or below (side -1)."""
    d = device.drawing
    x = device.gates[index]
    d.box(POLY, x, device.y0 - (ENDCAP if side > 0 else 0), x + device.length, device.y1 + (ENDCAP if side < 0 else 0))
    d.box(POLY, x, device.y1 if side > 0 else device.y0, x + device.length, contact_y)
    d.box(POLY, min(x, contact_x - PAD / 2), contact_y - PAD / 2, max(x + device.length, contact_x + PAD / 2),
          contact_y + PAD / 2)
    d.poly_contact(contact_x, contact_y)


class StopGate:
    def __init__(self, sizes):
        self.sizes = sizes
        self.d = Layout()
        self.tracks = {}

        # Rows: the nfets' diffusion starts at 0, the tracks run between them and the pfets
        self.y_vss = -1.2
        self.track_y = {"readyb": 9.4, "en": 10.2, "vin": 11.0, "g": 11.8}
        self.y_pfet = 13.3

    def track(self, name, x):
        low, high = self.tracks.get(name, (x, x))
        self.tracks[name] = (min(low, x), max(high, x))

    def nfets(self):
        """The NAND's series pair in one diffusion (G, series, VSS), then the hold device."""
        d = self.d
        (width, length), y = self.sizes["xnready"], self.track_y
        stack = Transistor(d, "n", 0, 0, 2 * width, length, 2)
        out, _, source = stack.columns

        # READYB's gate leaves below and left, EN's above and right
        readyb_x = snap(stack.x0 - 0.3 - PAD / 2)
        gate(stack, 0, -1, readyb_x, stack.y0 - 0.465)
        d.drop(readyb_x, stack.y0 - 0.465, y["readyb"])
        self.track("readyb", readyb_x)
        en_x = snap(stack.x1 + 0.3 + PAD / 2)
        gate(stack, 1, 1, en_x, stack.y1 + 0.465)
        d.drop(en_x, stack.y1 + 0.465, y["en"])
        self.track("en", en_x)
        d.drop(out, (stack.y0 + stack.y1) / 2, y["g"])
        self.track("g", out)
        stack.extend_column(source, self.y_vss)

        # hold, gate on VIN
        width, length = self.sizes["xhold"]
        hold = Transistor(d, "n", en_x + 1.0, 0, width, length, 1)
        drain, ground = hold.columns
        vin_x = snap(hold.gates[0] + length / 2)
        gate(hold, 0, 1, vin_x, hold.y1 + 0.465)
        d.drop(vin_x, hold.y1 + 0.465, y["vin"])
        self.track("vin", vin_x)
        d.drop(drain, (hold.y0 + hold.y1) / 2, y["g"])
        self.track("g", drain)
        hold.extend_column(ground, self.y_vss)
        self.hold_right = hold.x1

        # substrate tap under both, on VSS
        d.tap_row("p", source - 0.2, ground + 0.2, self.y_vss)
        for x in (source, ground):
            d.mcon(x, self.y_vss)
            d.via(x, self.y_vss)
            self.track("vss", x)

    def pfets(self):
        """Both pfets in one diffusion (RAIL, G, RAIL) with an n-tap, in one n-well on RAIL."""
        d = self.d
        width, length = self.sizes["xpready"]
        row = Transistor(d, "p", 0, self.y_pfet, 2 * width, length, 2)
        left, out, right = row.columns
        contact_y = snap(row.y0 - 0.465)
        for index, name in enumerate(("readyb", "en")):
            x = snap(row.gates[index] + length / 2)
            gate(row, index, -1, x, contact_y)
            d.drop(x, contact_y, self.track_y[name])
            self.track(name, x)
        d.drop(out, (row.y0 + row.y1) / 2, self.track_y["g"])
        self.track("g", out)

        # RAIL: an n-tap at each end, since the row is longer than the 15 um that latch-up allows from
        # a diffusion to its tap, and both sources joined above
        taps = (snap(row.x0 - 0.27 - TAP_WIDTH / 2), snap(row.x1 + 0.27 + TAP_WIDTH / 2))
        for tap_x, source in zip(taps, (left, right)):
            d.tap("n", tap_x, row.y0, row.y1)
            d.box(LI, tap_x, row.y0, source, row.y1)
        top = snap(row.y1 + 0.45)
        for x in (left, right):
            row.extend_column(x, top + 0.165)
        d.box(LI, left - CUT / 2, top - 0.165, right + CUT / 2, top + 0.165)
        self.y_rail = snap(top + 0.8)
        for x in (left, right):
            d.drop(x, top, self.y_rail)
            self.track("rail", x)

        # The well is kept 0.84 um tall at least over a 0.42 um row
        margin = max(NWELL_ENCLOSURE, (0.84 - (row.y1 - row.y0)) / 2 + 0.01)
        self.well = (snap(taps[0] - TAP_WIDTH / 2 - NWELL_ENCLOSURE), snap(row.y0 - margin),
                     snap(taps[1] + TAP_WIDTH / 2 + NWELL_ENCLOSURE), snap(row.y1 + margin))
        d.box(NWELL, *self.well)

    def clamp(self):
        """The clamp right of the hold device and under the pfets' right end: bottom plate on G from the
        left, top plate to VSS on the right."""
        d = self.d
        width, length = self.sizes["xclamp"]
        plate_x0 = snap(self.hold_right + 1.0)
        x0 = plate_x0 + STRIP + PLATE_ENCLOSURE
        top = snap(self.track_y["g"] + 0.2)
        y0 = snap(top - PLATE_ENCLOSURE - length)
        d.mim(x0, y0, width, length)
        d.box(MET3, plate_x0, y0 - PLATE_ENCLOSURE, x0, top)
        g_x = plate_x0 + STRIP / 2
        d.via2(g_x, self.track_y["g"])
        self.track("g", g_x)

        # VSS island beyond the plate, reached by the VSS track below the plate
        island = snap(x0 + width + PLATE_ENCLOSURE + PLATE_SPACE)
        middle = snap(y0 + length / 2)
        d.box(MET4, x0 + 0.2, y0, island + 0.6, y0 + length)
        d.box(MET3, island, self.y_vss - 0.3, island + 0.6, middle + 0.3)
        d.via3(island + 0.3, middle)
        d.via2(island + 0.3, self.y_vss)
        self.track("vss", island + 0.3)

    def draw(self):
        d = self.d
        self.nfets()
        self.pfets()
        self.clamp()
        rows = dict(self.track_y, rail=self.y_rail, vss=self.y_vss)
        for name, (low, high) in self.tracks.items():
            d.box(MET2, low - 0.2, rows[name] - RAIL / 2, high + 0.2, rows[name] + RAIL / 2)
            d.label(MET2_LABEL, name, low, rows[name])

    def cell(self):
        d = self.d
        cell = gdstk.Cell("stop_gate")
        closing = {NSDM: 0.19, PSDM: 0.19, LVTN: 0.19, NPC: 0.14}
        for layer in d.shapes:
            cell.add(*d.merged(layer, closing.get(layer, 0.0)))
        cell.add(*d.labels)
        return cell

    def wells_netlist(self, script):
        # Magic already extracts the n-well as area capacitance at 120 aF/um2, more than the junction's
        # own, so the card carries the sidewall and the leakage. It keeps 1 um2 only because the card
        # divides its 900 ohm series resistance by the area.
        lines = [f"* Generated by {script} from the drawn n-well's area and perimeter (um2, um). Do not edit",
                 ".subckt stop_gate_wells rail vss",
                 f"xnw vss rail sky130_fd_pr__model__parasitic__diode_ps2nw_card "
                 f"area={card_area(area(self.well), 'ps2nw'):.4g} perim={perimeter(self.well):.4g}",
                 ".ends stop_gate_wells"]
        return "\n".join(lines) + "\n"


def main():
    args = layout_arguments(__doc__)
    stop_gate = StopGate(stop_gate_sizes())
    stop_gate.draw()
    width, height = write_outputs(stop_gate.cell(), args, "layout/stop_gate.py", stop_gate.wells_netlist,
                                  height=3.6, frame=(0.05, 0.14, 0.82, 0.84),
                                  layers={MET3: ("met3", "#8c564b"), CAPM: ("capm", "#17becf"),
                                          MET4: ("met4", "#9edae5")})
    print(f"stop_gate: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
