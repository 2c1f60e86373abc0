#!/usr/bin/env python3
"""Draw kiln_strip (pixels 0 to 3 over the sense amplifier) into build/gds/kiln_strip.gds."""

import argparse
import itertools
import os
import sys

import gdstk

# layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

GRID = 0.005
PITCH = 20.0
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.2
VIA = 0.19
PAD = 0.29
STUB = 0.16
RISER = 0.26
LINE = 0.3
EDGE_MARGIN = 0.4

# column lines on Metal4, fixed x in every tile
COLUMN_X = {
    "vq": 0.8, "arm_hb": 1.8, "off_h": 2.8, "vcas": 3.8, "gate": 4.8, "rst_b": 5.8,
    "vddh": 6.8, "vdd": 7.8, "vss": 12.5, "bl": 19.3,
}
# the bitline keeps 2 um from every other line, and is narrow, because its capacitance divides the read signal
BITLINE_CLEAR = 2.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# kit PCells through the klayout module

class Kit:
    def __init__(self):
        root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
        sys.path[:0] = [root, os.path.join(root, "pycell4klayout-api/source/python")]
        import klayout.db as db
        sys.modules.setdefault("pya", db)
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.db = db
        self.library = db.Library.library_by_name("SG13_dev")
        self.cache = {}

    def shapes(self, pcell, params):
        """Flat polygons of one PCell variant as (layer, datatype, points), labels dropped."""
        key = (pcell, tuple(sorted(params.items())))
        if key in self.cache:
            return self.cache[key]
        db = self.db
        declaration = self.library.layout().pcell_declaration(pcell)
        values = {p.name: p.default for p in declaration.get_parameters()}
        values.update(params)
        layout = db.Layout()
        layout.dbu = 0.001
        variant = layout.add_pcell_variant(self.library, declaration.id(), values)
        polygons = []
        for index in layout.layer_indices():
            info = layout.get_info(index)
            shapes = layout.begin_shapes(variant, index)
            while not shapes.at_end():
                shape = shapes.shape()
                if not shape.is_text() and (shape.is_box() or shape.is_polygon() or shape.is_path()):
                    polygon = shape.polygon.transformed(shapes.trans())
                    points = [(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point_hull()]
                    polygons.append((info.layer, info.datatype, points))
                shapes.next()
        self.cache[key] = polygons
        return polygons


def bounds(polygons, layers=None):
    xs, ys = [], []
    for layer, datatype, points in polygons:
        if layers is None or (layer, datatype) in layers:
            xs += [p[0] for p in points]
            ys += [p[1] for p in points]
    return min(xs), min(ys), max(xs), max(ys)


def distinct_boxes(polygons, layer):
    found = []
    for lay, datatype, points in polygons:
        if (lay, datatype) == layer:
            xs = [p[0] for p in points]
            ys = [p[1] for p in points]
            item = (round(min(xs), 3), round(min(ys), 3), round(max(xs), 3), round(max(ys), 3))
            if item not in found:
                found.append(item)
    return sorted(found)


# devices

class Device:
    """One device of a row, with its terminals as (net, x, y, direction) in its own frame."""

    def __init__(self, kind, nets, **params):
        self.kind = kind
        self.nets = nets
        self.params = params
        self.polygons = []
        self.terminals = []

    def build(self, kit):
        if self.kind == "space":
            return
        if self.kind in ("ptap", "ntap"):
            self._tap()
        elif self.kind == "rhigh":
            self._resistor(kit)
        else:
            self._mos(kit)
        if self.params.get("flip"):
            # upside down: the gate contact below, sources and drains reaching up
            turn = {"up": "down", "down": "up"}
            self.polygons = [(lay, dt, [(x, -y) for x, y in pts]) for lay, dt, pts in self.polygons]
            self.terminals = [(net, x, -y, turn[way]) for net, x, y, way in self.terminals]
        x0, y0, _, _ = self.core()
        self.polygons = [(lay, dt, [(x - x0, y - y0) for x, y in pts]) for lay, dt, pts in self.polygons]
        self.terminals = [(net, x - x0, y - y0, way) for net, x, y, way in self.terminals]

    def core(self):
        layers = {ACTIV, GATPOLY, METAL1, POLYRES, EXTBLOCK, SALBLOCK, PSD, NSD}
        if self.kind in ("nmos", "pmos", "nmosHV", "pmosHV"):
            layers = {ACTIV, GATPOLY, METAL1}
        return bounds(self.polygons, layers)

    def _mos(self, kit):
        params = {"w": self.params["w"], "l": self.params["l"]}
        self.polygons = list(kit.shapes(self.kind, params))
        strips = distinct_boxes(self.polygons, METAL1)
        gates = distinct_boxes(self.polygons, GATPOLY)
        if len(strips) != 2 or len(gates) != 1:
            raise SystemExit(f"{self.kind} {params}: expected two contact strips and one gate")
        activ_top = bounds(self.polygons, {ACTIV})[3]
        for net, strip in zip((self.nets["d"], self.nets["s"]), strips):
            self.terminals.append((net, (strip[0] + strip[2]) / 2, strip[1], "down"))

        # gate contact above the channel
        # The contact sits 0.22 um above Activ, not the 0.14 of Cnt.e, so that its Metal1 pad
        # clears the corners of the contact strips of a 0.13 um device by 0.18 um.
        gx0, gy0, gx1, gy1 = gates[0]
        x = snap((gx0 + gx1) / 2)
        cont_bottom = activ_top + 0.22
        head = max(0.30, gx1 - gx0)
        self.polygons.append((*GATPOLY, _rect(gx0, gy1 - 0.01, gx1, cont_bottom + 0.23)))
        self.polygons.append((*GATPOLY, _rect(x - head / 2, cont_bottom - 0.07, x + head / 2, cont_bottom + 0.23)))
        self.polygons.append((*CONT, _rect(x - 0.08, cont_bottom, x + 0.08, cont_bottom + 0.16)))
        self.polygons.append((*METAL1, _rect(x - 0.08, cont_bottom - 0.05, x + 0.08, cont_bottom + 0.21)))
        self.terminals.append((self.nets["g"], x, cont_bottom + 0.21, "up"))

    def _resistor(self, kit):
        params = {"w": self.params["w"], "l": self.params["l"], "b": str(self.params.get("b", 0))}
        polygons = kit.shapes("rhigh", params)
        # lay the body along x, contacts at the right end or, with left=True, at the left end
        if self.params.get("left"):
            self.polygons = [(lay, dt, [(y, -x) for x, y in pts]) for lay, dt, pts in polygons]
        else:
            self.polygons = [(lay, dt, [(-y, x) for x, y in pts]) for lay, dt, pts in polygons]
        pads = distinct_boxes(self.polygons, METAL1)
        if len(pads) != 2:
            raise SystemExit(f"rhigh {params}: expected two contact pads")
        if abs(pads[0][0] - pads[1][0]) < 1.0:
            pads.sort(key=lambda pad: pad[1])
            ways = ("down", "up")
        else:
            ways = ("down", "down")
        for net, pad, way in zip((self.nets["a"], self.nets["b"]), pads, ways):
            x = snap((pad[0] + pad[2]) / 2)
            self.terminals.append((net, x, pad[1] if way == "down" else pad[3], way))

    def _tap(self):
        width, height = 0.36, 0.64
        self.polygons = [
            (*ACTIV, _rect(0, 0, width, height)),
            (*CONT, _rect(0.1, 0.07, 0.26, 0.23)),
            (*CONT, _rect(0.1, 0.41, 0.26, 0.57)),
            (*METAL1, _rect(0.1, 0.02, 0.26, 0.62)),
        ]
        if self.kind == "ptap":
            self.polygons.append((*PSD, _rect(-0.1, -0.1, width + 0.1, height + 0.1)))
        self.terminals = [(self.nets["t"], 0.18, 0.02, "down")]


def _rect(x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


def mos(kind, d, g, s, w, l, flip=False):
    return Device(kind, {"d": d, "g": g, "s": s}, w=w, l=l, flip=flip)


def tap(kind, net):
    return Device(kind, {"t": net})


def space(width):
    return Device("space", {}, width=width)


# rows and channels

class Row:
    def __init__(self, style, devices, gap, start=0.5, well=None):
        self.style = style      # nlv, plv, nhv, phv or res
        self.devices = devices
        self.gap = gap
        self.start = start
        self.well = well


class Tile:
    """A 20 um wide tile: rows of devices, net tracks on Metal2 between them, risers on Metal3."""

    def __init__(self, name, rows, ports_left=(), full_width=(), riser_x=None, feol_gap=0.9):
        self.name = name
        self.rows = rows
        self.ports_left = set(ports_left)
        self.full_width = set(full_width)
        self.riser_x = dict(riser_x or {})
        self.feol_gap = feol_gap
        self.cell = gdstk.Cell(name)
        self.tracks = {}        # net -> list of (y, x0, x1)
        self.labels = {}        # net -> (layer, x, y) for the top cell
        self.wire = {}          # net -> um of Metal1, Metal2 and Metal3

    def draw(self, kit, capacitors=()):
        cell = self.cell
        for row in self.rows:
            for device in row.devices:
                device.build(kit)

        # x placement
        for row in self.rows:
            x = row.start
            row.placed = []
            for device in row.devices:
                if device.kind == "space":
                    x += device.params["width"]
                    continue
                x0, _, x1, _ = device.core()
                row.placed.append((device, snap(x)))
                x += (x1 - x0) + row.gap
            row.devices = [device for device, _ in row.placed]
            if x - row.gap > PITCH - 0.15:
                raise SystemExit(f"{self.name}: a row is {x - row.gap:.2f} um long")

        # terminals by channel part: channel c lies below row c, gates reach up, sources and drains down
        parts = {}
        for index, row in enumerate(self.rows):
            for device, x in row.placed:
                for net, tx, ty, way in device.terminals:
                    channel = index if way == "down" else index + 1
                    parts.setdefault((channel, way), {}).setdefault(net, []).append((snap(x + tx), ty, index, way))

        # a net met from both sides of one channel and nowhere else takes one lane between the two parts
        for channel in range(len(self.rows) + 1):
            below = parts.get((channel, "up"), {})
            above = parts.get((channel, "down"), {})
            for net in sorted(set(below) & set(above)):
                elsewhere = any(net in nets for key, nets in parts.items() if key[0] != channel)
                if net in COLUMN_X or net in self.riser_x or elsewhere:
                    continue
                middle = parts.setdefault((channel, "mid"), {})
                middle[net] = below.pop(net) + above.pop(net)

        # risers for nets seen in several parts, busiest nets first, each near the middle of its terminals
        seen = {}
        for key, nets in parts.items():
            for net, terminals in nets.items():
                seen.setdefault(net, []).extend(t[0] for t in terminals)
        groups = {net: sum(net in nets for nets in parts.values()) for net in seen}
        free = [x for x in _riser_grid() if all(abs(x - fixed) > 0.5 for fixed in self.riser_x.values())]
        for net in sorted(seen, key=lambda name: (-len(seen[name]), name)):
            if net in COLUMN_X or net in self.riser_x or groups[net] < 2:
                continue
            if not free:
                raise SystemExit(f"{self.name}: no riser left for {net}")
            middle = sum(seen[net]) / len(seen[net])
            self.riser_x[net] = min(free, key=lambda x: abs(x - middle))
            free.remove(self.riser_x[net])

        # tracks: nets of one part share a track where their spans leave room
        slots = {}
        for key, nets in parts.items():
            spans = []
            for net, terminals in nets.items():
                reach = [t[0] for t in terminals]
                if net in COLUMN_X:
                    reach.append(COLUMN_X[net])
                if net in self.riser_x:
                    reach.append(self.riser_x[net])
                x0, x1 = min(reach) - 0.2, max(reach) + 0.2
                if x1 - x0 < 0.8:
                    x1 = x0 + 0.8
                if net in self.full_width:
                    x0, x1 = 0.0, PITCH
                elif net in self.ports_left:
                    x0 = 0.0
                spans.append((x0, x1, net))
            if key[1] == "mid":
                slots[key] = [[span] for span in _crossing_free(spans, nets)]
                continue
            lanes = []
            for x0, x1, net in sorted(spans):
                for lane in lanes:
                    if lane[-1][1] + 0.45 <= x0:
                        lane.append((x0, x1, net))
                        break
                else:
                    lanes.append([(x0, x1, net)])
            slots[key] = lanes

        # y placement, bottom up
        y = EDGE_MARGIN
        row_top = None
        feol_top = None
        lane_y = {}
        for index in range(len(self.rows) + 1):
            if row_top is not None:
                y = max(y, row_top + 0.45)
            for way in ("up", "mid", "down"):
                for lane, _ in enumerate(slots.get((index, way), [])):
                    lane_y[(index, way, lane)] = snap(y)
                    y += TRACK_PITCH
            if index == len(self.rows):
                break
            row = self.rows[index]
            base = y - TRACK_PITCH + 0.5 if slots.get((index, "down")) else y
            feol_low = min(bounds(d.polygons)[1] for d in row.devices)
            if feol_top is not None:
                previous = self.rows[index - 1].well
                gap = self.feol_gap + (1.2 if row.well and previous and row.well != previous else 0.0)
                base = max(base, feol_top + gap - feol_low)
            row.base = snap(base)
            row_top = row.base + max(bounds(d.polygons, {METAL1})[3] for d in row.devices)
            feol_top = row.base + max(bounds(d.polygons)[3] for d in row.devices)
            y = row_top + 0.45
        self.height = snap(max(y - TRACK_PITCH + EDGE_MARGIN + 0.15, feol_top + 1.0))

        # devices
        for row in self.rows:
            for device, x in row.placed:
                for layer, datatype, points in device.polygons:
                    cell.add(gdstk.Polygon([(snap(px + x), snap(py + row.base)) for px, py in points],
                                           layer=layer, datatype=datatype))
            self._row_layers(row)

        # capacitors sit over the devices; their top plates come down to an island on Metal4
        islands = {}
        for capacitor in capacitors:
            net, island = capacitor.draw(kit, cell)
            islands[net] = island

        # stubs and tracks
        riser_ys = {}
        for (channel, way), lanes in slots.items():
            for lane, spans in enumerate(lanes):
                yt = lane_y[(channel, way, lane)]
                for x0, x1, net in spans:
                    # terminals of one net that land close together share a pad and a via
                    xs = sorted(t[0] for t in parts[(channel, way)][net])
                    landed = []
                    for x in xs:
                        if landed and x - landed[-1][-1] < 0.55:
                            landed[-1].append(x)
                        else:
                            landed.append([x])
                    for group in landed:
                        box(cell, METAL1, group[0] - PAD / 2, yt - PAD / 2, group[-1] + PAD / 2, yt + PAD / 2)
                        square(cell, VIA1, group[0], yt, VIA)
                    for x, ty, row_index, reach in parts[(channel, way)][net]:
                        base = self.rows[row_index].base
                        if reach == "down":
                            box(cell, METAL1, x - STUB / 2, yt, x + STUB / 2, base + ty + 0.01)
                        else:
                            box(cell, METAL1, x - STUB / 2, base + ty - 0.01, x + STUB / 2, yt)
                        self.wire.setdefault(net, [0.0, 0.0, 0.0])[0] += abs(base + ty - yt)
                    if net in COLUMN_X:
                        _stack(cell, COLUMN_X[net], yt)
                    if net in self.riser_x:
                        square(cell, VIA2, self.riser_x[net], yt, VIA)
                        riser_ys.setdefault(net, []).append(yt)
                    box(cell, METAL2, x0, yt - TRACK_WIDTH / 2, x1, yt + TRACK_WIDTH / 2)
                    self.wire.setdefault(net, [0.0, 0.0, 0.0])[1] += x1 - x0
                    self.tracks.setdefault(net, []).append((yt, x0, x1))

        # risers
        for net, x in self.riser_x.items():
            ys = riser_ys.get(net, []) + ([islands[net][1]] if net in islands else [])
            box(cell, METAL3, x - RISER / 2, min(ys) - 0.15, x + RISER / 2, max(ys) + 0.15)
            self.wire.setdefault(net, [0.0, 0.0, 0.0])[2] += max(ys) - min(ys)

        # label spots for the top cell
        for net, tracks in self.tracks.items():
            yt, x0, x1 = min(tracks)
            self.labels[net] = (METAL2, x0 + 0.15, yt)

    def column_lines(self, nets):
        for net in nets:
            x = COLUMN_X[net]
            width = 0.2 if net == "bl" else LINE
            box(self.cell, METAL4, x - width / 2, 0, x + width / 2, self.height)

    def _row_layers(self, row):
        cell = self.cell
        taps = [(d, x) for d, x in row.placed if d.kind in ("ptap", "ntap")]
        parts = [(d, x) for d, x in row.placed if d.kind not in ("ptap", "ntap")]

        def extent(items, layers, grow=0.0):
            boxes = []
            for device, x in items:
                shapes = [s for s in device.polygons if (s[0], s[1]) in layers]
                if shapes:
                    x0, y0, x1, y1 = bounds(shapes)
                    boxes.append((x0 + x - grow, y0 + row.base - grow, x1 + x + grow, y1 + row.base + grow))
            if not boxes:
                return None
            return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                    max(b[2] for b in boxes), max(b[3] for b in boxes))

        if row.style in ("plv", "phv"):
            # a tap inside ThickGateOx needs 0.62 of NWell around it
            well = _union(extent(parts, {NWELL}), extent(taps, {ACTIV}, 0.7 if row.style == "phv" else 0.4))
            box(cell, NWELL, *well)
            box(cell, PSD, *extent(parts, {PSD}))
        if row.style in ("nhv", "phv"):
            box(cell, THICKOX, *_union(extent(parts, {THICKOX}), extent(taps, {ACTIV}, 0.4)))
        else:
            for device, x in parts:
                if device.kind.endswith("HV"):
                    box(cell, THICKOX, *extent([(device, x)], {THICKOX}))


def _crossing_free(spans, nets):
    """Order the nets of a middle part so that no stub from above crosses one from below."""

    def clash(lower, upper):
        downs = [t[0] for t in nets[lower[2]] if t[3] == "down"]
        ups = [t[0] for t in nets[upper[2]] if t[3] == "up"]
        return any(abs(a - b) < 0.55 for a in downs for b in ups)

    for order in itertools.permutations(sorted(spans, key=lambda span: span[2])):
        if not any(clash(order[i], order[j]) for i in range(len(order)) for j in range(i + 1, len(order))):
            return order
    raise SystemExit(f"stubs cross in a shared channel: {[span[2] for span in spans]}")


def _union(a, b):
    if a is None:
        return b
    if b is None:
        return a
    return (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))


def _riser_grid():
    """Places for risers on Metal3: one between each pair of column lines, then every 0.6 um."""
    candidates = [snap(x + 0.5) for x in sorted(COLUMN_X.values())]
    candidates += [snap(8.8 + 0.6 * k) for k in range(19)]
    kept = []
    for x in candidates:
        clear = all(abs(x - c) > 0.45 for c in COLUMN_X.values()) and all(abs(x - k) > 0.55 for k in kept)
        clear = clear and abs(x - COLUMN_X["bl"]) >= BITLINE_CLEAR
        if clear and x < PITCH - 0.5:
            kept.append(x)
    return kept


def _stack(cell, x, y):
    """Metal2 track up to a Metal4 column line."""
    square(cell, VIA2, x, y, VIA)
    box(cell, METAL3, x - 0.14, y - 0.3, x + 0.14, y + 0.3)
    square(cell, VIA3, x, y, VIA)


class Capacitor:
    """cap_cmim with its bottom plate on the vss line and its top plate brought down beside it."""

    def __init__(self, top, width, height, x, y):
        self.top = top
        self.width = width
        self.height = height
        self.x = x
        self.y = y

    def island_x(self):
        return snap(self.x + self.width + 1.15)

    def draw(self, kit, cell):
        size = {"w": f"{self.width}u", "l": f"{self.height}u"}
        for layer, datatype, points in kit.shapes("cmim", size):
            cell.add(gdstk.Polygon([(snap(px + self.x), snap(py + self.y)) for px, py in points],
                                   layer=layer, datatype=datatype))

        # bottom plate to the vss line
        vss = COLUMN_X["vss"]
        for y in (self.y - 0.3, self.y + self.height + 0.3):
            square(cell, VIA4, vss, y, VIA)

        # top plate: TopMetal1 out past Metal5, TopVia1, Metal5 and Via4 down to a Metal4 island
        xi = self.island_x()
        yc = snap(self.y + self.height / 2)
        box(cell, TOPMETAL1, self.x + 0.38, yc - 0.82, xi + 0.63, yc + 0.82)
        square(cell, TOPVIA1, xi, yc, 0.42)
        square(cell, METAL5, xi, yc, 0.62)
        square(cell, VIA4, xi, yc, VIA)
        box(cell, METAL4, xi - 0.2, yc - 0.3, xi + 0.2, yc + 0.3)
        square(cell, VIA3, xi, yc, VIA)
        return self.top, (xi, yc)


# the two tiles

def pixel_tile():
    lv, hv = "0.13u", "0.45u"
    rows = [
        Row("phv", [
            mos("pmosHV", "cath", "arm_hb", "vddh", "2u", "0.4u"),
            mos("pmosHV", "cath", "rch_hb", "vddh", "1u", "0.4u"),
            mos("pmosHV", "rch_hb", "rch_h", "vddh", "0.3u", "2u"),
            mos("pmosHV", "rch_h", "rch_hb", "vddh", "0.3u", "2u"),
            tap("ntap", "vddh"),
        ], gap=0.9, well="vddh"),
        Row("nhv", [
            mos("nmosHV", "cath", "off_h", "vss", "0.5u", hv),
            mos("nmosHV", "cath", "vcas", "sn", "1u", hv),
            space(9.0),
            mos("nmosHV", "rch_hb", "rch", "vss", "2u", hv),
            tap("ptap", "vss"),
        ], gap=0.9),
        # d1b's capacitor, the recharge inverter and the level shifter's pull-down meet d1b in the
        # channel above this row
        Row("nlv", [
            mos("nmos", "vss", "d1b", "vss", "1u", "1u"),
            mos("nmos", "rch", "d1b", "vss", "0.3u", lv),
            mos("nmosHV", "rch_h", "d1b", "vss", "1u", hv),
            mos("nmos", "vss", "clrb", "vss", "1u", "0.5u"),
        ], gap=0.6),
        # det, inv and rch each meet in the channel between the two logic rows
        Row("plv", [
            mos("pmos", "inv", "sn", "vdd", "0.3u", lv, flip=True),
            mos("pmos", "sn", "inv", "vdd", "0.15u", "1u"),
            mos("pmos", "dl3", "inv", "vdd", "0.3u", lv),
            mos("pmos", "detb", "det", "dl3", "0.3u", lv),
            mos("pmos", "detb", "clrb", "vdd", "0.3u", lv),
            mos("pmos", "detb", "gate", "vdd", "0.3u", lv),
            mos("pmos", "det", "detb", "vdd", "0.3u", lv, flip=True),
            mos("pmos", "mem", "rst_b", "vdd", "0.3u", "1u"),
            mos("pmos", "clrb", "rch", "vdd", "0.3u", lv),
            mos("pmos", "d1b", "det", "vdd", "0.3u", lv),
            mos("pmos", "rch", "d1b", "vdd", "0.3u", lv, flip=True),
            tap("ntap", "vdd"),
        ], gap=0.5, well="vdd"),
        Row("nlv", [
            mos("nmos", "inv", "sn", "vss", "0.3u", lv),
            mos("nmos", "dl2", "inv", "vss", "0.3u", lv, flip=True),
            mos("nmos", "dl2", "det", "vss", "0.3u", lv, flip=True),
            mos("nmos", "dl1", "clrb", "dl2", "0.3u", lv, flip=True),
            mos("nmos", "detb", "gate", "dl1", "0.3u", lv, flip=True),
            mos("nmos", "det", "detb", "vss", "0.3u", lv),
            # the hold-off switch and its long device, with dhx kept in the channel below
            mos("nmos", "d1b", "det", "dhx", "0.3u", lv, flip=True),
            mos("nmos", "dhx", "vdd", "vss", "0.15u", "2.5u", flip=True),
            mos("nmos", "stk", "det", "vss", "1.2u", lv, flip=True),
            mos("nmos", "clrb", "rch", "dpx", "0.3u", lv, flip=True),
            mos("nmos", "dpx", "vdd", "vss", "0.15u", "1.2u", flip=True),
            tap("ptap", "vss"),
        ], gap=0.5),
        Row("res", [
            # contacts at the left end, far from the floating stk node, which the cathode's swing would pump
            Device("rhigh", {"a": "cath", "b": "vq"}, w="0.5u", l="11u", b=3, left=True),
            mos("nmos", "mem", "gate", "stk", "0.6u", lv),
            mos("nmos", "bl", "rsel", "mem", "0.3u", lv),
            tap("ptap", "vss"),
        ], gap=0.6),
    ]
    # The memory grows to the left up to the vdd line and stops short of the signal lines beyond
    # it. Its right edge stays where the island and the bitline's clearance want it.
    memory = Capacitor("mem", 8.0, 6.0, 8.6, 0.0)
    tile = Tile("kiln_pixel", rows, full_width=["rsel"], riser_x={"mem": memory.island_x()})
    return tile, memory


def sense_tile():
    lv = "0.13u"
    pair = lambda d, g: mos("nmos", d, g, "tail", "1u", "0.5u")
    latch_n = lambda d, g, s: mos("nmos", d, g, s, "0.5u", "0.2u")
    latch_p = lambda d, g: mos("pmos", d, g, "vdd", "0.5u", "0.2u")
    rows = [
        Row("res", [Device("rhigh", {"a": "vref", "b": "vrefi"}, w="0.5u", l="18.4u")], gap=0.6, start=0.17),
        Row("plv", [
            mos("pmos", "bl", "pre_b", "vdd", "1u", lv),
            mos("pmos", "hit", "outb", "vdd", "0.5u", lv),
            mos("pmos", "hit", "hitb", "vdd", "0.5u", lv),
            mos("pmos", "hitb", "outa", "vdd", "0.5u", lv),
            mos("pmos", "hitb", "hit", "vdd", "0.5u", lv),
            tap("ntap", "vdd"),
        ], gap=0.6, well="vdd"),
        # cross-coupled PMOS in ABBA with dummies, then the reset devices
        Row("plv", [
            mos("pmos", "vdd", "vdd", "vdd", "0.5u", "0.2u"),
            latch_p("outa", "outb"), latch_p("outb", "outa"),
            latch_p("outb", "outa"), latch_p("outa", "outb"),
            mos("pmos", "vdd", "vdd", "vdd", "0.5u", "0.2u"),
            mos("pmos", "outa", "sae", "vdd", "0.5u", lv),
            mos("pmos", "outb", "sae", "vdd", "0.5u", lv),
            mos("pmos", "nodea", "sae", "vdd", "0.5u", lv),
            mos("pmos", "nodeb", "sae", "vdd", "0.5u", lv),
            tap("ntap", "vdd"),
        ], gap=0.5, well="vdd"),
        # cross-coupled NMOS in ABBA with dummies, then the hold latch pull-downs
        Row("nlv", [
            mos("nmos", "vss", "vss", "vss", "0.5u", "0.2u"),
            latch_n("outa", "outb", "nodea"), latch_n("outb", "outa", "nodeb"),
            latch_n("outb", "outa", "nodeb"), latch_n("outa", "outb", "nodea"),
            mos("nmos", "vss", "vss", "vss", "0.5u", "0.2u"),
            mos("nmos", "hit", "outb", "set1", "0.5u", lv),
            mos("nmos", "set1", "hitb", "vss", "0.5u", lv),
            mos("nmos", "hitb", "outa", "clr1", "0.5u", lv),
            mos("nmos", "clr1", "hit", "vss", "0.5u", lv),
            tap("ptap", "vss"),
        ], gap=0.5),
        # input pair in ABBA with dummies, then the tail
        Row("nlv", [
            mos("nmos", "vss", "vss", "vss", "1u", "0.5u"),
            pair("nodea", "bl"), pair("nodeb", "vrefi"),
            pair("nodeb", "vrefi"), pair("nodea", "bl"),
            mos("nmos", "vss", "vss", "vss", "1u", "0.5u"),
            mos("nmos", "tail", "sae", "vss", "0.5u", "1u"),
            tap("ptap", "vss"),
        ], gap=0.6),
    ]
    reference = Capacitor("vrefi", 3.4, 3.4, 12.1, 0.0)
    tile = Tile("kiln_sense_amp", rows, ports_left=["pre_b", "sae", "vref", "hit"],
                riser_x={"vrefi": reference.island_x()})
    return tile, reference


def place_capacitor(tile, capacitor, rows):
    """Centre a capacitor over the given rows once their y is known."""
    low = tile.rows[rows[0]].base
    high = tile.rows[rows[1]].base
    capacitor.y = snap((low + high) / 2 - capacitor.height / 2)


def build(kit, output):
    library = gdstk.Library("kiln_strip", unit=1e-6, precision=1e-9)

    pixel, memory = pixel_tile()
    pixel.draw(kit, capacitors=[_Deferred(pixel, memory, (4, 5))])
    pixel.column_lines(list(COLUMN_X))

    sense, reference = sense_tile()
    sense.draw(kit, capacitors=[_Deferred(sense, reference, (2, 4))])
    sense.column_lines(["bl", "vdd", "vss"])

    top = gdstk.Cell("kiln_strip")
    top.add(gdstk.Reference(sense.cell, (0, 0)))
    labels = {}
    for index in range(4):
        y0 = sense.height + index * pixel.height
        top.add(gdstk.Reference(pixel.cell, (0, y0)))
        for net in ("cath", "rsel"):
            layer, x, y = pixel.labels[net]
            labels[f"{net}{index}"] = (layer, x, y + y0)
    for net in ("pre_b", "sae", "vref", "hit"):
        labels[net] = sense.labels[net]
    for net, x in COLUMN_X.items():
        y = 0.3 if net in ("bl", "vdd", "vss") else sense.height + 0.3
        labels[net] = (METAL4, x, y)
    for net, (layer, x, y) in sorted(labels.items()):
        square(top, (layer[0], 2), x, y, 0.2)
        top.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=2))
        top.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=25))

    library.add(top, pixel.cell, sense.cell)
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    library.write_gds(output)
    height = sense.height + 4 * pixel.height
    print(f"kiln_strip: {PITCH:.1f} x {height:.2f} um (pixel {pixel.height:.2f} um, "
          f"sense amplifier {sense.height:.2f} um) -> {output}")
    return pixel, sense


class _Deferred:
    def __init__(self, tile, capacitor, rows):
        self.tile = tile
        self.capacitor = capacitor
        self.rows = rows

    def draw(self, kit, cell):
        place_capacitor(self.tile, self.capacitor, self.rows)
        return self.capacitor.draw(kit, cell)


def plot(gds, png):
    """Write a small picture of the strip, as doc/strip_layout.png is made."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 200, 1100)
    print(f"plot -> {png}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/kiln_strip.gds")
    parser.add_argument("--wires", action="store_true", help="print the wire length of every net")
    parser.add_argument("--plot", metavar="PNG", help="also write a picture of the layout (doc/strip_layout.png)")
    args = parser.parse_args()
    kit = Kit()
    tiles = build(kit, args.out)
    if args.wires:
        for tile in tiles:
            for net, (m1, m2, m3) in sorted(tile.wire.items()):
                print(f"{tile.name:16s} {net:8s} Metal1 {m1:6.1f}  Metal2 {m2:6.1f}  Metal3 {m3:6.1f} um")
    if args.plot:
        plot(args.out, args.plot)


if __name__ == "__main__":
    main()
