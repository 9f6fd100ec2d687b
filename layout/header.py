#!/usr/bin/env python3
"""Layout of the header, the pass pfet beside its MIM store, and a picture of it."""

# The header has no well-diode cell: the pass device's n-well is on VSS, the substrate's own potential.

import math
import re
from pathlib import Path

import gdstk

from detector import CAPM, MET3, MET4, PLATE_ENCLOSURE, PLATE_SPACE, STRIP, Layout
from sbi_ring import (CUT, LI, LVTN, MET1, MET1_LABEL, MET2, MET2_LABEL, NPC, NSDM, NWELL, NWELL_ENCLOSURE, PSDM,
                      RAIL, TAP_WIDTH, TRACK, Transistor, layout_arguments, snap, write_outputs)

ROOT = Path(__file__).resolve().parent.parent

# MIM array, in um
CAP_GAP = 1.0         # between top plates on one bottom plate
MIM_TO_METAL3 = 1.34  # top plate to a met3 piece that is not its own plate


def header_sizes(path=ROOT / "circuits" / "header.spice"):
    """W, L and fingers of the pass device, and the store's unit size and count."""
    text = path.read_text()
    found = re.search(r"^xpass\s.*?\bw=([\d.]+)\s+l=([\d.]+)\s+nf=(\d+)", text, re.I | re.M)
    if not found:
        raise SystemExit(f"header.py: {path} lacks xpass with w, l and nf")
    pass_size = (float(found[1]), float(found[2]), int(found[3]))
    units = {}
    for match in re.finditer(r"^xstore(\d+)\s.*?\bw=([\d.]+)\s+l=([\d.]+)", text, re.I | re.M):
        units[int(match[1])] = (float(match[2]), float(match[3]))
    if not units or sorted(units) != list(range(1, len(units) + 1)):
        raise SystemExit(f"header.py: {path} needs xstore1 to xstoreN, numbered without a gap")
    if len(set(units.values())) > 1:
        raise SystemExit(f"header.py: the store units in {path} differ in size")
    return pass_size, units[1], len(units)


class Header:
    def __init__(self, pass_size, unit, count):
        self.pass_size, self.unit, self.count = pass_size, unit, count
        self.d = Layout()
        self.columns = math.ceil(math.sqrt(count))
        self.rows = math.ceil(count / self.columns)

    def pass_device(self):
        """Two fingers in one n-well: sources on VIN joined above, drain on VDDR, gate strap below."""
        d = self.d
        width, length, fingers = self.pass_size
        device = Transistor(d, "p", 0, 0, width, length, fingers)
        self.device = device

        # gate strap below, contact under the drain
        drain = device.drains[0]
        strap_y = device.gate_strap(-1, drain)
        d.mcon(drain, strap_y)
        d.label(MET1_LABEL, "g", drain, strap_y)

        # sources joined in li above the diffusion
        top = snap(device.y1 + 0.45)
        for x in device.sources:
            device.extend_column(x, top + 0.165)
        d.box(LI, device.sources[0] - CUT / 2, top - 0.165, device.sources[-1] + CUT / 2, top + 0.165)
        d.mcon(drain, top)
        d.label(MET1_LABEL, "vin", drain, top)

        # drain strapped in met1 along its column
        for x in device.drains:
            count = max(2, int((device.y1 - device.y0 - 0.4) / 4.0) + 1)
            step = (device.y1 - device.y0 - 0.4) / (count - 1)
            for n in range(count):
                d.mcon(x, device.y0 + 0.2 + n * step)
            d.box(MET1, x - 0.145, device.y0 + 0.055, x + 0.145, device.y1 - 0.055)

        # n-tap on VSS left of the sources, and a substrate tap beyond the well
        self.ntap_x = snap(device.x0 - 0.27 - TAP_WIDTH / 2)
        self.well = (snap(self.ntap_x - TAP_WIDTH / 2 - NWELL_ENCLOSURE), snap(device.y0 - NWELL_ENCLOSURE),
                     snap(device.x1 + NWELL_ENCLOSURE), snap(device.y1 + NWELL_ENCLOSURE))
        self.ptap_x = snap(self.well[0] - 0.3 - TAP_WIDTH / 2)
        d.tap("n", self.ntap_x, device.y0, device.y1)
        d.tap("p", self.ptap_x, device.y0, device.y1)
        d.box(LI, self.ptap_x, device.y0 + 0.06, self.ntap_x, device.y1 - 0.06)
        d.box(NWELL, *self.well)

    def store(self):
        """The units in rows on one VSS bottom plate, their top plates joined in met4 on VDDR."""
        d = self.d
        width, length = self.unit
        device = self.device

        # VDDR island between the well and the plate, then the plate with its VSS strip
        self.island = snap(self.well[2] + 0.8)
        self.plate_x0 = snap(self.island + 0.6 + PLATE_SPACE)
        x0 = snap(self.plate_x0 + STRIP + PLATE_ENCLOSURE)
        if x0 - (self.island + 0.6) < MIM_TO_METAL3:
            raise SystemExit("header.py: the VDDR island sits too near the store")
        y0 = snap(device.y0 - 0.6)
        pitch_x, pitch_y = snap(width + CAP_GAP), snap(length + CAP_GAP)
        for n in range(self.count):
            row, column = divmod(n, self.columns)
            d.mim(x0 + column * pitch_x, y0 + row * pitch_y, width, length)
        right = snap(x0 + (self.columns - 1) * pitch_x + width + PLATE_ENCLOSURE)
        top = snap(y0 + (self.rows - 1) * pitch_y + length + PLATE_ENCLOSURE)
        d.box(MET3, self.plate_x0, y0 - PLATE_ENCLOSURE, right, top)

        # VDDR: drain to the island, and up through it to one met4 sheet over every top plate
        y_vddr = snap((device.y0 + device.y1) / 2)
        x_island = self.island + 0.3
        d.via(device.drains[0], y_vddr)
        d.box(MET2, device.drains[0] - 0.16, y_vddr - RAIL / 2, x_island + 0.16, y_vddr + RAIL / 2)
        d.box(MET3, self.island, y_vddr - 0.3, self.island + 0.6, y_vddr + 1.3)
        d.via2(x_island, y_vddr)
        d.via3(x_island, y_vddr + 1.0)
        d.box(MET4, self.island, min(y0, y_vddr + 0.7), right - PLATE_ENCLOSURE,
              max(top - PLATE_ENCLOSURE, y_vddr + 1.3))
        d.label(MET2_LABEL, "vddr", x_island, y_vddr)

        # VSS: taps to the plate's strip, below the VDDR track
        y_vss = snap(device.y0 + 0.25 * (device.y1 - device.y0))
        strip_x = self.plate_x0 + STRIP / 2
        for x in (self.ptap_x, self.ntap_x):
            d.mcon(x, y_vss)
        d.box(MET1, self.ptap_x - 0.145, y_vss - TRACK / 2, self.ntap_x + 0.145, y_vss + TRACK / 2)
        d.via(self.ntap_x, y_vss)
        d.box(MET2, self.ntap_x - 0.16, y_vss - RAIL / 2, strip_x + 0.185, y_vss + RAIL / 2)
        d.via2(strip_x, y_vss)
        d.label(MET2_LABEL, "vss", self.ntap_x, y_vss)

    def draw(self):
        self.pass_device()
        self.store()

    def cell(self):
        d = self.d
        cell = gdstk.Cell("header")
        closing = {NSDM: 0.19, PSDM: 0.19, LVTN: 0.19, NPC: 0.14}
        for layer in d.shapes:
            cell.add(*d.merged(layer, closing.get(layer, 0.0)))
        cell.add(*d.labels)
        return cell


def main():
    args = layout_arguments(__doc__, wells=False)
    header = Header(*header_sizes())
    header.draw()
    width, height = write_outputs(header.cell(), args, "layout/header.py", height=4.4, frame=(0.05, 0.1, 0.82, 0.86),
                                  layers={MET3: ("met3", "#8c564b"), CAPM: ("capm", "#17becf"),
                                          MET4: ("met4", "#9edae5")})
    print(f"header: {width:.2f} x {height:.2f} um, {header.count} store units, {header.rows} by {header.columns}")


if __name__ == "__main__":
    main()
