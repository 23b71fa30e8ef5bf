# floor plan, bottom to top: vsso rail, inverter nmos row and sink, vss rail, vdd and vddo rails, inverter pmos and follower
import os
import sys
import pya

sys.path.insert(0, os.path.dirname(__file__))
import cellout  # noqa: E402

# device sizes: total width and length in um, fingers
MP1_W, MP1_L, MP1_NG = 105.0, 0.13, 21   # inverter PMOS
MN1_W, MN1_L, MN1_NG = 66.5, 0.13, 35    # inverter NMOS
MN0_W, MN0_L, MN0_NG = 1.9, 0.13, 1      # its mirror input, same finger as xmn1
MSF_W, MSF_L, MSF_NG = 188.0, 0.13, 47   # source follower
MSK_W, MSK_L, MSK_NG = 185.0, 0.6, 37    # sink
MSD_W, MSD_L, MSD_NG = 5.0, 0.6, 1       # sink mirror input
RF_W, RF_L = 4.0, 14.5                   # feedback rppd, straight
DUMMY_NG = 2                             # dummy fingers at each end of the inverter NMOS row

GAP = 2          # empty finger slots between devices of a row
STRAP = 0.6      # gate strap width
RAIL = 1.8       # Metal1 rail width
TIE = 1.0        # ptap1 and ntap1 width
SPACE = 0.6      # between ties, wells, devices and wide metal
RAIL_GAP = 1.0   # between the VSS and VDD rails
INV_STRAP = 1.5  # narrowest Metal3 straps of inv and out
OUT_STRAP = 2.0
TOP_RAIL = 3.5   # TopMetal1 over each rail
TOP_SPACE = 1.64  # TM1.b
RAIL_ROWS = 3    # via rows of the rail stacks
RELIEF = 0.2     # Metal2 over a source strip

# current density for 11 years at 105 C, from the stack and follower currents
# at ff, 105 C and 1.32 V (op bench, mA) and the kit's limits
STACK_MA, FOLLOWER_MA = 8.43, 9.61
MARGIN = 1.1
LINE_MA = 0.36   # a Metal1 line up to 0.36 um wide
METAL_MA = 2.0   # Metal2 to Metal5, mA/um
TOP_MA = 15.0    # TopMetal1, mA/um
VIA_MA = 0.4     # Via1 to Via4
ISO_RING = 1.05  # NWell ring of the kit's isolbox
ISO_GAP = 0.6    # ring to active inside, for nmosi.b (nBuLay 1.24 around it)

OUT = 'build/lna_core.gds'

ly = pya.Layout()
ly.technology_name = 'sg13g2'
ly.dbu = 0.001
top = ly.create_cell('lna_core')
M1, M2, M3 = ly.layer(8, 0), ly.layer(10, 0), ly.layer(30, 0)
TM1 = ly.layer(126, 0)
PO, NW = ly.layer(5, 0), ly.layer(31, 0)


def s(v):
    """Snaps to the 5 nm grid."""
    return round(v * 200) / 200


def um(v):
    return '%gu' % round(v, 4)


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(s(x1), s(y1), s(x2), s(y2)))


def region(boxes):
    r = pya.Region()
    for b in boxes:
        r.insert(pya.DBox(*[s(v) for v in b]).to_itype(ly.dbu))
    return r.merged()


def label(layer, text, x, y):
    top.shapes(ly.layer(layer, 25)).insert(pya.DText(text, s(x), s(y)))


def place(name, params, x, y):
    cell = ly.create_cell(name, 'SG13_dev', params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(s(x), s(y))))


def via(x, y, bottom='Metal1', top_layer='Metal2', cols=1, rows=1):
    place('via_stack', {'b_layer': bottom, 't_layer': top_layer,
                        'vn_columns': cols, 'vn_rows': rows}, x, y)


def width(ma):
    """Metal3 width for a current, on a 0.1 um step."""
    return -(-round(ma * MARGIN / METAL_MA * 1000) // 100) / 10


def feeds(groups, links, total_ma):
    """Strap current between strips, and each link's current, when every strip feeds its nearest link."""
    strips = sorted((m.strip(k), m.fingers(k)) for m, ks in groups for k in ks)
    per = total_ma / sum(f for _, f in strips)
    segments, totals = [], []
    for link in links:
        mine = [(x, f) for x, f in strips if min(links, key=lambda near: abs(near - x)) == link]
        for side in (-1, 1):
            run, outer = 0, None
            for x, f in sorted((p for p in mine if (p[0] - link) * side >= 0), key=lambda p: -abs(p[0] - link)):
                if outer is not None:
                    segments.append((min(outer, x), max(outer, x), run * per))
                run, outer = run + f, x
            if outer is not None:
                segments.append((min(outer, link), max(outer, link), run * per))
        totals.append(sum(f for _, f in mine) * per)
    return segments, totals


def strap(segments, x1, x2, edge_y, sign, least):
    """Boxes of a strap along a fixed edge, stepped to the width that each segment's current needs."""
    boxes = [(x1, edge_y, x2, edge_y + sign * least)]
    for xa, xb, ma in segments:
        boxes.append((xa, edge_y, xb, edge_y + sign * max(least, width(ma))))
    return [(xa, min(ya, yb), xb, max(ya, yb)) for xa, ya, xb, yb in boxes]


class Mos:
    """One nmos or pmos PCell; strip k (0 = source) and finger k in um."""

    def __init__(self, kind, w, l, ng, x, y):
        self.ws, self.l, self.ng, self.x, self.y = w / ng, l, ng, x, y
        assert self.ws >= 0.3, 'fingers under 0.3 um change the PCell geometry'
        self.pitch = l + 0.38
        self.x2 = x + ng * self.pitch + 0.3
        self.y2 = y + self.ws
        place(kind, {'w': um(w), 'l': um(l), 'ng': str(ng)}, x, y)

    def strip(self, k):
        return self.x + 0.07 + k * self.pitch + 0.08

    def gate(self, k):
        return self.x + 0.34 + k * self.pitch + self.l / 2

    def sources(self):
        return range(0, self.ng + 1, 2)

    def drains(self):
        return range(1, self.ng + 1, 2)

    def fingers(self, k):
        return (k > 0) + (k < self.ng)

    def extend(self, strips, y):
        """Metal1 from the ends of these strips to y."""
        for k in strips:
            c = self.strip(k)
            rect(M1, c - 0.08, min(y, self.y), c + 0.08, max(y, self.y2))

    def vias(self, strips):
        rows = int((self.ws - 0.1 + 0.22) / 0.41)
        for k in strips:
            via(self.strip(k), (self.y + self.y2) / 2, rows=rows)

    def relieve(self, strips, finger_ma, rail_yc):
        """Metal2 and vias over the part of each strip that carries more than LINE_MA, down to the rail.

        Returns the x and current of every strip.
        """
        landings = []
        for k in strips:
            x, ma = self.strip(k), finger_ma * self.fingers(k)
            landings.append((x, ma))
            if ma * MARGIN <= LINE_MA:
                continue
            length = self.ws * (1 - LINE_MA / (ma * MARGIN))
            near, far = (self.y, self.y + length) if rail_yc < self.y else (self.y2, self.y2 - length)
            rows = int((length + 0.12) / 0.41)
            via(x, (near + far) / 2, rows=rows)
            end = far + (0.05 if far > near else -0.05)
            rect(M2, x - RELIEF / 2, min(rail_yc, end), x + RELIEF / 2, max(rail_yc, end))
        return landings

    def stacks(self, strips, yc, rows):
        """Via stacks from these strips up to Metal3, centred on yc."""
        for k in strips:
            via(self.strip(k), yc, top_layer='Metal3', rows=rows)

    def gates(self, up, at=None):
        """Poly bar and contacts above (up) or below the fingers; returns the strap's y span."""
        yc = self.y2 + 0.33 if up else self.y - 0.33
        xs = [self.gate(k) for k in range(self.ng)] if at is None else at
        x1 = min(xs + [self.gate(0)]) - max(self.l / 2, 0.15)
        x2 = max(xs + [self.gate(self.ng - 1)]) + max(self.l / 2, 0.15)
        rect(PO, x1, yc - 0.15, x2, yc + 0.15)
        for x in xs:
            via(x, yc, bottom='GatPoly', top_layer='Metal1')
        return (yc - 0.08, yc - 0.08 + STRAP) if up else (yc + 0.08 - STRAP, yc + 0.08)


# vertical plan, from the top of the NMOS rows (y = 0)
ws_n1, ws_sk = MN1_W / MN1_NG, MSK_W / MSK_NG
assert abs(MN0_W / MN0_NG - ws_n1) < 1e-6 and MN0_L == MN1_L, 'xmn0 must match the xmn1 finger'
assert MSD_W / MSD_NG <= ws_sk, 'xmsd hangs from the top line of xmsk'
vss_y = (0.8, 0.8 + RAIL)          # leaves room for xmn0's gate contact above its drain
sink_top = vss_y[0] - 1.15         # the nsink strap lies between the sink and the vss rail
vsso_y = (sink_top - ws_sk - 0.25 - RAIL, sink_top - ws_sk - 0.25)
vdd_y = (vss_y[1] + RAIL_GAP, vss_y[1] + RAIL_GAP + RAIL)
yp = vdd_y[1] + 0.25               # PMOS sources and drains start here

# TopMetal1 rails, moved apart for TM1.b, with via stacks where both rails overlap
shift = (TOP_SPACE - RAIL_GAP) / 2
vss_top = (vss_y[1] - shift - TOP_RAIL, vss_y[1] - shift)
vdd_top = (vdd_y[0] + shift, vdd_y[0] + shift + TOP_RAIL)
vsso_top = (vsso_y[1] - TOP_RAIL, vsso_y[1])


def stack_y(rail, top_rail):
    pad = (RAIL_ROWS * 0.41 - 0.12) / 2
    low, high = max(rail[0] + pad, top_rail[0] + 0.82), min(rail[1] - pad, top_rail[1] - 0.82)
    assert low <= high, 'no room for the rail via stacks'
    return s((low + high) / 2)


vss_c, vdd_c, vsso_c = stack_y(vss_y, vss_top), stack_y(vdd_y, vdd_top), stack_y(vsso_y, vsso_top)

# x plan: Rf, tie, inverter column, tie, follower and sink column, tie
p1 = MN1_L + 0.38
ng_a, ng_b = (MN1_NG + 1) // 2, MN1_NG // 2
row_w = (2 * DUMMY_NG + MN1_NG + MN0_NG + 4 * GAP) * p1 + 0.3
pmos_w = MP1_NG * (MP1_L + 0.38) + 0.3
tie_l = RF_W + 1.2
col_l = tie_l + TIE + SPACE
col_w = max(row_w, pmos_w)
row_x = s(col_l + (col_w - row_w) / 2)
pmos_x = s(col_l + (col_w - pmos_w) / 2)
well_x2 = pmos_x + pmos_w + SPACE
col_r = s(max(col_l + col_w, well_x2) + 2 * SPACE + TIE)

# inverter NMOS row
x = row_x
dum_l = Mos('nmos', ws_n1 * DUMMY_NG, MN1_L, DUMMY_NG, x, -ws_n1)
x += (DUMMY_NG + GAP) * p1
mna = Mos('nmos', ws_n1 * ng_a, MN1_L, ng_a, x, -ws_n1)
x += (ng_a + GAP) * p1
mn0 = Mos('nmos', MN0_W, MN0_L, MN0_NG, x, -ws_n1)
x += (MN0_NG + GAP) * p1
mnb = Mos('nmos', ws_n1 * ng_b, MN1_L, ng_b, x, -ws_n1)
x += (ng_b + GAP) * p1
dum_r = Mos('nmos', ws_n1 * DUMMY_NG, MN1_L, DUMMY_NG, x, -ws_n1)
for m in (dum_l, mna, mn0, mnb, dum_r):
    m.extend(m.sources(), vss_y[0])
finger_n1 = STACK_MA / MN1_NG
vss_landings = mna.relieve(mna.sources(), finger_n1, vss_c) + mnb.relieve(mnb.sources(), finger_n1, vss_c)
vss_landings += mn0.relieve(mn0.sources(), finger_n1, vss_c)
ng_y = mna.gates(False)
mnb.gates(False)
rect(M1, mna.gate(0) - 0.13, ng_y[0], mnb.gate(mnb.ng - 1) + 0.13, ng_y[1])
label(8, 'ng', mna.gate(0), (ng_y[0] + ng_y[1]) / 2)
for m in (dum_l, dum_r):   # gate, source and drain on VSS
    m.extend(m.drains(), vss_y[0])
    g = m.gates(False)
    rect(M1, m.strip(0) - 0.08, g[0], m.strip(m.ng) + 0.08, m.y)
# xmn0: gate contacts above its drains, nbias down on Metal2
mn0.gates(True, [mn0.strip(k) for k in mn0.drains()])
mn0.extend(mn0.drains(), mn0.y2 + 0.41)
mn0.vias(mn0.drains())
d0, d1 = mn0.strip(1), mn0.strip(max(mn0.drains()))
nbias = region([(d0 - 0.15, ng_y[0] - 0.8, d0 + 0.15, mn0.y2 - 0.1),
                (d0 - 0.15, mn0.y + 0.1, d1 + 0.15, mn0.y2 - 0.1)])
top.shapes(M2).insert(nbias)
label(10, 'nbias', d0, ng_y[0] - 0.6)

# inverter PMOS, centred over the row
mp1 = Mos('pmos', MP1_W, MP1_L, MP1_NG, pmos_x, yp)
mp1.extend(mp1.sources(), vdd_y[1])
vdd_landings = mp1.relieve(mp1.sources(), STACK_MA / MP1_NG, vdd_c)
in_y = mp1.gates(True)
rect(NW, pmos_x - SPACE, vdd_y[0] + 0.4 - 0.3, well_x2, mp1.y2 + SPACE)
place('ntap1', {'w': um(pmos_w), 'l': um(TIE)}, pmos_x, vdd_y[0] + 0.4)

# Rf: its top end on the in strap, its bottom end (inv) up to Metal3
rf_y = in_y[0] + 0.15 - (RF_L + 0.13)
place('rppd', {'w': um(RF_W), 'l': um(RF_L), 'b': '0'}, 0, rf_y)
rect(M1, RF_W / 2, in_y[0], mp1.gate(mp1.ng - 1) + 0.13, in_y[1])
label(8, 'in', RF_W / 2, (in_y[0] + in_y[1]) / 2)
rf_cols = int((RF_W - 0.02 + 0.22) / 0.41)
via(RF_W / 2, rf_y - 0.28, top_layer='Metal3', cols=rf_cols)

# inv: Metal3 straps across both devices, and a link over the rails at each
# end of the PMOS, where no current lands on the VDD rail under it. The straps
# widen with their current, away from the gate straps, which keeps inv off in
# and ng.
yn, yp3 = -ws_n1 / 2, (mp1.y + mp1.y2) / 2
for m in (mna, mnb):
    m.stacks(m.drains(), yn, 3)
mp1.stacks(mp1.drains(), yp3, 3)
half = INV_STRAP / 2
ends = [mp1.strip(0), mp1.strip(max(mp1.sources()))]
bar = max(INV_STRAP, width(max(feeds([(mp1, mp1.drains())], ends, STACK_MA)[1])))
links = [ends[0] - 0.35 - bar / 2, ends[1] + 0.35 + bar / 2]
pmos, pmos_links = feeds([(mp1, mp1.drains())], links, STACK_MA)
nmos, nmos_links = feeds([(mna, mna.drains()), (mnb, mnb.drains())], links, STACK_MA)
assert width(max(pmos_links + nmos_links)) <= bar, 'inv links too narrow'
inv = region([(RF_W / 2 - half, min(yn, rf_y - 0.38), RF_W / 2 + half, max(yn, rf_y - 0.18)),
              (RF_W / 2 - half, yn - half, mna.strip(1), yn + half)]
             + strap(nmos, mna.strip(1) - half, mnb.strip(max(mnb.drains())) + half, yn - half, 1, INV_STRAP)
             + strap(pmos, links[0] - bar / 2, links[1] + bar / 2, yp3 + half, -1, INV_STRAP)
             + [(x - bar / 2, yn, x + bar / 2, yp3) for x in links])
top.shapes(M3).insert(inv)
label(30, 'inv', links[0], (vss_y[1] + vdd_y[0]) / 2)
links = [(x, bar / 2) for x in links]

# follower and sink column: the sink's sources go down to the vsso rail, so
# that the vss rail above it keeps the substrate ties
msk = Mos('nmos', MSK_W, MSK_L, MSK_NG, col_r, sink_top - ws_sk)
msd = Mos('nmos', MSD_W, MSD_L, MSD_NG, col_r + (MSK_NG + GAP) * (MSK_L + 0.38), sink_top - MSD_W / MSD_NG)
iso_y = vdd_y[1] + 0.3              # the ring's bottom contacts land on the vddo rail
msf = Mos('nmos', MSF_W, MSF_L, MSF_NG, col_r, iso_y + ISO_GAP)
right = max(msk.x2, msd.x2, msf.x2)
for m in (msk, msd):
    m.extend(m.sources(), vsso_y[1])
vsso_landings = msk.relieve(msk.sources(), FOLLOWER_MA / MSK_NG, vsso_c)
vsso_landings += msd.relieve(msd.sources(), FOLLOWER_MA / MSK_NG, vsso_c)
nsink_y = msk.gates(True)
msd.gates(True)
msd.extend(msd.drains(), nsink_y[1])
rect(M1, msk.gate(0) - 0.13, nsink_y[0], msd.strip(max(msd.drains())) + 0.08, nsink_y[1])
label(8, 'nsink', msk.gate(0), (nsink_y[0] + nsink_y[1]) / 2)
msf.extend(msf.drains(), vdd_y[1])
vddo_landings = msf.relieve(msf.drains(), FOLLOWER_MA / MSF_NG, vdd_c)
bg_y = msf.gates(True)
rect(M1, msf.gate(0) - 0.13, bg_y[0], msf.gate(msf.ng - 1) + 0.13, bg_y[1])
label(8, 'bg', msf.gate(0), (bg_y[0] + bg_y[1]) / 2)

# out: Metal3 straps across the follower and the sink, and one link over the
# rails where the larger of the two straps' currents is least. The follower
# strap widens towards bg, whose coupling the follower bootstraps, and the sink
# strap away from nsink.
ys, yf = (msk.y + msk.y2) / 2, (msf.y + msf.y2) / 2
msk.stacks(msk.drains(), ys, 3)
msf.stacks(msf.sources(), yf, 3)
groups = [[(msf, msf.sources())], [(msk, msk.drains())]]
link = min((msf.gate(k) for k in range(msf.ng)),
           key=lambda x: max(ma for group in groups for *_, ma in feeds(group, [x], FOLLOWER_MA)[0]))
bar, half = width(FOLLOWER_MA), OUT_STRAP / 2
out = region(strap(feeds(groups[1], [link], FOLLOWER_MA)[0], msk.strip(1) - half, msk.strip(max(msk.drains())) + half,
                   ys + half, -1, OUT_STRAP)
             + strap(feeds(groups[0], [link], FOLLOWER_MA)[0], msf.strip(0) - half, msf.strip(msf.ng) + half,
                     yf - half, 1, OUT_STRAP)
             + [(link - bar / 2, ys, link + bar / 2, yf)])
top.shapes(M3).insert(out)
label(30, 'out', link, (vss_y[1] + vdd_y[0]) / 2)
links.append((link, bar / 2))

# substrate ties, all on vss: a row under the vss rail, and columns flanking
# every NMOS row up to it. The sink's columns stop short of the vsso rail, which
# must tap no substrate, or lvs merges the two grounds.
tie_r = right + SPACE
place('ptap1', {'w': um(tie_r - SPACE - tie_l), 'l': um(TIE)}, tie_l, vss_y[0] + 0.4)
flanks = [(tie_l, ng_y[0], vss_y[0] - 0.4), (col_r - SPACE - TIE, msk.y + 0.1, vss_y[0] - 0.4),
          (tie_r, msk.y + 0.1, vss_y[0] - 0.4)]
for fx, fy1, fy2 in flanks:
    place('ptap1', {'w': um(TIE), 'l': um(fy2 - fy1)}, fx, fy1)
    rect(M1, fx + 0.08, fy1 + 0.16, fx + TIE - 0.08, max(fy2 - 0.16, vss_y[0]))
# follower in an isolated p-well: its tie on out, the ring and buried layer on vddo
fx = col_r - SPACE - TIE
place('ptap1', {'w': um(TIE), 'l': um(msf.ws)}, fx, msf.y)
via(fx + TIE / 2, msf.y + msf.ws / 2, rows=int((msf.ws - 0.4) / 0.41))
rect(M2, fx + 0.2, msf.y + 0.1, msf.strip(0), msf.y2 - 0.1)
iso_x = fx - ISO_GAP
iso_l = s(msf.x2 + ISO_GAP - iso_x + 2 * ISO_RING)
iso_w = s(bg_y[1] + 0.1 - iso_y + 2 * ISO_RING)
place('isolbox', {'l': um(iso_l), 'w': um(iso_w), 'cont_ring': 'O'}, iso_x, iso_y)
print('isolbox: l = %g um, w = %g um' % (iso_l, iso_w))

# rails: Metal1 and TopMetal1, joined by a via stack at every strip that lands
# outside the links. Under a link a strip lands on Metal1 alone.
def rail(y, top_rail, yc, x1, x2, landings, crossing):
    rect(M1, x1, y[0], x2, y[1])
    rect(TM1, x1, top_rail[0], x2, top_rail[1])
    total = sum(ma for _, ma in landings)
    assert total * MARGIN <= (top_rail[1] - top_rail[0]) * TOP_MA, 'TopMetal1 rail too narrow'
    assert max(ma for _, ma in landings) * MARGIN <= RAIL_ROWS * VIA_MA, 'too few vias a landing'
    for x, _ in landings:
        if all(abs(x - link) >= half + 0.345 for link, half in crossing):
            place('via_stack', {'b_layer': 'Metal1', 't_layer': 'TopMetal1',
                                'vn_columns': 1, 'vn_rows': RAIL_ROWS}, s(x), yc)
        else:
            via(s(x), yc, rows=RAIL_ROWS)


# vdd ends at the PMOS and vddo starts at the isolbox ring, leaving TM1.b
# between their TopMetal1
vdd_x = (pmos_x - 0.3, pmos_x + pmos_w + 0.3)
vddo_x = (iso_x - ISO_RING, min(right + 0.3, tie_r - SPACE))
vsso_x = (col_r - SPACE - TIE, tie_r + TIE)
assert vddo_x[0] - vdd_x[1] >= TOP_SPACE, 'vdd and vddo too close'
rail(vss_y, vss_top, vss_c, tie_l, tie_r + TIE, vss_landings, links)
rail(vdd_y, vdd_top, vdd_c, *vdd_x, vdd_landings, links)
rail(vdd_y, vdd_top, vdd_c, *vddo_x, vddo_landings, links)
rail(vsso_y, vsso_top, vsso_c, *vsso_x, vsso_landings, [])
label(8, 'vss', tie_l + 0.5, (vss_y[0] + vss_y[1]) / 2)
label(8, 'vdd', pmos_x, (vdd_y[0] + vdd_y[1]) / 2)
label(8, 'vddo', vddo_x[0] + 0.5, (vdd_y[0] + vdd_y[1]) / 2)
label(8, 'vsso', vsso_x[0] + 0.5, (vsso_y[0] + vsso_y[1]) / 2)

cellout.save(ly, top, OUT)
print('lna_core: %.2f x %.2f um' % (top.dbbox().width(), top.dbbox().height()))
