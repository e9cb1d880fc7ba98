# foycell-window bank layout, drawn from the kit's SG13_dev PCells (klayout -zz -r layout/bank.py)

import os

import klayout.db as db

OUT = os.environ.get("BANK_GDS", "build/layout/bank.gds")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bank")

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "metal4_pin": (50, 2), "metal4_text": (50, 25), "nwell": (31, 0), "tgo": (44, 0),
}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def tap(x1, y1, x2, y2, p_type):
    """Substrate or well tie: Activ with a contact grid, pSD over a substrate tie."""
    rect("activ", x1, y1, x2, y2)
    if p_type:
        rect("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    columns, rows = int((x2 - x1 - 0.3) / 0.36) + 1, int((y2 - y1 - 0.3) / 0.36) + 1
    left = (x1 + x2) / 2 - (columns - 1) * 0.18 - 0.08
    bottom = (y1 + y2) / 2 - (rows - 1) * 0.18 - 0.08
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * 0.36, bottom + row * 0.36
            rect("cont", x, y, x + 0.16, y + 0.16)


def island(x, y, l, w):
    """A dummy column slot: the unit's Activ outline with no gate across it, so that its
    neighbours see the same diffusion and trench around them while the netlist gains no
    device. A row of contacts under a Metal1 strip ties it to its rail. Returns the strip's y."""
    rect("activ", x, y, x + l + 0.68, y + w)
    middle = y + w / 2
    count = int((l + 0.68 - 0.3) / 0.36) + 1
    left = x + (l + 0.68) / 2 - (count - 1) * 0.18 - 0.08
    for index in range(count):
        rect("cont", left + index * 0.36, middle - 0.08, left + index * 0.36 + 0.16, middle + 0.08)
    rect("metal1", x + 0.07, middle - 0.15, x + l + 0.61, middle + 0.15)
    return middle


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def via(level, x, y):
    """Via from metal level to level + 1, with landing pads where no wire covers it."""
    rect(f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if level == 1:
        rect("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def stack(x, y, low, high):
    """Vias from metal low up to metal high, with a Metal3 pad between Via2 and Via3."""
    for level in range(low, high):
        via(level, x, y)
        if level == 2 and high > 3:
            rect("metal3", x - 0.15, y - 0.26, x + 0.15, y + 0.26)
        if level == 1 and high > 2:
            rect("metal2", x - 0.26, y - 0.15, x + 0.26, y + 0.15)


# geometry, um
GAP = 0.6          # device to device, Activ edges
RAIL = 0.78        # rail and ring width
RAIL_GAP = 0.6     # rail to device Activ
PAD = 0.37         # gate contact above Activ (Cnt.e 0.14, Cnt.d 0.07)
PITCH = 0.8        # Metal2 tracks over a row
STACK = 0.9        # Activ to Activ in a column, room for a gate pad
HALF = 0.15        # half a wire's width
MARGIN = 1.0       # ring to devices
WELL = 0.7         # NWell and thick oxide beyond the ring

# Channels

# Matched units stand in columns. Each net has a Metal2 track up a column, a Metal3 strap
# joins the columns, and a drain track over the drain contacts takes a whole column's drains
# with no stub over the gates, so a latch node carries tens of um of wire.
# PMOS units, columns bottom to top: diode loads a (side A) and b (side B), cross-coupled
# loads c and d, output-stage mirrors e and f, dummy slot z. Side B's columns (drains on OUTB)
# mirror side A's about the middle, with e for f, and each gate track passes over gates of
# its own net only.
LOAD = ["zddddbbbz", "ffcccaaaz", "eedddbbbz", "zccccaaaz"]
LOAD_TRACKS = [{"VDD": 1.0, "outa": 5.0, "outb": 10.53, "xa": 10.53},
               {"VDD": 1.0, "outb": 5.0, "outa": 10.53, "x": 10.53}]
LOAD_STRAPS = {"x": 1, "xa": 1, "outa": 3.5, "outb": 4.5}      # in unit slots, the end dummy is 0
# tail units: reference r, slow-mode units s, fast-mode units f, dummy slot z
TAIL = ["fffffffff", "zffsrsfff", "fffffffff"]
TAIL_TRACKS = [{"VSS": 1.0, "sf": 2.4, "IB": 4.4, "tail": 7.2}]
TAIL_STRAPS = {"sf": 4.5, "IB": 5.5, "tail": 6.5}
PAIR = ["ABBA", "BAAB"]      # input pair halves, common centroid over two rows
CASCODE = "AABB"             # cascodes in a row of their own, mirrored

# Nets that join blocks of a channel climb on Metal4 risers at these x. x and xa rise from
# the drain tracks of the f and e columns.
RISERS = {"sf": 3.4, "outa": 8.45, "da": 12.0, "tail": 14.0, "outb": 15.0, "db": 16.0,
          "x": 22.81, "xa": 26.0}


def unit(l, w, drain, gate, source):
    return (l, w, (drain, gate, source))


def dummy(l, w):
    return (l, w, None)


def channel(tag):
    """NMOS and PMOS blocks of one channel, bottom to top, and its risers."""
    outa, outb, xa, x, out = f"outa{tag}", f"outb{tag}", f"xa{tag}", f"x{tag}", OUTPUT[tag]
    tail, ib, sf, da, db_ = f"tail{tag}", f"IB{tag}", f"sf{tag}", f"da{tag}", f"db{tag}"
    inp, inm = f"TAP{tag}", REFERENCE[tag]
    name = {"VSS": "VSS", "VDD": "VDD", "sf": sf, "IB": ib, "tail": tail, "outa": outa, "outb": outb,
            "xa": xa, "x": x}

    def own(nets):
        return {name[net]: value for net, value in nets.items()}

    tails = {"r": (ib, ib, "VSS"), "s": (tail, ib, "VSS"), "f": (tail, ib, sf)}
    tail_block = ("columns", (TAIL, tails, 8, 1, [own(t) for t in TAIL_TRACKS]), own(TAIL_STRAPS))

    pair = {"A": (da, inp), "B": (db_, inm)}
    pair_rows = []
    tracks = [da, inp, tail, inm, db_]
    for pattern in PAIR:
        devices = [dummy(2, 10)] + [unit(2, 10, *pair[side], tail) for side in pattern] + [dummy(2, 10)]
        # each input beside its own pair drain, with the tail between the inputs; the second
        # row takes the tracks in the other order, so that each side has one near and one far
        pair_rows.append(("row", devices, tracks))
        tracks = tracks[::-1]
    cascode = {"A": (outa, da), "B": (outb, db_)}
    cascode_row = [dummy(2, 10)] + [unit(2, 10, cascode[side][0], "VCAS", cascode[side][1])
                                    for side in CASCODE] + [dummy(2, 10)]

    output_row = [dummy(0.45, 4), unit(0.45, 4, sf, "SPEED", "VSS"), dummy(0.45, 4), dummy(4, 1),
                  unit(4, 1, xa, xa, "VSS"), unit(4, 1, x, xa, "VSS"), unit(0.45, 1, out, x, "VSS"),
                  unit(0.45, 0.5, xa, "ENB", "VSS"), dummy(4, 1)]
    # the switch and inverter sit over the output stage, so that x stays short
    switch_row = [unit(0.45, 0.5, x, "EN", "VDD"), unit(0.45, 2, out, x, "VDD")]

    loads = {"a": (outa, outa, "VDD"), "b": (outb, outb, "VDD"), "c": (outa, outb, "VDD"),
             "d": (outb, outa, "VDD"), "e": (xa, outa, "VDD"), "f": (x, outb, "VDD")}
    load_block = ("columns", (LOAD, loads, 10, 1, [own(t) for t in LOAD_TRACKS]), own(LOAD_STRAPS))

    nmos = [tail_block] + pair_rows + [("row", cascode_row, [outa, da, "VCAS", db_, outb]),
                                       ("row", output_row, [xa, x, "ENB", out, sf, "SPEED"])]
    pmos = [("row", switch_row, [x, "EN", out], 20.0), load_block]
    return nmos, pmos, {f"{net}{tag}": place for net, place in RISERS.items()}


CHANNELS = ["300", "425", "440"]
OUTPUT = {"300": "ABOVE_3V00", "425": "ABOVE_4V25", "440": "ABOVE_4V40"}
REFERENCE = {"300": "VREF", "425": "REF425", "440": "REF440"}

# VSS, VDD, the shared controls and every channel's ports run on Metal4 spines to the right
SHARED = ["VSS", "VDD", "SPEED", "EN", "ENB", "VCAS"]


def width(devices):
    return sum(l + 0.68 for l, _, _ in devices) + GAP * (len(devices) - 1)


def block_width(kind, shape):
    if kind == "row":
        return width(shape)
    columns, _, l, _, _ = shape
    return len(columns) * (l + 0.68 + GAP) - GAP


# Drawing

rows = {tag: channel(tag) for tag in CHANNELS}
inner = 2 * MARGIN + max(block_width(kind, shape) for tag in CHANNELS for region in rows[tag][:2]
                         for kind, shape, *_ in region)
ring_right = inner + RAIL
spine_left = ring_right + WELL + 1.5
lines = []      # wires that leave their block: (channel, net, metal, y, x from, x to)
rails = []      # (net, y)


def draw_rail(kind, y, right):
    """A substrate tie under NMOS devices, plain metal under PMOS devices."""
    if kind == "n":
        tap(0.6, y, right, y + RAIL, True)
    rect("metal1", 0, y + 0.09, right, y + RAIL - 0.09)
    rails.append(("VDD" if kind == "p" else "VSS", y + RAIL / 2))


def draw_row(tag, kind, devices, order, y, start=MARGIN):
    """Devices side by side over a rail, each terminal on a Metal2 track above the row."""
    device_y = y + RAIL + RAIL_GAP
    tallest = max(w for _, w, _ in devices)
    first_track = device_y + tallest + PAD + 0.5
    track_y = {net: first_track + index * PITCH for index, net in enumerate(order)}
    rail = "VDD" if kind == "p" else "VSS"
    extent = {}
    x = start
    for l, w, nets in devices:
        source, gate, drain = (x + 0.07, x + 0.23), x + 0.34 + l / 2, (x + l + 0.45, x + l + 0.61)
        half_pad = max(0.15, l / 2)
        if nets is None:
            # dummy gate: the unit's poly at the row's pitch, on the trench with no Activ under
            # it, so the end units' gates are etched among neighbours like the inner ones and
            # the netlist gains no device; its contact below ties it to the rail
            rect("gatpoly", gate - l / 2, device_y, gate + l / 2, device_y + w)
            rect("gatpoly", gate - half_pad, device_y, gate + half_pad, device_y - PAD)
            rect("cont", gate - 0.08, device_y - 0.14, gate + 0.08, device_y - 0.30)
            rect("metal1", gate - 0.15, y + RAIL / 2, gate + 0.15, device_y - 0.07)
        else:
            pcell("pmosHV" if kind == "p" else "nmosHV", x, device_y, w=f"{w}u", l=f"{l}u", ng=1)
            drain_net, gate_net, source_net = nets
            rect("gatpoly", gate - half_pad, device_y + w, gate + half_pad, device_y + w + PAD)
            rect("cont", gate - 0.08, device_y + w + 0.14, gate + 0.08, device_y + w + 0.30)
            stubs = [(gate_net, gate - 0.08, gate + 0.08, device_y + w + 0.09),
                     (drain_net, drain[0], drain[1], device_y + w)]
            if source_net == rail:
                rect("metal1", source[0], y + RAIL / 2, source[1], device_y)
            else:
                stubs.append((source_net, source[0], source[1], device_y + w))
            for net, x1, x2, bottom in stubs:
                top_y, centre = track_y[net], (x1 + x2) / 2
                rect("metal1", x1, bottom, x2, top_y)
                via(1, centre, top_y)
                low, high = extent.get(net, (centre, centre))
                extent[net] = (min(low, centre), max(high, centre))
        x += l + 0.68 + GAP
    right = x - GAP

    if kind == "p":
        rect("psd", start - 0.18, device_y - 0.4, right + 0.18, device_y + tallest + 0.4)
    draw_rail(kind, y, right)
    for net, (low, high) in extent.items():
        lines.append((tag, net, 2, track_y[net], low, high))
    return first_track + (len(order) - 1) * PITCH + 0.5


def draw_columns(tag, kind, shape, straps, y):
    """Units stacked in columns between two rails, with a dummy island at each end."""
    columns, units, l, w, offsets = shape
    rail = "VDD" if kind == "p" else "VSS"
    step = w + STACK
    slots = max(len(column) for column in columns) + 2
    first = y + RAIL + RAIL_GAP
    upper_rail = first + (slots - 1) * step + w + RAIL_GAP
    strap_y = {net: first + slot * step + w / 2 for net, slot in straps.items()}
    reach = {}    # (net, track x): (y from, y to)

    def attach(net, track_x, track_y):
        low, high = reach.get((net, track_x), (track_y, track_y))
        reach[(net, track_x)] = (min(low, track_y), max(high, track_y))

    for index, column in enumerate(columns):
        x = MARGIN + index * (l + 0.68 + GAP)
        dx = offsets[index % len(offsets)]
        for slot, kind_ in enumerate(" " + column + " "):
            device_y = first + slot * step
            if kind_ == " ":
                # end dummy: an island on the rail
                middle = island(x, device_y, l, w)
                rail_y = y + RAIL / 2 if slot == 0 else upper_rail + RAIL / 2
                rect("metal1", x + 0.07, middle, x + l + 0.61, rail_y)
                continue
            if kind_ == "z":
                # dummy slot inside a column: an island on the rail's track
                middle = island(x, device_y, l, w)
                via(1, x + dx[rail], middle)
                attach(rail, x + dx[rail], middle)
                continue
            pcell("pmosHV" if kind == "p" else "nmosHV", x, device_y, w=f"{w}u", l=f"{l}u", ng=1)
            drain, gate, source = units[kind_]
            middle = device_y + w / 2
            rect("metal1", x + 0.07, middle - 0.1, x + dx[source] + 0.105, middle + 0.1)
            via(1, x + dx[source], middle)
            attach(source, x + dx[source], middle)
            rect("metal1", x + min(dx[drain], l + 0.53) - 0.105, middle - 0.1, x + l + 0.61, middle + 0.1)
            via(1, x + dx[drain], middle)
            attach(drain, x + dx[drain], middle)
            on_strip = dx[gate] > l + 0.34
            assert not on_strip or gate == drain, f"{gate} has no track over the gates"
            pad_x, pad_y = x + min(dx[gate], l + 0.04), device_y + w + 0.22
            rect("gatpoly", pad_x - 0.15, device_y + w, pad_x + 0.15, device_y + w + PAD)
            rect("cont", pad_x - 0.08, pad_y - 0.08, pad_x + 0.08, pad_y + 0.08)
            if on_strip:
                # diode: gate pad bridged onto its own drain contacts
                rect("metal1", pad_x - 0.22, pad_y - 0.145, x + l + 0.61, pad_y + 0.145)
                rect("metal1", x + l + 0.45, device_y + w - 0.1, x + l + 0.61, pad_y)
                continue
            rect("metal1", pad_x - 0.22, pad_y - 0.145, pad_x + 0.22, pad_y + 0.145)
            via(1, pad_x, pad_y)
            attach(gate, pad_x, pad_y)
    right = MARGIN + len(columns) * (l + 0.68 + GAP) - GAP

    if kind == "p":
        rect("psd", MARGIN - 0.18, first - 0.4, right + 0.18, upper_rail - RAIL_GAP + 0.4)
    draw_rail(kind, y, right)
    draw_rail(kind, upper_rail, right)

    # tracks, the rail's down to both rails and the others onto their straps
    span = {}
    for (net, track_x), (low, high) in reach.items():
        if net == rail:
            low, high = y + RAIL / 2, upper_rail + RAIL / 2
            via(1, track_x, low)
            via(1, track_x, high)
        else:
            low, high = min(low, strap_y[net]), max(high, strap_y[net])
            via(2, track_x, strap_y[net])
            left, far = span.get(net, (track_x, track_x))
            span[net] = (min(left, track_x), max(far, track_x))
        rect("metal2", track_x - HALF, low - 0.25, track_x + HALF, high + 0.25)
    for net, (low, high) in span.items():
        lines.append((tag, net, 3, strap_y[net], low, high))
    return upper_rail + RAIL


def draw_region(kind, blocks, y0, tag):
    """Blocks inside a tap ring, with the well and thick oxide over all of it."""
    y = y0 + RAIL + 0.5
    for shape_kind, shape, order, *start in blocks:
        if shape_kind == "row":
            y = draw_row(tag, kind, shape, order, y, *start)
        else:
            y = draw_columns(tag, kind, shape, order, y) + 0.5
    y_top = y + 0.3
    p_type = kind == "n"
    tap(0, y0, inner, y0 + RAIL, p_type)
    tap(0, y_top, inner, y_top + RAIL, p_type)
    tap(-RAIL, y0 + RAIL + 0.4, 0, y_top - 0.4, p_type)
    tap(inner, y0 + RAIL + 0.4, ring_right, y_top - 0.4, p_type)
    for x1, y1, x2, y2 in [(-RAIL, y0, ring_right, y0 + RAIL), (-RAIL, y_top, ring_right, y_top + RAIL),
                           (-RAIL, y0, 0, y_top + RAIL), (inner, y0, ring_right, y_top + RAIL)]:
        rect("metal1", x1, y1 + 0.09, x2, y2 - 0.09)
    rect("tgo", -RAIL - WELL, y0 - WELL, ring_right + WELL, y_top + RAIL + WELL)
    if kind == "p":
        rect("nwell", -RAIL - WELL, y0 - WELL, ring_right + WELL, y_top + RAIL + WELL)
    return y_top + RAIL


y = 0
for tag in CHANNELS:
    nmos, pmos, _ = rows[tag]
    y = draw_region("n", nmos, y, tag) + 2.5
    y = draw_region("p", pmos, y, tag) + 2.5


def spine_x(tag, net):
    if net in SHARED:
        return spine_left + SHARED.index(net) * 0.8
    own = [OUTPUT[tag], f"IB{tag}", f"TAP{tag}", REFERENCE[tag]]
    return spine_left + (len(SHARED) + own.index(net)) * 0.8


# wires out to their risers and spines
reach = {}
for tag, net, metal, wire_y, low, high in lines:
    risers = rows[tag][2]
    if net in risers:
        target, key = risers[net], (net, risers[net], tag)
    else:
        target = spine_x(tag, net)
        key = (net, target) if net in SHARED else (net, target, tag)
    stack(target, wire_y, metal, 4)
    low, high = min(low, target), max(high, target)
    rect(f"metal{metal}", low - 0.25, wire_y - HALF, high + 0.25, wire_y + HALF)
    bottom, upper = reach.get(key, (wire_y, wire_y))
    reach[key] = (min(bottom, wire_y), max(upper, wire_y))

# rails out to the power spines
for net, rail_y in rails:
    target = spine_x(None, net)
    rect("metal1", ring_right, rail_y - 0.3, target + 0.2, rail_y + 0.3)
    stack(target, rail_y, 1, 4)
    bottom, upper = reach.get((net, target), (rail_y, rail_y))
    reach[(net, target)] = (min(bottom, rail_y), max(upper, rail_y))

# risers and spines, with a pin label on each port
PORTS = set(SHARED) | set(OUTPUT.values()) | set(REFERENCE.values()) \
    | {f"TAP{tag}" for tag in CHANNELS} | {f"IB{tag}" for tag in CHANNELS}
for key, (bottom, upper) in reach.items():
    net, x = key[0], key[1]
    rect("metal4", x - HALF, bottom - 0.3, x + HALF, upper + 0.3)
    if net in PORTS:
        rect("metal4_pin", x - HALF, upper - 0.3, x + HALF, upper + 0.3)
        top.shapes(layer["metal4_text"]).insert(db.DText(net, db.DTrans(db.DVector(x, upper))))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"bank: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, written to {OUT}")
