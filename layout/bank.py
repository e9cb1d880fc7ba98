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
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal3_pin": (30, 2), "metal3_text": (30, 25), "nwell": (31, 0), "tgo": (44, 0),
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


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# geometry, um
GAP = 0.6          # device to device, Activ edges
RAIL = 0.78        # rail and ring width
RAIL_GAP = 0.6     # rail to device Activ
PAD = 0.37         # gate contact above Activ (Cnt.e 0.14, Cnt.d 0.07)
PITCH = 0.6        # M2 tracks and M3 spines
HALF = 0.15        # half the track and spine width
MARGIN = 1.0       # ring to devices
WELL = 0.7         # NWell and thick oxide beyond the ring

# Channels

# PMOS units in a 2D common centroid: diode loads a (side A) and b (side B),
# cross-coupled loads c and d, output-stage mirrors e and f
LOAD = [
    "fabecd",
    "acbdab",
    "dcdcdc",
    "dbacba",
    "cbeadf",
]
TAIL = [  # reference r, slow-mode units s, fast-mode units f, dummy z
    "ffffsffff",
    "fffzrffff",
    "ffffsffff",
]
PAIR = ["ABBA", "BAAB"]      # input pair halves, common centroid over two rows
CASCODE = ["AB", "BA"]


def unit(l, w, drain, gate, source):
    return (l, w, (drain, gate, source))


def dummy(l, w):
    return (l, w, None)


def unit_row(pattern, units, l):
    """One row of a unit map, with a dummy at each end; z marks a dummy inside."""
    devices = [dummy(l, 1)]
    for kind in pattern:
        devices.append(dummy(l, 1) if kind == "z" else unit(l, 1, *units[kind]))
    return devices + [dummy(l, 1)]


def channel(tag):
    """Rows of one channel, NMOS region then PMOS region, as (devices, tracks), and its own spines."""
    outa, outb, xa, x, out = f"outa{tag}", f"outb{tag}", f"xa{tag}", f"x{tag}", OUTPUT[tag]
    tail, ib, sf, da, db_ = f"tail{tag}", f"IB{tag}", f"sf{tag}", f"da{tag}", f"db{tag}"
    inp, inm = f"TAP{tag}", REFERENCE[tag]

    tails = {"r": (ib, ib, "VSS"), "s": (tail, ib, "VSS"), "f": (tail, ib, sf)}
    tail_rows = [(unit_row(pattern, tails, 8), [tail, ib, sf]) for pattern in TAIL]

    output_row = [dummy(4, 1), unit(4, 1, xa, xa, "VSS"), unit(4, 1, x, xa, "VSS"), dummy(4, 1),
                  unit(0.45, 0.5, xa, "ENB", "VSS"), unit(0.45, 1, out, x, "VSS"),
                  dummy(0.45, 4), unit(0.45, 4, sf, "SPEED", "VSS"), dummy(0.45, 4)]
    output_tracks = [xa, x, "ENB", out, sf, "SPEED"]

    pair = {"A": (da, inp), "B": (db_, inm)}
    cascode = {"A": (outa, da), "B": (outb, db_)}
    pair_rows = []
    for pair_pattern, cascode_pattern in zip(PAIR, CASCODE):
        devices = ([dummy(4, 20)] + [unit(4, 20, *pair[side], tail) for side in pair_pattern] + [dummy(4, 20)]
                   + [dummy(2, 10)] + [unit(2, 10, cascode[side][0], "VCAS", cascode[side][1])
                                       for side in cascode_pattern] + [dummy(2, 10)])
        # each input between VCAS and one pair drain, so a common move couples alike into both
        pair_rows.append((devices, [tail, outa, outb, da, inp, "VCAS", inm, db_]))

    loads = {"a": (outa, outa, "VDD"), "b": (outb, outb, "VDD"), "c": (outa, outb, "VDD"),
             "d": (outb, outa, "VDD"), "e": (xa, outa, "VDD"), "f": (x, outb, "VDD")}
    load_rows = [(unit_row(pattern, loads, 10), [outa, outb, xa, x]) for pattern in LOAD]
    switch_row = [unit(0.45, 0.5, x, "EN", "VDD"), unit(0.45, 2, out, x, "VDD")]
    switch_tracks = [x, "EN", out]

    nmos = tail_rows + [(output_row, output_tracks)] + pair_rows
    pmos = [(switch_row, switch_tracks)] + load_rows
    return nmos, pmos, [outa, outb, xa, x, out, tail, ib, sf, inp, inm, da, db_]


CHANNELS = ["300", "425", "440"]
OUTPUT = {"300": "ABOVE_3V00", "425": "ABOVE_4V25", "440": "ABOVE_4V40"}
REFERENCE = {"300": "VREF", "425": "REF425", "440": "REF440"}

# VSS, VDD and the shared controls run on spines through every channel, and each
# channel's own nets join its rows over spines of their own.
SHARED = ["VSS", "VDD", "SPEED", "EN", "ENB", "VCAS"]


def width(devices):
    return sum(l + 0.68 for l, _, _ in devices) + GAP * (len(devices) - 1)


# Drawing

rows = {tag: channel(tag) for tag in CHANNELS}
inner = 2 * MARGIN + max(width(devices) for tag in CHANNELS for region in rows[tag][:2] for devices, _ in region)
ring_right = inner + RAIL
spine_left = ring_right + WELL + 1.5
tracks = []     # (channel, net, y, x from, x to)
rails = []      # (net, y)


def draw_row(tag, kind, devices, order, y):
    rail = "VDD" if kind == "p" else "VSS"
    device_y = y + RAIL + RAIL_GAP
    tallest = max(w for _, w, _ in devices)
    first_track = device_y + tallest + PAD + 0.5
    track_y = {net: first_track + index * PITCH for index, net in enumerate(order)}
    extent = {}
    x = MARGIN
    for l, w, nets in devices:
        pcell("pmosHV" if kind == "p" else "nmosHV", x, device_y, w=f"{w}u", l=f"{l}u", ng=1)
        source, gate, drain = (x + 0.07, x + 0.23), x + 0.34 + l / 2, (x + l + 0.45, x + l + 0.61)
        half_pad = max(0.15, l / 2)
        if nets is None:
            # dummy: gate contact below the channel, every terminal on the rail
            rect("gatpoly", gate - half_pad, device_y, gate + half_pad, device_y - PAD)
            rect("cont", gate - 0.08, device_y - 0.14, gate + 0.08, device_y - 0.30)
            rect("metal1", source[0], y + RAIL / 2, drain[1], device_y)
        else:
            drain_net, gate_net, source_net = nets
            rect("gatpoly", gate - half_pad, device_y + w, gate + half_pad, device_y + w + PAD)
            rect("cont", gate - 0.08, device_y + w + 0.14, gate + 0.08, device_y + w + 0.30)
            stubs = [(gate_net, gate - 0.08, gate + 0.08, device_y + w + 0.09),
                     (drain_net, drain[0], drain[1], device_y + w)]
            if source_net == rail:
                rect("metal1", source[0], y + RAIL / 2, source[1], device_y)
            else:
                stubs.append((source_net, source[0], source[1], device_y + w))
            # stub up to the track, with its via
            for net, x1, x2, bottom in stubs:
                top_y, centre = track_y[net], (x1 + x2) / 2
                rect("metal1", x1, bottom, x2, top_y)
                rect("metal1", centre - 0.105, top_y - 0.145, centre + 0.105, top_y + 0.145)
                rect("via1", centre - 0.095, top_y - 0.095, centre + 0.095, top_y + 0.095)
                low, high = extent.get(net, (centre, centre))
                extent[net] = (min(low, centre), max(high, centre))
        x += l + 0.68 + GAP
    right = x - GAP

    # rail: a substrate tie under NMOS rows, plain metal under PMOS rows
    if kind == "n":
        tap(0.6, y, right, y + RAIL, True)
    else:
        rect("psd", MARGIN - 0.18, device_y - 0.4, right + 0.18, device_y + tallest + 0.4)
    rect("metal1", 0, y + 0.09, right, y + RAIL - 0.09)
    rails.append((rail, y + RAIL / 2))
    for net, (low, high) in extent.items():
        tracks.append((tag, net, track_y[net], low, high))
    return first_track + (len(order) - 1) * PITCH + 0.5


def draw_region(kind, region_rows, y0, tag):
    """Rows inside a tap ring, with the well and thick oxide over all of it."""
    y = y0 + RAIL + 0.5
    for devices, order in region_rows:
        y = draw_row(tag, kind, devices, order, y)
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

# tracks out to their spines
reach = {}
for tag, net, track_y, low, high in tracks:
    spines = SHARED + rows[tag][2]
    if net in spines:
        spine = spines.index(net)
        spine_x = spine_left + spine * PITCH
        high = spine_x
        rect("via2", spine_x - 0.095, track_y - 0.095, spine_x + 0.095, track_y + 0.095)
        key = (net, spine_x) if net in SHARED else (net, spine_x, tag)
        bottom, upper = reach.get(key, (track_y, track_y))
        reach[key] = (min(bottom, track_y), max(upper, track_y))
    rect("metal2", low - 0.15, track_y - HALF, high + 0.15, track_y + HALF)

# rails out to the power spines
for net, rail_y in rails:
    spine_x = spine_left + SHARED.index(net) * PITCH
    rect("metal1", ring_right, rail_y - 0.3, spine_x + 0.2, rail_y + 0.3)
    rect("via1", spine_x - 0.095, rail_y - 0.095, spine_x + 0.095, rail_y + 0.095)
    rect("metal2", spine_x - 0.2, rail_y - 0.2, spine_x + 0.2, rail_y + 0.2)
    rect("via2", spine_x - 0.095, rail_y - 0.095, spine_x + 0.095, rail_y + 0.095)
    bottom, upper = reach.get((net, spine_x), (rail_y, rail_y))
    reach[(net, spine_x)] = (min(bottom, rail_y), max(upper, rail_y))

# spines, with a pin label on each port
PORTS = {"VDD", "VSS", "SPEED", "EN", "ENB", "VCAS"} | set(OUTPUT.values()) | set(REFERENCE.values()) \
    | {f"TAP{tag}" for tag in CHANNELS} | {f"IB{tag}" for tag in CHANNELS}
for key, (bottom, upper) in reach.items():
    net, spine_x = key[0], key[1]
    rect("metal3", spine_x - HALF, bottom - 0.3, spine_x + HALF, upper + 0.3)
    if net in PORTS:
        rect("metal3_pin", spine_x - HALF, upper - 0.3, spine_x + HALF, upper + 0.3)
        top.shapes(layer["metal3_text"]).insert(db.DText(net, db.DTrans(db.DVector(spine_x, upper))))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"bank: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, written to {OUT}")
