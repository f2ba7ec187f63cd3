# Gyrex ring core, drawn from the kit's PCells: klayout -zz -rd gds=OUT -r layout/ring_core.py
import pya

LIBRARY = "SG13_dev"
COLUMN = 9.0
STAGES = 3
WIDTH = COLUMN * STAGES

# device places in a stage column
DEVICE_X = 1.2
GATE_X = 0.7
SPINE_X = 3.9
RETURN_Y = 4.4
PS_Y, PS_W, PS_L, PS_NG = 9.7, 25.0, 0.26, 10
P_Y, P_W, P_NG = 6.9, 18.0, 9
N_Y, N_W, N_NG = 3.5, 9.0, 5
NS_Y, NS_W, NS_L, NS_NG = 0.0, 10.8, 0.26, 4
MIN_L = 0.13

# auxiliary rows: holds, dummy loads, enable inverter
AUX_N_TOP = -2.4
AUX_P_TOP = -5.0
AUX_GATE_Y = -4.2
ENABLE_Y = -3.2
ENABLE_N_Y = -4.2
HOLD_X = 2.0
DUMMY_X = SPINE_X + 0.25
ENABLE_INVERTER_X = 5.5

# band switches and lines
SWITCH_TOP = -9.5
SWITCHES = [(0.3, 1.0, 1), (2.3, 2.0, 1), (4.8, 4.0, 2)]
BAND_Y = [-13.2, -13.9, -14.6]
FIXED_VSS_X = 1.5

# capacitor bank, two columns of four under each stage
CAP_X = 0.8
CAP_PITCH = 4.5
CAP_TOP = -17.2
UNIT = 2.85
FIXED = 2.6
PLATE_RIM = 0.6
TM1_BAR = (CAP_TOP + 0.65, CAP_TOP + 2.29)

# rails
MAIN_NTAP = (13.7, 14.1)
MAIN_PTAP = (-1.9, -1.5)
AUX_NTAP = (-7.9, -7.5)
SWITCH_PTAP = (-9.1, -8.7)
VDD_STRAP_X = -0.4
VSS_STRAP_X = WIDTH + 0.4

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ring_core")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


# TopMetal1 stands in as the sixth metal and TopVia1 as the fifth via
ACTIV, GATPOLY, CONT, NWELL, PSD = layer(1), layer(5), layer(6), layer(31), layer(14)
METAL = {1: layer(8), 2: layer(10), 3: layer(30), 4: layer(50), 5: layer(67), 6: layer(126)}
PIN = {1: layer(8, 2), 2: layer(10, 2), 3: layer(30, 2), 4: layer(50, 2)}
VIA = {1: layer(19), 2: layer(29), 3: layer(49), 4: layer(66), 5: layer(125)}


def box(target, x0, y0, x1, y1):
    top.shapes(target).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(target, x, y, size):
    box(target, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(name, x, y, **parameters):
    cell = layout.create_cell(name, LIBRARY, {key: str(value) for key, value in parameters.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


class Mos:
    """A PCell transistor with its active's lower left corner at (x, y)."""

    def __init__(self, kind, x, y, width, length, fingers):
        self.x, self.y, self.length, self.fingers = x, y, length, fingers
        self.finger_width = width / fingers
        self.pitch = length + 0.38
        self.top = y + self.finger_width
        place(kind, x, y, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)

    def strip(self, index):
        return self.x + 0.15 + index * self.pitch

    def finger(self, index):
        left = self.x + 0.34 + index * self.pitch
        return left, left + self.length


def bar(device, parity, y0, y1):
    """Metal1 bar joining every other source/drain strip, each strip drawn out to it."""
    strips = [device.strip(i) for i in range(device.fingers + 1) if i % 2 == parity]
    edge = device.top if y0 > device.top else device.y
    for x in strips:
        box(METAL[1], x - 0.08, edge, x + 0.08, y1 if y0 > device.top else y0)
    box(METAL[1], strips[0] - 0.08, y0, strips[-1] + 0.08, y1)


def gate_bar(device, y0, y1, left):
    """Poly bar joining the fingers, reaching left to a gate contact."""
    edge = device.top if y0 > device.top else device.y
    for i in range(device.fingers):
        x0, x1 = device.finger(i)
        box(GATPOLY, x0, edge, x1, y1 if y0 > device.top else y0)
    box(GATPOLY, left, y0, device.finger(device.fingers - 1)[1] + 0.1, y1)


def poly_contact(x, y):
    square(CONT, x, y, 0.16)
    square(METAL[1], x, y, 0.3)


def via(x, y, lower, upper):
    """Vias from Metal lower up to Metal upper with landing pads."""
    square(METAL[lower], x, y, 0.3 if lower == 1 else 0.38)
    for level in range(lower, upper):
        square(VIA[level], x, y, 0.19)
        square(METAL[level + 1], x, y, 0.38)


def tap(y0, y1, x0, x1, substrate):
    box(ACTIV, x0, y0, x1, y1)
    if substrate:
        box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    box(METAL[1], x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    x = x0 + 0.2
    while x + 0.2 <= x1:
        square(CONT, x, (y0 + y1) / 2, 0.16)
        x += 0.5


def rail(y0, y1, x0, x1, tap_y, bar=None):
    """Metal2 rail over a tap every 1.5 um and, where given, over a source bar's strips."""
    box(METAL[2], x0, y0, x1, y1)
    x = 0.6
    while x < WIDTH - 0.3:
        via(x, tap_y, 1, 2)
        x += 1.5
    if bar:
        y, pitch, fingers = bar
        for stage in range(STAGES):
            for i in range(0, fingers + 1, 2):
                via(stage * COLUMN + DEVICE_X + 0.15 + i * pitch, y, 1, 2)


def label(level, x0, y0, x1, y1, name):
    box(PIN[level], x0, y0, x1, y1)
    top.shapes(PIN[level]).insert(pya.DText(name, pya.DTrans(pya.DVector((x0 + x1) / 2, (y0 + y1) / 2))))


# starved inverters, one column a stage
for stage in range(STAGES):
    x = stage * COLUMN + DEVICE_X
    box(PSD, x - 0.18, P_Y - 0.3, x + PS_NG * (PS_L + 0.38) + 0.48, PS_Y + PS_W / PS_NG + 0.3)
    starve_p = Mos("pmos", x, PS_Y, PS_W, PS_L, PS_NG)
    inverter_p = Mos("pmos", x, P_Y, P_W, MIN_L, P_NG)
    inverter_n = Mos("nmos", x, N_Y, N_W, MIN_L, N_NG)
    starve_n = Mos("nmos", x, NS_Y, NS_W, NS_L, NS_NG)

    bar(starve_p, 0, starve_p.top + 0.25, starve_p.top + 0.55)
    bar(starve_p, 1, inverter_p.top + 0.25, inverter_p.top + 0.55)
    bar(inverter_p, 0, inverter_p.top + 0.25, inverter_p.top + 0.55)
    bar(inverter_p, 1, P_Y - 0.48, P_Y - 0.18)
    bar(inverter_n, 1, P_Y - 0.48, P_Y - 0.18)
    bar(inverter_n, 0, starve_n.top + 0.25, starve_n.top + 0.55)
    bar(starve_n, 1, starve_n.top + 0.25, starve_n.top + 0.55)
    bar(starve_n, 0, NS_Y - 0.55, NS_Y - 0.25)

    left = stage * COLUMN + GATE_X - 0.15
    gate_bar(starve_p, starve_p.top + 0.8, starve_p.top + 1.1, left)
    gate_bar(starve_n, NS_Y - 1.1, NS_Y - 0.8, left)
    gate_bar(inverter_p, P_Y - 1.0, P_Y - 0.7, left)
    gate_bar(inverter_n, P_Y - 1.0, P_Y - 0.7, left)
    poly_contact(left + 0.15, P_Y - 0.85)
    for i in range(-1, PS_NG):
        px = left + 0.15 if i < 0 else sum(starve_p.finger(i)) / 2
        square(CONT, px, starve_p.top + 0.95, 0.16)
    for i in range(-1, NS_NG):
        px = left + 0.15 if i < 0 else sum(starve_n.finger(i)) / 2
        square(CONT, px, NS_Y - 0.95, 0.16)

    # node to the next stage's gate, the last one back on Metal2
    node = (inverter_p.strip(1) - 0.08, P_Y - 0.48)
    via(stage * COLUMN + SPINE_X, P_Y - 0.33, 1, 3)
    if stage < STAGES - 1:
        gate = (stage + 1) * COLUMN + GATE_X
        box(METAL[1], node[0], node[1], gate + 0.15, P_Y - 0.18)
        box(METAL[1], gate - 0.15, P_Y - 1.0, gate + 0.15, P_Y - 0.18)
    else:
        spine = stage * COLUMN + SPINE_X
        box(METAL[2], spine - 0.15, RETURN_Y - 0.15, spine + 0.15, P_Y - 0.33)
        box(METAL[2], GATE_X - 0.15, RETURN_Y - 0.15, spine + 0.15, RETURN_Y + 0.15)
        box(METAL[2], GATE_X - 0.15, RETURN_Y - 0.15, GATE_X + 0.15, P_Y - 0.85)
        via(GATE_X, P_Y - 0.85, 1, 2)

# bias bars and supply rails of the stages
pbias_y = PS_Y + PS_W / PS_NG + 0.95
nbias_y = NS_Y - 0.95
box(METAL[1], 0.4, pbias_y - 0.13, WIDTH - 0.4, pbias_y + 0.13)
box(METAL[1], 0.4, nbias_y - 0.13, WIDTH - 0.4, nbias_y + 0.13)
box(NWELL, 0.0, P_Y - 0.31, WIDTH, MAIN_NTAP[1] + 0.4)
tap(*MAIN_NTAP, 0.3, WIDTH - 0.3, False)
tap(*MAIN_PTAP, 0.3, WIDTH - 0.3, True)
vdd_bar_y = PS_Y + PS_W / PS_NG + 0.4
rail(vdd_bar_y - 0.25, MAIN_NTAP[1] + 0.05, VDD_STRAP_X - 0.2, WIDTH, sum(MAIN_NTAP) / 2,
     (vdd_bar_y, PS_L + 0.38, PS_NG))
rail(MAIN_PTAP[0] - 0.05, NS_Y - 0.2, 0.0, VSS_STRAP_X + 0.2, sum(MAIN_PTAP) / 2, (NS_Y - 0.4, NS_L + 0.38, NS_NG))
label(1, 0.4, pbias_y - 0.13, 1.4, pbias_y + 0.13, "pbias")
label(1, 0.4, nbias_y - 0.13, 1.4, nbias_y + 0.13, "nbias")
label(2, 1.0, vdd_bar_y - 0.25, 2.0, MAIN_NTAP[1] + 0.05, "vdd")
label(2, 1.0, MAIN_PTAP[0] - 0.05, 2.0, NS_Y - 0.2, "vss")


def aux_gate(device, y, reach_down):
    """Gate poly drawn from the active to a contact left of the finger."""
    x0, x1 = device.finger(0)
    edge = device.y if reach_down else device.top
    box(GATPOLY, x0, edge, x1, y)
    box(GATPOLY, device.x - 0.4, y - 0.15, x1, y + 0.15)
    poly_contact(device.x - 0.25, y)


def aux_n(x, width):
    device = Mos("nmos", x, AUX_N_TOP - width, width, MIN_L, 1)
    box(METAL[1], device.strip(0) - 0.08, AUX_N_TOP, device.strip(0) + 0.08, MAIN_PTAP[1] - 0.02)
    return device


def aux_p(x, width):
    device = Mos("pmos", x, AUX_P_TOP - width, width, MIN_L, 1)
    box(METAL[1], device.strip(0) - 0.08, AUX_NTAP[1] - 0.02, device.strip(0) + 0.08, device.y)
    return device


def inverter(x, n_width, p_width):
    n = aux_n(x, n_width)
    p = aux_p(x, p_width)
    x0, x1 = n.finger(0)
    box(GATPOLY, x0, p.top, x1, n.y)
    aux_gate(n, AUX_GATE_Y, True)
    box(METAL[1], n.strip(1) - 0.08, p.top, n.strip(1) + 0.08, n.y)
    return n


def to_spine(column, x, y):
    via(x, y, 1, 2)
    box(METAL[2], x - 0.15, y - 0.15, column + SPINE_X + 0.15, y + 0.15)
    via(column + SPINE_X, y, 2, 3)


def gate_line(device, line_y):
    x = device.x - 0.25
    if line_y != AUX_GATE_Y:
        box(METAL[1], x - 0.15, AUX_GATE_Y, x + 0.15, line_y)
    via(x, line_y, 1, 4)


# node a: dummy load and hold high; node b: dummy load and hold low; out: hold low and the enable inverse
for stage in range(STAGES):
    column = stage * COLUMN
    if stage < 2:
        inverter(column + DUMMY_X, 1.0, 2.0)
        via(column + SPINE_X, AUX_GATE_Y, 1, 3)
    if stage == 0:
        hold = aux_p(column + HOLD_X, 1.0)
        aux_gate(hold, AUX_GATE_Y, False)
        to_spine(column, hold.strip(1), (hold.y + hold.top) / 2)
        gate_line(hold, ENABLE_Y)
    else:
        hold = aux_n(column + HOLD_X, 0.5 if stage == 1 else 1.0)
        aux_gate(hold, AUX_GATE_Y, True)
        to_spine(column, hold.strip(1), (hold.y + hold.top) / 2)
        gate_line(hold, ENABLE_N_Y)
    if stage == 2:
        enable_n = inverter(column + ENABLE_INVERTER_X, 0.5, 1.0)
        gate_line(enable_n, ENABLE_Y)
        via(enable_n.strip(1), ENABLE_N_Y, 1, 4)
        enable_n_end = enable_n.strip(1)

box(METAL[4], HOLD_X - 0.25 - 0.19, ENABLE_Y - 0.19, 2 * COLUMN + ENABLE_INVERTER_X - 0.25 + 0.19, ENABLE_Y + 0.19)
box(METAL[4], COLUMN + HOLD_X - 0.25 - 0.19, ENABLE_N_Y - 0.19, enable_n_end + 0.19, ENABLE_N_Y + 0.19)
label(4, HOLD_X - 0.44, ENABLE_Y - 0.19, HOLD_X + 0.56, ENABLE_Y + 0.19, "enable")
box(NWELL, 0.0, AUX_NTAP[0] - 0.3, WIDTH, AUX_P_TOP + 0.31)
tap(*AUX_NTAP, 0.3, WIDTH - 0.3, False)
rail(AUX_NTAP[0] - 0.05, AUX_NTAP[1] + 0.05, VDD_STRAP_X - 0.2, WIDTH, sum(AUX_NTAP) / 2)

# band switches, sources up to their tap, drains down to the plates
tap(*SWITCH_PTAP, 0.3, WIDTH - 0.3, True)
rail(SWITCH_PTAP[0] - 0.05, SWITCH_PTAP[1] + 0.05, 0.0, VSS_STRAP_X + 0.2, sum(SWITCH_PTAP) / 2)
plate_wires = []
for stage in range(STAGES):
    column = stage * COLUMN
    wires = []
    for bit, (x, width, fingers) in enumerate(SWITCHES):
        switch = Mos("nmos", column + x, SWITCH_TOP - width / fingers, width, MIN_L, fingers)
        for i in range(0, fingers + 1, 2):
            box(METAL[1], switch.strip(i) - 0.08, switch.top, switch.strip(i) + 0.08, SWITCH_PTAP[0] + 0.02)
        drain_y = switch.y - 1.0
        box(METAL[1], switch.strip(1) - 0.08, drain_y, switch.strip(1) + 0.08, switch.y)
        via(switch.strip(1), drain_y, 1, 3)
        gate_y = switch.y - 0.45
        gate_bar(switch, gate_y - 0.15, gate_y + 0.15, switch.x - 0.4)
        poly_contact(switch.x - 0.25, gate_y)
        box(METAL[1], switch.x - 0.4, BAND_Y[bit], switch.x - 0.1, gate_y)
        via(switch.x - 0.25, BAND_Y[bit], 1, 4)
        wires.append((switch.strip(1), drain_y))
    via(column + FIXED_VSS_X, sum(SWITCH_PTAP) / 2, 2, 3)
    wires.append((column + FIXED_VSS_X, sum(SWITCH_PTAP) / 2))
    plate_wires.append(wires)

for bit, y in enumerate(BAND_Y):
    box(METAL[4], -0.3, y - 0.19, WIDTH - 0.3, y + 0.19)
    label(4, -0.3, y - 0.19, 0.7, y + 0.19, f"band{bit}")


def row_top(row):
    return CAP_TOP - row * CAP_PITCH


def capacitor(x, row, side):
    place("cmim", x, row_top(row) - side, w=f"{side:g}u", l=f"{side:g}u")


def plate_via(x, row, wire_top):
    y = row_top(row) + PLATE_RIM / 2
    box(METAL[3], x - 0.1, y, x + 0.1, wire_top)
    via(x, y, 3, 5)


# capacitor bank: left column c0, c1a, c1b, fixed; right column c2a to c2d
for stage in range(STAGES):
    column = stage * COLUMN
    left = column + CAP_X
    right = left + CAP_PITCH
    capacitor(left, 0, UNIT)
    capacitor(left, 1, UNIT)
    capacitor(left, 2, UNIT)
    capacitor(left, 3, FIXED)
    for row in range(4):
        capacitor(right, row, UNIT)
    box(METAL[5], left - PLATE_RIM, row_top(2) + PLATE_RIM, left + UNIT + PLATE_RIM, row_top(1) - UNIT - PLATE_RIM)
    box(METAL[5], right - PLATE_RIM, row_top(3) + PLATE_RIM, right + UNIT + PLATE_RIM, row_top(0) - UNIT - PLATE_RIM)

    c0, c1, c2, fixed = plate_wires[stage]
    plate_via(c0[0], 0, c0[1])
    plate_via(c1[0], 1, c1[1])
    plate_via(c2[0], 0, c2[1])
    plate_via(fixed[0], 3, fixed[1])

    # top plates: a TopMetal1 strap down each column, joined over the bank and dropped to the spine
    box(METAL[6], left + 0.165, row_top(3) - FIXED + 0.165, left + UNIT - 0.165, TM1_BAR[1])
    box(METAL[6], right + 0.165, row_top(3) - UNIT + 0.165, right + UNIT - 0.165, TM1_BAR[1])
    box(METAL[6], left + 0.165, TM1_BAR[0], right + UNIT - 0.165, TM1_BAR[1])
    landing = sum(TM1_BAR) / 2
    box(METAL[3], column + SPINE_X - 0.1, landing, column + SPINE_X + 0.1, P_Y - 0.33)
    via(column + SPINE_X, landing, 3, 5)
    square(METAL[5], column + SPINE_X, landing, 0.62)
    square(VIA[5], column + SPINE_X, landing, 0.42)

# supply straps joining the rails
box(METAL[3], VDD_STRAP_X - 0.2, AUX_NTAP[0], VDD_STRAP_X + 0.2, MAIN_NTAP[1])
via(VDD_STRAP_X, sum(AUX_NTAP) / 2, 2, 3)
via(VDD_STRAP_X, vdd_bar_y + 0.4, 2, 3)
box(METAL[3], VSS_STRAP_X - 0.2, SWITCH_PTAP[0], VSS_STRAP_X + 0.2, NS_Y - 0.2)
via(VSS_STRAP_X, sum(SWITCH_PTAP) / 2, 2, 3)
via(VSS_STRAP_X, sum(MAIN_PTAP) / 2, 2, 3)

out_x = 2 * COLUMN + SPINE_X
label(3, out_x - 0.1, P_Y - 2.0, out_x + 0.1, P_Y - 1.0, "out")

top.flatten(True)
layout.write(gds)
