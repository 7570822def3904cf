# =============================================================================
# heal_ota.py : two-stage OTA with common-centroid input quad
# =============================================================================
# Writes build/gds/heal_ota.gds:  $(PYTHON_EXE) layout/heal_ota.py
#
# Bands, north to south, about the axis x = 0:
#     PMOS   P1  xm7 xm7d                            gates south
#            P2  xmt | D xm10 xm8 xm9 xm11 D | xmb xmbn   gates north
#     quad   xm1 xm2 / xm2 xm1, each half of a device in an n-well of its
#            own on ts, a dummy at both ends of every well
#     rppd   xr2, xrz, xr1, xr1b lying east-west under the quad
#     cmim   east: the Miller capacitor, and pg's above it
#     NMOS   N2  xm6 | D xm5 xm6c xm6c xm5 D | xm7c   gates south
#            N1  D xmdn | xm3 xm4 xm4 xm3 | xm7n D    gates north
# Sources and drains are the PCells' Metal1 strips; rail strips run on to
# their tap row, the rest end at a Metal2 track of their net in the channel
# beside the row.  Gates are poly bars with a Metal1 pad, joined on Metal2
# at the pad or at a track a stub away.  Metal3 trunks join the channels.
# A pair split in two is joined by the tracks; LVS merges the halves.
# Fingers are as wide as the kit's MOS models go (10 um; wider PMOS
# fingers lose most of their current in the model), so that the extracted
# view, one device a finger, has as few devices as the models allow.

import os
import sys

KLPY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLPY, os.path.join(KLPY, "pycell4klayout-api/source/python")]
import klayout.db as db                 # noqa: E402
import sg13g2_pycell_lib                # noqa: E402,F401  (library SG13_dev)

TP = 0.65                       # track pitch

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("heal_ota")
LY = {name: ly.layer(*gds) for name, gds in dict(
    act=(1, 0), psd=(14, 0), nwell=(31, 0), poly=(5, 0), cont=(6, 0),
    m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0), v3=(49, 0),
    m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0),
    m1_text=(8, 25), m2_text=(10, 25)).items()}
CH = {}                         # channel -> net -> [level, xs]


def box(layer, x1, y1, x2, y2):
    top.shapes(LY[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(x1, y1, x2, y2, enc=0.12):
    """Contacts centred in a box less enc."""
    nx = int((x2 - x1 - 2 * enc + 0.18) / 0.34 + 1e-6)
    ny = int((y2 - y1 - 2 * enc + 0.18) / 0.34 + 1e-6)
    x0 = round(((x1 + x2) - (nx * 0.34 - 0.18)) / 2 / 0.005) * 0.005
    y0 = round(((y1 + y2) - (ny * 0.34 - 0.18)) / 2 / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            box("cont", x0 + i * 0.34, y0 + j * 0.34, x0 + i * 0.34 + 0.16, y0 + j * 0.34 + 0.16)


def via(layer, x, y, pads=()):
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in pads:
        box(m, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def drop(ch, net, x):
    """Metal1 landing and via1 at the net's track."""
    y = CH[ch][net][0]
    box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via("v1", x, y)
    CH[ch][net][1].append(x)


def trunk(net, x, *chs):
    """Metal3 trunk joining the net's tracks in the channels (or to a y)."""
    ys = [c if isinstance(c, float) else CH[c][net][0] for c in chs]
    box("m3", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
    for c, y in zip(chs, ys):
        if not isinstance(c, float):
            via("v2", x, y)
            CH[c][net][1].append(x)


def tap(kind, x1, y1, x2, y2, label=None):
    box("act", x1, y1, x2, y2)
    box("m1", x1, y1, x2, y2)
    cuts(x1, y1, x2, y2)
    if kind == "p":
        box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    if label:
        top.shapes(LY["m1_text"]).insert(db.DText(label, (x1 + x2) / 2, (y1 + y2) / 2))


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
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, south)))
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


def channel(name, base, step, *levels):
    """Tracks from base outward by step; each level a net or a tuple of nets."""
    CH[name] = {}
    for i, nets in enumerate(levels):
        for net in (nets,) if isinstance(nets, str) else nets:
            CH[name][net] = [base + i * step, []]


def res(name, w, l, x, yc, west, east):
    """An rppd lying east-west, centred on yc, its west end at x."""
    cell = ly.create_cell("rppd", "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(3, False, x, yc + w / 2)))
    CH[name] = {west: [yc, []], east: [yc, []]}
    drop(name, west, x - 0.28)
    drop(name, east, x + l + 0.28)


# --- NMOS band ------------------------------------------------------------------
channel("cn1", 1.8, -TP, ("fl", "u"), ("fr", "n7"))
channel("gn", 10.685, 0.83, "u", ("t", "o1"))
channel("cn2", 22.4, TP, ("fl", "out"), ("fr", "n7"), "nd", ("o1", "pg"))
tap("p", -26.98, 0.0, 26.98, 0.78, "vss")                  # ptap ring
tap("p", -26.98, 24.7, 26.98, 25.48)
for x in (-26.98, 26.2):
    tap("p", x, 0.78, x + 0.78, 24.7)

n1 = Row("nmos", 10.3, False, "cn1", "gn", "vss", 0.78)
n1.dev(8, 2, 1, -25.42, ("vss", "vss"), "vss")               # dummy
n1.dev(32, 2, 4, -21.94, ("vss", "u"), "u")                # xmdn
for x0, d in [(-11.32, "fl"), (-5.46, "fr"), (0.4, "fr"), (6.26, "fl")]:
    n1.dev(16, 2, 2, x0, ("vss", d), "u")                   # xm3 xm4 xm4 xm3
n1.dev(32, 2, 4, 12.12, ("vss", "n7"), "u")                # xm7n
n1.dev(8, 2, 1, 22.74, ("vss", "vss"), "vss")                # dummy

n2 = Row("nmos", 11.9, True, "cn2", "gn", "vss", 24.7)
n2.dev(40, 1, 4, -16.42, ("vss", "out"), "o1")             # xm6
n2.dev(8, 1, 1, -9.8, ("vss", "vss"), "vss")                 # dummy
for x0, s, d in [(-7.32, "fl", "nd"), (-3.46, "fr", "o1"), (0.4, "fr", "o1"), (4.26, "fl", "nd")]:
    n2.dev(16, 1, 2, x0, (s, d), "t")                       # xm5 xm6c xm6c xm5
n2.dev(8, 1, 1, 8.12, ("vss", "vss"), "vss")                 # dummy
n2.dev(32, 1, 4, 10.6, ("n7", "pg"), "t")                  # xm7c

# --- resistors, west end first -------------------------------------------------
res("r1", 0.5, 12, -6.0, 32.7, "u", "t")                    # xr2
res("r2", 1.0, 17, -8.5, 30.9, "o1", "cz")                  # xrz
res("r3", 0.5, 24, -12.5, 29.1, "pb", "pa")                 # xr1
res("r4", 0.5, 19, -12.5, 27.3, "pb", "nd")                 # xr1b
box("m1", -12.93, 27.3, -12.63, 29.1)                       # pb ends joined

# --- input quad: A = xm1 (fr), B = xm2 (fl) ------------------------------------
channel("qs", 36.8, -TP, "fl", "fr")
channel("qg", 48.335, TP, "inn", "inp")
channel("qn", 60.52, TP, "fr", "fl")
CH["qts"], CH["qtn"] = {"ts": [35.3, []]}, {"ts": [62.0, []]}
qb = Row("pmos", 47.3, False, "qs", "qg", "ts", 35.8)
qt = Row("pmos", 50.02, True, "qn", "qg", "ts", 61.5)
for row, pair, stub in ((qt, "AB", 1), (qb, "BA", 4)):
    for a, p in zip((-14.44, 1.3), pair):
        net, gate = ("fr", "inp") if p == "A" else ("fl", "inn")
        row.dev(10, 1, 1, a, ("ts", "ts"), "ts")                # dummy
        row.dev(60, 1, 6, a + 2.28, ("ts", net), gate, stub)    # half of xm1 or xm2
        row.dev(10, 1, 1, a + 11.46, ("ts", "ts"), "ts")        # dummy
for y in (34.8, 61.5):
    for x in (-14.44, 1.3):
        tap("n", x, y, x + 13.14, y + 1.0)
    box("m1", -14.44, y, 14.44, y + 1.0)                    # ts taps joined
for y1, y2 in ((34.5, 47.61), (49.71, 62.8)):
    for x in (-14.75, 0.99):
        box("nwell", x, y1, x + 13.76, y2)
drop("qts", "ts", 0.0)
drop("qtn", "ts", 0.0)

# --- PMOS band ------------------------------------------------------------------
channel("c2", 68.3, -TP, ("ib", "sl", "sr", "t"), "o1", "pa", "ts")
channel("g12", 79.185, TP, "pa", "pb", "ib", "pg")
channel("c1", 92.02, TP, "out", "pg")
p2 = Row("pmos", 78.8, False, "c2", "g12", "vdd", 66.0)
p2.dev(60, 1, 6, -17.56, ("vdd", "ts"), "ib", 0)           # xmt
p2.dev(8, 0.5, 1, -8.18, ("vdd", "vdd"), "vdd")             # dummy
p2.dev(32, 0.5, 4, -6.4, ("sl", "pa"), "pb")               # xm10
p2.dev(6, 1, 1, -1.98, ("sl", "vdd"), "pa")                # xm8
p2.dev(6, 1, 1, 0.3, ("vdd", "sr"), "pa")                  # xm9
p2.dev(32, 0.5, 4, 2.58, ("sr", "o1"), "pb")               # xm11
p2.dev(8, 0.5, 1, 7.0, ("vdd", "vdd"), "vdd")               # dummy
p2.dev(20, 1, 2, 8.98, ("vdd", "ib"), "ib", 0)             # xmb
p2.dev(48, 1, 5, 12.84, ("vdd", "t"), "ib", 0)             # xmbn
p1 = Row("pmos", 81.52, True, "c1", "g12", "vdd", 93.0)
p1.dev(240, 0.5, 24, -10.71, ("vdd", "out"), "pg")         # xm7
p1.dev(24, 0.5, 3, 11.51, ("vdd", "pg"), "pg")             # xm7d
tap("n", -19.56, 65.0, 22.04, 66.0)                        # ntap ring
tap("n", -19.56, 93.0, 22.04, 94.0, "vdd")
for x in (-19.56, 21.04):
    tap("n", x, 66.0, x + 1.0, 93.0)
box("nwell", -19.86, 64.7, 22.34, 94.3)

# --- Miller capacitor: top plate cz, bottom plate out ---------------------------
def cmim(x, y, w, stub_y):
    """A MIM capacitor at (x, y) and its top plate brought to Metal3 at (23.0, stub_y)."""
    cap = ly.create_cell("cmim", "SG13_dev", {"w": w * 1e-6, "l": w * 1e-6})
    top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(x, y)))
    box("tm1", 22.18, stub_y - 0.82, x + 1.5, stub_y + 0.82)   # top plate stub
    box("tv1", 22.79, stub_y - 0.21, 23.21, stub_y + 0.21)
    box("m5", 22.69, stub_y - 0.31, 23.31, stub_y + 0.31)
    via("v4", 23.0, stub_y, ["m4"])
    via("v3", 23.0, stub_y, ["m3"])


cmim(25.0, 28.0, 32.66, 30.9)                # 1.6 pF
via("v2", 23.0, 30.9)
CH["r2"]["cz"][1].append(23.0)                              # cz track to the stack
via("v4", 25.5, 60.0, ["m4"])                               # bottom plate
via("v3", 25.5, 60.0)

# --- load gate capacitor: top plate pg, bottom plate vdd ------------------------
cmim(25.0, 66.5, 25.8, 85.0)                 # 1 pF
box("m3", 21.45, 84.85, 23.15, 85.15)                       # to the pg trunk
box("m5", 19.0, 92.5, 25.0, 94.0)                           # bottom plate to the ring
via("v4", 19.5, 93.5, ["m4"])
via("v3", 19.5, 93.5, ["m3"])
via("v2", 19.5, 93.5, ["m2"])
via("v1", 19.5, 93.5)

# --- trunks ---------------------------------------------------------------------
trunk("fr", -15.5, "qn", "qs", "cn2", "cn1")
trunk("o1", -16.7, "c2", "r2", "cn2", "gn")
trunk("pb", -17.9, "g12", "r3")
trunk("out", -19.1, "c1", "cn2")
trunk("u", -17.0, "cn1", "gn")
trunk("u", -6.28, "r1", "gn")
trunk("ts", 0.0, "c2", "qtn", "qts")
trunk("pa", 0.0, "g12", "c2")
trunk("ib", 11.39, "c2", "g12")
trunk("nd", 12.78, "r4", "cn2")
trunk("n7", 14.0, "cn2", "cn1")
trunk("fl", 15.5, "qn", "qs", "cn2", "cn1")
trunk("t", 16.7, "c2", "r1", "gn")
trunk("pa", 17.9, "c2", "r3")
trunk("pg", 21.6, "c1", "g12", "cn2")
trunk("out", 25.5, "c1", 60.0)

# --- Metal2 tracks --------------------------------------------------------------
for ch in CH.values():
    for net, (y, xs) in ch.items():
        if not xs:
            continue
        x1, x2 = min(xs) - 0.12, max(xs) + 0.12
        if x2 - x1 < 0.44:
            x1, x2 = (x1 + x2) / 2 - 0.22, (x1 + x2) / 2 + 0.22
        box("m2", x1, y - 0.18, x2, y + 0.18)

for net, ch in [("inp", "qg"), ("inn", "qg"), ("out", "c1"), ("ib", "g12")]:
    top.shapes(LY["m2_text"]).insert(db.DText(net, min(CH[ch][net][1]), CH[ch][net][0]))

out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
os.makedirs(out, exist_ok=True)
ly.write(os.path.join(out, "heal_ota.gds"))
