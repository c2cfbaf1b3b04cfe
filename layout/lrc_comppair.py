"""lrc_comppair layout

The comparator pair, written to build/gds/lrc_comppair.gds: two comparator columns mirrored about the VREF
spine. Each column runs from its rail switch at the VDD edge down through the CMFB resistors, the loads (stage
2's CMFB capacitors beside them), input pairs and tails of both stages, and the output stage. Devices are
placed by coordinates; every terminal rises on metal 1 to a metal-2 track in the channel beside its row (nets
whose tracks do not overlap share one), and nets that span rows take a metal-3 trunk: the signal nets over the
devices, each where its tracks are shortest, the quiet ones between the spine and the devices; no trunk crosses
a capacitor plate. RAMP stays on its one track. Units are um.
"""
import os
import klayout.db as db

# ---------------------------------------------------------------- layers (GDS layer, datatype)
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), \
    (70, 20), (70, 44), (71, 20)
NSDM, PSDM, LVTN, HVTP, NPC = (93, 44), (94, 20), (125, 44), (78, 44), (95, 20)
RPM, POLYRES, CAPM = (86, 20), (66, 13), (89, 44)

SDW = 0.36          # source/drain strip: licon 0.17 with 0.095 to each gate
TRACK = 0.6         # metal-2 track pitch in a channel
TRUNK = 1.6         # metal-3 trunk pitch
CPITCH = 3.0        # least pitch of the signal trunks
OGAP = 9.0          # the output stage's offset from the column's inner edge
RPITCH = 0.83       # poly resistor strip pitch (0.35 wide, 0.48 apart)
RSEG = 25.0         # resistor strip body length


def grid(v):
    """v on the 5 nm grid."""
    return round(v * 200) / 200


class Block:
    """Shapes of one cell, with the terminals that still need wiring."""

    def __init__(self, layout, name=None, cell=None):
        self.ly = layout
        self.cell = cell if cell is not None else layout.create_cell(name)
        self.rid = ""
        self.fy = None      # while set, shapes are mirrored: y -> fy - y
        self.chan = {}      # channel id -> list of (net, x, y)
        self.li_up = []     # (x, y, width) li strips still to reach the ring above
        self.li_dn = []

    def box(self, layer, x1, y1, x2, y2):
        li = self.ly.layer(*layer)
        f = lambda v: 5 * int(round(v * 200))     # the 5 nm grid
        if self.fy is not None:
            y1, y2 = self.fy - y1, self.fy - y2
        self.cell.shapes(li).insert(db.Box(f(min(x1, x2)), f(min(y1, y2)), f(max(x1, x2)), f(max(y1, y2))))

    def sq(self, layer, x, y, a):
        self.box(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    # ------------------------------------------------------------ via stack from li up to a metal
    def vias(self, x, y, lo, hi):
        """Contacts and pads at (x, y) from layer lo ('li', 'm1', 'm2') up to hi ('m1', 'm2', 'm3')."""
        order = ["li", "m1", "m2", "m3"]
        for k in range(order.index(lo), order.index(hi)):
            if order[k] == "li":
                self.sq(MCON, x, y, 0.17)
                self.box(LI, x - 0.085, y - 0.205, x + 0.085, y + 0.205)
                self.box(M1, x - 0.13, y - 0.205, x + 0.13, y + 0.205)
            elif order[k] == "m1":
                self.sq(VIA1, x, y, 0.15)
                self.box(M1, x - 0.13, y - 0.205, x + 0.13, y + 0.205)
                self.box(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            else:
                self.sq(VIA2, x, y, 0.2)
                self.box(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
                self.box(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def term(self, chan, net, x, y):
        self.chan.setdefault(chan, []).append((net, x, y))

    # ------------------------------------------------------------ MOS finger row
    def mos(self, x0, ytop, w, l, sd, g, kind, vt=None, up="u", dn="d", flip=False):
        """One diffusion strip: len(g) fingers of width w and length l; sd[i] and g[i] are nets. A net
        starting with '@' is the row's ring net, reached on li (sources, and the gates of dummies); a gate '='
        is tied to the outer strip beside it. flip draws it upside down: gates to the channel above,
        sources and drains to the one below."""
        n = len(g)
        if flip:
            self.fy = 2 * ytop - w
            up, dn = dn, up
            self.li_up, self.li_dn = self.li_dn, self.li_up
        fy = self.fy if flip else None
        Y = (lambda v: fy - v) if flip else (lambda v: v)
        xr = x0 + (n + 1) * SDW + n * l
        yb = ytop - w
        self.box(DIFF, x0, yb, xr, ytop)
        self.box(NSDM if kind == "n" else PSDM, x0 - 0.125, yb - 0.125, xr + 0.125, ytop + 0.125)
        if vt:
            self.box(vt, x0 + SDW - 0.18, yb - 0.18, xr - SDW + 0.18, ytop + 0.18)
        ncon = max(1, int((w - 0.33) / 0.34 + 1e-9) + 1)
        nmc = max(1, int((w - 0.29) / 0.36 + 1e-9) + 1)
        for i, net in enumerate(sd):
            sx = x0 + i * (SDW + l) + SDW / 2
            y0 = yb + (w - (ncon * 0.34 - 0.17)) / 2
            for k in range(ncon):
                self.box(LICON, sx - 0.085, y0 + k * 0.34, sx + 0.085, y0 + k * 0.34 + 0.17)
            self.box(LI, sx - 0.085, yb, sx + 0.085, ytop)
            if net.startswith("@"):
                self.li_up.append((sx, Y(ytop), 0.17))
                continue
            m0 = yb + (w - (nmc * 0.36 - 0.19)) / 2
            for k in range(nmc):
                self.box(MCON, sx - 0.085, m0 + k * 0.36, sx + 0.085, m0 + k * 0.36 + 0.17)
            self.box(M1, sx - 0.13, m0 - 0.06, sx + 0.13, ytop)
            self.term(up, net, sx, Y(ytop))
        lic = []
        for i, net in enumerate(g):
            gx = x0 + SDW + i * (SDW + l) + l / 2
            lvl = i % 2 if l < 0.33 else 0
            ptop = yb - 0.35 - lvl * 0.58
            cy = ptop - 0.165
            pw = max(l, 0.33)
            self.box(POLY, gx - l / 2, ptop, gx + l / 2, ytop + 0.13)
            self.box(POLY, gx - pw / 2, ptop - 0.33, gx + pw / 2, ptop)
            self.sq(LICON, gx, cy, 0.17)
            lic.append((gx, cy))
            self.box(LI, gx - 0.085, cy - 0.205, gx + 0.085, cy + 0.205)
            if net.startswith("@"):
                self.li_dn.append((gx, Y(cy - 0.205), 0.17))
                continue
            if net == "=":
                # a dummy's gate on its own outer strip, on li: gate, drain and source one net
                sx = x0 + SDW / 2 if i == 0 else xr - SDW / 2
                self.box(LI, sx - 0.085, cy - 0.085, sx + 0.085, yb)
                self.box(LI, min(sx, gx) - 0.085, cy - 0.085, max(sx, gx) + 0.085, cy + 0.085)
                continue
            self.sq(MCON, gx, cy, 0.17)
            self.box(M1, gx - 0.13, cy - 0.205, gx + 0.13, cy + 0.205)
            self.term(dn, net, gx, Y(cy - 0.205))
        xs = [p[0] for p in lic]
        ys = [p[1] for p in lic]
        self.box(NPC, min(xs) - 0.185, min(ys) - 0.185, max(xs) + 0.185, max(ys) + 0.185)
        if flip:
            self.fy = None
            self.li_up, self.li_dn = self.li_dn, self.li_up
            return xr, ytop - w
        return xr, min(ys) - 0.165

    # ------------------------------------------------------------ tap ring
    def ring(self, x1, y1, x2, y2, kind):
        """Tap ring with outer edges x1..x2, y1..y2 (0.17 wide), li on top; returns the inner box."""
        t = 0.17
        for (a, b, c, d) in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)):
            self.box(TAP, a, b, c, d)
            self.box(LI, a, b, c, d)
            self.box(PSDM if kind == "p" else NSDM, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        for (xa, xb, yc) in ((x1, x2, y1 + t / 2), (x1, x2, y2 - t / 2)):
            k = int((xb - xa - 0.6) / 0.34)
            for i in range(k):
                self.sq(LICON, grid(xa + 0.385 + i * 0.34), yc, 0.17)
        for (ya, yb, xc) in ((y1, y2, x1 + t / 2), (y1, y2, x2 - t / 2)):
            k = int((yb - ya - 0.6) / 0.34)
            for i in range(k):
                self.sq(LICON, xc, grid(ya + 0.385 + i * 0.34), 0.17)
        return x1 + t, y1 + t, x2 - t, y2 - t

    def tie_li(self, ylo, yhi):
        """Run the pending li strips to the ring's inner edges at ylo (below) and yhi (above)."""
        for (x, y, wd) in self.li_up:
            self.box(LI, x - wd / 2, y, x + wd / 2, yhi)
        for (x, y, wd) in self.li_dn:
            self.box(LI, x - wd / 2, ylo, x + wd / 2, y)
        self.li_up, self.li_dn = [], []

    # ------------------------------------------------------------ straight poly resistor strip
    def rstrip(self, xc, y0, y1, top, bot, jumpers):
        """res_high_po, W = 0.35, body y0..y1, with its 2 um licon heads; top and bot are the heads' nets."""
        self.box(POLY, xc - 0.175, y0 - 2.08, xc + 0.175, y1 + 2.08)
        self.box(POLYRES, xc - 0.175, y0, xc + 0.175, y1)
        self.box(NPC, xc - 0.27, y0 - 2.175, xc + 0.27, y1 + 2.175)
        for (ya, yb, net, side) in ((y1, y1 + 2.0, top, "u"), (y0 - 2.0, y0, bot, "d")):
            self.box(LICON, xc - 0.095, ya, xc + 0.095, yb)
            self.box(LI, xc - 0.175, ya - 0.08, xc + 0.175, yb + 0.08)
            if net.startswith("@"):
                (self.li_up if side == "u" else self.li_dn).append((xc, yb + 0.08 if side == "u" else ya - 0.08, 0.35))
            elif net.startswith("~"):
                jumpers.setdefault(net, []).append((xc, ya, yb))
            else:
                for k in range(5):
                    self.sq(MCON, xc, ya + 0.165 + k * 0.4, 0.17)
                self.box(M1, xc - 0.13, ya + 0.02, xc + 0.13, yb - 0.02)
                self.term(self.rid + side, net, xc, yb - 0.02 if side == "u" else ya + 0.02)

    # ------------------------------------------------------------ MIM plate
    def mim(self, cx, cy, top, bot, chan, a=3.0, flip=False):
        """cap_mim_m3_1, a x a um: top plate (met4) reached left of the bottom plate (met3), its terminals
        below it (above it if flip)."""
        h = a / 2
        if flip:
            self.fy = 2 * cy
        ty = cy + 2.1 if flip else cy - 2.1
        self.box(CAPM, cx - h, cy - h, cx + h, cy + h)
        self.box(M3, cx - h - 0.2, min(cy - h - 0.2, cy - 1.3), cx + h + 1.1, cy + h + 0.2)
        n = int((2 * h - 1.0) / 0.4 + 1e-9) + 1
        for i in range(n):
            for j in range(n):
                self.sq(VIA3, cx + (i - (n - 1) / 2) * 0.4, cy + (j - (n - 1) / 2) * 0.4, 0.2)
        xi = cx - h - 2.4      # the top plate's metal-3 island, 1.8 um clear of the bottom plate
        self.box(M4, xi - 0.4, cy - h + 0.2, cx + h - 0.2, cy + h - 0.2)
        # top plate down to metal 1, through the island
        self.box(M3, xi - 0.4, cy - 1.3, xi + 0.4, cy + 0.6)
        nv = 3 if h >= 1.2 else 2
        for j in range(nv):
            self.sq(VIA3, xi, cy + 0.3 - j * 0.5 if nv == 3 else cy + 0.25 - j * 0.5, 0.2)
        self.vias(xi, cy - 1.0, "m2", "m3")
        self.vias(xi, cy - 1.0, "m1", "m2")
        self.box(M1, xi - 0.13, cy - 2.1, xi + 0.13, cy - 1.0)
        self.term(chan, top, xi, ty)
        # bottom plate down to metal 1
        xb = cx + h + 0.7
        self.vias(xb, cy - 1.0, "m2", "m3")
        self.vias(xb, cy - 1.0, "m1", "m2")
        self.box(M1, xb - 0.13, cy - 2.1, xb + 0.13, cy - 1.0)
        self.term(chan, bot, xb, ty)
        self.fy = None


# complementary nets: no track of one runs beside a track of the other
COMP = {"o1p": "o1n", "o1n": "o1p", "o2p": "o2n", "o2n": "o2p"}
# the high-impedance signal nets: kept apart from each other, with quiet nets between them
CRIT = ["o1p", "o1n", "o2p", "o2n", "x", "y", "nd", "OUT"]


def spread(nets):
    """Track order for a channel: critical nets alternate with quiet ones."""
    crit = [n for n in CRIT if n in nets]
    quiet = sorted(n for n in nets if n not in CRIT)
    order = []
    while crit or quiet:
        if crit:
            order.append(crit.pop(0))
        if quiet:
            order.append(quiet.pop(0))
    return order


# ---------------------------------------------------------------- one comparator column
def column(ly, name, with_rdy, floor=None, X0=2.0, ext=None, trial=False):
    """Comparator column, inner edge (towards the spine) at x = 0, top (VDD edge) at y = 0, growing to +x, -y.
    ext: each track's x extent, (channel, net) -> (x1, x2), from a first pass; nets whose extents do not
    overlap share a track."""
    if ext is None:
        # the extents depend on the trunks' places and these on the tracks: repeat until they settle
        ext = {}
        for k in range(8):
            new = column(db.Layout(), "scratch", with_rdy, floor, X0, ext, True)[1]["ext"]
            if new == ext:
                break
            ext = new
        assert new == ext, name
    b = Block(ly, name)
    rows = []
    # (row id, kind, ring net, islands: (w, l, sd, g, vt)); '@' = the ring's net, on li
    rows.append(("hdr", "p", "VDD", [(3, 0.15, ["@", "vdds", "@", "vdds", "@"], ["rdyb"] * 4, HVTP)]))
    # the CMFB and level-shift resistors of both stages, their signal ends facing the stages below
    rows.append(("r", "r", "VSS", None))
    # loads of both stages in one well; stage 1's, like its input pair below, as A A B B B B A A (W = 2
    # fingers) with a dummy at each end whose gate, drain and source share one net
    rows.append(("ld", "p", "vdds", [(2, 0.15, ["@", "@", "o1p", "@", "o1n", "@", "o1n", "@", "o1p", "@", "@"],
                                      ["@"] + ["g1"] * 8 + ["@"], None),
                                     # stage 2's loads above its pair
                                     3.5, (4, 0.15, ["o2p", "@", "o2n"], ["g2", "g2"], None)]))
    rows.append(("pr", "n", "VSS", [(2, 0.5, ["s1", "s1", "o1n", "s1", "o1p", "s1", "o1p", "s1", "o1n", "s1", "s1"],
                                     ["=", "RAMP", "RAMP", "VREF", "VREF", "VREF", "VREF", "RAMP", "RAMP", "="],
                                     LVTN),
                                    # stage 2's pair upside down: its gates in the channel of stage 1's drains
                                    (2, 0.15, ["o2n", "s2", "o2p"], ["o1p", "o1n"], LVTN, True),
                                    # the tails next: RAMP's track ends before the floors
                                    (0.84, 1, ["s1", "@"], ["RAMP"], LVTN), (1.26, 1, ["s2", "@"], ["RAMP"], LVTN),
                                    # the output stage's reset: its nfet on the ramp here, rl down to x
                                    (0.42, 0.15, ["rl", "@"], ["RAMP"], LVTN),
                                    (1, 4, ["s2", "@"], ["IFL"], None), (1, 4, ["s1", "@"], ["IFL"], None),
                                    (1, 4, ["g1", "@"], ["IFL"], None)]))
    # stage 2's CMFB lead capacitors, right of its loads: (top plate, bottom plate) each
    caps = {"ld": [("o2p", "g2"), ("o2n", "g2")]}
    CA = 1.5
    # output stage: x, the slowest node, stays in the one channel between the pfets and the nfets (the
    # converter pfets and the inverter's nfet drawn upside down)
    # the reset's pull-up between the inverter and the NOR, within y's track: the long pfet limits its
    # current, the short one switches it
    po = [(1, 0.15, ["x", "vdds", "nd"], ["o2n", "o2p"], None, True), (0.84, 0.15, ["y", "vdds"], ["x"], None),
          (0.42, 0.15, ["rl", "rq"], ["y"], None), (0.42, 4, ["rq", "vdds"], ["rdyb"], None),
          (2, 0.15, ["vdds", "no1", "OUT"], ["rdyb", "y"], None)]
    # output nfets: those on x first, side by side (the reset's pull-down at the inner end, nearest rl's
    # trunk); their drains share the channel of the pfets' gates
    no = [(0.5, 0.15, ["x", "@"], ["rl"], None), (1, 0.25, ["x", "@"], ["nd"], None),
          (0.42, 0.15, ["y", "@"], ["x"], None, True), (0.5, 4, ["x", "@"], ["IFL"], None),
          (0.5, 0.25, ["nd", "@"], ["nd"], None),
          (0.5, 0.15, ["@", "OUT", "@"], ["y", "rdyb"], None, True), (2, 4, ["IFL", "@"], ["IFL"], None)]
    if with_rdy:
        po.append((1, 0.15, ["rdyb", "@"], ["RDY"], None))
        no.append((0.5, 0.15, ["rdyb", "@"], ["RDY"], None))
    # the output stage under stage 2, its converter's gates below stage 2's outputs
    rows.append(("po", "p", "VDD", [OGAP] + po))
    rows.append(("no", "n", "VSS", [OGAP] + no))

    # resistor strips: (top net, bottom net); '~' nets are li jumpers between neighbours, '@' dummies to VSS
    def cmfb(p, n, mid, k):
        a = [("@", "@"), (p, k + "a0"), (n, "~" + k + "b0"), (k + "b1", "~" + k + "b0"), ("~" + k + "a1", k + "a0"),
             ("~" + k + "a1", k + "a2"), (k + "b1", "~" + k + "b2"), (mid, "~" + k + "b2"), (mid, k + "a2"), ("@", "@")]
        return a
    r1 = cmfb("o1p", "o1n", "cm1", "r1")
    # the level-shift resistor: 18 strips in series, joined alternately at the bottom and the top
    nls = 18
    for i in range(nls):
        bo = "~ls%d" % (i if i % 2 == 0 else i - 1)
        if i % 2 == 0:
            t = "cm1" if i == 0 else "~ls%d" % (i - 1)
        else:
            t = "~ls%d" % i if i < nls - 1 else "g1"
        r1.append((t, bo))
    r2 = cmfb("o2p", "o2n", "g2", "r2")
    # stage 1's CMFB pair above its loads, then stage 2's, then the level shift (its MIM beyond it)
    rstrips = [(bo, t) for (t, bo) in r1[:10] + r2 + r1[10:]]

    y = -1.0
    right = 0
    for rid, kind, rnet, isl in rows:
        up, dn = rid + "u", rid + "d"
        b.chan[up] = []
        b.chan[dn] = []
        if kind == "r":
            strips = rstrips
            xs0 = X0 + 1.0
            ringx1, ringx2 = xs0 - 0.175 - 0.48 - 0.17, xs0 + (len(strips) - 1) * RPITCH + 0.175 + 0.48 + 0.17
            entry = dict(rid=rid, kind=kind, rnet=rnet, strips=strips, xs0=xs0, rx=(ringx1, ringx2))
            right = max(right, ringx2 + 9.0)
        else:
            # a number in a row's list is a gap (um) before the next island
            devs, xs = [], []
            x = X0
            for it in isl:
                if isinstance(it, float):
                    x += it
                    continue
                devs.append(it)
                xs.append(x)
                x = x + (len(it[3]) + 1) * SDW + len(it[3]) * it[1] + 1.0
            entry = dict(rid=rid, kind=kind, rnet=rnet, isl=devs, xs=xs, left=xs[0], right=x + 0.9)
            right = max(right, x + 0.6)
            if rid in caps:
                # each capacitor's metal spans CA + 3.9 um; 0.6 um between them
                cxs = [x + 0.9 + 1.0 + CA / 2 + 2.8 + k * (CA + 4.5) for k in range(len(caps[rid]))]
                entry["caps"] = list(zip(cxs, caps[rid]))
                right = max(right, cxs[-1] + CA / 2 + 1.1 + 0.6)
        rows[rows.index((rid, kind, rnet, isl))] = entry
    # the nets of each row's channels: above (sources, drains, heads, ring) and below (gates, heads)
    counts = {}
    for e in rows:
        if e["kind"] == "r":
            ups = {t for (t, bo) in e["strips"] if t[0] not in "@~"} | {"VSS"}
            dns = {bo for (t, bo) in e["strips"] if bo[0] not in "@~"} | {"cm1", "g1"}
        else:
            fl = lambda i: len(i) > 5 and i[5]
            ups = {n for i in e["isl"] for n in (i[3] if fl(i) else i[2]) if n[0] not in "@="} | {e["rnet"]}
            dns = {n for i in e["isl"] for n in (i[2] if fl(i) else i[3]) if n[0] not in "@="}
            ups |= {n for (cx, nets) in e.get("caps", []) for n in nets}
        # signal tracks nearest the row: last in the channel above, first in the one below
        counts[e["rid"]] = (spread(ups)[::-1], spread(dns))
        if e["rid"] == "pr":
            # RAMP nearest the row, then VREF
            counts["pr"] = (counts["pr"][0], ["RAMP", "VREF", "o2p", "IFL", "o2n", "s2"])
            assert set(counts["pr"][1]) == dns
        if e["rid"] == "no":
            # one channel between the output pfets and nfets: nets from above only, then shared, then from below
            above = counts["po"][1]
            both = [n for n in above if n in ups]
            groups = ([n for n in above if n not in ups], both, [n for n in spread(ups)[::-1] if n not in both])
            counts["po"] = (counts["po"][0], sum(groups, []))
            counts["no"] = ([], spread(dns))
    upch = {"no": "pod"}

    def share(order, ch):
        """Tracks for nets in order of precedence (nearest the row first): a net joins the first track
        whose nets its extent clears by 0.4 um."""
        def clear(n, m):
            if not ext:
                return False
            a, bb = ext.get((ch, n), (1e9, -1e9))
            c, d = ext.get((ch, m), (1e9, -1e9))
            return bb + 0.4 < c or d + 0.4 < a
        def beside(n, k):
            """The complement of n runs alongside in a track next to track k."""
            c = COMP.get(n)
            return any(c in tracks[j] and not clear(n, c) for j in (k - 1, k + 1) if 0 <= j < len(tracks))
        tracks = []
        for n in order:
            for k, t in enumerate(tracks):
                if all(clear(n, m) for m in t) and not beside(n, k):
                    t.append(n)
                    break
            else:
                if beside(n, len(tracks)):
                    tracks.append([])
                tracks.append([n])
        return tracks
    for rid, (ups, dns) in list(counts.items()):
        counts[rid] = (share(ups[::-1], rid + "u")[::-1], share(dns, rid + "d"))
    # the channel under the output pfets: nets from above only, shared, from below, in one packing
    counts["po"] = (counts["po"][0], share(sum(groups, []), "pod"))

    track_y = {}    # (chan, net) -> y
    keep = []       # metal-3 plates that no trunk may cross: (x1, x2, y1, y2)
    ring_right = right + 0.3
    for e in rows:
        rid = e["rid"]
        b.rid = rid
        ups, dns = counts[rid]
        y -= 0.3 if ups else 0.0
        for k, t in enumerate(ups):
            for n in t:
                track_y[(rid + "u", n)] = y - k * TRACK
        y -= len(ups) * TRACK + (0.3 if ups else 0.0)
        if e["kind"] == "r":
            n = len(e["strips"])
            top_out = y - 0.3
            inner_top = top_out - 0.17
            y1 = inner_top - 0.48 - 2.08
            y0 = y1 - RSEG
            x1r, x2r = e["rx"]
            b.box(PSDM, x1r - 0.125, y0 - 2.08 - 0.48 - 0.17 - 0.125, x2r + 0.125, top_out + 0.125)
            b.box(RPM, e["xs0"] - 0.635, y0 - 2.28, e["xs0"] + (n - 1) * RPITCH + 0.635, y1 + 2.28)
            jumpers = {}
            for i, (t, bo) in enumerate(e["strips"]):
                b.rstrip(e["xs0"] + i * RPITCH, y0, y1, t, bo, jumpers)
            for net, hs in jumpers.items():
                xa, xb = min(h[0] for h in hs), max(h[0] for h in hs)
                b.box(LI, xa, hs[0][1] + 0.3, xb, hs[0][2] - 0.3)
            ring_bot = y0 - 2.08 - 0.48 - 0.17
            ix1, iy1, ix2, iy2 = b.ring(x1r, ring_bot, x2r, top_out, "p")
            b.tie_li(iy1, iy2)
            b.vias(x1r + 0.6, top_out - 0.085, "li", "m1")
            b.box(M1, x1r + 0.47, top_out - 0.085, x1r + 0.73, top_out + 0.3)
            b.term(rid + "u", "VSS", x1r + 0.6, top_out + 0.3)
            b.mim(x2r + 5.5, y0 + 1.5, "cm1", "g1", rid + "d")
            y = ring_bot - 0.3
        else:
            well = e["kind"] == "p"
            top_out = y - (0.48 if well else 0.3)
            inner_top = top_out - 0.17
            flipped = any(len(i) > 5 and i[5] for i in e["isl"])
            ytop = inner_top - (1.7 if flipped else 0.5)
            lowest = ytop
            for x, (w, l, sd, g, vt, *fl) in zip(e["xs"], e["isl"]):
                sd = ["@" + e["rnet"] if s == "@" else s for s in sd]
                g = ["@" + e["rnet"] if s == "@" else s for s in g]
                xr, low = b.mos(x, ytop, w, l, sd, g, e["kind"], vt, upch.get(rid, rid + "u"), rid + "d",
                                bool(fl and fl[0]))
                lowest = min(lowest, low)
            ring_bot = lowest - 0.4 - 0.17
            rx1 = e["left"] - 0.5 - 0.17
            # each row's ring and well only as wide as its own devices
            rr = e["right"]
            ix1, iy1, ix2, iy2 = b.ring(rx1, ring_bot, rr, top_out, "n" if well else "p")
            if well:
                b.box(NWELL, rx1 - 0.18, ring_bot - 0.18, rr + 0.18, top_out + 0.18)
            b.tie_li(iy1, iy2)
            # the ring's tap at its inner end, next to the trunks
            tq = e["left"] - 0.45
            b.vias(tq, top_out - 0.085, "li", "m1")
            b.box(M1, tq - 0.13, top_out - 0.085, tq + 0.13, top_out + 0.3)
            b.term(upch.get(rid, rid + "u"), e["rnet"], tq, top_out + 0.3)
            # capacitors beside the row, their terminals up to the row's channel above
            for cx, (ct, cb) in e.get("caps", []):
                cy = top_out - 2.2
                b.mim(cx, cy, ct, cb, rid + "u", CA, flip=True)
                keep.append((cx - CA / 2 - 2.8, cx + CA / 2 + 1.1, cy - 1.3, cy + 1.3))
            y = ring_bot - (0.48 if well else 0.3)
        y -= 0.3
        for k, t in enumerate(dns):
            for n in t:
                track_y[(rid + "d", n)] = y - k * TRACK
        y -= max(len(dns), 0) * TRACK + 0.3
    ybottom = y
    if floor is not None:
        ybottom = floor + 3.0

    # ------------------------------------------------------------ trunks: one metal-3 line for each net that
    # spans channels; nets whose spans do not overlap share a line
    span = {}
    for (ch, n), ty in track_y.items():
        lo, hi = span.get(n, (ty, ty))
        span[n] = (min(lo, ty), max(hi, ty))
    edge_top = {"VDD"}
    edge_bot = {"VSS", "OUT", "IFL", "rdyb", "RDY"}
    trunks = {}
    for n, (lo, hi) in span.items():
        chans = {ch for (ch, m) in track_y if m == n}
        if len(chans) > 1 or n in edge_top | edge_bot:
            trunks[n] = [lo, hi]
    for n in edge_top & trunks.keys():
        trunks[n][1] = 1.5
    for n in edge_bot & trunks.keys():
        trunks[n][0] = ybottom - 3.0
    def pack(names, fixed=None):
        """Interval packing: nets whose spans do not overlap share a line; returns net -> line index."""
        at = dict(fixed or {})
        lines = {}
        for n, c in at.items():
            lines.setdefault(c, []).append(tuple(trunks[n]))
        for n in sorted((m for m in names if m not in at), key=lambda m: -trunks[m][1]):
            lo, hi = trunks[n]
            c = 0
            while not all(hi < a - 1.0 or lo > bb + 1.0 for (a, bb) in lines.get(c, [])):
                c += 1
            lines.setdefault(c, []).append((lo, hi))
            at[n] = c
        return at, max(lines) + 1 if lines else 0
    # the quiet nets' trunks between the spine side and the devices
    near = CRIT + ["g1", "g2", "IFL", "s2"]
    quiet, nquiet = pack([m for m in trunks if m not in near])
    tx = {n: X0 - 1.2 - c * TRUNK for n, c in quiet.items()}
    # the signal nets' trunks run over the devices, each at the x where its tracks are shortest, at least
    # CPITCH from any other signal trunk beside it
    placed = []
    for n in [m for m in near if m in trunks]:
        chx = {}
        for ch, terms in b.chan.items():
            for (m, px, py) in terms:
                if m == n:
                    chx.setdefault(ch, []).append(px)
        cost = lambda t: sum(max(max(v), t) - min(min(v), t) for v in chx.values())
        lo, hi = trunks[n]
        cands = sorted((grid(X0 + 0.05 * k) for k in range(int((right - X0) / 0.05))), key=lambda t: (cost(t), t))
        for t in cands:
            if any(x1 - 0.8 < t < x2 + 0.8 and lo - 0.5 < y2 and hi + 0.5 > y1 for (x1, x2, y1, y2) in keep):
                continue
            if all(abs(t - t2) >= CPITCH for (t2, lo2, hi2) in placed if not (hi < lo2 - 1.0 or lo > hi2 + 1.0)):
                break
        tx[n] = t
        placed.append((t, lo, hi))
    for n, (lo, hi) in trunks.items():
        hw = 0.15 if n in near else 0.2
        b.box(M3, tx[n] - hw, lo - 0.3, tx[n] + hw, hi + 0.3)

    # ------------------------------------------------------------ channels: stubs, tracks and via2 to trunks
    stubs = []
    segs = []
    ramp = None
    ext = {}
    for ch, terms in b.chan.items():
        nets = {t[0] for t in terms}
        for n in nets:
            pts = [t for t in terms if t[0] == n]
            if len(pts) == 1 and n not in trunks and n != "VREF":
                continue    # a node inside one diffusion strip (the NOR's series node)
            ty = track_y[(ch, n)]
            xs = [p[1] for p in pts]
            for (_, px, py) in pts:
                # the stub at minimum width, full width at its via
                b.box(M1, px - 0.07, min(py, ty - 0.16), px + 0.07, max(py, ty + 0.16))
                b.box(M1, px - 0.13, ty - 0.16, px + 0.13, ty + 0.16)
                stubs.append((n, px, min(py, ty - 0.16), max(py, ty + 0.16)))
                b.sq(VIA1, px, ty, 0.15)
            xa, xb = min(xs) - 0.2, max(xs) + 0.2
            if n in trunks:
                xa, xb = min(xa, tx[n] - 0.25), max(xb, tx[n] + 0.25)
                b.sq(VIA2, tx[n], ty, 0.2)
                b.sq(M2, tx[n], ty, 0.4)
                b.sq(M3, tx[n], ty, 0.4)
            if n == "VREF":
                xa = -1.0
            if n == "RAMP":
                ramp = ((xa + xb) / 2, ty)
            b.box(M2, xa, ty - 0.13, xb, ty + 0.13)
            ext[(ch, n)] = (-1e9 if xa < X0 - 0.5 else xa, xb)
            segs.append((n, ty, xa, xb))

    for i, (n1, y1, a1, b1) in enumerate(segs):
        for (n2, y2, a2, b2) in segs[i + 1:]:
            assert trial or n1 == n2 or abs(y1 - y2) > 0.4 or a1 > b2 + 0.3 or a2 > b1 + 0.3, (name, n1, n2, y1)
    for i, (n1, x1, a1, b1) in enumerate(stubs):
        for (n2, x2, a2, b2) in stubs[i + 1:]:
            assert n1 == n2 or abs(x1 - x2) > 0.41 or a1 > b2 + 0.14 or a2 > b1 + 0.14, (name, n1, n2, x1, x2)

    # ------------------------------------------------------------ the column's own p-tap ring, tied to VSS
    width = ring_right + 2.5
    b.ring(0, ybottom - 1.0, width, -0.3, "p")
    yv = ybottom - 1.0 + 0.085
    b.vias(tx["VSS"], yv, "li", "m1")
    b.vias(tx["VSS"], yv, "m1", "m2")
    b.vias(tx["VSS"], yv, "m2", "m3")
    vref_y = track_y[("prd", "VREF")]
    return b.cell, dict(width=width, bottom=ybottom - 3.0, tx=tx, vref_y=vref_y, ramp=ramp, ext=ext,
                        span=1.8 + nquiet * TRUNK)


def main():
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("lrc_comppair")
    # column B holds the RDY inverter and is the taller: both columns take its bottom edge
    # and as many trunk slots as it needs
    info = column(db.Layout(), "scratch", True)[1]
    floor, X0 = info["bottom"], 1.0 + info["span"]
    ca, ia = column(ly, "lrc_comppair_a", False, floor, X0)
    cb, ib = column(ly, "lrc_comppair_b", True, floor, X0)
    g = 1.0     # half the gap between the columns, around the VREF spine
    top.insert(db.CellInstArray(cb.cell_index(), db.Trans(db.Trans.R0, int(g * 1000), 0)))
    top.insert(db.CellInstArray(ca.cell_index(), db.Trans(db.Trans.M90, int(-g * 1000), 0)))
    t = Block(ly, cell=top)
    xa = lambda n: -(g + ia["tx"][n])
    xb = lambda n: g + ib["tx"][n]
    ybot = min(ia["bottom"], ib["bottom"])
    W = g + max(ia["width"], ib["width"])
    # VREF: the spine and the track joining both stage-1 pairs
    vy = ib["vref_y"]
    t.box(M2, -g - 1.2, vy - 0.15, g + 1.2, vy + 0.15)
    t.box(M3, -0.2, vy - 0.3, 0.2, 1.8)
    t.sq(VIA2, 0, vy, 0.2)
    # VDD rail along the top edge
    t.box(M2, -W, 1.2, W, 1.8)
    for x in (xa("VDD"), xb("VDD")):
        t.sq(VIA2, x, 1.5, 0.2)
    # rdyb joins both columns below them; VSS rail along the bottom edge
    t.box(M2, xa("rdyb") - 0.25, ybot + 1.35, xb("rdyb") + 0.25, ybot + 1.65)
    for x in (xa("rdyb"), xb("rdyb")):
        t.sq(VIA2, x, ybot + 1.5, 0.2)
    t.box(M2, -W, ybot, W, ybot + 0.6)
    for x in (xa("VSS"), xb("VSS")):
        t.sq(VIA2, x, ybot + 0.3, 0.2)
        t.box(M3, x - 0.2, ybot, x + 0.2, ybot + 0.6)
    # port labels, on metal in the top cell
    lab = [("VDD", M2, 0, 1.5), ("VREF", M3, 0, 1.6), ("VSS", M2, 0, ybot + 0.3),
           ("RAMPA", M2, -(g + ia["ramp"][0]), ia["ramp"][1]), ("RAMPB", M2, g + ib["ramp"][0], ib["ramp"][1]),
           ("IFLA", M3, xa("IFL"), ybot + 0.8), ("IFLB", M3, xb("IFL"), ybot + 0.8),
           ("OUTA", M3, xa("OUT"), ybot + 0.8), ("OUTB", M3, xb("OUT"), ybot + 0.8),
           ("RDY", M3, xb("RDY"), ybot + 0.8)]
    for (text, layer, x, y) in lab:
        top.shapes(ly.layer(*layer)).insert(db.Text(text, db.Trans(int(round(x * 1000)), int(round(y * 1000)))))
    os.makedirs("build/gds", exist_ok=True)
    ly.write("build/gds/lrc_comppair.gds")


if __name__ == "__main__":
    main()
