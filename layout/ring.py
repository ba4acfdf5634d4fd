# ------------------------------------------------------------------------------
# ring.py    ring and band bank layout on sky130
# ------------------------------------------------------------------------------

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cuts: size, pad of the layer below, pad of the layer above
CUTS = {
    "licon": (0.17, None, 0.17 + 2 * 0.08),
    "mcon":  (0.17, 0.17 + 2 * 0.08, 0.17 + 2 * 0.06),
    "via":   (0.15, 0.15 + 2 * 0.085, 0.15 + 2 * 0.085),
    "via2":  (0.20, 0.20 + 2 * 0.1, 0.50),
    "via3":  (0.20, 0.50, 0.50),
}
STACK = [("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")]
METALS = ["li", "met1", "met2", "met3", "met4"]

# ---------------------------------------------------------------- floorplan
SLICE  = 13.2                      # node slice pitch
SLICES = 8
BANK_X = 0.75                      # bank origin in the slice
UNIT   = 2.065                     # MIM unit
FIXED  = 4.0                       # fixed load
TRACK_Y0, TRACK_PITCH, TRACK_W = 10.2, 0.7, 0.3
P_Y      = 23.8                    # PMOS row
VREG_Y   = 34.5                    # vreg tap rail
HOLD_Y   = 35.2                    # hold devices
BAND_Y0, BAND_PITCH, BAND_W = 39.0, 0.8, 0.3
RAIL_Y   = 43.1                    # switch vss rail
SWITCH_Y = 43.6                    # switches
JOG_Y    = 51.6                    # bit line jogs
TRIM     = 7.0                     # trim band below the bank
GAP      = 2.7                     # extra gap above the first unit row
BANK_Y   = 52.5 + TRIM
ROWS     = [0] + [y + GAP for y in (3.75, 7.5, 10.5, 14.25, 17.25, 20.25, 23.25)]
FIXED_Y  = 27.0 + GAP              # fixed load in the bank

# bit line columns: x in the bank (gaps between unit columns and the plate strips)
LINE_BANK = {3: -0.4, 0: 2.575, 2: 5.575, 1: 8.575, 4: 11.475}
LINE_SWITCH = {3: 1.0, 0: 3.64, 2: 6.28, 1: 8.92, 4: 11.56}

# trim tabs in the bank: x1, y1, x2, y2 of each bit's extra plate
TABS = {0: (0.2, -TRIM - 0.14, 4.6, 0.0), 1: (6.2, -TRIM - 0.14, 11.0, 0.0),
        2: (-0.14, UNIT + 1.34, 11.29, ROWS[1])}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ring")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))


def pad(layer, x, y, width, height=None):
    height = width if height is None else height
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(layer, x, y, text):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def cut(name, x, y):
    size, below, above = CUTS[name]
    pad(name, x, y, size)
    return below, above


def stack(x, y, low, high):
    """Via stack with its landing pads from metal low up to metal high."""
    for lower, via, upper in STACK:
        if METALS.index(lower) < METALS.index(low) or METALS.index(upper) > METALS.index(high):
            continue
        below, above = cut(via, x, y)
        pad(lower, x, y, below)
        pad(upper, x, y, above)


# ---------------------------------------------------------------- transistor
def mos(x0, y0, w, l, nf, pmos, gates="x", bar="high", contacts=()):
    """Fingers side by side along u, width along v; gates="x" stacks fingers
    along x (vertical poly), "y" along y. Returns the u centres of the source
    and drain columns, the v of the gate bar's contacts and the map to x, y."""
    def at(u, v):
        return (x0 + u, y0 + v) if gates == "x" else (x0 + v, y0 + u)

    def draw(layer, u1, v1, u2, v2):
        (xa, ya), (xb, yb) = at(u1, v1), at(u2, v2)
        box(layer, xa, ya, xb, yb)

    end, inner = 0.30, 0.29
    length = 2 * end + nf * l + (nf - 1) * inner
    draw("diff", 0, 0, length, w)
    draw("psdm" if pmos else "nsdm", -0.125, -0.125, length + 0.125, w + 0.125)

    # source and drain columns
    columns, u = [], 0.0
    for finger in range(nf + 1):
        left = u
        right = u + (end if finger in (0, nf) else inner)
        columns.append((left + right) / 2)
        u = right + l
    count = int((w - 0.16 - 0.17) / 0.34) + 1
    first = (w - (count * 0.17 + (count - 1) * 0.17)) / 2
    for centre in columns:
        for k in range(count):
            v = first + 0.085 + k * 0.34
            draw("licon", centre - 0.085, v - 0.085, centre + 0.085, v + 0.085)
        draw("li", centre - 0.085, first - 0.08, centre + 0.085, w - first + 0.08)

    # gates and the bar that joins them
    gate_u = [end + k * (l + inner) for k in range(nf)]
    if bar == "high":
        bar_v, far = (w + 0.2, w + 0.53), -0.13
    else:
        bar_v, far = (-0.53, -0.2), w + 0.13
    low_u = min([gate_u[0]] + [c - 0.165 for c in contacts])
    high_u = max([gate_u[-1] + l] + [c + 0.165 for c in contacts])
    for start in gate_u:
        draw("poly", start, min(far, bar_v[0]), start + l, max(far, bar_v[1]))
    draw("poly", low_u, bar_v[0], high_u, bar_v[1])
    bar_mid = (bar_v[0] + bar_v[1]) / 2
    if contacts:
        draw("npc", min(contacts) - 0.185, bar_mid - 0.185, max(contacts) + 0.185, bar_mid + 0.185)
        draw("li", min(contacts) - 0.165, bar_mid - 0.085, max(contacts) + 0.165, bar_mid + 0.085)
    for c in contacts:
        draw("licon", c - 0.085, bar_mid - 0.085, c + 0.085, bar_mid + 0.085)
    return columns, bar_mid, at


def li_rect(at, u1, v1, u2, v2):
    (xa, ya), (xb, yb) = at(u1, v1), at(u2, v2)
    box("li", xa, ya, xb, yb)


def tap_strip(kind, x1, y1, x2, y2, metal=True, span=None):
    """Tap diffusion with contacts, li and optionally met1 along its length;
    span limits the contacts where strips cross."""
    box("tap", x1, y1, x2, y2)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    horizontal = (x2 - x1) > (y2 - y1)
    lo, hi = (x1, x2) if horizontal else (y1, y2)
    mid = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
    if span:
        lo, hi = span
    count = int((hi - lo - 0.24 - 0.17) / 0.34) + 1
    for k in range(count):
        p = lo + 0.12 + 0.085 + k * 0.34
        pad("licon", *((p, mid) if horizontal else (mid, p)), 0.17)
        if metal and k % 2 == 0:
            pad("mcon", *((p, mid) if horizontal else (mid, p)), 0.17)
    if horizontal:
        box("li", x1 + 0.04, mid - 0.085, x2 - 0.04, mid + 0.085)
        if metal:
            box("met1", x1, mid - 0.2, x2, mid + 0.2)
    else:
        box("li", mid - 0.085, y1 + 0.04, mid + 0.085, y2 - 0.04)
        if metal:
            box("met1", mid - 0.2, y1, mid + 0.2, y2)


def mim(x, y, size):
    x, y = snap(x), snap(y)
    box("capm", x, y, x + size, y + size)
    box("met4", x, y, x + size, y + size)
    count = int((size - 0.3 + 0.2) / 0.4)
    offset = snap((size - (count * 0.4 - 0.2)) / 2)
    for i in range(count):
        for j in range(count):
            box("via3", x + offset + 0.4 * i, y + offset + 0.4 * j,
                x + offset + 0.4 * i + 0.2, y + offset + 0.4 * j + 0.2)


# ---------------------------------------------------------------- node slice
def track_y(name):
    order = ["start"] + [track for k in range(8) for track in (f"shield{k}", f"ph{k}")] + ["shield8"]
    return TRACK_Y0 + TRACK_PITCH * order.index(name) + TRACK_W / 2


def node_slice(k):
    x = k * SLICE
    gate_a, out, gate_b, start_x = x + 4.5, x + 6.3, x + 7.45, x + 1.4
    n_drain_y, p_drain_y = 2.2, P_Y + 1.4

    # NMOS row: start or dummy, main inverter, keeper
    start_cols, start_bar, start_at = mos(x + 0.6, 1.0, 8, 0.15, 3, False, contacts=[start_x - x - 0.6])
    main_cols, main_bar, main_at = mos(x + 3.2, 1.0, 5, 0.3, 4, False, contacts=[gate_a - x - 3.2])
    keep_cols, keep_bar, keep_at = mos(x + 7.0, 1.0, 4, 0.3, 1, False, contacts=[gate_b - x - 7.0])
    for cols, at, x_dev in ((start_cols, start_at, 0.6), (main_cols, main_at, 3.2), (keep_cols, keep_at, 7.0)):
        for n, centre in enumerate(cols):
            if n % 2 == 0:
                li_rect(at, centre - 0.085, -0.75, centre + 0.085, 0.5)
            else:
                stack(x + x_dev + centre, n_drain_y, "li", "met2")
    box("met2", x + 0.6, n_drain_y - 0.2, x + 7.9, n_drain_y + 0.2)
    stack(start_x, 1.0 + start_bar, "li", "met3")
    stack(gate_a, 1.0 + main_bar, "li", "met3")
    stack(gate_b, 1.0 + keep_bar, "li", "met3")

    # PMOS row: main inverter, keeper
    p_y = P_Y
    mp_cols, mp_bar, mp_at = mos(x + 3.2, p_y, 10, 0.15, 4, True, bar="low", contacts=[gate_a - x - 3.2])
    kp_cols, kp_bar, kp_at = mos(x + 7.0, p_y, 8, 0.15, 1, True, bar="low", contacts=[gate_b - x - 7.0])
    for cols, at, x_dev, w in ((mp_cols, mp_at, 3.2, 10), (kp_cols, kp_at, 7.0, 8)):
        for n, centre in enumerate(cols):
            if n % 2 == 0:
                li_rect(at, centre - 0.085, w - 0.5, centre + 0.085, VREG_Y - p_y)
            else:
                stack(x + x_dev + centre, p_drain_y, "li", "met2")
    box("met2", x + 3.2, p_drain_y - 0.2, x + 7.75, p_drain_y + 0.2)
    stack(gate_a, p_y + mp_bar, "li", "met3")
    stack(gate_b, p_y + kp_bar, "li", "met3")

    # straps across the bus; each lands on its own track
    box("met3", gate_a - 0.15, 1.0 + main_bar - 0.25, gate_a + 0.15, p_y + mp_bar + 0.25)
    box("met3", gate_b - 0.15, 1.0 + keep_bar - 0.25, gate_b + 0.15, p_y + kp_bar + 0.25)
    box("met3", out - 0.15, n_drain_y - 0.25, out + 0.15, p_drain_y + 0.25)
    box("met3", start_x - 0.15, 1.0 + start_bar - 0.25, start_x + 0.15, track_y("shield0") + 0.25)
    stack(gate_a, track_y(f"ph{(k + 3) % 8}"), "met2", "met3")
    stack(gate_b, track_y(f"ph{(k + 4) % 8}"), "met2", "met3")
    stack(out, track_y(f"ph{k}"), "met2", "met3")
    stack(start_x, track_y("start" if k in (0, 7) else "shield0"), "met2", "met3")
    stack(out, n_drain_y, "met2", "met3")
    stack(out, p_drain_y, "met2", "met4")

    # hold devices (PMOS) and switches (NMOS), one column a bit
    for bit, q in LINE_SWITCH.items():
        q += x
        _, hold_bar, hold_at = mos(q - 0.07, HOLD_Y, 0.42, 2.0, 1, True, gates="y", contacts=[2.1])
        box("li", q + 0.055, VREG_Y, q + 0.225, HOLD_Y + 0.1)
        stack(q + 0.14, HOLD_Y + 2.45, "li", "met2")
        stack(q + 0.715, HOLD_Y + 2.1, "li", "met2")

        fingers = 2 ** bit
        cols, sw_bar, sw_at = mos(q - 0.35, SWITCH_Y, 0.7, 0.15, fingers, False, gates="y",
                                  contacts=[0.3 + 0.075 + n * 0.44 for n in range(fingers)])
        height = cols[-1] + 0.15
        tap_strip("p", q - 0.95, RAIL_Y, q - 0.66, SWITCH_Y + height, metal=False, span=(RAIL_Y + 0.5, SWITCH_Y + height))
        for n, centre in enumerate(cols):
            if n % 2 == 0:
                li_rect(sw_at, centre - 0.085, -0.55, centre + 0.085, 0.1)
            else:
                stack(q, SWITCH_Y + centre, "li", "met2")
        stack(q + 0.715, SWITCH_Y + 0.375, "li", "met2")
        band_y = BAND_Y0 + BAND_PITCH * bit + BAND_W / 2
        box("met2", q + 0.575, HOLD_Y + 2.1, q + 0.855, SWITCH_Y + 0.375)
        stack(q + 0.715, band_y, "met2", "met3")

        # bit line: down from its plate, a jog, then switch and hold drains
        p = x + BANK_X + LINE_BANK[bit]
        land_y = BANK_Y - TRIM + 0.3 if bit in (0, 1) else BANK_Y + ROWS[{2: 1, 3: 2, 4: 4}[bit]] + 1.075
        box("met2", p - 0.15, JOG_Y, p + 0.15, land_y + 0.2)
        box("met2", min(p, q) - 0.15, JOG_Y, max(p, q) + 0.15, JOG_Y + 0.3)
        box("met2", q - 0.15, HOLD_Y + 2.45, q + 0.15, JOG_Y + 0.3)
        stack(p, land_y, "met2", "met3")

    # band bank: bottom plates on met3, units and top plate on met4
    bx, by = x + BANK_X, BANK_Y
    rows = ROWS
    units = {0: [(0, 0)], 1: [(2, 0), (3, 0)], 2: [(c, 1) for c in range(4)],
             3: [(c, r) for r in (2, 3) for c in range(4)], 4: [(c, r) for r in (4, 5, 6, 7) for c in range(4)]}
    plates = {0: (-0.14, 2.85), 1: (5.86, 11.29), 2: (-0.14, 11.29), 3: (-0.65, 11.29), 4: (-0.14, 11.8)}
    for bit, cells in units.items():
        for column, row in cells:
            mim(bx + 3.0 * column, by + rows[row], UNIT)
        low = min(rows[r] for _, r in cells)
        high = max(rows[r] for _, r in cells) + UNIT
        box("met3", bx + plates[bit][0], by + low - 0.14, bx + plates[bit][1], by + high + 0.14)
    mim(bx + 4.5 + (UNIT - FIXED) / 2, by + FIXED_Y, FIXED)

    # trim tabs: bottom-plate met3 under node met4, in parallel with the low
    # bits' units. They make up for the hold device, whose load on an open
    # plate is the same for every bit and would otherwise weaken the low bits.
    for bit, (x1, y1, x2, y2) in TABS.items():
        box("met3", bx + x1, by + y1, bx + x2, by + y2)
    box("met4", bx, by - TRIM, bx + 3.0 * 3 + UNIT, by - 0.4)
    box("met4", bx, by + UNIT + 0.4, bx + 3.0 * 3 + UNIT, by + rows[1] - 0.4)

    # top plate: one met4 strap a unit column, so that little met4 lies over
    # the bottom plates
    for column in range(4):
        centre = bx + 3.0 * column + UNIT / 2
        reach = FIXED_Y + FIXED if column in (1, 2) else rows[-1] + UNIT
        box("met4", centre - 0.3, by - 1.0, centre + 0.3, by + reach)
    box("met4", out - 0.5, p_drain_y - 0.25, out + 0.5, by - TRIM + 0.5)


# ---------------------------------------------------------------- array
for k in range(SLICES):
    node_slice(k)

WIDTH = SLICES * SLICE
TOP = BANK_Y + FIXED_Y + FIXED + 0.14

# guard ring and rails on vss
ring_x1, ring_x2, ring_y1, ring_y2 = -2.0, WIDTH + 1.2, -1.6, TOP + 1.6
inside = (ring_x1 + 0.7, ring_x2 - 0.7)
tap_strip("p", ring_x1, ring_y1, ring_x2, ring_y1 + 0.5, span=inside)
tap_strip("p", ring_x1, ring_y2 - 0.5, ring_x2, ring_y2, span=inside)
tap_strip("p", ring_x1, ring_y1, ring_x1 + 0.5, ring_y2)
tap_strip("p", ring_x2 - 0.5, ring_y1, ring_x2, ring_y2)
tap_strip("p", ring_x1, 0.0, ring_x2, 0.5, span=inside)
tap_strip("p", ring_x1, RAIL_Y - 0.2, ring_x2, RAIL_Y + 0.2, span=inside)
box("met1", ring_x1, RAIL_Y - 0.3, ring_x2, RAIL_Y + 0.3)

# shield tracks and the fixed load's plate reach the ring
for name in [f"shield{k}" for k in range(9)]:
    y = track_y(name)
    box("met2", ring_x1, y - TRACK_W / 2, ring_x2, y + TRACK_W / 2)
    for x in (ring_x1 + 0.25, ring_x2 - 0.25):
        stack(x, y, "met1", "met2")
box("met3", ring_x1, BANK_Y + FIXED_Y - 0.14, ring_x2, TOP)
for x in (ring_x1 + 0.25, ring_x2 - 0.25):
    for y in (BANK_Y + FIXED_Y + 1.0, BANK_Y + FIXED_Y - 1.0 + FIXED):
        stack(x, y, "met1", "met3")

# bus tracks, start and bands
for name in ["start"] + [f"ph{k}" for k in range(8)]:
    y = track_y(name)
    box("met2", -0.6, y - TRACK_W / 2, WIDTH - 0.2, y + TRACK_W / 2)
for bit in range(5):
    y = BAND_Y0 + BAND_PITCH * bit
    box("met3", -0.6, y, WIDTH - 0.2, y + BAND_W)

# well and its tap rail on vreg
box("nwell", -0.6, P_Y - 0.8, WIDTH - 0.2, HOLD_Y + 3.0)
tap_strip("n", -0.2, VREG_Y - 0.2, WIDTH - 0.6, VREG_Y + 0.2)

# ---------------------------------------------------------------- ports
label("met1", ring_x1 + 0.25, 10.0, "vss")
label("met1", 1.0, VREG_Y, "vreg")
label("met2", -0.3, track_y("start"), "start")
for bit in range(5):
    label("met3", -0.3, BAND_Y0 + BAND_PITCH * bit + BAND_W / 2, f"band{bit}")
for k in range(8):
    label("met2", -0.3, track_y(f"ph{k}"), f"ph{k}")

layout.write(sys.argv[1])
