import math
from pathlib import Path

import gdstk

TOP = "dampix_gain"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# RULES, IN UM
GRID = 0.005
CONTACT = 0.16
VIA = 0.19
GATE_CONTACT_OFFSET = 0.35  # keeps the pad 0.18 from the source and drain strips
# Tap tiles stay at the PCells' least w and l. A 1 um tile puts its contacts 0.08 from
# the cell edge, so abutted tiles break Cnt.b.
PTAP = 0.78
NTAP = 0.78
TAP_METAL_INSET = 0.05
WELL_OVER_TAP = 0.65  # NW.e1
WELL_TO_TAP = 0.70  # NW.f1
WELL_TO_NACTIV = 0.70  # NW.d1
NACTIV_TO_RING = 0.45  # pSD.j1 of 0.40 plus the 0.03 of pSD around a ptap1
CLEARANCE = 0.30
DEVICE_GAP = 0.60
THICK_OXIDE_OVER = 0.30

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
TAPS = {"ptap1": PTAP, "ntap1": NTAP}


# DEVICE VARIANTS
def number(value):
    return f"{value:g}".replace(".", "p")


def cell_name(pcell, w, l):
    return f"{pcell}_w{number(w)}u_l{number(l)}u"


def on_fingers(w, ng):
    """The PCells draw no contacts on a finger that is not a multiple of 10 nm."""
    hundredths = w / ng * 100
    return abs(hundredths - round(hundredths)) < 1e-6


def devices(sized):
    """{role: cell name} for the four transistors of {role: device}."""
    return {role: cell_name(PCELLS[device["model"]], device["w"], device["l"]) for role, device in sized.items()}


def variants(sized):
    """{cell name: {"pcell", "parameters"}} for the device library of {role: device}."""
    found = {}
    for role, device in sized.items():
        if device["model"] not in PCELLS:
            raise ValueError(f"{role}: no layout for the model {device['model']}")
        if not on_fingers(device["w"], 1) or not on_fingers(device["l"], 1):
            raise ValueError(f"{role}: w={device['w']} and l={device['l']} must be multiples of 10 nm")
        pcell = PCELLS[device["model"]]
        found[cell_name(pcell, device["w"], device["l"])] = {
            "pcell": pcell,
            "parameters": {"w": f"{device['w']:g}u", "ws": f"{device['w']:g}u", "l": f"{device['l']:g}u", "ng": "1"},
        }
    for pcell, tile in TAPS.items():
        size = f"{tile:g}u"
        found[cell_name(pcell, tile, tile)] = {"pcell": pcell, "parameters": {"w": size, "l": size}}
    return found


# GEOMETRY
def snap(value):
    return round(round(value / GRID) * GRID, 6)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    @property
    def center(self):
        return (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2

    def grown(self, by):
        return Box(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


def union(boxes):
    boxes = list(boxes)
    found = boxes[0]
    for box in boxes[1:]:
        found = found.union(box)
    return found


def draw(cell, layer, box):
    cell.add(gdstk.rectangle((snap(box.x0), snap(box.y0)), (snap(box.x1), snap(box.y1)), layer=layer[0], datatype=layer[1]))
    return box


def square(x, y, size):
    return Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


class Device:
    """A placed transistor cell, with its Activ at the given lower left corner."""

    def __init__(self, cell, x, y):
        self.cell = cell
        self.shapes = {}
        for polygon in cell.get_polygons():
            x0y0, x1y1 = polygon.bounding_box()
            self.shapes.setdefault((polygon.layer, polygon.datatype), []).append(Box(*x0y0, *x1y1))
        activ = self.extent(ACTIV, moved=False)
        self.dx, self.dy = snap(x - activ.x0), snap(y - activ.y0)

    def extent(self, layer, moved=True):
        box = union(self.shapes[layer])
        return box.moved(self.dx, self.dy) if moved else box

    @property
    def activ(self):
        return self.extent(ACTIV)

    @property
    def gate(self):
        return self.extent(GATPOLY)

    @property
    def strips(self):
        """The source and drain Metal1 strips, from left to right."""
        found = sorted(self.shapes[METAL1], key=lambda box: box.x0)
        if len(found) != 2:
            raise ValueError(f"{self.cell.name}: expected one finger, found {len(found)} Metal1 strips")
        return [box.moved(self.dx, self.dy) for box in found]

    def place(self, top):
        top.add(gdstk.Reference(self.cell, (self.dx, self.dy)))


# WIRING
def gate_contact(top, device, below):
    """A poly stub beyond the Activ, with a contact, Metal1, Via1 and a Metal2 pad. Returns the pad."""
    x = device.gate.center[0]
    if below:
        y = device.activ.y0 - GATE_CONTACT_OFFSET
        draw(top, GATPOLY, Box(x - 0.15, y - 0.15, x + 0.15, device.activ.y0))
    else:
        y = device.activ.y1 + GATE_CONTACT_OFFSET
        draw(top, GATPOLY, Box(x - 0.15, device.activ.y1, x + 0.15, y + 0.15))
    draw(top, CONT, square(x, y, CONTACT))
    draw(top, METAL1, Box(x - 0.2, y - 0.13, x + 0.2, y + 0.13))
    draw(top, VIA1, square(x, y, VIA))
    return draw(top, METAL2, square(x, y, 0.4))


def strip_via(top, strip, above):
    """Via1 on a pad that continues a source or drain strip beyond its end."""
    x = strip.center[0]
    if above:
        pad = Box(x - 0.145, strip.y1 - 0.05, x + 0.145, strip.y1 + 0.29)
        via = Box(x - VIA / 2, strip.y1 + 0.05, x + VIA / 2, strip.y1 + 0.05 + VIA)
    else:
        pad = Box(x - 0.145, strip.y0 - 0.29, x + 0.145, strip.y0 + 0.05)
        via = Box(x - VIA / 2, strip.y0 - 0.05 - VIA, x + VIA / 2, strip.y0 - 0.05)
    draw(top, METAL1, pad)
    draw(top, VIA1, via)
    return pad


def bridge(top, left, right, half=0.15):
    """Metal1 across from the strip on the left to the one on the right."""
    y = (max(left.y0, right.y0) + min(left.y1, right.y1)) / 2
    return draw(top, METAL1, Box(left.x0, y - half, right.x1, y + half))


def frame(top, layer, outer, inner):
    """The area between two boxes, as four rectangles."""
    for side in (Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
                 Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)):
        draw(top, layer, side)


def tile_box(box, tile):
    """Grows box to whole tiles, upwards and evenly to the sides, with three at least."""
    columns = max(3, math.ceil(round((box.x1 - box.x0) / tile, 6)))
    rows = max(3, math.ceil(round((box.y1 - box.y0) / tile, 6)))
    x0 = snap(box.center[0] - columns * tile / 2)
    return Box(x0, box.y0, snap(x0 + columns * tile), snap(box.y0 + rows * tile))


def tap_ring(top, cell, outer, tile):
    """Abutting tap cells along the inside of outer, strapped on Metal1."""
    columns = round((outer.x1 - outer.x0) / tile)
    rows = round((outer.y1 - outer.y0) / tile)
    step = (tile, tile)
    top.add(gdstk.Reference(cell, (outer.x0, outer.y0), columns=columns, rows=1, spacing=step))
    top.add(gdstk.Reference(cell, (outer.x0, snap(outer.y1 - tile)), columns=columns, rows=1, spacing=step))
    for x in (outer.x0, snap(outer.x1 - tile)):
        top.add(gdstk.Reference(cell, (x, snap(outer.y0 + tile)), columns=1, rows=rows - 2, spacing=step))

    # The Metal1 of neighbouring cells does not touch, so a frame joins it
    metal = outer.grown(-TAP_METAL_INSET)
    frame(top, METAL1, metal, outer.grown(-tile + TAP_METAL_INSET))
    return metal


def guard_ring(top, cells, outer):
    """The p+ ring of ptap1 cells around the whole stage."""
    return tap_ring(top, cells[cell_name("ptap1", PTAP, PTAP)], outer, PTAP)


def well_ring(top, cells, outer):
    """The n+ ring of ntap1 cells in NWell around the PMOS devices, tied to avdd."""
    metal = tap_ring(top, cells[cell_name("ntap1", NTAP, NTAP)], outer, NTAP)
    well = draw(top, NWELL, outer.grown(WELL_OVER_TAP))
    label(top, METAL1_TEXT, "avdd", metal.center[0], metal.y1 - NTAP / 2 + TAP_METAL_INSET)
    return well


def to_origin(cell):
    """Moves the cell's contents so that its lower left corner is at 0, 0."""
    (x0, y0), _ = cell.bounding_box()
    dx, dy = -snap(x0), -snap(y0)
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for text in cell.labels:
        text.origin = (snap(text.origin[0] + dx), snap(text.origin[1] + dy))
    for reference in cell.references:
        reference.origin = (snap(reference.origin[0] + dx), snap(reference.origin[1] + dy))


# FLOORPLAN
def build(devices_path, out_path, sized):
    library = gdstk.read_gds(str(devices_path))
    cells = {cell.name: cell for cell in library.cells}
    names = devices(sized)
    taps = {cell_name(pcell, tile, tile) for pcell, tile in TAPS.items()}
    missing = sorted(set(names.values()) - set(cells) | taps - set(cells))
    if missing:
        raise ValueError(f"{devices_path} has no cell {', '.join(missing)}")
    top = gdstk.Cell(TOP)

    # NMOS row, with the shared node mid bridged on Metal1
    input_device = Device(cells[names["input"]], 0, 0)
    left = input_device.activ.x1 + DEVICE_GAP
    ncascode = Device(cells[names["ncascode"]], left, 0)
    bridge(top, input_device.strips[1], ncascode.strips[0])
    low_pads = [gate_contact(top, input_device, below=True), gate_contact(top, ncascode, below=True)]
    label(top, METAL2_TEXT, "in", *low_pads[0].center)
    label(top, METAL2_TEXT, "vcn", *low_pads[1].center)
    out_low = strip_via(top, ncascode.strips[1], above=True)

    # PMOS row, out above out, lifted clear of the NMOS row by the well spacing
    source = Device(cells[names["source"]], 0, 0)
    pcascode = Device(cells[names["pcascode"]], source.activ.x1 + DEVICE_GAP, 0)
    shift = ncascode.strips[1].center[0] - pcascode.strips[1].center[0]
    inner = union([*(device.extent(PSD) for device in (source, pcascode)),
                   *(Box(device.gate.center[0] - 0.2, device.activ.y1, device.gate.center[0] + 0.2,
                         device.activ.y1 + GATE_CONTACT_OFFSET + 0.2) for device in (source, pcascode)),
                   pcascode.strips[1].moved(0, -0.29)]).grown(CLEARANCE)
    lift = snap(input_device.activ.y1 + WELL_TO_NACTIV + WELL_OVER_TAP + NTAP - inner.y0)
    source = Device(source.cell, shift, lift)
    pcascode = Device(pcascode.cell, pcascode.activ.x0 + shift, lift)
    inner = inner.moved(shift, lift)
    bridge(top, source.strips[1], pcascode.strips[0])
    # One pSD over both, because the gap between their own is under pSD.b
    draw(top, PSD, union([source.extent(PSD), pcascode.extent(PSD)]))
    high_pads = [gate_contact(top, source, below=False), gate_contact(top, pcascode, below=False)]
    label(top, METAL2_TEXT, "vbp", *high_pads[0].center)
    label(top, METAL2_TEXT, "vcp", *high_pads[1].center)
    out_high = strip_via(top, pcascode.strips[1], above=False)

    # out on Metal2, across the well ring
    x = out_low.center[0]
    draw(top, METAL2, Box(x - 0.15, out_low.y0, x + 0.15, out_high.y1))
    label(top, METAL2_TEXT, "out", x, (out_low.y1 + out_high.y0) / 2)

    # Well ring, avdd to the source strip of MSRC
    well_outer = tile_box(inner.grown(NTAP), NTAP)
    well = well_ring(top, cells, well_outer)
    strip = source.strips[0]
    y = strip.center[1]
    draw(top, METAL1, Box(well_outer.x0 + TAP_METAL_INSET, y - 0.15, strip.x1, y + 0.15))

    # Guard ring around everything, avss to the source strip of MIN
    nmos = union([input_device.activ, ncascode.activ]).grown(NACTIV_TO_RING)
    nmos = union([nmos, *(pad.grown(CLEARANCE) for pad in low_pads)])
    outer = tile_box(union([nmos, well.grown(WELL_TO_TAP)]).grown(PTAP), PTAP)
    guard_ring(top, cells, outer)
    strip = input_device.strips[0]
    y = strip.center[1]
    draw(top, METAL1, Box(outer.x0 + TAP_METAL_INSET, y - 0.2, strip.x1, y + 0.2))
    label(top, METAL1_TEXT, "avss", (outer.x0 + PTAP + strip.x0) / 2, y)

    # One thick-oxide region over the whole stage
    draw(top, THICK_OXIDE, outer.grown(THICK_OXIDE_OVER))

    for device in (input_device, ncascode, source, pcascode):
        device.place(top)
    to_origin(top)

    out = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    out.add(top, *top.dependencies(True))
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(str(out_path))
    return out_path
