# ============================================================================
# columns.py: gate-column generator for cells described as data
# ============================================================================

import dataclasses
import re
import tomllib
from pathlib import Path

import klayout.db as db

from gals12t import pcells, spice, template
from gals12t.pcells import Drawing, LayoutError

SUPPLIES = {"VGND", "VPWR"}
HALF_LI1 = 85
CONTACT_LIFT = 40          # N landings clear the VGND rail by 0.19

# Horizontal lanes: li1 tracks and met1 centres, nm
LI1_LANES = {
    "lower": template.LOWER_TRACK,
    "upper": template.UPPER_TRACK,
    "band":  template.PAD_LI1,
}
MET1_LANES = {
    "m1":   510,
    "m2":   850,
    "low":  1355,           # above N landings, below pad landings
    "m4":   1530,
    "m5":   1870,
    "m6":   2210,
    "high": 2550,           # above pad landings, below P landings
    "m8":   2890,
    "m9":   3230,
    "m10":  3570,
}
PAD_LANDING = 1955          # keeps 0.175 to a met1 wire on the high lane
P_LANDING_TOP = template.HEIGHT - template.MET1_RAIL - 170


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Point:
    name: str
    net: str
    box: tuple                  # li1 box, nm
    kind: str                   # n, p, pad or pin
    landing: tuple = None       # (x, y) of a met1 landing on it


def read(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LayoutError(f"{path}: no such layout description")
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path}: {error}")
    for key in ("cell", "column", "strip", "pad"):
        if key not in data:
            raise LayoutError(f"{path}: no [{key}] in the layout description")
    unknown = set(data) - {"cell", "column", "strip", "pad", "wire", "pin", "box"}
    if unknown:
        raise LayoutError(f"{path}: unknown tables {', '.join(sorted(unknown))}")
    return data


def offset_of(text):
    """Column and offset of a place written as cN+D or cN-D."""
    match = re.fullmatch(r"c(\d+)([+-]\d+)?", text)
    if not match:
        return None
    return int(match.group(1)), int(match.group(2) or 0)


def number(value, what):
    if not isinstance(value, int) or isinstance(value, bool):
        raise LayoutError(f"{what}: {value!r} is not a whole number of nm")
    if value % pcells.GRID:
        raise LayoutError(f"{what}: {value} nm is off the 5 nm grid")
    return value


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

class Cell:
    def __init__(self, description, sheet):
        self.data = description
        self.sheet = sheet
        self.name = sheet.name
        self.drawing = Drawing(self.name)
        self.shapes = {}            # (layer, net) -> list of boxes
        self.points = {}
        self.landed = set()

    def box(self, layer, net, x1, y1, x2, y2):
        box = self.drawing.box(layer, x1, y1, x2, y2)
        self.shapes.setdefault((layer, net), []).append(box)
        return box

    def own(self, layer, net, box):
        self.shapes.setdefault((layer, net), []).append(tuple(box))

    # columns and strips
    def place_columns(self):
        cell = self.data["cell"]
        self.sites = cell.get("sites")
        if not isinstance(self.sites, int) or isinstance(self.sites, bool) or self.sites < 1:
            raise LayoutError(f"{self.name}: cell sites {self.sites!r} is not a whole number of sites")
        self.width = template.width(self.sites)
        x = number(cell.get("first", 530), f"{self.name}: first gate")
        self.gates = []
        for index, column in enumerate(self.data["column"]):
            if index:
                x += number(column.get("pitch"), f"{self.name}: pitch of column {index}")
            self.gates.append(x)
        self.nets = [None] * len(self.gates)
        self.kinds = [set() for _ in self.gates]

    def place_strips(self):
        self.regions = {}
        for number_, strip in enumerate(self.data["strip"]):
            kind = strip.get("kind")
            if kind not in ("nfet", "pfet"):
                raise LayoutError(f"{self.name}: strip {number_} has kind {kind!r}, not nfet or pfet")
            first = strip.get("column")
            devices = strip.get("devices", [])
            if not isinstance(first, int) or not 0 <= first or first + len(devices) > len(self.gates):
                raise LayoutError(f"{self.name}: strip {number_} does not fit the columns")
            columns = list(range(first, first + len(devices)))
            pitches = [self.gates[c + 1] - self.gates[c] for c in columns[:-1]]
            lengths = {self.sheet.device(name).length for name in devices}
            length = lengths.pop() if len(lengths) == 1 else 150
            x = self.gates[first] - length // 2 - pcells.end_length()
            placed = strip_of(self.drawing, self.sheet, devices, strip.get("nets", []), x, pitches,
                              strip.get("contacted"), kind, strip.get("heights"), strip.get("edge"))
            letter = "n" if kind == "nfet" else "p"
            for index, column in enumerate(columns):
                device = self.sheet.device(devices[index])
                if self.nets[column] not in (None, device.gate):
                    raise LayoutError(f"{self.name}: column {column} holds gates {self.nets[column]} "
                                      f"and {device.gate}")
                self.nets[column] = device.gate
                if kind in self.kinds[column]:
                    raise LayoutError(f"{self.name}: column {column} holds two {kind} gates")
                self.kinds[column].add(kind)
            for index, net in enumerate(placed["nets"]):
                contact = placed["contacts"][index]
                if contact is None:
                    continue
                if index == 0:
                    name = f"{letter}{first}l"
                else:
                    name = f"{letter}{first + index - 1}r"
                self.own("li1", net, contact)
                self.points[name] = Point(name, net, contact, letter)
                if net in SUPPLIES:
                    rail = 0 if net == "VGND" else template.HEIGHT
                    if rail == 0:
                        self.box("li1", net, contact[0], 0, contact[2], contact[1])
                    else:
                        self.box("li1", net, contact[0], contact[3], contact[2], template.HEIGHT)
            self.regions[number_] = placed
        for index, net in enumerate(self.nets):
            if net is None:
                raise LayoutError(f"{self.name}: column {index} holds no gate")

    def gate_poly(self):
        for index, x in enumerate(self.gates):
            kinds = self.kinds[index]
            low = template.NMOS_BOTTOM if "nfet" in kinds else template.PAD_POLY[0]
            high = template.PMOS_TOP if "pfet" in kinds else template.PAD_POLY[1]
            self.box("poly", self.nets[index], x - 75, low, x + 75, high)

    def place_pads(self):
        served = {}
        for number_, pad in enumerate(self.data["pad"]):
            net = pad.get("net")
            joins = pad.get("joins", [])
            if not joins:
                raise LayoutError(f"{self.name}: pad {number_} of {net} joins no column")
            for column in joins:
                if not isinstance(column, int) or not 0 <= column < len(self.gates):
                    raise LayoutError(f"{self.name}: pad {number_} of {net} joins unknown column {column!r}")
                if self.nets[column] != net:
                    raise LayoutError(f"{self.name}: pad of {net} joins column {column}, whose gate is "
                                      f"{self.nets[column]}")
                if column in served:
                    raise LayoutError(f"{self.name}: column {column} has two pads")
                served[column] = number_
            x = self.gates[joins[0]] + number(pad.get("offset", 0), f"{self.name}: pad offset of {net}")
            _, poly, li1 = pcells.contact(self.drawing, "poly", x, cells_pad_y(), 2, vertical=True)
            self.own("poly", net, poly)
            self.own("li1", net, li1)
            left = min([poly[0]] + [self.gates[c] - 75 for c in joins])
            right = max([poly[2]] + [self.gates[c] + 75 for c in joins])
            self.box("poly", net, left, template.PAD_POLY[0], right, template.PAD_POLY[1])
            for column in joins:
                self.points[f"g{column}"] = Point(f"g{column}", net, li1, "pad")
        missing = [str(c) for c in range(len(self.gates)) if c not in served]
        if missing:
            raise LayoutError(f"{self.name}: columns {', '.join(missing)} have no pad")

    def place_pins(self):
        for pin in self.data.get("pin", []):
            net = pin["net"]
            x = template.pin_track(pin["track"])
            y1, y2 = pin.get("y", list(template.PAD_LI1))
            pcells.pin(self.drawing, net, x, y1, y2)
            box = (x - HALF_LI1, y1, x + HALF_LI1, y2)
            self.own("li1", net, box)
            self.points[f"pin:{net}"] = Point(f"pin:{net}", net, box, "pin")

    # wires
    def place(self, value, what):
        """An x given in nm or as cN+D, an offset from gate column N."""
        if isinstance(value, str):
            found = offset_of(value)
            if found is None:
                raise LayoutError(f"{what}: {value!r} is neither nm nor cN+D")
            column, delta = found
            if column >= len(self.gates):
                raise LayoutError(f"{what}: {value!r} names column {column}, past the last")
            return self.gates[column] + number(delta, what)
        return number(value, what)

    def point(self, name, net):
        if offset_of(name):
            x = self.place(name, f"{self.name}: point {name} of {net}")
            return Point(name, net, (x - HALF_LI1, 0, x + HALF_LI1, 0), "bare")
        if name not in self.points:
            raise LayoutError(f"{self.name}: wire of {net} names unknown point {name}")
        point = self.points[name]
        if point.net != net:
            raise LayoutError(f"{self.name}: wire of {net} reaches {name}, which is on {point.net}")
        return point

    def li1_wire(self, net, lane, points, x=None, reach=None, name=None, width=None):
        if lane == "column":
            self.li1_column(net, points, x, reach, name, width)
            return
        if lane in LI1_LANES:
            low, high = LI1_LANES[lane]
        else:
            centre = number(lane, f"{self.name}: li1 lane of {net}")
            low, high = centre - HALF_LI1, centre + HALF_LI1
        left = min(p.box[0] for p in points)
        right = max(p.box[2] for p in points)
        self.box("li1", net, left, low, right, high)
        for point in points:
            x1, y1, x2, y2 = point.box
            if y1 >= high:
                self.box("li1", net, x1, high, x2, y1)
            elif y2 <= low:
                self.box("li1", net, x1, y2, x2, low)

    def li1_column(self, net, points, x, reach=None, name=None, width=None):
        if x is None:
            x = (points[0].box[0] + points[0].box[2]) // 2
        x = self.place(x, f"{self.name}: column of {net}")
        half = number(width, f"{self.name}: column width of {net}") // 2 if width else HALF_LI1
        low = min(p.box[1] for p in points)
        high = max(p.box[3] for p in points)
        if reach is not None:
            bottom, top = LI1_LANES[reach] if reach in LI1_LANES else (reach, reach)
            low, high = min(low, bottom), max(high, top)
        self.box("li1", net, x - half, low, x + half, high)
        if name:
            if name in self.points:
                raise LayoutError(f"{self.name}: point {name} is named twice")
            self.points[name] = Point(name, net, (x - half, low, x + half, high), "column")
        for point in points:
            x1, y1, x2, y2 = point.box
            if x2 < x - half or x1 > x + half:
                self.box("li1", net, min(x1, x - half), y1, max(x2, x + half), y2)

    def landing(self, net, point, at=None):
        x1, y1, x2, y2 = point.box
        x = (x1 + x2) // 2
        if at is not None:
            y = at
        elif point.kind == "n":
            y = (y1 + y2) // 2 // pcells.GRID * pcells.GRID + CONTACT_LIFT
        elif point.kind == "p":
            y = min((y1 + y2) // 2 // pcells.GRID * pcells.GRID, P_LANDING_TOP - 335)
        elif point.kind == "pad":
            y = PAD_LANDING
        else:
            raise LayoutError(f"{self.name}: landing on {point.name} of {net} needs a height (at)")
        key = (point.name, y)
        if key not in self.landed:
            _, li1, met1 = pcells.landing(self.drawing, x, y)
            self.own("li1", net, li1)
            self.own("met1", net, met1)
            self.landed.add(key)
        return x, y - 335, y + 335

    def met1_wire(self, net, lane, points, at=None):
        if lane in MET1_LANES:
            centre = MET1_LANES[lane]
        else:
            centre = number(lane, f"{self.name}: met1 lane of {net}")
        low, high = centre - 85, centre + 85
        xs = []
        for point in points:
            if point.kind == "bare":
                xs.append((point.box[0] + point.box[2]) // 2)
                continue
            x, bottom, top = self.landing(net, point, (at or {}).get(point.name))
            xs.append(x)
            if top < high:
                self.box("met1", net, x - 85, top, x + 85, high)
            if bottom > low:
                self.box("met1", net, x - 85, low, x + 85, bottom)
        self.box("met1", net, min(xs) - 125, low, max(xs) + 125, high)

    def place_wires(self):
        for number_, wire in enumerate(self.data.get("wire", [])):
            net = wire.get("net")
            layer = wire.get("layer")
            names = wire.get("points", [])
            if len(names) < 2 and not (wire.get("lane") == "column" and names):
                raise LayoutError(f"{self.name}: wire {number_} of {net} joins fewer than two points")
            points = [self.point(name, net) for name in names]
            if layer == "li1":
                self.li1_wire(net, wire.get("lane"), points, wire.get("x"), wire.get("reach"), wire.get("name"),
                              wire.get("width"))
            elif layer == "met1":
                self.met1_wire(net, wire.get("lane"), points, wire.get("at"))
            else:
                raise LayoutError(f"{self.name}: wire {number_} of {net} is on {layer!r}, not li1 or met1")
        for number_, extra in enumerate(self.data.get("box", [])):
            what = f"{self.name}: box {number_}"
            x1, y1, x2, y2 = extra["box"]
            coordinates = [self.place(x1, what), number(y1, what), self.place(x2, what), number(y2, what)]
            self.box(extra["layer"], extra["net"], *coordinates)

    # shorts between nets
    def check_shorts(self):
        layers = {}
        for (layer, net), boxes in self.shapes.items():
            region = db.Region()
            for box in boxes:
                region.insert(db.Box(*box))
            layers.setdefault(layer, {})[net] = region.merged()
        for layer, nets in layers.items():
            names = sorted(nets)
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    touching = nets[first].interacting(nets[second])
                    if not touching.is_empty():
                        place = touching.bbox()
                        raise LayoutError(
                            f"{self.name}: {layer} of {first} touches {second} near "
                            f"({place.center().x / 1000:.3f}, {place.center().y / 1000:.3f}) um")

    def draw(self):
        self.place_columns()
        pcells.frame(self.drawing, self.width, pads=True)
        self.own("met1", "VGND", (0, -template.MET1_RAIL, self.width, template.MET1_RAIL))
        self.own("met1", "VPWR", (0, template.HEIGHT - template.MET1_RAIL, self.width,
                                  template.HEIGHT + template.MET1_RAIL))
        self.own("li1", "VGND", (0, -template.LI1_RAIL, self.width, template.LI1_RAIL))
        self.own("li1", "VPWR", (0, template.HEIGHT - template.LI1_RAIL, self.width,
                                 template.HEIGHT + template.LI1_RAIL))
        self.place_strips()
        self.gate_poly()
        self.place_pads()
        self.place_pins()
        self.place_wires()
        self.check_shorts()
        return self.drawing


def cells_pad_y():
    return (template.PAD_LICONS[0][0] + template.PAD_LICONS[1][1]) // 2


def strip_of(drawing, sheet, names, nets, x, pitches, contacted, kind, heights, edge):
    from gals12t.cells import strip
    if heights:
        heights = {int(k): v for k, v in heights.items()}
    return strip(drawing, sheet, names, nets, x, pitches, contacted, kind, heights=heights, edge=edge)


def generate(name, folder=None):
    root = Path(folder) if folder else Path(__file__).resolve().parent.parent / "cells"
    sheet = spice.read(root / name / f"{name}.spice")
    description = read(root / name / f"{name}.layout.toml")
    if description["cell"].get("name") != name:
        raise LayoutError(f"{name}: the layout description names {description['cell'].get('name')!r}")
    return Cell(description, sheet).draw()
