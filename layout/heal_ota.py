# =============================================================================
# heal_ota.py : two-stage OTA with chopper, common-centroid input quad
# =============================================================================
# Writes build/gds/heal_ota.gds:  $(PYTHON_EXE) layout/heal_ota.py
#
# Core bands, north to south, about the axis x = 0 (mirror pairs left and
# right swap l and r, cs and cx, csb and cxb, g1 and g2):
#     PMOS   P1  D xm7 xm7d xmbn xmb D                   gates south
#            P2  xmt | D xm10 xm8 xspp | xxpp xm9 xm11 D | xmt   gates north
#     quad   xm1 xm2 / xm2 xm1, each half of a device in an n-well of its
#            own on ts, a dummy at both ends of every well
#     W2     xsi1 xxi1 | xsqn xxqn | xsi2 xxi2            gates south
#     W      r1bl r1l | xspn xxpn | r1r r1br              gates north
#     C      D xm5 xm6c xxon | xson xm6c xm5 D, xm7c xm7n xm6   gates north
#     S1     D xm3 | xm4 D xmdn                          gates south
#     S0     D xm4 | xm3 D                               gates north
# The chopper's switches sit in mirror pairs on the axis, straight west and
# crossed east, one pair a row, so that either state sees the same
# junctions and wires.  East of the core: Metal3 lanes, the bias resistors
# (xru, xr2, xrz, xrib) standing north-south, then the MIM capacitors:
# xcg and xcib on top, xcc below them, xcu and xct in a column of their own.
# Sources and drains are the PCells' Metal1 strips; rail strips run on to
# their tap row, the rest end at a Metal2 track of their net in the channel
# beside the row.  Gates are poly bars with a Metal1 pad, joined on Metal2
# at the pad or at a track a stub away.  Metal3 trunks join the channels;
# Metal4 hooks join the lanes to the resistors and capacitors.  Split
# devices are joined by the tracks; LVS merges the halves.  No finger is
# wider than 10 um, the width range of the kit's MOS models.

import os
import sys

KLPY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLPY, os.path.join(KLPY, "pycell4klayout-api/source/python")]
import klayout.db as db                 # noqa: E402
import sg13g2_pycell_lib                # noqa: E402,F401  (library SG13_dev)

TP = 0.65                       # track pitch
GAP = 0.6                       # active to active within a row
SWAP = dict(fl="fr", nl="nr", dl="dr", ql="qr", sl="sr", cs="cx", csb="cxb", g1="g2")
SWAP.update({b: a for a, b in list(SWAP.items())})

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("heal_ota")
LY = {name: ly.layer(*gds) for name, gds in dict(
    act=(1, 0), psd=(14, 0), nwell=(31, 0), poly=(5, 0), cont=(6, 0),
    m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0), v3=(49, 0),
    m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0),
    m1_text=(8, 25), m2_text=(10, 25)).items()}
CH = {}                         # channel -> net -> [level, xs]
WIRES = {"m3": [], "m4": []}    # net-tagged boxes, checked for shorts at the end


def box(layer, x1, y1, x2, y2, net=None):
    b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(LY[layer]).insert(b)
    if net and layer in WIRES:
        WIRES[layer].append((net, b))


def cuts(x1, y1, x2, y2, enc=0.12):
    """Contacts centred in a box less enc."""
    nx = int((x2 - x1 - 2 * enc + 0.18) / 0.34 + 1e-6)
    ny = int((y2 - y1 - 2 * enc + 0.18) / 0.34 + 1e-6)
    x0 = round(((x1 + x2) - (nx * 0.34 - 0.18)) / 2 / 0.005) * 0.005
    y0 = round(((y1 + y2) - (ny * 0.34 - 0.18)) / 2 / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            box("cont", x0 + i * 0.34, y0 + j * 0.34, x0 + i * 0.34 + 0.16, y0 + j * 0.34 + 0.16)


def via(layer, x, y, pads=(), net=None):
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in pads:
        box(m, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)


def drop(ch, net, x):
    """Metal1 landing and via1 at the net's track."""
    y = CH[ch][net][0]
    box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via("v1", x, y)
    CH[ch][net][1].append(x)


def trunk(net, x, *chs):
    """Metal3 trunk joining the net's tracks in the channels (or to a y)."""
    ys = [c if isinstance(c, float) else CH[c][net][0] for c in chs]
    box("m3", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15, net)
    for c, y in zip(chs, ys):
        if not isinstance(c, float):
            via("v2", x, y)
            CH[c][net][1].append(x)


def hook(net, *pts, ends=1):
    """Metal4 path through the points, via3 onto Metal3 at its first end
    (and at its last if ends=2)."""
    for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
        box("m4", min(x1, x2) - 0.15, min(y1, y2) - 0.15, max(x1, x2) + 0.15, max(y1, y2) + 0.15, net)
    for x, y in (pts[0], pts[-1])[:ends]:
        via("v3", x, y)


def stack(net, x, y):
    """Via2 and via1 from a Metal3 pad down to Metal1 at a point (hook()
    puts the via3)."""
    via("v2", x, y, ("m3", "m2"), net)
    via("v1", x, y)


def tap(kind, x1, y1, x2, y2, label=None):
    box("act", x1, y1, x2, y2)
    box("m1", x1, y1, x2, y2)
    cuts(x1, y1, x2, y2)
    if kind == "p":
        box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    if label:
        top.shapes(LY["m1_text"]).insert(db.DText(label, (x1 + x2) / 2, (y1 + y2) / 2))


def wid(l, ng):
    """Active width of a PCell of ng fingers."""
    return ng * (l + 0.38) + 0.3


class Row:
    """Devices with their gates at y; strips run north if up, else south.

    A gate whose track is off the pad line takes a stub at finger stub."""

    def __init__(self, kind, y, up, ch, gch, rail, ytap):
        self.kind, self.y, self.up, self.ch, self.gch = kind, y, up, ch, gch
        self.rail, self.ytap = rail, ytap

    def dev(self, w, l, ng, x0, nets, gate, stub=None):
        wf = round(w / ng, 3)
        fp = l + 0.38
        s = -1 if self.up else 1            # from y toward the gate bar
        south = self.y if self.up else self.y - wf
        edge = self.y - s * wf              # strip side
        cell = ly.create_cell(self.kind, "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6, "ng": ng})
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(float(x0), float(south))))
        if self.kind == "pmos":             # pSD joined across the row's gaps
            box("psd", x0 - 0.5, south - 0.3, x0 + ng * fp + 0.8, south + wf + 0.3)
        # strips
        for i in range(ng + 1):
            x, net = x0 + 0.15 + fp * i, nets[i % 2]
            if net == self.rail:
                box("m1", x - 0.08, edge, x + 0.08, self.ytap - s * 0.1)
            else:
                lev = CH[self.ch][net][0]
                box("m1", x - 0.08, edge, x + 0.08, lev - s * 0.145)
                drop(self.ch, net, x)
        # gate bar: poly, a contact each finger, Metal1 pad
        gx = [x0 + 0.34 + fp * k + l / 2 for k in range(ng)]
        y = self.y
        box("poly", gx[0] - 0.15, y + s * 0.15, gx[-1] + 0.15, y + s * 0.62)
        for x in gx:
            box("cont", x - 0.08, y + s * 0.305, x + 0.08, y + s * 0.465)
        pad = y + s * 0.385
        if gate == self.rail:                # dummy: gate tied to its first strip
            box("m1", x0 + 0.07, y, x0 + 0.23, pad)
            box("m1", x0 + 0.07, y + s * 0.24, gx[-1] + 0.18, y + s * 0.53)
            return
        box("m1", gx[0] - 0.18, y + s * 0.24, gx[-1] + 0.18, y + s * 0.53)
        lev = CH[self.gch][gate][0]
        x = (gx[0] + gx[-1]) / 2 if stub is None else gx[stub]
        box("m1", x - 0.105, pad, x + 0.105, lev)
        drop(self.gch, gate, x)

    def twin(self, w, l, ng, x0, nets, gate, swap=True):
        """A device west of the axis and its mirror image east; the image
        takes the other side's nets (swap) or the same ones (a split device)."""
        self.dev(w, l, ng, x0, nets, gate)
        m = tuple(SWAP.get(n, n) for n in nets) if swap else nets
        self.dev(w, l, ng, -x0 - wid(l, ng), m[::-1] if ng % 2 else m,
                 SWAP.get(gate, gate) if swap else gate)


def channel(name, base, step, *levels):
    """Tracks from base outward by step; each level a net or a tuple of nets."""
    CH[name] = {}
    for i, nets in enumerate(levels):
        for net in (nets,) if isinstance(nets, str) else nets:
            CH[name][net] = [base + i * step, []]


def res(w, l, x, y, rot=0, b=0):
    """An rppd with its body's corner at (x, y), turned by rot quarters;
    returns its two heads' centres, its first head first."""
    pars = {"w": w * 1e-6, "l": l * 1e-6}
    if b:
        pars.update(b=b, ps=0.18e-6)
    cell = ly.create_cell("rppd", "SG13_dev", pars)
    t = db.DCplxTrans(1.0, 90.0 * rot, False, float(x), float(y))
    top.insert(db.DCellInstArray(cell.cell_index(), t))
    heads = sorted(cell.shapes(ly.layer(8, 0)).each(), key=lambda s: s.dbox.center().y)
    return [t * s.dbox.center() for s in heads]


def to_track(ch, net, p):
    """A resistor head's Metal1 down or up to its track."""
    lev = CH[ch][net][0]
    box("m1", p.x - 0.105, p.y, p.x + 0.105, lev)
    drop(ch, net, p.x)


# --- NMOS region: sinks S0 and S1 -------------------------------------------------
XW, XE = -29.18, 29.18                  # ptap columns, under the fr and fl lanes
channel("cs0", 1.45, TP, ("fr", "fl"))
YS0 = 7.0
channel("gS", YS0 + 0.385, 0.83, "ul", "u")
YS1 = YS0 + 1.6
channel("cs1", YS1 + 5.55, TP, ("fr", "u"), "fl")
YM = CH["cs1"]["fl"][0] + 0.5           # mid ptap row
tap("p", XW, 0.0, XE, 0.78, "vss")
tap("p", XW, YM, XE, YM + 0.78)

s0 = Row("nmos", YS0, False, "cs0", "gS", "vss", 0.78)
s0.twin(35, 2, 7, -17.26, ("vss", "fr"), "ul")              # xm4 | xm3
s0.twin(5, 2, 1, -20.54, ("vss", "vss"), "vss")             # dummies
s1 = Row("nmos", YS1, True, "cs1", "gS", "vss", YM)
s1.twin(35, 2, 7, -17.26, ("vss", "fl"), "ul")              # xm3 | xm4
s1.twin(5, 2, 1, -20.54, ("vss", "vss"), "vss")             # dummies
s1.dev(10, 2, 2, 21.14, ("vss", "u"), "u")                  # xmdn

# --- C: cascodes, the o1 switch pair, the load-gate string, xm6 --------------------
YC0 = YM + 0.78 + 0.5
channel("cc", YC0, TP, ("fr", "n7", "out"), "fl", ("nl", "pg"), "nr", "o1")
YC = CH["cc"]["o1"][0] + 0.55 + 8.5
channel("gC", YC + 0.385, TP, "t", "o1", ("cx", "cs", "ul"))
c = Row("nmos", YC, False, "cc", "gC", "vss", YM + 0.78)
c.twin(4, 0.5, 1, -1.48, ("nl", "o1"), "cx")                # xxon | xson
c.twin(16, 1, 2, -5.14, ("fr", "nr"), "t", swap=False)      # xm6c halves
c.twin(16, 1, 2, -8.8, ("fl", "nl"), "t", swap=False)       # xm5 halves
c.twin(8, 1, 1, -11.08, ("vss", "vss"), "vss")              # dummies
c.dev(22.5, 1, 3, 11.68, ("pg", "n7"), "t")                 # xm7c
c.dev(22.5, 2, 3, 16.72, ("n7", "vss"), "ul")               # xm7n
c.dev(25.5, 0.5, 3, 24.76, ("vss", "out"), "o1")            # xm6

# --- W: mirror-gate switch pair and the two resistor chains -----------------------
channel("cw1", CH["gC"]["ul"][0] + TP, TP, ("nl", "ql", "dl", "pa", "dr", "qr", "nr"))
YW = CH["cw1"]["pa"][0] + 0.55 + 2.0
w = Row("nmos", YW, False, "cw1", "gW", "vss", 0.0)
channel("gW", YW + 0.385 + 0.83, TP, "cs", "cx")
w.twin(2, 0.5, 1, -1.48, ("dl", "pa"), "cs")                # xspn | xxpn
# chains drawn alike: n -- r1b -- q -- r1 -- d, the d end toward the axis
for sgn, (n, q, d) in ((-1, ("nl", "ql", "dl")), (1, ("nr", "qr", "dr"))):
    for l, x, ends in ((2.0, 22.8, (q, n)), (18.0, 2.8, (d, q))):
        x0 = -x - l if sgn < 0 else x
        h = res(0.5, l, x0, YW - 0.75, rot=3)               # xr1b?, xr1?
        for p, net in zip(sorted(h, key=lambda p: abs(p.x)), ends):
            to_track("cw1", net, p)

# --- W2: input switch pairs and the cascode-gate switch pair ----------------------
YW2 = CH["gW"]["cx"][0] + 0.83 + 0.385
w2 = Row("nmos", YW2, True, "cw2", "gW", "vss", 0.0)
channel("cw2", YW2 + 5.55, TP, ("g1", "pb", "g2"), ("innx", "inn"), ("inp", "inpx"), ("ql", "qr"))
# the crossed pair's inputs are pins of their own (inpx, innx)
w2.dev(10, 0.13, 2, -6.12, ("g1", "inp"), "cs")             # xsi1
w2.dev(10, 0.13, 2, 6.12 - wid(0.13, 2), ("g2", "inpx"), "cx")  # xxi2
w2.dev(10, 0.13, 2, -4.2, ("g1", "innx"), "cx")             # xxi1
w2.dev(10, 0.13, 2, 4.2 - wid(0.13, 2), ("g2", "inn"), "cs")    # xsi2
w2.twin(2, 0.5, 1, -1.48, ("ql", "pb"), "cs")               # xsqn | xxqn
YT = CH["cw2"]["ql"][0] + 0.5           # ptap row on top of the NMOS region
tap("p", XW, YT, XE, YT + 0.78)
for x in (XW, XE - 0.78):               # ptap columns between the rows
    tap("p", x, 0.78, x + 0.78, YM)
    tap("p", x, YM + 0.78, x + 0.78, YT)

# --- input quad: A = xm1 (fr, g1), B = xm2 (fl, g2) -----------------------------
B = YT + 0.78 + 0.6
channel("qs", B + 2.0, -TP, "fl", "fr")
channel("qg", B + 13.535, TP, "g2", "g1")
channel("qn", B + 25.72, TP, "fr", "fl")
CH["qts"], CH["qtn"] = {"ts": [B + 0.5, []]}, {"ts": [B + 27.2, []]}
qb = Row("pmos", B + 12.5, False, "qs", "qg", "ts", B + 1.0)
qt = Row("pmos", B + 15.22, True, "qn", "qg", "ts", B + 26.7)
for row, pair, stub in ((qt, "AB", 4), (qb, "BA", 10)):     # stubs apart
    for a, p in zip((-26.86, 1.3), pair):
        net, gate = ("fr", "g1") if p == "A" else ("fl", "g2")
        row.dev(10, 1, 1, a, ("ts", "ts"), "ts")                # dummy
        row.dev(150, 1, 15, a + 2.28, ("ts", net), gate, stub)  # half of xm1 or xm2
        row.dev(10, 1, 1, a + 23.88, ("ts", "ts"), "ts")        # dummy
for y in (B, B + 26.7):
    for x in (-26.86, 1.3):
        tap("n", x, y, x + 25.56, y + 1.0)
    box("m1", -26.86, y, 26.86, y + 1.0)                    # ts taps joined
for y1, y2 in ((B - 0.3, B + 12.81), (B + 14.91, B + 28.0)):
    for x in (-27.17, 0.99):
        box("nwell", x, y1, x + 26.18, y2)
for x in (-12.9, 12.9):
    drop("qts", "ts", x)
    drop("qtn", "ts", x)

# --- PMOS band -----------------------------------------------------------------------
YP = B + 29.2                           # ntap ring, bottom row
YP2 = YP + 1.0 + 0.35 + 2 * TP + 0.55 + 10.0
channel("c2", YP2 - 10.55, -TP, ("sl", "pa", "sr"), ("dl", "dr"), "ts")
channel("g12", YP2 + 0.385, TP, "pa", "pb", ("csb", "cxb"), "ibl", ("pg", "ib"))
YP1 = CH["g12"]["pg"][0] + 0.385
channel("c1", YP1 + 10.55, TP, "out", "pg", "t", "ib")
YPT = CH["c1"]["ib"][0] + 0.35          # ntap ring, top row
p2 = Row("pmos", YP2, False, "c2", "g12", "vdd", YP + 1.0)
p2.twin(4, 0.5, 1, -1.48, ("dl", "pa"), "csb")              # xspp | xxpp
p2.twin(27, 1, 3, -6.52, ("sl", "vdd"), "pa")               # xm8 | xm9
p2.twin(32, 0.5, 4, -10.94, ("sl", "dl"), "pb")             # xm10 | xm11
p2.twin(8, 0.5, 1, -12.72, ("vdd", "vdd"), "vdd")           # dummies
p2.twin(100, 1, 10, -27.42, ("vdd", "ts"), "ibl", swap=False)   # xmt halves
p1 = Row("pmos", YP1, True, "c1", "g12", "vdd", YPT)
p1.dev(10, 0.5, 1, -10.73, ("vdd", "vdd"), "vdd")           # dummy
p1.dev(200, 0.5, 20, -8.95, ("vdd", "out"), "pg")           # xm7
p1.dev(20, 0.5, 2, 9.55, ("vdd", "pg"), "pg")               # xm7d
p1.dev(20, 1, 2, 12.21, ("vdd", "t"), "ibl")                # xmbn
p1.dev(20, 1, 2, 15.87, ("vdd", "ib"), "ib")                # xmb
p1.dev(10, 1, 1, 19.53, ("vdd", "vdd"), "vdd")              # dummy
XP = 29.0
tap("n", -XP, YP, XP, YP + 1.0)                             # ntap ring
tap("n", -XP, YPT, XP, YPT + 1.0, "vdd")
for x in (-XP, XP - 1.0):
    tap("n", x, YP + 1.0, x + 1.0, YPT)
box("nwell", -XP - 0.3, YP - 0.3, XP + 0.3, YPT + 1.3)

# --- trunks in the core ------------------------------------------------------------
trunk("fr", -28.6, "qn", "qs", "cc", "cs1", "cs0")
trunk("fl", 28.6, "qn", "qs", "cc", "cs1", "cs0")
trunk("ts", -12.9, "c2", "qtn", "qts")
trunk("ts", 12.9, "c2", "qtn", "qts")
trunk("pa", 0.0, "g12", "c2", "cw1")
for x in (-2.2, 2.2):
    trunk("pb", x, "g12", "cw2")
trunk("dl", -1.33, "c2", "cw1")
trunk("dr", 1.33, "c2", "cw1")
trunk("ql", -3.3, "cw1", "cw2")
trunk("qr", 3.3, "cw1", "cw2")
trunk("g1", -4.5, "cw2", "qg")
trunk("g2", 4.5, "cw2", "qg")
trunk("cx", -5.5, "gC", "gW")
trunk("cs", 5.5, "gC", "gW")
trunk("nl", -25.08, "cw1", "cc")
trunk("nr", 25.08, "cw1", "cc")
trunk("o1", 0.0, "cc", "gC")
trunk("pg", 10.58, "g12", "c1")
trunk("ib", 17.40, "g12", "c1")

# --- east: lanes, bias resistors, capacitors ---------------------------------------
# Metal3 lanes north-south (fl's neighbour kept 1.2 um off, as fr has none);
# Metal4 hooks east-west at the resistor heads' heights and at these
LANE = dict(t=29.8, pg=30.6, out=31.4, ul=32.2, u=33.0, ib=33.0, ibl=33.8, o1=34.6)
H = dict(vss=0.39, ulc=5.0, out=10.0, tc=60.6, pg=64.0, iblc=64.8, vdd=YPT + 0.5)

# bias resistors standing north-south: xru (bent), xr2, xrz, xrib (bent)
ru = res(0.5, 38.24, 35.2, 2.0, b=4)                        # xru 195u: u .. ul
r2 = res(0.5, 30.0, 39.4, 2.0)                              # xr2: u .. t
rz = res(1.0, 4.9, 39.5, 34.5)                              # xrz: cz .. o1
rb = res(0.5, 38.24, 41.5, 20.0, b=4)                       # xrib 195u: ibl .. ib
for net, p in (("u", ru[0]), ("ul", ru[1]), ("u", r2[0]), ("t", r2[1]),
               ("o1", rz[1]), ("ibl", rb[0]), ("ib", rb[1])):
    stack(net, p.x, p.y)
    hook(net, (LANE[net], p.y), (p.x, p.y), ends=2)

trunk("t", LANE["t"], "c1", "gC", r2[1].y, H["tc"])
trunk("pg", LANE["pg"], "c1", "cc", H["pg"])
trunk("out", LANE["out"], "c1", "cc", H["out"])
trunk("ul", LANE["ul"], "gS", "gC", ru[1].y, H["ulc"])
trunk("u", LANE["u"], "gS", "cs1", ru[0].y)
trunk("ib", LANE["ib"], "c1", rb[1].y)
trunk("ibl", LANE["ibl"], "g12", rb[0].y, H["iblc"])
trunk("o1", LANE["o1"], "gC", rz[1].y)


def cmim(x, y, w):
    """A MIM capacitor, its bottom plate's corner at (x, y)."""
    cap = ly.create_cell("cmim", "SG13_dev", {"w": w * 1e-6, "l": w * 1e-6})
    top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(float(x), float(y))))


def topplate(net, x, y, x2, y2):
    """A top-plate stub of TopMetal1 from (x, y) to (x2, y2) inside the plate,
    brought down to Metal4 at (x, y)."""
    box("tm1", min(x, x2) - 0.82, min(y, y2) - 0.82, max(x, x2) + 0.82, max(y, y2) + 0.82)
    box("tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    via("v4", x, y, ["m4"], net)


CW = 36.5                               # bias-line capacitors, 2 pF each
YK = YPT + 1.0 - 0.6 - CW               # top row's plates
cmim(35.5, YK, CW)                                          # xcg: pg / vdd
cmim(37.5 + CW, YK, CW)                                     # xcib: ibl / vdd
XCC = 37.5 + 2 * CW - 58.6
cmim(XCC, 2.0, 58.6)                                        # xcc: cz / out
XR = 39.5 + 2 * CW
cmim(XR, 2.0, CW)                                           # xcu: ul / vss
cmim(XR, 4.0 + CW, CW)                                      # xct: t / vss

topplate("pg", 36.8, H["pg"], 36.8, YK + 1.5)
hook("pg", (LANE["pg"], H["pg"]), (36.8, H["pg"]))
topplate("ibl", 38.8 + CW, H["iblc"], 38.8 + CW, YK + 1.5)
hook("ibl", (LANE["ibl"], H["iblc"]), (38.8 + CW, H["iblc"]))
topplate("cz", XCC - 1.4, rz[0].y, XCC + 1.5, rz[0].y)
hook("cz", (rz[0].x, rz[0].y), (XCC - 1.4, rz[0].y))
stack("cz", rz[0].x, rz[0].y)
XT = XR + CW + 1.5
topplate("ul", XT, H["ulc"], XR + CW - 1.5, H["ulc"])
hook("ul", (LANE["ul"], H["ulc"]), (XT, H["ulc"]))
topplate("t", XT, H["tc"], XR + CW - 1.5, H["tc"])
hook("t", (LANE["t"], H["tc"]), (XT, H["tc"]))
# bottom plates
hook("out", (LANE["out"], H["out"]), (XCC + 1.0, H["out"]))
via("v4", XCC + 1.0, H["out"])
box("m5", 35.5 + CW, YK + 10.0, 38.0 + CW, YK + 20.0)       # xcg and xcib joined
box("m5", XR + 10.0, 2.0 + CW, XR + 20.0, 4.0 + CW)         # xcu and xct joined
hook("vdd", (28.5, H["vdd"]), (36.5, H["vdd"]))
stack("vdd", 28.5, H["vdd"])
via("v4", 36.5, H["vdd"])
hook("vss", (28.9, H["vss"]), (XR + 1.0, H["vss"]), (XR + 1.0, 3.0))
stack("vss", 28.9, H["vss"])
via("v4", XR + 1.0, 3.0)

# --- Metal2 tracks ------------------------------------------------------------------
M2 = []
for ch in CH.values():
    for net, (y, xs) in ch.items():
        if not xs:
            continue
        x1, x2 = min(xs) - 0.12, max(xs) + 0.12
        if x2 - x1 < 0.44:
            x1, x2 = (x1 + x2) / 2 - 0.22, (x1 + x2) / 2 + 0.22
        box("m2", x1, y - 0.18, x2, y + 0.18)
        M2.append((net, db.DBox(x1, y - 0.18, x2, y + 0.18)))

# no two nets' wires closer than the rule on Metal2, 3 and 4
for layer, wires in (("m2", M2), ("m3", WIRES["m3"]), ("m4", WIRES["m4"])):
    for i, (n1, b1) in enumerate(wires):
        for n2, b2 in wires[i + 1:]:
            if n1 != n2 and b1.enlarged(db.DVector(0.105, 0.105)).overlaps(b2.enlarged(db.DVector(0.105, 0.105))):
                sys.exit(f"heal_ota.py: {layer} {n1} at {b1} meets {n2} at {b2}")

for net, ch, lev in [("inp", "cw2", None), ("inn", "cw2", None), ("inpx", "cw2", None), ("innx", "cw2", None),
                     ("cs", "gW", None), ("cx", "gW", None),
                     ("csb", "g12", None), ("cxb", "g12", None), ("out", "c1", None), ("ib", "c1", None)]:
    top.shapes(LY["m2_text"]).insert(db.DText(net, min(CH[ch][net][1]), CH[ch][net][0]))

out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
os.makedirs(out, exist_ok=True)
ly.write(os.path.join(out, "heal_ota.gds"))
