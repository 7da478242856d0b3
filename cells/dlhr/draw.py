#!/usr/bin/env python3
"""Placement script of ixsafe__dlhr_1: writes cells/dlhr/ixsafe__dlhr_1.mag.

Every device, contact, strap and poly pad below is placed by coordinate (nm, the cell's origin
at the bottom-left of its boundary). The metal between terminals is found by a small maze search
over fixed tracks (met1 and met2 at five heights), which checks each new shape against the
spacing rules; the search only picks among these tracks, so the drawing stays what is listed here.
Run: $PYTHON_EXE cells/dlhr/draw.py [OUT.mag] [-v]   (needs the klayout module for the boolean
steps); with no OUT it rewrites cells/dlhr/ixsafe__dlhr_1.mag.
The .mag it writes is committed; it says in its properties that this script wrote it.
"""
import heapq
import sys
from pathlib import Path

import klayout.db as db

CELL = "ixsafe__dlhr_1"
SITE = 460
W = None  # cell width: set below from the chains
H = 2720

# ---- vertical template (nm) -------------------------------------------------------------------
NB = 235          # n-diffusion bottom
PT = 2485         # p-diffusion top
NC = (345, 515)   # n-diffusion contact
PC = (2190, 2360) # p-diffusion contact
ROW_A = 940       # poly contact centre, n-gate of a split column (0.42 um devices)
ROW_AR = 870      # the same for the restorers (0.36 um n-devices): leaves room for the twist poly
ROW_B = 1300      # shared-gate columns
ROW_C = 1745      # p-gate of a split column (restorers)
ROW_CT = 1500     # p-gate of a transmission gate: clear of a wider p-device beside it (licon.9)
ROW_CK = 1400     # p-gate of the C-element's clock device
LV = {1: 510, 2: 870, 3: 1300, 4: 1745, 5: 2150}  # metal track heights

shapes = {}   # layer -> list of boxes (x1, y1, x2, y2)
labels = []   # (layer, box, text, port)


def box(layer, x1, y1, x2, y2):
    shapes.setdefault(layer, []).append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def polycon(x, y, ext="y", li="y"):
    """A poly contact: licon 170, poly 50 around and 80 in one direction, li 80 in one direction."""
    box("polycont", x - 85, y - 85, x + 85, y + 85)
    if ext == "y":
        box("poly", x - 135, y - 165, x + 135, y + 165)
    else:
        box("poly", x - 165, y - 135, x + 165, y + 135)
    if li == "y":
        box("locali", x - 85, y - 165, x + 85, y + 165)
    else:
        box("locali", x - 165, y - 85, x + 165, y + 85)


# ---- chains: S/D positions and gate columns ---------------------------------------------------
# A chain is a list: ("sd", x, net, kind) with kind "strap" (n and p contacts joined by li),
# "rail" (n to VGND, p to VPWR) or "open" (uncontacted, series devices); and
# ("g", x, name, wn, wp, gate) with gate a net (one poly) or (ngate, pgate) for a split column.
def chain(start, items):
    out, x = [], start
    for it in items:
        if isinstance(it, (int, float)):
            x += it
            continue
        out.append((it[0], x) + tuple(it[1:]))
    return out


C1 = chain(280, [("sd", "Q", "strap"), 340, ("g", "invQ", 650, 1000, "c"), 240, ("sd", "VR", "rail"),
                 240, ("g", "invGa", 420, 1000, "GATE"), 340, ("sd", "gn", "strap"),
                 240, ("g", "invGb", 420, 1000, "GATE"), 240, ("sd", "VR", "rail"),
                 240, ("g", "invG2a", 420, 500, "gn"), 340, ("sd", "gp", "strap"),
                 240, ("g", "invG2b", 420, 500, "gn"), 240, ("sd", "VR", "rail"),
                 240, ("g", "Cclk", 420, 420, ("gn", "gp")), 240, ("sd", "cn1", "open"),
                 240, ("g", "Cx4", 420, 420, "x4"), 240, ("sd", "cn2", "open"),
                 240, ("g", "Cx2", 420, 420, "x2"), 290, ("sd", "c", "strap"),
                 340, ("g", "TGc", 420, 420, ("gp", "gn")), 340, ("sd", "dn", "strap"),
                 340, ("g", "TG1", 420, 420, ("gp", "gn")), 340, ("sd", "x1", "strap"),
                 340, ("g", "R1", 360, 420, ("x2", "x4")), 340, ("sd", "VR", "rail"),
                 240, ("g", "R3", 360, 420, ("x4", "x2")), 290, ("sd", "x3", "strap"),
                 340, ("g", "TG3", 420, 420, ("gp", "gn")), 340, ("sd", "dn", "strap"),
                 240, ("g", "invDn", 420, 640, "D"), 240, ("sd", "VR", "rail")])
C2 = chain(C1[-1][1] + 145 + 270 + 145, [("sd", "t", "strap"), 240, ("g", "invT", 420, 420, "D"), 240, ("sd", "VR", "rail"),
                  240, ("g", "invP", 420, 640, "t"), 290, ("sd", "dp", "strap"),
                  340, ("g", "TG4", 420, 420, ("gp", "gn")), 340, ("sd", "x4", "strap"),
                  340, ("g", "R4", 360, 420, ("x1", "x3")), 340, ("sd", "VR", "rail"),
                  240, ("g", "R2", 360, 420, ("x3", "x1")), 290, ("sd", "x2", "strap"),
                  340, ("g", "TG2", 420, 420, ("gp", "gn")), 340, ("sd", "dp", "strap")])
CHAINS = [C1, C2]

# the D pin pad, in the break between the chains, on the bar from invDn to invT
XD = C1[-1][1] + 220
ROW_D = ROW_B
OFF = 50   # a pad moved off its gate, away from a strap 0.29 um from the gate
# the cell's width: the last diffusion edge plus the same margin as at the left, in whole sites
W = -(-(C2[-1][1] + 145 + 135) // SITE) * SITE



def gx(name):
    for ch in CHAINS:
        for it in ch:
            if it[0] == "g" and it[2] == name:
                return it[1]
    raise KeyError(name)




def draw_devices():
    for ch in CHAINS:
        for i, it in enumerate(ch):
            if it[0] != "g":
                continue
            _, x, name, wn, wp, gate = it
            left, right = ch[i - 1], ch[i + 1]
            lx = left[1] - (145 if i - 1 == 0 else 0)
            rx = right[1] + (145 if i + 1 == len(ch) - 1 else 0)
            # where the row is wider than across the shared contact, the wider device covers the
            # whole contact, so its diffusion reaches 0.25 um past its gate (poly.7)
            other = lambda j: ch[j] if 0 <= j < len(ch) and ch[j][0] == "g" else None
            ln, rn = other(i - 2), other(i + 2)
            nl = lx - 85 if ln and ln[3] < wn else lx
            nr = rx + 85 if rn and rn[3] < wn else rx
            pl = lx - 85 if ln and ln[4] < wp else lx
            pr = rx + 85 if rn and rn[4] < wp else rx
            box("ndiff", nl, NB, nr, NB + wn)
            box("pdiff", pl, PT - wp, pr, PT)
            box("scnmos", x - 75, NB, x + 75, NB + wn)
            box("scpmoshvt", x - 75, PT - wp, x + 75, PT)
        for it in ch:
            if it[0] != "sd":
                continue
            _, x, net, kind = it
            if kind == "open":
                continue
            box("ndiffc", x - 85, NC[0], x + 85, NC[1])
            box("pdiffc", x - 85, PC[0], x + 85, PC[1])
            if kind == "rail":
                box("locali", x - 85, 0, x + 85, NC[1] + 80)
                box("locali", x - 85, PC[0] - 80, x + 85, H)
            else:
                box("locali", x - 85, NC[0] - 80, x + 85, PC[1] + 80)


def draw_poly():
    """Gate poly, pads, bars and the two twist links of the restorers."""
    top, bot = PT + 130, NB - 130
    for ch in CHAINS:
        for it in ch:
            if it[0] == "g" and isinstance(it[5], str):
                box("poly", it[1] - 75, bot, it[1] + 75, top)
    # shared-gate pads
    polycon(gx("invQ"), 1160)                   # c, reached by the metal search
    # GATE: the pin pad on the first finger of gn's inverter, a bar under the gn strap to the second
    polycon(gx("invGa"), 1165)
    box("poly", gx("invGa"), 1090, gx("invGb"), 1240)
    # gn: li from the gn strap to the pad of gp's inverter (first finger), over the second finger
    # of gn's inverter and the rail column; a bar at row A joins both fingers of gp's inverter and
    # the C-element's clock n-gate
    polycon(gx("invG2a"), ROW_A)
    box("locali", sd(C1, "gn") - 85, ROW_A - 85, gx("invG2a"), ROW_A + 85)
    box("poly", gx("invG2a"), ROW_A - 75, gx("Cclk") + 75, ROW_A + 75)
    box("poly", gx("Cclk") - 75, bot, gx("Cclk") + 75, ROW_A + 75)
    # gp: Cclk's p-gate pad, joined to the gp strap by li at row CK
    box("poly", gx("Cclk") - 75, ROW_CK, gx("Cclk") + 75, top)
    polycon(gx("Cclk") - OFF, ROW_CK)
    box("locali", sd(C1, "gp") - 85, ROW_CK - 85, gx("Cclk") - OFF + 165, ROW_CK + 85)
    # D: bar from invDn to invT at row B with the pin pad in the break between the chains
    box("poly", gx("invDn"), ROW_B - 75, gx("invT"), ROW_B + 75)
    polycon(XD, ROW_D)
    # t: li from the t strap to invP's pad
    polycon(gx("invP") - OFF, ROW_B)
    box("locali", C2[0][1], ROW_B - 85, gx("invP"), ROW_B + 85)
    # transmission gates: n-gate gp (row A), p-gate gn (row C); TGc and TG1 share pads by bars
    for name, pads in (("TGc", True), ("TG1", True), ("TG3", True), ("TG4", True), ("TG2", True)):
        x = gx(name)
        box("poly", x - 75, bot, x + 75, ROW_A + 75)
        box("poly", x - 75, ROW_CT - 75, x + 75, top)
        if pads:
            polycon(x, ROW_A)
            polycon(x, ROW_CT)
            box("locali", x - 85, LV[1] - 85, x + 85, ROW_A)    # gp down to its met1 track
            box("locali", x - 85, ROW_CT, x + 85, LV[5] + 85)   # gn up to its met1 track
    # restorer twists: (a, b) share VR; a's p-gate is joined to b's n-gate by poly (zlink);
    # a's n-gate and b's p-gate are joined by li through the VR column (lilink).
    for a, b in (("R1", "R3"), ("R4", "R2")):
        xa, xb = gx(a), gx(b)
        zy = (1220, 1370)
        box("poly", xa - 75, zy[0], xa + 75, top)           # a's p-gate, down to the link
        box("poly", xa - 75, zy[0], xb + 75, zy[1])         # the link
        box("poly", xb - 75, bot, xb + 75, zy[1])           # b's n-gate, up from the link
        box("poly", xa - 75, bot, xa + 75, ROW_AR)          # a's n-gate, up to its pad
        polycon(xa, ROW_AR, ext="x", li="y")
        box("poly", xb - 75, ROW_C, xb + 75, top)           # b's p-gate, down to its pad
        polycon(xb - OFF, ROW_C, ext="y", li="y")
        polycon(xa, ROW_C, ext="x", li="y")                  # the landing of the poly link
        xv = next(it[1] for ch in CHAINS for it in ch if it[0] == "sd" and xa < it[1] < xb)
        box("locali", xa - 85, ROW_AR - 85, xv + 85, ROW_AR + 85)
        box("locali", xv - 85, ROW_AR - 85, xv + 85, ROW_C + 85)
        box("locali", xv - 85, ROW_C - 165, xb - OFF + 85, ROW_C + 165)


def draw_template():
    """Rails on li and met1 with mcon every site, the n-well, and the pin and node labels."""
    box("locali", 0, -85, W, 85)
    box("locali", 0, H - 85, W, H + 85)
    box("metal1", 0, -240, W, 240)
    box("metal1", 0, H - 240, W, H + 240)
    for k in range(W // SITE):
        x = k * SITE + SITE // 2
        box("viali", x - 85, -85, x + 85, 85)
        box("viali", x - 85, H - 85, x + 85, H + 85)
    box("nwell", -190, 1305, W + 190, H + 190)
    box("pwell", 0, 0, W, 1015)


def mcon(x, y, net):
    box("viali", x - 85, y - 85, x + 85, y + 85)
    box("metal1", x - 145, y - 115, x + 145, y + 115)


# ---- the maze search for met1 and met2 --------------------------------------------------------
SPACE = 140
DEBUG = "-v" in sys.argv


class Router:
    """Connects li terminals with met1/met2 on fixed tracks; every shape is checked for spacing
    against shapes of other nets on its layer (boxes grown by the spacing must not touch)."""

    def __init__(self, xs):
        self.xs = sorted(set(xs))
        self.boxes = {"metal1": [], "metal2": []}   # (box, net)
        self.drawn = []                              # (layer, box, net) to draw when all nets route

    def free(self, layer, b, net):
        x1, y1, x2, y2 = b
        for (a1, b1, a2, b2), n in self.boxes[layer]:
            if n != net and a1 < x2 + SPACE and x1 < a2 + SPACE and b1 < y2 + SPACE and y1 < b2 + SPACE:
                return False
        return True

    def add(self, layer, b, net):
        self.boxes[layer].append((b, net))

    @staticmethod
    def seg(p, q):
        (x1, y1), (x2, y2) = p, q
        return (min(x1, x2) - 70, min(y1, y2) - 70, max(x1, x2) + 70, max(y1, y2) + 70)

    @staticmethod
    def via(x, y):
        return (x - 160, y - 130, x + 160, y + 130)

    @staticmethod
    def pad(x, y):
        return (x - 145, y - 115, x + 145, y + 115)

    def route(self, net, groups):
        """groups: list of terminal groups, each a list of (x, level); returns the chosen terminals
        and the path shapes. Each terminal is an mcon on li below a met1 pad."""
        chosen, tree = [], set()
        first = [t for t in groups[0] if self.free("metal1", self.pad(t[0], LV[t[1]]), net)]
        if not first:
            raise RuntimeError(f"{net}: no free terminal in {groups[0]}")
        # start from the first group's terminal that reaches the second group most cheaply
        for gi in range(1, len(groups)):
            targets = {(x, lv, "metal1") for x, lv in groups[gi]
                       if self.free("metal1", self.pad(x, LV[lv]), net)}
            if gi == 1:
                sources = [((x, lv, "metal1"), (x, lv)) for x, lv in first]
            else:
                sources = [(node, None) for node in tree]
            path = self.search(net, sources, targets)
            if path is None:
                raise RuntimeError(f"{net}: no path to {groups[gi]}")
            if gi == 1:
                x, lv, _ = path[0]
                chosen.append((x, lv))
                self.land(x, lv, net)
            x, lv, _ = path[-1]
            chosen.append((x, lv))
            self.land(x, lv, net)
            self.commit(net, path)
            tree.update(path)
        return chosen

    def land(self, x, lv, net):
        y = LV[lv]
        self.add("metal1", self.pad(x, y), net)
        self.drawn += [("viali", (x - 85, y - 85, x + 85, y + 85), net), ("metal1", self.pad(x, y), net)]

    def steps(self, node):
        x, lv, layer = node
        i = self.xs.index(x)
        for j in (i - 1, i + 1):
            if 0 <= j < len(self.xs):
                # met1 carries the landings, so long runs are steered onto met2
                yield (self.xs[j], lv, layer), abs(self.xs[j] - x) * (4 if layer == "metal1" else 1)
        for l2 in (lv - 1, lv + 1):
            if l2 in LV:
                yield (x, l2, layer), abs(LV[l2] - LV[lv]) + 200
        yield (x, lv, "metal2" if layer == "metal1" else "metal1"), 900

    def shape(self, a, b):
        (x1, l1, m1), (x2, l2, m2) = a, b
        if m1 != m2:
            return [("metal1", self.via(x1, LV[l1])), ("metal2", self.via(x1, LV[l1]))]
        return [(m1, self.seg((x1, LV[l1]), (x2, LV[l2])))]

    def search(self, net, sources, targets):
        dist, prev, heap = {}, {}, []
        for node, _ in sources:
            dist[node] = 0
            heapq.heappush(heap, (0, node))
        while heap:
            d, node = heapq.heappop(heap)
            if d > dist.get(node, 1e18):
                continue
            if node in targets:
                path = [node]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            for nxt, cost in self.steps(node):
                if all(self.free(layer, b, net) for layer, b in self.shape(node, nxt)):
                    nd = d + cost
                    if nd < dist.get(nxt, 1e18):
                        dist[nxt], prev[nxt] = nd, node
                        heapq.heappush(heap, (nd, nxt))
        return None

    def commit(self, net, path):
        if DEBUG:
            print("  path", net, [(x, lv, m[-1]) for x, lv, m in path])
        for a, b in zip(path, path[1:]):
            for layer, bx in self.shape(a, b):
                self.add(layer, bx, net)
                self.drawn.append((layer, bx, net))
                if a[2] != b[2]:
                    self.drawn.append(("via1", (a[0] - 130, LV[a[1]] - 130, a[0] + 130, LV[a[1]] + 130), net))


def sd(chain_, net, nth=0):
    found = [it[1] for it in chain_ if it[0] == "sd" and it[2] == net]
    return found[nth]


def vr_between(a, b):
    xa, xb = gx(a), gx(b)
    return next(it[1] for ch in CHAINS for it in ch if it[0] == "sd" and xa < it[1] < xb)


def draw_metal():
    xs = [it[1] for ch in CHAINS for it in ch] + [gx(n) - OFF for n in ("Cx4", "Cx2", "invP", "R3", "R2")]
    xs += [(a[-1][1] + b[0][1]) // 2 // 5 * 5 for a, b in zip(CHAINS, CHAINS[1:])]
    xs = sorted(set(xs))
    xs = sorted(set(xs + [(a + b) // 2 // 5 * 5 for a, b in zip(xs, xs[1:])]))
    r = Router(xs)
    tgs = [gx(n) for n in ("TGc", "TG1", "TG3", "TG4", "TG2")]
    # the clock tracks: gp on met1 at level 1, gn at level 5, with mcons on their straps and on
    # the li that the transmission-gate pads send down and up
    for net, lv, xstrap in (("gp", 1, sd(C1, "gp")), ("gn", 5, sd(C1, "gn"))):
        y = LV[lv]
        b = (xstrap - 70, y - 70, max(tgs) + 70, y + 70)
        box("metal1", *b)
        r.add("metal1", b, net)
        for x in [xstrap] + tgs:
            mcon(x, y, net)
            r.add("metal1", r.pad(x, y), net)
    # room kept free on met1 above the small pins, for the router's via
    for x, y, pin in ((gx("invGa"), 1165, "GATE"), (XD, ROW_D, "D"), (sd(C1, "Q"), LV[2], "Q")):
        r.add("metal1", r.pad(x, y), "pin " + pin)
    # a met2 column over each small pin, from the pin's landing to the cell's bottom edge, kept free
    # of the cell's own met2 (an obstacle of the search), so that a block's router reaches the pin's
    # met1 landing from met2 without a via stack through the cell's metal
    for x, y in ((XD, ROW_D), (gx("invGa"), 1165)):
        r.add("metal2", (x - 160, -240, x + 160, y + 130), "pin column")
    strap = lambda x: [(x, lv) for lv in (1, 2, 3, 4, 5)]
    column = lambda x: [(x, lv) for lv in (2, 3, 4)]
    vro, vre = vr_between("R1", "R3"), vr_between("R4", "R2")
    # in the order that the search found to route on its first try (seed 1 gave it at try 19)
    nets = [
        ("x1", [strap(sd(C1, "x1")), [(gx("R4"), 2), (gx("R2") - OFF, 4)] + column(vre)]),
        ("dn", [strap(sd(C1, "dn", 0)), strap(sd(C1, "dn", 1))]),
        ("dp", [strap(sd(C2, "dp", 0)), strap(sd(C2, "dp", 1))]),
        ("x3", [strap(sd(C1, "x3")), [(gx("R4"), 4), (gx("R4"), 3)]]),
        ("x2", [column(gx("Cx2") - OFF), [(gx("R1"), 2), (gx("R3") - OFF, 4)] + column(vro), strap(sd(C2, "x2"))]),
        ("x4", [column(gx("Cx4") - OFF), [(gx("R1"), 4), (gx("R1"), 3)], strap(sd(C2, "x4"))]),
        ("c", [strap(sd(C1, "c")), [(gx("invQ"), 3)]]),
    ]
    import random
    rng = random.Random(1)
    base = Router.__new__(Router)
    best = None
    for attempt in range(2000):
        order = nets[:] if attempt == 0 else rng.sample(nets, len(nets))
        r2 = Router(xs)
        r2.boxes = {k: list(v) for k, v in r.boxes.items()}
        chosen, failed = {}, []
        for net, groups in order:
            try:
                chosen[net] = r2.route(net, groups)
            except RuntimeError as e:
                failed.append(str(e))
        if not failed:
            best = (r2, chosen)
            break
    if best is None:
        for f in failed:
            print("UNROUTED", f)
        raise SystemExit("metal search failed for every order tried")
    r2, chosen = best
    print(f"routed on attempt {attempt}: order", [n for n, _ in order])
    # a net's own metal may leave a notch narrower than the spacing between two of its pieces (the
    # search checks spacing against other nets only): each net's met1 and met2 are closed by half
    # the spacing, which fills such notches and nothing else
    pieces = {}
    for layer, bx, net in r2.drawn:
        if layer in ("metal1", "metal2"):
            pieces.setdefault((layer, net), db.Region()).insert(db.Box(*bx))
        else:
            box(layer, *bx)
    for (layer, net), region in sorted(pieces.items()):
        closed = region.merged().sized(SPACE // 2).sized(-(SPACE // 2))
        for piece in rects(closed):
            box(layer, *piece)
    # li of the shared-gate pads (and of the restorers' poly-link landings) reaches the level chosen
    # for it, for the net that the pad belongs to
    for name, net, lo, hi, dx in (("R4", "x3", ROW_C - 165, ROW_C + 165, 0), ("R1", "x4", ROW_C - 165, ROW_C + 165, 0),
                                  ("Cx4", "x4", ROW_B - 165, ROW_B + 165, OFF), ("Cx2", "x2", ROW_B - 165, ROW_B + 165, OFF),
                                  ("invQ", "c", 1160 - 165, 1160 + 165, 0)):
        x = gx(name) - dx
        for cx, lv in chosen[net]:
            if cx == x:
                box("locali", x - 85, min(lo, LV[lv] - 85), x + 85, max(hi, LV[lv] + 85))
    return chosen


# ---- writing the .mag ------------------------------------------------------------------------
CONTACTS = {"ndiffc": ["ndiff", "locali"], "pdiffc": ["pdiff", "locali"], "polycont": ["poly", "locali"],
            "viali": ["locali", "metal1"], "via1": ["metal1", "metal2"],
            "scnmos": ["ndiff", "poly"], "scpmoshvt": ["pdiff", "poly"]}
ORDER = ["nwell", "pwell", "ndiff", "pdiff", "scnmos", "scpmoshvt", "poly", "ndiffc", "pdiffc",
         "polycont", "locali", "viali", "metal1", "via1", "metal2"]


def regions():
    reg = {}
    for layer, bs in shapes.items():
        r = db.Region()
        for b in bs:
            r.insert(db.Box(*b))
        reg[layer] = r.merged()
    for c, under in CONTACTS.items():
        for u in under:
            if c in reg and u in reg:
                reg[u] = reg[u] - reg[c]
    return reg


def rects(region):
    out = []
    for poly in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        b = poly.bbox()
        if poly.num_points() != 4 or poly.area() != b.area():
            raise ValueError(f"not a rectangle: {poly}")
        out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda b: (b[1], b[0]))


def u(v):
    if v % 5:
        raise ValueError(f"{v} nm is off the 5 nm grid")
    return v // 5


def write_mag(path):
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 1766102400"]
    reg = regions()
    for layer in ORDER:
        if layer in reg and not reg[layer].is_empty():
            lines.append(f"<< {layer} >>")
            lines += [f"rect {u(a)} {u(b)} {u(c)} {u(d)}" for a, b, c, d in rects(reg[layer])]
    lines.append("<< labels >>")
    for layer, (a, b, c, d), text, port in labels:
        kind = "flabel" if port else "rlabel"
        if port:
            lines.append(f"flabel {layer} s {u(a)} {u(b)} {u(c)} {u(d)} 0 FreeSans 200 0 0 0 {text}")
            lines.append(f"port {port}")
        else:
            lines.append(f"rlabel {layer} s {u(a)} {u(b)} {u(c)} {u(d)} 0 {text}")
    npc = (ROW_AR - 85 - 100, ROW_C + 85 + 100)
    lines += ["<< properties >>",
              "string GENERATOR cells/dlhr/draw.py (placement by coordinate; metal by its track search)",
              f"string FIXED_BBOX 0 0 {u(W)} {u(H)}",
              "string LEFclass CORE", "string LEFsite unithd", "string LEFsymmetry X Y R90",
              f"string MASKHINTS_NSDM 0 {u(-190)} {u(W)} {u(1015)}",
              f"string MASKHINTS_PSDM 0 {u(1355)} {u(W)} {u(H + 190)}",
              f"string MASKHINTS_HVTP 0 {u(1250)} {u(W)} {u(H)}",
              f"string MASKHINTS_NPC 0 {u(npc[0])} {u(W)} {u(npc[1])}",
              "<< end >>"]
    Path(path).write_text("\n".join(lines) + "\n")


def draw_labels():
    q = sd(C1, "Q")
    pins = [
        ("locali", (XD - 85, ROW_D - 85, XD + 85, ROW_D + 85), "D", "1 nsew signal input"),
        ("locali", (gx("invGa") - 85, 1165 - 85, gx("invGa") + 85, 1165 + 85), "GATE", "2 nsew clock input"),
        ("metal1", (0, -240, W, 240), "VGND", "3 nsew ground bidirectional abutment"),
        ("pwell", (145, 300, 315, 470), "VNB", "4 nsew ground bidirectional"),
        ("nwell", (145, 2250, 315, 2420), "VPB", "5 nsew power bidirectional"),
        ("metal1", (0, H - 240, W, H + 240), "VPWR", "6 nsew power bidirectional abutment"),
        ("locali", (q - 85, 1215, q + 85, 1385), "Q", "7 nsew signal output"),
    ]
    labels.extend(pins)
    # storage, clock and write-driver nodes, labelled on li1 in the top cell so benches can reach
    # them; the C-element's inner nodes have no contact, so they are labelled on their diffusion
    for net, x in (("x1", sd(C1, "x1")), ("x3", sd(C1, "x3")), ("x4", sd(C2, "x4")),
                   ("x2", sd(C2, "x2")), ("c", sd(C1, "c")), ("dn", sd(C1, "dn")), ("t", sd(C2, "t")),
                   ("dp", sd(C2, "dp")), ("gn", sd(C1, "gn")), ("gp", sd(C1, "gp"))):
        labels.append(("locali", (x - 85, 1475, x + 85, 1645), net, None))
    for net, layer, y in (("cn1", "ndiff", NB), ("cn2", "ndiff", NB), ("cp1", "pdiff", PT - 420), ("cp2", "pdiff", PT - 420)):
        x = sd(C1, "cn1" if net in ("cn1", "cp1") else "cn2")
        labels.append((layer, (x - 50, y + 100, x + 50, y + 200), net, None))

def main():
    draw_template()
    draw_devices()
    draw_poly()
    for name in ("Cx4", "Cx2"):
        polycon(gx(name) - OFF, ROW_B)
    chosen = draw_metal()
    draw_labels()
    args = [a for a in sys.argv[1:] if a != "-v"]
    out = Path(args[0]) if args else Path(__file__).with_name(CELL + ".mag")
    write_mag(out)
    for net, ts in chosen.items():
        print(net, ts)
    print("wrote", out, "width", W, "nm =", W // SITE, "sites")


if __name__ == "__main__":
    sys.exit(main())
