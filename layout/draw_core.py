#!/usr/bin/env python3
"""Draw pa_core: the kit's PCells for every device, placed and wired with gdstk."""

import argparse
import collections
import os
import re
import sys
from pathlib import Path

import gdstk
import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "m2": (10, 0), "via1": (19, 0),
    "via2": (29, 0), "m3": (30, 0), "tgo": (44, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]

# cut: size, space, enclosure below, enclosure above
CUTS = {
    "via1": (0.19, 0.29, 0.05, 0.05), "via2": (0.19, 0.29, 0.05, 0.05), "via3": (0.19, 0.29, 0.05, 0.05),
    "via4": (0.19, 0.29, 0.05, 0.05), "tv1": (0.42, 0.42, 0.10, 0.42), "tv2": (0.90, 1.06, 0.50, 0.50),
}
CUT_ABOVE = dict(zip(METALS, ["via1", "via2", "via3", "via4", "tv1", "tv2"]))

# wiring figures of the process specification: sheet ohm/sq, cut ohm, mA/um, mA per cut
SHEET = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018, "tm2": 0.011}
CUT_OHM = {"via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0, "tv1": 2.2, "tv2": 1.1}
DENSITY = {"m1": 1.0, "m2": 2.0, "m3": 2.0, "m4": 2.0, "m5": 2.0, "tm1": 15.0, "tm2": 16.0}
CUT_MA = {"via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "tv1": 1.4, "tv2": 10.0}
PEAK_MA = 130.0
# largest mean drain current a side at the full-power P1dB, at ff_cold, where the drive bench draws 320 mW from
# VDDPA at 1.98 V
MEAN_MA = 80.0

# stage rows a side, M1 beside its cascodes
ROWS = 10
GAP = 4.0
PLATE_GAP = 2.5
RING = 4.0
TIE = 0.78
# the cascode's drain and source straps 1 um apart and its stripes 0.3 um wide, as the wiring between its
# drain and source stripes is the largest part of both nodes' capacitance
GAP_XP = 1.0
STRIPE_XP = 0.3

MODELS = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV", "cap_cmim": "cmim", "rppd": "rppd", "rhigh": "rhigh",
          "rsil": "rsil"}


def snap(value):
    return round(value / GRID) * GRID


def um(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    value = float(match[1])
    return value * scale[match[2]] if match[2] else value * 1e6


def read_subckts(paths):
    found, current = {}, None
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = found.setdefault(words[1], {})
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                params = dict(word.split("=", 1) for word in words if "=" in word)
                plain = [word for word in words[1:] if "=" not in word]
                current[words[0]] = {"nodes": plain[:-1], "model": plain[-1], "params": params}
    return found


class Device:
    def __init__(self, entry):
        self.model = entry["model"]
        self.nodes = entry["nodes"]
        self.params = entry["params"]
        self.m = int(float(self.params.get("m", "1")))

    def size(self, key):
        return um(self.params[key])

    @property
    def ng(self):
        return int(float(self.params.get("ng", "1")))


# kit pcells

class Kit:
    def __init__(self):
        base = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
        sys.path += [str(base), str(base / "pycell4klayout-api/source/python")]
        sys.modules["pya"] = kdb
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.cells = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key in self.cells:
            return self.cells[key]
        layout = kdb.Layout()
        source = layout.create_cell(name, "SG13_dev", {k: (f"{v:g}u" if isinstance(v, float) else v) for k, v in params.items()})
        label = "_".join(f"{k}{v:g}" if isinstance(v, float) else f"{k}{v}" for k, v in params.items())
        cell = gdstk.Cell(f"{name}_{label}".replace(".", "p"))
        shapes = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            found = source.begin_shapes_rec(index)
            while not found.at_end():
                shape, trans = found.shape(), found.trans()
                if shape.is_text():
                    text = shape.text.transformed(trans)
                    cell.add(gdstk.Label(text.string, (text.x / 1000, text.y / 1000), layer=info.layer, texttype=info.datatype))
                elif shape.is_box() or shape.is_polygon() or shape.is_path():
                    polygon = shape.polygon.transformed(trans)
                    points = [(p.x / 1000, p.y / 1000) for p in polygon.each_point_hull()]
                    cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                    shapes.setdefault((info.layer, info.datatype), []).append(polygon.bbox())
                found.next()
        boxes = {layer: [(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000) for b in found]
                 for layer, found in shapes.items()}
        self.cells[key] = (cell, boxes)
        return self.cells[key]

    def width(self, name, **params):
        return max(b[2] for b in self.cell(name, **params)[1][(1, 0)])


# drawing

class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))
        return (x0, y0, x1, y1)

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def label(self, text, layer, x, y):
        number, _ = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))

    def cuts(self, cut, x0, y0, x1, y1):
        """Fill a box with cuts, centred; returns the count."""
        size, space, _, _ = CUTS[cut]
        pitch = size + space
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = int((x1 - x0 - size) / pitch + 1e-6) + 1 if x1 - x0 >= size - 1e-6 else 0
        rows = int((y1 - y0 - size) / pitch + 1e-6) + 1 if y1 - y0 >= size - 1e-6 else 0
        if not columns or not rows:
            return 0
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(cut, x, y, x + size, y + size)
        return columns * rows

    def via(self, lower, box):
        """Cuts from metal lower to the next one up, inside box with both enclosures."""
        cut = CUT_ABOVE[lower]
        _, _, below, above = CUTS[cut]
        inset = max(below, above)
        x0, y0, x1, y1 = box
        return self.cuts(cut, x0 + inset, y0 + inset, x1 - inset, y1 - inset)

    def stack(self, box, lower, upper):
        """Pads on every metal from lower to upper over box, with a cut array between each pair; returns cut counts."""
        first, last = METALS.index(lower), METALS.index(upper)
        counts = {}
        for index in range(first, last + 1):
            self.box(METALS[index], *box)
            if index < last:
                counts[CUT_ABOVE[METALS[index]]] = self.via(METALS[index], box)
        return counts


def hbox(x0, x1, y0, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class Mos:
    """A MOS PCell placed with its lower-left active corner at (x, y), fingers vertical.

    Even stripes are one terminal (called source), odd stripes the other. Each has an M2 strap over its part of the
    finger, split apart by gap, and the gates are joined by a poly bar with an M1 and M2 strap above or below."""

    def __init__(self, canvas, kit, model, w, l, ng, x, y, gate="top", source="bottom", gap=0.3, stripe=0.55):
        cell, boxes = kit.cell(MODELS[model], w=w, l=l, ng=str(ng))
        canvas.place(cell, x, y)
        active = boxes[(1, 0)]
        self.x0 = x + min(b[0] for b in active)
        self.x1 = x + max(b[2] for b in active)
        f = self.finger = w / ng
        self.stripes = [x + s for s in sorted({(b[0] + b[2]) / 2 for b in boxes[(8, 0)] if b[3] - b[1] > f - 0.01})]
        gates = sorted(b for b in boxes[(5, 0)] if b[3] - b[1] > f)
        self.gate_x = (x + gates[0][0], x + gates[-1][2])
        low = (y + 0.05, y + f / 2 - gap / 2)
        high = (y + f / 2 + gap / 2, y + f - 0.05)
        self.regions = {"source": low if source == "bottom" else high, "drain": high if source == "bottom" else low}
        # widen the stripes where the finger pitch allows, because the PCell's 0.16 um carries only 0.16 mA
        pitch = self.stripes[1] - self.stripes[0]
        self.stripe_width = stripe if pitch >= 0.8 else 0.16
        self.source_width = self.stripe_width
        if self.stripe_width > 0.16:
            for cx in self.stripes:
                canvas.box("m1", cx - self.stripe_width / 2, y, cx + self.stripe_width / 2, y + f)
        elif pitch >= 0.29 + 0.18:
            # at M1's 0.51 um pitch only the source stripes widen, to the cut's 0.29 um, which leaves 0.22 um to the
            # drain stripes beside them; the source current leaves each stripe only where its Metal2 strap is
            self.source_width = 0.29
            for cx in self.stripes[0::2]:
                canvas.box("m1", cx - 0.145, y, cx + 0.145, y + f)
        self.straps, self.cuts = {}, {}
        for role, parity in (("source", 0), ("drain", 1)):
            ry0, ry1 = self.regions[role]
            chosen = self.stripes[parity::2]
            self.cuts[role] = 0
            for cx in chosen:
                canvas.box("m1", cx - 0.145, ry0, cx + 0.145, ry1)
                self.cuts[role] += canvas.via("m1", (cx - 0.145, ry0, cx + 0.145, ry1))
            self.straps[role] = canvas.box("m2", chosen[0] - 0.145, ry0, chosen[-1] + 0.145, ry1)
        gx0, gx1 = self.gate_x
        if gate is None:
            self.gate = None
            if model == "sg13_hv_nmos":
                canvas.box("tgo", self.x0 - 0.27, y - 0.52, self.x1 + 0.27, y + f + 0.52)
            return
        if gate == "top":
            bar, row, strap = (y + f + 0.18, y + f + 0.88), (y + f + 0.45, y + f + 0.61), (y + f + 0.30, y + f + 0.80)
        else:
            bar, row, strap = (y - 0.88, y - 0.18), (y - 0.61, y - 0.45), (y - 0.80, y - 0.30)
        canvas.box("poly", gx0, bar[0], gx1, bar[1])
        count = int((gx1 - gx0 - 0.2 - 0.16) / 0.36) + 1
        start = (gx0 + gx1 - (count - 1) * 0.36 - 0.16) / 2
        for i in range(count):
            canvas.box("cont", start + i * 0.36, row[0], start + i * 0.36 + 0.16, row[1])
        canvas.box("m1", gx0, strap[0], gx1, strap[1])
        canvas.via("m1", (gx0, strap[0], gx1, strap[1]))
        self.gate = canvas.box("m2", gx0, strap[0], gx1, strap[1])
        if model == "sg13_hv_nmos":
            canvas.box("tgo", self.x0 - 0.27, min(y - 0.52, bar[0] - 0.27), self.x1 + 0.27, max(y + f + 0.52, bar[1] + 0.27))


def sheet(layer, length, width):
    return SHEET[layer] * length / width


class Core:
    def __init__(self, cells):
        found = read_subckts([Path(cells) / f"{name}.sp" for name in ("power_stage", "bank_primary", "bank_secondary")])
        self.stage = {name: Device(entry) for name, entry in found["power_stage"].items()}
        self.primary = {name: Device(entry) for name, entry in found["bank_primary"].items()}
        self.secondary = {name: Device(entry) for name, entry in found["bank_secondary"].items()}
        self.kit = Kit()
        self.canvas = Canvas("pa_core")
        self.checks = []

    # mirrored drawing: side -1 is the DP half (left), +1 the DN half (right); a is the distance from the centre line

    def box(self, layer, side, a0, y0, a1, y1):
        return self.canvas.box(layer, side * a0, y0, side * a1, y1)

    def stack(self, side, a0, y0, a1, y1, lower, upper):
        return self.canvas.stack(hbox(side * a0, side * a1, y0, y1), lower, upper)

    def left(self, side, a, width):
        """x of the left edge of something width wide whose inner edge lies a from the centre line."""
        return side * a if side > 0 else -(a + width)

    def cap(self, device, x, y):
        """A cmim plate with its MIM's lower-left corner at (x, y); returns the MIM box."""
        w, l = device.size("w"), device.size("l")
        self.canvas.place(self.kit.cell("cmim", w=w, l=l)[0], x, y)
        return (x, y, x + w, y + l)

    def top_plate(self, mim, centre=None, strip=20.0):
        """TopVia2 over a cmim's top plate; returns the TopMetal2 pad, a strip of at most 20 um, because TopMetal2
        wider than 30 um needs slits (Slt.c)."""
        x0, y0, x1, y1 = mim
        half = min(x1 - x0 - 1.2, strip) / 2
        centre = (x0 + x1) / 2 if centre is None else min(max(centre, x0 + 0.6 + half), x1 - 0.6 - half)
        pad = self.canvas.box("tm2", centre - half, y0 + 0.6, centre + half, y1 - 0.6)
        self.canvas.cuts("tv2", pad[0] + 0.5, pad[1] + 0.5, pad[2] - 0.5, pad[3] - 0.5)
        return pad

    def resistor(self, kind, device, x, y, length=None):
        """A poly resistor with its body's lower-left at (x, y); returns its heads (lower, upper) on Metal1."""
        cell, boxes = self.kit.cell(kind, w=device.size("w"), l=length or device.size("l"))
        self.canvas.place(cell, x, y)
        found = []
        for b in (min(boxes[(8, 0)], key=lambda b: b[1]), max(boxes[(8, 0)], key=lambda b: b[1])):
            # a pad tall enough for a via
            cx, cy = x + (b[0] + b[2]) / 2, y + (b[1] + b[3]) / 2
            half = max(0.3, (b[2] - b[0]) / 2)
            found.append(self.canvas.box("m1", cx - half, cy - 0.25, cx + half, cy + 0.25))
        return found

    def tap(self, head, y, upper="m3", offset=0.0):
        """A resistor head on Metal1 taken on Metal2, offset sideways, to height y and up to a wire on upper there."""
        canvas = self.canvas
        canvas.via("m1", head)
        cx = (head[0] + head[2]) / 2 + offset
        canvas.box("m2", min(head[0], cx - 0.3), head[1], max(head[2], cx + 0.3), head[3])
        canvas.box("m2", cx - 0.3, min(head[1], y - 0.6), cx + 0.3, max(head[3], y + 0.6))
        canvas.stack((cx - 0.6, y - 0.6, cx + 0.6, y + 0.6), "m2", upper)

    # positions, from the sizes of the devices

    def plan(self):
        kit = self.kit
        cc, cg = self.stage["XCcp"], self.stage["XCgp"]
        m1, m3 = self.stage["XM1"], self.stage["XM3"]
        self.f = m1.size("w") / m1.ng
        if abs(m3.size("w") / m3.ng - self.f) > 1e-6:
            raise SystemExit("M1 and M3 need equal fingers, as they share rows")
        self.n1, self.n3 = m1.ng * m1.m // ROWS, m3.ng * m3.m // ROWS
        if self.n1 * ROWS != m1.ng * m1.m or self.n3 * ROWS != m3.ng * m3.m:
            raise SystemExit(f"M1 and M3 fingers do not split into {ROWS} rows")
        w1 = kit.width("nmos", w=self.n1 * self.f, l=m1.size("l"), ng=str(self.n1))
        w3 = kit.width("nmosHV", w=self.n3 * self.f, l=m3.size("l"), ng=str(self.n3))
        self.pitch = cc.size("w") + PLATE_GAP
        a = {"gp": (2.5, 4.5), "m1": (6.0, 6.0 + w1)}
        a["m3"] = (snap(a["m1"][1] + GAP), snap(a["m1"][1] + GAP) + w3)
        a["dp"] = (a["m3"][1] + 2.0, a["m3"][1] + 12.0)
        a["cc"] = (1.5, 1.5 + self.pitch + cc.size("w"))
        a["cgp"] = (a["cc"][1] + 2.0, a["cc"][1] + 5.0)
        a["cg"] = (a["cgp"][1] + 2.5, a["cgp"][1] + 2.5 + cg.size("w"))
        lane = a["cg"][1] + 2.5
        a["lanes"] = {"EN_B": (lane, lane + 1.5), "VG_CAS": (lane + 3.0, lane + 4.5), "VG_AB": (lane + 6.0, lane + 7.5)}
        a["ring"] = (lane + 9.5, lane + 9.5 + RING)
        self.a = a

    def lane(self, side, name, y0, y1):
        """A bias lane on Metal4 from its wire at the bottom to height y1."""
        a0, a1 = self.a["lanes"][name]
        self.box("m4", side, a0, y0, a1, y1)

    # bottom: the bias wires under the ring, then the class-AB caps either side of the three cross-gate caps

    def draw_bottom(self):
        canvas, a = self.canvas, self.a
        cab, cd = self.stage["XCab"], self.stage["XCgd"]
        self.wires = {"EN_B": (1.0, 3.0), "VG_CAS": (4.5, 6.5), "VG_AB": (8.0, 10.0)}
        reach = a["lanes"]["VG_AB"][1]
        for name, (y0, y1) in self.wires.items():
            canvas.box("m3", -reach, y0, reach, y1)
            canvas.label(name, "m3", 0.0, (y0 + y1) / 2)
            for side in (-1, 1):
                self.stack(side, a["lanes"][name][0], y0, a["lanes"][name][1], y1, "m3", "m4")
        y0 = 12.5
        self.cd_plates = [self.cap(cd, k * self.pitch - cd.size("w") / 2, y0) for k in (-1, 0, 1)]
        top = y0 + max(cab.size("l"), cd.size("l"))
        group = self.cd_plates
        canvas.box("m5", group[0][0] - 0.6, y0 - 0.6, group[-1][2] + 0.6, top + 0.6)
        self.cd_pads = [self.top_plate(plate) for plate in group]

        # class-AB caps: VG_AB's pad down to its wire, the VSS plate down to the ring
        for side in (-1, 1):
            mim = self.cap(cab, self.left(side, abs(group[0][0]) + 4.0, cab.size("w")), y0)
            canvas.box("m5", mim[0] - 0.6, y0 - 0.6, mim[2] + 0.6, mim[3] + 0.6)
            canvas.box("m5", mim[0] + 5.0, 0.0, mim[0] + 15.0, y0)
            canvas.stack((mim[0] + 5.0, 0.0, mim[0] + 15.0, RING), "m5", "tm1")
            pad = self.top_plate(mim)
            wire = self.wires["VG_AB"]
            cx = (pad[0] + pad[2]) / 2
            canvas.stack((cx - 3.0, wire[0], cx + 3.0, wire[1]), "m3", "tm2")
            canvas.box("tm2", cx - 3.0, wire[0], cx + 3.0, pad[1] + 2.0)
        return top

    # input caps, two columns and two rows a side with the gate on the top plate, and the cascode gate caps
    # outside them

    def draw_caps(self, y0):
        canvas, a = self.canvas, self.a
        cc, cg = self.stage["XCcp"], self.stage["XCgp"]
        self.cc_pads, self.cg_pads = {}, {}
        for side in (-1, 1):
            plates = [[self.cap(cc, self.left(side, a["cc"][0] + column * self.pitch, cc.size("w")), y0 + row * self.pitch)
                       for row in range(2)] for column in range(2)]
            top = plates[0][1][3]
            for column in plates:
                canvas.box("m5", column[0][0] - 0.6, column[0][1] - 0.6, column[0][2] + 0.6, column[1][3] + 0.6)
            middle = (plates[0][0][3] + plates[0][1][1]) / 2
            inner, outer = plates[0][0], plates[1][0]
            canvas.box("m5", min(inner[2], outer[2]) - 5.0, middle - 2.0, max(inner[0], outer[0]) + 5.0, middle + 2.0)
            canvas.label("INP" if side < 0 else "INN", "m5", (inner[0] + inner[2]) / 2, middle)

            # gate pads: the inner column's 20 um pad starts at the gate spine's inner edge, so the two sides' pads
            # stand 2 gp[0] = 5 um apart, the space beside a line wider than 5 um over a run of over 50 um (TM2.bR)
            pads = [[self.top_plate(plate, centre=side * (a["gp"][0] + 10.0) if k == 0 else None) for plate in column]
                    for k, column in enumerate(plates)]
            for column in pads:
                canvas.box("tm2", column[0][0], column[0][1], column[1][2], column[1][3])
            canvas.box("tm2", min(pads[0][1][0], pads[1][1][0]), top - 16.0, max(pads[0][1][2], pads[1][1][2]), top - 2.0)
            self.cc_pads[side] = pads[0][1]

            # cascode gate caps, their pads next to the spine, their VSS plates out to the ring
            column = [self.cap(cg, self.left(side, a["cg"][0], cg.size("w")), y0 + row * self.pitch) for row in range(2)]
            sheet = (column[0][0] - 0.6, column[0][1] - 0.6, column[0][2] + 0.6, column[1][3] + 0.6)
            canvas.box("m5", *sheet)
            self.box("m5", side, a["cg"][1], y0 + 10.0, a["ring"][1], y0 + 20.0)
            self.stack(side, a["ring"][0], y0 + 10.0, a["ring"][1], y0 + 20.0, "m5", "tm1")
            pads = [self.top_plate(plate, centre=side * (a["cg"][0] + 12.0)) for plate in column]
            canvas.box("tm2", pads[0][0], pads[0][1], pads[1][2], pads[1][3])
            self.cg_pads[side] = pads[1]
        self.cap_top = y0 + self.pitch + cc.size("l")
        return self.cap_top

    def draw_feeds(self, side, y):
        """The cascode gate's feed resistor and pull-down switch, beside its spine in the channel."""
        canvas, a = self.canvas, self.a
        rg, ms = self.stage["XRgp"], self.stage["XMsp"]
        lanes = a["lanes"]
        self.lane(side, "EN_B", 0.0, y + 20.0)
        self.lane(side, "VG_CAS", 0.0, y + 8.0)

        # feed resistor: cascode gate end in to the spine, VG_CAS end out to its lane
        x = self.left(side, a["cg"][0] + 4.0, rg.size("w"))
        low, high = self.resistor("rppd", rg, x, y)
        for head, target in ((high, a["cgp"]), (low, lanes["VG_CAS"])):
            canvas.via("m1", head)
            canvas.box("m2", *head)
            reach = abs((head[0] + head[2]) / 2)
            self.box("m2", side, min(reach, target[0]), head[1], max(reach, target[1]), head[3])
            self.stack(side, target[0], head[1] - 0.3, target[1], head[3] + 0.3, "m2", "m4")

        # pull-down: drain in to the spine, gate out to EN_B, source out to the ring, with its own substrate tie
        width = self.kit.width("nmosHV", w=ms.size("w"), l=ms.size("l"), ng=str(ms.ng))
        yd = y + 12.0
        x = self.left(side, a["cg"][0] + 12.0, width)
        switch = Mos(canvas, self.kit, "sg13_hv_nmos", ms.size("w"), ms.size("l"), ms.ng, x, yd, gate="top")
        d, s, g = switch.straps["drain"], switch.straps["source"], switch.gate
        for strap, target, upper in ((d, a["cgp"], "m4"), (s, a["ring"], "tm1"), (g, lanes["EN_B"], "m4")):
            inner = abs(strap[2] if side < 0 else strap[0])
            outer = abs(strap[0] if side < 0 else strap[2])
            self.box("m2", side, min(inner, target[0]), strap[1], max(outer, target[1]), strap[3])
            self.stack(side, target[0], strap[1] - 0.3, target[1], strap[3] + 0.3, "m2", upper)
        tie, boxes = self.kit.cell("ptap1", w=2.0, l=1.0)
        tx = self.left(side, a["cg"][0] + 12.0 + width + 1.5, 2.0)
        canvas.place(tie, tx, yd - 3.0)
        metal = boxes[(8, 0)][0]
        pad = (tx + metal[0], yd - 3.0 + metal[1], tx + metal[2], yd - 3.0 + metal[3])
        canvas.via("m1", pad)
        self.box("m2", side, abs(pad[0] if side > 0 else pad[2]), pad[1], a["ring"][1], pad[3])
        self.stack(side, a["ring"][0], pad[1] - 0.3, a["ring"][1], pad[3] + 0.3, "m2", "tm1")

    # channel between the caps and the stage: VG_AB with Rb, the stabiliser's Cf and rsil, and the spines

    def draw_channel(self, y0):
        canvas, a = self.canvas, self.a
        rb, rf, cf = self.stage["XRbp"], self.stage["XRfp"], self.stage["XCfp"]
        lane = (y0 + 1.0, y0 + 3.0)
        segments = 22
        length = snap(rf.size("l") / segments)
        pitch = rf.size("w") + 1.5
        if a["m1"][0] + 24.0 + segments * pitch > a["dp"][1]:
            raise SystemExit("the stabiliser's rsil does not fit under the stage")
        top = y0 + 5.0 + length + 4.0
        self.rf_top = top
        for side in (-1, 1):
            # VG_AB from Rb out and down its lane
            self.box("m3", side, a["m1"][0], lane[0], a["lanes"]["VG_AB"][1], lane[1])
            self.lane(side, "VG_AB", 0.0, lane[1])
            self.stack(side, a["lanes"]["VG_AB"][0], lane[0], a["lanes"]["VG_AB"][1], lane[1], "m3", "m4")

            # Rb: upper head to the gate spine, lower head down to VG_AB
            x = self.left(side, a["m1"][0], rb.size("w"))
            low, high = self.resistor("rppd", rb, x, lane[1] + 1.5)
            canvas.via("m1", low)
            canvas.box("m2", low[0], lane[0], low[2], low[3])
            canvas.via("m2", (low[0], lane[0], low[2], lane[1]))
            canvas.via("m1", high)
            canvas.box("m2", *high)
            self.box("m2", side, a["gp"][0], high[1], a["m1"][0] + 1.0, high[3])
            self.stack(side, a["gp"][0], high[1] - 0.2, a["gp"][1], high[3] + 0.2, "m2", "m3")

            # Cf above Rb, its bottom plate on the gate spine, its top plate to the rsil's far end
            mim = self.cap(cf, self.left(side, a["m1"][0] + 1.0, cf.size("w")), high[3] + 3.0)
            self.box("m5", side, a["gp"][0], mim[1] - 0.6, a["m1"][0] + 1.0 + cf.size("w") + 0.6, mim[3] + 0.6)
            self.stack(side, a["gp"][0], mim[1] - 0.6, a["gp"][1], mim[3] + 0.6, "m3", "m5")
            cf_pad = self.top_plate(mim)

            # rsil: segments chained at alternate ends; an even count puts both free ends at the top
            start = a["m1"][0] + 24.0
            ends = []
            for k in range(segments):
                x = self.left(side, start + k * pitch, rf.size("w"))
                ends.append(self.resistor("rsil", rf, x, y0 + 5.0, length))
            for k in range(segments - 1):
                end = 0 if k % 2 == 0 else 1
                one, two = ends[k][end], ends[k + 1][end]
                canvas.box("m1", min(one[0], two[0]), one[1], max(one[2], two[2]), one[3])
            far, near = ends[0][1], ends[-1][1]
            for head in (far, near):
                canvas.box("m1", head[0], head[1], head[2], head[3] + 1.2)
                canvas.stack((head[0], head[3] + 0.2, head[2], head[3] + 2.6), "m1", "tm2")
            canvas.box("tm2", min(cf_pad[0], far[0]), far[3] + 0.2, max(cf_pad[2], far[2]), far[3] + 2.6)
            canvas.box("tm2", *hbox(cf_pad[0], cf_pad[2], cf_pad[1], far[3] + 2.6))
            self.box("tm2", side, a["dp"][0], near[3] + 0.2, abs(near[0] if side < 0 else near[2]), near[3] + 2.6)
            self.box("tm2", side, a["dp"][0], near[3] + 0.2, a["dp"][1], top)

            # spines through the channel: GP down to the input caps' pad, the cascode gate down past its caps to
            # the cross-gate group, which takes CGP on its top plates and CGN on its bottom plate
            self.box("m3", side, a["gp"][0], y0 - 1.0, a["gp"][1], top)
            self.stack(side, a["gp"][0], y0 - 1.0, a["gp"][1], y0 + 1.0, "m3", "tm2")
            self.box("tm2", side, a["gp"][0], self.cc_pads[side][3] - 2.0, a["gp"][1], y0 + 1.0)
            self.box("m4", side, a["cgp"][0], self.row_gap[0], a["cgp"][1], top)
            self.stack(side, a["cgp"][0], y0 - 1.0, a["cgp"][1], y0 + 1.0, "m4", "tm2")
            pad = self.cg_pads[side]
            self.box("tm2", side, a["cgp"][0], pad[3] - 2.0, abs(pad[0] if side > 0 else pad[2]), y0 + 1.0)
            self.draw_feeds(side, y0 + 6.0)
            if side < 0:
                self.stack(side, a["cgp"][0], self.row_gap[0], a["cgp"][1], self.row_gap[1], "m4", "tm2")
                pad = self.cd_pads[0]
                self.box("tm2", side, abs(pad[0]) - 8.0, self.row_gap[0], a["cgp"][1], self.row_gap[1])
                canvas.box("tm2", pad[0], pad[3] - 2.0, pad[0] + 8.0, self.row_gap[1])
                canvas.box("tm2", self.cd_pads[0][0], pad[3] - 16.0, self.cd_pads[-1][2], pad[3] - 2.0)
            else:
                self.stack(side, a["cgp"][0], self.row_gap[0], a["cgp"][1], self.row_gap[1], "m4", "m5")
                plate = self.cd_plates[-1]
                canvas.box("m5", plate[2] - 2.0, plate[3], side * a["cgp"][1], self.row_gap[1])
        return top

    # power stage: ten rows a side, M1 (inner) beside M3 (outer) in each row
    # even rows have their gates below and XP above, odd rows the mirror, so each pair shares a gate strap and XP
    # faces XP across a substrate tie; M1's VSS and M3's DP lie next to the gates

    def draw_stage(self, y0):
        canvas, kit, a, f = self.canvas, self.kit, self.a, self.f
        m1, m3 = self.stage["XM1"], self.stage["XM3"]
        w1, w3 = a["m1"][1] - a["m1"][0], a["m3"][1] - a["m3"][0]
        bases, y = [], y0 + 1.5
        for r in range(ROWS):
            bases.append(y)
            y += f + (0.45 + TIE + 0.45 if r % 2 == 0 else 1.06)
        top = bases[-1] + f + 1.5
        ties = {k: kit.cell("ptap1", w=snap(width), l=TIE) for k, width in ((1, w1), (3, w3))}
        self.drain_groups = []
        for side in (-1, 1):
            rows = []
            for r, yb in enumerate(bases):
                near = "bottom" if r % 2 == 0 else "top"
                far = "top" if near == "bottom" else "bottom"
                # a shared gate bar is drawn once, by the lower row of its pair
                gate = near if r in (0, ROWS - 1) or r % 2 == 1 else None
                lower = Mos(canvas, kit, "sg13_lv_nmos", self.n1 * f, m1.size("l"), self.n1, self.left(side, a["m1"][0], w1),
                            yb, gate=gate, source=near, gap=GAP_XP)
                upper = Mos(canvas, kit, "sg13_hv_nmos", self.n3 * f, m3.size("l"), self.n3, self.left(side, a["m3"][0], w3),
                            yb, gate=gate, source=far, gap=GAP_XP, stripe=STRIPE_XP)
                rows.append((yb, lower, upper))
                self.stripe_m1, self.stripe_m3 = lower.source_width, upper.stripe_width

                # M1's VSS up to TopMetal1 and M3's DP up to Metal3, each over its own part of the fingers
                canvas.stack(lower.straps["source"], "m2", "tm1")
                canvas.stack(upper.straps["drain"], "m2", "m3")
                if gate is None:
                    continue

                # gate straps: GP in to its spine, CGP out under the drain trunk to its spine
                g = lower.gate
                self.box("m2", side, a["gp"][0], g[1], a["m1"][0] + 0.5, g[3])
                self.stack(side, a["gp"][0], g[1], a["gp"][1], g[3], "m2", "m3")
                g = upper.gate
                self.box("m2", side, a["m3"][1] - 0.5, g[1], a["cgp"][1], g[3])
                self.stack(side, a["cgp"][0], g[1], a["cgp"][1], g[3], "m2", "m4")

            # XP: the facing parts of each even and odd row joined across their tie on Metal2 to Metal4, and through
            # the gap to the cascodes
            for r in range(0, ROWS, 2):
                (y_low, low1, _), (y_high, high1, _) = rows[r], rows[r + 1]
                band = (low1.regions["drain"][0], high1.regions["drain"][1])
                for layer in ("m2", "m3", "m4"):
                    self.box(layer, side, a["m1"][0] + 0.2, band[0], a["m3"][1] - 0.2, band[1])
                self.stack(side, a["m1"][0] + 0.2, band[0], a["m1"][1] - 0.2, band[1], "m2", "m4")
                self.stack(side, a["m3"][0] + 0.2, band[0], a["m3"][1] - 0.2, band[1], "m2", "m4")
                ty = y_low + f + 0.45
                for k, (start, width) in ((1, (a["m1"][0], w1)), (3, (a["m3"][0], w3))):
                    canvas.place(ties[k][0], self.left(side, start, snap(width)), ty)
                metal = ties[1][1][(8, 0)][0]
                line = (ty + metal[1], ty + metal[3])
                self.box("m1", side, a["m1"][0] + 0.2, line[0], a["m3"][1] - 0.2, line[1])
                # the ties reach VSS through M1's own source stripes
                for cx in low1.stripes[0::2]:
                    canvas.box("m1", cx - 0.08, y_low + f - 0.1, cx + 0.08, line[0] + 0.1)
                for cx in high1.stripes[0::2]:
                    canvas.box("m1", cx - 0.08, line[1] - 0.1, cx + 0.08, y_high + 0.1)
            span = (rows[0][1].regions["drain"][0], rows[-1][1].regions["drain"][1])
            self.stack(side, a["m1"][1] + 0.8, span[0], a["m3"][0] - 0.8, span[1], "m2", "m4")

            # VSS of M1 on TopMetal1, DP of each pair of M3 rows on TopMetal1 and TopMetal2 out to the drain trunk
            groups = [[0]] + [[r, r + 1] for r in range(1, ROWS - 1, 2)] + [[ROWS - 1]]
            for group in groups:
                strip = (rows[group[0]][2].regions["drain"][0], rows[group[-1]][2].regions["drain"][1])
                # a lone row's strip reaches over its gate bar, as TopMetal2 must be 2 um wide
                if group == [0]:
                    strip = (strip[0] - 0.5, strip[1])
                elif group == [ROWS - 1]:
                    strip = (strip[0], strip[1] + 0.5)
                self.stack(side, a["m3"][0] + 0.2, strip[0], a["m3"][1] - 0.2, strip[1], "m3", "tm2")
                self.box("tm1", side, a["m3"][0] + 0.2, strip[0], a["dp"][1], strip[1])
                self.box("tm2", side, a["m3"][0] + 0.2, strip[0], a["dp"][1], strip[1])
                canvas.cuts("tv2", *hbox(side * (a["dp"][0] + 0.5), side * (a["dp"][1] - 0.5), strip[0] + 0.5, strip[1] - 0.5))
                if side < 0:
                    self.drain_groups.append(strip)
            self.box("tm1", side, 0.9, bases[0] - 1.0, a["m1"][1] + 0.5, top + 1.0)
            self.box("tgo", side, a["m3"][0] - 0.27, bases[0] - 1.2, a["m3"][1] + 0.27, bases[-1] + f + 1.2)
            self.box("m3", side, a["gp"][0], y0, a["gp"][1], bases[-1] + f + 1.0)
            self.box("m4", side, a["cgp"][0], y0, a["cgp"][1], bases[-1] + f + 1.0)
            self.box("tm2", side, a["dp"][0], y0, a["dp"][1], top)
        self.rows = bases

        # VSS across the centre line on TopMetal2 strips, narrow enough to need no slits, and a TopMetal1 band
        # above the stage out to the ring
        y = bases[0]
        while y + 8.0 < top:
            canvas.box("tm2", -a["m1"][1] + 0.2, y, a["m1"][1] - 0.2, y + 8.0)
            for side in (-1, 1):
                self.canvas.cuts("tv2", *hbox(side * 1.4, side * (a["m1"][1] - 0.7), y + 0.5, y + 7.5))
            y += 14.0
        self.vss_band = (top + 1.0, top + 7.0)
        canvas.box("tm1", -a["ring"][1], self.vss_band[0], a["ring"][1], self.vss_band[1])
        return self.vss_band[1]

    # bank switches: the copies in columns, with a bus beside every column

    def switch(self, device, y0, columns, centre=0.0):
        """Column k sends its sources to bus k and its drains to bus k + 1, mirrored in every odd column, so the
        even buses are the first terminal and the odd buses the other. Returns the block's geometry."""
        canvas = self.canvas
        w, l, ng = device.size("w"), device.size("l"), device.ng
        finger = w / ng
        widest = self.kit.width("nmosHV", w=w, l=l, ng=str(ng))
        pitch = snap(widest + 7.0)
        counts = [device.m // columns + (k < device.m % columns) for k in range(columns)]
        middles = [snap(centre + (k - (columns - 1) / 2) * pitch) for k in range(columns)]
        buses = [(snap(centre + (j - columns / 2) * pitch) - 2.5, snap(centre + (j - columns / 2) * pitch) + 2.5)
                 for j in range(columns + 1)]
        step = finger + 2.36
        first = y0 + 0.3 + TIE + 0.45
        top = first + (max(counts) - 1) * step + finger + 1.15

        # a substrate tie under every device keeps all of it within LU.b's 20 um of a tie
        tie, tie_boxes = self.kit.cell("ptap1", w=snap(widest + 1.6), l=TIE)
        tie_metal = tie_boxes[(8, 0)][0]
        ties = []
        for k, (cx, count) in enumerate(zip(middles, counts)):
            gates, column_ties = [], []
            outer, inner = ("source", "drain") if k % 2 == 0 else ("drain", "source")
            for r in range(count):
                y = first + r * step
                ty = y - 0.45 - TIE
                canvas.place(tie, cx - widest / 2 - 0.8, ty)
                column_ties.append((cx - 0.5, ty + tie_metal[1], cx + 0.5, ty + tie_metal[3]))
                unit = Mos(canvas, self.kit, "sg13_hv_nmos", w, l, ng, cx - widest / 2, y)
                for role, bus in ((outer, buses[k]), (inner, buses[k + 1])):
                    strap = unit.straps[role]
                    canvas.box("m2", min(bus[0], strap[0]), strap[1], max(bus[1], strap[2]), strap[3])
                    canvas.via("m2", (bus[0], strap[1], bus[1], strap[3]))
                canvas.stack((cx - 0.6, unit.gate[1], cx + 0.6, unit.gate[3]), "m2", "m4")
                gates.append(unit.gate)
            canvas.box("m4", cx - 0.6, gates[0][1], cx + 0.6, top + 0.8)
            for side in (-1, 1):
                canvas.box("m1", cx + side * (widest / 2 + 0.45), column_ties[0][1], cx + side * (widest / 2 + 0.85),
                           column_ties[-1][3])
            ties.append(column_ties[0])
        canvas.box("m1", buses[0][0], ties[0][1], buses[-1][1], ties[0][3])
        gate = (middles[0] - 0.6, top + 0.2, middles[-1] + 0.6, top + 0.8)
        canvas.box("m4", *gate)
        canvas.box("tgo", buses[0][0], y0, buses[-1][1], top)

        # terminal bands: the first terminal on TopMetal1 over the lower devices, the other on TopMetal2 over the
        # upper ones, each at most 20 um tall to stay below the top metals' slit width
        rows_top = top - 1.15
        band = min(20.0, (rows_top - first - 6.0) / 2)
        bands = ((first, first + band), (rows_top - 3.0 - band, rows_top - 3.0))
        return {"buses": buses, "middles": middles, "gate": gate, "top": top + 1.0, "bottom": y0, "ties": ties,
                "bands": bands}

    def draw_buses(self, block, bottom, top, skip=()):
        """Every bus on Metal3 and Metal4 up to the gate joiner, the two outer ones whole on Metal3 to Metal5,
        where they meet the bank's capacitors, and each bus up to its terminal band but those in skip.

        The bands and their pads keep 1.3 um inside the outer buses' outer edges, so TopMetal1 and TopMetal2 stay
        clear of the caps' own top metal beside them (TM1.b, TM2.b)."""
        canvas = self.canvas
        buses = block["buses"]
        for bus in buses[1:-1]:
            canvas.box("m3", bus[0], bottom, bus[1], top)
            canvas.stack((bus[0], bottom, bus[1], block["gate"][1] - 0.5), "m3", "m4")
        for bus in (buses[0], buses[-1]):
            canvas.stack((bus[0], bottom, bus[1], top), "m3", "m5")
        for parity, (y0, y1), metal in ((0, block["bands"][0], "tm1"), (1, block["bands"][1], "tm2")):
            canvas.box(metal, buses[parity][0] + 1.3, y0, buses[-1][1] - 1.3, y1)
            for j in range(parity, len(buses), 2):
                if j not in skip:
                    lower = "m5" if j in (0, len(buses) - 1) else "m4"
                    canvas.stack((buses[j][0] + 1.3, y0, buses[j][1] - 1.3, y1), lower, metal)

    # bank feeds: each resistor stands above its switch block, its lower head on the switch's net (a bus, or the
    # gate joiner), its upper head on a mode line; a resistor between two lines taps both

    def bank_feeds(self, bank, block, buses, y_r, reach):
        canvas = self.canvas
        wires_of = ("REST", "MODE_B", "MODE_I")
        middle = block["middles"][len(block["middles"]) // 2]
        places, used, far = {}, collections.Counter(), 0
        for name, device in bank.items():
            if device.model not in ("rhigh", "rppd"):
                continue
            own = [net for net in device.nodes[:2] if net not in wires_of]
            if own:
                offset = {"GATE": 0.0}.get(own[0], -6.0 if own[0] in buses and buses[own[0]][0] < middle else 6.0)
                places[name] = middle + offset + 3.0 * used[own[0]] * (1 if offset >= 0 else -1)
                used[own[0]] += 1
            else:
                places[name] = middle + (-20.0 if far % 2 == 0 else 20.0)
                far += 1
        heads = {name: self.resistor(bank[name].model, bank[name], x - bank[name].size("w") / 2, y_r)
                 for name, x in places.items()}
        tallest = max(high[3] for _, high in heads.values())
        lines = sorted({net for name in heads for net in bank[name].nodes[:2] if net in wires_of}, key=wires_of.index)
        wires = {net: (tallest + 2.0 + 2.4 * k, tallest + 3.2 + 2.4 * k) for k, net in enumerate(lines)}
        for net, (w0, w1) in wires.items():
            span = (middle - 24.0, middle + 24.0) if net == "REST" else (-reach, reach)
            canvas.box("m3", span[0], w0, span[1], w1)
        joiner = block["gate"]
        for name, (low, high) in heads.items():
            first, second = bank[name].nodes[:2]
            own = first if first not in wires_of else second if second not in wires_of else None
            lines_here = [net for net in (first, second) if net in wires_of]
            if own == "GATE":
                canvas.via("m1", low)
                canvas.stack(low, "m2", "m4")
                canvas.box("m4", low[0], joiner[1], low[2], low[3])
            elif own:
                bus = buses[own]
                canvas.via("m1", low)
                canvas.box("m2", min(low[0], bus[0]), joiner[3] + 1.0, max(low[2], bus[1]), joiner[3] + 2.0)
                canvas.box("m2", low[0], joiner[3] + 1.0, low[2], low[3])
                canvas.via("m2", (bus[0], joiner[3] + 1.0, bus[1], joiner[3] + 2.0))
                canvas.box("m3", bus[0], block["bands"][1][1], bus[1], joiner[3] + 2.0)
            else:
                self.tap(low, sum(wires[lines_here[0]]) / 2, offset=-1.5 if places[name] < middle else 1.5)
            self.tap(high, sum(wires[lines_here[-1]]) / 2)
        return wires

    def ground_plates(self, side, y0):
        """One of the secondary bank's ground-side caps outside the mode lanes, its VSS plate out to the ring;
        returns the MIM box and its pad."""
        a, cgnd = self.a, self.secondary["XCgnd"]
        mim = self.cap(cgnd, self.left(side, self.a_cgnd, cgnd.size("w")), y0)
        self.canvas.box("m5", mim[0] - 0.6, mim[1] - 0.6, mim[2] + 0.6, mim[3] + 0.6)
        self.box("m5", side, self.a_cgnd + cgnd.size("w"), y0 + 10.0, a["ring"][1], y0 + 20.0)
        self.stack(side, a["ring"][0], y0 + 10.0, a["ring"][1], y0 + 20.0, "m5", "tm1")
        return mim, self.top_plate(mim)

    # primary bank: its switch on the centre line between its caps, its feeds above; two of the secondary bank's
    # ground-side caps at the sides

    def draw_primary(self, y0):
        canvas, a = self.canvas, self.a
        bank = self.primary
        cp, sw = bank["XCp"], bank["XMsw"]
        self.lanes_mode = {"MODE_B": (a["dp"][1] + 1.0, a["dp"][1] + 2.5), "MODE_I": (a["dp"][1] + 3.5, a["dp"][1] + 5.0)}
        self.a_cgnd = a["dp"][1] + 7.0
        if self.a_cgnd + self.secondary["XCgnd"].size("w") + 1.0 > a["ring"][0]:
            raise SystemExit("the secondary bank's ground-side caps do not fit inside the ring")
        block = self.switch(sw, y0, 5)
        buses = block["buses"]
        tie = block["ties"][2]
        canvas.stack(tie, "m1", "m5")
        cx = (tie[0] + tie[2]) / 2
        canvas.box("m5", tie[0], self.vss_band[0], tie[2], tie[3])
        canvas.stack((cx - 1.0, self.vss_band[0], cx + 1.0, self.vss_band[1]), "m5", "tm1")
        wires = self.bank_feeds(bank, block, {"SP": buses[2], "SN": buses[3]}, block["top"] + 1.5, a["lanes"]["VG_AB"][1])

        # series caps beside the switch: bottom plates on the outer buses, top plates out to the drain trunks
        for side, bus in ((-1, buses[0]), (1, buses[-1])):
            inner = abs(bus[0] if side < 0 else bus[1]) + 0.5
            mim = self.cap(cp, self.left(side, inner, cp.size("w")), y0 + 1.2)
            canvas.box("m5", mim[0] - 0.6, mim[1] - 0.6, mim[2] + 0.6, mim[3] + 0.6)
            pad = self.top_plate(mim)
            self.box("tm2", side, abs(pad[0] if side < 0 else pad[2]) - 2.0, pad[3] - 10.0, a["dp"][1], pad[3])
        self.draw_buses(block, block["bottom"], block["top"] - 0.5)
        self.mode_wires = wires
        self.ground = {side: self.ground_plates(side, y0) for side in (-1, 1)}
        top = max(wires["MODE_I"][1], y0 + 1.2 + cp.size("l"), y0 + self.secondary["XCgnd"].size("l")) + 2.0
        return top

    # secondary bank: its switch between the gate hold cap (left) and the output cap (right), its feeds above, and
    # two more ground-side caps at the sides; SB runs to all four on a TopMetal1 band under the bank

    def draw_secondary(self, y0):
        canvas, a = self.canvas, self.a
        bank = self.secondary
        cgnd, cout, cgate, sw = bank["XCgnd"], bank["XCout"], bank["XCgate"], bank["XMsw"]
        if cgnd.m != 4:
            raise SystemExit("the drawing places four ground-side caps")
        band = (y0, y0 + 4.0)
        row = band[1] + 2.0
        centre = (cgate.size("w") + 3.0 - cout.size("w") - 0.5) / 2
        block = self.switch(sw, row, 3, centre=centre)
        buses = block["buses"]
        gate_mim = self.cap(cgate, buses[0][0] - 3.0 - cgate.size("w"), row + 1.2)
        out_mim = self.cap(cout, buses[-1][1] + 0.5, row + 1.2)
        if gate_mim[0] < -a["dp"][0] + 1.0 or out_mim[2] > a["dp"][0] - 1.0:
            raise SystemExit("the secondary bank does not fit between the drain trunks")
        canvas.box("m5", gate_mim[0] - 0.6, gate_mim[1] - 0.6, gate_mim[2] + 0.6, gate_mim[3] + 0.6)
        canvas.box("m5", out_mim[0] - 0.6, out_mim[1] - 0.6, out_mim[2] + 0.6, out_mim[3] + 0.6)

        # the switch's substrate ties on Metal1 over to the gate hold cap's VSS plate
        ties = block["ties"][0]
        canvas.box("m1", gate_mim[0] + 2.0, ties[1], buses[0][0], ties[3])
        canvas.stack((gate_mim[0] - 0.6, ties[1] - 0.2, gate_mim[0] + 2.0, ties[3] + 0.2), "m1", "m5")
        canvas.box("m5", gate_mim[0] - 0.6, ties[1] - 0.2, gate_mim[0] + 2.0, gate_mim[1])

        wires = self.bank_feeds(bank, block, {"SA": buses[1], "SB": buses[2]}, block["top"] + 1.5, a["dp"][1] + 6.0)
        self.draw_buses(block, block["bottom"], block["top"] - 0.5)

        # SB: its TopMetal1 band down to a band under the bank, which reaches all four ground-side caps
        ground = {side: self.ground_plates(side, row) for side in (-1, 1)}
        canvas.box("tm1", -self.a_cgnd - 40.0, band[0], self.a_cgnd + 40.0, band[1])
        sb = buses[0]
        canvas.box("tm1", sb[0] + 1.3, band[0], sb[1] - 1.3, block["bands"][0][1])
        for side in (-1, 1):
            for mim, pad in (self.ground[side], ground[side]):
                cx = (pad[0] + pad[2]) / 2
                y = band[0] if mim[1] > band[0] else band[1]
                canvas.box("tm2", cx - 4.0, min(y, pad[1] + 2.0), cx + 4.0, max(y, pad[3] - 2.0) if mim[1] < band[0] else pad[1] + 2.0)
                canvas.box("tm2", cx - 4.0, band[0], cx + 4.0, band[1])
                canvas.cuts("tv2", cx - 3.5, band[0] + 0.5, cx + 3.5, band[1] - 0.5)

        # the gate hold cap over to the gate joiner
        gate_pad = self.top_plate(gate_mim)
        joiner = block["gate"]
        island = (block["middles"][0] - 1.2, joiner[1] - 0.5, block["middles"][0] + 1.2, joiner[3] + 1.9)
        canvas.stack(island, "m4", "tm2")
        canvas.box("tm2", gate_pad[0], island[1], island[2], island[3])
        canvas.box("tm2", gate_pad[0], gate_pad[3] - 2.0, gate_pad[2], island[3])
        self.out_pad = self.top_plate(out_mim)

        # mode lines from the primary bank's wires up beside the drain trunks
        for side in (-1, 1):
            for name, lane in self.lanes_mode.items():
                self.box("m4", side, lane[0], self.mode_wires[name][0], lane[1], wires[name][1])
                for wire in (self.mode_wires[name], wires[name]):
                    self.stack(side, lane[0], wire[0], lane[1], wire[1], "m3", "m4")
        return max(wires["MODE_I"][1], out_mim[3] + 0.6, row + cgnd.size("l")) + 2.0

    # ring, trunks and ports

    def draw(self):
        self.plan()
        canvas, a = self.canvas, self.a
        top = self.draw_bottom()
        self.row_gap = (top + 1.5, top + 4.5)
        caps = self.draw_caps(top + 6.5)
        channel = self.draw_channel(caps + 3.0)
        self.stage_bottom = channel
        stage = self.draw_stage(channel)
        primary = self.draw_primary(stage + 1.5)
        top = self.draw_secondary(primary + 2.0) + RING
        ring = a["ring"]
        for side in (-1, 1):
            self.box("tm1", side, ring[0], 0.0, ring[1], top)
            self.box("tm2", side, a["dp"][0], self.stage_bottom, a["dp"][1], top)
            canvas.label("DP" if side < 0 else "DN", "tm2", side * sum(a["dp"]) / 2, top - 2.0)
        canvas.box("tm1", -ring[1], 0.0, ring[1], RING)
        canvas.box("tm1", -ring[1], top - RING, ring[1], top)
        canvas.label("VSS", "tm1", 0.0, RING / 2)
        canvas.label("OUT", "tm2", (self.out_pad[0] + self.out_pad[2]) / 2, (self.out_pad[1] + self.out_pad[3]) / 2)
        for name in ("MODE_I", "MODE_B"):
            canvas.label(name, "m3", -ring[0] + 2.0, sum(self.mode_wires[name]) / 2)
        self.top = top
        return canvas.cell

    # resistance of the drawn buses, for the top level, which extracts capacitance only; each piece is weighted by
    # the square of the share of the current it carries, so it dissipates what the distributed bus does

    def path_resistance(self):
        a, f = self.a, self.f
        w3 = a["m3"][1] - a["m3"][0]
        stripes3, stripes1 = self.n3 // 2, self.n1 // 2 + 1
        cut_row = lambda width: int((width - 0.19) / 0.48) + 1
        checks = self.checks

        # a stripe's current leaves it only under its Metal2 strap, so its Metal1 carries at most the share
        # collected beyond the strap's edge, (f / 2 + gap / 2) / f of the stripe's current
        beyond = (f / 2 + GAP_XP / 2) / f

        # drain: a row's stripes and cuts, its strip half way along to the trunk, then the trunk to the port
        stripe = SHEET["m1"] * (f / 2) / self.stripe_m3 / 3
        cuts = CUT_OHM["via1"] / (stripes3 * cut_row(f / 2 - 0.4)) + CUT_OHM["via2"] / (cut_row(w3) * 4)
        strip = 1.0 / (1.0 / sheet("tm1", w3 / 2 + 12.0, 2.15) + 1.0 / sheet("tm2", w3 / 2 + 12.0, 2.15))
        row = stripe / stripes3 + cuts + strip / 3
        trunk = sheet("tm2", self.top - sum(self.drain_groups[0]) / 2, a["dp"][1] - a["dp"][0])
        drain = row / ROWS + trunk / 3
        checks.append(("cascode drain, Metal1 stripe beyond its strap", self.stripe_m3 * DENSITY["m1"],
                       beyond * PEAK_MA / ROWS / stripes3, beyond * MEAN_MA / ROWS / stripes3))
        checks.append(("drain strip of one row, TopMetal1 and TopMetal2", 2.15 * (DENSITY["tm1"] + DENSITY["tm2"]), PEAK_MA / ROWS))
        checks.append(("drain trunk, TopMetal2", (a["dp"][1] - a["dp"][0]) * DENSITY["tm2"], PEAK_MA))

        # source: M1's stripes and cuts, its stack to TopMetal1, the sheet to the centre strips
        w1 = a["m1"][1] - a["m1"][0]
        stripe = SHEET["m1"] * (f / 2) / self.stripe_m1 / 3
        cuts = CUT_OHM["via1"] / (stripes1 * cut_row(f / 2 - 0.4)) + sum(
            CUT_OHM[cut] / (cut_row(w1) * 4) for cut in ("via2", "via3", "via4")) + CUT_OHM["tv1"] / int(w1 / 0.84)
        row = stripe / stripes1 + cuts
        sheet_run = sheet("tm1", w1 / 2 + a["m1"][0], (self.rows[-1] - self.rows[0]) / 2)
        source = row / ROWS + sheet_run / 3
        checks.append(("M1 source, Metal1 stripe beyond its strap", self.stripe_m1 * DENSITY["m1"],
                       beyond * PEAK_MA / ROWS / stripes1, beyond * MEAN_MA / ROWS / stripes1))
        checks.append(("M1 source of one row, TopVia1", int(w1 / 0.84) * CUT_MA["tv1"], PEAK_MA / ROWS))

        # ground: the TopMetal2 strips across the centre line, which carry the differential return
        count = len(range(int(self.rows[0]), int(self.rows[-1]), 14))
        ground = sheet("tm2", 2 * a["m1"][1], 8.0 * max(count, 1))
        checks.append(("centre strips, TopMetal2", 8.0 * max(count, 1) * DENSITY["tm2"], PEAK_MA))
        return {"drain_p": drain, "drain_n": drain, "source": source, "ground": ground}

    def write_paths(self, path, results):
        lines = ["* generated by layout/draw_core.py from the drawn buses of pa_core; edit the script, not this file",
                 "* ohms, weighted by the square of each piece's share of the current"]
        for name in ("drain_p", "drain_n", "source", "ground"):
            lines.append(f".param pa_core_r_{name} = {results[name]:.4f}")
        Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default=ROOT / "cells", type=Path)
    parser.add_argument("--out", default=ROOT / "build/layout/pa_core.gds", type=Path)
    parser.add_argument("--paths", default=ROOT / "cells/pa_core_paths.sp", type=Path)
    args = parser.parse_args()
    core = Core(args.cells)
    cell = core.draw()
    results = core.path_resistance()
    core.write_paths(args.paths, results)
    library = gdstk.Library("pa_core", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    box = cell.bounding_box()
    print(f"pa_core {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um")
    for name, value in results.items():
        print(f"r_{name} = {value * 1000:.1f} mohm")
    for what, capacity, peak, *mean in core.checks:
        line = f"{what}: rated {capacity:.3g} mA, peak {peak:.3g} mA"
        if mean:
            line += f", mean {mean[0]:.3g} mA"
        if mean and capacity < mean[0]:
            line += " (over its rating for the mean)"
        elif capacity < peak:
            line += " (over its rating at the peak" + (", within it for the mean)" if mean else ")")
        print(line)


if __name__ == "__main__":
    main()
