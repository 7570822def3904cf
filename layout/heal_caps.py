# =============================================================================
# heal_caps.py : common-centroid C1, C2, C3 with dummy ring
# =============================================================================
# Writes build/gds/heal_caps.gds:  $(PYTHON_EXE) layout/heal_caps.py
#
# Sixteen 22.36 um cmim units in a 4 x 4 array (north row first):
#     1 3 2 3
#     2 3 1 3
#     3 2 3 1
#     3 1 3 2
# inside a ring of twenty dummies with both plates on vss.  C1, C2 and C3
# share the array's centre; each row and column holds one C1 and one C2.
# A half turn about the centre maps C1 onto C2 and C3 onto itself, and
# every wire below is drawn with its half-turn image (c1 nets become c2),
# so C1 and C2 see the same wiring.  Top plates (TopMetal1) run on
# TopMetal2 tracks in the columns to TopMetal1 collectors north and south;
# bottom plates (Metal5) run on Metal4 tracks in the rows to Metal5
# collectors west and east.  No track passes over or under a plate.

import os
import sys

KLPY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLPY, os.path.join(KLPY, "pycell4klayout-api/source/python")]
import klayout.db as db                 # noqa: E402
import sg13g2_pycell_lib                # noqa: E402,F401  (library SG13_dev)

U = 22.36                       # unit side: 750 fF at 1.5 fF/um^2
GX, GY = 14.0, 10.0             # MIM gaps: three TopMetal2 / three Metal4 tracks
PX, PY = U + GX, U + GY
ROWS = ["1323", "2313", "3231", "3132"]

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("heal_caps")
unit = ly.create_cell("cmim", "SG13_dev", {"w": U * 1e-6, "l": U * 1e-6})
L = {name: ly.layer(*gds) for name, gds in dict(
    m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0),
    tv2=(133, 0), tm2=(134, 0), m5_text=(67, 25), tm1_text=(126, 25)).items()}


def centre(r, c):
    return (c - 1.5) * PX, (1.5 - r) * PY


def box(layer, b, t=db.DCplxTrans()):
    """A box and its half-turn image."""
    for turn in (db.DCplxTrans(), db.DCplxTrans(1, 180, False, 0, 0)):
        top.shapes(L[layer]).insert(turn * t * b)


def vias(layer, b, size, space, enc, t=db.DCplxTrans()):
    """Cuts centred in b less enc, on the 5 nm grid."""
    pitch = size + space
    nx = int((b.width() - 2 * enc + space) / pitch + 1e-6)
    ny = int((b.height() - 2 * enc + space) / pitch + 1e-6)
    x0 = round((b.center().x - (nx * pitch - space) / 2) / 0.005) * 0.005
    y0 = round((b.center().y - (ny * pitch - space) / 2) / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            box(layer, db.DBox(x, y, x + size, y + size), t)


def label(layer, net, x, y):
    for name, s in ((net, 1), (net.replace("c1", "c2"), -1)):
        top.shapes(L[layer]).insert(db.DText(name, s * x, s * y))


# --- units -------------------------------------------------------------------
for r in range(-1, 5):
    for c in range(-1, 5):
        x, y = centre(r, c)
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x - U / 2, y - U / 2)))

# --- active units: C1 and the northern C3; the half turn draws the rest ------
CH = {0: 0, 1: 2, 2: 2, 3: 4}           # column or row -> its channel
TOP_TRACK = {(0, "1"): -2.5, (2, "1"): -4.5, (4, "1"): 2.5, (2, "3"): 0.0, (4, "3"): -2.5}
BOT_TRACK = {(0, "1"): 2.5, (2, "1"): 2.5, (4, "1"): -2.5, (0, "3"): -2.5, (2, "3"): 0.0}
TOP_DY = {(1, 1): 5.0, (1, 2): -5.0}    # stubs that pass in the centre channel
BOT_DX = {(1, 3): -5.0, (2, 3): 5.0}    # and in the centre row channel
YT = {"1": 104.5, "3": 99.5}            # top collectors: c1t outer, c3t inner
XB = {"1": -112.5, "3": -108.5}         # bottom collectors: c1b outer, c3b inner

for r in range(4):
    for c in range(4):
        k = ROWS[r][c]
        if k == "2" or (k == "3" and r > 1):
            continue
        x, y = centre(r, c)
        # top plate: TopMetal1 stub, TopMetal2 track, collector
        ch = CH[c]
        tx, ty = (ch - 2) * PX + TOP_TRACK[ch, k], y + TOP_DY.get((r, c), 0.0)
        box("tm1", db.DBox(min(x, tx - 1), ty - 1.2, max(x, tx + 1), ty + 1.2))
        vias("tv2", db.DBox(tx - 1, ty - 1.2, tx + 1, ty + 1.2), 0.9, 1.06, 0.5)
        ends = [-YT[k], YT[k]] if (ch, k) == (2, "3") else [YT[k]]   # centre c3t joins both
        box("tm2", db.DBox(tx - 1, min(ends + [ty]) - 1.25, tx + 1, max(ends + [ty]) + 1.25))
        for e in ends:
            vias("tv2", db.DBox(tx - 1, e - 1.25, tx + 1, e + 1.25), 0.9, 1.06, 0.5)
        # bottom plate: Metal5 stub, Metal4 track, collector
        h = CH[r]
        bx, by = x + BOT_DX.get((r, c), 0.0), (2 - h) * PY + BOT_TRACK[h, k]
        box("m5", db.DBox(bx - 1, min(y, by - 0.75), bx + 1, max(y, by + 0.75)))
        vias("v4", db.DBox(bx - 1, by - 0.75, bx + 1, by + 0.75), 0.19, 0.29, 0.1)
        if k == "1":
            ends = [XB["1"]]                            # c1b runs west
        else:
            ends = [-XB["3"]] + ([XB["3"]] if h == 2 else [])   # c3b east; centre row both
        box("m4", db.DBox(min(ends + [bx]) - 1, by - 0.75, max(ends + [bx]) + 1, by + 0.75))
        for e in ends:
            vias("v4", db.DBox(e - 1, by - 0.75, e + 1, by + 0.75), 0.19, 0.29, 0.1)

# --- collectors --------------------------------------------------------------
box("tm1", db.DBox(-2 * PX - 3.5, YT["1"] - 1.25, 2 * PX + 3.5, YT["1"] + 1.25))
box("tm1", db.DBox(-1, YT["3"] - 1.25, 2 * PX - 1.5, YT["3"] + 1.25))
box("m5", db.DBox(XB["1"] - 1, -2 * PY - 3.25, XB["1"] + 1, 2 * PY + 3.25))
box("m5", db.DBox(XB["3"] - 1, -2 * PY + 1.75, XB["3"] + 1, 0.75))

# --- dummies: top tied to bottom on the outer side, bottoms joined -----------
for r, c, turn in [(-1, c, 0) for c in range(-1, 5)] + [(r, -1, 90) for r in range(4)]:
    t = db.DCplxTrans(1, turn, False, *centre(r, c))
    box("m5", db.DBox(-4, 11, 4, 15.18), t)
    box("tm1", db.DBox(-3.5, 10, 3.5, 15), t)
    vias("tv1", db.DBox(-3.5, 12.5, 3.5, 15), 0.42, 0.42, 0.42, t)
for i in range(-1, 4):
    x, y = centre(-1, i)
    box("m5", db.DBox(x + 11, y - 11.78, x + PX - 11, y + 11.78))       # north row
    x, y = centre(i, -1)
    box("m5", db.DBox(x - 11.78, y - PY + 11, x + 11.78, y - 11))       # west column

# --- port labels -------------------------------------------------------------
label("tm1_text", "c1t", 0, YT["1"])
label("tm1_text", "c3t", PX, YT["3"])
label("m5_text", "c1b", XB["1"], 0)
label("m5_text", "c3b", XB["3"], -PY)
label("m5_text", "vss", 0, 2.5 * PY)

out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
os.makedirs(out, exist_ok=True)
ly.write(os.path.join(out, "heal_caps.gds"))
