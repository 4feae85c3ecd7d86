"""Megref core layout."""
import os

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PNP_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/pymacros/cells/"
                       "fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")
OUT = os.path.join(ROOT, "build/gds/megref_core.gds")

LAYER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
         "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
         "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
         "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
         "capm": (89, 44)}
# cut layer: (lower metal, upper metal, cut size, cut space, inset of the cuts from the box)
CUT = {"mcon": ("li", "m1", 0.17, 0.19, 0.06), "via1": ("m1", "m2", 0.15, 0.17, 0.085),
       "via2": ("m2", "m3", 0.20, 0.20, 0.085), "via3": ("m3", "m4", 0.20, 0.20, 0.09)}
SD = 0.5          # source/drain region length between gates
GAP = 0.5         # diffusion to gate bus
BUS = 0.5         # gate bus height
WM = 0.5          # source/drain strip width on met1

top = gdstk.Cell("megref_core")


def g(v):
    """Snap to the 5 nm grid."""
    return round(v * 200) / 200


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((g(min(x0, x1)), g(min(y0, y1))), (g(max(x0, x1)), g(max(y0, y1))),
                            *LAYER[layer]))


def cuts(layer, x0, y0, x1, y1, size, space):
    """Fill a box with as many square cuts as fit, centred."""
    n = [max(1, int((b - a - size) / (size + space) + 1e-6) + 1) for a, b in ((x0, x1), (y0, y1))]
    sx = g((x0 + x1 - n[0] * size - (n[0] - 1) * space) / 2)
    sy = g((y0 + y1 - n[1] * size - (n[1] - 1) * space) / 2)
    for i in range(n[0]):
        for j in range(n[1]):
            x, y = sx + i * (size + space), sy + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def via(kind, x0, y0, x1, y1):
    """Both metals of a via over one box, with the cuts inset by the larger enclosure."""
    lo, hi, size, space, e = CUT[kind]
    rect(lo, x0, y0, x1, y1)
    rect(hi, x0, y0, x1, y1)
    cuts(kind, x0 + e, y0 + e, x1 - e, y1 - e, size, space)


def pcon(x, y, m2=False):
    """Poly contact centred at (x, y) on a poly bus: licon, npc, li pad, mcon, met1 pad (and via1)."""
    rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    if m2:
        via("via1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    else:
        rect("m1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def sd_contacts(xc, y0, y1):
    """Contact column on one source/drain region: licons, li strip, mcons, met1 strip."""
    n = max(1, int((y1 - y0 - 0.24 - 0.17) / 0.36 + 1e-6) + 1)
    ya = g((y0 + y1) / 2 - (0.17 + (n - 1) * 0.36) / 2)
    for i in range(n):
        for layer in ("licon", "mcon"):
            rect(layer, xc - 0.085, ya + i * 0.36, xc + 0.085, ya + i * 0.36 + 0.17)
    yb = ya + (n - 1) * 0.36 + 0.17
    rect("li", xc - 0.125, ya - 0.08, xc + 0.125, yb + 0.08)
    rect("m1", xc - WM / 2, ya - 0.06, xc + WM / 2, yb + 0.06)


def mos(x0, y0, fingers):
    """One diffusion strip of gate fingers (l, w, poly bottom, poly top), bottom-aligned at y0.

    Draws diffusion, gates and a contact column on each source/drain region; a region between
    fingers of two widths steps half-way, so the wider part keeps 0.25 um from the narrow gate.
    Returns the region centres and the gate x ranges."""
    gates, x = [], x0 + SD
    for l, w, pb, pt in fingers:
        gates.append((x, x + l))
        rect("diff", x, y0, x + l, y0 + w)
        rect("poly", x, pb, x + l, pt)
        x += l + SD
    ws = [f[1] for f in fingers]
    centres = []
    for i in range(len(fingers) + 1):
        rx0 = x0 if i == 0 else gates[i - 1][1]
        wl, wr = ws[max(i - 1, 0)], ws[min(i, len(ws) - 1)]
        h = min(wl, wr)
        rect("diff", rx0, y0, rx0 + SD, y0 + h)
        if wl > h:
            rect("diff", rx0, y0, rx0 + SD / 2, y0 + wl)
        if wr > h:
            rect("diff", rx0 + SD / 2, y0, rx0 + SD, y0 + wr)
        centres.append(rx0 + SD / 2)
        sd_contacts(rx0 + SD / 2, y0, y0 + h)
    return centres, gates


def row(x0, y0, w, ls, bus_top=(), bus_bot=(), endcap=0.15):
    """A row of equal-width fingers; gates listed in bus_top/bus_bot reach the poly bus there."""
    fingers = []
    for i, l in enumerate(ls):
        pb = y0 - GAP if i in bus_bot else y0 - endcap
        pt = y0 + w + GAP if i in bus_top else y0 + w + endcap
        fingers.append((l, w, pb, pt))
    return mos(x0, y0, fingers)


def strip(xc, y0, y1, layer="m1", wd=WM):
    """Vertical wire of width wd centred on xc."""
    rect(layer, xc - wd / 2, y0, xc + wd / 2, y1)


def label(layer, text, x, y):
    top.add(gdstk.Label(text, (g(x), g(y)), layer=LAYER[layer][0], texttype=5))


# n-well band, every pMOS lvt
NW = (3.0, 44.5, 89.9, 63.0)
rect("nwell", *NW)
RAIL_LO = (3.5, 45.0, 75.5, 46.2)      # vdd rail under the load row
RAIL_TOP = (3.5, 61.2, 89.5, 62.8)     # vdd rail over the mirror row
for x0, y0, x1, y1 in (RAIL_LO, RAIL_TOP):
    rect("m1", x0, y0, x1, y1)
    rect("tap", x0 + 0.5, y0 + 0.2, x1 - 0.5, y1 - 0.2)
    rect("nsdm", x0 + 0.375, y0 + 0.075, x1 - 0.375, y1 - 0.075)
    rect("li", x0 + 0.5, y0 + 0.2, x1 - 0.5, y1 - 0.2)
    cuts("licon", x0 + 0.6, y0 + 0.3, x1 - 0.6, y1 - 0.3, 0.17, 0.19)
    cuts("mcon", x0 + 0.6, y0 + 0.3, x1 - 0.6, y1 - 0.3, 0.17, 0.19)
rect("m1", 3.5, 45.0, 5.0, 62.8)        # left strap joining both vdd rails

# core mirror row: dummy, T T, A A, B B, R R, S S (half width), R R, B B, A A, dummy
MY = 56.6
UNIT = ["d", "T", "T", "A", "A", "B", "B", "R", "R", "S", "S", "R", "R", "B", "B", "A", "A", "d"]
fingers = []
for u in UNIT:
    w = 1.25 if u == "S" else 2.5
    pt = MY + 2.5 + GAP + BUS if u != "d" else 60.8
    fingers.append((4.0, w, MY - 0.15, pt))
mc, mg = mos(6.0, MY, fingers)
rect("poly", mg[1][0], MY + 2.5 + GAP, mg[-2][1], MY + 2.5 + GAP + BUS)    # vgp gate bus
rect("psdm", 6.0 - 0.125, MY - 0.125, mc[-1] + 0.375, MY + 2.5 + 0.125)
rect("lvtn", 6.0 - 0.2, MY - 0.35, mc[-1] + 0.45, MY + 2.5 + 0.35)
VGP = (59.3, 60.1)                      # vgp line on met2 over the gate bus
for a, b in mg[1:-1]:
    pcon((a + b) / 2, MY + 2.5 + GAP + BUS / 2, m2=True)
rect("m2", 1.9, VGP[0], mg[-2][1], VGP[1])
for a, b in (mg[0], mg[-1]):            # dummy gates to the top vdd rail
    pcon((a + b) / 2, 60.55)
    rect("m1", (a + b) / 2 - 0.2, 60.55, (a + b) / 2 + 0.2, RAIL_TOP[1])
BUSY = {"na": (52.95, 53.75), "nb": (54.05, 54.85), "nr": (55.15, 55.95)}
mnet = ["vdd", "vdd", "bias", "vdd", "na", "vdd", "nb", "vdd", "nr", "vdd", "su",
        "vdd", "nr", "vdd", "nb", "vdd", "na", "vdd", "vdd"]
for xc, net in zip(mc, mnet):
    if net == "vdd":
        strip(xc, MY + 0.1, RAIL_TOP[1])
    elif net in BUSY:
        strip(xc, BUSY[net][0], MY + 0.3)
        via("via1", xc - WM / 2, BUSY[net][0], xc + WM / 2, BUSY[net][1])
    elif net == "su":
        strip(xc, 53.0, MY + 0.3)
        label("m1", "su", xc, 53.3)
    elif net == "bias":                 # bias leaves on met2, left of the buses
        via("via1", xc - WM / 2, MY + 0.1, xc + WM / 2, MY + 1.2)
        strip(xc, 41.7, MY + 1.2, "m2", 0.8)
BIAS_X = mc[2]

# OTA load row: dummy | dp A vdd B out B vdd A dp | dummy   (w = 4, l = 8 per finger)
LY0 = 47.6
lc_l, lg_l = row(21.5, LY0, 4.0, [8.0], endcap=0.15)
lc, lg = row(31.0, LY0, 4.0, [8.0] * 4, bus_top=range(4))
lc_r, lg_r = row(66.0, LY0, 4.0, [8.0])
rect("poly", lg[0][0], LY0 + 4.0 + GAP, lg[-1][1], LY0 + 4.0 + GAP + BUS)      # dp gate bus
for a, b in lg_l + lg_r:                # dummy gates down to the lower vdd rail
    rect("poly", a, 46.55, b, LY0)
    pcon((a + b) / 2, 46.75)
    rect("m1", (a + b) / 2 - 0.2, RAIL_LO[3], (a + b) / 2 + 0.2, 46.9)
rect("psdm", 21.5 - 0.125, LY0 - 0.125, 75.0 + 0.125, LY0 + 4.0 + 0.125)
rect("lvtn", 21.5 - 0.2, LY0 - 0.35, 75.0 + 0.2, LY0 + 4.0 + 0.35)
DPL = (51.85, 52.55)                    # dp line on met1 over the gate bus
for a, b in lg:
    pcon((a + b) / 2, LY0 + 4.0 + GAP + BUS / 2)
rect("m1", lc[0] - WM / 2, DPL[0], lc[-1] + WM / 2, DPL[1])
for xc in lc_l + lc_r + [lc[1], lc[3]]:
    strip(xc, RAIL_LO[3] - 0.1, LY0 + 0.3)
for xc in (lc[0], lc[4]):               # dp: up to the dp line, down on met2 to the pair
    strip(xc, LY0 + 0.1, DPL[1])
    via("via1", xc - WM / 2, LY0 + 0.1, xc + WM / 2, LY0 + 1.0)
    strip(xc, 42.7, LY0 + 1.0, "m2", 0.8)
via("via1", lc[2] - 0.3, LY0 + 0.1, lc[2] + 0.3, LY0 + 1.0)     # out: down on met2, then met1
strip(lc[2], 43.6, LY0 + 1.0, "m2", 0.6)
via("via1", lc[2] - 0.3, 43.6, lc[2] + 0.3, 44.2)

# cascodes: [na] mca [a] mca [na]  [nb] mcb [rtop] mcb [nb]  [nr] mcr [ref] mcr [nr]   (w = 5, l = 1)
CY0 = 47.1
CNET = ["na", "a", "na", "nb", "rtop", "nb", "nr", "ref", "nr"]
cc, cg = [], []
for x0 in (77.0, 81.5, 86.0):
    c, gg = row(x0, CY0, 5.0, [1.0, 1.0], bus_bot=(0, 1))
    cc += c
    cg += gg
rect("poly", cg[0][0], CY0 - GAP - BUS, cg[-1][1], CY0 - GAP)
rect("psdm", 77.0 - 0.125, CY0 - 0.125, 89.5 + 0.125, CY0 + 5.0 + 0.125)
rect("lvtn", 77.0 - 0.2, CY0 - 0.35, 89.5 + 0.2, CY0 + 5.0 + 0.35)
for a, b in cg:
    pcon((a + b) / 2, CY0 - GAP - BUS / 2)
rect("m1", cg[0][0] + 0.1, 46.15, cg[-1][1] - 0.1, 46.85)
label("m1", "vbpc", 84.0, 46.5)
for xc, net in zip(cc, CNET):
    if net in BUSY:
        strip(xc, CY0 + 0.1, BUSY[net][1])
        via("via1", xc - WM / 2, BUSY[net][0], xc + WM / 2, BUSY[net][1])
for name, (y0, y1) in BUSY.items():
    xs = [x for x, n in zip(mc + cc, mnet + CNET) if n == name]
    rect("m2", min(xs) - WM / 2, y0, max(xs) + WM / 2, y1)
via("via1", cc[1] - WM / 2, CY0 + 0.1, cc[1] + WM / 2, CY0 + 4.9)              # a, from below on met2
via("via1", cc[4] - WM / 2, 47.6, cc[4] + WM / 2, 48.6)                        # rtop out to the right
rect("m2", cc[4] - WM / 2, 47.6, 90.2, 48.6)
label("m2", "rtop", 89.9, 48.1)
via("via1", cc[7] - WM / 2, 49.4, cc[7] + WM / 2, 50.6)                        # ref out to the right
rect("m2", cc[7] - WM / 2, 49.4, 90.2, 50.6)
label("m2", "ref", 89.9, 50.0)

# OTA nMOS
# input pair, nfet_01v8_lvt w = 2 x 10, l = 4: [dp] A [tail] B [out] B [tail] A [dp]
# A = xm1 (gate sense, bus below), B = xm2 (gate a, bus above)
PY0 = 29.0
pc, pg = row(47.0, PY0, 10.0, [4.0] * 4, bus_top=(1, 2), bus_bot=(0, 3))
rect("poly", pg[0][0], PY0 - GAP - BUS, pg[3][1], PY0 - GAP)                   # sense bus
rect("poly", pg[1][0], PY0 + 10 + GAP, pg[2][1], PY0 + 10 + GAP + BUS)         # a bus
rect("nsdm", 47.0 - 0.125, PY0 - 0.125, 65.5 + 0.125, PY0 + 10.125)
rect("lvtn", 47.0 - 0.2, PY0 - 0.35, 65.5 + 0.2, PY0 + 10.35)
SENSE = (27.85, 28.65)
A_LINE = (39.35, 40.15)
for i in (0, 3):
    pcon(sum(pg[i]) / 2, PY0 - GAP - BUS / 2, m2=True)
for i in (1, 2):
    pcon(sum(pg[i]) / 2, PY0 + 10 + GAP + BUS / 2, m2=True)
rect("m2", sum(pg[0]) / 2 - 0.4, SENSE[0], sum(pg[3]) / 2 + 0.4, SENSE[1])
strip(sum(pg[3]) / 2, 0.0, SENSE[1], "m2", 0.8)                               # sense to the bottom edge
label("m2", "sense", sum(pg[3]) / 2, 0.4)
TAIL = (26.8, 27.4)
for i in (1, 3):
    strip(pc[i], TAIL[0], PY0 + 0.3)
for i in (0, 4):                        # dp up to the dp line
    strip(pc[i], PY0 + 9.7, 43.3)
    via("via1", pc[i] - WM / 2, 42.7, pc[i] + WM / 2, 43.3)
rect("m2", lc[0] - 0.4, 42.7, pc[4] + 0.4, 43.3)                               # dp line
strip(pc[2], PY0 + 9.7, 41.2)                                                   # out
strip(lc[2], 40.6, 44.2)
rect("m1", lc[2] - WM / 2, 40.6, pc[2] + WM / 2, 41.2)
label("m1", "out", 52.0, 40.9)

# tail and bias diode, nfet_01v8 w = 2, l = 4: [bias] xm6 [vss] xm5 [tail]
TY0 = 24.6
tc, tg = row(47.0, TY0, 2.0, [4.0, 4.0], bus_bot=(0, 1))
rect("poly", tg[0][0], TY0 - GAP - BUS, tg[1][1], TY0 - GAP)
rect("nsdm", 47.0 - 0.125, TY0 - 0.125, 56.5 + 0.125, TY0 + 2.125)
for a, b in tg:
    pcon((a + b) / 2, TY0 - GAP - BUS / 2, m2=True)
BIASG = (23.45, 24.25)
rect("m2", BIAS_X - 0.4, 41.7, 46.4, 42.3)                                      # bias from the mirror
strip(46.0, BIASG[0], 42.3, "m2", 0.8)
rect("m2", 45.6, BIASG[0], sum(tg[1]) / 2 + 0.4, BIASG[1])
strip(tc[0], BIASG[0], TY0 + 0.3)
via("via1", tc[0] - WM / 2, BIASG[0], tc[0] + WM / 2, BIASG[1])
rect("m1", pc[1] - WM / 2, TAIL[0], pc[3] + WM / 2, TAIL[1])                   # tail line
strip(tc[2], TY0 + 0.1, TAIL[1])
VSS = (21.0, 22.0)                      # vss rail with substrate ties
strip(tc[1], VSS[0], TY0 + 0.3)
rect("m1", 44.5, VSS[0], 68.7, VSS[1])
for x0, y0, x1, y1 in ((45.3, 21.2, 67.0, 21.8), (44.7, 21.2, 45.3, 39.0)):   # ties below and left of the pair
    rect("tap", x0, y0, x1, y1)
    rect("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect("li", x0, y0, x1, y1)
    rect("m1", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    cuts("licon", x0 + 0.1, y0 + 0.12, x1 - 0.1, y1 - 0.12, 0.17, 0.19)
    cuts("mcon", x0 + 0.1, y0 + 0.12, x1 - 0.1, y1 - 0.12, 0.17, 0.19)
label("m1", "vss", 58.0, 21.5)

# pnp array, 3 x 3 on a 6.7 um pitch
pnp = [c for c in gdstk.read_gds(PNP_GDS).cells if c.name == "sky130_fd_pr__pnp_05v5_W3p40L3p40"][0]
PX, PY, P = 68.5, 20.4, 6.7
for i in range(3):
    for j in range(3):
        x, y = PX + i * P, PY + j * P
        top.add(gdstk.Reference(pnp, (x, y)))
        rect("li", x + 0.22, y + 3.0, x + 1.29, y + 3.4)            # base ring to collector ring
for k in (1, 2):                        # collector rings merged across the abutment gaps
    for layer in ("tap", "li"):
        rect(layer, PX + k * P - 0.13, PY + 0.13, PX + k * P + 0.13, PY + 3 * P - 0.13)
        rect(layer, PX + 0.13, PY + k * P - 0.13, PX + 3 * P - 0.13, PY + k * P + 0.13)
R0, R1 = 0.8, 0.3                       # substrate-tie ring, outside and over the outer collector rings
X0, Y0, X1, Y1 = PX, PY, PX + 3 * P, PY + 3 * P
EX = PX + P + 3.35                      # centre column (e7 leaves below, a above)


def frame(layer, out, inn):
    """A rectangular ring between the array box grown by out and by inn (negative: shrunk)."""
    top.add(*gdstk.boolean(gdstk.rectangle((X0 - out, Y0 - out), (X1 + out, Y1 + out)),
                           gdstk.rectangle((X0 - inn, Y0 - inn), (X1 + inn, Y1 + inn)), "not",
                           layer=LAYER[layer][0], datatype=LAYER[layer][1]))


frame("tap", R0, -R1)
frame("li", R0, -R1)
frame("psdm", R0 + 0.125, 0)
for box in ((X0 - 0.7, Y0 - 0.7, X0 - 0.1, Y1 + 0.7), (X1 + 0.1, Y0 - 0.7, X1 + 0.7, Y1 + 0.7),
            (X0 - 0.1, Y0 - 0.7, X1 + 0.1, Y0 - 0.1), (X0 - 0.1, Y1 + 0.1, X1 + 0.1, Y1 + 0.7)):
    cuts("licon", *box, 0.17, 0.19)
for x0, y0, x1, y1 in ((X0 - R0, Y0 - R0, X0 + 0.2, Y1 + R0), (X1 - 0.2, Y0 - R0, X1 + R0, Y1 + R0),
                       (X0 + 0.2, Y1 - 0.2, X1 - 0.2, Y1 + R0),
                       (X0 + 0.2, Y0 - R0, EX - 2.1, Y0 + 0.2), (EX + 2.1, Y0 - R0, X1 - 0.2, Y0 + 0.2)):
    rect("m1", x0, y0, x1, y1)          # met1 ring, open below the centre column for e7
    cuts("mcon", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.17, 0.19)


def emitter(i, j):
    """Box of the met1 emitter square of site (i, j)."""
    return PX + i * P + 1.825, PY + j * P + 1.825, PX + i * P + 4.875, PY + j * P + 4.875


for (i0, j0), (i1, j1) in (((0, 0), (1, 0)), ((1, 0), (2, 0)), ((2, 0), (2, 1)), ((0, 0), (0, 1)),
                           ((0, 1), (0, 2)), ((0, 2), (1, 2))):          # e7 chain
    a, b = emitter(i0, j0), emitter(i1, j1)
    if j0 == j1:
        rect("m1", a[2], a[1] + 0.525, b[0], a[3] - 0.525)
    else:
        rect("m1", a[0] + 0.525, a[3], a[2] - 0.525, b[1])
e = emitter(1, 0)
rect("m1", EX - 1.5, 0.0, EX + 1.5, e[1] + 0.5)                                # e7 to the bottom edge
label("m1", "e7", EX, 0.4)
e = emitter(2, 2)                                                                # dummy emitter to vss
rect("m1", e[2] - 0.5, e[1] + 0.525, PX + 3 * P, e[3] - 0.525)
e = emitter(1, 1)                                                                # Q1: a, up on met2
via("via1", e[0] + 0.05, e[1] + 0.05, e[2] - 0.05, e[3] - 0.05)
rect("m2", EX - 1.0, e[1] + 0.05, EX + 1.0, CY0 + 4.9)
rect("m2", sum(pg[1]) / 2 - 0.4, A_LINE[0], EX, A_LINE[1])                     # a to the pair's gates
label("m2", "a", 72.0, A_LINE[0] + 0.4)

# MIM 40 x 40, top plate vdd
CAP = (3.4, 1.2, 43.4, 41.2)
rect("capm", *CAP)
rect("m3", CAP[0] - 0.2, CAP[1] - 0.2, CAP[2] + 0.2, CAP[3] + 0.2)
rect("m3", 1.8, CAP[1] - 0.2, CAP[0], 3.2)                                      # ccz tab
# top plate contacted by a met4 comb, not a full sheet: met4 over the bottom plate only adds
# overlap capacitance that the extraction counts although capm shields it
for x0, y0, x1, y1 in [(CAP[0] + 0.3, CAP[3] - 1.3, CAP[2] - 0.3, CAP[3] - 0.3)] + \
        [(x - 0.5, CAP[1] + 0.3, x + 0.5, CAP[3] - 1.3) for x in (10.0, 23.4, 36.8)]:
    rect("m4", x0, y0, x1, y1)
    cuts("via3", x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09, 0.2, 0.2)
rect("m4", 5.0, CAP[3] - 1.3, 9.0, RAIL_LO[3])                                  # top plate to the vdd rail
via("via3", 5.0, RAIL_LO[1], 9.0, RAIL_LO[3])
via("via2", 5.0, RAIL_LO[1], 9.0, RAIL_LO[3])
via("via1", 5.0, RAIL_LO[1], 9.0, RAIL_LO[3])
label("m1", "vdd", 40.0, 62.0)

# res_high_po w = 0.35, l = 55
RX, RW, RL, RY = 0.75, 0.35, 55.0, 2.6
rect("polyres", RX, RY, RX + RW, RY + RL)
rect("poly", RX, RY - 2.1, RX + RW, RY + RL + 2.1)
rect("rpm", RX - 0.46, RY - 2.3, RX + RW + 0.46, RY + RL + 2.3)
rect("psdm", RX - 0.11, RY - 2.21, RX + RW + 0.11, RY + RL + 2.21)
rect("npc", RX - 0.095, RY - 2.195, RX + RW + 0.095, RY + RL + 2.195)
xc = RX + RW / 2
for y_end, s in ((RY, -1), (RY + RL, 1)):                                       # heads
    rect("licon", xc - 0.095, y_end + s * 0.02, xc + 0.095, y_end + s * 2.02)
    rect("li", RX, y_end - s * 0.06, RX + RW, y_end + s * 2.1)
    for k in range(6):
        yc = y_end + s * (0.12 + 0.36 * k)
        rect("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
rect("m1", RX - 0.05, RY - 2.05, 3.0, RY + 0.035)                                # ccz head to the MIM
via("via1", 1.9, RY - 2.05, 3.0, RY - 0.05)
via("via2", 1.9, RY - 2.05, 3.0, RY - 0.05)
rect("m1", RX - 0.05, RY + RL - 0.035, 3.0, VGP[1])                              # vgp head to the mirror
via("via1", 1.9, VGP[0], 3.0, VGP[1])
label("m2", "vgp", 2.4, VGP[0] + 0.4)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
out = gdstk.Library("megref", unit=1e-6, precision=1e-9)
out.add(top, pnp)
out.write_gds(OUT)
print(f"wrote {OUT}: bounding box {top.bounding_box()}")
