"""Megref distribution layout."""
import os

import gdstk

# nMOS mirror array, top row first: R xnr, A xk0, B xk1, C xcp, d dummy (a letter a unit of two fingers)
# One xnr unit against three groups of five has no common centroid in a full 3 x 7 array, so five
# of its sites are dummies.
NMOS = ["ABCdCAd",
        "dCBRBAB",
        "dABCACd"]
# pMOS mirror array, top row first: R xpr, A xs0, B xs1
PMOS = ["RABBRAABR",
        "RBAARBBAR"]
NMOS_NET = {"R": "ns", "A": "k0", "B": "k1", "C": "cp"}
PMOS_NET = {"R": "pr", "A": "s0", "B": "s1"}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build/gds/distribution.gds")

LAYER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
         "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
         "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
         "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20)}
# cut layer: (lower metal, upper metal, cut size, cut space, inset of the cuts from the box)
CUT = {"mcon": ("li", "m1", 0.17, 0.19, 0.06), "via1": ("m1", "m2", 0.15, 0.17, 0.085),
       "via2": ("m2", "m3", 0.20, 0.20, 0.085)}
SD = 0.5          # source/drain region length between gates
GAP = 0.5         # diffusion to gate bus
BUS = 0.5         # gate bus height
WM = 0.5          # source/drain strip width on met1

top = gdstk.Cell("distribution")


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


def strip(xc, y0, y1, layer="m1", wd=WM):
    """Vertical wire of width wd centred on xc."""
    rect(layer, xc - wd / 2, y0, xc + wd / 2, y1)


def label(layer, text, x, y):
    top.add(gdstk.Label(text, (g(x), g(y)), layer=LAYER[layer][0], texttype=5))


def tap_rail(x0, y0, x1, y1, implant):
    """Supply rail on met1 over a tap strip of its own."""
    rect("m1", x0, y0, x1, y1)
    rect("tap", x0 + 0.5, y0 + 0.2, x1 - 0.5, y1 - 0.2)
    rect(implant, x0 + 0.375, y0 + 0.075, x1 - 0.375, y1 - 0.075)
    rect("li", x0 + 0.5, y0 + 0.2, x1 - 0.5, y1 - 0.2)
    cuts("licon", x0 + 0.6, y0 + 0.3, x1 - 0.6, y1 - 0.3, 0.17, 0.19)
    cuts("mcon", x0 + 0.6, y0 + 0.3, x1 - 0.6, y1 - 0.3, 0.17, 0.19)


def gate_tab(a, b, y, x):
    """Poly tab from the gate (a, b) across to a contact at (x, y) clear of the strips beside it."""
    rect("poly", min(a, x - 0.2), y - 0.2, max(b, x + 0.2), y + 0.2)
    pcon(x, y, m2=True)


def array_row(x0, y0, w, l, units, nets, slots, up, rail):
    """One row of the mirror array: a dummy finger, two fingers a unit, a dummy finger.

    The gate bus lies above the row if up, else below, and the rail edge on the other side.
    Every drain of a unit goes by via1 to its net's bus on met2; sources and dummies go to the rail.
    Returns the bus centre and the right end of the row."""
    n = len(units)
    owner = ["d"] + [u for u in units for _ in range(2)] + ["d"]
    fingers = []
    for u in owner:
        if u == "d":
            pb, pt = (y0 - 1.05, y0 + w + 0.15) if up else (y0 - 0.15, y0 + w + 1.05)
        else:
            pb, pt = (y0 - 0.15, y0 + w + GAP) if up else (y0 - GAP, y0 + w + 0.15)
        fingers.append((l, w, pb, pt))
    centres, gates = mos(x0, y0, fingers)
    end = centres[-1] + SD / 2
    bus = (y0 + w + GAP, y0 + w + GAP + BUS) if up else (y0 - GAP - BUS, y0 - GAP)
    bus_c = (bus[0] + bus[1]) / 2

    # gate bus over each run of active fingers
    run = []
    for i, u in enumerate(owner + ["d"]):
        if u != "d":
            run.append(i)
        elif run:
            rect("poly", gates[run[0]][0], bus[0], gates[run[-1]][1], bus[1])
            run = []
    for (a, b), u in zip(gates, owner):
        if u != "d":
            pcon((a + b) / 2, bus_c, m2=True)
        else:
            yc = y0 - 0.85 if up else y0 + w + 0.85
            pcon((a + b) / 2, yc)
            rect("m1", (a + b) / 2 - 0.2, yc, (a + b) / 2 + 0.2, rail)

    # sources and dummies to the rail, drains to their buses
    edge = y0 + 0.3 if up else y0 + w - 0.3
    for r, xc in enumerate(centres):
        unit = units[(r - 2) // 2] if r % 2 == 0 and 2 <= r <= 2 * n else "d"
        if r % 2 == 1 or unit == "d":
            strip(xc, rail, edge)
        else:
            ys = slots[nets[unit]]
            via("via1", xc - WM / 2, ys, xc + WM / 2, ys + 0.8)
    for net in sorted({nets[u] for u in units if u != "d"}):
        rect("m2", x0, slots[net], end, slots[net] + 0.8)
    return bus_c, end


def centroid(pattern, nets):
    """Centroid of each net's units, in unit pitches from the array's lower left unit."""
    sums = {}
    for j, text in enumerate(reversed(pattern)):
        for i, u in enumerate(text):
            if u in nets:
                s = sums.setdefault(nets[u], [0, 0, 0])
                s[0] += i
                s[1] += j
                s[2] += 1
    return {net: (round(x / k, 3), round(y / k, 3), k) for net, (x, y, k) in sorted(sums.items())}


def column(name, *ys):
    """West column of one net on met3, with a via2 onto each met2 line it meets (line centres ys)."""
    x = COLUMN[name]
    for y in ys:
        via("via2", x - 0.3, y - 0.4, x + 0.3, y + 0.4)
    strip(x, min(ys) - 0.4, max(ys) + 0.4, "m3", 0.6)


def collector(x, *boxes):
    """Vertical met3 line at x joining met2 (y0, y1) boxes, with a via2 in each."""
    for y0, y1 in boxes:
        via("via2", x - 0.4, y0, x + 0.4, y1)
    strip(x, min(b[0] for b in boxes), max(b[1] for b in boxes), "m3", 0.8)


def sd_row(x0, x1, yc):
    """Contact row along one source/drain region of gates that run along x."""
    n = max(1, int((x1 - x0 - 0.24 - 0.17) / 0.36 + 1e-6) + 1)
    xa = g((x0 + x1) / 2 - (0.17 + (n - 1) * 0.36) / 2)
    for i in range(n):
        for layer in ("licon", "mcon"):
            rect(layer, xa + i * 0.36, yc - 0.085, xa + i * 0.36 + 0.17, yc + 0.085)
    xb = xa + (n - 1) * 0.36 + 0.17
    rect("li", xa - 0.08, yc - 0.125, xb + 0.08, yc + 0.125)
    rect("m1", xa - 0.06, yc - WM / 2, xb + 0.06, yc + WM / 2)


def cascode(x0, y0, roles, ls, bus, slot, to_edge=False):
    """Cascode with its gates along x, CL long, regions from the bottom as in roles ("SD" or "DSD").

    A poly strip at the west end joins the gates to the bus. The drains join at the east end and
    rise there to a met2 line at slot, which runs on to the east edge for an output.
    Returns the source region's (y0, y1), where its collector lands, and the strip's contact x."""
    y, regions = y0, []
    for i, role in enumerate(roles):
        regions.append((role, y))
        y += SD
        if i < len(ls):
            rect("poly", x0 - 1.0, y, x0 + CL + 0.15, y + ls[i])
            y += ls[i]
    rect("diff", x0, y0, x0 + CL, y)
    gate_lo, gate_hi = y0 + SD, y - SD
    rect("poly", x0 - 1.0, min(gate_lo, bus[1]), x0 - 0.5, max(gate_hi, bus[0]))
    for role, yr in regions:
        sd_row(x0, x0 + CL, yr + SD / 2)
        if role == "D":
            rect("m1", x0 + CL - 0.5, yr, x0 + CL + 0.8, yr + SD)
    low = min(yr for role, yr in regions if role == "D")
    rect("m1", x0 + CL + 0.3, low, x0 + CL + 0.8, slot + 0.8)
    via("via1", x0 + CL + 0.3, slot, x0 + CL + 0.8, slot + 0.8)
    if to_edge:
        rect("m2", x0 + CL + 0.3, slot, XE, slot + 0.8)
    source = [yr for role, yr in regions if role == "S"][0]
    return (source, source + SD), x0 - 0.75


# block outline and the west columns on met3
X0 = 8.0                 # west end of every array row
XE = 146.0               # east edge, where the outputs leave
COLUMN = {"pd": 1.6, "pdb": 2.8, "ref": 4.0, "vbnc": 5.2, "vbpc": 6.4}
CW = 6.25                # height of the cascode rows
CL = 25.0                # cascode finger width, along x
# x of each collector on met3
LAND = {"ns": 16.25, "cp": 58.5, "k0": 90.5, "k1": 118.5,
        "pr": 58.5, "s0": 90.5, "s1": 118.5, "pg": 71.55}

# nMOS array, three rows of w = 5, l = 8 fingers, each over a p-tap rail
NW, NL = 5.0, 8.0
rails_n = [9.0 * k for k in range(4)]
for y in rails_n:
    tap_rail(0.0, y, XE - 0.5, y + 1.2, "psdm")
rect("m1", 0.0, 0.0, 1.2, rails_n[-1] + 1.2)
label("m1", "vss", 0.6, 0.6)
ref_lines, landing = [], {}
for j, text in enumerate(reversed(NMOS)):
    y0 = rails_n[j] + 2.6
    slots = {net: y0 + 0.2 + 1.2 * k for k, net in enumerate(["ns", "k0", "k1", "cp"])}
    bus_c, end = array_row(X0, y0, NW, NL, text, NMOS_NET, slots, True, rails_n[j] + 1.1)
    rect("nsdm", X0 - 0.125, y0 - 0.125, end + 0.125, y0 + NW + 0.125)
    rect("m2", 0.0 if j == 0 else COLUMN["ref"] - 0.3, bus_c - 0.4, end, bus_c + 0.4)
    ref_lines.append(bus_c)
    for u in set(text) - {"d"}:
        landing.setdefault(NMOS_NET[u], []).append((slots[NMOS_NET[u]], slots[NMOS_NET[u]] + 0.8))
label("m2", "ref", 0.3, ref_lines[0])
print("nMOS array centroids (column, row, units):", centroid(NMOS, NMOS_NET))

# nMOS cascodes, holds and vbnc bias in one row, gate bus vbnc above
YC = rails_n[-1] + 2.6
cbus = (YC + CW + GAP, YC + CW + GAP + BUS)
cbus_c = (cbus[0] + cbus[1]) / 2

# xhp: vbpc string to vss in power-down, gate pdb on a tab clear of both strips
hc, hg = mos(9.0, YC, [(0.5, 0.42, YC - 1.05, YC + 0.57)])
gate_tab(*hg[0], YC - 0.85, 10.4)
strip(hc[0], rails_n[-1] + 1.1, YC + 0.3)
rect("m2", 0.0, YC - 1.05, 10.6, YC - 0.65)
label("m2", "pdb", 0.3, YC - 0.85)
RP_END_X = hc[1]

# xhr and xnrc share ref: [vss] xhr (pd) [ref] xnrc (vbnc) [ns]
rc, rg = mos(12.0, YC, [(1.0, 1.0, YC - 0.15, YC + 2.05), (2.0, 5.0, YC - 0.15, cbus[0])])
pcon(sum(rg[0]) / 2, YC + 1.85, m2=True)
rect("m2", 0.0, YC + 1.65, sum(rg[0]) / 2 + 0.2, YC + 2.05)
label("m2", "pd", 0.3, YC + 1.85)
strip(rc[0], rails_n[-1] + 1.1, YC + 0.3)
via("via1", rc[1] - WM / 2, YC + 0.1, rc[1] + WM / 2, YC + 0.9)
rect("m2", COLUMN["ref"] - 0.3, YC + 0.1, rc[1] + WM / 2, YC + 0.9)
via("via1", rc[2] - WM / 2, YC + 0.3, rc[2] + WM / 2, YC + 1.1)
landing["ns"].append((YC + 0.3, YC + 1.1))

# xbn1 and xbn2, the nMOS self-cascode bias: [vbnc] xbn1 [nmid] xbn2 [vss]
bc, bg = mos(20.0, YC, [(2.0, 1.25, YC - 0.15, cbus[0]), (20.0, 1.0, YC - 0.15, cbus[0])])
strip(bc[0], YC + 0.1, cbus_c + 0.4)
via("via1", bc[0] - WM / 2, cbus_c - 0.4, bc[0] + WM / 2, cbus_c + 0.4)
strip(bc[2], rails_n[-1] + 1.1, YC + 0.3)

# cascodes, one finger of w = 25, l = 2 along the row: copy, sink 0, sink 1
# Gates run along x so that each cascode is one 25 um finger as in the schematic. Narrow vertical
# fingers of the same total width move the outputs' compliance in the kit's model.
OUT_LO, OUT_HI = YC + 3.4, YC + 4.6
tabs = []
for x0, net, slot, edge in ((46.0, "cp", OUT_LO, False), (78.0, "k0", OUT_HI, True), (106.0, "k1", OUT_LO, True)):
    source, tab_x = cascode(x0, YC, "SD", [2.0], cbus, slot, edge)
    via("via1", LAND[net] - 0.4, source[0], LAND[net] + 0.4, source[1])
    landing[net].append(source)
    tabs.append(tab_x)
pg_low = (OUT_LO, OUT_LO + 0.8)
label("m2", "isnk0", XE - 0.3, OUT_HI + 0.4)
label("m2", "isnk1", XE - 0.3, OUT_LO + 0.4)
vbnc_gates = [sum(rg[1]) / 2] + [sum(ab) / 2 for ab in bg] + tabs
rect("poly", rg[1][0], cbus[0], tabs[-1] + 0.25, cbus[1])
for x in vbnc_gates:
    pcon(x, cbus_c, m2=True)
rect("m2", COLUMN["vbnc"] - 0.3, cbus_c - 0.4, tabs[-1] + 0.25, cbus_c + 0.4)
rect("nsdm", 9.0 - 0.125, YC - 0.125, 106.0 + CL + 0.125, YC + CW + 0.125)

# collectors from the nMOS array up to the cascode sources
for net in ("ns", "cp", "k0", "k1"):
    collector(LAND[net], *landing[net])

# bias strings, 32 bars of w = 0.35, l = 129.25: vbpc string below, vbnc string above, ends to the west
FX, RL, RW, PITCH = 10.0, 129.25, 0.35, 0.83
FY = cbus[1] + 1.75
bars = [FY + PITCH * k for k in range(32)]
for y in bars:
    rect("polyres", FX, y, FX + RL, y + RW)
    rect("poly", FX - 2.1, y, FX + RL + 2.1, y + RW)
    for x_end, s in ((FX, -1), (FX + RL, 1)):
        rect("licon", x_end + s * 0.02, y + 0.08, x_end + s * 2.02, y + 0.27)
        rect("li", x_end - s * 0.06, y, x_end + s * 2.1, y + RW)
rect("rpm", FX - 2.3, FY - 0.46, FX + RL + 2.3, bars[-1] + RW + 0.46)
rect("psdm", FX - 2.21, FY - 0.11, FX + RL + 2.21, bars[-1] + RW + 0.11)
rect("npc", FX - 2.195, FY - 0.095, FX + RL + 2.195, bars[-1] + RW + 0.095)

# fold each string: bar k joins bar k - 1 on alternate ends
for first, last in ((0, 15), (16, 31)):
    for k in range(last, first, -1):
        x0, x1 = (FX + RL - 0.06, FX + RL + 2.1) if (last - k) % 2 == 0 else (FX - 2.1, FX + 0.06)
        rect("li", x0, bars[k - 1], x1, bars[k] + RW)


def head(k, x1):
    """Contacts on the west head of bar k and a met1 pad from there to x1; returns the bar centre."""
    yc = bars[k] + RW / 2
    for i in range(6):
        xc = FX - 0.12 - 0.36 * i
        rect("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    rect("m1", min(FX - 2.07, x1), yc - 0.2, max(FX, x1), yc + 0.2)
    return yc


yc = head(0, RP_END_X + WM / 2)
strip(RP_END_X, YC + 0.1, yc + 0.2)
vbpc_y = head(15, COLUMN["vbpc"] - 0.25)
vbnc_y = head(16, COLUMN["vbnc"] - 0.25)
rn_y = head(31, 10.5)
for name, yc in (("vbpc", vbpc_y), ("vbnc", vbnc_y)):
    x = COLUMN[name]
    via("via1", x - 0.25, yc - 0.25, x + 0.25, yc + 0.25)
via("via1", 10.0, rn_y - 0.25, 10.5, rn_y + 0.25)
via("via2", 10.0, rn_y - 0.25, 10.5, rn_y + 0.25)

# n-well with four n-tap rails on vdd
NWELL_Y = bars[-1] + RW + 0.46 + 1.4
V = [NWELL_Y + 0.5]
YP = V[0] + 1.2 + 1.4                  # pMOS cascode row
V.append(YP + CW + 1.4)
PW, PL = 20.0, 6.0
YB = V[1] + 1.2 + 1.4                  # pMOS row B, gate bus below
V.append(YB + PW + 1.4)
YA = V[2] + 1.2 + 1.4                  # pMOS row A, gate bus above
V.append(YA + PW + GAP + BUS + 0.4)
rect("nwell", 0.0, NWELL_Y, XE, V[3] + 1.2 + 0.5)
for y in V:
    tap_rail(0.0, y, XE - 0.5, y + 1.2, "nsdm")
rect("m1", 0.0, V[0], 1.2, V[3] + 1.2)
label("m1", "vdd", 0.6, V[3] + 0.6)

# pMOS cascodes, holds and vbpc bias in one row, gate bus vbpc below
pbus = (YP - GAP - BUS, YP - GAP)
pbus_c = (pbus[0] + pbus[1]) / 2

# xhn: vbnc string to vdd, gate pd above, rn0 up from the string on met3
nc, ng = mos(9.0, YP, [(0.5, 0.42, YP - 0.15, YP + 1.17)])
pcon(sum(ng[0]) / 2, YP + 0.97, m2=True)
rect("m2", COLUMN["pd"] - 0.3, YP + 0.77, sum(ng[0]) / 2 + 0.2, YP + 1.17)
strip(nc[0], V[0] + 1.1, YP + 0.3)
via("via1", nc[1] - WM / 2, YP - 0.1, nc[1] + WM / 2, YP + 0.5)
via("via2", nc[1] - WM / 2, YP - 0.1, nc[1] + WM / 2, YP + 0.5)
strip(nc[1], rn_y - 0.25, YP + 0.5, "m3")

# xbp1 and xbp2, the pMOS self-cascode bias: [vdd] xbp1 [pmid] xbp2 [vbpc]
pc, pg_ = mos(20.0, YP, [(5.0, 1.0, pbus[0], YP + 1.15), (1.0, 2.5, pbus[0], YP + 2.65)])
strip(pc[0], V[0] + 1.1, YP + 0.3)
strip(pc[2], pbus_c - 0.4, YP + 0.3)
via("via1", pc[2] - WM / 2, pbus_c - 0.4, pc[2] + WM / 2, pbus_c + 0.4)
rect("lvtn", 20.0 - 0.2, YP - 0.35, pc[2] + 0.45, YP + 2.5 + 0.35)

# cascodes, two lvt fingers of w = 25, l = 1 along the row: reference, source 0, source 1
OUT_LO, OUT_HI = YP + 3.9, YP + 5.1
tabs, plane = [], {}
for x0, net, slot, edge in ((46.0, "pr", OUT_LO, False), (78.0, "s0", OUT_HI, True), (106.0, "s1", OUT_LO, True)):
    source, tab_x = cascode(x0, YP, "DSD", [1.0, 1.0], pbus, slot, edge)
    via("via1", LAND[net] - 0.4, source[0], LAND[net] + 0.4, source[1])
    plane[net] = [source]
    tabs.append(tab_x)
    rect("lvtn", x0 - 1.2, YP - 0.35, x0 + CL + 0.35, YP + 3.5 + 0.35)
pg_lines = [pg_low, (OUT_LO, OUT_LO + 0.8)]
label("m2", "isrc0", XE - 0.3, OUT_HI + 0.4)
label("m2", "isrc1", XE - 0.3, OUT_LO + 0.4)
vbpc_gates = [sum(ab) / 2 for ab in pg_] + tabs
rect("poly", pg_[0][0], pbus[0], tabs[-1] + 0.25, pbus[1])
for x in vbpc_gates:
    pcon(x, pbus_c, m2=True)
rect("m2", 0.0, pbus_c - 0.4, tabs[-1] + 0.25, pbus_c + 0.4)

# xhs: pg to vdd in power-down, beside the reference cascode's drains
sc, sg = mos(72.5, YP, [(1.0, 2.0, YP - 0.15, YP + 5.9)])
pcon(sum(sg[0]) / 2, OUT_HI + 0.4, m2=True)
rect("m2", COLUMN["pdb"] - 0.3, OUT_HI, sum(sg[0]) / 2 + 0.2, OUT_HI + 0.8)
rect("m1", 46.0 + CL + 0.3, YP + 0.6, sc[0], YP + 1.1)
strip(sc[1], YP + 1.7, V[1] + 0.1)
label("m2", "vbpc", 0.3, pbus_c)
rect("psdm", 9.0 - 0.125, YP - 0.125, 106.0 + CL + 0.125, YP + CW + 0.125)

# pMOS array, two rows of w = 20, l = 6 fingers between n-tap rails
for j, (text, y0, up, rail) in enumerate(((PMOS[1], YB, False, V[2] + 0.1), (PMOS[0], YA, True, V[2] + 1.1))):
    slots = {net: y0 + 2.0 + 1.5 * k for k, net in enumerate(["pr", "s0", "s1"])}
    bus_c, end = array_row(X0, y0, PW, PL, text, PMOS_NET, slots, up, rail)
    rect("psdm", X0 - 0.125, y0 - 0.125, end + 0.125, y0 + PW + 0.125)
    rect("m2", X0, bus_c - 0.4, end, bus_c + 0.4)
    pg_lines.append((bus_c - 0.4, bus_c + 0.4))
    for u in set(text):
        plane[PMOS_NET[u]].append((slots[PMOS_NET[u]], slots[PMOS_NET[u]] + 0.8))
print("pMOS array centroids (column, row, units):", centroid(PMOS, PMOS_NET))

# collectors from the pMOS array down to the cascode sources, and pg from the copy to the gates
for net in ("pr", "s0", "s1"):
    collector(LAND[net], *plane[net])
collector(LAND["pg"], *pg_lines)

# west columns
column("ref", *ref_lines, YC + 0.5)
column("pd", YC + 1.85, YP + 0.97)
column("pdb", YC - 0.85, OUT_HI + 0.4)
column("vbnc", cbus_c, vbnc_y)
column("vbpc", vbpc_y, pbus_c)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
out = gdstk.Library("megref", unit=1e-6, precision=1e-9)
out.add(top)
out.write_gds(OUT)
box = top.bounding_box()
area = (box[1][0] - box[0][0]) * (box[1][1] - box[0][1])
print(f"wrote {OUT}: bounding box {box}, {area:.0f} um2")
