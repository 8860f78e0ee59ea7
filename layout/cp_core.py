# ============================================================================
# cp_core.py : common-centroid layout of the charge pump core
# ============================================================================

import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("cp_core")

NUMBERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LAYER = {name: layout.layer(*number) for name, number in NUMBERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


# ============================================================================
# Drawing helpers
# ============================================================================

def rect(name, x1, y1, x2, y2):
    top.shapes(LAYER[name]).insert(pya.DBox(x1, y1, x2, y2))


def vias(name, x1, y1, x2, y2, size=0.19, space=0.29, inset=0.1):
    # Centred array; a region narrower than one via gets one in the middle
    pitch = size + space
    count_x = max(1, int((x2 - x1 - 2 * inset - size) / pitch + 1e-6) + 1)
    count_y = max(1, int((y2 - y1 - 2 * inset - size) / pitch + 1e-6) + 1)
    left = (x1 + x2 - (count_x - 1) * pitch - size) / 2
    bottom = (y1 + y2 - (count_y - 1) * pitch - size) / 2
    for i in range(count_x):
        for j in range(count_y):
            x, y = left + i * pitch, bottom + j * pitch
            rect(name, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    for level in range(low, high + 1):
        rect(METALS[level - 1], x1, y1, x2, y2)
    for level in range(low, high):
        vias(VIAS[level - 1], x1, y1, x2, y2)


def pin(net, name, x1, y1, x2, y2):
    number = NUMBERS[name][0]
    rect(name, x1, y1, x2, y2)
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x1, y1, x2, y2))
    text = pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    top.shapes(layout.layer(number, 25)).insert(text)


def pcell(kind, x, y, **params):
    cell = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


# ============================================================================
# Transistors
# ============================================================================

class Mos:
    """One PCell; columns are contact-column centres, gates the poly stripes."""

    def __init__(self, kind, x, y, w, l, ng):
        cell = pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
        metal = sorted(cell.each_shape(LAYER["Metal1"]), key=lambda s: s.dbbox().left)
        poly = sorted(cell.each_shape(LAYER["GatPoly"]), key=lambda s: s.dbbox().left)
        self.columns = [x + s.dbbox().center().x for s in metal]
        self.gates = [(x + s.dbbox().left, x + s.dbbox().right) for s in poly]
        self.x1, self.x2 = self.columns[0] - 0.15, self.columns[-1] + 0.15
        self.y1, self.y2 = y, y + w / ng
        for column in self.columns:
            rect("Metal1", column - 0.15, self.y1, column + 0.15, self.y2)

    def strap(self, net_columns, y1, y2, x1=None, x2=None):
        rect("Metal2", self.x1 if x1 is None else x1, y1, self.x2 if x2 is None else x2, y2)
        for index in net_columns:
            vias("Via1", self.columns[index] - 0.15, y1, self.columns[index] + 0.15, y2)

    def bar(self, first, last, side="top"):
        # Poly bar over the stripes' ends, one contact row, Metal1 on top
        x1, x2 = self.gates[first][0], self.gates[last][1]
        if side == "top":
            y1 = self.y2 + 0.18
        else:
            y1 = self.y1 - 0.52
        rect("GatPoly", x1, y1, x2, y1 + 0.34)
        vias("Cont", x1, y1 + 0.09, x2, y1 + 0.25, size=0.16, space=0.18, inset=0.09)
        rect("Metal1", x1, y1 + 0.04, x2, y1 + 0.30)
        return x1, y1 + 0.04, x2, y1 + 0.30

    def riser(self, x, bar, line):
        # Metal1 from a gate bar to a Metal2 gate line, one via at the line
        rect("Metal1", x - 0.15, min(bar[1], line[0]), x + 0.15, max(bar[3], line[1]))
        vias("Via1", x - 0.15, line[0], x + 0.15, line[1])

    def tie(self, index, bar):
        # Gate to a contact column: dummies to the supply, diodes to the drain
        x = self.columns[index]
        rect("Metal1", x - 0.15, self.y2 - 0.3, x + 0.15, bar[3])
        rect("Metal1", min(x - 0.15, bar[0]), bar[1], max(x + 0.15, bar[2]), bar[3])


def line(x1, y1, x2, y2):
    rect("Metal2", x1, y1, x2, y2)
    return (y1, y2)


# ============================================================================
# Mirror arrays
# ============================================================================

# Each row is one PCell of 22 fingers: a dummy pair at each end, four output
# pairs, the reference pair at the centre, four output pairs. Every row holds
# one reference pair in the same column, so the reference centroid sits on the
# array centre in x and y, where the supply trunk feeds the source strap.
ROLES = ["dummy"] + ["out"] * 4 + ["ref"] + ["out"] * 4 + ["dummy"]


def mirror_row(kind, y, finger, length, straps):
    pitch = length + 0.38
    width = 2 * len(ROLES) * pitch + 0.3
    row = Mos(kind, -width / 2, y, 2 * len(ROLES) * finger, length, 2 * len(ROLES))
    out_line = line(row.x1, row.y2 + 1.0, row.x2, row.y2 + 1.6)
    ref_line = line(row.x1, row.y2 + 2.2, row.x2, row.y2 + 2.8)
    supply, out, ref = [], [], []
    for pair, role in enumerate(ROLES):
        drain = 2 * pair + 1
        supply += [2 * pair, 2 * pair + 2]
        bar = row.bar(2 * pair, 2 * pair + 1)
        if role == "dummy":
            row.tie(drain, bar)
            supply.append(drain)
        else:
            row.riser(row.columns[drain], bar, out_line if role == "out" else ref_line)
            (out if role == "out" else ref).append(drain)
    for columns, (low, high) in zip((supply, out, ref), straps):
        row.strap(sorted(set(columns)), y + low, y + high)
    return row


# ============================================================================
# Floorplan
# ============================================================================

# UP stack row at y 0, UP mirror rows above it, DOWN stack row and DOWN
# mirror rows below the n-well. Trunks are Metal3, straps and lines Metal2.
UP_PITCH, DOWN_PITCH = 25.2, 30.2
UP_Y = [UP_PITCH * (r + 1) for r in range(3)]
STACK_DOWN = -30.0
DOWN_Y = [-61.6 - DOWN_PITCH * r for r in range(2)][::-1]
UP_STRAPS = [(0.2, 9.4), (10.0, 15.6), (16.2, 19.8)]
DOWN_STRAPS = [(0.2, 11.4), (12.0, 19.0), (19.6, 24.8)]

for y in UP_Y:
    mirror_row("pmosHV", y, 20, 2, UP_STRAPS)
for y in DOWN_Y:
    mirror_row("nmosHV", y, 25, 3, DOWN_STRAPS)


def trunk(x1, x2, y1, y2, joins):
    rect("Metal3", x1, y1, x2, y2)
    for low, high in joins:
        vias("Via2", x1, low, x2, high)


def rows(ys, straps, index):
    return [(y + straps[index][0], y + straps[index][1]) for y in ys]


def gate_lines(ys, finger, offset):
    return [(y + finger + offset, y + finger + offset + 0.6) for y in ys]


# ============================================================================
# UP stack: cascode diode, reference cascode, cascode, steering pair
# ============================================================================

pcasdiode = Mos("pmosHV", -1.34, 0, 6.5, 2, 1)
uprefcas = Mos("pmosHV", -7.9, 0, 40, 0.45, 2)
upcas = Mos("pmosHV", 3.4, 0, 320, 0.45, 16)
upswitch = Mos("pmosHV", 17.6, 0, 60, 0.45, 12)

pcas_line = line(-46.5, 21.0, upcas.x2, 21.6)
pcasdiode.strap([0], 0.2, 3.0, -3.0, 3.0)
bar = pcasdiode.bar(0, 0)
pcasdiode.tie(1, bar)
pcasdiode.riser(pcasdiode.columns[1], bar, pcas_line)

uprefcas.strap([0, 2], 0.2, 9.4, -8.6, -5.0)
uprefcas.strap([1], 10.0, 19.8, -8.6, -5.0)
uprefcas.riser(uprefcas.columns[1], uprefcas.bar(0, 1), pcas_line)

bar = upcas.bar(0, 15)
for index in (3, 7, 11, 15):
    upcas.riser(upcas.columns[index], bar, pcas_line)
upcas.strap(range(0, 17, 2), 3.6, 8.0)
upcas.strap(range(1, 17, 2), 0.2, 3.0)

# Pairs alternate output and dummy; output gates (upb) from the top bar,
# dummy gates (up) from the bottom bar
upb_line = line(upswitch.x1, 11.0, upswitch.x2, 11.6)
up_line = line(upswitch.x1, -1.6, upswitch.x2, -1.0)
for pair in range(6):
    side = "top" if pair % 2 == 0 else "bottom"
    upswitch.riser(upswitch.columns[2 * pair + 1], upswitch.bar(2 * pair, 2 * pair + 1, side),
                  upb_line if side == "top" else up_line)
upswitch.strap(range(0, 13, 2), 0.2, 1.4, upcas.x1)
upswitch.strap([1, 5, 9], 1.8, 3.0)
upswitch.strap([3, 7, 11], 3.4, 4.8)

# ============================================================================
# DOWN stack: cascode diode, reference cascode, cascode, steering pair
# ============================================================================

y = STACK_DOWN
ncasdiode = Mos("nmosHV", -1.34, y, 2.5, 2, 1)
dnrefcas = Mos("nmosHV", -7.5, y, 20, 0.45, 1)
dncas = Mos("nmosHV", 9.6, y, 160, 0.45, 8)
dnswitch = Mos("nmosHV", 17.3, y, 20, 0.45, 4)

ncas_line = line(-46.5, y + 21.0, dncas.x2, y + 21.6)
ncasdiode.strap([0], y + 0.2, y + 2.3, -3.0, 3.0)
bar = ncasdiode.bar(0, 0)
ncasdiode.tie(1, bar)
ncasdiode.riser(ncasdiode.columns[1], bar, ncas_line)

dnrefcas.strap([0], y + 0.2, y + 9.4, -8.6, -5.0)
dnrefcas.strap([1], y + 10.0, y + 19.8, -8.6, -5.0)
dnrefcas.riser(sum(dnrefcas.gates[0]) / 2, dnrefcas.bar(0, 0), ncas_line)

bar = dncas.bar(0, 7)
for index in (1, 5):
    dncas.riser(dncas.columns[index], bar, ncas_line)
dncas.strap(range(0, 9, 2), y + 3.6, y + 8.0)
dncas.strap(range(1, 9, 2), y + 0.2, y + 3.0)

dn_line = line(dnswitch.x1, y + 11.0, dnswitch.x2, y + 11.6)
dnb_line = line(dnswitch.x1, y - 1.6, dnswitch.x2, y - 1.0)
dnswitch.riser(dnswitch.columns[1], dnswitch.bar(0, 1, "top"), dn_line)
dnswitch.riser(dnswitch.columns[3], dnswitch.bar(2, 3, "bottom"), dnb_line)
dnswitch.strap([0, 2, 4], y + 0.2, y + 1.4, dncas.x1)
dnswitch.strap([1], y + 1.8, y + 3.0, dnswitch.x1, 22.0)
dnswitch.strap([3], y + 3.4, y + 4.8, dnswitch.x1, 22.0)

# ============================================================================
# Charge compensation
# ============================================================================

# Each device is half its output switch, with drain and source on cpout.
# Driven from the opposite input, it takes back that switch's channel charge.
upcomp = Mos("pmosHV", upswitch.x2 + 0.62, 0, 15, 0.45, 3)
dncomp = Mos("nmosHV", dnswitch.x2 + 0.62, STACK_DOWN, 5, 0.45, 1)

line(upswitch.x2, up_line[0], upcomp.x2, up_line[1])
upcomp.riser(upcomp.columns[1], upcomp.bar(0, 2, "bottom"), up_line)
upcomp.strap(range(4), 1.8, 3.0, upswitch.x1)

line(dnswitch.x2, dnb_line[0], dncomp.x2, dnb_line[1])
dncomp.riser(sum(dncomp.gates[0]) / 2, dncomp.bar(0, 0, "bottom"), dnb_line)
dncomp.strap([0, 1], STACK_DOWN + 1.8, STACK_DOWN + 3.0, dnswitch.x1)

# ============================================================================
# Taps
# ============================================================================

NTAPS = [-3.8] + [y - 2.0 for y in UP_Y] + [UP_Y[-1] + 23.2]
PTAPS = [-7.0, -33.2, -63.4, -94.0]
for y in NTAPS:
    pcell("ntap1", -29.0, y, w="58u", l="1u")
    stack(-3.0, y, 3.0, y + 1.0, 1, 2)
for y in PTAPS:
    pcell("ptap1", -38.0, y, w="76u", l="1u")
    stack(-3.0, y, 3.0, y + 1.0, 1, 2)

# ============================================================================
# Trunks
# ============================================================================

# UP: vdda, upmid, uprefmid, pgate_raw, pgate
trunk(-3.0, 3.0, -3.8, NTAPS[-1] + 1.0, rows(UP_Y, UP_STRAPS, 0) + [(0.2, 3.0)]
      + [(n, n + 1.0) for n in NTAPS])
trunk(3.6, 9.6, 3.6, UP_Y[-1] + 15.6, rows(UP_Y, UP_STRAPS, 1) + [(3.6, 8.0)])
trunk(-6.6, -5.6, 0.2, UP_Y[-1] + 19.8, rows(UP_Y, UP_STRAPS, 2) + [(0.2, 9.4)])
trunk(-8.2, -7.2, 10.0, UP_Y[-1] + 22.8, gate_lines(UP_Y, 20, 2.2) + [(10.0, 19.8)])
trunk(10.2, 11.2, UP_Y[0] + 21.0, UP_Y[-1] + 21.6, gate_lines(UP_Y, 20, 1.0))

# DOWN: vss, dnmid, dnrefmid, ngate_raw, ngate
y = STACK_DOWN
trunk(-3.0, 3.0, -94.0, -6.0, rows(DOWN_Y, DOWN_STRAPS, 0) + [(y + 0.2, y + 2.3)]
      + [(p, p + 1.0) for p in PTAPS])
trunk(10.0, 16.0, DOWN_Y[0] + 12.0, y + 8.0, rows(DOWN_Y, DOWN_STRAPS, 1) + [(y + 3.6, y + 8.0)])
trunk(-6.6, -5.6, DOWN_Y[0] + 19.6, y + 9.4, rows(DOWN_Y, DOWN_STRAPS, 2) + [(y + 0.2, y + 9.4)])
trunk(-8.2, -7.2, DOWN_Y[0] + 27.2, y + 19.8, gate_lines(DOWN_Y, 25, 2.2) + [(y + 10.0, y + 19.8)])
trunk(3.6, 4.6, DOWN_Y[0] + 26.0, DOWN_Y[-1] + 26.6, gate_lines(DOWN_Y, 25, 1.0))

# Output and dummy join the UP and DOWN steering pairs
trunk(18.0, 19.4, y + 1.8, 3.0, [(y + 1.8, y + 3.0), (1.8, 3.0)])
trunk(20.2, 21.6, y + 3.4, 4.8, [(y + 3.4, y + 4.8), (3.4, 4.8)])

# ============================================================================
# Cascode-bias decoupling
# ============================================================================

# MIM top plate is the bias, bottom plate (Metal5) the supply. Each top plate
# leaves on TopMetal1 to its own Metal5 island and drops to the bias line.
for origin, plate, ground in ((-5.0, (14.5, 19.5), (-29.0, -4.2, -24.0, -2.4)),
                              (-45.0, (-30.5, -25.5), (-38.0, -33.1, -33.0, -31.6))):
    pcell("cmim", -75.0, origin, w="26u", l="26u")
    low, high = plate
    rect("TopMetal1", -49.6, low + 0.5, -43.5, high - 0.5)
    rect("Metal5", -46.5, low, -43.5, high)
    vias("TopVia1", -46.5, low + 0.5, -43.5, high - 0.5, size=0.42, space=0.42, inset=0.45)
    stack(-46.5, low, -43.5, high, 2, 5)
    x1, y1, x2, y2 = ground
    stack(x1, y1, x2, y2, 1, 5)
    rect("Metal5", -48.4, y1, x2, y2)
rect("Metal2", -46.5, 19.5, -43.5, 21.6)
rect("Metal2", -46.5, -25.5, -43.5, STACK_DOWN + 21.6)

# ============================================================================
# Wells and implants
# ============================================================================

rect("NWell", -31.0, -4.5, 32.0, NTAPS[-1] + 2.2)
rect("pSD", -8.1, -0.4, upcomp.x2 + 0.18, 20.4)
rect("ThickGateOx", -40.0, -95.0, 40.0, NTAPS[-1] + 3.0)

# ============================================================================
# Ports
# ============================================================================

pin("vdda", "Metal3", -3.0, NTAPS[-1], 3.0, NTAPS[-1] + 1.0)
pin("vss", "Metal3", -3.0, -94.0, 3.0, -93.0)
pin("up", "Metal2", upswitch.x1, -1.6, upswitch.x2, -1.0)
pin("upb", "Metal2", upswitch.x1, 11.0, upswitch.x2, 11.6)
pin("dn", "Metal2", dnswitch.x1, STACK_DOWN + 11.0, dnswitch.x2, STACK_DOWN + 11.6)
pin("dnb", "Metal2", dnswitch.x1, STACK_DOWN - 1.6, dnswitch.x2, STACK_DOWN - 1.0)
pin("cpout", "Metal3", 18.0, -10.0, 19.4, -9.0)
pin("dummy", "Metal3", 20.2, -10.0, 21.6, -9.0)
pin("pgate_raw", "Metal3", -8.2, UP_Y[-1] + 21.8, -7.2, UP_Y[-1] + 22.8)
pin("pgate", "Metal3", 10.2, UP_Y[-1] + 20.6, 11.2, UP_Y[-1] + 21.6)
pin("ngate_raw", "Metal3", -8.2, DOWN_Y[0] + 27.2, -7.2, DOWN_Y[0] + 28.2)
pin("ngate", "Metal3", 3.6, DOWN_Y[0] + 26.0, 4.6, DOWN_Y[0] + 27.0)
pin("pcas", "Metal2", -40.0, 21.0, -38.0, 21.6)
pin("ncas", "Metal2", -40.0, STACK_DOWN + 21.0, -38.0, STACK_DOWN + 21.6)

layout.write(output)
