# =============================================================================
# heal_sw.py : DAC core switches, C1 and C2 mirrored
# =============================================================================
# Writes build/gds/heal_sw.gds:  $(PYTHON_EXE) layout/heal_sw.py
#
# The C1 switches are drawn west of x = 0 and every shape there is drawn
# again mirrored east, where c1 nets are c2 nets, so c1t/c2t and c1b/c2b
# see the same junctions and wires.  tj and the C3 switches sit on the
# axis and are symmetric themselves; rst, one finger on the axis, has its
# out strip west and its x strip east, the only shapes drawn once.
# Fingers are few and at most 10 um, as wide as the kit's MOS models go:
# the extracted view has a device a finger.  Rows, north to south:
#     P   pb1r pb1o | pb3o | pb2o pb2r      one n-well, ntap row on vdd
#     N1  nb1r nb1o | nb3o | nb2o nb2r      strips shared with P above
#     V        mb1v | mb3v | mb2v
#     N2  t1x t1y t1v md1v | tj | md2v t2v t2y t2x
#     N3                   rst
# Sources and drains are the PCells' Metal1 strips.  Each row's strips
# rise into the gap north of it, where Metal2 bars, one level a net, join
# them; Metal3 trunks join the gaps.  Gates are poly bars on the far side
# with a Metal1 pad that carries the port label.  ptap rows on vss lie
# between the NMOS rows, joined by a ptap column at each end.

import os
import sys

KLPY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLPY, os.path.join(KLPY, "pycell4klayout-api/source/python")]
import klayout.db as db                 # noqa: E402
import sg13g2_pycell_lib                # noqa: E402,F401  (library SG13_dev)

FP, L = 0.51, 0.13              # finger pitch, gate length

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("heal_sw")
LY = {name: ly.layer(*gds) for name, gds in dict(
    act=(1, 0), psd=(14, 0), nwell=(31, 0), poly=(5, 0), cont=(6, 0),
    m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0),
    m1_text=(8, 25), m2_text=(10, 25)).items()}


def box(layer, x1, y1, x2, y2, mirror=True):
    """A box and its mirror image; once if on the axis or not mirror."""
    top.shapes(LY[layer]).insert(db.DBox(x1, y1, x2, y2))
    if mirror and abs(x1 + x2) > 1e-6:
        top.shapes(LY[layer]).insert(db.DBox(-x2, y1, -x1, y2))


def label(layer, net, x, y):
    top.shapes(LY[layer]).insert(db.DText(net, x, y))
    if abs(x) > 1e-6:
        top.shapes(LY[layer]).insert(db.DText(net.replace("1", "2"), -x, y))


def cuts(layer, x1, y1, x2, y2, enc):
    """Contacts centred in a box less enc."""
    size, pitch = 0.16, 0.34
    nx = int((x2 - x1 - 2 * enc + 0.18) / pitch + 1e-6)
    ny = int((y2 - y1 - 2 * enc + 0.18) / pitch + 1e-6)
    x0 = round(((x1 + x2) - (nx * pitch - 0.18)) / 2 / 0.005) * 0.005
    y0 = round(((y1 + y2) - (ny * pitch - 0.18)) / 2 / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            box(layer, x, y, x + size, y + size)


class Dev:
    """A PCell and its gate bar; active from x0, its gap side at y."""

    def __init__(self, kind, w, ng, x0, y, nets, gate, own=False, drop=0.0):
        self.kind, self.own = kind, own         # own: strips drawn once
        # drop: gate pad moved further from the active
        wf = round(w / ng, 3)
        self.south = y - wf if kind == "nmos" else y
        self.north = self.south + wf
        self.strips = [(x0 + 0.15 + FP * i, nets[i % 2]) for i in range(ng + 1)]
        self.gates = [x0 + 0.34 + FP * k + L / 2 for k in range(ng)]
        cell = ly.create_cell(kind, "SG13_dev", {"w": w * 1e-6, "l": L * 1e-6, "ng": ng})
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, self.south)))
        if abs(2 * x0 + ng * FP + 0.3) > 1e-6:
            top.insert(db.DCellInstArray(cell.cell_index(),
                                         db.DTrans(db.DTrans.M90, -x0, self.south)))
        # gate bar: poly, a contact each finger, Metal1 pad
        s, e = (-1, self.south) if kind == "nmos" else (1, self.north)
        self.bar = lambda a, b: sorted((e + s * a, e + s * b))
        gx = self.gates
        y1, y2 = self.bar(0.15, 0.62 + drop)
        box("poly", gx[0] - 0.15, y1, gx[-1] + 0.15, y2)
        y1, y2 = self.bar(0.305 + drop, 0.465 + drop)
        for x in gx:
            box("cont", x - 0.08, y1, x + 0.08, y2)
        y1, y2 = self.bar(0.24 + drop, 0.53 + drop)
        box("m1", gx[0] - 0.18, y1, gx[-1] + 0.18, y2)
        if gate:
            label("m1_text", gate, gx[0], (y1 + y2) / 2)


# --- P over N1: pairs share their strips -----------------------------------------
YN1, YP = 0.0, 2.4
pb3o = Dev("pmos", 120, 12, -3.21, YP, ("out", "c3b"), "gb_b3o")
nb3o = Dev("nmos", 120, 12, -3.21, YN1, ("out", "c3b"), "g_b3o")
pb1o = Dev("pmos", 72, 8, -8.79, YP, ("out", "c1b"), "gb_b1o")
nb1o = Dev("nmos", 72, 8, -8.79, YN1, ("out", "c1b"), "g_b1o")
pb1r = Dev("pmos", 8, 1, -10.8, YP, ("vr", "c1b"), "gb_b1r")
nb1r = Dev("nmos", 2, 1, -10.8, YN1, ("vr", "c1b"), "g_b1r")

# --- V: bottoms to vcm -----------------------------------------------------------
YV = -13.4
mb3v = Dev("nmos", 8, 2, -0.66, YV, ("vcm", "c3b"), "g_b3v")
mb1v = Dev("nmos", 24, 3, -7.145, YV, ("vcm", "c1b"), "g_b1v")

# --- N2: tops ----------------------------------------------------------------------
YN2 = -25.35
tj = Dev("nmos", 1, 1, -0.405, YN2, ("c1t", "c2t"), "g_tj")
# md1v pad dropped: its wire coupling to c1t equals t1v's
md1v = Dev("nmos", 0.75, 1, -2.015, YN2, ("c1t", "c1t"), "gb_t1v", drop=0.55)
t1v = Dev("nmos", 1.5, 1, -3.625, YN2, ("vcm", "c1t"), "g_t1v")
# t1y and t1x keep 2 um fingers: one 4 um finger leaks a fifth more
t1y = Dev("nmos", 4, 2, -5.595, YN2, ("c1t", "m1x"), None)
t1x = Dev("nmos", 4, 2, -7.715, YN2, ("m1x", "x"), "g_t1x")
box("poly", t1x.gates[0], t1x.bar(0.15, 0.62)[0], t1y.gates[-1], t1x.bar(0.15, 0.62)[1])
box("m1", t1x.gates[0], t1x.bar(0.24, 0.53)[0], t1y.gates[-1], t1x.bar(0.24, 0.53)[1])

# --- N3: reset ---------------------------------------------------------------------
rst = Dev("nmos", 4, 1, -0.405, -30.65, ("out", "x"), "g_rst", own=True)

# --- gaps: Metal2 bars, strips rise to them ------------------------------------------
GAPS = {                        # rows south and north, level of each net
    1: ([nb3o, nb1o, nb1r], [pb3o, pb1o, pb1r], {"c1b": 0.5, "c3b": 0.5, "out": 1.15, "vr": 1.8}),
    2: ([mb3v, mb1v], [], {"c1b": -12.9, "c3b": -12.9, "vcm": -12.25}),
    3: ([tj, md1v, t1v, t1y, t1x], [], {"c1t": -24.85, "m1x": -24.2, "vcm": -24.2, "x": -23.55}),
    4: ([rst], [], {"out": -30.15, "x": -29.5}),
}
TRUNKS = [                      # Metal3: net, x, gaps joined
    ("out", 0.0, 1, 4),
    ("c3b", -1.0, 1, 2),
    ("c1b", -6.23, 1, 2),
    ("vcm", -3.475, 2, 3),
    ("x", -1.0, 3, 4),
]
ACROSS = {"out", "vr", "c3b", "vcm", "x"}

for g, (south, north, level) in GAPS.items():
    xs = {net: [] for net in level}
    for d in south + north:
        for x, net in d.strips:
            if x > 1e-6 and not d.own:
                continue
            y, m = level[net], not d.own
            if d.kind == "nmos":
                box("m1", x - 0.08, d.north, x + 0.08, y + 0.145, m)
            else:
                box("m1", x - 0.08, y - 0.145, x + 0.08, d.south, m)
            if x not in xs[net]:
                box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145, m)
                box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, m)
                xs[net].append(x)
    for net, x, a, b in TRUNKS:
        if g in (a, b):
            xs[net].append(x)
    for net, y in level.items():
        x1, x2 = min(xs[net]) - 0.12, max(xs[net]) + 0.12
        if net in ACROSS:
            x1, x2 = min(x1, -x2), max(-x1, x2)
        if x2 - x1 < 0.44:      # Metal2 area
            x1, x2 = (x1 + x2) / 2 - 0.22, (x1 + x2) / 2 + 0.22
        box("m2", x1, y - 0.18, x2, y + 0.18)

for net, x, a, b in TRUNKS:
    ya, yb = GAPS[a][2][net], GAPS[b][2][net]
    box("m3", x - 0.15, yb - 0.15, x + 0.15, ya + 0.15)
    for y in (ya, yb):
        box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

for net, g, x in [("c1t", 3, -3.0), ("c1b", 1, -7.0), ("c3b", 1, 0.0), ("out", 1, 0.0),
                  ("vr", 1, 0.0), ("vcm", 2, 0.0), ("x", 3, 0.0)]:
    label("m2_text", net, x, GAPS[g][2][net])

# --- ties ----------------------------------------------------------------------------
XT = 11.61                      # inner edge of the ptap columns
PTAP = [-11.78, -23.18, -29.13, -36.43]         # south edges of the ptap rows
for y in PTAP:
    box("act", -XT, y, XT, y + 0.78)
    box("m1", -XT, y, XT, y + 0.78)
    box("psd", -XT - 0.1, y - 0.1, XT + 0.1, y + 0.88)
    cuts("cont", -XT, y, 0.0, y + 0.78, 0.12)
box("act", -XT - 0.78, PTAP[-1], -XT, YN1)
box("m1", -XT - 0.78, PTAP[-1], -XT, YN1)
box("psd", -XT - 0.88, PTAP[-1] - 0.1, -XT + 0.1, YN1 + 0.1)
cuts("cont", -XT - 0.78, PTAP[-1], -XT, YN1, 0.12)
label("m1_text", "vss", 0.0, PTAP[-1] + 0.39)

XN, YT = 11.09, 13.4            # ntap row north of the P gates
box("act", -XN, YT, XN, YT + 1.0)
box("m1", -XN, YT, XN, YT + 1.0)
cuts("cont", -XN, YT, 0.0, YT + 1.0, 0.12)
box("nwell", -XN - 0.3, YP - 0.4, XN + 0.3, YT + 1.3)
label("m1_text", "vdd", 0.0, YT + 0.5)

out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
os.makedirs(out, exist_ok=True)
ly.write(os.path.join(out, "heal_sw.gds"))
