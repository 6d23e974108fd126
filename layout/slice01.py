"""Draws aladroop_slice_01 from its schematic and writes build/gds/aladroop_slice_01.gds."""

import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
TOP = "aladroop_slice_01"
SCHEMATIC = [ROOT / "cells" / f"{name}.sp" for name in (TOP, "aladroop_core", "aladroop_srlatch")]
OUTPUT = ROOT / "build" / "gds" / f"{TOP}.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "mim": (36, 0), "vmim": (129, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "metal3_pin": (30, 2), "metal3_text": (30, 25),
}

# drawing values, from the kit's rules with a little margin
GRID = 0.005
END = 0.34          # contact region at a diffusion end: 0.11 to gate, 0.16 contact, 0.07 enclosure
INNER = 0.38        # contact region between two gates
NARROW = 0.30       # below this width the contact regions widen to a 0.3 um pad, 0.07 from the gate
CONT = 0.16
CONT_PITCH = 0.34
VIA = 0.19
STUB = 0.21         # metal1 that lands a via1
STRAP = 0.16        # metal1 along a region and on to its via
TRACK = 0.20
PITCH = 0.44        # metal2 tracks
WIDE_PITCH = 1.0    # beside a fast net
TAIL_PITCH = 2.0    # from the tail track of a matrix row to its first gate line
MATE_PITCH = 1.5    # between the two members of a pair
MATE_SPACE = 2.0    # between the spines of the two members of a pair
BANK_SPACE = 4.0    # the same for the bank spines, which run the height of the matrix
FAST_SPACE = 2.0    # between a spine of a fast net and any other spine
SPINE_PITCH = 0.50  # metal3 spines
GAP = 0.30          # between diffusion islands
MATE_GAP = 1.2      # between islands whose facing ends are on the two members of a pair
PAD = 0.50          # gate contact centre above the widest diffusion of a row
TOP_WIDTH = 1.64    # TopMetal1
ROWS, COLUMNS = 7, 9

AXIS = ("tail",)
TWIN = ("ck",)
FAST = {"outl", "outr", "xcore_nl", "xcore_nr", "bankl", "bankr", "tail"}
SWITCHED = {"ck", "xsr_set", "xsr_reset", "xsr_setb", "xsr_qb", "q"}  # spines kept apart like those of fast nets
SENSITIVE = ("outl", "xcore_nl", "bankl", "rail")  # outermost first
LOADS = (("xsr_set", "xsr_reset"),)
ELEMENT = re.compile(r"xm(i|r)(l|r)\d+$")

# core rows from the bottom: tie, pairs from the outside in, devices on the axis, the nets whose
# regions take tracks on the gate side, and whether the row is drawn upside down
LATCH = ("xsr_set", "xsr_reset", "xsr_setb", "q", "xsr_qb")
CORE = [
    ("vss", [("xsr_xmsn", "xsr_xmrn")], ["xsr_xmbn", "xsr_xmdn", "xsr_xmkn", "xsr_xmhn"], LATCH, False),
    ("vdd", [("xsr_xmsp", "xsr_xmrp")], ["xsr_xmbp", "xsr_xmdp", "xsr_xmkp", "xsr_xmhp"], LATCH, True),
    ("vdd", [("xcore_xmpl", "xcore_xmpr")], ["xcore_xmeo"], (), False),
    ("vdd", [("xcore_xm5l", "xcore_xm5r")], ["xcore_xmeq"], ("xcore_nl", "xcore_nr"), False),
    ("vss", [("xcore_xm4l", "xcore_xm4r")], [], ("xcore_nl", "xcore_nr"), False),
    ("vss", [("xcore_xm3l", "xcore_xm3r"), ("xcore_xm7", "xcore_xm7")], ["xcore_xm6"], ("bankl", "bankr", "tail"), False),
]
LONGEST_FINGER = 10.0


# schematic

def value(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text)
    if not match:
        raise ValueError(f"cannot read size {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subcircuits(paths):
    subcircuits, name = {}, None
    for path in paths:
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                subcircuits[name] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                subcircuits[name]["lines"].append(words)
    return subcircuits


def flatten(subcircuits, name, nets, prefix=""):
    devices = []
    for words in subcircuits[name]["lines"]:
        if not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        pins = [word for word in words[1:] if "=" not in word]
        model, pins = pins[-1], [nets.get(pin, prefix + pin) for pin in pins[:-1]]
        if "m" in params:
            raise ValueError(f"{words[0]}: m= is not drawn")
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], pins))
            devices += flatten(subcircuits, model, inner, prefix + words[0] + "_")
            continue
        if model == "cap_cmim":
            devices.append({"name": prefix + words[0], "kind": "mim", "top": pins[0], "bottom": pins[1],
                            "w": value(params["w"]), "l": value(params["l"])})
            continue
        kind = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}[model]
        drain, gate, source, body = pins
        if body != ("vss" if kind == "n" else "vdd"):
            raise ValueError(f"{words[0]}: body on {body}")
        devices.append({"name": prefix + words[0], "kind": kind, "d": drain, "g": gate, "s": source,
                        "w": value(params["w"]), "l": value(params["l"]), "ng": int(params.get("ng", 1))})
    return devices


# geometry

cell = gdstk.Cell(TOP)


def snap(x):
    return round(x / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def sizes(s):
    """Widths of the first and last regions of an island, and of the regions between its gates."""
    end, inner = (END + 0.03, INNER + 0.06) if s["w"] < NARROW else (END, INNER)
    return [max(end, wide) for wide in s["ends"]], inner


def segment(kind, width, regions, gates, ends=(0.0, 0.0)):
    """One diffusion island: regions[i] and regions[i + 1] lie either side of gates[i] = (net, l)."""
    s = {"kind": kind, "w": width, "regions": regions, "gates": gates, "ends": ends}
    (first, last), inner = sizes(s)
    s["length"] = first + last + sum(l for _, l in gates) + inner * (len(gates) - 1)
    return s


def cleared(s, upper):
    """The island with end regions wide enough that a stub of an upper net clears the gate stub beside it."""
    need = [0.0, 0.0]
    for i, (net, (_, length)) in enumerate(zip(s["regions"], s["gates"] + s["gates"][-1:])):
        if net not in upper:
            continue
        if 0 < i < len(s["regions"]) - 1:
            if sizes(s)[1] / 2 + length / 2 < STUB + 0.18:
                raise ValueError(f"an inner region on {net} is too narrow for its stub")
            continue
        need[i > 0] = STUB + 0.18 + 0.15 - length / 2
    if all(wide <= end for wide, end in zip(need, sizes(s)[0])):
        return s
    return segment(s["kind"], s["w"], s["regions"], s["gates"], tuple(need))


def fingers(device):
    """A device as one island with its drains inside, so that ng = 2 reads s g d g s."""
    regions = [device["s"] if i % 2 == 0 else device["d"] for i in range(device["ng"] + 1)]
    return segment(device["kind"], device["w"] / device["ng"], regions, [(device["g"], device["l"])] * device["ng"])


def single(device, reverse=False):
    regions = [device["d"], device["s"]] if reverse else [device["s"], device["d"]]
    return segment(device["kind"], device["w"] / device["ng"], regions, [(device["g"], device["l"])])


def contacts(length):
    if length < NARROW:
        return [length / 2]
    count = max(1, int((length - 2 * 0.07 + 0.18) / CONT_PITCH + 1e-9))
    return [(length - count * CONT_PITCH + 0.18) / 2 + i * CONT_PITCH + CONT / 2 for i in range(count)]


tracks = {}   # net: {y: [x]}
ties = {}     # net: [(y, x_low, x_high)]
caps = {}     # net: [y] of metal4 leads


def track(net, y, x):
    tracks.setdefault(net, {}).setdefault(y, []).append(x)


def mate(net):
    """The matched net of a differential pair: outl and outr, nl and nr, and the input lines rail and set."""
    if net in ("rail", "set"):
        return {"rail": "set", "set": "rail"}[net]
    if net[-1] in "lr":
        return net[:-1] + {"l": "r", "r": "l"}[net[-1]]
    return None


def fast(nets):
    return any(net.rstrip("'") in FAST for net in nets)


def facing(nets, others):
    """Whether the two lists hold opposite members of one fast pair, whose coupling acts on the difference."""
    return any(mate(net.rstrip("'")) == other.rstrip("'") for net in nets for other in others
               if net.rstrip("'") in FAST and net.rstrip("'") != "tail")


def stack(levels, start):
    """Track heights from start upwards, a level a list of nets that share it; fast nets keep a wide space."""
    heights, y, previous = {}, start, None
    for level in levels:
        if previous is not None:
            y += (MATE_PITCH if facing(level, previous) else TAIL_PITCH if previous == ["tail"] and not fast(level)
                  else WIDE_PITCH if fast(level + previous) else PITCH)
        for net in level:
            heights[net] = y
        previous = level
    return heights, (y if levels else start - PITCH)


def paired(net):
    """Whether a net is one of the matched core nets, whose tracks the core rows split at the axis."""
    base = net.rstrip("'")
    return any(base in (own, mate(own)) for own in SENSITIVE if own != "rail")


def core_levels(names, gate_side):
    """Levels of a core row: each pair's halves share one, and every other net has its own.

    names maps each track name to the halves (True for left) that it serves. A level holds the
    piece of a net on one half and its mate's mirror image on the other, and so does a level of
    the output latch's loads where each stays on its own half. The most sensitive pair lies
    next to the diffusion, and the other nets lie beyond the pairs.
    """
    levels = []
    for net in [net for net in SENSITIVE if net != "rail"]:
        for level in ([net, mate(net)], [mate(net) + "'", net + "'"]):
            level = [name for name in level if name in names]
            if level:
                levels.append(level)
    others = [name for name in sorted(names) if not paired(name)]
    shared = [[left, right] for left, right in LOADS
              if names.get(left) == {True} and names.get(right) == {False}]
    others = shared + [[name] for name in others if not any(name in level for level in shared)]
    return levels + others if gate_side else others + levels[::-1]


def reverse(segment):
    return dict(segment, regions=segment["regions"][::-1], gates=segment["gates"][::-1], ends=segment["ends"][::-1])


def halved(net, x, centre):
    """The name of a pair net's track on one half of a row: its own name on its own side, primed on the other."""
    own = (x < centre) == net.endswith("l")
    return net if own else net + "'"


def places(s, x):
    """Contact centres of the regions and the spans of the gates of an island that starts at x."""
    (first, last), inner = sizes(s)
    regions, gates, left, count = [], [], x, len(s["regions"])
    for i in range(count):
        size = first if i == 0 else last if i == count - 1 else inner
        regions.append(left + (0.15 if i == 0 else size - 0.15 if i == count - 1 else size / 2))
        left += size
        if i < len(s["gates"]):
            gates.append((left, left + s["gates"][i][1]))
            left += s["gates"][i][1]
    return regions, gates


def row(segments, base, tie, axis, x0=0.0, drains=None, above=(), flip=False):
    """Tie strip at base, source and drain tracks, the diffusion, then gate tracks; returns the next base.

    Regions and gates on the tie net reach the strip on Metal1 and take no track, and regions on
    the nets in above take tracks on the gate side: next to the gate contacts in a matrix row,
    beyond the gate tracks in a core row. The tracks of pair nets are split at the axis into
    halves, named by halved(). A row of the matrix gives drains as levels of its bank halves,
    each track spanning its own contacts, and flip alternates the order of its input lines;
    every gate track crosses the whole row, so that the spines across the row meet each of
    them alike. A row of the core is its own mirror image with left and right nets swapped, and
    takes its levels from core_levels(), so that its tracks are mirror images too.
    """
    matrix = drains is not None

    def name(net, x):
        return halved(net, x, axis) if paired(net) else net

    starts = [x0]
    for s, after in zip(segments, segments[1:]):
        starts.append(starts[-1] + s["length"] + gap(s, after))
    terminals = [(net, centre, "region") for s, x in zip(segments, starts)
                 for net, centre in zip(s["regions"], places(s, x)[0])]
    terminals += [(net, (low + high) / 2, "gate") for s, x in zip(segments, starts)
                  for (net, _), (low, high) in zip(s["gates"], places(s, x)[1])]
    nets, gate_nets, upper_nets = {}, {}, {}
    for net, x, what in terminals:
        if net == tie:
            continue
        key = net if matrix and what == "gate" else name(net, x)
        found = upper_nets if what == "region" and net in above else nets if what == "region" else gate_nets
        found.setdefault(key, set()).add(x < axis)
    if matrix:
        # the input lines go farthest from the tail track, in turns, so that both see it alike
        inputs = [net for net in ("set", "rail")[::1 - 2 * flip] if net in gate_nets]
        others = sorted(net for net in gate_nets if net not in inputs)
        gate_levels = [[net] for net in list(above) + others + inputs]
    else:
        drains = core_levels(nets, False)
        gate_levels = core_levels(gate_nets, True)
        gate_levels += core_levels({net: sides for net, sides in upper_nets.items() if net not in gate_nets}, True)
    listed = {net for level in drains for net in level}
    if listed != set(nets):
        raise ValueError(f"drain levels {drains} do not cover {nets}")
    drain_y, last = stack(drains, base + 0.55)
    bottom = last + 0.5
    pad = bottom + max(s["w"] for s in segments) + PAD
    gate_y, last = stack(gate_levels, pad + 0.5)

    for s, x in zip(segments, starts):
        top = bottom + s["w"]
        box("activ", x, bottom, x + s["length"], top)
        if s["kind"] == "p":
            box("psd", x - 0.2, bottom - 0.3, x + s["length"] + 0.2, top + 0.3)
        rows = contacts(s["w"])
        dummy_gate = all(net == tie for net, _ in s["gates"])
        if not dummy_gate and any(net == tie for net, _ in s["gates"]):
            raise ValueError(f"a gate on {tie} beside a live gate is not drawn")
        centres, spans = places(s, x)
        for net, centre in zip(s["regions"], centres):
            if s["w"] < NARROW:
                box("activ", centre - 0.15, bottom + s["w"] / 2 - 0.15, centre + 0.15, bottom + s["w"] / 2 + 0.15)
            for y in rows:
                square("cont", centre, bottom + y, CONT)
            if net == tie:
                high = pad + 0.13 if dummy_gate else bottom + rows[-1] + CONT / 2 + 0.05
                box("metal1", centre - STUB / 2, base - 0.13, centre + STUB / 2, high)
            elif net in above:
                net = name(net, centre)
                box("metal1", centre - STRAP / 2, bottom + rows[0] - CONT / 2 - 0.05, centre + STRAP / 2, gate_y[net])
                box("metal1", centre - STUB / 2, gate_y[net] - 0.15, centre + STUB / 2, gate_y[net] + 0.15)
                square("via1", centre, gate_y[net], VIA)
                track(net, gate_y[net], centre)
            else:
                net = name(net, centre)
                box("metal1", centre - STRAP / 2, drain_y[net], centre + STRAP / 2, bottom + rows[-1] + CONT / 2 + 0.05)
                box("metal1", centre - STUB / 2, drain_y[net] - 0.15, centre + STUB / 2, drain_y[net] + 0.15)
                square("via1", centre, drain_y[net], VIA)
                track(net, drain_y[net], centre)
        for (net, length), (low, high) in zip(s["gates"], spans):
            box("poly", low, bottom - 0.2, high, pad)
            middle, half = (low + high) / 2, max(length, 0.3) / 2
            box("poly", middle - half, pad - 0.15, middle + half, pad + 0.15)
            square("cont", middle, pad, CONT)
            if not dummy_gate:
                net = net if matrix else name(net, middle)
                box("metal1", middle - STUB / 2, pad - 0.13, middle + STUB / 2, gate_y[net] + 0.15)
                square("via1", middle, gate_y[net], VIA)
                track(net, gate_y[net], middle)
        if dummy_gate:
            box("metal1", centres[0] - STUB / 2, pad - 0.13, centres[-1] + STUB / 2, pad + 0.13)

    right = starts[-1] + segments[-1]["length"]

    # every gate track of a matrix row crosses the whole row
    if matrix:
        gates = [x for net in gate_nets for x in tracks[net][gate_y[net]]]
        for net in gate_nets:
            tracks[net][gate_y[net]] += [min(gates), max(gates)]

    # the two pieces of a core level span mirror images, also where a single-finger pair is not mirrored
    else:
        for level, heights in [(level, drain_y) for level in drains] + [(level, gate_y) for level in gate_levels]:
            if len(level) == 2 and all(heights[net] in tracks.get(net, {}) for net in level):
                first, second = (tracks[net][heights[net]] for net in level)
                mirrored = [[2 * axis - x for x in xs] for xs in (second, first)]
                first += mirrored[0]
                second += mirrored[1]

    # substrate or well tie along the whole row
    box("activ", x0, base - 0.18, right, base + 0.18)
    if tie == "vss":
        box("psd", x0 - 0.1, base - 0.28, right + 0.1, base + 0.28)
    for i in range(int((right - x0 - 0.36) / 0.5) + 1):
        square("cont", x0 + 0.18 + i * 0.5, base, CONT)
    ties.setdefault(tie, []).append((base, x0, right))
    return last + 0.55, right


def inverted_row(segments, base, tie, axis, x0, above):
    """A core row drawn upside down, its tracks at the bottom next to the row below and its tie on top."""
    before = len(cell.polygons)
    drawn = {net: {y: len(xs) for y, xs in ys.items()} for net, ys in tracks.items()}
    tied = {net: len(rows) for net, rows in ties.items()}
    top, right = row(segments, base, tie, axis, x0, above=above)
    top -= 0.55
    for polygon in cell.polygons[before:]:
        polygon.mirror((0, (base + top) / 2), (1, (base + top) / 2))
    for net, ys in tracks.items():
        for y in list(ys):
            old = drawn.get(net, {}).get(y, 0)
            if len(ys[y]) > old:
                moved = ys[y][old:]
                del ys[y][old:]
                if not ys[y]:
                    del ys[y]
                ys.setdefault(snap(base + top - y), []).extend(moved)
    for net, rows in ties.items():
        rows[tied.get(net, 0):] = [(snap(base + top - y), low, high) for y, low, high in rows[tied.get(net, 0):]]
    return top + 0.65, right


def length_of(segments):
    return sum(s["length"] for s in segments) + sum(gap(s, after) for s, after in zip(segments, segments[1:]))


def gap(s, after):
    return MATE_GAP if facing([s["regions"][-1]], [after["regions"][0]]) else GAP


def capacitor(device, x, y):
    """A cap_cmim with its top plate led out to the left on TopMetal1; returns (net, y, x) of both leads."""
    w, l = device["w"], device["l"]
    box("mim", x, y, x + w, y + l)
    box("metal5", x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)
    across = [int((size - 0.72 + 0.84) / 1.26 + 1e-9) for size in (w, l)]
    start = [origin + (size - (count * 1.26 - 0.84 + 0.72)) / 2 + 0.36
             for origin, size, count in zip((x, y), (w, l), across)]
    for i in range(across[0]):
        for j in range(across[1]):
            box("vmim", start[0] + i * 1.26, start[1] + j * 1.26, start[0] + i * 1.26 + 0.42, start[1] + j * 1.26 + 0.42)
    high_x, high_y = (first + (count - 1) * 1.26 + 0.84 for first, count in zip(start, across))
    middle = (start[1] - 0.42 + high_y) / 2

    # top plate lead: TopMetal1 to a Metal5 island beside the bottom plate, then Metal4
    island = x - 1.51
    half = max(high_y - start[1] + 0.42, TOP_WIDTH) / 2
    box("topmetal1", island - 0.63, middle - half, high_x, middle + half)
    box("metal5", island - 0.31, middle - 0.31, island + 0.31, middle + 0.31)
    square("topvia1", island, middle, 0.42)
    square("via4", island, middle, VIA)

    # bottom plate lead
    lower = y - 0.3
    square("via4", x - 0.35, lower, VIA)
    return (device["top"], middle, island), (device["bottom"], lower, x - 0.35)


# spines

def centroid(net):
    xs = [x for y, found in tracks[net].items() for x in found]
    return sum(xs) / len(xs)


def extent(net):
    ys = list(tracks.get(net, {})) + [y for y, _, _ in ties.get(net, [])] + caps.get(net, [])
    return min(ys) - 0.2, max(max(ys) + 0.2, min(ys) + 0.6)


def allocate(nets, centre, sides):
    """Metal3 spine positions: tail on the axis, matched nets and ck mirrored about it, the rest near their terminals.

    ck takes two spines, so that it meets both halves of the core alike. sides maps a net to the x where its spine starts, moving away from the block, for nets led
    out to one edge.
    """
    taken = []

    def free(net, x, span):
        for other, position, (low, high) in taken:
            space = FAST_SPACE if fast([net, other]) or SWITCHED & {net, other} else SPINE_PITCH
            names = {net.rstrip("'"), other.rstrip("'")}
            if facing([net], [other]):
                space = BANK_SPACE if names == {"bankl", "bankr"} else MATE_SPACE
            elif "tail" in names and names & {"bankl", "bankr"}:
                space = BANK_SPACE
            if abs(x - position) < space - 1e-6 and span[1] > low - 0.3 and span[0] < high + 0.3:
                return False
        return True

    def grid(x):
        return centre + round((x - centre) / SPINE_PITCH) * SPINE_PITCH

    placed = {}
    for net in [net for net in AXIS if net in nets]:
        span = extent(net)
        placed[net] = [centre]
        taken.append((net, centre, span))

    pairs = [(net, mate(net)) for net in SENSITIVE if net in nets and mate(net) in nets and net != "rail"]
    pairs += [(mate(net) + "'", net + "'") for net in SENSITIVE if net + "'" in nets]
    pairs += [(left, right) for left, right in LOADS if left in nets and right in nets]
    pairs += [(net, net) for net in TWIN if net in nets]
    for net, other in pairs:
        span = min(extent(net)[0], extent(other)[0]), max(extent(net)[1], extent(other)[1])
        start = round(abs(centroid(net) - centre) / SPINE_PITCH)
        for step in sorted(range(1, 80), key=lambda k: (abs(k - start), k)):
            x = step * SPINE_PITCH
            if free(net, centre - x, span) and free(other, centre + x, span):
                placed.setdefault(net, []).append(centre - x)
                placed.setdefault(other, []).append(centre + x)
                taken += [(net, centre - x, span), (other, centre + x, span)]
                break
    for net in nets:
        if net in placed:
            continue
        span = extent(net)
        if net in sides:
            candidates = [sides[net] - k * SPINE_PITCH for k in range(200)]
        else:
            start = grid(centroid(net))
            candidates = [start + k * SPINE_PITCH for j in range(200) for k in ((j + 1) // 2 * (-1) ** j,)]
        for x in candidates:
            if free(net, x, span):
                placed[net] = [x]
                taken.append((net, x, span))
                break
        else:
            raise ValueError(f"no room for the spine of {net}")
    return placed


# placement

def matrix(elements):
    """Common-centroid positions about the centre cell: mirror pairs, the centre, and mirrored triples."""
    cells = [(r, c) for r in range(-(ROWS // 2), ROWS // 2 + 1) for c in range(-(COLUMNS // 2), COLUMNS // 2 + 1)]
    groups = {}
    for device in elements:
        side, role = device["side"], device["role"]
        groups.setdefault((side, role), []).append(device)
    fillers = len(cells) - len(elements)
    if fillers < 0:
        raise ValueError("matrix too small")
    counts = {key: len(members) for key, members in groups.items()}
    counts[("", "filler")] = fillers
    label, free = {}, set(cells)

    def take(position, key):
        label[position] = key
        free.discard(position)
        counts[key] -= 1

    odd = sorted((key for key, count in counts.items() if count % 2), key=lambda key: counts[key])
    take((0, 0), odd.pop(0))
    odd.sort(key=lambda key: key[1] != "filler")
    for first, second in zip(odd[0::2], odd[1::2]):
        triple = find_triple(free)
        for position in triple:
            take(position, first)
            take((-position[0], -position[1]), second)
    if any(count % 2 for count in counts.values()):
        raise ValueError("odd groups left without a partner")

    # mirror pairs dealt in turn, then swapped while that improves the rows
    pairs = sorted({tuple(sorted([p, (-p[0], -p[1])])) for p in free})
    deal = [key for key in sorted(counts, key=str) for _ in range(counts[key] // 2)]
    for i, (a, b) in enumerate(pairs):
        label[a] = label[b] = deal[i]
    improve(label, pairs)

    members = {key: list(devices) for key, devices in groups.items()}
    return {position: (members[key].pop() if key[1] != "filler" else None) for position, key in sorted(label.items())}


def find_triple(free):
    """Three free cells summing to the centre, whose mirror images are free too."""
    edge = COLUMNS // 2
    candidates = sorted(free, key=lambda p: (abs(p[1]) != edge, abs(p[0]) + abs(p[1])))
    for a in candidates:
        for b in candidates:
            c = (-a[0] - b[0], -a[1] - b[1])
            triple = [a, b, c]
            mirror = [(-p[0], -p[1]) for p in triple]
            if len(set(triple + mirror)) == 6 and all(p in free for p in triple + mirror):
                return triple
    raise ValueError("no triple left")


def cost(label):
    score = 0
    for (r, c), key in label.items():
        right = label.get((r, c + 1))
        if right and key[0] and key[0] == right[0]:
            score += 1
        if key[1] == "filler" and abs(c) != COLUMNS // 2:
            score += 3
    return score


def improve(label, pairs):
    better = True
    while better:
        better = False
        for i in range(len(pairs)):
            for j in range(i + 1, len(pairs)):
                (a, b), (c, d) = pairs[i], pairs[j]
                if label[a] == label[c]:
                    continue
                before = cost(label)
                label[a], label[c] = label[c], label[a]
                label[b], label[d] = label[d], label[b]
                if cost(label) < before:
                    better = True
                else:
                    label[a], label[c] = label[c], label[a]
                    label[b], label[d] = label[d], label[b]


def dummy(length, width, kind="n", tie="vss"):
    return segment(kind, width, [tie, tie], [(tie, length)])


def build(device):
    return fingers(device) if device["ng"] > 1 else single(device)


def centred(device):
    """A device on the axis of the core, its left net on the left."""
    segment = build(device)
    first = segment["regions"][0]
    return reverse(segment) if mate(first) in segment["regions"] and first.endswith("r") else segment


def pair(left, right):
    """The left and right halves of a matched pair, mirror images with left and right nets swapped.

    Single fingers are drawn in the same direction on both halves, not mirrored, because a
    mirrored pair has its sources on opposite sides. Fingered devices are interdigitated, a
    finger of one beside a finger of the other in the same direction, with the sources outward
    on each half, so each device has as many fingers one way as the other. Where ng is a
    multiple of four, an island holds two fingers about their drain; otherwise it holds one.
    """
    if any(left[key] != right[key] for key in ("kind", "w", "l", "ng")):
        raise ValueError(f"{left['name']} and {right['name']} differ in size")
    count = left["ng"]

    # a device paired with itself has half its fingers on each side, drains towards the axis
    if left is right:
        if count % 2:
            raise ValueError(f"{left['name']}: {count} fingers cannot be split between the halves")
        unit = segment(left["kind"], left["w"] / count, [left["s"], left["d"]], [(left["g"], left["l"])])
        return [unit] * (count // 2), [reverse(unit)] * (count // 2)
    if count == 1:
        return [single(left)], [single(right)]
    if count % 2:
        raise ValueError(f"{left['name']}: {count} fingers cannot be split evenly between the halves")
    if count % 4 == 0:
        units = [segment(d["kind"], d["w"] / count, [d["s"], d["d"], d["s"]], [(d["g"], d["l"])] * 2) for d in (left, right)]
        units *= count // 4
    else:
        units = [segment(d["kind"], d["w"] / count, [d["s"], d["d"]], [(d["g"], d["l"])]) for d in (left, right)]
        units *= count // 2
    return units, [reverse(unit) for unit in units]


def main():
    subcircuits = read_subcircuits(SCHEMATIC)
    devices = flatten(subcircuits, TOP, {port: port for port in subcircuits[TOP]["ports"]})
    by_name = {device["name"]: device for device in devices}
    capacitors = [device for device in devices if device["kind"] == "mim"]
    ports = subcircuits[TOP]["ports"]
    for device in devices:
        if device["kind"] != "mim" and device["w"] / device["ng"] > LONGEST_FINGER + 1e-9:
            raise ValueError(f"{device['name']}: fingers of {device['w'] / device['ng']:g} um, over {LONGEST_FINGER:g} um")

    # element roles from instance names and gate nets
    elements = [device for device in devices if ELEMENT.match(device["name"])]
    if len(elements) != 56:
        raise ValueError(f"expected 56 triode elements, found {len(elements)}")
    for device in elements:
        kind, side = ELEMENT.match(device["name"]).groups()
        device["side"] = side
        device["role"] = "input" if kind == "i" else device["g"]
        if device["ng"] != 1:
            raise ValueError(f"{device['name']}: an element has one finger")
    placed = matrix(elements)
    length, width = elements[0]["l"], elements[0]["w"]

    rows_matrix = []
    for r in range(-(ROWS // 2), ROWS // 2 + 1):
        line = [dummy(length, width)]
        for c in range(-(COLUMNS // 2), COLUMNS // 2 + 1):
            device = placed[(r, c)]
            line.append(single(device) if device else dummy(length, width))
        rows_matrix.append(line + [dummy(length, width)])
    pitch = rows_matrix[0][0]["length"] + GAP
    centre = snap((COLUMNS // 2 + 1) * pitch + rows_matrix[0][0]["length"] / 2)

    # core rows about the axis of the matrix
    listed = [name for _, pairs, _, _, _ in CORE for two in pairs for name in dict.fromkeys(two)]
    listed += [name for _, _, middle, _, _ in CORE for name in middle]
    missing = {device["name"] for device in devices} - {device["name"] for device in elements + capacitors}
    missing ^= set(listed)
    if missing or len(listed) != len(set(listed)):
        raise ValueError(f"the core floorplan and the schematic differ in {sorted(missing)}")
    rows_core = []
    for tie, pairs, middle, upper, upside_down in CORE:
        lefts, rights = [], []
        for left, right in pairs:
            halves = pair(by_name[left], by_name[right])
            lefts += halves[0]
            rights = halves[1] + rights
        segments = lefts + [centred(by_name[name]) for name in middle] + rights

        # end dummies, so that the outer fingers of the pairs see a neighbour as the inner ones do
        if pairs:
            ends = [dummy(unit["gates"][0][1], unit["w"], unit["kind"], tie) for unit in (segments[0], segments[-1])]
            segments = ends[:1] + segments + ends[1:]
        rows_core.append((tie, [cleared(unit, upper) for unit in segments], upper, upside_down))

    # core at the bottom, pmos rows in one well between the nmos rows, then the matrix
    base, well, core_left = 0.0, None, centre
    for tie, segments, upper, upside_down in rows_core:
        if tie == "vdd" and well is None:
            well = [base - 0.2, None]
            base += 0.6
        if tie == "vss" and well and well[1] is None:
            well[1] = base - 0.2
            base += 0.8
        x0 = snap(centre - length_of(segments) / 2)
        core_left = min(core_left, x0)
        if upside_down:
            base, right = inverted_row(segments, base, tie, centre, x0, upper)
        else:
            base, right = row(segments, base, tie, centre, x0, above=upper)
        if tie == "vdd":
            box("nwell", x0 - 0.6, well[0], right + 0.6, base - 0.2)
    if well is None or well[1] is None:
        raise ValueError("the core floorplan needs pmos rows between nmos rows")
    box("nwell", core_left - 0.6, well[0], 2 * centre - core_left + 0.6, well[1])

    for number, segments in enumerate(rows_matrix):
        levels = [["bankl", "bankr"], ["bankr'", "bankl'"]]
        base, _ = row(segments, base, "vss", centre, drains=levels[::1 - 2 * (number % 2)], above=["tail"],
                      flip=number % 2 == 1)

    # neutralizer capacitors left of the core, from the lowest clock track up, so that the clock spines stay short
    leads = []
    x, y = core_left - 4.0, min(tracks["ck"]) + 0.3
    for device in capacitors:
        x_cap = x - device["w"]
        leads += capacitor(device, x_cap, y)
        y += device["l"] + 3.0
    for net, y_lead, _ in leads:
        caps.setdefault(net, []).append(y_lead)

    # spines
    spread = {net: len(ys) for net, ys in tracks.items()}
    needed = [net for net in list(tracks) + list(ties)
              if spread.get(net, 0) > 1 or net in ports or net in caps or net in ties
              or net.endswith("'") or net + "'" in tracks]
    needed = list(dict.fromkeys(needed))
    sides = {net: -1.0 for net in ("rail", "set", "setref", "refp", "refn", "vss")}
    sides["vdd"] = core_left - 1.0
    spine_x = allocate(needed, centre, sides)

    # capacitor leads, then the two halves of each pair net joined on Metal4 where that layer is free
    metal4 = []
    for net, y_lead, end in leads:
        x = min(spine_x[net], key=lambda x: abs(x - end))
        metal4.append((net, min(x, end) - 0.15, y_lead - 0.15, max(x, end) + 0.15, y_lead + 0.15))
        square("via3", x, y_lead, VIA)
    lone = [net for net in spine_x if net.endswith("'") and net[:-1] not in spine_x]
    if lone:
        raise ValueError(f"far halves without their own half: {lone}")
    for net in [net for net in sorted(spine_x) if net + "'" in spine_x]:
        ends = spine_x[net] + spine_x[net + "'"]
        left, right = min(ends) - 0.15, max(ends) + 0.15
        low = max(extent(net)[0], extent(net + "'")[0]) + 0.3
        high = min(extent(net)[1], extent(net + "'")[1]) - 0.3

        def free(y, apart):
            return all(other == net or x1 < left - 0.3 or x0 > right + 0.3 or y + 0.15 <= y0 - space or y - 0.15 >= y1 + space
                       for other, x0, y0, x1, y1 in metal4 for space in [apart if facing([net], [other]) else 0.3])

        # the joins of two mates keep apart where the spines leave room
        heights = [low + 0.05 * k for k in range(int((high - low) / 0.05) + 1)]
        y = next((y for apart in (MATE_SPACE, 0.3) for y in heights if free(y, apart)), None)
        if y is None:
            raise ValueError(f"no room on Metal4 to join the halves of {net}")
        metal4.append((net, left, y - 0.15, right, y + 0.15))
        for x in ends:
            square("via3", x, y, VIA)
    for _, x0, y0, x1, y1 in metal4:
        box("metal4", x0, y0, x1, y1)

    # tracks, which must not meet another net's track on the same height, short ones stretched outwards
    drawn = {}
    for net, ys in tracks.items():
        for y, xs in ys.items():
            ends = xs + spine_x.get(net, [])
            low, high = min(ends) - 0.15, max(ends) + 0.15
            if high - low < 0.75:
                side = low + high - 2 * centre
                middle = centre if abs(side) < 0.01 else high - 0.375 if side < 0 else low + 0.375
                low, high = middle - 0.375, middle + 0.375
            for other, start, stop in drawn.get(y, []):
                if start < high + 0.21 and low < stop + 0.21:
                    raise ValueError(f"tracks of {net} and {other} meet at y = {y:.3f}")
            drawn.setdefault(y, []).append((net, low, high))
            box("metal2", low, y - TRACK / 2, high, y + TRACK / 2)
            for x in spine_x.get(net, []):
                square("via2", x, y, VIA)
    for net, rows in ties.items():
        for y, low, high in rows:
            x = spine_x[net][0]
            box("metal1", min(low, x - 0.2), y - 0.13, max(high, x + 0.2), y + 0.13)
            square("via1", x, y, VIA)
            box("metal2", x - 0.19, y - 0.2, x + 0.19, y + 0.2)
            square("via2", x, y, VIA)
    for net, xs in spine_x.items():
        low, high = extent(net)
        for x in xs:
            box("metal3", x - TRACK / 2, low, x + TRACK / 2, high)
        if net in ports:
            x, y = xs[0], high - 0.2
            box("metal3_pin", x - TRACK / 2, y - 0.2, x + TRACK / 2, y + 0.2)
            cell.add(gdstk.Label(net, (x, y), layer=LAYERS["metal3_text"][0], texttype=LAYERS["metal3_text"][1]))

    missing_ports = [port for port in ports if port not in spine_x]
    if missing_ports:
        raise ValueError(f"ports without a net: {missing_ports}")
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(OUTPUT)
    (xmin, ymin), (xmax, ymax) = cell.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {xmax - xmin:.2f} x {ymax - ymin:.2f} um, {len(devices)} devices")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        sys.exit(f"slice01: {error}")
