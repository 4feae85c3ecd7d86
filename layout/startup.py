"""Megref start-up layout."""
import os

import gdstk

# placement, west to east
# Each strip is one diffusion: region nets with gate:w/l fingers between them. vss and vdd regions
# go to the rails, every other terminal to its track in the channel between the rows.
NMOS = [
    ("vss pd:0.42/0.5 pdb", False),                                                  # xpdn
    ("pgs bias:3/1 vss bias:3/1 pgs engage:0.42/1 vgp", False),                      # xpgs in two halves, xpg
    ("vss bias:1/1 pbs engage:0.42/1 vbpc", False),                                  # xpbs, xpb
    ("engage compare:0.42/1 vss pd:0.42/1 engage", False),                           # xm6, xhe
    ("compare idle:0.42/1 vss pd:0.42/1 idle", False),                               # xdf, xhi
    ("idle a:1/2 vss", True),                                                        # xdd
    ("mirror a:2/4 tail su:2/4 compare su:2/4 tail a:2/4 mirror", True),             # xm1 xm2 xm2 xm1
    ("tail bias:2/4 vss", False),                                                    # xmt
    ("mirror bias:0.42/7 vss bias:0.42/7 compare", False),                           # xka, xkb
    ("pbias bias:0.42/8 vss", False),                                                # xnt
    ("bias pd:0.42/1 vss", False),                                                   # xhb
    ("bias bias:1/4 vss bias:1/4 bias", False),                                      # xnb1, xnb2
]
PMOS = [
    ("vdd pd:0.42/0.5 pdb", False),                                                  # xpdp
    ("vdd pdb:1/1 vgp", False),                                                      # xhg
    ("vdd pdb:0.42/1 compare", False),                                               # xhc
    ("vdd compare:1/1 engage", True),                                                # xm5
    ("vdd vdd:2/8 vdd", True),                                                       # dummy
    ("mirror mirror:2/8 vdd mirror:2/8 compare mirror:2/8 vdd mirror:2/8 mirror", True),  # xm3 xm4 xm4 xm3
    ("vdd vdd:2/8 vdd", True),                                                       # dummy
    ("idle pbias:0.42/8 vdd pbias:0.42/8 su", True),                                 # xdu, xpt
    ("pbias pbias:1/4 vdd", True),                                                   # xpd
    ("vdd pd:0.42/1 rtopb", True),                                                   # xsb
]
# channel tracks, bottom to top
TRACKS = ["pd", "pdb", "engage", "vgp", "vbpc", "pgs", "bias", "tail", "a", "su", "mirror", "compare",
          "idle", "pbias", "rtopb"]
WEST_PINS = ["a", "su", "vgp", "vbpc", "pd"]
EAST_PINS = ["pdb"]
# resistor: 48 segments of res_high_po w = 0.35, l = 99.05 in series, from bias (bottom, east) to rtopb
SEGMENTS, SEG_L, SEG_W, SEG_PITCH = 48, 99.05, 0.35, 0.6

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PNP_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/pymacros/cells/"
                       "fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")
OUT = os.path.join(ROOT, "build/gds/startup.gds")

LAYER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
         "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
         "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
         "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20)}
# cut layer: (lower metal, upper metal, cut size, cut space, inset of the cuts from the box)
CUT = {"mcon": ("li", "m1", 0.17, 0.19, 0.06), "via1": ("m1", "m2", 0.15, 0.17, 0.085),
       "via2": ("m2", "m3", 0.20, 0.20, 0.085)}
SD = 0.5          # source/drain region length between gates
GAP = 0.5         # diffusion to gate pad
BUS = 0.5         # gate pad height
WM = 0.5          # source/drain strip width on met1
WV = 0.4          # met3 drop width

top = gdstk.Cell("startup")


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
    """Poly contact centred at (x, y) on a poly pad: licon, npc, li pad, mcon, met1 pad (and via1)."""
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


def parse(pattern):
    """Region nets and (gate, w, l) fingers of one strip pattern."""
    words = pattern.split()
    fingers = []
    for word in words[1::2]:
        gate, size = word.split(":")
        w, l = size.split("/")
        fingers.append((gate, float(w), float(l)))
    return words[0::2], fingers


def tie_strip(x0, y0, x1, y1, implant):
    """Tap strip with its implant, li, met1 and contacts."""
    rect("tap", x0, y0, x1, y1)
    rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect("li", x0, y0, x1, y1)
    rect("m1", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    cuts("licon", x0 + 0.1, y0 + 0.12, x1 - 0.1, y1 - 0.12, 0.17, 0.19)
    cuts("mcon", x0 + 0.1, y0 + 0.12, x1 - 0.1, y1 - 0.12, 0.17, 0.19)


# floorplan
XROW = 10.5                             # first strip of both rows, east of the pnp column
RAIL_VSS = (0.0, 1.2)
NY0 = 2.2                               # nMOS strips, bottom-aligned
PTOP = 29.4                             # pMOS strips, top-aligned
RAIL_VDD = (30.6, 31.8)
TRACK_Y0, TRACK_PITCH, TRACK_H = 6.8, 1.25, 0.5
track_y = {net: TRACK_Y0 + k * TRACK_PITCH for k, net in enumerate(TRACKS)}
drops = {net: [] for net in TRACKS}     # x of every connection on each track


def to_track(net, x, y, layer, wd):
    """Run a met1 (from below) or met3 (from above) wire from y to the net's track, with its via."""
    ty = track_y[net]
    if layer == "m1":
        strip(x, y, ty + TRACK_H, "m1", wd)
        via("via1", x - wd / 2, ty, x + wd / 2, ty + TRACK_H)
    else:
        strip(x, ty, y, "m3", WV)
        via("via2", x - WV / 2, ty, x + WV / 2, ty + TRACK_H)
    drops[net].append(x)


def row(strips, nmos):
    """Draw one row of strips and wire each terminal to its rail or track; returns its east end."""
    rail = "vss" if nmos else "vdd"
    x = XROW
    lvt_boxes = []
    ys = []
    for pattern, lvt in strips:
        regions, fingers = parse(pattern)
        wmax = max(w for _, w, _ in fingers)
        y0 = NY0 if nmos else PTOP - wmax
        ys += [y0, y0 + wmax]

        # gate pads face the channel, or the rail for a gate on the rail
        poly = []
        for gate, w, l in fingers:
            toward_rail = gate == rail
            below = nmos == toward_rail
            pb = y0 - GAP - BUS if below else y0 - 0.15
            pt = y0 + w + GAP + BUS if not below else y0 + w + 0.15
            poly.append((l, w, pb, pt))
        centres, gates = mos(x, y0, poly)

        # source and drain regions
        for i, (xc, net) in enumerate(zip(centres, regions)):
            h = min(fingers[max(i - 1, 0)][1], fingers[min(i, len(fingers) - 1)][1])
            if net == rail:
                if nmos:
                    strip(xc, RAIL_VSS[1] - 0.1, y0 + 0.3)
                else:
                    strip(xc, y0 + h - 0.3, RAIL_VDD[0] + 0.1)
            elif net in track_y:
                if nmos:
                    to_track(net, xc, y0 + h - 0.3, "m1", WM)
                else:
                    ym = y0 + h / 2
                    via("via1", xc - WV / 2, ym - 0.2, xc + WV / 2, ym + 0.2)
                    via("via2", xc - WV / 2, ym - 0.2, xc + WV / 2, ym + 0.2)
                    to_track(net, xc, ym + 0.2, "m3", WV)

        # gate contacts
        for i, ((gate, w, l), (a, b)) in enumerate(zip(fingers, gates)):
            xg = (a + b) / 2
            if l < 0.7:                 # too short for a pad between the strips: contact over the rail region
                k = i if regions[i] == rail else i + 1
                xg = centres[k]
            if gate == rail:
                yp = y0 - GAP - BUS / 2 if nmos else y0 + w + GAP + BUS / 2
            else:
                yp = y0 + w + GAP + BUS / 2 if nmos else y0 - GAP - BUS / 2
            rect("poly", min(a, xg - 0.25), yp - BUS / 2, max(b, xg + 0.25), yp + BUS / 2)
            if gate == rail:
                pcon(xg, yp)
                if nmos:
                    rect("m1", xg - 0.2, RAIL_VSS[1] - 0.1, xg + 0.2, yp)
                else:
                    rect("m1", xg - 0.2, yp, xg + 0.2, RAIL_VDD[0] + 0.1)
            elif nmos:
                pcon(xg, yp)
                to_track(gate, xg, yp, "m1", 0.4)
            else:
                pcon(xg, yp, m2=True)
                via("via2", xg - 0.2, yp - 0.2, xg + 0.2, yp + 0.2)
                to_track(gate, xg, yp, "m3", WV)

        x1 = centres[-1] + SD / 2
        if lvt:
            lvt_boxes.append((x, y0, x1, y0 + wmax))
        x = x1 + (1.2 if lvt else 0.8)
    x_last = x1
    rect("nsdm" if nmos else "psdm", XROW - 0.125, min(ys) - 0.125, x_last + 0.125, max(ys) + 0.125)
    for box in lvt_boxes:
        rect("lvtn", box[0] - 0.2, box[1] - 0.35, box[2] + 0.2, box[3] + 0.35)
    return x_last


# transistor rows
n_end = row(NMOS, True)
p_end = row(PMOS, False)
ROW_END = max(n_end, p_end)

# resistor, horizontal segments above the vdd rail
RXB = 2.5                               # body start
RY0 = 33.6
XE_BIAS = max(RXB + SEG_L + 3.4, ROW_END + 1.0)
XE_RTOP = XE_BIAS + 1.2
WIDTH = max(XE_RTOP + 0.8, ROW_END + 2.0)
seg_y = [RY0 + i * SEG_PITCH for i in range(SEGMENTS)]
for y in seg_y:
    rect("polyres", RXB, y, RXB + SEG_L, y + SEG_W)
    rect("poly", RXB - 2.1, y, RXB + SEG_L + 2.1, y + SEG_W)
    yc = y + SEG_W / 2
    for x_end, s in ((RXB, -1), (RXB + SEG_L, 1)):                                 # heads
        rect("licon", x_end + s * 0.02, yc - 0.095, x_end + s * 2.02, yc + 0.095)
        rect("li", x_end - s * 0.06, y, x_end + s * 2.1, y + SEG_W)
ytop = seg_y[-1] + SEG_W
rect("rpm", RXB - 2.3, RY0 - 0.46, RXB + SEG_L + 2.3, ytop + 0.46)
rect("psdm", RXB - 2.21, RY0 - 0.11, RXB + SEG_L + 2.21, ytop + 0.11)
rect("npc", RXB - 2.195, RY0 - 0.095, RXB + SEG_L + 2.195, ytop + 0.095)

# join the segments in series: west heads of 0-1, 2-3 ..., east heads of 1-2, 3-4 ...
for i in range(SEGMENTS - 1):
    x_end, s = (RXB, -1) if i % 2 == 0 else (RXB + SEG_L, 1)
    rect("li", x_end - s * 0.06, seg_y[i], x_end + s * 2.1, seg_y[i + 1] + SEG_W)

# string ends on the east heads, down on met3 to their tracks
for i, net, xe in ((0, "bias", XE_BIAS), (SEGMENTS - 1, "rtopb", XE_RTOP)):
    y = seg_y[i]
    xh = RXB + SEG_L
    for k in range(6):
        xc = xh + 0.12 + 0.36 * k
        rect("mcon", xc - 0.085, y + SEG_W / 2 - 0.085, xc + 0.085, y + SEG_W / 2 + 0.085)
    rect("m1", xh - 0.035, y - 0.05, xe + 0.2, y + SEG_W + 0.05)
    ym = y + SEG_W / 2
    via("via1", xe - 0.2, ym - 0.2, xe + 0.2, ym + 0.2)
    via("via2", xe - 0.2, ym - 0.2, xe + 0.2, ym + 0.2)
    to_track(net, xe, ym + 0.2, "m3", WV)

# pnp column: four sense units on a 6.7 um pitch inside a ring of substrate ties
pnp = [c for c in gdstk.read_gds(PNP_GDS).cells if c.name == "sky130_fd_pr__pnp_05v5_W3p40L3p40"][0]
PX, PY, P = 1.0, 2.0, 6.7
for j in range(4):
    y = PY + j * P
    top.add(gdstk.Reference(pnp, (PX, y)))
    rect("li", PX + 0.22, y + 3.0, PX + 1.29, y + 3.4)                            # base ring to collector ring
for k in (1, 2, 3):                     # collector rings merged across the abutment gaps
    for layer in ("tap", "li"):
        rect(layer, PX + 0.13, PY + k * P - 0.13, PX + P - 0.13, PY + k * P + 0.13)
R0, R1 = 0.8, 0.3                       # substrate-tie ring, outside and over the outer collector rings
X0, Y0, X1, Y1 = PX, PY, PX + P, PY + 4 * P


def frame(layer, out, inn):
    """A rectangular ring between the column box grown by out and by inn (negative: shrunk)."""
    top.add(*gdstk.boolean(gdstk.rectangle((X0 - out, Y0 - out), (X1 + out, Y1 + out)),
                           gdstk.rectangle((X0 - inn, Y0 - inn), (X1 + inn, Y1 + inn)), "not",
                           layer=LAYER[layer][0], datatype=LAYER[layer][1]))


frame("tap", R0, -R1)
frame("li", R0, -R1)
frame("psdm", R0 + 0.125, 0)
for box in ((X0 - 0.7, Y0 - 0.7, X0 - 0.1, Y1 + 0.7), (X1 + 0.1, Y0 - 0.7, X1 + 0.7, Y1 + 0.7),
            (X0 + 0.1, Y0 - 0.7, X1 - 0.1, Y0 - 0.1), (X0 + 0.1, Y1 + 0.1, X1 - 0.1, Y1 + 0.7)):
    cuts("licon", *box, 0.17, 0.19)
for x0, y0, x1, y1 in ((X0 - R0, Y0 - R0, X0 + 0.2, Y1 + R0), (X1 - 0.2, Y0 - R0, X1 + R0, Y1 + R0),
                       (X0 + 0.2, Y1 - 0.2, X1 - 0.2, Y1 + R0), (X0 + 0.2, Y0 - R0, X1 - 0.2, Y0 + 0.2)):
    rect("m1", x0, y0, x1, y1)
    cuts("mcon", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.17, 0.19)
rect("m1", X0 - R0, RAIL_VSS[1] - 0.1, X1 + R0, Y0 - R0)                        # ring onto the vss rail

# emitters chained up the column, and su to its track
for j in range(3):
    ya, yb = PY + j * P + 4.875, PY + (j + 1) * P + 1.825
    rect("m1", PX + 1.825 + 0.525, ya, PX + 4.875 - 0.525, yb)
EX = PX + P / 2
ty = track_y["su"]
via("via1", EX - 0.5, ty, EX + 0.5, ty + TRACK_H)
drops["su"].append(EX)

# tracks, with the pins carried out to the block's edges
for net, xs in drops.items():
    x0, x1 = min(xs) - 0.25, max(xs) + 0.25
    if net in WEST_PINS:
        x0 = 0.0
    if net in EAST_PINS:
        x1 = WIDTH
    rect("m2", x0, track_y[net], x1, track_y[net] + TRACK_H)
    if net in WEST_PINS:
        label("m2", net, 0.3, track_y[net] + TRACK_H / 2)
    elif net in EAST_PINS:
        label("m2", net, WIDTH - 0.3, track_y[net] + TRACK_H / 2)

# rails: vss with substrate ties, vdd with well ties in an n-well over the pMOS row
rect("m1", 0.0, RAIL_VSS[0], WIDTH, RAIL_VSS[1])
tie_strip(XROW - 1.0, RAIL_VSS[0] + 0.3, WIDTH - 0.5, RAIL_VSS[1] - 0.3, "psdm")
rect("m1", 0.0, RAIL_VDD[0], WIDTH, RAIL_VDD[1])
tie_strip(0.5, RAIL_VDD[0] + 0.3, WIDTH - 0.5, RAIL_VDD[1] - 0.3, "nsdm")
rect("nwell", 0.0, RAIL_VDD[0] - 0.4, WIDTH, RAIL_VDD[1] + 0.4)
rect("nwell", XROW - 1.0, PTOP - 2.0 - 0.5, p_end + 1.0, RAIL_VDD[1] + 0.4)
label("m1", "vss", 0.3, sum(RAIL_VSS) / 2)
label("m1", "vdd", 0.3, sum(RAIL_VDD) / 2)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
out = gdstk.Library("megref", unit=1e-6, precision=1e-9)
out.add(top, pnp)
out.write_gds(OUT)
print(f"wrote {OUT}: bounding box {top.bounding_box()}")
