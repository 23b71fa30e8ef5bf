# floor plan, bottom to top: inverter nmos row and sink, vss rail, vdd rail, inverter pmos and follower
import os
import pya

# device sizes: total width and length in um, fingers
MP1_W, MP1_L, MP1_NG = 105.0, 0.13, 21   # inverter PMOS
MN1_W, MN1_L, MN1_NG = 66.5, 0.13, 35    # inverter NMOS
MN0_W, MN0_L, MN0_NG = 1.9, 0.13, 1      # its mirror input, same finger as xmn1
MSF_W, MSF_L, MSF_NG = 188.0, 0.13, 47   # source follower
MSK_W, MSK_L, MSK_NG = 185.0, 0.6, 37    # sink
MSD_W, MSD_L, MSD_NG = 5.0, 0.6, 1       # sink mirror input
RF_W, RF_L = 4.0, 12.2                   # feedback rppd, straight
DUMMY_NG = 2                             # dummy fingers at each end of the inverter NMOS row

GAP = 2          # empty finger slots between devices of a row
STRAP = 0.6      # gate strap width
RAIL = 1.8       # VSS and VDD rail width
TIE = 1.0        # ptap1 and ntap1 width
SPACE = 0.6      # between ties, wells, devices and wide metal
RAIL_GAP = 1.0   # between the VSS and VDD rails
INV_STRAP = 1.5  # Metal3 straps of inv (4.4 mA) and out (7 mA)
OUT_STRAP = 2.0
ISO_RING = 1.05  # NWell ring of the kit's isolbox
ISO_GAP = 0.6    # ring to active inside, for nmosi.b (nBuLay 1.24 around it)

OUT = 'build/lna_core.gds'

ly = pya.Layout()
ly.technology_name = 'sg13g2'
ly.dbu = 0.001
top = ly.create_cell('lna_core')
M1, M2, M3 = ly.layer(8, 0), ly.layer(10, 0), ly.layer(30, 0)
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

    def extend(self, strips, y):
        """Metal1 from the ends of these strips to y."""
        for k in strips:
            c = self.strip(k)
            rect(M1, c - 0.08, min(y, self.y), c + 0.08, max(y, self.y2))

    def vias(self, strips):
        rows = int((self.ws - 0.1 + 0.22) / 0.41)
        for k in strips:
            via(self.strip(k), (self.y + self.y2) / 2, rows=rows)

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
assert MSD_W / MSD_NG <= ws_sk, 'xmsd stands on the bottom line of xmsk'
vss_y = (0.8, 0.8 + RAIL)          # leaves room for xmn0's gate contact above its drain
vdd_y = (vss_y[1] + RAIL_GAP, vss_y[1] + RAIL_GAP + RAIL)
yp = vdd_y[1] + 0.25               # PMOS sources and drains start here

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

# inv: Metal3 straps across both devices, one link over the rails
yn, yp3 = -ws_n1 / 2, (mp1.y + mp1.y2) / 2
for m in (mna, mnb):
    m.stacks(m.drains(), yn, 3)
mp1.stacks(mp1.drains(), yp3, 3)
link = pmos_x + pmos_w / 2
half = INV_STRAP / 2
inv = region([(RF_W / 2 - half, min(yn, rf_y - 0.38), RF_W / 2 + half, max(yn, rf_y - 0.18)),
              (RF_W / 2 - half, yn - half, mnb.strip(max(mnb.drains())) + half, yn + half),
              (mp1.strip(1) - half, yp3 - half, mp1.strip(max(mp1.drains())) + half, yp3 + half),
              (link - half, yn, link + half, yp3)])
top.shapes(M3).insert(inv)
label(30, 'inv', link, (vss_y[1] + vdd_y[0]) / 2)

# follower and sink column
msk = Mos('nmos', MSK_W, MSK_L, MSK_NG, col_r, -ws_sk)
msd = Mos('nmos', MSD_W, MSD_L, MSD_NG, col_r + (MSK_NG + GAP) * (MSK_L + 0.38), -ws_sk)
iso_y = vdd_y[1] + 0.3              # the ring's bottom contacts land on the VDD rail
msf = Mos('nmos', MSF_W, MSF_L, MSF_NG, col_r, iso_y + ISO_GAP)
right = max(msk.x2, msd.x2, msf.x2)
for m in (msk, msd):
    m.extend(m.sources(), vss_y[0])
nsink_y = msk.gates(False)
msd.gates(False)
msd.extend(msd.drains(), nsink_y[1])
rect(M1, msk.gate(0) - 0.13, nsink_y[0], msd.strip(max(msd.drains())) + 0.08, nsink_y[1])
label(8, 'nsink', msk.gate(0), (nsink_y[0] + nsink_y[1]) / 2)
msf.extend(msf.drains(), vdd_y[1])
bg_y = msf.gates(True)
rect(M1, msf.gate(0) - 0.13, bg_y[0], msf.gate(msf.ng - 1) + 0.13, bg_y[1])
label(8, 'bg', msf.gate(0), (bg_y[0] + bg_y[1]) / 2)

# out: Metal3 straps across the follower and the sink, one link over the rails
ys, yf = -ws_sk / 2, (msf.y + msf.y2) / 2
msk.stacks(msk.drains(), ys, 3)
msf.stacks(msf.sources(), yf, 3)
link = msf.x + (msf.x2 - msf.x) / 2
half = OUT_STRAP / 2
out = region([(msk.strip(1) - half, ys - half, msk.strip(max(msk.drains())) + half, ys + half),
              (msf.strip(0) - half, yf - half, msf.strip(msf.ng) + half, yf + half),
              (link - half, ys, link + half, yf)])
top.shapes(M3).insert(out)
label(30, 'out', link, (vss_y[1] + vdd_y[0]) / 2)

# substrate ties: a row under the VSS rail, and columns flanking every NMOS row
tie_r = right + SPACE
place('ptap1', {'w': um(tie_r - SPACE - tie_l), 'l': um(TIE)}, tie_l, vss_y[0] + 0.4)
flanks = [(tie_l, ng_y[0], vss_y[0] - 0.4), (col_r - SPACE - TIE, nsink_y[0], vss_y[0] - 0.4),
          (tie_r, nsink_y[0], vss_y[0] - 0.4)]
for fx, fy1, fy2 in flanks:
    place('ptap1', {'w': um(TIE), 'l': um(fy2 - fy1)}, fx, fy1)
    rect(M1, fx + 0.08, fy1 + 0.16, fx + TIE - 0.08, max(fy2 - 0.16, vss_y[0]))
# follower in an isolated p-well: its tie on out, the ring and buried layer on vdd
fx = col_r - SPACE - TIE
place('ptap1', {'w': um(TIE), 'l': um(msf.ws)}, fx, msf.y)
via(fx + TIE / 2, msf.y + msf.ws / 2, rows=int((msf.ws - 0.4) / 0.41))
rect(M2, fx + 0.2, msf.y + 0.1, msf.strip(0), msf.y2 - 0.1)
iso_x = fx - ISO_GAP
iso_l = s(msf.x2 + ISO_GAP - iso_x + 2 * ISO_RING)
iso_w = s(bg_y[1] + 0.1 - iso_y + 2 * ISO_RING)
place('isolbox', {'l': um(iso_l), 'w': um(iso_w), 'cont_ring': 'O'}, iso_x, iso_y)
print('isolbox: l = %g um, w = %g um' % (iso_l, iso_w))

# rails
rect(M1, tie_l, vss_y[0], tie_r + TIE, vss_y[1])
rect(M1, pmos_x - 0.3, vdd_y[0], min(right + 0.3, tie_r - SPACE), vdd_y[1])
label(8, 'vss', tie_l + 0.5, (vss_y[0] + vss_y[1]) / 2)
label(8, 'vdd', pmos_x, (vdd_y[0] + vdd_y[1]) / 2)

# lower left corner at the origin
bbox = top.dbbox()
top.transform(pya.DTrans(-bbox.left, -bbox.bottom))
os.makedirs(os.path.dirname(OUT), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
ly.write(OUT, options)
print('lna_core: %.2f x %.2f um' % (top.dbbox().width(), top.dbbox().height()))
