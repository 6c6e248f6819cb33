import sys

import klayout.db as db

# nm throughout, with every contact column and gate centre on a 0.34 um grid
PITCH = 340
ORIGIN = 500
WIDTH = 25500

# rows and the four wiring levels of the channel, the clock spine on top
NMOS_TOP = 2600
PMOS_BOTTOM = NMOS_TOP + 2270
LEVEL_1 = PMOS_BOTTOM - 320
LEVEL_2 = LEVEL_1 - 500
LEVEL_3 = LEVEL_1 - 1000
LEVEL_4 = LEVEL_1 - 1500
VSS_TAP = (125, 535)
VDD_TAP = (PMOS_BOTTOM + 2270, PMOS_BOTTOM + 2680)
VSS_RAIL = sum(VSS_TAP) // 2
VDD_RAIL = sum(VDD_TAP) // 2

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "met1_label": (68, 5),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("prescaler45")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def col(c):
    return ORIGIN + c * PITCH


def span(row, width):
    if row == "p":
        return PMOS_BOTTOM, PMOS_BOTTOM + width
    return NMOS_TOP - width, NMOS_TOP


def active(row, first, last, width):
    bottom, top_edge = span(row, width)
    rect("diff", col(first) - 145, bottom, col(last) + 145, top_edge)


def contact_rows(bottom, top_edge):
    count = (top_edge - bottom - 120 - 170) // PITCH + 1
    start = (bottom + top_edge - (count - 1) * PITCH - 170) // 2
    return [start + i * PITCH for i in range(count)]


def terminal(row, c, width, to=None, mcon_at=None):
    bottom, top_edge = span(row, width)
    x = col(c)
    rows = contact_rows(bottom, top_edge)
    for y in rows:
        rect("licon", x - 85, y, x + 85, y + 170)
    low, high = rows[0] - 80, rows[-1] + 250
    if to is not None:
        low, high = min(low, to - 85), max(high, to + 85)
    rect("li", x - 85, low, x + 85, high)
    if mcon_at is not None:
        mcon(x, mcon_at)


def gate(c, length, y1, y2):
    rect("poly", col(c) - length // 2, y1, col(c) + length // 2, y2)


def pmos_gate(c, length, width, down_to):
    gate(c, length, down_to, PMOS_BOTTOM + width + 130)


def shared_gate(c, length, p_width, n_width, n_length=None):
    gate(c, length, NMOS_TOP + 130, PMOS_BOTTOM + p_width + 130)
    gate(c, n_length or length, NMOS_TOP - n_width - 130, NMOS_TOP + 130)


def mcon(x, y):
    rect("mcon", x - 85, y - 85, x + 85, y + 85)


def poly_contact(x, y, metal=False):
    rect("licon", x - 85, y - 85, x + 85, y + 85)
    rect("poly", x - 165, y - 135, x + 165, y + 135)
    rect("li", x - 85, y - 165, x + 85, y + 165)
    if metal:
        mcon(x, y)


def li_run(first, last, y):
    rect("li", col(first) - 85, y - 85, col(last) + 85, y + 85)


def track(first, last, y, taps):
    rect("met1", col(first) - 145, y - 115, col(last) + 145, y + 115)
    for c in taps:
        mcon(col(c), y)


def lvt(x1, x2, y1, y2):
    rect("lvtn", x1, y1, x2, y2)


def receiver(v):
    active("p", v + 1, v + 4, 2000)
    active("n", v, v + 4, 420)
    terminal("p", v + 1, 2000, to=VDD_RAIL)
    terminal("n", v, 420, to=VSS_RAIL)
    shared_gate(v + 2, 350, 2000, 420, n_length=1000)
    lvt(col(v + 2) - 355, col(v + 2) + 355, PMOS_BOTTOM - 180, PMOS_BOTTOM + 2180)
    terminal("p", v + 4, 2000, to=NMOS_TOP)
    terminal("n", v + 4, 420, to=PMOS_BOTTOM)
    poly_contact(col(v + 2), LEVEL_4)
    li_run(v - 2, v + 2, LEVEL_4)


def first_stage(v):
    active("p", v, v + 4, 1000)
    active("n", v, v + 2, 500)
    terminal("p", v, 1000, to=VDD_RAIL)
    terminal("n", v, 500, to=VSS_RAIL)
    shared_gate(v + 1, 150, 1000, 500)  # data pmos over data nmos
    lvt(col(v + 1) - 255, col(v + 1) + 255, NMOS_TOP - 680, NMOS_TOP + 180)
    pmos_gate(v + 3, 150, 1000, LEVEL_1)  # clock pmos
    poly_contact(col(v + 3), LEVEL_1)
    terminal("p", v + 4, 1000, to=LEVEL_2)
    terminal("n", v + 2, 500, to=LEVEL_2)


def second_stage(k):
    x = col(k)
    arm_left = x + 620
    arm_right = arm_left + 1400

    # nmos diffusion with the clocked arm below the shared node
    rect("diff", col(k - 1) - 145, NMOS_TOP - 840, arm_left, NMOS_TOP)
    rect("diff", arm_left, NMOS_TOP - 1000, col(k + 8) + 145, NMOS_TOP)
    rect("diff", arm_left, NMOS_TOP - 1795, arm_right, NMOS_TOP - 1000)
    lvt(x - 255, arm_right + 180, NMOS_TOP - 1690, NMOS_TOP - 1180)
    lvt(x - 255, col(k + 7) - 255, NMOS_TOP - 1180, NMOS_TOP + 180)
    terminal("n", k - 1, 840, to=LEVEL_3, mcon_at=LEVEL_3)
    gate(k, 150, NMOS_TOP - 970, LEVEL_2)  # second-stage nmos
    poly_contact(col(k), LEVEL_2)

    # clocked nmos gate across the arm, taken up to the spine on li1 over the
    # uncontacted shared node
    clock_y = NMOS_TOP - 1435
    rect("poly", col(k + 1) - 165, clock_y - 75, arm_right + 130, clock_y + 75)
    poly_contact(col(k + 1), clock_y)
    rect("npc", col(k + 1) - 185, clock_y - 185, col(k + 1) + 185, clock_y + 185)
    rect("li", col(k + 1) - 85, clock_y, col(k + 1) + 85, LEVEL_1 + 165)
    for i in range(4):
        left = arm_left + 105 + i * PITCH
        rect("licon", left, NMOS_TOP - 1735, left + 170, NMOS_TOP - 1565)
    rect("li", arm_left + 25, VSS_RAIL, arm_right - 25, NMOS_TOP - 1565)

    # pmos around one vdd contact
    rect("diff", col(k + 4) - 145, PMOS_BOTTOM, col(k + 6) - 145, PMOS_BOTTOM + 700)
    rect("diff", col(k + 6) - 145, PMOS_BOTTOM, col(k + 8) + 145, PMOS_BOTTOM + 1400)
    terminal("p", k + 4, 700, to=LEVEL_3, mcon_at=LEVEL_3)
    pmos_gate(k + 5, 150, 700, LEVEL_1)  # precharge pmos
    poly_contact(col(k + 5), LEVEL_1)
    terminal("p", k + 6, 1400, to=VDD_RAIL)
    shared_gate(k + 7, 150, 1400, 1000)  # output pmos over output nmos
    poly_contact(col(k + 7), LEVEL_3, metal=True)
    track(k - 1, k + 7, LEVEL_3, [])

    # flop output straight through the channel
    terminal("p", k + 8, 1400, to=NMOS_TOP)
    terminal("n", k + 8, 1000, to=PMOS_BOTTOM)


# flop a, gate pmos
active("p", 0, 16, 2000)
for c in (1, 3):
    gate(c, 150, PMOS_BOTTOM - 280, PMOS_BOTTOM + 2130)  # xmp_a_gate_m fingers
for c in (5, 7, 9):
    gate(c, 350, PMOS_BOTTOM - 280, PMOS_BOTTOM + 2130)  # xmp_a_gate_c fingers, lvt
for c in (11, 13):
    gate(c, 350, PMOS_BOTTOM - 280, PMOS_BOTTOM + 2130)  # xmp_a_gate_b fingers, lvt
pmos_gate(15, 150, 2000, LEVEL_1)  # xmp_a_clock
poly_contact(col(15), LEVEL_1)
rect("poly", col(1) - 75, PMOS_BOTTOM - 280, col(3) + 75, PMOS_BOTTOM - 130)
rect("poly", col(5) - 175, PMOS_BOTTOM - 280, col(9) + 175, PMOS_BOTTOM - 130)
rect("poly", col(11) - 175, PMOS_BOTTOM - 280, col(13) + 175, PMOS_BOTTOM - 130)
lvt(col(5) - 355, col(13) + 355, PMOS_BOTTOM - 180, PMOS_BOTTOM + 2180)
for c in (0, 4, 8):
    terminal("p", c, 2000, mcon_at=PMOS_BOTTOM + 1510)  # a_mc
for c in (6, 10, 14):
    terminal("p", c, 2000, mcon_at=PMOS_BOTTOM + 490)  # a_mid
for c in (2, 12):
    terminal("p", c, 2000, to=VDD_RAIL)
terminal("p", 16, 2000, to=LEVEL_2)
rect("met1", col(0) - 145, PMOS_BOTTOM + 1395, col(8) + 145, PMOS_BOTTOM + 1625)
rect("met1", col(6) - 145, PMOS_BOTTOM + 375, col(14) + 145, PMOS_BOTTOM + 605)

# flop a, gate nmos on the poly of the pmos above
active("n", 2, 4, 1000)
active("n", 4, 13, 420)
gate(3, 150, NMOS_TOP - 1130, PMOS_BOTTOM - 130)  # xmn_a_gate_m, lvt
lvt(col(3) - 255, col(3) + 255, NMOS_TOP - 1180, NMOS_TOP + 180)
gate(6, 500, NMOS_TOP - 550, PMOS_BOTTOM - 130)  # xmn_a_gate_c
gate(11, 500, NMOS_TOP - 550, PMOS_BOTTOM - 130)  # xmn_a_gate_b
terminal("n", 2, 1000, mcon_at=NMOS_TOP - 210)  # a_stack
terminal("n", 8, 420, mcon_at=NMOS_TOP - 210)  # a_stack
terminal("n", 4, 1000, to=VSS_RAIL)
terminal("n", 13, 420, to=LEVEL_2)
rect("met1", col(2) - 145, NMOS_TOP - 325, col(8) + 145, NMOS_TOP - 95)
poly_contact(col(3), LEVEL_3, metal=True)
rect("met1", col(3) - 145, LEVEL_3 - 200, col(3) + 145, LEVEL_3 + 200)
poly_contact(col(6), LEVEL_4, metal=True)
poly_contact(col(11), LEVEL_2, metal=True)

# flop a, second and third stages
second_stage(16)  # xmn_a_second, xmn_a_clock (lvt, shares a_shared), xmn_a_out, xmp_a_second, xmp_a_out
li_run(13, 16, LEVEL_2)

# receiver a to b
receiver(26)  # xmp_a_b (lvt), xmn_a_b

# output driver
rect("diff", col(32) - 145, PMOS_BOTTOM, col(34) - 145, PMOS_BOTTOM + 1000)
rect("diff", col(34) - 145, PMOS_BOTTOM, col(36) + 145, PMOS_BOTTOM + 2000)
rect("diff", col(32) - 145, NMOS_TOP - 500, col(34) - 145, NMOS_TOP)
rect("diff", col(34) - 145, NMOS_TOP - 1000, col(36) + 145, NMOS_TOP)
shared_gate(33, 150, 1000, 500)  # xmp_out_b over xmn_out_b
shared_gate(35, 150, 2000, 1000)  # xmp_out over xmn_out
terminal("p", 32, 1000, to=NMOS_TOP)
terminal("n", 32, 500, to=PMOS_BOTTOM)
terminal("p", 34, 2000, to=VDD_RAIL)
terminal("n", 34, 1000, to=VSS_RAIL)
terminal("p", 36, 2000, to=NMOS_TOP)
terminal("n", 36, 1000, to=PMOS_BOTTOM, mcon_at=NMOS_TOP - 500)
rect("met1", col(36) - 115, NMOS_TOP - 700, col(36) + 115, NMOS_TOP - 300)
poly_contact(col(33), LEVEL_3, metal=True)
poly_contact(col(35), LEVEL_4)
li_run(32, 35, LEVEL_4)

# flop b
first_stage(38)  # xmp_b_data and xmp_b_clock (share b_mid), xmn_b_data (lvt)
poly_contact(col(39), LEVEL_3, metal=True)
track(30, 39, LEVEL_3, [30])
second_stage(43)  # xmn_b_second, xmn_b_clock (lvt, shares b_shared), xmn_b_out, xmp_b_second, xmp_b_out
li_run(40, 43, LEVEL_2)

# receiver b to c
receiver(53)  # xmp_b_c (lvt), xmn_b_c

# flop c
first_stage(59)  # xmp_c_data and xmp_c_clock (share c_mid), xmn_c_data (lvt)
poly_contact(col(60), LEVEL_4)
li_run(57, 60, LEVEL_4)
second_stage(64)  # xmn_c_second, xmn_c_clock (lvt, shares c_shared), xmn_c_out, xmp_c_second, xmp_c_out
li_run(61, 64, LEVEL_2)

# b_q and c_q back to flop a, clock spine
track(11, 51, LEVEL_2, [51])
track(6, 72, LEVEL_4, [72])
track(15, 69, LEVEL_1, [15, 17, 21, 41, 44, 48, 62, 65, 69])

# rails and taps
for (bottom, top_edge), implant in ((VSS_TAP, "psdm"), (VDD_TAP, "nsdm")):
    middle = (bottom + top_edge) // 2
    rect("tap", 200, bottom, WIDTH - 200, top_edge)
    rect(implant, 75, bottom - 125, WIDTH - 75, top_edge + 125)
    x = 320
    while x + 170 <= WIDTH - 320:
        rect("licon", x, middle - 85, x + 170, middle + 85)
        x += PITCH
    li_end = x - PITCH + 250
    rect("li", 240, middle - 120, li_end, middle + 120)
    x = 490
    while x + 85 <= li_end:
        mcon(x, middle)
        x += 680
    rect("met1", 0, middle - 240, WIDTH, middle + 240)

# wells and implants
rect("nwell", 0, PMOS_BOTTOM - 300, WIDTH, VDD_TAP[1] + 180)
rect("psdm", 75, PMOS_BOTTOM - 125, WIDTH - 75, PMOS_BOTTOM + 2135)
rect("nsdm", 75, NMOS_TOP - 1930, WIDTH - 75, NMOS_TOP + 125)
rect("npc", 75, NMOS_TOP + 200, WIDTH - 75, PMOS_BOTTOM - 135)

# port labels
for name, x, y in (("vss", 1000, VSS_RAIL), ("vdd", 1000, VDD_RAIL),
                   ("clock", col(30), LEVEL_1), ("mc", col(3), LEVEL_3),
                   ("out", col(36), NMOS_TOP - 500)):
    top.shapes(index["met1_label"]).insert(db.Text(name, db.Trans(x, y)))

layout.write(sys.argv[1])
