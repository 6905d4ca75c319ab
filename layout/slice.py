import os
import re

import pya

ROOT = os.getcwd()
BLOCK = globals().get("block", "slice")  # klayout -rd block=sampler draws one block alone
OUTPUT = os.path.join(ROOT, "build", "gds", f"{BLOCK}.gds")
GRID = 0.005


# KLayout ends with status 0 on sys.exit, so every refusal is an exception, which ends it with status 1
class LayoutError(Exception):
    pass


# NETLIST
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumk])?(?![\w.])", re.I)
NAME = re.compile(r"(?<![\w.])[a-z_]\w*", re.I)


def evaluate(text, scope):
    body = text.strip().strip("{}'")
    body = NAME.sub(lambda match: repr(scope[match[0].lower()]), body)
    body = NUMBER.sub(lambda match: repr(float(match[1] + (match[2] or "")) * SCALE.get((match[3] or "").lower(), 1)), body)
    if re.search(r"[^\d.e+\-*/() ]", body):
        raise ValueError(f"cannot evaluate {text!r}")
    return eval(body, {"__builtins__": {}})


def read_subckt(name):
    path = os.path.join(ROOT, "ip", f"{name}.sp")
    lines = open(path).read().replace("\n+", " ").splitlines()
    found = None
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            found = {"ports": [w.lower() for w in words[2:] if "=" not in w],
                     "defaults": dict(w.lower().split("=", 1) for w in words[2:] if "=" in w), "elements": []}
        elif words[0].lower() == ".ends":
            if found:
                return found
        elif found is not None:
            if words[0][0].lower() != "x":
                raise ValueError(f"{path}: {words[0]} is not an instance of the kit or of a block")
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            found["elements"].append((words[0].lower(), nodes[:-1], nodes[-1], dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)))
    raise ValueError(f"{path} has no complete .subckt {name}")


class Device:
    def __init__(self, name, nodes, model, values, flip=False):
        self.name, self.nodes, self.model, self.flip = name, nodes, model, flip
        self.w = values["w"]
        self.l = values["l"]
        self.ng = int(round(values.get("ng", 1)))


def flatten(name, nets, params, path, found):
    part = read_subckt(name)
    scope = {key: evaluate(value, {}) for key, value in part["defaults"].items()} | params
    local = dict(zip(part["ports"], nets))
    for element, nodes, model, values in part["elements"]:
        wired = [local.get(node, path + node) for node in nodes]
        if model in MODELS:
            sizes = {key: evaluate(values[key], scope) for key in ("w", "l", "ng") if key in values}
            found[path + element] = Device(path + element, wired, model, sizes)
        else:
            flatten(model, wired, {key: evaluate(value, scope) for key, value in values.items()}, f"{path}{element}.", found)
    return part["ports"]


PREFIXES = {"slice": "", "sampler": "xsampler.", "preamp": "xpreamp.", "coupling": "xcoupling."}
if BLOCK not in PREFIXES:
    raise LayoutError(f"no block {BLOCK}; the blocks are {', '.join(PREFIXES)}")
PREFIX = PREFIXES[BLOCK]
DEVICES = {}
PORTS = flatten(BLOCK, read_subckt(BLOCK)["ports"], {}, PREFIX, DEVICES)
SUPPLIES = {"vdd", "vss"}
LOCAL_PORTS = {"tap", "therm"} if BLOCK == "slice" else set()

# FLOORPLAN
# Rows run from the top, each a kind and its devices from the left. A pair in brackets is drawn as a
# matched pair, a name after a tilde is drawn mirrored, and the names in a list are split in two mirrored
# halves nested about the row's middle. A PMOS row splits into one well for each bulk net. Every row is
# centred on the column's axis, and a row that carries both sides of a pair is a mirror image about it.
# Each block sits next to the one it feeds, so that the pair nets inside the comparator stay short. The
# latch and the SR stage are one block of mirrored half-cells with their own straps (LATCH BLOCK below),
# and the preamp with Cc, the equalizer and the clamps a second one joined on written wires (PREAMP BLOCK).
FLOORPLAN = [
    ("cap", ["xsampler.xboot.xcb"]),
    ("p", ["xsampler.xmp2p", "xsampler.xmp1p", "xsampler.xboot.xmphip", "xsampler.xboot.xmphibdp",
           "xsampler.xboot.xmtopoff", "xsampler.xboot.xmcharge", "xsampler.xboot.xmtop", "~xsampler.xmp1pd",
           "~xsampler.xmp2pd"]),
    ("n", ["xsampler.xmp2n", "xsampler.xmp1n", "xsampler.xboot.xmphin", "xsampler.xboot.xmphibdn",
           "xsampler.xboot.xmkick", "xsampler.xboot.xmkicklow", "xsampler.xboot.xmbottom",
           "xsampler.xboot.xmfollow", "xsampler.xboot.xmtopon", "xsampler.xboot.xmtophold",
           "xsampler.xboot.xmcascode", "xsampler.xboot.xmoff", "xsampler.xboot.xmoffnow", "~xsampler.xmp1nd",
           "~xsampler.xmp2nd"]),
    ("cap", [("xsampler.xcs", "xsampler.xcsdummy")]),
    ("n", ["xsampler.xmclamppn", "~xsampler.xmclampmn"]),
    ("preamp", ["preamp"]),
    ("block", ["latch"]),
]


# LATCH AND SR STAGE
# Each half-cell is listed from its outer end to the axis, and its mirror image carries the twin of every
# device and net. The tails are split in halves, one in each half-cell. The latch's PMOS row, its straps
# and its NMOS row with the input pair on the axis come first, the SR stage's NMOS row, straps and PMOS
# row under them, with the buffer on qint beyond the n side. The latch's cross-coupled NMOS sit in the
# SR stage's NMOS row next to the axis, where both decide nodes are at hand.
LATCH_P = ["xlatch.xmprep", "xlatch.xmdonepa", "xlatch.xmdonepb", "xlatch.xmtail2", "xlatch.xmregpp"]
LATCH_N = ["xlatch.xmdonena", "xlatch.xmtail1", "xlatch.xmresetp"]
SR_N = ["xsr.xmn1a", "xsr.xmn1b", "xlatch.xmregpn"]
SR_P = ["xsr.xmp1a", "xsr.xmp1b"]
BUFFER_N = ["xsr.xmbufn1", "xsr.xmbufn2"]
BUFFER_P = ["xsr.xmbufp1", "xsr.xmbufp2"]
INPUT_PAIR = ("xlatch.xminp", "xlatch.xminn")
TWIN_DEVICES = {"xlatch.xmregpp": "xlatch.xmregnp", "xlatch.xmprep": "xlatch.xmpren",
                "xlatch.xmdonepa": "xlatch.xmdonepc", "xlatch.xmdonepb": "xlatch.xmdonepd",
                "xlatch.xmregpn": "xlatch.xmregnn", "xlatch.xmresetp": "xlatch.xmresetn",
                "xlatch.xmdonena": "xlatch.xmdonenb", "xlatch.xmtail2": "xlatch.xmtail2",
                "xlatch.xmtail1": "xlatch.xmtail1", "xsr.xmn1a": "xsr.xmn2a", "xsr.xmn1b": "xsr.xmn2b",
                "xsr.xmp1a": "xsr.xmp2a", "xsr.xmp1b": "xsr.xmp2b"}
TWIN_NETS = {"decidep": "decidem", "xlatch.dip": "xlatch.din", "xlatch.donemida": "xlatch.donemidb",
             "xsr.n1": "xsr.n2", "xsr.qbar": "xsr.qint", "latp": "latn"}
TWIN_NETS |= {value: key for key, value in TWIN_NETS.items()}
HALVES = LATCH_P + LATCH_N + SR_N + SR_P
LATCH_DEVICES = (HALVES + [TWIN_DEVICES[name] for name in HALVES if "tail" not in name] + BUFFER_N + BUFFER_P
                 + list(INPUT_PAIR))

# Metal4 straps of the two channels, numbered from the top. Nets on one number share a level at separate
# places. The decide and dip/din pairs run between two VSS straps, so both of their sides have the same
# neighbours.
LATCH_STRAPS = {"latp": [0], "latn": [1], "vdd": [2], "strobeb": [3], "xlatch.tail2": [4],
                "xlatch.donemida": [5], "xlatch.donemidb": [5], "strobe": [6], "decidep": [8], "decidem": [9],
                "xlatch.dip": [11], "xlatch.din": [12], "done": [14], "xlatch.tail1": [15], "vss": [7, 10, 13, 16]}
SR_STRAPS = {"decidep": [1], "decidem": [2], "xsr.qbar": [4], "xsr.qint": [5], "xsr.n1": [6], "xsr.n2": [6],
             "xsr.qbuf": [6], "therm": [7], "vdd": [8], "vss": [0, 3]}
STRAP_PITCH = 0.55

# PREAMP AND COUPLING
# The half-cell is drawn with the p side's devices and nets. Each entry names the device, the right edge
# of its active area in the half-cell (the axis at x = 0, the half-cell to its left) and the side of its
# gate contact. Tails are split in halves, one in each half-cell.
PREAMP_P = [("xpreamp.xmbleedpfast", -1.4, "left"), ("xpreamp.xmbypassm", -6.15, "left"),
            ("xpreamp.xmbleedpslow", -8.0, "left")]
PREAMP_N = [("xpreamp.xmm", -1.3, "left"), ("xpreamp.xmtailslow", -4.3, "left"),
            ("xpreamp.xmtailfast", -7.2, "left")]
PREAMP_AXIS = ["xcoupling.xmeqp", "xcoupling.xmeqn"]
PREAMP_DEVICES = [name for name, edge, side in PREAMP_P + PREAMP_N] + PREAMP_AXIS + [
    "xpreamp.xmp", "xpreamp.xmbleedmfast", "xpreamp.xmbypassp", "xpreamp.xmbleedmslow",
    "xpreamp.xrloadp", "xpreamp.xrloadm", "xpreamp.xrslowp", "xpreamp.xrslowm",
    "xcoupling.xccp", "xcoupling.xccn", "xcoupling.xmclamppp", "xcoupling.xmclamppn",
    "xcoupling.xmclampnp", "xcoupling.xmclampnn"]
PREAMP_TWINS = {"inm": "inp", "inp": "inm", "latp": "latn", "latn": "latp"}
PREAMP_OWNER = "preamp block"
PREAMP_ROOF = 0.5


def names(item):
    if item == "latch":
        return tuple(LATCH_DEVICES)
    if item == "preamp":
        return tuple(PREAMP_DEVICES)
    if isinstance(item, (tuple, list)):
        return tuple(item)
    return (item.lstrip("~"),)


# a block drawn alone keeps its own rows
FLOORPLAN = [(kind, [item for item in items if names(item)[0].startswith(PREFIX)]) for kind, items in FLOORPLAN]
FLOORPLAN = [(kind, items) for kind, items in FLOORPLAN if items]


def planned():
    for kind, items in FLOORPLAN:
        for item in items:
            yield from names(item)


placed = list(planned())
missing = sorted(set(DEVICES) - set(placed))
unknown = sorted(set(placed) - set(DEVICES))
twice = sorted({name for name in placed if placed.count(name) > 1})
if missing or unknown or twice:
    raise LayoutError(f"the floorplan does not match ip/*.sp: not placed {missing}, not in the netlist {unknown}, placed twice {twice}")

# LAYERS
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(BLOCK)
canvas = top  # each row is drawn in a cell of its own and placed once its size is known
LAYERS = {"activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "cont": (6, 0), "nwell": (31, 0),
          "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
          "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "m4text": (50, 25)}
LAYER = {key: layout.layer(*value) for key, value in LAYERS.items()}
VIAS = {1: ("v1", "m1", "m2"), 2: ("v2", "m2", "m3"), 3: ("v3", "m3", "m4"), 4: ("v4", "m4", "m5")}


def snap(value):
    return round(value / GRID) * GRID


# A device drawn mirrored has every x taken to MIRROR - x, so it keeps its place in the row.
MIRROR = None
FACING = None  # the latch block puts each pin at the end of its finger nearest the straps
RAIL = None  # and ties sources on a supply to a Metal1 rail along the row, at this net and height


def mirrored(x):
    return x if MIRROR is None else MIRROR - x


def rect(layer, x1, y1, x2, y2):
    x1, x2 = mirrored(x1), mirrored(x2)
    canvas.shapes(LAYER[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, width, height=None):
    height = width if height is None else height
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(level, x, y, below=(0.29, 0.29), above=(0.29, 0.29)):
    cut, lower, upper = VIAS[level]
    square(cut, x, y, 0.19)
    square(lower, x, y, *below)
    square(upper, x, y, *above)


PCELLS = {}


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise LayoutError(f"the kit has no PCell {name}")
        PCELLS[key] = cell
    return PCELLS[key]


def um(value):
    return f"{value * 1e6:.6g}u"


def shapes(cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    boxes = {(box.left, box.bottom, box.right, box.top): box for box in (shape.dbbox() for shape in cell.shapes(index).each())}
    return [boxes[key] for key in sorted(boxes)]


def place(cell, x, y):
    turn = pya.DTrans.R0 if MIRROR is None else pya.DTrans.M90
    canvas.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(turn, pya.DVector(snap(mirrored(x)), snap(y)))))


# PINS AND CHANNELS
# A pin is where a Metal3 stub starts and runs down to its net's track in the channel under the row. Nets
# inside the slice have Metal2 tracks next to the row, and the slice's ports have Metal4 tracks below them.
class Row:
    def __init__(self, kind):
        self.kind, self.pins, self.bottom, self.keepout, self.roof = kind, [], 0.0, [], 0.0


STUB = 0.26
TRACK = 0.3
WIDE = 0.6
SPACE = 0.3
PAIR_SPACE = 0.8  # between the two sides of a pair on neighbouring levels
PAIR_GAP = 0.4  # more space from one pair to the next, which would otherwise couple one side of each
TRUNK_GAP = 1.2  # between the Metal5 trunks of two pair nets
CLOCK_GAP = 1.5  # from a clock trunk to a pair net's stub
NETS = {node for device in DEVICES.values() for node in device.nodes}
PAIRS = [pair for pair in (("inp", "inm"), ("inp", "inn"), ("xpreamp.midp", "xpreamp.midm"), ("outp", "outn"),
                           ("latp", "latn"), ("xlatch.dip", "xlatch.din"), ("decidep", "decidem")) if set(pair) <= NETS]
MIRRORED = PAIRS + [pair for pair in (("xsampler.bottom", "xsampler.bottomdummy"),) if set(pair) <= NETS]
QUIET = {net for pair in PAIRS for net in pair}
PARTNER = {net: pair for pair in PAIRS for net in pair}
TWIN = {net: pair for pair in MIRRORED for net in pair}
CLOCKS = {"strobe", "strobeb", "p1e", "p1eb", "p1eh", "p1ebd", "p1s", "p1sb", "p1b", "p2b", "p2h", "xsampler.tapgate", "xsampler.xboot.top",
          "xsampler.xboot.bot", "xsampler.xboot.phi", "xsampler.xboot.phibd", "xsampler.xboot.topgate",
          "xsampler.xboot.kick", "xsampler.xboot.low", "xsampler.xboot.mid", "xlatch.tail1", "xlatch.tail2"}


def add_pin(row, net, x, y):
    square("m3", x, y, STUB, 0.3)
    row.pins.append((net, mirrored(x), y))


def pair_units(items):
    # A matched pair is drawn A B B A between two dummies whose every terminal is on the bulk, and LVS drops those.
    # The second and fourth units are mirrored, so A and B each have a gate beside the other's and a drain
    # beside a source. An odd finger count leaves the larger halves on the left.
    devices = []
    for item in items:
        if isinstance(item, list):
            halves = [split(DEVICES[name]) for name in item]
            devices += [half[0] for half in halves] + [half[1] for half in reversed(halves)]
            continue
        if not isinstance(item, tuple):
            flip = item.startswith("~")
            device = DEVICES[item.lstrip("~")]
            devices.append(unit(device, "", device.nodes, flip=flip) if flip else device)
            continue
        first, second = (DEVICES[name] for name in item)
        matched_pair(first, second)
        left, right = (first.ng + 1) // 2, first.ng // 2
        finger = first.w / first.ng
        dummy = [first.nodes[3]] * 4
        devices += [unit(first, ".dummy", dummy, w=finger, ng=1),
                    unit(first, ".1", first.nodes, w=finger * left, ng=left),
                    unit(second, ".1", second.nodes, w=finger * left, ng=left, flip=True),
                    unit(second, ".2", second.nodes, w=finger * right, ng=right),
                    unit(first, ".2", first.nodes, w=finger * right, ng=right, flip=True),
                    unit(first, ".dummy", dummy, w=finger, ng=1, flip=True)]
    return [device for device in devices if device.ng > 0]


def split(device):
    # A device on the axis of a mirrored row is drawn as two halves, the second mirrored. When drain and
    # source are the two sides of a pair they are swapped in the second half too, so each side sees the
    # same neighbours.
    drain, gate, source, bulk = device.nodes
    nodes = [source, gate, drain, bulk] if PARTNER.get(drain) == PARTNER.get(source, ()) else device.nodes
    if device.ng % 2 == 0:
        sizes = {"w": device.w / 2, "ng": device.ng // 2}
    elif device.ng == 1:
        sizes = {"w": round(device.w * 1e8 / 2) / 1e8, "ng": 1}
    else:
        raise LayoutError(f"{device.name} has an odd number of fingers, {device.ng}, and cannot be split in halves")
    return [unit(device, ".a", device.nodes, **sizes), unit(device, ".b", nodes, flip=True, **sizes)]


def mos_row(row, names, y0):
    kind = row.kind
    devices = pair_units(names)
    for device in devices:
        if device.model != f"sg13_lv_{kind}mos":
            raise LayoutError(f"{device.name} is {device.model}, not for a row of kind {kind}")
        finger = device.w / device.ng
        if finger < 0.3e-6 and round(finger * 1e9) % 10:
            raise LayoutError(f"{device.name} has fingers of {finger * 1e6:g} um, which the PCell draws without contacts")
        if kind == "n" and device.nodes[3] != "vss":
            raise LayoutError(f"{device.name} has its bulk on {device.nodes[3]}, and NMOS sit in the substrate")
    x = 1.5
    if kind == "n":
        tall = height(devices)
        x = ptap(row, x, y0, tall) + 0.6
        for device in devices:
            x = mos(row, device, x, y0)
        ptap(row, x + 0.2, y0, tall)
        return

    # one well for each run of devices on the same bulk, tied at both ends
    groups = []
    for device in devices:
        if not groups or groups[-1][0] != device.nodes[3]:
            groups.append((device.nodes[3], []))
        groups[-1][1].append(device)
    for bulk, members in groups:
        tall = height(members)
        start = x
        x = ntap(row, bulk, x, y0, tall) + 0.6
        for device in members:
            x = mos(row, device, x, y0)
        end = ntap(row, bulk, x - 0.2, y0, tall)
        rect("nwell", start - 0.4, y0 - 0.95, end + 0.4, y0 + tall + 0.4)
        x = end + 2.8


def height(devices):
    return max(1.0, max(device.w / device.ng * 1e6 for device in devices))


def ptap(row, x, y0, tall):
    place(pcell("ptap1", {"w": "0.78u", "l": um(tall * 1e-6), "Calculate": "R,A"}), x, y0)
    via(1, x + 0.39, y0 + tall / 2, above=(0.26, 0.6))
    via(2, x + 0.39, y0 + tall / 2, below=(0.26, 0.6), above=(STUB, 0.3))
    add_pin(row, "vss", x + 0.39, y0 + tall / 2)
    return x + 0.78


def ntap(row, bulk, x, y0, tall):
    place(pcell("ntap1", {"w": "1u", "l": um(tall * 1e-6), "Calculate": "R,A"}), x, y0)
    via(1, x + 0.5, y0 + tall / 2, above=(0.26, 0.6))
    via(2, x + 0.5, y0 + tall / 2, below=(0.26, 0.6), above=(STUB, 0.3))
    add_pin(row, bulk, x + 0.5, y0 + tall / 2)
    return x + 1.0


def mos(row, device, x, y0):
    drain, gate, source = device.nodes[:3]
    cell = pcell("nmos" if device.model.endswith("nmos") else "pmos",
                 {"w": um(device.w), "l": um(device.l), "ng": str(device.ng), "model": device.model})
    activ = max(shapes(cell, "activ"), key=lambda box: box.width() * box.height())
    left = x - activ.left
    finger = activ.height()
    strips = [box for box in shapes(cell, "m1") if box.bottom >= activ.bottom - 1e-6 and box.top <= activ.top + 1e-6]
    fingers = [box for box in shapes(cell, "poly") if box.bottom < activ.bottom]
    if len(strips) != device.ng + 1 or len(fingers) != device.ng:
        raise LayoutError(f"the PCell of {device.name} has {len(strips)} contact strips and {len(fingers)} gates")
    end = left + strips[-1].center().x + 1.1
    global MIRROR
    if device.flip:
        MIRROR = snap(x + end)
    place(cell, left, y0)
    centers = [left + box.center().x for box in strips]

    # source and drain straps
    if device.ng == 1 and FACING == "down":
        heights = [min(finger / 2, 0.35)] * 2
    elif device.ng == 1 and FACING == "up":
        heights = [max(finger / 2, finger - 0.35)] * 2
    elif device.ng == 1:
        heights = [finger / 2, finger / 2]
    elif finger >= 0.85:
        heights = [finger - 0.2, 0.2]
    else:
        raise LayoutError(f"{device.name} has {device.ng} fingers of {finger:g} um, too short for two straps")
    railed = [RAIL is not None and device.ng == 1 and net == RAIL[0] for net in (drain, source)]
    for index, center in enumerate(centers):
        if railed[index % 2]:
            rect("m1", center - 0.08, min(y0 + finger / 2, RAIL[1]), center + 0.08, max(y0 + finger / 2, RAIL[1]))
            continue
        level = y0 + heights[index % 2]
        via(1, center, level, below=(0.29, 0.36), above=(0.26, 0.6) if device.ng == 1 else (0.26, 0.26))
    for side, net in ((0, drain), (1, source)):
        if railed[side]:
            continue
        level = y0 + heights[side]
        ends = centers[side::2]
        if device.ng > 1:
            rect("m2", min(ends[0] - 0.15, ends[-1] - 0.3), level - 0.13, max(ends[-1] + 0.15, ends[0] + 0.3), level + 0.13)
        via(2, ends[0], level, below=(0.26, 0.26 if device.ng > 1 else 0.6), above=(STUB, 0.3))
        add_pin(row, net, ends[0], level)

    # gate bus under the fingers
    xg = centers[-1] + 0.5
    yg = y0 - 0.48
    for box in fingers:
        rect("poly", left + box.left, y0 + box.bottom, left + box.right, yg)
    rect("poly", left + fingers[0].left, yg - 0.15, xg + 0.15, yg + 0.15)
    square("cont", xg, yg, 0.16)
    square("m1", xg, yg, 0.36)
    via(1, xg, yg, below=(0.36, 0.36), above=(0.26, 0.6))
    via(2, xg, yg, below=(0.26, 0.6), above=(STUB, 0.3))
    add_pin(row, gate, xg, yg)
    row.bottom = min(row.bottom, yg - 0.5)
    if MIRROR is None:
        return end

    # a mirrored device ends in its diffusion, not its gate contact
    MIRROR = None
    return end + 0.7


def unit(device, suffix, nodes, flip=False, **sizes):
    values = {"w": device.w, "l": device.l, "ng": device.ng} | sizes
    return Device(device.name + suffix, nodes, device.model, values, flip)


def matched_pair(first, second):
    if (first.model, first.w, first.l, first.ng) != (second.model, second.w, second.l, second.ng):
        raise LayoutError(f"{first.name} and {second.name} are drawn as a matched pair, and differ in size")


def cap_units(items):
    # a pair becomes two unit arrays, A B B A with a dummy unit at each end, and the units sum to each capacitor
    units = []
    for item in items:
        if not isinstance(item, tuple):
            units.append(DEVICES[item])
            continue
        first, second = (DEVICES[name] for name in item)
        matched_pair(first, second)
        half = round(first.w * 1e8 / 2) / 1e8
        dummy = unit(first, ".dummy", ["vss", "vss"], w=DUMMY_CAP)
        units += [dummy, unit(first, ".1", first.nodes, w=half), unit(second, ".1", second.nodes, w=half),
                  unit(second, ".2", second.nodes, w=half), unit(first, ".2", first.nodes, w=half), dummy]
    return units


DUMMY_CAP = 2.5e-6


def cap_row(row, items, y0):
    x = 1.0
    units = cap_units(items)
    for device in units:
        if device.model != "cap_cmim":
            raise LayoutError(f"{device.name} is {device.model}, not a cap_cmim")
        top_plate, bottom_plate = device.nodes[:2]
        width, length = device.w * 1e6, device.l * 1e6
        x += 0.6
        cell = pcell("cmim", {"w": um(device.w), "l": um(device.l)})
        place(cell, x, y0)
        plate = shapes(cell, "tm1")[0]

        # bottom plate on Metal5 at the left corner
        xb = x - 0.3
        rect("m5", xb - 0.3, y0 - 0.6, xb + 0.3, y0 - 1.46)
        via(4, xb, y0 - 1.15, below=(0.29, 0.29), above=(0.6, 0.6))
        via(3, xb, y0 - 1.15, below=(STUB, 0.3), above=(0.29, 0.5))
        add_pin(row, bottom_plate, xb, y0 - 1.15)

        # top plate through TopVia1 at the right corner
        # the tab is flush with the right edge of the plate's TopMetal1, which the PCell sets by its Vmim grid
        xt = x + plate.right - 0.85
        rect("tm1", x + plate.right - 1.7, y0 + plate.bottom + 1.0, x + plate.right, y0 - 1.78)
        square("tv1", xt, y0 - 1.15, 0.42)
        square("m5", xt, y0 - 1.15, 0.62)
        via(4, xt, y0 - 1.15, below=(0.29, 0.29), above=(0.62, 0.62))
        via(3, xt, y0 - 1.15, below=(STUB, 0.3), above=(0.29, 0.5))
        add_pin(row, top_plate, xt, y0 - 1.15)

        # no trunk runs under a plate, where it would couple to one side only
        row.keepout.append((None, x + width / 2, width / 2 + 0.6, y0 - 0.6, y0 + length + 0.6))
        x += width + 0.6 + 1.1
    row.bottom = y0 - 2.0


def res_row(row, pairs, y0):
    # Each resistor is an even number of straight segments, so both of its ends are at the bottom. The two
    # resistors of a pair interleave A B B A; neighbours of one chain are joined on Metal1, and a joint that
    # has to pass over the other chain's heads is on Metal2.
    shortest = min(DEVICES[name].l for pair in pairs for name in pair) * 1e6
    x = 1.0
    for pair in pairs:
        first, second = (DEVICES[name] for name in pair)
        for device in (first, second):
            if device.model != "rppd":
                raise LayoutError(f"{device.name} is {device.model}, not an rppd")
        matched_pair(first, second)
        count = max(2, 2 * round(first.l * 1e6 / shortest))
        # LVS sums the bodies of the series segments, so the heads that each segment adds are not taken off.
        # A segment is kept on the 10 nm grid, or the PCell draws its body off the 5 nm drawing grid.
        segment = round(first.l / count / 1e-8) * 1e-8
        cell = pcell("rppd", {"w": um(first.w), "l": um(segment), "b": "0"})
        low, high = shapes(cell, "m1")[0], shapes(cell, "m1")[-1]
        order = "ABBA" * (count // 2)
        centers = {"A": [], "B": []}
        for letter in order:
            place(cell, x, y0)
            centers[letter].append(x + low.center().x)
            x += 1.4
        spans = {}
        for letter, device in (("A", first), ("B", second)):
            column = centers[letter]
            for index in range(count - 1):
                head = high if index % 2 == 0 else low
                left, right = column[index], column[index + 1]
                if right - left < 1.5:
                    rect("m1", left - 0.23, y0 + head.bottom, right + 0.23, y0 + head.top)
                    continue
                level = y0 + head.center().y
                via(1, left, level, below=(0.46, 0.3), above=(0.29, 0.26))
                via(1, right, level, below=(0.46, 0.3), above=(0.29, 0.26))
                rect("m2", left - 0.145, level - 0.13, right + 0.145, level + 0.13)
                spans.setdefault(head is high, []).append((left, right))
            for center, net in ((column[0], device.nodes[0]), (column[-1], device.nodes[1])):
                level = y0 + low.center().y
                via(1, center, level, below=(0.46, 0.3), above=(0.26, 0.6))
                via(2, center, level, below=(0.26, 0.6), above=(STUB, 0.3))
                add_pin(row, net, center, level)
                if any(left < center < right for left, right in spans.get(False, [])):
                    raise LayoutError(f"a Metal2 joint of {pair} passes over the end of {device.name}")
        x += 0.9
    row.bottom = y0 + low.bottom - 0.9


# LATCH BLOCK
BLOCK_OWNER = "latch block"
EXITS = ["vdd", "strobeb", "strobe", "vss"]  # leave at both ends of the block, outermost last


class Pins:
    def __init__(self):
        self.pins, self.bottom = [], 0.0


def draw_row(cell, kind, devices, y0, tall, x=0.0, tie=True, facing=None, rail_from=None):
    # A row from its outer end, with its tie first. The supply rail runs on the side away from the straps.
    global canvas, FACING, RAIL
    canvas, FACING = cell, facing
    supply = "vdd" if kind == "p" else "vss"
    RAIL = (supply, snap(y0 + tall + 0.35 if facing == "down" else y0 - 1.0))
    start = x if rail_from is None else rail_from
    group = Pins()
    if tie:
        center = x + (0.5 if kind == "p" else 0.39)
        x = (ntap(group, supply, x, y0, tall) if kind == "p" else ptap(group, x, y0, tall)) + 0.6
        rect("m1", center - 0.13, min(y0 + tall / 2, RAIL[1]), center + 0.13, max(y0 + tall / 2, RAIL[1]))
    for device in devices:
        x = mos(group, device, x, y0)
    rect("m1", start, RAIL[1] - 0.12, x - 0.5, RAIL[1] + 0.12)
    FACING = RAIL = None
    return group.pins, x


def half_unit(name):
    device = DEVICES[name]
    if "tail" in name:
        return unit(device, ".a", device.nodes, w=device.w / 2, ng=device.ng // 2)
    return device


def check_twins():
    for name in HALVES:
        device, mirror = DEVICES[name], DEVICES[TWIN_DEVICES[name]]
        drain, gate, source, bulk = [TWIN_NETS.get(node, node) for node in device.nodes]
        if mirror.nodes not in ([drain, gate, source, bulk], [source, gate, drain, bulk]):
            raise LayoutError(f"{mirror.name} is not the mirror image of {name} in ip/*.sp")


def latch_block(row):
    global canvas, FACING, RAIL
    check_twins()
    block = row.cell
    tall_lp = height([half_unit(name) for name in LATCH_P])
    tall_ln = height([half_unit(name) for name in LATCH_N] + [DEVICES[name] for name in INPUT_PAIR])
    tall_sn = height([DEVICES[name] for name in SR_N + BUFFER_N])
    tall_sp = height([DEVICES[name] for name in SR_P + BUFFER_P])

    # rows and channels from the top
    top_latch = -0.48 - 0.8
    y_ln = top_latch - max(max(levels) for levels in LATCH_STRAPS.values()) * STRAP_PITCH - 0.8 - tall_ln
    y_sn = y_ln - 0.48 - 1.8 - tall_sn
    top_sr = y_sn - 0.48 - 0.8
    y_sp = top_sr - max(max(levels) for levels in SR_STRAPS.values()) * STRAP_PITCH - 0.8 - tall_sp
    row.bottom = y_sp - 1.4
    row.roof = tall_lp + 0.6
    channels = {"lp": (LATCH_STRAPS, top_latch), "ln": (LATCH_STRAPS, top_latch),
                "sn": (SR_STRAPS, top_sr), "sp": (SR_STRAPS, top_sr)}

    # input pair on the axis
    pair_cell = layout.create_cell("latch_pair")
    canvas = pair_cell
    group = Pins()
    x = 0.0
    FACING, RAIL = "up", ("vss", snap(y_ln - 1.0))
    for device in pair_units([INPUT_PAIR]):
        x = mos(group, device, x, y_ln)
    rect("m1", 0.0, RAIL[1] - 0.12, x - 0.5, RAIL[1] + 0.12)
    FACING = RAIL = None
    active = [x for net, x, y in group.pins if net != "vss"]
    middle = snap(sum(active) / len(active))
    block.insert(pya.DCellInstArray(pair_cell.cell_index(), pya.DTrans(pya.DVector(-middle, 0))))
    pins = [(net, snap(x - middle), y, "ln") for net, x, y in group.pins]
    riser = snap(max(abs(pin[1]) for pin in pins) + 0.6)  # decide lines down to the SR stage

    # p-side half-cell
    half = layout.create_cell("latch_half")
    rows_of_half = [("lp", "p", [half_unit(name) for name in LATCH_P], 0.0, tall_lp, -0.6),
                    ("ln", "n", [half_unit(name) for name in LATCH_N], y_ln, tall_ln, -riser - 0.6),
                    ("sn", "n", [DEVICES[name] for name in SR_N], y_sn, tall_sn, -0.6),
                    ("sp", "p", [DEVICES[name] for name in SR_P], y_sp, tall_sp, -0.6)]
    half_pins, edges, ties = [], {}, set()
    for group_name, kind, devices, y0, tall, end in rows_of_half:
        cell = layout.create_cell(f"latch_half_{group_name}")
        row_pins, row_end = draw_row(cell, kind, devices, y0, tall, facing="down" if group_name in ("lp", "sn") else "up")
        shift = snap(end - row_end)
        half.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(shift, 0))))
        half_pins += [(net, snap(x + shift), y, group_name) for net, x, y in row_pins]
        edges[group_name] = shift
        ties.add(snap(row_pins[0][1] + shift))
    block.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.R0, pya.DVector(0, 0))))
    block.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(0, 0))))
    pins += half_pins + [(TWIN_NETS.get(net, net), -x, y, group_name) for net, x, y, group_name in half_pins]
    ties |= {-x for x in ties}

    # Buffer on qint beyond the n side's SR stage. Its PMOS share the SR stage's well and tie, because the
    # kit's tie cell carries a buried-layer mark that needs 1.5 um to the next one.
    buffer_cell = layout.create_cell("latch_buffer")
    start = snap(-min(edges["sn"], edges["sp"]) + 0.8)
    for group_name, kind, names, y0, tall in (("sn", "n", BUFFER_N, y_sn, tall_sn), ("sp", "p", BUFFER_P, y_sp, tall_sp)):
        row_pins, buffer_end = draw_row(buffer_cell, kind, [DEVICES[name] for name in names], y0, tall,
                                        start if kind == "n" else start + 0.3, tie=kind == "n",
                                        facing="down" if kind == "n" else "up", rail_from=None if kind == "n" else -edges["sp"] - 1.0)
        pins += [(net, x, y, group_name) for net, x, y in row_pins]
        if kind == "n":
            ties.add(row_pins[0][1])
    block.insert(pya.DCellInstArray(buffer_cell.cell_index(), pya.DTrans()))
    canvas = block
    rect("m1", -riser - 1.5, y_ln - 1.12, riser + 1.5, y_ln - 0.88)  # joins the pair's rail to the halves'
    left = min(edges.values())
    right = max(-left, buffer_end)
    rect("nwell", edges["lp"] - 0.4, -0.95, -edges["lp"] + 0.4, tall_lp + 0.4)
    rect("nwell", edges["sp"] - 0.4, y_sp - 0.95, buffer_end + 0.4, y_sp + tall_sp + 0.4)

    # STUBS
    # In each channel the upper row's stubs are on Metal3 and the lower row's on Metal5, so stubs from above
    # and below never meet. A stub runs to its net's nearest strap, a tie's to the farthest, and one side of
    # a pair runs on to its twin's strap, so both sides have stubs of one length crossing the same straps.
    m3, m5, spans = [], [], {}

    def level(group_name, net):
        straps, top_strap = channels[group_name]
        if net not in straps:
            raise LayoutError(f"{net} has no strap in the {group_name} row's channel of the latch block")
        return [top_strap - index * STRAP_PITCH for index in straps[net]]

    def stub(net, x, y, end, reached, metal):
        low, high = min(y, end) - 0.15, max(y, end) + 0.15
        rect(metal, x - STUB / 2, low, x + STUB / 2, high)
        (m3 if metal == "m3" else m5).append((net, x, low, high))
        if metal == "m5" and y < end:
            via(3, x, y, below=(STUB, 0.56), above=(0.29, 0.5))
            via(4, x, y, below=(0.29, 0.5), above=(STUB, 0.4))
        for height_ in reached:
            if metal == "m3":
                via(3, x, height_, below=(STUB, 0.3), above=(0.29, 0.29))
            else:
                via(4, x, height_, below=(0.4, TRACK), above=(STUB, 0.4))
            spans.setdefault((net, height_), []).append(x)

    for net, x, y, group_name in pins:
        m3.append((net, x, y - 0.28, y + 0.28))
        own = level(group_name, net)
        twin = own if net in ("latp", "latn") or TWIN_NETS.get(net) not in channels[group_name][0] else level(group_name, TWIN_NETS[net])
        tie = x in ties and net in ("vss", "vdd")
        if group_name in ("lp", "sn"):
            end = min(own) if tie else min(max(own), max(twin))
            stub(net, x, y, end, [height_ for height_ in own if height_ >= end - 1e-6], "m3")
        else:
            end = max(own) if tie else max(min(own), min(twin))
            stub(net, x, y, end, [height_ for height_ in own if height_ <= end + 1e-6], "m5")
        if net == "therm" and group_name == "sp":
            row.pins.append((net, x, y))
            m3.append((net, x, row.bottom - 0.5, y))

    # decide lines from the latch's straps down to the SR stage's
    for net, x in (("decidep", -riser), ("decidem", riser)):
        upper, lower = level("ln", net)[0], level("sn", net)[0]
        rect("m5", x - STUB / 2, lower - 0.2, x + STUB / 2, upper + 0.2)
        m5.append((net, x, lower - 0.2, upper + 0.2))
        for height_ in (upper, lower):
            via(4, x, height_, below=(0.4, TRACK), above=(STUB, 0.4))
            spans.setdefault((net, height_), []).append(x)

    # supplies and strobes leave at both ends
    for index, net in enumerate(EXITS):
        for x in (left - 0.9 - 0.6 * index, right + 0.9 + 0.6 * index):
            levels = level("lp", net) + (level("sp", net) if net in SR_STRAPS else [])
            stub(net, x, max(levels), y_sp - 0.48, levels, "m3")
            row.pins.append((net, x, y_sp - 0.48))

    # straps over the places they reach
    drawn = []
    for (net, height_), xs in sorted(spans.items()):
        low, high = min(xs) - 0.3, max(xs) + 0.3
        for other, other_height, other_low, other_high in drawn:
            if abs(other_height - height_) < 0.01 and low < other_high + 0.3 and other_low < high + 0.3:
                raise LayoutError(f"the straps of {net} and {other} overlap at {height_:.2f} um")
        drawn.append((net, height_, low, high))
        rect("m4", low, height_ - TRACK / 2, high, height_ + TRACK / 2)

    # stub clearance
    for wires in (m3, m5):
        for index, (net, x, low, high) in enumerate(wires):
            for other, other_x, other_low, other_high in wires[index + 1:]:
                if net != other and abs(x - other_x) < STUB + 0.21 - 1e-6 and low < other_high + 0.21 and other_low < high + 0.21:
                    raise LayoutError(f"the stubs of {net} and {other} are too close at x = {x:.2f}, {other_x:.2f} um")
    row.m5 = m5
    row.straps = {net: (height_, low, high) for net, height_, low, high in drawn if net in ("latp", "latn")}
    row.keepout.append((BLOCK_OWNER, (left + right) / 2, (right - left) / 2 + 3.0, row.bottom, row.roof))


# PREAMP BLOCK
# The preamp, Cc, the equalizer and the latch-side clamps. Rows from the top: the slow loads, the loads,
# the PMOS row (bleeds, bypass, equalizer PMOS on the axis), the NMOS row (pair, tails, equalizer NMOS on
# the axis), Cc and the two clamp rows. The half-cell is drawn once and placed again mirrored about the
# axis, and every wire inside the block is written here on Metal1 and Metal2. Only the block's ports
# leave it, each from a Metal3 pin that the channel below picks up.
def fet(device, x, y0, gate_side):
    cell = pcell("nmos" if device.model.endswith("nmos") else "pmos",
                 {"w": um(device.w), "l": um(device.l), "ng": str(device.ng), "model": device.model})
    activ = max(shapes(cell, "activ"), key=lambda box: box.width() * box.height())
    left = x - activ.left
    place(cell, left, y0)
    strips = [left + box.center().x for box in shapes(cell, "m1") if box.bottom >= activ.bottom - 1e-6 and box.top <= activ.top + 1e-6]
    fingers = [box for box in shapes(cell, "poly") if box.bottom < activ.bottom]
    if len(strips) != device.ng + 1 or len(fingers) != device.ng:
        raise LayoutError(f"the PCell of {device.name} has {len(strips)} contact strips and {len(fingers)} gates")
    yg = y0 - 0.48
    xg = {"left": strips[0] - 0.5, "right": strips[-1] + 0.5, "under": (strips[0] + strips[-1]) / 2}[gate_side]
    for box in fingers:
        rect("poly", left + box.left, y0 + box.bottom, left + box.right, yg)
    rect("poly", min(xg - 0.15, left + fingers[0].left), yg - 0.15, max(xg + 0.15, left + fingers[-1].right), yg + 0.15)
    square("cont", xg, yg, 0.16)
    square("m1", xg, yg, 0.36)
    return strips, (xg, yg), activ.height()


def gate_pin(pins, net, point):
    x, y = point
    via(1, x, y, below=(0.36, 0.36), above=(0.26, 0.6))
    via(2, x, y, below=(0.26, 0.6), above=(STUB, 0.3))
    pins.append((net, x, y))


def strip_pin(pins, net, x, y):
    via(1, x, y, below=(0.29, 0.36), above=(0.26, 0.6))
    via(2, x, y, below=(0.26, 0.6), above=(STUB, 0.3))
    pins.append((net, x, y))


def tap(kind, x, y0, tall):
    # a tie whose right edge is at x, with its Metal1 centre returned
    width = 1.0 if kind == "n" else 0.78
    place(pcell("ntap1" if kind == "n" else "ptap1", {"w": um(width * 1e-6), "l": um(tall * 1e-6), "Calculate": "R,A"}), x - width, y0)
    return x - width / 2


def strip_via(x, y):
    via(1, x, y, below=(0.29, 0.36), above=(0.26, 0.26))


# A Metal1 line covers the strips and bars at its ends, and a Metal2 line runs 0.2 um past the via at
# either end, for the endcap rule.
def m1_line(x1, y1, x2, y2, width=0.16):
    if abs(x1 - x2) < 1e-6:
        rect("m1", x1 - width / 2, min(y1, y2) - 0.12, x1 + width / 2, max(y1, y2) + 0.12)
    else:
        rect("m1", min(x1, x2) - 0.08, y1 - width / 2, max(x1, x2) + 0.08, y1 + width / 2)


def m2_line(x1, y1, x2, y2, width=0.26):
    if abs(x1 - x2) < 1e-6:
        rect("m2", x1 - width / 2, min(y1, y2) - 0.2, x1 + width / 2, max(y1, y2) + 0.2)
    else:
        rect("m2", min(x1, x2) - 0.2, y1 - width / 2, max(x1, x2) + 0.2, y1 + width / 2)


def resistor_array(first, second, y0):
    # Segments alternate A B A B about the axis, so the array is its own mirror image with the two
    # resistors swapped. A's joints are on Metal2 at the heads and B's 0.6 um further out, where they
    # pass over A's joints. Returns the x of each resistor's first and last node and the head levels.
    count = 2 * round(first.l / min(first.l, DEVICES["xpreamp.xrloadp"].l))
    segment = round(first.l / count / 1e-8) * 1e-8
    cell = pcell("rppd", {"w": um(first.w), "l": um(segment), "b": "0"})
    low, high = shapes(cell, "m1")[0], shapes(cell, "m1")[-1]
    xs = [snap((k - count + 0.5) * 1.4) for k in range(2 * count)]
    for x in xs:
        place(cell, x - low.center().x, y0)
    levels = {False: y0 + low.center().y, True: y0 + high.center().y}
    for parity in (0, 1):
        column = xs[parity::2]
        for index in range(count - 1):
            top = index % 2 == 0
            level = levels[top]
            if parity:
                out = level + (0.6 if top else -0.6)
                for x in (column[index], column[index + 1]):
                    rect("m1", x - 0.13, min(level, out), x + 0.13, max(level, out))
                    via(1, x, out, below=(0.26, 0.36), above=(0.29, 0.26))
                level = out
            else:
                for x in (column[index], column[index + 1]):
                    via(1, x, level, below=(0.46, 0.3), above=(0.29, 0.26))
            rect("m2", column[index] - 0.145, level - 0.13, column[index + 1] + 0.145, level + 0.13)
    return xs, levels[False], y0 + cell.dbbox().bottom, y0 + cell.dbbox().top


def preamp_block(row):
    global canvas
    block = row.cell
    for name, edge, side in PREAMP_P + PREAMP_N:
        twin = name.replace("xmm", "xmp").replace("pfast", "mfast").replace("pslow", "mslow")
        twin = twin.replace("bypassm", "bypassp")
        if "tail" not in name:
            matched_pair(DEVICES[name], DEVICES[twin])
    matched_pair(DEVICES["xcoupling.xmclamppp"], DEVICES["xcoupling.xmclampnp"])
    matched_pair(DEVICES["xcoupling.xmclamppn"], DEVICES["xcoupling.xmclampnn"])
    matched_pair(DEVICES["xcoupling.xccp"], DEVICES["xcoupling.xccn"])
    half = layout.create_cell("preamp_half")
    pins, axis_pins, rising = [], [], []

    # LOADS
    canvas = block
    y_slow = -20.3
    slow, slow_head, slow_bottom, _ = resistor_array(DEVICES["xpreamp.xrslowp"], DEVICES["xpreamp.xrslowm"], y_slow)
    y_load = snap(slow_bottom - 1.5 - 19.7)
    load, load_head, load_bottom, load_top = resistor_array(DEVICES["xpreamp.xrloadp"], DEVICES["xpreamp.xrloadm"], y_load)
    if load_top > slow_bottom - 0.5:
        raise LayoutError("the load array reaches the slow load array")

    # PMOS ROW
    eqp = DEVICES["xcoupling.xmeqp"]
    eqp = unit(eqp, "", eqp.nodes, ng=1)  # one finger across the axis, one output on each strip
    tall_p = max([eqp.w * 1e6] + [DEVICES[name].w / DEVICES[name].ng * 1e6 for name, edge, side in PREAMP_P])
    bar_p = snap(load_bottom - 0.7)
    y_p = snap(bar_p - 0.45 - tall_p)
    rail_p = y_p - 1.0
    strips, gate, tall = fet(eqp, -0.405, y_p, "under")
    gate_pin(axis_pins, "p1sb", gate)
    for x in strips:
        m1_line(x, y_p + tall, x, bar_p)
    canvas = half
    drains, sources, gates = [], [], {}
    for name, edge, side in PREAMP_P:
        device = DEVICES[name]
        cell = pcell("pmos", {"w": um(device.w), "l": um(device.l), "ng": str(device.ng), "model": device.model})
        width = max(shapes(cell, "activ"), key=lambda box: box.width() * box.height()).width()
        strips, gate, tall = fet(device, edge - width, y_p, side)
        gate_pin(pins, device.nodes[1], gate)
        # drains on the odd strips of a two-finger device, on the right strip of a single one
        inner = strips[1::2] if device.ng > 1 else strips[1:]
        outer = strips[0::2] if device.ng > 1 else strips[:1]
        if device.nodes[0] == "outp":
            for x in inner:
                m1_line(x, y_p + tall, x, bar_p)
                drains.append(x)
        else:
            gates["midm"] = (inner[0], y_p + tall - 0.5)
            strip_via(*gates["midm"])
        for x in outer:
            m1_line(x, y_p, x, rail_p)
            sources.append(x)
        if "bypass" in name:
            gates["bypass_vdd"] = (outer[0], y_p + 0.4)
            strip_via(*gates["bypass_vdd"])
    ntap_x = tap("n", min(edge for name, edge, side in PREAMP_P) - 3.0, y_p, tall_p)
    ntap_x = snap(ntap_x)
    strip_pin(pins, "vdd", ntap_x, y_p + tall_p / 2)
    m1_line(ntap_x, y_p + tall_p / 2, ntap_x, rail_p, 0.26)
    m1_line(ntap_x, rail_p, 0.2, rail_p, 0.24)
    m1_line(min(drains), bar_p, -0.255, bar_p, 0.26)
    nwell_left = ntap_x - 0.9

    # loads to the PMOS row
    outp_end, midm_end = load[0], load[1]
    m1_line(outp_end, load_head, outp_end, bar_p)
    midm_x, bypass_vdd = gates["midm"], gates["bypass_vdd"]
    via(1, midm_end, load_head, below=(0.46, 0.3), above=(0.29, 0.26))
    m2_line(midm_end, load_head, midm_x[0], load_head)
    via(1, slow[1], slow_head, below=(0.46, 0.3), above=(0.29, 0.26))
    if abs(slow[1] - midm_x[0]) > 1e-6:
        raise LayoutError(f"the bypass drain at {midm_x[0]:.2f} um is not under the slow load's end at {slow[1]:.2f} um")
    m2_line(midm_x[0], slow_head, midm_x[0], midm_x[1])
    via(1, slow[0], slow_head, below=(0.46, 0.3), above=(0.29, 0.26))
    m2_line(slow[0], slow_head, slow[0], bypass_vdd[1])
    m2_line(slow[0], bypass_vdd[1], bypass_vdd[0], bypass_vdd[1])

    # NMOS ROW
    tall_n = max(DEVICES[name].w / DEVICES[name].ng * 1e6 for name, edge, side in PREAMP_N)
    y_n = snap(y_p - tall_n - 2.0)
    bar_n = y_n + tall_n + 0.4
    rail_n = y_n - 1.0
    tail_level = y_n + min(DEVICES[name].w / DEVICES[name].ng * 1e6 for name, edge, side in PREAMP_N) - 1.0
    canvas = block
    eqn = DEVICES["xcoupling.xmeqn"]
    strips, gate, tall = fet(eqn, -0.405, y_n, "under")
    rect("poly", -0.8, gate[1] - 0.15, 0.8, gate[1] + 0.15)
    for x in (-0.65, 0.65):
        square("cont", x, gate[1], 0.16)
        square("m1", x, gate[1], 0.36)
        gate_pin(axis_pins, "p1s", (x, gate[1]))
    for x in strips:
        m1_line(x, y_n + tall, x, bar_n)
    canvas = half
    tails, pair_drain = [], None
    for name, edge, side in PREAMP_N:
        device = DEVICES[name]
        if "tail" in name:
            device = unit(device, ".a", device.nodes, w=device.w / 2, ng=device.ng // 2)
        cell = pcell("nmos", {"w": um(device.w), "l": um(device.l), "ng": str(device.ng), "model": device.model})
        width = max(shapes(cell, "activ"), key=lambda box: box.width() * box.height()).width()
        strips, gate, tall = fet(device, edge - width, y_n, side)
        if device.nodes[0] == "outp":
            # the input rises on Metal3 to the sampler's channel above the block
            gate_pin(rising, device.nodes[1], gate)
            rect("m3", gate[0] - STUB / 2, gate[1], gate[0] + STUB / 2, PREAMP_ROOF)
            pair_drain = strips[1]
            m1_line(pair_drain, y_n + tall, pair_drain, bar_n)
            tails += strips[0::2]
            continue
        gate_pin(pins, device.nodes[1], gate)
        # tails on the odd strips, VSS on the even ones, or the right and left strip of one finger
        tails += strips[1::2]
        for x in strips[0::2]:
            m1_line(x, y_n, x, rail_n)
    for x in tails:
        strip_via(x, tail_level)
    m2_line(min(tails), tail_level, 0.0, tail_level)
    ptap_x = snap(tap("p", min(edge for name, edge, side in PREAMP_N) - 6.8, y_n, tall_n))
    strip_pin(pins, "vss", ptap_x, y_n + tall_n / 2)
    m1_line(ptap_x, y_n + tall_n / 2, ptap_x, rail_n, 0.26)
    m1_line(ptap_x, rail_n, 0.2, rail_n, 0.24)
    m1_line(pair_drain, bar_n, -0.255, bar_n, 0.26)

    # PMOS row to NMOS row, on one Metal2 line beside the axis
    link = -1.5
    via(1, link, bar_p, below=(0.29, 0.26), above=(0.26, 0.29))
    via(1, link, bar_n, below=(0.29, 0.26), above=(0.26, 0.29))
    m2_line(link, bar_p, link, bar_n)

    # CC
    # Two units of each Cc and a dummy unit at the outer end, one side's units in the half-cell.
    # The bottom plates of one side join on Metal5, the top plates on Metal4 under the array.
    cc = DEVICES["xcoupling.xccp"]
    unit_w, unit_l = cc.w / 2 * 1e6, cc.l * 1e6
    y_c = snap(y_n - 8.8)
    unit_cell = pcell("cmim", {"w": um(cc.w / 2), "l": um(cc.l)})
    dummy_cell = pcell("cmim", {"w": um(DUMMY_CAP), "l": um(cc.l)})
    x_a2 = -1.8 - unit_w  # keeps the p1s and p1sb stubs clear of the bottom plates
    x_a1 = x_a2 - 1.7 - unit_w
    x_dummy = x_a1 - 1.7 - DUMMY_CAP * 1e6
    tops = []
    for x, cell in ((x_a2, unit_cell), (x_a1, unit_cell), (x_dummy, dummy_cell)):
        place(cell, x, y_c)
        plate = shapes(cell, "tm1")[0]
        xt = x + plate.right - 0.85
        rect("tm1", x + plate.right - 1.7, y_c + plate.bottom + 1.0, x + plate.right, y_c - 1.78)
        square("tv1", xt, y_c - 1.15, 0.42)
        square("m5", xt, y_c - 1.15, 0.62)
        tops.append(xt)
    rect("m5", x_a1 + unit_w + 0.5, y_c + 1.0, x_a2 - 0.5, y_c + unit_l - 1.0)
    for xt in tops[:2]:
        via(4, xt, y_c - 1.15, below=(0.3, 0.3), above=(0.62, 0.62))
    latp_x = snap(x_a2 + unit_w - 0.64)
    rect("m4", tops[1] - 0.15, y_c - 1.3, max(tops[0], latp_x) + 0.15, y_c - 1.0)
    via(3, latp_x, y_c - 1.15, below=(0.29, 0.5), above=(0.3, 0.3))
    via(2, latp_x, y_c - 1.15, below=(0.26, 0.26), above=(0.29, 0.5))

    # outp from the pair's drain to the bottom plate, through a Metal5 tab above the array
    tab = y_c + unit_l + 1.15
    rect("m5", pair_drain - 0.3, y_c + unit_l + 0.3, pair_drain + 0.3, tab + 0.31)
    via(4, pair_drain, tab, below=(0.29, 0.5), above=(0.6, 0.6))
    via(3, pair_drain, tab, below=(0.29, 0.5), above=(0.29, 0.5))
    via(2, pair_drain, tab, below=(0.26, 0.26), above=(0.29, 0.5))
    strip_via(pair_drain, y_n + 0.6)
    m2_line(pair_drain, y_n + 0.6, pair_drain, tab)

    # dummy unit with both plates on VSS
    dummy_tie = snap(x_dummy + 0.8)
    rect("m5", dummy_tie - 0.3, y_c - 1.46, tops[2] + 0.31, y_c - 0.5)
    via(4, dummy_tie, y_c - 1.15, below=(0.29, 0.5), above=(0.6, 0.6))
    via(3, dummy_tie, y_c - 1.15, below=(STUB, 0.3), above=(0.29, 0.5))
    pins.append(("vss", dummy_tie, y_c - 1.15))

    # CLAMPS
    # The two clamps share the x of their drains with the top plates' Metal2 line, which runs down to both.
    y_cp = snap(y_c - 1.78 - 0.5 - 3.4)
    y_cn = snap(y_cp - 2.6)
    clamp_p, clamp_n = DEVICES["xcoupling.xmclamppp"], DEVICES["xcoupling.xmclamppn"]
    strips_p, gate, tall_cp = fet(clamp_p, latp_x - 0.15, y_cp, "right")
    gate_pin(pins, "p1ebd", gate)
    strips_n, gate, tall_cn = fet(clamp_n, latp_x - 0.15, y_cn, "left")
    gate_pin(pins, "p1eh", gate)
    vcm_x = strips_p[1]
    for x, y in ((latp_x, y_cp + tall_cp / 2), (vcm_x, y_cp + tall_cp / 2)):
        strip_via(x, y)
    m2_line(latp_x, y_c - 1.15, latp_x, y_cn + tall_cn / 2)
    m2_line(vcm_x, y_cp + tall_cp / 2, vcm_x, y_cn + tall_cn / 2)
    strip_pin(pins, "latp", latp_x, y_cn + tall_cn / 2)
    strip_pin(pins, "vcm", vcm_x, y_cn + tall_cn / 2)
    ntap_c = snap(tap("n", latp_x - 1.85, y_cp, tall_cp))
    strip_pin(pins, "vdd", ntap_c, y_cp + tall_cp / 2)
    ptap_c = snap(tap("p", latp_x - 1.37, y_cn, tall_cn))
    strip_pin(pins, "vss", ptap_c, y_cn + tall_cn / 2)
    rect("nwell", ntap_c - 0.8, y_cp - 0.6, -1.1, y_cp + tall_cp + 0.4)

    # pins of the half-cell, drawn in it and mirrored with it
    for net, x, y in pins:
        square("m3", x, y, STUB, 0.3)

    # HALVES
    canvas = block
    block.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.R0, pya.DVector(0, 0))))
    block.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(0, 0))))
    rect("nwell", nwell_left, y_p - 0.6, -nwell_left, y_p + tall_p + 0.4)
    for net, x, y in axis_pins:
        square("m3", x, y, STUB, 0.3)
    # The half-cell is drawn with the p side's names, and its mirrored copy is the p side, because the
    # sampler's rows have inm on the right.
    row.pins = [(PREAMP_TWINS.get(net, net), x, y) for net, x, y in pins] + [(net, -x, y) for net, x, y in pins] + axis_pins
    row.rising = [(PREAMP_TWINS.get(net, net), x, PREAMP_ROOF - 0.15) for net, x, y in rising]
    row.rising += [(net, -x, PREAMP_ROOF - 0.15) for net, x, y in rising]
    row.bottom = y_cn - 1.2
    row.roof = PREAMP_ROOF
    outer, inner = x_dummy - 0.6, x_a2 + unit_w + 0.6
    for side in (-1, 1):
        row.keepout.append((None, side * (outer + inner) / 2, (inner - outer) / 2, y_c - 1.9, y_c + unit_l + 1.6))
    row.keepout.append((PREAMP_OWNER, 0.0, max(-block.dbbox().left, block.dbbox().right) + 0.5, row.bottom, row.roof))


# ROWS
# Each row is drawn at the origin in a cell of its own and then placed under the channel above it.
rows = []
for index, (kind, items) in enumerate(FLOORPLAN):
    row = Row(kind)
    canvas = row.cell = layout.create_cell(f"{BLOCK}_row{index}")
    if kind == "block":
        latch_block(row)
    elif kind == "preamp":
        preamp_block(row)
    elif kind in "np":
        row.roof = height(pair_units(items)) + (0.6 if kind == "p" else 0.3)
        mos_row(row, items, 0.0)
    elif kind == "cap":
        row.roof = max(device.l for device in cap_units(items)) * 1e6 + 0.8
        cap_row(row, items, 0.0)
    else:
        row.roof = min(DEVICES[name].l for pair in items for name in pair) * 1e6 / 2 + 1.5
        res_row(row, items, 0.0)
    rows.append(row)
canvas = top
# the latch block is drawn about its own axis, with the buffer beyond its right end
AXIS = snap(max(max(-row.cell.dbbox().left, row.cell.dbbox().right) if row.kind in ("block", "preamp") else row.cell.dbbox().width() / 2
                for row in rows) + 3.0)


def centre(row):
    # a transistor row with both sides of a pair is centred on its mirror plane, found from those pins, and
    # the capacitor and resistor arrays, whose pins sit at one corner of each unit, on their box
    if row.kind in ("block", "preamp"):
        return 0.0
    nets = {pin[0] for pin in row.pins}
    xs = [x for net, x, level in row.pins if net in TWIN and set(TWIN[net]) <= nets]
    return sum(xs) / len(xs) if xs and row.kind in "np" else row.cell.dbbox().center().x


def mean_x(nets):
    xs = [x for row in rows for net, x, level in row.pins if net in nets]
    return sum(xs) / len(xs)


# CHANNELS
# Under each row come first its pair nets, then its other inner nets, both on Metal2, and then its ports on
# Metal4. A pair whose sides sit on either side of the axis shares one level as two mirrored halves; one whose
# sides interleave gets two neighbouring levels of one length, so every stub that crosses one crosses the other.
y = 0.0
turns = {}
for row in rows:
    dx, dy = snap(AXIS - centre(row)), snap(y - row.roof)
    top.insert(pya.DCellInstArray(row.cell.cell_index(), pya.DTrans(pya.DVector(dx, dy))))
    row.pins = [(net, snap(x + dx), level + dy) for net, x, level in row.pins]
    row.keepout = [(owner, x + dx, half, bottom + dy, roof + dy) for owner, x, half, bottom, roof in row.keepout]
    row.bottom += dy
    row.dx, row.dy = dx, dy

    nets = {pin[0] for pin in row.pins}
    level = row.bottom - 0.3
    row.tracks, row.shared = {}, set()

    def take(net, wide=TRACK):
        global level
        level -= wide / 2
        row.tracks[net] = level
        level -= wide / 2 + SPACE

    level -= PAIR_GAP / 2
    for pair in MIRRORED:
        if not set(pair) <= nets:
            continue
        left, right = (max(pin[1] for pin in row.pins if pin[0] == net) for net in pair)
        low, high = (min(pin[1] for pin in row.pins if pin[0] == net) for net in pair)
        if left < AXIS - 0.5 < AXIS + 0.5 < high or right < AXIS - 0.5 < AXIS + 0.5 < low:
            take(pair[0])
            row.tracks[pair[1]] = row.tracks[pair[0]]
            row.shared.update(pair)
        else:
            # the side on top changes from one channel to the next, so neither side always has the row above it
            first, second = pair if turns.get(pair, 0) % 2 == 0 else pair[::-1]
            turns[pair] = turns.get(pair, 0) + 1
            take(first)
            level -= PAIR_SPACE - SPACE
            take(second)
        level -= PAIR_GAP
    inner = sorted(net for net in nets - set(row.tracks) if net not in PORTS)
    for net in sorted(inner, key=lambda net: min(pin[1] for pin in row.pins if pin[0] == net)):
        take(net)
    level -= 0.2
    outer = sorted(nets - set(row.tracks), key=lambda net: (net not in PORTS, min(pin[1] for pin in row.pins if pin[0] == net)))
    for net in outer:
        take(net, WIDE if net in SUPPLIES else TRACK)
    y = level - 0.5

# A pin that rises joins the channel above its row, and its stub runs up to the track there.
for index, row in enumerate(rows):
    for net, x, level in getattr(row, "rising", []):
        rows[index - 1].pins.append((net, snap(x + row.dx), level + row.dy))

# STUBS
occupied = [box for row in rows for box in row.keepout]
for row in rows:
    xs = sorted(pin[1] for pin in row.pins)
    for a, b in zip(xs, xs[1:]):
        if b - a < STUB + 0.21 - 1e-6:
            raise LayoutError(f"two stubs {b - a:.3f} um apart at x = {a:.3f} in a row of kind {row.kind}")
    # the stub of the upper side of a pair on two levels runs on to the lower level, so both sides have
    # stubs of one length beside the same neighbours
    for net, x, level in row.pins:
        track = row.tracks[net]
        twins = [] if net in row.shared else [row.tracks[other] for other in PARTNER.get(net, ()) if other in row.tracks]
        end = min([track] + twins)
        rect("m3", x - STUB / 2, level + 0.15, x + STUB / 2, end - 0.15)
        if net in PORTS or net in TWIN:
            via(3, x, track, below=(STUB, 0.3), above=(0.29, 0.29))
        else:
            via(2, x, track, below=(0.29, TRACK), above=(STUB, 0.3))
        occupied.append((net, x, STUB / 2, min(end - 0.15, level + 0.15), max(end - 0.15, level + 0.15)))

# TRUNKS
# A net with tracks in several channels gets one vertical Metal3 trunk. The two sides of a pair get trunks
# of one length at mirrored places about the axis, the slice's inner nets the free place nearest their pins,
# and the ports the leftmost free place, away from the pairs.
channels = {}
for row in rows:
    for net in row.tracks:
        channels.setdefault(net, []).append(row)


def span(nets):
    levels = [row.tracks[net] for net in nets for row in channels[net]]
    return min(levels) - 0.2, max(levels) + 0.2


def free(net, x, half, low, high):
    return not any(abs(x - other) < half + other_half + clearance(net, owner) and bottom < high + 0.3 and low - 0.3 < roof
                   for owner, other, other_half, bottom, roof in occupied)


def clearance(net, owner):
    if {net, owner} & QUIET and {net, owner} & CLOCKS:
        return 0.25 + CLOCK_GAP
    return 0.25


def nearest(fits, start, least=None):
    for step in range(4000):
        for offset in (step * GRID, -step * GRID):
            if (least is None or start + offset >= least) and fits(start + offset):
                return start + offset
    raise LayoutError("no free place for a trunk")


def trunk(net, x, low, high, wide):
    occupied.append((net, x, wide / 2, low, high))
    rect("m3", x - wide / 2, low, x + wide / 2, high)
    for row in channels[net]:
        if net in PORTS:
            via(3, x, row.tracks[net], below=(wide, 0.4), above=(0.4, wide))
        else:
            via(2, x, row.tracks[net], below=(0.4, TRACK), above=(wide, 0.4))


# Metal5 is free but for the capacitor plates, so the pair trunks pass over the rows next to the axis and
# through the gaps between capacitor units, and meet their Metal4 tracks wherever they cross them.
plates = [(owner, x, half, min(bottom, row.bottom), roof) for row in rows for owner, x, half, bottom, roof in row.keepout
          if owner != PREAMP_OWNER]
upper = list(plates)


def upper_free(net, x, low, high):
    return not any(abs(x - other) < TRACK / 2 + half + (0.7 if owner is None else TRUNK_GAP) - TRACK
                   and bottom < high + 0.3 and low - 0.3 < roof for owner, other, half, bottom, roof in upper)


def upper_trunk(net, x, low, high):
    upper.append((net, x, TRACK / 2, low, high))
    rect("m5", x - TRACK / 2, low, x + TRACK / 2, high)
    for row in channels[net]:
        via(4, x, row.tracks[net], below=(0.4, TRACK), above=(TRACK, 0.4))


trunk_x = {}
for pair in MIRRORED:
    if not all(len(channels.get(net, [])) > 1 for net in pair):
        continue
    low, high = span(pair)
    side = -1 if mean_x({pair[0]}) <= mean_x({pair[1]}) else 1
    start = snap(max(0.5, (abs(mean_x({pair[0]}) - AXIS) + abs(mean_x({pair[1]}) - AXIS)) / 2))
    distance = nearest(lambda d: upper_free(pair[0], AXIS + side * d, low, high)
                       and upper_free(pair[1], AXIS - side * d, low, high), start, least=TRUNK_GAP / 2)
    for net, x in ((pair[0], AXIS + side * distance), (pair[1], AXIS - side * distance)):
        trunk_x[net] = x
        upper_trunk(net, x, low, high)

inner = sorted((net for net in channels if len(channels[net]) > 1 and net not in trunk_x and net not in PORTS),
               key=lambda net: span([net])[0] - span([net])[1])
for net in inner:
    low, high = span([net])
    trunk_x[net] = nearest(lambda x: x > 1.0 and free(net, x, TRACK / 2, low, high), snap(mean_x({net})))
    trunk(net, trunk_x[net], low, high, TRACK)

trunked = sorted((net for net in channels if len(channels[net]) > 1 and net in PORTS),
                 key=lambda net: span([net])[0] - span([net])[1])
for net in trunked:
    wide = WIDE if net in SUPPLIES else TRACK
    low, high = span([net])
    x = 1.0
    while not free(net, x, wide / 2, low, high):
        x += 0.05
    trunk_x[net] = x
    trunk(net, x, low, high, wide)

# The latch inputs' trunks run on down over the PMOS row of the latch block to its straps. A latch input
# with a track in one channel only runs down from its pin.
# with a track in one channel only runs down from beside its pin, at mirrored places clear of the other's stubs.
latch_rows = [row for row in rows if row.kind == "block"]
if latch_rows and all(net in channels and net not in trunk_x for net in ("latp", "latn")):
    latch_row = latch_rows[0]

    def clear(net, x):
        return all(other == net or abs(other_x + latch_row.dx - x) >= STUB + 0.21 for other, other_x, bottom, roof in latch_row.m5)

    offset = min(pin[1] for pin in channels["latp"][0].pins if pin[0] == "latp") - AXIS
    side = 1 if offset > 0 else -1
    distance = nearest(lambda d: clear("latp", AXIS + side * d) and clear("latn", AXIS - side * d), abs(offset), least=abs(offset))
    for net, x in (("latp", AXIS + side * distance), ("latn", AXIS - side * distance)):
        trunk_x[net] = x
        via(4, x, channels[net][0].tracks[net], below=(0.4, TRACK), above=(TRACK, 0.4))
for row in rows:
    if row.kind != "block":
        continue
    for net, (level, low, high) in row.straps.items():
        x, level = trunk_x[net], level + row.dy
        for other, other_x, bottom, roof in row.m5:
            if other != net and abs(other_x + row.dx - x) < STUB + 0.21 and roof + row.dy > level - 0.35:
                raise LayoutError(f"the trunk of {net} meets the stub of {other} in the latch block")
        rect("m5", x - TRACK / 2, level - 0.2, x + TRACK / 2, span([net])[0] + 0.2)
        via(4, x, level, below=(0.4, TRACK), above=(TRACK, 0.4))
        rect("m4", min(x - 0.2, low + row.dx), level - TRACK / 2, max(x + 0.2, high + row.dx), level + TRACK / 2)

# TRACKS
width = max([top.dbbox().right] + [x + half for owner, x, half, bottom, roof in occupied + upper]) + 1.0
for row in rows:
    for net, level in row.tracks.items():
        wide = WIDE if net in SUPPLIES else TRACK
        group = PARTNER[net] if net in PARTNER and net not in row.shared and all(other in row.tracks for other in PARTNER[net]) else (net,)
        xs = [pin[1] for pin in row.pins if pin[0] in group] + [trunk_x[other] for other in group if other in trunk_x]
        if net in PORTS and net not in LOCAL_PORTS:
            start, end = 0.0, width
        else:
            start, end = min(xs) - 0.3, max(xs) + 0.3
        rect("m4" if net in PORTS or net in TWIN else "m2", start, level - wide / 2, end, level + wide / 2)

# PORT LABELS
for net in PORTS:
    if net not in channels:
        raise LayoutError(f"port {net} reaches no device")
    row = channels[net][0]
    x = 0.5 if net not in LOCAL_PORTS else min(pin[1] for pin in row.pins if pin[0] == net)
    top.shapes(LAYER["m4text"]).insert(pya.DText(net, snap(x), snap(row.tracks[net])))

# OUTPUT
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
for cell in list(layout.each_cell()):
    if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0:
        cell.delete()
layout.write(OUTPUT)
box = top.dbbox()
print(f"{BLOCK}: {box.width():.2f} um wide, {box.height():.2f} um tall, {len(DEVICES)} devices, "
      f"{len(trunk_x)} trunks, axis at {AXIS:.2f} um, {OUTPUT}")
