# ota: layout of the gain-boosted folded-cascode amplifier core (circuits/ota.spice), drawn
# from the kit's SG13_dev PCells (nmos, pmos, cmim) with hand-placed straight wires.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ota.py
#   writes build/layout/ota.gds (top cell "ota"); `make layout` does the same.
#
# Plan. Devices stand in rows, each row symmetric about x = 0: the i-th device from the left and
# the i-th from the right are the two halves of a differential pair, the right one drawn as the
# mirror image of the left. Every device is a PCell with its own straps:
#   gate    a poly bar under the fingers, contacted to a Metal1 bar, Via1 to a Metal2 strap
#   source  Metal2 strap near the bottom of the fingers, Via1 on every source column
#   drain   Metal2 strap near the top of the fingers, Via1 on every drain column
#   body    the row's tap strip (ptap on vss, ntap in the segment's NWell) with its Metal2 strap
# Straps span the device's slot in the row. From a strap a Metal3 drop runs straight up or down
# into the channel above or below the row, where each net has a horizontal Metal4 track; a net
# met in several channels has one vertical Metal5 trunk through them. Drops sit on a 0.44 um
# grid, no two in a row or in a channel on the same grid point, so no two drops meet; the right
# half's drops mirror the left half's. The CMFB capacitors are unit cap_cmim cells in the bottom
# row, reached by Metal5 drops (top plate through TopMetal1, TopVia1 and a Metal5 island).
#
# Sizes: the DEVICES table below holds every device of fc_main, boost_n, boost_p and cmfb as in
# circuits/*.spice (w total in um, l in um, ng fingers) with its nets in ota's names; SPLIT cuts
# a device into parallel instances (LVS merges them), DUMMIES adds devices whose terminals all
# sit on one net (LVS drops them). A size change is an edit of DEVICES; rows, wires and channels
# follow from the tables.
import os

import pya

# ---------------------------------------------------------------------------------------------
# Device table: name: (type, w um, l um, ng, drain, gate, source, body). Nets in ota's names;
# a block's inner nets carry the instance prefix (xbn.t is boost_n's tail node).
DEVICES = {
    # fc_main (xmain): PMOS pair, NMOS sinks and cascodes, PMOS cascodes and top sources
    "xmain.xmt":   ("p", 560, 0.2, 70, "xmain.tail", "vbp", "vdd", "vdd"),
    "xmain.xmip":  ("p", 220, 0.13, 44, "xnn", "inp", "xmain.tail", "xmain.tail"),
    "xmain.xmin":  ("p", 220, 0.13, 44, "xnp", "inn", "xmain.tail", "xmain.tail"),
    "xmain.xmsp":  ("n", 280, 0.3, 35, "xnp", "vbn", "vss", "vss"),
    "xmain.xmcp":  ("n", 104, 0.3, 13, "xnp", "cmg", "vss", "vss"),
    "xmain.xmsn":  ("n", 280, 0.3, 35, "xnn", "vbn", "vss", "vss"),
    "xmain.xmcn":  ("n", 104, 0.3, 13, "xnn", "cmg", "vss", "vss"),
    "xmain.xmnp":  ("n", 280, 0.3, 28, "outp", "gnp", "xnp", "vss"),
    "xmain.xmnn":  ("n", 280, 0.3, 28, "outn", "gnn", "xnn", "vss"),
    "xmain.xmpp":  ("p", 560, 0.2, 70, "outp", "gpp", "xpp", "vdd"),
    "xmain.xmpn":  ("p", 560, 0.2, 70, "outn", "gpn", "xpn", "vdd"),
    "xmain.xmsp2": ("p", 448, 0.2, 56, "xpp", "vbp", "vdd", "vdd"),
    "xmain.xmsn2": ("p", 448, 0.2, 56, "xpn", "vbp", "vdd", "vdd"),
    # boost_n (xbn): PMOS-input folded cascode on the NMOS cascodes, its own CMFB
    "xbn.xmt":   ("p", 80, 0.3, 8, "xbn.t", "vbpb", "vdd", "vdd"),
    "xbn.xm1":   ("p", 60, 0.3, 6, "xbn.fa", "xnp", "xbn.t", "xbn.t"),
    "xbn.xm2":   ("p", 60, 0.3, 6, "xbn.fb", "xnn", "xbn.t", "xbn.t"),
    "xbn.xm3":   ("n", 32, 2, 4, "xbn.fa", "vbnb", "vss", "vss"),
    "xbn.xm4":   ("n", 32, 2, 4, "xbn.fb", "vbnb", "vss", "vss"),
    "xbn.xm3c":  ("n", 12, 0.5, 2, "xbn.fa", "xbn.cmb", "vss", "vss"),
    "xbn.xm4c":  ("n", 12, 0.5, 2, "xbn.fb", "xbn.cmb", "vss", "vss"),
    "xbn.xm5":   ("n", 20, 0.8, 2, "bnp", "vcnb", "xbn.fa", "vss"),
    "xbn.xm6":   ("n", 20, 0.8, 2, "bnn", "vcnb", "xbn.fb", "vss"),
    "xbn.xm7":   ("p", 60, 0.6, 6, "bnp", "vcpb", "xbn.pa", "vdd"),
    "xbn.xm8":   ("p", 60, 0.6, 6, "bnn", "vcpb", "xbn.pb", "vdd"),
    "xbn.xm9":   ("p", 30, 0.3, 6, "xbn.pa", "vbpb", "vdd", "vdd"),
    "xbn.xm10":  ("p", 30, 0.3, 6, "xbn.pb", "vbpb", "vdd", "vdd"),
    "xbn.xmt1":  ("p", 40, 0.3, 4, "xbn.s1", "vbpb", "vdd", "vdd"),
    "xbn.xmt2":  ("p", 40, 0.3, 4, "xbn.s2", "vbpb", "vdd", "vdd"),
    "xbn.xmd1":  ("p", 40, 0.3, 4, "xbn.cma", "xnp", "xbn.s1", "xbn.s1"),
    "xbn.xmr1":  ("p", 40, 0.3, 4, "xbn.cmb", "vxn", "xbn.s1", "xbn.s1"),
    "xbn.xmd2":  ("p", 40, 0.3, 4, "xbn.cma", "xnn", "xbn.s2", "xbn.s2"),
    "xbn.xmr2":  ("p", 40, 0.3, 4, "xbn.cmb", "vxn", "xbn.s2", "xbn.s2"),
    "xbn.xmcd":  ("n", 16, 0.5, 2, "xbn.cmb", "xbn.cmb", "vss", "vss"),
    "xbn.xmca":  ("n", 16, 0.5, 2, "xbn.cma", "xbn.cma", "vss", "vss"),
    # boost_p (xbp): NMOS-input folded cascode on the PMOS cascodes, its own CMFB
    "xbp.xmt":   ("n", 96, 2, 12, "xbp.t", "vbnb", "vss", "vss"),
    "xbp.xm1":   ("n", 48, 0.5, 6, "xbp.fa", "xpp", "xbp.t", "vss"),
    "xbp.xm2":   ("n", 48, 0.5, 6, "xbp.fb", "xpn", "xbp.t", "vss"),
    "xbp.xm3":   ("p", 60, 0.3, 6, "xbp.fa", "vbpb", "vdd", "vdd"),
    "xbp.xm4":   ("p", 60, 0.3, 6, "xbp.fb", "vbpb", "vdd", "vdd"),
    "xbp.xm3c":  ("p", 60, 0.3, 6, "xbp.fa", "xbp.cmb", "vdd", "vdd"),
    "xbp.xm4c":  ("p", 60, 0.3, 6, "xbp.fb", "xbp.cmb", "vdd", "vdd"),
    "xbp.xm5":   ("p", 60, 0.3, 6, "bpp", "vcpb", "xbp.fa", "vdd"),
    "xbp.xm6":   ("p", 60, 0.3, 6, "bpn", "vcpb", "xbp.fb", "vdd"),
    "xbp.xm7":   ("n", 40, 1, 4, "bpp", "vcnb", "xbp.na", "vss"),
    "xbp.xm8":   ("n", 40, 1, 4, "bpn", "vcnb", "xbp.nb", "vss"),
    "xbp.xm9":   ("n", 48, 2, 6, "xbp.na", "vbnb", "vss", "vss"),
    "xbp.xm10":  ("n", 48, 2, 6, "xbp.nb", "vbnb", "vss", "vss"),
    "xbp.xmt1":  ("n", 32, 2, 4, "xbp.s1", "vbnb", "vss", "vss"),
    "xbp.xmt2":  ("n", 32, 2, 4, "xbp.s2", "vbnb", "vss", "vss"),
    "xbp.xmd1":  ("n", 16, 0.3, 2, "xbp.cma", "xpp", "xbp.s1", "vss"),
    "xbp.xmr1":  ("n", 16, 0.3, 2, "xbp.cmb", "vxp", "xbp.s1", "vss"),
    "xbp.xmd2":  ("n", 16, 0.3, 2, "xbp.cma", "xpn", "xbp.s2", "vss"),
    "xbp.xmr2":  ("n", 16, 0.3, 2, "xbp.cmb", "vxp", "xbp.s2", "vss"),
    "xbp.xmcd":  ("p", 40, 0.3, 4, "xbp.cmb", "xbp.cmb", "vdd", "vdd"),
    "xbp.xmca":  ("p", 40, 0.3, 4, "xbp.cma", "xbp.cma", "vdd", "vdd"),
    # cmfb (xcm): CMOS switches of the Castello CMFB
    "xcm.xs1n":  ("n", 0.5, 0.13, 1, "xcm.ap", "p2", "vcm", "vss"),
    "xcm.xs1p":  ("p", 0.5, 0.13, 1, "xcm.ap", "p2b", "vcm", "vdd"),
    "xcm.xs2n":  ("n", 0.5, 0.13, 1, "xcm.bp", "p2", "vbn", "vss"),
    "xcm.xs2p":  ("p", 0.5, 0.13, 1, "xcm.bp", "p2b", "vbn", "vdd"),
    "xcm.xs3n":  ("n", 0.5, 0.13, 1, "xcm.an", "p2", "vcm", "vss"),
    "xcm.xs3p":  ("p", 0.5, 0.13, 1, "xcm.an", "p2b", "vcm", "vdd"),
    "xcm.xs4n":  ("n", 0.5, 0.13, 1, "xcm.bn", "p2", "vbn", "vss"),
    "xcm.xs4p":  ("p", 0.5, 0.13, 1, "xcm.bn", "p2b", "vbn", "vdd"),
    "xcm.xs5n":  ("n", 0.5, 0.13, 1, "xcm.ap", "p1", "outp", "vss"),
    "xcm.xs5p":  ("p", 0.5, 0.13, 1, "xcm.ap", "p1b", "outp", "vdd"),
    "xcm.xs6n":  ("n", 0.5, 0.13, 1, "xcm.bp", "p1", "cmc", "vss"),
    "xcm.xs6p":  ("p", 0.5, 0.13, 1, "xcm.bp", "p1b", "cmc", "vdd"),
    "xcm.xs7n":  ("n", 0.5, 0.13, 1, "xcm.an", "p1", "outn", "vss"),
    "xcm.xs7p":  ("p", 0.5, 0.13, 1, "xcm.an", "p1b", "outn", "vdd"),
    "xcm.xs8n":  ("n", 0.5, 0.13, 1, "xcm.bn", "p1", "cmc", "vss"),
    "xcm.xs8p":  ("p", 0.5, 0.13, 1, "xcm.bn", "p1b", "cmc", "vdd"),
}

# Parallel instances: NAME#1..NAME#k, each with ng/k fingers and w/k.
SPLIT = {
    "xmain.xmip": 4,    # common centroid: 4 x 11 fingers a side, rows ABBA and BAAB
    "xmain.xmin": 4,
    "xmain.xmt": 2,     # the tail as a mirrored pair of 35 fingers each
    "xbn.xmt": 2,       # boost_n's tail, 2 x 4 fingers beside its pair
    "xbp.xmt": 2,       # boost_p's tail, 2 x 6 fingers beside its pair
}

# Dummies at the ends of the input pair rows: (type, finger width um, l um, ng, net of all pins).
DUMMIES = {
    "xmain.dum1": ("p", 5, 0.13, 2, "xmain.tail"),
    "xmain.dum2": ("p", 5, 0.13, 2, "xmain.tail"),
    "xmain.dum3": ("p", 5, 0.13, 2, "xmain.tail"),
    "xmain.dum4": ("p", 5, 0.13, 2, "xmain.tail"),
}

# CMFB capacitors: name: (units, top plate net, bottom plate net), unit cap_cmim CAP_UNIT um
# square. cs is one unit (0.08 pF), cr two units in parallel (0.16 pF; 2 x 7.31^2 um^2 = 10.34^2).
CAP_UNIT = 7.31
CAPS = {
    "xcm.xcsp": (1, "outp", "cmc"),
    "xcm.xcsn": (1, "outn", "cmc"),
    "xcm.xcrp": (2, "xcm.ap", "xcm.bp"),
    "xcm.xcrn": (2, "xcm.an", "xcm.bn"),
}

# Rows, bottom to top, each symmetric about x = 0 (left half, then the mirrored right half).
# Entries are device instances (NAME or NAME#k); a cap row lists capacitor units (NAME.k).
ROWS = [
    ("caps", ["xcm.xcrp.1", "xcm.xcrp.2", "xcm.xcsp.1", "xcm.xcsn.1", "xcm.xcrn.2", "xcm.xcrn.1"]),
    ("cmfb switches", ["xcm.xs6p", "xcm.xs5p", "xcm.xs2p", "xcm.xs1p",
                       "xcm.xs6n", "xcm.xs5n", "xcm.xs2n", "xcm.xs1n",
                       "xcm.xs3n", "xcm.xs4n", "xcm.xs7n", "xcm.xs8n",
                       "xcm.xs3p", "xcm.xs4p", "xcm.xs7p", "xcm.xs8p"]),
    ("main sinks", ["xmain.xmsp", "xmain.xmcp", "xmain.xmcn", "xmain.xmsn"]),
    ("NMOS cascodes, boost_n sinks", ["xbn.xm3", "xbn.xm3c", "xbn.xm5", "xmain.xmnp", "xbn.xmcd",
                                      "xbn.xmca", "xmain.xmnn", "xbn.xm6", "xbn.xm4c", "xbn.xm4"]),
    ("boost_n PMOS", ["xbn.xm9", "xbn.xm7", "xbn.xmt1", "xbn.xmt#1", "xbn.xmd1", "xbn.xmr1",
                      "xbn.xm1", "xbn.xm2", "xbn.xmr2", "xbn.xmd2", "xbn.xmt#2", "xbn.xmt2",
                      "xbn.xm8", "xbn.xm10"]),
    ("input pair ABBA, main tail", ["xmain.xmt#1", "xmain.dum1", "xmain.xmip#1", "xmain.xmin#1",
                                    "xmain.xmin#2", "xmain.xmip#2", "xmain.dum2", "xmain.xmt#2"]),
    ("input pair BAAB, boost_p CMFB", ["xbp.xmd1", "xbp.xmr1", "xbp.xmt1", "xmain.dum3",
                                       "xmain.xmin#3", "xmain.xmip#3", "xmain.xmip#4",
                                       "xmain.xmin#4", "xmain.dum4", "xbp.xmt2", "xbp.xmr2",
                                       "xbp.xmd2"]),
    ("PMOS cascodes", ["xbp.xm5", "xmain.xmpp", "xmain.xmpn", "xbp.xm6"]),
    ("top sources, boost_p PMOS", ["xbp.xm3", "xbp.xm3c", "xbp.xmcd", "xmain.xmsp2",
                                   "xmain.xmsn2", "xbp.xmca", "xbp.xm4c", "xbp.xm4"]),
    ("boost_p NMOS", ["xbp.xm9", "xbp.xm7", "xbp.xm1", "xbp.xmt#1", "xbp.xmt#2", "xbp.xm2",
                      "xbp.xm8", "xbp.xm10"]),
]

# ota's ports, in circuits/ota.spice's order; each is labelled on its Metal4 track.
PORTS = ("inp inn outp outn cmc cmg vcm p1 p1b p2 p2b bnp bnn gnp gnn bpp bpn gpp gpn "
         "vbn vxn vbp vxp vbnb vbpb vcnb vcpb vdd vss").split()
SUPPLIES = ("vdd", "vss")
QUIET = ("cmc", "cmg")                 # tracked next to the supplies in every channel
CLOCKS = ("p1", "p1b", "p2", "p2b")    # tracked last in every channel
# Nets kept apart: two free drop slots between their drops where the strap allows (else one), an
# empty line between their tracks in a channel, trunks 6 slots (2.6 um) apart. The fold points and
# the PMOS cascode sources see the outputs and the inputs as Miller paths across the cascodes;
# cmc sees the clocks as charge injection into the CMFB's sense node; the tail couples to each
# input alike. The wiring left on xnp/xpp is mostly inside the devices (contact columns 0.16 um
# wide along every finger, 0.35 to 0.52 um apart), which the DEVICES sizes fix.
APART = [
    (("cmc", "cmg"), CLOCKS),
    (("xnp", "xnn"), ("outp", "outn", "inp", "inn", "xmain.tail")),
    (("xpp", "xpn"), ("outp", "outn")),
    (("inp", "inn"), ("xmain.tail",)),
]


# Track order where the input pair's nets meet (bottom to top, after the supplies): each fold
# point between its own input (the Miller path through the pair's gate to drain) and the other
# fold point, so that xnp sees inn as xnn sees inp, each across an empty line.
TRACK_ORDER = ["xmain.tail", "inn", "xnp", "xnn", "inp"]


def fail(message):
    """Stop with a message and exit status 1 (KLayout drops a SystemExit's text and exits 0)."""
    import sys
    sys.stderr.write(message + "\n")
    sys.exit(1)


def apart(a, b):
    """True if nets a and b must not sit side by side."""
    return any((a in g and b in h) or (a in h and b in g) for g, h in APART)

# ---------------------------------------------------------------------------------------------
# Geometry (um). Rules from the kit's deck: Cont 0.16, Via1..Via4 0.19, Metal2..5 0.20 wide,
# 0.21 apart, 0.144 um^2 least area; TopVia1 0.42 in 0.42 of TopMetal1 and 0.1 of Metal5.
DEV_MARGIN = 0.5        # free space each side of a device's diffusion inside its row slot
SEG_GAP = 4.0           # diffusion to diffusion between well segments (NWells 0.8 beyond, 1.8 apart)
PITCH = 0.44            # drop grid (Metal3 and Metal5)
DROP_W = 0.22           # Metal3 drop width
STRAP_H = 0.24          # Metal2 strap height
TRACK_W = 0.30          # Metal4 track width of a signal
POWER_W = 0.80          # Metal4 track width of vdd, vss
TRUNK_W = 0.30          # Metal5 trunk width (power: POWER_W)
CHAN_MIN = 2.6          # least channel height (NWells of different nets 1.8 apart)
CHAN_EDGE = 0.5         # channel edge to its first and last track
TAP_Y = -1.50           # tap diffusion bottom, from the row's diffusion bottom
TAP_H = 0.40
GATE_Y = (-0.48, -0.16)  # poly bar under the fingers

# OTA_BUILD names another output folder (trial builds beside the real one)
GDS = os.path.join(os.environ.get("OTA_BUILD", "build/layout"), "ota.gds")


def nm(x):
    """um to database units (1 nm), on the 5 nm grid."""
    return int(round(x * 200)) * 5


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0)}


class Drawing:
    """The top cell and its shapes; every rectangle in um."""

    def __init__(self):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell("ota")
        self.lib = pya.Library.library_by_name("SG13_dev")
        if self.lib is None:
            fail("ota.py: the SG13_dev library is missing; set KLAYOUT_PATH to the kit's klayout folder")
        self.pcells = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.ly.layer(number, datatype if purpose is None else purpose)

    def rect(self, name, x0, y0, x1, y1):
        b = Box(x0, y0, x1, y1)
        self.top.shapes(self.layer(name)).insert(pya.Box(nm(b.x0), nm(b.y0), nm(b.x1), nm(b.y1)))

    def via(self, name, x, y, size=0.19):
        h = size / 2
        self.rect(name, x - h, y - h, x + h, y + h)

    def pcell(self, kind, params):
        """One PCell variant a parameter set, built one at a time and kept."""
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.ly.create_cell(kind, "SG13_dev", params)
            if cell is None:
                fail(f"ota.py: the kit has no PCell {kind}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False):
        t = pya.Trans(pya.Trans.M90 if mirror else pya.Trans.R0, nm(x), nm(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), t))

    def label(self, metal, text, x, y, w, h):
        self.top.shapes(self.layer(metal, 2)).insert(pya.Box(nm(x - w / 2), nm(y - h / 2), nm(x + w / 2), nm(y + h / 2)))
        self.top.shapes(self.layer(metal, 25)).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))


# ---------------------------------------------------------------------------------------------
# Instances: the tables expanded into what is drawn.
class Inst:
    """One drawn transistor: name, type, finger width, l, ng, nets {d g s b}."""

    def __init__(self, name, kind, wf, l, ng, nets):
        self.name, self.kind, self.wf, self.l, self.ng, self.nets = name, kind, wf, l, ng, nets
        if self.wf < 0.3 - 1e-9 and round(self.wf * 1000) % 10:
            fail(f"ota.py: {name}: a finger of {self.wf} um under 0.3 um must be a multiple of 10 nm")
        if abs(round(self.wf * 200) - self.wf * 200) > 1e-6:
            fail(f"ota.py: {name}: finger width {self.wf} um is off the 5 nm grid")
        self.pitch = 0.38 + l               # contact column to contact column
        self.width = self.pitch * ng + 0.30  # diffusion
        self.mirror = False
        self.x = 0.0                        # diffusion left edge, before mirroring
        self.y = 0.0                        # diffusion bottom

    def col(self, k):
        """Centre of contact column k (0..ng) in the device's own frame."""
        return 0.15 + k * self.pitch

    def straps(self):
        """{terminal: strap centre y} in the device's own frame."""
        # the source strap stands 0.67 um clear of the gate strap on fingers of 2 um and more
        # (0.32 um on shorter ones): gate to source coupling across the cascodes
        ys = 0.6 if self.wf >= 2 else 0.25
        yd = max(self.wf - 0.25, ys + 0.45)
        return {"s": ys, "d": yd, "g": sum(GATE_Y) / 2 + 0.01}

    def top(self):
        return max(self.wf + 0.18, self.straps()["d"] + 0.16)


def instances():
    insts = {}
    for name, (kind, w, l, ng, d, g, s, b) in DEVICES.items():
        k = SPLIT.get(name, 1)
        if ng % k:
            fail(f"ota.py: {name}: {ng} fingers do not split into {k}")
        for i in range(1, k + 1):
            iname = name if k == 1 else f"{name}#{i}"
            insts[iname] = Inst(iname, kind, w / ng, l, ng // k, {"d": d, "g": g, "s": s, "b": b})
    for name, (kind, wf, l, ng, net) in DUMMIES.items():
        insts[name] = Inst(name, kind, wf, l, ng, {"d": net, "g": net, "s": net, "b": net})
    return insts


# ---------------------------------------------------------------------------------------------
class Layout:
    def __init__(self):
        self.dr = Drawing()
        self.insts = instances()
        self.rows = []          # per row: title, kind, devices or capacitor units, segments, y
        self.terms = []         # straps to drop from: row, net, x range, channel, slots
        self.used = {}          # (layer, level) -> {slot: net}; a row is level 2r, channel c 2c - 1

    # ---- placement ------------------------------------------------------------------------
    def place_rows(self):
        placed = set()
        for title, items in ROWS:
            if title == "caps":
                self.rows.append(self.place_caps(items))
                continue
            devs = [self.insts[n] for n in items]
            n = len(devs)
            for i in range(n // 2):
                a, b = devs[i], devs[n - 1 - i]
                if (a.kind, a.wf, a.l, a.ng) != (b.kind, b.wf, b.l, b.ng):
                    fail(f"ota.py: row '{title}': {a.name} and {b.name} are no mirrored pair")
            # segments: runs of devices on one body net
            segs = []
            for d in devs:
                if segs and segs[-1]["body"] == d.nets["b"] and segs[-1]["kind"] == d.kind:
                    segs[-1]["devs"].append(d)
                else:
                    segs.append({"body": d.nets["b"], "kind": d.kind, "devs": [d]})
            # x: left to right with margins, then centred; the right half mirrors the left
            x = 0.0
            for j, seg in enumerate(segs):
                for i, d in enumerate(seg["devs"]):
                    if i:
                        x += 2 * DEV_MARGIN
                    elif j:
                        x += SEG_GAP
                    d.x = x
                    x += d.width
            shift = -x / 2
            for d in devs:
                d.x += shift
            for i in range(n // 2):
                a, b = devs[i], devs[n - 1 - i]
                b.x = -(a.x + a.width)   # exact mirror of the left partner
                b.mirror = True
            if n % 2:
                c = devs[n // 2]
                c.x = -c.width / 2
            for d in devs:
                if d.name in placed:
                    fail(f"ota.py: {d.name} placed twice")
                placed.add(d.name)
            top = max(d.top() for d in devs)
            self.rows.append({"title": title, "kind": "devices", "devs": devs, "segs": segs,
                              "top": top, "bottom": TAP_Y})
        missing = set(self.insts) - placed
        if missing:
            fail(f"ota.py: not placed: {sorted(missing)}")

    def place_caps(self, items):
        units = []
        pitch = CAP_UNIT + 2 * 0.6 + 1.2
        n = len(items)
        for i, item in enumerate(items):
            cname, k = item.rsplit(".", 1)
            count, top_net, bot_net = CAPS[cname]
            x = (i - (n - 1) / 2) * pitch - CAP_UNIT / 2
            units.append({"name": item, "x": x, "top": top_net, "bot": bot_net, "mirror": i >= n / 2})
        names = {u["name"] for u in units}
        for cname, (count, _, _) in CAPS.items():
            for k in range(1, count + 1):
                if f"{cname}.{k}" not in names:
                    fail(f"ota.py: capacitor unit {cname}.{k} is not placed")
        return {"title": "caps", "kind": "caps", "units": units, "top": CAP_UNIT + 3.0, "bottom": -0.6}

    # ---- terminals: every strap that needs a drop -------------------------------------------
    def gx(self, d, x):
        """A device-frame x to the row's x (mirrored devices flip)."""
        return d.x + (d.width - x) if d.mirror else d.x + x

    def collect_terms(self):
        for r, row in enumerate(self.rows):
            if row["kind"] == "caps":
                for u in row["units"]:
                    cx = u["x"] + CAP_UNIT / 2
                    # top plate: from the island at the unit's centre; bottom plate: from the
                    # plate's outer part, clear of the island
                    if u["mirror"]:
                        b0, b1 = cx + 0.82 + 0.45, u["x"] + CAP_UNIT + 0.6
                    else:
                        b0, b1 = u["x"] - 0.6, cx - 0.82 - 0.45
                    self.terms.append({"row": r, "net": u["top"], "x0": cx - 0.82, "x1": cx + 0.82,
                                       "key": (u["name"], "top"), "cap": True, "drops": 1})
                    self.terms.append({"row": r, "net": u["bot"], "x0": b0, "x1": b1,
                                       "key": (u["name"], "bot"), "cap": True, "drops": 1})
                continue
            for d in row["devs"]:
                x0, x1 = d.x - DEV_MARGIN + 0.11, d.x + d.width + DEV_MARGIN - 0.11
                for t in ("g", "s", "d"):
                    net = d.nets[t]
                    n = 1 + int((x1 - x0) / 8) if net in SUPPLIES else 1
                    self.terms.append({"row": r, "net": net, "x0": x0, "x1": x1, "dev": d, "term": t,
                                       "drops": n})
            for seg in row["segs"]:
                x0 = seg["devs"][0].x - 0.2
                x1 = seg["devs"][-1].x + seg["devs"][-1].width + 0.2
                seg["x0"], seg["x1"] = x0, x1
                net = seg["body"]
                n = 1 + int((x1 - x0) / 10)
                self.terms.append({"row": r, "net": net, "x0": x0, "x1": x1, "seg": seg, "term": "tap",
                                   "drops": n})

    # ---- channels: which side each strap drops to ---------------------------------------------
    def choose_channels(self):
        rows_of = {}
        for t in self.terms:
            rows_of.setdefault(t["net"], set()).add(t["row"])
        nrows = len(self.rows)
        for t in self.terms:
            r = t["row"]
            if t.get("cap"):
                t["chan"] = r + 1
                continue
            others = rows_of[t["net"]] - {r}
            up = any(o > r for o in others)
            down = any(o < r for o in others)
            if up and not down:
                t["chan"] = r + 1
            elif down and not up:
                t["chan"] = r
            else:
                t["chan"] = r + 1 if t.get("term") == "d" else r
            if t["chan"] == 0 and self.rows[0]["kind"] == "caps":
                t["chan"] = 1
        # a net met in one row only keeps all of its drops in one channel
        for net, rows in rows_of.items():
            if len(rows) == 1:
                ts = [t for t in self.terms if t["net"] == net]
                chans = [t["chan"] for t in ts]
                best = max(set(chans), key=chans.count)
                for t in ts:
                    t["chan"] = best
        self.nchan = nrows + 1

    # ---- drop slots -----------------------------------------------------------------------
    def free(self, layer, levels, slot, net, width_slots=1):
        for lv in levels:
            used = self.used.get((layer, lv), {})
            for s in range(slot - width_slots + 1, slot + width_slots):
                if s in used and used[s] != net:
                    return False
        return True

    def near(self, layer, levels, slot, net, reach=1):
        """True if a net kept apart from net holds a slot within reach of slot."""
        for lv in levels:
            used = self.used.get((layer, lv), {})
            for s in range(slot - reach, slot + reach + 1):
                if s in used and apart(used[s], net):
                    return True
        return False

    def claim(self, layer, levels, slot, net, width_slots=1):
        for lv in levels:
            used = self.used.setdefault((layer, lv), {})
            for s in range(slot - width_slots + 1, slot + width_slots):
                used[s] = net

    def levels_of(self, t):
        """Levels a drop crosses: its row (2r) and its channel (2c - 1)."""
        return (2 * t["row"], 2 * t["chan"] - 1)

    def assign_drops(self):
        # pairs of mirrored terminals are given mirrored slots
        def partner(t):
            if "dev" in t:
                d = t["dev"]
                row = self.rows[t["row"]]["devs"]
                i = row.index(d)
                p = row[len(row) - 1 - i]
                if p is d:
                    return None
                for u in self.terms:
                    if u.get("dev") is p and u["term"] == t["term"]:
                        return u
            return None

        # a strap's single drop sits at the point of the strap nearest the middle of its net's
        # straps, not at the strap's own middle: the channel tracks and the trunk stay short
        goal = {}
        for t in self.terms:
            goal.setdefault(t["net"], []).append((t["x0"] + t["x1"]) / 2)
        goal = {net: sum(xs) / len(xs) for net, xs in goal.items()}
        done = set()
        order = sorted(range(len(self.terms)), key=lambda i: self.terms[i]["x1"] - self.terms[i]["x0"])
        for i in order:
            t = self.terms[i]
            if id(t) in done:
                continue
            p = partner(t)
            layer = "Metal5" if t.get("cap") else "Metal3"
            lo = int(-(-(t["x0"] + 0.145) // PITCH))
            hi = int((t["x1"] - 0.145) // PITCH)
            slots = list(range(lo, hi + 1))
            centre = (t["x0"] + t["x1"]) / 2 / PITCH
            slots.sort(key=lambda s: abs(s - centre))
            if t["drops"] == 1 and not t.get("cap") and t["net"] not in SUPPLIES:
                slots.sort(key=lambda s: abs(s - goal[t["net"]] / PITCH))
            if len(slots) < 6 and any(t["net"] in g + h for g, h in APART):
                slots.reverse()     # a narrow device: the outer slots, a third terminal between
            want = t["drops"]
            layer_halo = 2 if layer == "Metal5" else 1
            chosen = []
            # nets kept apart: first two free slots between them, else one
            for reach in (layer_halo + 1, layer_halo):
                for s in slots:
                    if len(chosen) == want:
                        break
                    if any(abs(s - c) < 2 for c in chosen):
                        continue
                    lv = self.levels_of(t)
                    halo = layer_halo
                    if not self.free(layer, lv, s, t["net"], halo):
                        continue
                    if self.near(layer, lv, s, t["net"], reach):
                        continue
                    if p is not None and (-s == s or not self.free(layer, self.levels_of(p), -s, p["net"], halo)
                                          or self.near(layer, self.levels_of(p), -s, p["net"], reach)):
                        continue
                    chosen.append(s)
                    self.claim(layer, lv, s, t["net"], halo)
                    if p is not None:
                        self.claim(layer, self.levels_of(p), -s, p["net"], halo)
                if chosen:
                    break
            if len(chosen) < 1:
                name = t.get("dev").name if "dev" in t else t.get("key", t["net"])
                fail(f"ota.py: no free drop slot for {name} {t.get('term', '')} ({t['net']})")
            t["slots"] = chosen
            done.add(id(t))
            if p is not None:
                p["slots"] = [-s for s in chosen]
                done.add(id(p))

    # ---- trunks ----------------------------------------------------------------------------
    def assign_trunks(self):
        chans = {}
        xs = {}
        for t in self.terms:
            chans.setdefault(t["net"], set()).add(t["chan"])
            xs.setdefault(t["net"], []).extend(s * PITCH for s in t["slots"])
        self.trunks = {}
        # supplies first, then the nets kept apart from others (fold points, cascode sources,
        # cmc) at their best places, then the rest around them
        sensitive = {n for g, h in APART for n in g}
        for net in sorted(chans, key=lambda n: (n not in SUPPLIES, n not in sensitive, n)):
            cs = chans[net]
            if len(cs) < 2:
                continue
            c0, c1 = min(cs), max(cs)
            levels = range(2 * c0 - 1, 2 * c1)
            wslots = 2 if net in SUPPLIES else 1
            centre = sum(xs[net]) / len(xs[net]) / PITCH
            slots = sorted(range(-200, 201), key=lambda s: abs(s - centre))
            for s in slots:
                # a trunk keeps 6 slots (2.6 um) from a trunk or drop it is kept apart from
                if self.free("Metal5", levels, s, net, wslots + 1) and not self.near("Metal5", levels, s, net, 6):
                    self.claim("Metal5", levels, s, net, wslots + 1)
                    self.trunks[net] = (s, c0, c1)
                    break
            else:
                fail(f"ota.py: no trunk slot for {net}")
        self.chans = chans

    # ---- tracks: left-edge packing per channel -----------------------------------------------
    def assign_tracks(self):
        self.tracks = {}    # (chan, net) -> [x0, x1, line]
        self.lines = {}     # chan -> list of (width, [(x0, x1)])
        for c in range(self.nchan):
            spans = {}
            for t in self.terms:
                if t["chan"] == c:
                    for s in t["slots"]:
                        spans.setdefault(t["net"], []).append(s * PITCH)
            for net, (s, c0, c1) in self.trunks.items():
                if c0 <= c <= c1 and c in self.chans[net]:    # no pads where a trunk only passes
                    spans.setdefault(net, []).append(s * PITCH)
            lines = []
            # supplies first, then the CMFB's control nets beside them, the switch clocks last:
            # charge coupled onto cmc turns into output common-mode error through the 50 fF
            # sense caps, so cmc keeps the supply lines, not a clock, for its neighbours
            rank = {n: i for i, n in enumerate(TRACK_ORDER)}
            order = sorted(spans, key=lambda n: (n not in SUPPLIES, n not in QUIET, n in CLOCKS,
                                                 rank.get(n, len(rank)), min(spans[n])))
            for net in order:
                w = POWER_W if net in SUPPLIES else TRACK_W
                x0, x1 = min(spans[net]) - 0.4, max(spans[net]) + 0.4
                if net in SUPPLIES and self.trunks.get(net):
                    x0, x1 = x0 - 0.3, x1 + 0.3
                for line in lines:
                    if line["w"] == w and all(x0 > b + 0.6 or x1 < a - 0.6 for a, b in line["spans"]):
                        line["spans"].append((x0, x1))
                        line["nets"].append((x0, x1, net))
                        self.tracks[(c, net)] = [x0, x1, line]
                        break
                else:
                    line = {"w": w, "spans": [(x0, x1)], "nets": [(x0, x1, net)]}
                    lines.append(line)
                    self.tracks[(c, net)] = [x0, x1, line]
            self.lines[c] = self.spaced(lines)

    def spaced(self, lines):
        """An empty line between two neighbouring lines that carry nets kept apart over the same
        x: 1.3 um in place of 0.5 um between them (a vss or vdd shield line there cut the coupling
        but added more to ground than it took away from the fold points' total)."""
        out = []
        for line in lines:
            if out and any(apart(a, b) and min(a1, b1) > max(a0, b0) - 0.5
                           for a0, a1, a in out[-1]["nets"] for b0, b1, b in line["nets"]):
                out.append({"w": TRACK_W, "spans": [], "nets": []})
            out.append(line)
        return out

    # ---- vertical positions ----------------------------------------------------------------
    def stack(self):
        y = 0.0
        self.chan_y = {}
        for c in range(self.nchan):
            lines = self.lines.get(c, [])
            height = sum(line["w"] for line in lines) + 0.5 * max(len(lines) - 1, 0) + 2 * CHAN_EDGE
            if c == 0 and not lines:
                height = 0.0
            else:
                height = max(height, CHAN_MIN)
            yy = y + CHAN_EDGE
            for line in lines:
                line["y"] = yy + line["w"] / 2
                yy += line["w"] + 0.5
            self.chan_y[c] = (y, y + height)
            y += height
            if c < len(self.rows):
                row = self.rows[c]
                row["y"] = y - row["bottom"] + (0.3 if row["kind"] == "devices" else 0.6)
                y = row["y"] + row["top"] + 0.5
        self.height = y

    # ---- drawing ---------------------------------------------------------------------------
    def draw(self):
        dr = self.dr
        for r, row in enumerate(self.rows):
            if row["kind"] == "caps":
                self.draw_caps(row)
            else:
                self.draw_row(row)
        # drops
        for t in self.terms:
            row = self.rows[t["row"]]
            c0, c1 = self.chan_y[t["chan"]]
            ty = self.tracks[(t["chan"], t["net"])][2]["y"]
            for s in t["slots"]:
                x = s * PITCH
                if t.get("cap"):
                    ys = t["ys"]
                    dr.rect("Metal5", x - 0.15, ys, x + 0.15, ty + 0.15)
                    dr.via("Via4", x, ty)
                    continue
                ys = self.strap_y(t)
                y0, y1 = sorted((ys, ty))
                dr.rect("Metal3", x - DROP_W / 2, y0 - 0.145, x + DROP_W / 2, y1 + 0.145)
                dr.via("Via2", x, ys)
                dr.via("Via3", x, ty)
        # tracks
        for (c, net), (x0, x1, line) in self.tracks.items():
            w = line["w"]
            dr.rect("Metal4", x0, line["y"] - w / 2, x1, line["y"] + w / 2)
        # trunks
        for net, (s, c0, c1) in self.trunks.items():
            x = s * PITCH
            w = POWER_W if net in SUPPLIES else TRUNK_W
            ys = [self.tracks[(c, net)][2]["y"] for c in range(c0, c1 + 1) if (c, net) in self.tracks]
            dr.rect("Metal5", x - w / 2, min(ys) - 0.4, x + w / 2, max(ys) + 0.4)
            for c in range(c0, c1 + 1):
                if (c, net) in self.tracks:
                    line = self.tracks[(c, net)][2]
                    self.via_array("Via4", x - w / 2, line["y"] - line["w"] / 2, x + w / 2, line["y"] + line["w"] / 2)
        # port labels on the first track of each port's net
        for p in PORTS:
            keys = sorted(k for k in self.tracks if k[1] == p)
            if not keys:
                fail(f"ota.py: port {p} reaches no track")
            x0, x1, line = self.tracks[keys[0]]
            dr.label("Metal4", p, (x0 + x1) / 2, line["y"], 0.4, line["w"] - 0.02)

    def via_array(self, via, x0, y0, x1, y1):
        """Vias of 0.19 at 0.41 pitch, 0.06 inside the overlap."""
        nx = max(1, int((x1 - x0 - 0.12 + 0.22) // 0.41))
        ny = max(1, int((y1 - y0 - 0.12 + 0.22) // 0.41))
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        for i in range(nx):
            for j in range(ny):
                self.dr.via(via, cx + (i - (nx - 1) / 2) * 0.41, cy + (j - (ny - 1) / 2) * 0.41)

    def strap_y(self, t):
        row = self.rows[t["row"]]
        if t["term"] == "tap":
            return row["y"] + TAP_Y + TAP_H / 2
        return row["y"] + t["dev"].straps()[t["term"]]

    def draw_row(self, row):
        dr = self.dr
        y = row["y"]
        for d in row["devs"]:
            self.draw_device(d, y)
        for seg in row["segs"]:
            x0, x1 = seg["x0"], seg["x1"]
            ty0, ty1 = y + TAP_Y, y + TAP_Y + TAP_H
            dr.rect("Activ", x0, ty0, x1, ty1)
            n = int((x1 - x0 - 0.14 + 0.2) // 0.36)
            cx = (x0 + x1) / 2
            for i in range(n):
                xc = cx + (i - (n - 1) / 2) * 0.36
                dr.rect("Cont", xc - 0.08, ty0 + 0.12, xc + 0.08, ty0 + 0.28)
            dr.rect("Metal1", x0 + 0.02, ty0 + 0.05, x1 - 0.02, ty1 - 0.05)
            ym = ty0 + TAP_H / 2
            dr.rect("Metal2", x0, ym - STRAP_H / 2, x1, ym + STRAP_H / 2)
            nv = int((x1 - x0 - 0.3) // 1.0) + 1
            for i in range(nv):
                dr.via("Via1", cx + (i - (nv - 1) / 2) * 1.0, ym)
            if seg["kind"] == "n":
                dr.rect("pSD", x0 - 0.18, ty0 - 0.18, x1 + 0.18, ty1 + 0.18)
            else:
                top = max(d.wf for d in seg["devs"])
                dr.rect("NWell", x0 - 0.6, ty0 - 0.45, x1 + 0.6, y + top + 0.45)

    def draw_device(self, d, y):
        dr = self.dr
        cell = dr.pcell("nmos" if d.kind == "n" else "pmos",
                        {"w": f"{d.wf * d.ng:.4g}u", "l": f"{d.l:.4g}u", "ng": str(d.ng)})
        if d.mirror:
            dr.place(cell, d.x + d.width, y, mirror=True)
        else:
            dr.place(cell, d.x, y)
        gx = lambda x: self.gx(d, x)
        st = d.straps()
        x0, x1 = d.x - DEV_MARGIN + 0.11, d.x + d.width + DEV_MARGIN - 0.11
        # gate: poly bar, contacts, Metal1 bar, Via1 to the Metal2 strap
        p0, p1 = 0.15 + 0.11 + 0.08, 0.15 + 0.11 + 0.08 + (d.ng - 1) * d.pitch + d.l
        if p1 - p0 < 0.30:
            c = (p0 + p1) / 2
            p0, p1 = c - 0.15, c + 0.15
        a, b = sorted((gx(p0), gx(p1)))
        dr.rect("GatPoly", a, y + GATE_Y[0], b, y + GATE_Y[1])
        n = max(1, int((b - a - 0.14 + 0.2) // 0.36))
        cx = (a + b) / 2
        for i in range(n):
            xc = cx + (i - (n - 1) / 2) * 0.36
            dr.rect("Cont", xc - 0.08, y - 0.41, xc + 0.08, y - 0.25)
        m = max(0.0, (0.5 - (b - a)) / 2)      # Metal1 least area 0.09 um^2
        dr.rect("Metal1", a - m, y - 0.46, b + m, y - 0.20)
        nv = max(1, int((b - a - 0.3) // 1.0) + 1)
        for i in range(nv):
            dr.via("Via1", cx + (i - (nv - 1) / 2) * 1.0, y + st["g"])
        dr.rect("Metal2", x0, y + st["g"] - STRAP_H / 2, x1, y + st["g"] + STRAP_H / 2)
        # source and drain: Via1 pads on their columns, Metal2 straps
        for t, ks in (("s", range(0, d.ng + 1, 2)), ("d", range(1, d.ng + 1, 2))):
            ys = y + st[t]
            for k in ks:
                xc = gx(d.col(k))
                dr.rect("Metal1", xc - 0.125, ys - 0.155, xc + 0.125, ys + 0.155)
                if t == "d" and st["d"] + 0.155 > d.wf:
                    dr.rect("Metal1", xc - 0.08, y + d.wf - 0.1, xc + 0.08, ys)
                dr.via("Via1", xc, ys)
            dr.rect("Metal2", x0, ys - STRAP_H / 2, x1, ys + STRAP_H / 2)
        if d.kind == "p":
            dr.rect("pSD", d.x - 0.18, y - 0.66, d.x + d.width + 0.18, y + d.wf + 0.30)

    def draw_caps(self, row):
        dr = self.dr
        y = row["y"]
        for u in row["units"]:
            cell = dr.pcell("cmim", {"w": f"{CAP_UNIT}u", "l": f"{CAP_UNIT}u"})
            dr.place(cell, u["x"], y)
            cx = u["x"] + CAP_UNIT / 2
            # top plate: TopMetal1 tab up past the Metal5 plate, TopVia1 onto a Metal5 island; the
            # tab starts at the unit's middle, since the PCell's plate inset grows with the unit
            top5 = y + CAP_UNIT + 0.6
            isl0, isl1 = top5 + 0.5, top5 + 1.9
            dr.rect("TopMetal1", cx - 0.82, y + CAP_UNIT / 2, cx + 0.82, isl1)
            dr.rect("Metal5", cx - 0.82, isl0, cx + 0.82, isl1)
            dr.via("TopVia1", cx, (isl0 + isl1) / 2, 0.42)
            for t in self.terms:
                if t.get("key") == (u["name"], "top"):
                    t["ys"] = isl1 - 0.1
                elif t.get("key") == (u["name"], "bot"):
                    t["ys"] = top5 - 0.1

    def build(self):
        self.place_rows()
        self.collect_terms()
        self.choose_channels()
        self.assign_drops()
        self.assign_trunks()
        self.assign_tracks()
        self.stack()
        self.draw()
        os.makedirs(os.path.dirname(GDS), exist_ok=True)
        self.dr.ly.write(GDS)
        box = self.dr.top.dbbox()
        print(f"ota.py: wrote {GDS}: {box.width():.2f} x {box.height():.2f} um, "
              f"{box.width() * box.height():.0f} um^2, {len(self.insts)} transistors, "
              f"{sum(c[0] for c in CAPS.values())} capacitor units")
        for row in self.rows:
            if row["kind"] == "devices":
                w = max(d.x + d.width for d in row["devs"]) * 2
                print(f"  row {row['title']}: {w:.1f} um wide")


Layout().build()
