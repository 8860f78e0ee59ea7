# ============================================================================
# trim_dac.py : KLayout script drawing the trim_dac cell
# ============================================================================

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}

PITCH = 0.55        # track, spine and bus pitch
WIRE = 0.3          # track, spine and bus width
TAP = "tap"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("trim_dac")
layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def box(layer, x1, y1, x2, y2, trans=pya.DTrans()):
    top.shapes(layers[layer]).insert(
        trans * pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(level, x, y):
    lower, upper = ["Metal1", "Metal2", "Metal3", "Metal4"][level - 1:level + 1]
    box("Via%d" % level, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (lower, upper):
        box(metal, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def place(name, trans, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", dict(params))
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), trans))


def label(layer, text, x, y):
    box(layer + ".pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layers[layer + ".text"]).insert(pya.DText(text, x, y))


# ----------------------------------------------------------------------------
# Rows of fingers
# ----------------------------------------------------------------------------
# A finger is (kind, w, l, (source, gate, drain)), or TAP for a well or
# substrate tie. A row is drawn in its own frame, actives upward from y = 0
# and gate contacts above them. Every terminal rises in Metal1 to its net's
# track in the channel beyond the gate contacts.

def pitch(finger, gap):
    return (1.0 if finger == TAP else finger[2] + 0.68) + gap


def row_height(fingers):
    return max(finger[1] for finger in fingers if finger != TAP)


def draw_row(fingers, pmos, x, gap, frame, track_y):
    height = row_height(fingers)
    for finger in fingers:
        if finger == TAP:
            # as tall as the row, so that no active is far from a tie
            place("ntap1" if pmos else "ptap1", frame * pya.DTrans(x, 0),
                  w="1u", l="%gu" % max(1.0, height))
            riser(frame, x + 0.5, 0.5, track_y["vdda" if pmos else "vss"])
        else:
            kind, width, length, (source, gate, drain) = finger
            place(kind, frame * pya.DTrans(x, 0),
                  w="%gu" % width, l="%gu" % length, ng="1")
            gate_x = x + 0.34 + length / 2
            box("GatPoly", x + 0.34, width, x + 0.34 + length, width + 0.62, frame)
            box("Cont", gate_x - 0.08, width + 0.36, gate_x + 0.08, width + 0.52, frame)
            riser(frame, gate_x, width + 0.31, track_y[gate])
            riser(frame, x + 0.1, 0, track_y[source])
            riser(frame, x + length + 0.58, 0, track_y[drain])
        x += pitch(finger, gap)
    return x - gap


def riser(frame, x, bottom, track):
    end = (frame.inverted() * pya.DPoint(x, track)).y
    box("Metal1", x - 0.13, bottom, x + 0.13, end + 0.2, frame)
    via(1, x, track)


# ----------------------------------------------------------------------------
# Blocks of bands
# ----------------------------------------------------------------------------
# A band is one row under its channel, or two rows about a shared channel,
# the upper one mirrored. A row is (fingers, pmos, shift); the two rows of a
# band are shifted against each other so that no two risers meet. Every
# track meets its net's spine (Metal3) at the left of the block.

def block(x0, y0, bands, nets, gap, well, compact=False, right_spine=False, balance=False):
    spine_x = {net: x0 + PITCH * (index + 0.5) for index, net in enumerate(nets)}
    first = x0 + PITCH * len(nets) + 1.0
    right = max(first + shift + sum(pitch(finger, gap) for finger in fingers) - gap
                for band in bands for fingers, _, shift in band)
    end = right + (2.3 if right_spine else 0.5)
    reach = {net: [] for net in nets}
    y = y0
    for band in bands:
        used = {net for fingers, _, _ in band for finger in fingers if finger != TAP
                for net in finger[3]} | {"vdda" if pmos else "vss" for _, pmos, _ in band}
        band_nets = [net for net in nets if net in used or not compact]
        if balance and len(band) == 1:
            # empty channel below a lone middle row, as the one above it
            y += 1.0 + PITCH * (len(band_nets) - 1) + 0.15
        lower_height = row_height(band[0][0])
        track_y = {net: y + lower_height + 1.0 + PITCH * index
                   for index, net in enumerate(band_nets)}
        last = track_y[band_nets[-1]]

        frames = [pya.DTrans(0.0, y)]
        heights = [lower_height]
        if len(band) == 2:
            heights.append(row_height(band[1][0]))
            frames.append(pya.DTrans(0, True, 0.0, last + 1.0 + heights[1]))
        for (fingers, pmos, shift), frame, height in zip(band, frames, heights):
            row_right = draw_row(fingers, pmos, first + shift, gap, frame, track_y)
            box("ThickGateOx", first + shift - 0.62, -0.62, row_right + 0.62, height + 1.0, frame)
            if pmos and well == "row":
                box("NWell", first - 0.62, -0.62, row_right + 0.62,
                    last + 0.5 - frame.disp.y, frame)

        for net in band_nets:
            stop = end if net == "vdda" else right + 0.5
            box("Metal2", spine_x[net] - 0.15, track_y[net] - WIRE / 2,
                stop, track_y[net] + WIRE / 2)
            via(2, spine_x[net], track_y[net])
            reach[net].append(track_y[net])
            if right_spine and net == "vdda":
                via(2, end - 0.15, track_y[net])
        y = (last + 1.0 + heights[1] if len(band) == 2 else last + 0.15) + 1.2

    if well == "block":
        box("NWell", x0 - 0.62, y0 - 0.62, end + 0.62, y)
    if right_spine:
        spine_x["right"] = end - 0.15
        reach["right"] = reach["vdda"]
    return spine_x, reach, end, y


def spines(spine_x, reach, buses):
    for net, x in spine_x.items():
        ends = reach[net]
        bus = buses.get("vdda" if net == "right" else net)
        if bus is not None:
            ends = ends + [bus]
            via(3, x, bus)
        if ends:
            box("Metal3", x - WIRE / 2, min(ends) - 0.3, x + WIRE / 2, max(ends) + 0.3)


# ============================================================================
# Placement maps
# ============================================================================
# Source grid of 11 columns by 19 rows about the centre (5, 9). Each bit's
# units sit in point-symmetric pairs, bit 1 at the centre, and the
# reference diode and the fixed source share the rest as a checkerboard.
COLUMNS, ROWS = 11, 19
TRIM = {
    (5, 9): "unit1",
    (5, 8): "unit0a", (5, 10): "unit0b",
    (4, 9): "unit2", (6, 9): "unit2",
    (4, 8): "unit3", (6, 10): "unit3", (4, 10): "unit3", (6, 8): "unit3",
    (5, 6): "unit4", (5, 12): "unit4", (2, 9): "unit4", (8, 9): "unit4",
    (3, 7): "unit4", (7, 11): "unit4", (3, 11): "unit4", (7, 7): "unit4",
}
EXTRA_DIODE = {(0, 9), (10, 9), (5, 0), (5, 18)}


def group(column, row):
    if (column, row) in TRIM:
        return TRIM[(column, row)]
    if (column + row) % 2 == 0 or (column, row) in EXTRA_DIODE:
        return "diode"
    return "fixed"


DUMMY_SOURCE = ("pmosHV", 2, 12, ("vdda", "vdda", "vdda"))


def source_finger(name):
    if name == "unit0b":
        return ("pmosHV", 2, 12, ("unit0top", "dacref", "unit0mid"))
    drains = {"diode": "diodemid", "fixed": "fixmid", "unit0a": "unit0top"}
    return ("pmosHV", 2, 12, ("vdda", "dacref", drains.get(name, name + "mid")))


def tapped(fingers, after):
    row = [TAP]
    for index, finger in enumerate(fingers):
        row.append(finger)
        if index in after or index == len(fingers) - 1:
            row.append(TAP)
    return row


def banded(grid, dummy, after, shift):
    # Dummy ring, then pairs of rows about the lone middle row. The rows of a
    # pair are one shift apart, and the shifts mirror about the middle row,
    # so the array stays point-symmetric about its centre.
    width = len(grid[0])
    rows = [[dummy] * width] + grid + [[dummy] * width]
    middle = len(rows) // 2
    offsets = [shift * (index % 2) for index in range(middle)]
    offsets += [shift / 2] + [shift - offset for offset in reversed(offsets)]
    rows = [(tapped([dummy] + row + [dummy], after), True, offset)
            for row, offset in zip(rows, offsets)]
    return ([rows[index:index + 2] for index in range(0, middle, 2)] + [rows[middle:middle + 1]]
            + [rows[index:index + 2] for index in range(middle + 1, len(rows), 2)])


source_grid = [[source_finger(group(c, r)) for c in range(COLUMNS)] for r in range(ROWS)]


# Cascodes need no matching: a cascode's error moves its source's drain by
# millivolts, which the 12 um source hardly sees. Draw each as a few wide
# fingers at the sources' current density, so that the extraction does not
# carry a unit finger per source.
def cascode(source, drain, width):
    return ("pmosHV", width, 2, (source, "daccas", drain))


diode_cascodes = [cascode("diodemid", "dacref", 20)] * 10           # 200 um, 100 units
fixed_cascodes = [cascode("fixmid", "ngate_raw", 18.4)] * 10        # 184 um, 92 units
bit_cascodes = ([cascode("unit0mid", "unit0out", 1)]                # half a unit, bit 0 in series
                + [cascode("unit%dmid" % bit, "unit%dout" % bit, 2 ** bit) for bit in range(1, 5)])
cascode_bands = [[(tapped(diode_cascodes, {4}), True, 0.0),
                  (tapped(fixed_cascodes, {4}), True, 0.62)],
                 [(tapped(bit_cascodes, set()), True, 0.0)]]

# ============================================================================
# Blocks
# ============================================================================

BITS = range(5)
MIDS = ["diodemid", "fixmid"] + ["unit%dmid" % bit for bit in BITS]
OUTS = ["unit%dout" % bit for bit in BITS]

# bias mirror for the cascode gates
mirror = ("pmosHV", 25, 2, ("vdda", "casmid", "casmid"))
diode = ("pmosHV", 25, 2, ("casmid", "daccas", "daccas"))
bias_row = (tapped([mirror] * 4 + [diode] * 2, {3}), True, 0.0)
bias = block(20.0, 0.0, [[bias_row]], ["vdda", "casmid", "daccas"], 0.8, "block")

# steering switches and their drivers
nmos_row, pmos_row = [], []
for bit in BITS:
    unit, on, off, trim = "unit%dout" % bit, "on%d" % bit, "off%d" % bit, "trim%d" % bit
    nmos_row += [
        ("nmosHV", 1, 0.45, (unit, on, "ngate_raw")),     # xout
        ("nmosHV", 1, 0.45, (unit, off, "vss")),          # xdump
        ("nmosHV", 1, 0.45, ("vss", trim, off)),
        ("nmosHV", 1, 0.45, ("vss", off, on)),
    ]
    pmos_row += [
        ("pmosHV", 2, 0.45, ("vdda", trim, off)),
        ("pmosHV", 2, 0.45, ("vdda", off, on)),
    ]
switch_nets = (["vss", "ngate_raw"] + OUTS + ["trim%d" % bit for bit in BITS]
               + ["off%d" % bit for bit in BITS] + ["on%d" % bit for bit in BITS] + ["vdda"])
switch_rows = [[(tapped(nmos_row, {3, 7, 11, 15}), False, 0.0)],
               [(tapped(pmos_row, set()), True, 0.0)]]
switch = block(bias[2] + 10.0, 0.0, switch_rows, switch_nets, 0.8, "row", compact=True)

# buses between the lower blocks and the arrays
BUSES = ["vdda", "dacref", "daccas", "ngate_raw"] + MIDS + OUTS
bus_base = max(bias[3], switch[3]) + 1.0
bus_y = {net: bus_base + PITCH * index for index, net in enumerate(BUSES)}
spines(bias[0], bias[1], {net: bus_y[net] for net in ["vdda", "daccas"]})
spines(switch[0], switch[1], {net: bus_y[net] for net in ["vdda", "ngate_raw"] + OUTS})

# cascodes, then the source array to their right. At 1.04 um apart the
# cascode fingers' risers are evenly spaced, 1.24 um, and a 0.62 um shift
# clears them.
array_y = bus_base + PITCH * len(BUSES) + 1.5
cascode_nets = ["vdda", "daccas", "dacref", "ngate_raw"] + MIDS + OUTS
cascode = block(0.0, array_y, cascode_bands, cascode_nets, 1.04, "block", compact=True)
spines(cascode[0], cascode[1], bus_y)

source_nets = ["vdda", "dacref", "diodemid", "fixmid", "unit0top"] + MIDS[2:]
# The source array's spines come down to the buses where the switch
# block's spines come up, so keep the two sets apart.
source_x = max(cascode[2], max(switch[0].values())) + 3.0
source = block(source_x, array_y,
               banded(source_grid, DUMMY_SOURCE, set(range(COLUMNS + 2)), 4.0),
               source_nets, 0.8, "block", right_spine=True, balance=True)
spines(source[0], source[1], bus_y)

# ============================================================================
# Buses and ports
# ============================================================================

bus_vias = {}
for shape in top.shapes(layers["Via3"]).each():
    center = shape.dbbox().center()
    bus_vias.setdefault(round(center.y, 3), []).append(center.x)
for net, y in bus_y.items():
    xs = bus_vias[round(y, 3)]
    box("Metal4", min(xs) - 0.15, y - WIRE / 2, max(xs) + 0.15, y + WIRE / 2)

for net in ["vdda", "dacref", "daccas", "ngate_raw"]:
    label("Metal4", net, min(bus_vias[round(bus_y[net], 3)]), bus_y[net])
for net in ["vss"] + ["trim%d" % bit for bit in BITS]:
    label("Metal2", net, switch[0][net], switch[1][net][0])

layout.write(output)
