"""Comparator slice layout."""

import argparse
import math
import os
import pathlib
import re
import statistics
import sys
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

SCHEMATIC = ROOT / "cells" / "slice.spice"
OUTPUT = ROOT / "build" / "gds" / "slice.gds"
TOP = "slice"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)

GRID = 0.005
UNITS = 14

# Track and trunk pitches, set by a 0.19 um via with 0.05 um end caps and 0.21 um spaces
TRACK = 0.5
WIRE = 0.2
SPACE = 0.21
TRUNK = 0.45
END = 0.145
MIN_TRACK = 0.8

# Gate contact above the diffusion, relative to its top edge
GATE_CONT = 0.28
GATE_PAD = 0.49

ISLAND_GAP = 0.42
BOTTOM = 0.5
SIDE_ROOM = 2.4

# Stacked finger geometry of the trim chains (the nmos PCell's dogbone for narrow fingers)
CONTACTED = 0.3
TO_GATE = 0.07
BETWEEN_GATES = 0.25
ENDCAP = 0.18

# Metal3 lanes of the reference gates beside their gate centres, one offset for each bank row
LANES = [-0.9, -0.3, 0.3, 0.9]

# Trim bits of each pair of chain rows, in groups from left to right, each group nested outermost first
TRIM_ROWS = [[[0, 5]], [[2], [4], [1], [3]]]

# Groups whose members share one gate centroid. Bit 5 has one finger a chain, so its two fingers are
# stacked at one x instead.
MATCHED = [
    ("banks", [r"xia\d+", r"xra\d+", r"xib\d+", r"xrb\d+"]),
    ("latch nMOS", ["xna", "xnb"]),
    ("latch pMOS", ["xpa", "xpb"]),
    ("pull-up sources", ["xpua/xsource", "xpub/xsource"]),
] + [(f"trim bit {bit} chains", [rf"xfp{bit}/.*", rf"xfn{bit}/.*"]) for bit in range(5)]
CENTROID_TOLERANCE = 0.01

# Side A and side B nets, whose tracks and trunks are drawn as mirror images
PAIRS = [("da", "db"), ("vinp", "vinn"), ("outa", "outb"), ("xa", "xb"), ("xfa", "xfb"), ("above", "below"), ("xpua/drain", "xpub/drain")]

# Ports that leave at the bottom edge, towards the reference straps
BOTTOM_PORTS = {"vinp", "vinn", "vrefp", "vrefn", "vss"} | {f"g{side}{k}" for side in "ab" for k in range(UNITS)}


def snap(value):
    return round(value / GRID) * GRID


# Schematic

@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    fingers: int


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    if not match:
        raise SystemExit(f"slice: can't read the number {text!r} in {SCHEMATIC}")
    return float(match[1]) * scale.get(match[2], 1.0)


def read_schematic(path):
    """Flatten the slice into its MOS devices, with W and L in um."""
    text = re.sub(r"\n\+", " ", path.read_text())
    subcircuits, current = {}, None
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = subcircuits[words[1].lower()] = {"ports": words[2:], "elements": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)

    devices, skipped = [], []

    def walk(name, prefix, nets):
        for words in subcircuits[name]["elements"]:
            label = prefix + words[0]
            if words[0][0] in "cC":
                skipped.append(label)
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = nodes[-1].lower()
            wired = [nets.get(node, prefix + node) for node in nodes[:-1]]
            if model in subcircuits:
                walk(model, label + "/", dict(zip(subcircuits[model]["ports"], wired)))
            elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                devices.append(Device(label, model, *wired, number(values["w"]) * 1e6,
                                      number(values["l"]) * 1e6, int(values.get("ng", "1"))))
            else:
                raise SystemExit(f"slice: {label} is a {model}, which this script does not draw")

    walk("slice", "", {port: port for port in subcircuits["slice"]["ports"]})

    # Check the bodies against the layout's single substrate and well
    for device in devices:
        if device.body != ("vss" if device.model.endswith("nmos") else "vdd"):
            raise SystemExit(f"slice: {device.name} has its body on {device.body}, but the layout ties nMOS bodies to vss and pMOS bodies to vdd")
    return {device.name: device for device in devices}, subcircuits["slice"]["ports"], skipped


# Placement plan

@dataclass
class Finger:
    device: str  # schematic name, or "" for a dummy
    left: str
    gate: str
    right: str
    model: str
    width: float
    length: float
    alone: bool = False  # starts a diffusion of its own
    align: tuple = ()  # nets below whose contacts the diffusion is centred


def fingers_of(devices, tokens):
    """Turn tokens into fingers. NAME:sd puts the source on the left, NAME:ds the drain, and a bare NAME
    takes whichever side continues the diffusion. Dummies come in pairs around a matched group: the
    first copies the size of the finger after it and the second that of the finger before it. A dummy
    is tied to NET, or without one to the diffusion it shares. | ends a diffusion even where the next
    finger could share it."""
    result, count, alone, align = [], {}, False, ()
    for token in tokens:
        if token == "|":
            alone = True
            continue
        if token.startswith("^"):
            align = tuple(token[1:].split(","))
            continue
        name, _, side = token.partition(":")
        if name == "dummy":
            result.append(Finger("", side, side, side, "", 0, 0, alone or bool(align), align))
            alone, align = False, ()
            continue
        if name not in devices:
            raise SystemExit(f"slice: the plan draws {name}, which the schematic lacks")
        device = devices[name]
        count[name] = count.get(name, 0) + 1
        if not side:
            previous = result[-1].right if result else None
            side = "ds" if previous == device.drain else "sd"
        left, right = (device.source, device.drain) if side == "sd" else (device.drain, device.source)
        result.append(Finger(name, left, device.gate, right, device.model, 0, device.length, alone or bool(align), align))
        alone, align = False, ()

    # Split each device evenly over its fingers, then size the dummies
    for finger in result:
        if finger.device:
            finger.width = devices[finger.device].width / count[finger.device]
    dummies = [index for index, finger in enumerate(result) if not finger.device]
    if len(dummies) % 2:
        raise SystemExit("slice: a row of the plan has an unpaired dummy")
    for number_, index in enumerate(dummies):
        finger, after = result[index], number_ % 2 == 0
        model = result[index + 1] if after else result[index - 1]
        if not model.device:
            raise SystemExit("slice: a dummy of the plan has no finger beside it to copy")
        finger.model, finger.width, finger.length = model.model, model.width, model.length
        if not finger.left:
            net = model.left if after else model.right
            finger.left = finger.gate = finger.right = net
    return result


def chain(devices, top):
    """Fingers of one trim chain in series order from its top net down to vss, drain first."""
    names, net = [], top
    members = [device for device in devices.values() if device.name.startswith(f"x{top}/")]
    while net != "vss":
        step = next((device for device in members if device.drain == net), None)
        if step is None:
            raise SystemExit(f"slice: the chain {top} stops at {net} before reaching vss")
        names.append(step.name)
        net = step.source
    if len(names) != len(members):
        raise SystemExit(f"slice: the chain {top} is not one series string")
    return [name + ":ds" for name in names]


def crossed(devices, bits):
    """Lower and upper row tokens of trim bits nested about one centre, the first bit outermost. Each
    chain is cut in half, the p chain's halves taking the lower left and upper right, and a single finger
    sits in the middle with its n finger above its p finger."""
    lower, upper = [], []
    for bit in reversed(bits):
        positive, negative = chain(devices, f"fp{bit}"), chain(devices, f"fn{bit}")
        if len(positive) == 1:
            lower, upper = ["|"] + rising(positive) + lower, ["|"] + negative + upper
            continue
        half = len(positive) // 2
        lower = ["|"] + rising(positive[half:]) + lower + ["|"] + negative[half:]
        upper = ["|"] + rising(negative[:half]) + upper + ["|"] + positive[:half]
    return lower, upper


def rising(tokens):
    """The same fingers from the bottom up, source first."""
    return [token[:-3] + ":sd" for token in reversed(tokens)]


def rows(devices):
    """Rows from the bottom up: ("tap", NET) or (KIND, finger tokens). ^NET,NET centres the next
    diffusion over the mean x of those nets' contacts in the rows below."""
    # Bank rows as the prototype placed them, pairs of one side sharing a drain, dummies at the ends
    plan = ["Bi Br Ai Ar Br Bi Ai Ar Bi Br Ar Ai Br Bi".split(),
            "Ai Ar Bi Br Ar Ai Bi Br Ai Ar Br Bi Ar Ai".split()]
    plan += [plan[1][::-1], plan[0][::-1]]

    # Cross the two chains of each trim bit over a pair of rows, so that the p and n chains share one centroid
    chains = []
    for groups in TRIM_ROWS:
        lower, upper = ["|", "dummy:vss"], ["|", "dummy:vss"]
        for bits in groups:
            inner = crossed(devices, bits)
            lower, upper = lower + inner[0], upper + inner[1]
        chains += [lower + ["|", "dummy:vss"], upper + ["|", "dummy:vss"]]

    # Switch strips over their chains' tops in the same order, each with one da and one db diffusion, sides alternating by bit
    switches = []
    for bit in (2, 4, 0, 5, 1, 3):
        if bit % 2 == 0:
            strip = [f"xspb{bit}:sd", f"xsnb{bit}:ds", f"xsna{bit}:sd", f"xspa{bit}:ds"]
        else:
            strip = [f"xspa{bit}:sd", f"xsna{bit}:ds", f"xsnb{bit}:sd", f"xspb{bit}:ds"]
        switches += [f"^fp{bit},fn{bit}", "|"] + strip + ["|", f"xtn{bit}"]

    # Latch nMOS A B B A twice on separate diffusions, the output stages mirrored around them
    latch_n = ["dummy:vss"] + [f"xn{side}:{way}" for side, way in zip("abbaabba", ["sd", "sd", "ds", "ds"] * 2)] + ["dummy:vss"]
    latch = (["xian:ds", "xdaf:sd", "xdan:sd", "|", "xen:sd", "xen:ds", "|", "xen:sd", "xen:ds"] + sum((["|", token] for token in latch_n), [])
             + ["|", "xtie:sd", "|", "xtie:ds", "|", "xdbn:ds", "xdbf:ds", "xibn:sd"])

    # Latch pMOS by pairs on the shared header, the output stages mirrored around them
    latch_p = ["dummy"] + [f"xp{side}:{way}" for side in "abba" for way in ("sd", "ds")] + ["dummy"]
    upper = (["xtp4:ds", "|", "xtp2:ds", "xtp0:sd", "|", "xiap:ds", "xdap:sd", "xdar:ds", "|", "xpua/xswitch:ds", "|",
              "xh:ds", "xh:sd", "xh:ds", "xh:sd", "xh:ds", "xh:sd", "|"] + latch_p
             + ["|", "xep:sd", "xep:ds", "|", "xep:sd", "xep:ds", "|", "xpub/xswitch:sd", "|", "xdbr:sd", "xdbp:ds", "xibp:sd",
                "|", "xtp1:ds", "xtp5:sd", "|", "xtp3:ds"])

    # Pull-up sources by pairs, A B B A three times
    sources = [f"xpu{side}/xsource:{way}" for side in "abbaabbaabba" for way in ("sd", "ds")]
    pullup = ["dummy"] + sources + ["dummy"]

    return ([("bank", tokens) for tokens in bank_rows(plan)] + [("tap", "vss")]
            + [("nmos", tokens) for tokens in chains] + [("tap", "vss"), ("nmos", switches), ("nmos", latch)]
            + [("pmos", upper), ("tap", "vdd"), ("pmos", pullup)])


def bank_rows(plan):
    """Tokens of the four bank rows, with reference gates numbered from the centre out by 180 degree pairs."""
    rows_count, columns = len(plan), len(plan[0]) + 1
    places = [(row, column + 1, kind) for row, kinds in enumerate(plan) for column, kind in enumerate(kinds)]
    names = {}
    for side in "AB":
        inputs = [place for place in places if place[2] == side + "i"]
        for index, place in enumerate(inputs):
            names[place] = f"xi{side.lower()}{index}"
        group = [place for place in places if place[2] == side + "r"]
        # Order by distance from the centre on the prototype's 2.88 by 4.5 um grid
        centre = lambda place: (abs(place[1] - columns / 2) * 2.88) ** 2 + (abs(place[0] - (rows_count - 1) / 2) * 4.5) ** 2  # noqa: E731
        group.sort(key=lambda place: (round(centre(place), 3), place[0]))
        index = 0
        for place in group:
            if place in names:
                continue
            mate = next(other for other in group if other[0] == rows_count - 1 - place[0] and other[1] == columns - place[1])
            names[place], names[mate] = f"xr{side.lower()}{index}", f"xr{side.lower()}{index + 1}"
            index += 2

    # Odd columns have their source on the left, so pairs share the drain between them
    result = []
    for row in range(rows_count):
        tokens = ["dummy"]
        for row_, column, kind in places:
            if row_ == row:
                tokens.append(names[(row_, column, kind)] + (":sd" if column % 2 else ":ds"))
        result.append(tokens + ["dummy"])
    return result


def account(devices, fingers_by_row):
    """Every schematic device is drawn, each of its fingers as one or more equal fingers."""
    drawn = {}
    for fingers in fingers_by_row:
        for finger in fingers:
            if finger.device:
                drawn.setdefault(finger.device, []).append(finger)
    missing = sorted(set(devices) - set(drawn))
    extra = sorted(set(drawn) - set(devices))
    if missing or extra:
        raise SystemExit(f"slice: the plan and the schematic differ: not drawn {missing}, not in the schematic {extra}")
    for name, fingers in drawn.items():
        device = devices[name]
        if len(fingers) % device.fingers:
            raise SystemExit(f"slice: {name} has ng={device.fingers} and {len(fingers)} fingers in the plan")
        if abs(snap(device.width / len(fingers)) * len(fingers) - device.width) > 1e-6:
            raise SystemExit(f"slice: {name} W={device.width} does not split into {len(fingers)} fingers on the grid")
    return {name: len(fingers) for name, fingers in drawn.items()}


# Islands

@dataclass
class Island:
    fingers: list
    nets: list  # one per diffusion
    contacted: list
    x: float = 0.0
    cell: object = None
    gates: list = field(default_factory=list)  # (left, right) in the island's frame
    columns: list = field(default_factory=list)  # diffusion centres in the island's frame
    width: float = 0.0
    height: float = 0.0
    align: tuple = ()


def islands(fingers, degree):
    """Break a row's fingers where the diffusion is not shared or the size changes."""
    result = []
    for finger in fingers:
        last = result[-1] if result else None
        if (last and not finger.alone and last.nets[-1] == finger.left and last.fingers[-1].model == finger.model
                and abs(last.fingers[-1].width - finger.width) < 1e-6 and abs(last.fingers[-1].length - finger.length) < 1e-6):
            last.fingers.append(finger)
            last.nets.append(finger.right)
        else:
            result.append(Island([finger], [finger.left, finger.right], []))
    for island in result:
        island.align = island.fingers[0].align
        inner = range(1, len(island.nets) - 1)
        island.contacted = [index not in inner or degree.get(net, 0) > 2 for index, net in enumerate(island.nets)]
    return result


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(TOP)
        self.pcells = {}

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pcell(self, model, width, length, count):
        key = (model, width, length, count)
        if key not in self.pcells:
            params = {"w": f"{snap(width * count):.3f}u", "l": f"{length:.3f}u", "ng": str(count)}
            cell = self.layout.create_cell("nmos" if model.endswith("nmos") else "pmos", "SG13_dev", params)
            if cell is None:
                raise SystemExit("slice: the SG13_dev library has no MOS PCells; check KLAYOUT_PATH")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes(self, cell, layer):
        index = self.layout.find_layer(*layer)
        return [] if index is None else [shape.dbox for shape in cell.shapes(index).each()]


def measure_island(drawing, island):
    finger = island.fingers[0]
    if all(island.contacted):
        cell = drawing.pcell(finger.model, finger.width, finger.length, len(island.fingers))
        activ = db.DBox()
        for box in drawing.shapes(cell, ACTIV):
            activ += box
        gates = sorted({(box.left, box.right) for box in drawing.shapes(cell, GATPOLY)})
        columns = sorted({round(box.center().x, 4) for box in drawing.shapes(cell, METAL1)})
        if len(gates) != len(island.fingers) or len(columns) != len(island.nets) or activ.left != 0 or activ.bottom != 0:
            raise SystemExit(f"slice: unexpected PCell geometry for {finger.model} W={finger.width} L={finger.length}")
        island.cell, island.gates, island.columns = cell, gates, columns
        island.width, island.height = activ.width(), activ.height()
        return

    # Stack of fingers with contacts only where a net leaves
    x, columns, gates = 0.0, [], []
    for index, contacted in enumerate(island.contacted):
        if contacted:
            x += TO_GATE if index else 0
            columns.append(x + CONTACTED / 2)
            x += CONTACTED + (TO_GATE if index < len(island.fingers) else 0)
        elif index:
            x += BETWEEN_GATES
        if index < len(island.fingers):
            gates.append((x, x + finger.length))
            x += finger.length
    island.gates, island.columns = gates, columns
    island.width, island.height = x, max(CONTACTED, finger.width)


def draw_stack(drawing, island, x0, y0):
    finger = island.fingers[0]
    pad = island.height
    strip = (y0 + pad / 2 - finger.width / 2, y0 + pad / 2 + finger.width / 2)
    drawing.box(ACTIV, x0, strip[0], x0 + island.width, strip[1])
    for column in island.columns:
        x = x0 + column
        drawing.box(ACTIV, x - CONTACTED / 2, y0, x + CONTACTED / 2, y0 + pad)
        drawing.centred(CONT, x, y0 + pad / 2, 0.16, 0.16)
        drawing.box(METAL1, x - 0.08, y0 + 0.02, x + 0.08, y0 + pad - 0.02)
    for left, right in island.gates:
        drawing.box(GATPOLY, x0 + left, strip[0] - ENDCAP, x0 + right, strip[1] + ENDCAP)


# Routing

@dataclass
class Pin:
    net: str
    x: float
    y: float  # end of the device's own metal, where the stub starts
    band: tuple


@dataclass
class Band:
    nets: list
    tracks: dict = field(default_factory=dict)  # net: track index
    count: int = 0
    bottom: float = 0.0

    def y(self, net):
        return self.bottom + TRACK / 2 + self.tracks[net] * TRACK


def pack(key, band, pins, trunks, width):
    """Left-edge packing of each net's span onto the band's tracks."""
    spans = {}
    for net in band.nets:
        xs = [pin.x for pin in pins if pin.net == net and pin.band == key]
        if net in trunks:
            xs.append(trunks[net])
        left, right = min(xs) - END, max(xs) + END
        if right - left < MIN_TRACK:
            middle = (left + right) / 2
            left, right = middle - MIN_TRACK / 2, middle + MIN_TRACK / 2
        spans[net] = (left, right)

    # Give both nets of a pair the union of their mirrored spans
    for first, second in PAIRS:
        if first in spans and second in spans:
            left = min(spans[first][0], width - spans[second][1])
            right = max(spans[first][1], width - spans[second][0])
            spans[first], spans[second] = (left, right), (width - right, width - left)

    # Pack by left edges, the two nets of a pair taking turns at the lower track from row to row
    turn, start = {}, {net: left for net, (left, _) in spans.items()}
    for pair in PAIRS:
        if all(net in spans for net in pair):
            for index, net in enumerate(pair):
                turn[net], start[net] = (index + key[0]) % 2, min(spans[one][0] for one in pair)
    ends = []
    for _, _, net in sorted((start[net], turn.get(net, 0), net) for net in spans):
        left, right = spans[net]
        track = next((index for index, end in enumerate(ends) if end + SPACE <= left), len(ends))
        if track == len(ends):
            ends.append(right)
        ends[track] = right
        band.tracks[net] = track
    band.count = len(ends)
    return spans


class Trunks:
    """Vertical Metal3 lines, each at an x clear of every other line whose span it overlaps."""

    def __init__(self, left, right):
        self.left, self.right, self.lines = left, right, []

    def free(self, x, low, high):
        return all(abs(x - other) >= TRUNK - 1e-6 for other, bottom, top in self.lines
                   if bottom < high + TRACK and low < top + TRACK)

    def place(self, preferred, low, high):
        for step in range(int((self.right - self.left) / GRID) * 2):
            x = snap(preferred + (step + 1) // 2 * GRID * (1 if step % 2 else -1))
            if self.left <= x <= self.right and self.free(x, low, high):
                self.lines.append((x, low, high))
                return x
        raise SystemExit(f"slice: no Metal3 column is free between y = {low:.2f} and {high:.2f}")

    def fix(self, x, low, high):
        self.lines.append((x, low, high))


def build(schematic=SCHEMATIC, output=OUTPUT, verbose=False):
    devices, ports, skipped = read_schematic(schematic)
    print(f"slice: read {len(devices)} transistors from {schematic.relative_to(ROOT) if schematic.is_relative_to(ROOT) else schematic}"
          + (f", left out {' '.join(skipped)}" if skipped else ""))
    plan = rows(devices)
    fingers_by_row = [fingers_of(devices, tokens) if kind != "tap" else [] for kind, tokens in plan]
    split = account(devices, fingers_by_row)
    more = sorted(name for name, count in split.items() if count > devices[name].fingers)
    print(f"slice: {sum(split.values())} fingers; split further than their ng for matching: {' '.join(more)}")

    # A diffusion between two fingers needs no contact where nothing else reaches its net
    degree = {}
    for fingers in fingers_by_row:
        for finger in fingers:
            for net in (finger.left, finger.gate, finger.right):
                degree[net] = degree.get(net, 0) + 1

    drawing = Drawing()
    layout_rows = []
    for (kind, tokens), fingers in zip(plan, fingers_by_row):
        row = {"kind": kind, "islands": [], "net": tokens if kind == "tap" else None, "height": 0.36, "width": 0.0}
        if kind != "tap":
            row["islands"] = islands(fingers, degree)
            for island in row["islands"]:
                measure_island(drawing, island)
            row["width"] = sum(island.width + ISLAND_GAP for island in row["islands"]) - ISLAND_GAP
            row["height"] = max(island.height for island in row["islands"])
        layout_rows.append(row)
    width = snap(max(row["width"] for row in layout_rows) + 2 * SIDE_ROOM)

    # Place each row and collect its contacts, in the block's x
    pins, drops = [], []
    bank = [number_ for number_, row in enumerate(layout_rows) if row["kind"] == "bank"]
    for number_, row in enumerate(layout_rows):
        below, above = (number_, "below"), (number_, "above")
        if row["kind"] == "tap":
            row["width"] = width - 1.0
            for index in range(int(row["width"] / 3.0) + 1):
                pins.append(Pin(row["net"], snap(0.7 + index * (row["width"] - 0.4) / int(row["width"] / 3.0)), 0.0, below))
            continue
        place_row(row, pins, width)
        for island in row["islands"]:
            nets = [net for net, contacted in zip(island.nets, island.contacted) if contacted]
            for column, net in zip(island.columns, nets):
                pins.append(Pin(net, snap(island.x + column), 0.0, below))
            for (left, right), finger in zip(island.gates, island.fingers):
                centre = snap(island.x + (left + right) / 2)
                if number_ in bank and re.fullmatch(r"g[ab]\d+", finger.gate):
                    drops.append((finger.gate, centre, snap(centre + LANES[bank.index(number_)]), number_))
                elif finger.device:
                    pins.append(Pin(finger.gate, centre, island.height, above))
    print(f"slice: {len(layout_rows)} rows, {width:.2f} um wide")

    # Nets that leave a band get a trunk
    bands = {}
    for pin in pins:
        band = bands.setdefault(pin.band, Band([]))
        if pin.net not in band.nets:
            band.nets.append(pin.net)
    seen = {}
    for key, band in bands.items():
        for net in band.nets:
            seen.setdefault(net, []).append(key)
    trunk_nets = [net for net, keys in seen.items() if len(keys) > 1 or net in ports]
    for key, band in bands.items():
        band.nets = [net for net in band.nets if net in trunk_nets or sum(pin.net == net and pin.band == key for pin in pins) > 1]

    def stack(counts):
        """Bottom of each band and row from the bottom up, and the top."""
        y, places = BOTTOM, {}
        for number_, row in enumerate(layout_rows):
            places[(number_, "below")] = y
            y += counts.get((number_, "below"), 0) * TRACK + 0.2
            places[number_] = y
            y += row["height"]
            if (number_, "above") in bands:
                y += GATE_PAD + 0.1
                places[(number_, "above")] = y
                y += counts[(number_, "above")] * TRACK
            else:
                y += 0.3
        return places, y

    # Place trunks on a provisional stack where every net has a track of its own
    counts = {key: len(band.nets) for key, band in bands.items()}
    provisional, height = stack(counts)
    trunks = Trunks(0.3, width - 0.3)
    trunk_x = {}

    def extent(key):
        return provisional[key], provisional[key] + counts[key] * TRACK

    # Reference gates drop from their gate pads to lanes of their own row, which run to the bottom edge
    for net, _, lane, number_ in drops:
        trunk_x[net] = lane
        trunks.fix(lane, END, provisional[number_] + layout_rows[number_]["height"] + GATE_PAD)
    left = min(layout_rows[number_]["islands"][0].x for number_ in bank)
    hints = {"da": left - 0.6, "db": width - left + 0.6, "vinp": left - 1.2, "vinn": width - left + 1.2,
             "vrefp": left - 1.8, "vrefn": width - left + 1.8, "vss": left - 2.4}

    def span(net):
        low = min(extent(key)[0] for key in seen[net])
        high = max(extent(key)[1] for key in seen[net])
        if net in ports:
            low, high = (END, high) if net in BOTTOM_PORTS else (low, height)
        return low, high

    remaining = sorted((net for net in trunk_nets if net not in trunk_x),
                       key=lambda net: (net not in hints, -(span(net)[1] - span(net)[0]), net))
    mate = {first: second for pair in PAIRS for first, second in (pair, pair[::-1])}
    for net in remaining:
        if net in hints:
            preferred = hints[net]
        elif mate.get(net) in trunk_x:
            preferred = width - trunk_x[mate[net]]
        else:
            preferred = shortest(net, pins)
        trunk_x[net] = trunks.place(preferred, *span(net))

    # Pack the bands and stack them for good
    track_spans = {key: pack(key, band, pins, trunk_x, width) for key, band in bands.items()}
    print(f"slice: {len(trunk_x)} Metal3 trunks, {sum(band.count for band in bands.values())} Metal2 tracks")

    # Pad the bank rows' bands to one size, so that the rows keep one pitch and the banks one centroid
    for side in ("below", "above"):
        keys = [(number_, side) for number_ in bank if (number_, side) in bands]
        most = max(bands[key].count for key in keys)
        for key in keys:
            bands[key].count = most
    places, height = stack({key: band.count for key, band in bands.items()})
    for key, band in bands.items():
        band.bottom = places[key]
    check_centroids(layout_rows, places)
    for number_, row in enumerate(layout_rows if verbose else []):
        used = [bands[(number_, side)].count if (number_, side) in bands else 0 for side in ("below", "above")]
        print(f"  row {number_:2d} {row['kind']:4s} at y = {places[number_]:5.2f}, tracks {used[0]:2d} below and {used[1]:2d} above")

    # Devices
    for number_, row in enumerate(layout_rows):
        y0 = places[number_]
        if row["kind"] == "tap":
            draw_tap(drawing, row["net"], 0.5, y0, 0.5 + row["width"])
            continue

        # Join the pMOS implants, which would otherwise leave gaps under the pSD space
        if row["kind"] == "pmos":
            first, last = row["islands"][0], row["islands"][-1]
            drawing.box(PSD, first.x - 0.18, y0 - 0.3, last.x + last.width + 0.18, y0 + row["height"] + 0.3)
        for island in row["islands"]:
            if island.cell is not None:
                drawing.top.insert(db.DCellInstArray(island.cell.cell_index(), db.DTrans(snap(island.x), snap(y0))))
            else:
                draw_stack(drawing, island, island.x, y0)
            for index, ((left, right), finger) in enumerate(zip(island.gates, island.fingers)):
                draw_gate_contact(drawing, island.x + left, island.x + right, y0 + island.height)
                if not finger.device:
                    column = island.columns[0 if index == 0 else -1]
                    tie_dummy(drawing, island.x + column, island.x + (left + right) / 2, y0 + island.height)

    # One well over the pMOS rows and their ties
    wells = [number_ for number_, row in enumerate(layout_rows) if row["kind"] == "pmos" or row.get("net") == "vdd"]
    drawing.box(NWELL, 0.0, places[wells[0]] - 1.0, width, places[wells[-1]] + layout_rows[wells[-1]]["height"] + 1.0)

    # Stubs, tracks, vias and trunks
    for pin in pins:
        band = bands[pin.band]
        if pin.net not in band.tracks:
            raise SystemExit(f"slice: {pin.net} reaches one terminal only")
        number_, side = pin.band
        y_track = band.y(pin.net)
        if side == "below":
            start = places[number_] + (0.02 if layout_rows[number_]["kind"] == "tap" else 0.0)
            drawing.box(METAL1, pin.x - 0.08, y_track, pin.x + 0.08, start + 0.1)
        else:
            start = places[number_] + pin.y + GATE_PAD
            drawing.box(METAL1, pin.x - 0.08, start - 0.1, pin.x + 0.08, y_track)
        via1(drawing, pin.x, y_track)
    for key, band in bands.items():
        for net, track in band.tracks.items():
            left, right = track_spans[key][net]
            y = band.y(net)
            drawing.box(METAL2, left, y - WIRE / 2, right, y + WIRE / 2)
    ends = {}
    for net, centre, lane, number_ in drops:
        y = places[number_] + layout_rows[number_]["height"] + GATE_CONT + 0.08
        drawing.box(METAL1, min(centre, lane) - 0.15, y - 0.13, max(centre, lane) + 0.15, y + 0.13)
        drawing.centred(VIA1, lane, y, 0.19, 0.19)
        drawing.centred(METAL2, lane, y, 0.7, 0.21)
        drawing.centred(VIA2, lane, y, 0.19, 0.19)
        ends[net] = (y, y)
    for key, band in bands.items():
        for net in band.tracks:
            if net in trunk_x:
                y = band.y(net)
                drawing.centred(VIA2, trunk_x[net], y, 0.19, 0.19)
                low, high = ends.get(net, (y, y))
                ends[net] = (min(low, y), max(high, y))
    top_edge = height + 0.3
    for net, x in trunk_x.items():
        low, high = ends[net]
        if net in ports:
            low, high = (END, high) if net in BOTTOM_PORTS else (low, top_edge)
        drawing.box(METAL3, x - WIRE / 2, low - END, x + WIRE / 2, high + END)
        if net in ports:
            y = low + 0.2 if net in BOTTOM_PORTS else high - 0.2
            drawing.centred(METAL3_PIN, x, y, WIRE, 0.3)
            drawing.top.shapes(drawing.layout.layer(*METAL3_TEXT)).insert(db.DText(net, snap(x), snap(y)))

        # Name inner nets as the schematic does, so that benches can probe them
        elif "/" not in net:
            drawing.top.shapes(drawing.layout.layer(*METAL3_TEXT)).insert(db.DText(net, snap(x), snap((low + high) / 2)))
    unlabelled = sorted(set(ports) - set(trunk_x))
    if unlabelled:
        raise SystemExit(f"slice: ports with no metal: {' '.join(unlabelled)}")

    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    box = drawing.top.dbbox()
    print(f"slice: wrote {output.relative_to(ROOT) if output.is_relative_to(ROOT) else output}, "
          f"{box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    return drawing


def check_centroids(layout_rows, places):
    """Stop unless the members of every matched group share one gate centroid."""
    gates = {}
    for number_, row in enumerate(layout_rows):
        for island in row["islands"]:
            for (left, right), finger in zip(island.gates, island.fingers):
                gates.setdefault(finger.device, []).append((island.x + (left + right) / 2, places[number_] + island.height / 2))
    worst = 0.0
    for group, patterns in MATCHED:
        centres = []
        for pattern in patterns:
            points = [point for name, found in gates.items() if re.fullmatch(pattern, name) for point in found]
            if not points:
                raise SystemExit(f"slice: the matched group {group} has no fingers on {pattern}")
            centres.append((statistics.mean(x for x, _ in points), statistics.mean(y for _, y in points)))
        spread = max(math.dist(first, second) for first in centres for second in centres)
        if spread > CENTROID_TOLERANCE:
            raise SystemExit(f"slice: the centroids of the {group} lie up to {spread:.3f} um apart")
        worst = max(worst, spread)
    print(f"slice: {len(MATCHED)} matched groups, centroids within {worst * 1000:.0f} nm")


def place_row(row, pins, width):
    """Centre the row, or put aligned diffusions over their targets and push the rest along."""
    islands_ = row["islands"]
    if not any(island.align for island in islands_):
        x = snap((width - row["width"]) / 2)
        for island in islands_:
            island.x, x = x, snap(x + island.width + ISLAND_GAP)
        return
    x = SIDE_ROOM
    for island in islands_:
        if island.align:
            targets = [pin.x for pin in pins if pin.net in island.align and pin.band[1] == "below"]
            if not targets:
                raise SystemExit(f"slice: nothing below to align with {','.join(island.align)}")
            x = max(x, statistics.mean(targets) - island.width / 2)
        island.x, x = snap(x), snap(x + island.width + ISLAND_GAP)
    overflow = x - ISLAND_GAP - (width - SIDE_ROOM)
    if overflow > 0:
        if islands_[0].x - overflow < SIDE_ROOM / 2:
            raise SystemExit("slice: an aligned row does not fit the block")
        for island in islands_:
            island.x = snap(island.x - overflow)


def shortest(net, pins):
    """The x at which a trunk adds the least track to the bands it joins."""
    spans = {}
    for pin in pins:
        if pin.net == net:
            low, high = spans.get(pin.band, (pin.x, pin.x))
            spans[pin.band] = (min(low, pin.x), max(high, pin.x))
    cost = lambda x: sum(max(0.0, low - x, x - high) for low, high in spans.values())  # noqa: E731
    middle = statistics.median(pin.x for pin in pins if pin.net == net)
    return min((x for pair in spans.values() for x in pair), key=lambda x: (round(cost(x), 3), abs(x - middle)))


def tie_dummy(drawing, column, centre, top):
    """Strap a dummy gate to the outer diffusion beside it, which is on the dummy's own net."""
    drawing.box(METAL1, min(column, centre) - 0.08, top + GATE_CONT - 0.05, max(column, centre) + 0.08, top + GATE_PAD)
    drawing.box(METAL1, column - 0.08, top - 0.1, column + 0.08, top + GATE_PAD)


def via1(drawing, x, y):
    """Via1 on a vertical Metal1 stub, whose end caps run along the stub."""
    drawing.centred(VIA1, x, y, 0.19, 0.19)
    drawing.centred(METAL1, x, y, 0.21, 0.29)


def draw_gate_contact(drawing, left, right, top):
    centre = (left + right) / 2
    pad = max(right - left, 0.3)
    drawing.box(GATPOLY, left, top - 0.05, right, top + GATE_CONT - 0.07)
    drawing.box(GATPOLY, centre - pad / 2, top + GATE_CONT - 0.07, centre + pad / 2, top + GATE_CONT + 0.23)
    drawing.box(CONT, centre - 0.08, top + GATE_CONT, centre + 0.08, top + GATE_CONT + 0.16)
    drawing.box(METAL1, centre - 0.13, top + GATE_CONT - 0.05, centre + 0.13, top + GATE_PAD)


def draw_tap(drawing, net, left, bottom, right):
    """Substrate or well tie strip, contacted every 0.5 um."""
    drawing.box(ACTIV, left, bottom, right, bottom + 0.36)
    drawing.box(METAL1, left, bottom + 0.02, right, bottom + 0.34)
    if net == "vss":
        drawing.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, bottom + 0.46)
    count = int((right - left - 0.3) / 0.5)
    for index in range(count + 1):
        x = left + 0.15 + index * (right - left - 0.3) / count
        drawing.centred(CONT, snap(x), bottom + 0.18, 0.16, 0.16)


def main():
    parser = argparse.ArgumentParser(description="Draw the comparator slice from cells/slice.spice.")
    parser.add_argument("--out", type=pathlib.Path, default=OUTPUT)
    parser.add_argument("--schematic", type=pathlib.Path, default=SCHEMATIC)
    parser.add_argument("-v", "--verbose", action="store_true", help="print the tracks of every row")
    options = parser.parse_args()
    build(options.schematic.resolve(), options.out.resolve(), options.verbose)


if __name__ == "__main__":
    main()
