# floor plan, bottom to top: tap divider and replica capacitor, sink row,
# follower row, hold capacitors, with the rhigh resistors up both sides
import os
import sys
import pya

sys.path.insert(0, os.path.dirname(__file__))
import cellout  # noqa: E402

# fingers: width and length in um
FOLLOWER_W, FOLLOWER_L = 2.5, 1.0   # squarer (A) and replica (B), two fingers each
SINK_W, SINK_L = 0.5, 2.0           # sinks (P, N) two fingers each, diode (S) four
FOLLOWERS = 'DABBAD'
SINKS = 'DSPNSSNPSD'
RES_W, RES_L = 0.5, 36.0            # rhigh, straight
TAP_MIM = 11.5                      # cd1 and cd2
REP_MIM = 16.3                      # crep
HOLD_MIM = 20.0                     # chp and chn

GAP = 0.62        # between the fingers of a row
STRAP = 0.6       # gate strap width
TIE = 1.0         # ptap1 width
SPACE = 0.6
BUS = 0.4         # Metal3 buses
MIM_GAP = 5.0     # between capacitors, room for a via stack and TopMetal1 (TM1.b)
PLATE = 0.6       # Metal5 bottom plate beyond the MIM
LINE = 0.2        # Metal4 of tap and rep

OUT = 'build/lna_detector.gds'

ly = pya.Layout()
ly.technology_name = 'sg13g2'
ly.dbu = 0.001
top = ly.create_cell('lna_detector')
M1, M2, M3, M4 = ly.layer(8, 0), ly.layer(10, 0), ly.layer(30, 0), ly.layer(50, 0)
M5, TM1 = ly.layer(67, 0), ly.layer(126, 0)
PO = ly.layer(5, 0)


def s(v):
    """Snaps to the 5 nm grid."""
    return round(v * 200) / 200


def um(v):
    return '%gu' % round(v, 4)


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(s(min(x1, x2)), s(min(y1, y2)), s(max(x1, x2)), s(max(y1, y2))))


def line(layer, points, width):
    """Manhattan wire through points, as boxes of the given width."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def label(layer, text, x, y):
    top.shapes(ly.layer(layer, 25)).insert(pya.DText(text, s(x), s(y)))


def place(name, params, x, y):
    cell = ly.create_cell(name, 'SG13_dev', params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(s(x), s(y))))


METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5']


def via(x, y, bottom='Metal1', top_layer='Metal2', cols=1, rows=1):
    place('via_stack', {'b_layer': bottom, 't_layer': top_layer,
                        'vn_columns': cols, 'vn_rows': rows}, x, y)
    # the stack's pads on the metals it passes through are under the minimum area
    if bottom in METALS and cols == rows == 1:
        last = METALS.index(top_layer) if top_layer in METALS else len(METALS)
        for layer in (M2, M3, M4)[METALS.index(bottom):max(last - 1, 0)]:
            rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def tie(x, y, w, l):
    """ptap1 with Metal1 over its whole length."""
    place('ptap1', {'w': um(w), 'l': um(l)}, x, y)
    rect(M1, x + 0.08, y + 0.16, x + w - 0.08, y + l - 0.16)


def mim(x, y, size):
    """cmim with its MIM's lower left corner at x, y; returns the MIM box."""
    place('cmim', {'w': um(size), 'l': um(size)}, x, y)
    return x, y, x + size, y + size


class Mos:
    """One single-finger nmos PCell; strip 0 is the source, strip 1 the drain."""

    def __init__(self, w, l, x, y):
        assert w >= 0.3 and round(w * 100) == w * 100, 'fingers under 0.3 um or off the 10 nm step lose their contacts'
        self.ws, self.l, self.x, self.y = w, l, x, y
        self.y2 = y + w
        place('nmos', {'w': um(w), 'l': um(l), 'ng': '1'}, x, y)

    def strip(self, k):
        return self.x + 0.15 + k * (self.l + 0.38)

    def gate(self):
        return self.x + 0.34 + self.l / 2

    def extend(self, k, y):
        c = self.strip(k)
        rect(M1, c - 0.08, min(y, self.y), c + 0.08, max(y, self.y2))

    def gates(self, up, x1=None, x2=None):
        """Poly bar and contact above (up) or below the finger; returns the strap's y span."""
        yc = self.y2 + 0.33 if up else self.y - 0.33
        g = self.gate()
        rect(PO, g - self.l / 2 if x1 is None else x1, yc - 0.15, g + self.l / 2 if x2 is None else x2, yc + 0.15)
        via(g, yc, bottom='GatPoly', top_layer='Metal1')
        return (yc - 0.08, yc - 0.08 + STRAP) if up else (yc + 0.08 - STRAP, yc + 0.08)

    def dummy(self, rail_y):
        """Gate, source and drain on VSS, down to rail_y on Metal1."""
        g = self.gates(False)
        rect(M1, self.strip(0) - 0.08, min(g[0], rail_y), self.strip(1) + 0.08, self.y)
        return g


def stub(x, y1, y2, via_y):
    """Metal2 from a strip to a Metal3 bus, with the via at each end."""
    rect(M2, x - 0.1, min(y1, y2), x + 0.1, max(y1, y2))
    via(x, via_y, bottom='Metal2', top_layer='Metal3')


# vertical plan (y = 0 at the bottom of the sink row)
rail_y = (-1.9, -0.9)                    # ptap row under the sinks
rail_mid = sum(rail_y) / 2
detb_y = (SINK_W + 0.25, SINK_W + 0.25 + STRAP)
detp_y = (1.7, 1.7 + BUS)
detn_y = (2.4, 2.4 + BUS)
fy = 4.0                                 # follower row
vdd_y = (7.8, 7.8 + 2 * BUS)
hold_y = 10.0                            # MIM of chp and chn
centre = HOLD_MIM + MIM_GAP / 2

# sink row, centred under the hold capacitors
pitch_s = SINK_L + 0.68 + GAP
sx = centre - (len(SINKS) * pitch_s - GAP) / 2
sinks = [(kind, Mos(SINK_W, SINK_L, sx + i * pitch_s, 0)) for i, kind in enumerate(SINKS)]
pitch_f = FOLLOWER_L + 0.68 + GAP


def follower_x(shift):
    return centre - (len(FOLLOWERS) * pitch_f - GAP) / 2 + shift


def clearance(shift):
    """Least x distance between a sink drain stub and a follower source stub that share a height."""
    x0 = follower_x(shift)
    sink_reach = {'P': detp_y[1], 'N': detn_y[1]}
    follower_reach = {'A': detp_y[0], 'B': detn_y[0]}
    gaps = [abs(m.strip(1) - (x0 + j * pitch_f + 0.15))
            for kind, m in sinks if kind in sink_reach
            for j, other in enumerate(FOLLOWERS) if other in follower_reach
            if sink_reach[kind] > follower_reach[other]]
    return min(gaps)


# the follower row moves off centre by the least that keeps its stubs off the sink stubs
shift = min((k * 0.01 for k in range(-100, 101) if clearance(k * 0.01) >= 0.6), key=abs)
fx = follower_x(shift)
followers = [(kind, Mos(FOLLOWER_W, FOLLOWER_L, fx + j * pitch_f, fy)) for j, kind in enumerate(FOLLOWERS)]

# sinks: sources down to the rail, one detb bar above, diode drains into it
active = [m for kind, m in sinks if kind != 'D']
for kind, m in sinks:
    if kind == 'D':
        m.dummy(rail_mid)
        continue
    m.extend(0, rail_mid)
    if kind == 'S':
        m.extend(1, detb_y[0] + 0.1)
    else:
        via(m.strip(1), SINK_W / 2)
        bus = detp_y if kind == 'P' else detn_y
        stub(m.strip(1), SINK_W / 2 - 0.1, bus[1], (bus[0] + bus[1]) / 2)
    m.gates(True, active[0].gate() - SINK_L / 2, active[-1].gate() + SINK_L / 2)
rect(M1, active[0].gate() - 0.13, detb_y[0], max(active[-1].gate() + 0.13, active[-1].strip(1) + 0.08), detb_y[1])
label(8, 'detb', active[0].gate(), sum(detb_y) / 2)

# followers: sources down to detp (A) and detn (B), drains up to vdd
rows = int((FOLLOWER_W - 0.1 + 0.22) / 0.41)
squarer = [m for kind, m in followers if kind == 'A']
replica = [m for kind, m in followers if kind == 'B']
for kind, m in followers:
    if kind == 'D':
        continue
    for k in (0, 1):
        via(m.strip(k), fy + FOLLOWER_W / 2, rows=rows)
    bus = detp_y if kind == 'A' else detn_y
    stub(m.strip(0), fy + 0.1, bus[0], (bus[0] + bus[1]) / 2)
    stub(m.strip(1), fy + FOLLOWER_W - 0.1, vdd_y[1], sum(vdd_y) / 2)
tap_y = [m.gates(False) for m in squarer][0]
rep_y = [m.gates(True) for m in replica][0]
rect(M1, squarer[0].gate() - 0.13, tap_y[0], squarer[-1].gate() + 0.13, tap_y[1])
rect(M1, replica[0].gate() - 0.13, rep_y[0], replica[-1].gate() + 0.13, rep_y[1])

# substrate ties: a row under the sinks, a column at each end of both rows
left_tie = sx - SPACE - TIE
right_tie = sinks[-1][1].x + SINK_L + 0.68 + SPACE
tie(left_tie, rail_y[0], right_tie + TIE - left_tie, rail_y[1] - rail_y[0])
column_top = hold_y - 1.0
for x in (left_tie, right_tie):
    tie(x, rail_y[1], TIE, column_top - rail_y[1])
    rect(M1, x + 0.08, rail_mid, x + TIE - 0.08, rail_y[1] + 0.5)
for kind, m in followers:
    if kind == 'D':
        g = m.dummy(fy - 0.85)
        edge = left_tie + TIE / 2 if m.x < centre else right_tie + TIE / 2
        rect(M1, edge, g[0], m.strip(0 if m.x < centre else 1), g[1])
label(8, 'vss', left_tie + TIE / 2, sum(rail_y) / 2)

# hold capacitors, bottom plates on the tie columns
chp = mim(0, hold_y, HOLD_MIM)
chn = mim(chp[2] + MIM_GAP, hold_y, HOLD_MIM)
for x in (left_tie, right_tie):
    rect(M1, x + 0.08, column_top - 0.5, x + TIE - 0.08, hold_y - PLATE + 0.4)
    via(x + TIE / 2, hold_y - PLATE + 0.1, top_layer='Metal5', cols=1, rows=1)

# detp and detn: Metal3 buses out to a stack at each side, TopMetal1 up to the top plates
tm_half = 0.82
for bus, cap, x in ((detp_y, chp, chp[0] + 2.5), (detn_y, chn, chn[2] - 2.5)):
    stubs = [m.strip(0) for kind, m in followers if kind in 'AB'] + [m.strip(1) for kind, m in sinks if kind in 'PN']
    rect(M3, min(stubs + [x]) - 0.2, bus[0], max(stubs + [x]) + 0.2, bus[1])
    yc = (bus[0] + bus[1]) / 2
    via(x, yc, bottom='Metal3', top_layer='TopMetal1')
    rect(TM1, x - tm_half, yc - tm_half, x + tm_half, cap[1] + 1.0)
label(30, 'detp', chp[0] + 4.0, sum(detp_y) / 2)
label(30, 'detn', chn[2] - 4.0, sum(detn_y) / 2)

# tap divider and replica capacitor under the rows, crep, cd2 and cd1 from the
# left, which keeps the tap wire short
row_w = REP_MIM + TAP_MIM * 2 + 2 * MIM_GAP
rx = centre - row_w / 2
div_top = rail_y[0] - 2.5
crep = mim(rx, div_top - REP_MIM, REP_MIM)
cd2 = mim(crep[2] + MIM_GAP, div_top - 1.0 - TAP_MIM, TAP_MIM)
cd1 = mim(cd2[2] + MIM_GAP, div_top - 1.0 - TAP_MIM, TAP_MIM)

# tap: TopMetal1 bridge between the top plates of cd2 and cd1, stack in the gap
tap_x = (cd2[2] + cd1[0]) / 2
stack_y = cd2[3] - 3.0
rect(TM1, cd2[2] - 0.5, cd2[1] + 2.0, cd1[0] + 0.5, cd2[3] - 2.0)
via(tap_x, stack_y, bottom='Metal4', top_layer='TopMetal1')
label(126, 'tap', tap_x, cd2[1] + 4.0)

# rep: TopMetal1 from crep's top plate into the gap beside cd2
rep_x = (crep[2] + cd2[0]) / 2
rect(TM1, crep[2] - 0.5, stack_y - tm_half, rep_x + tm_half, stack_y + tm_half)
via(rep_x, stack_y, bottom='Metal4', top_layer='TopMetal1')
label(126, 'rep', crep[2] - 2.0, stack_y)

# tap and rep on Metal4, from the gate straps down across the sink row
tap_gate = (squarer[-1].gate(), sum(tap_y) / 2)
rep_gate = (replica[0].gate(), sum(rep_y) / 2)
assert rep_x < rep_gate[0] < tap_gate[0] < tap_x, 'tap and rep would cross'
via(*tap_gate, top_layer='Metal4')
via(*rep_gate, top_layer='Metal4')
jog_y = (rail_y[0] + div_top + PLATE) / 2
line(M4, [tap_gate, (tap_gate[0], jog_y), (tap_x, jog_y), (tap_x, stack_y)], LINE)
line(M4, [rep_gate, (rep_gate[0], jog_y), (rep_x, jog_y), (rep_x, stack_y)], LINE)

# rhigh up both sides: tap and rep at the bottom beside the divider, vdd at the top
end_y = (cd1[1] + cd1[3]) / 2
res_y = end_y + 0.28
res_top = res_y + RES_L + 0.28
rrep_x = crep[0] - PLATE - 3.0
rtap_x = cd1[2] + PLATE + 2.5
assert res_top > vdd_y[1], 'the resistors must reach the vdd bus'
for x in (rrep_x, rtap_x):
    place('rhigh', {'w': um(RES_W), 'l': um(RES_L), 'b': '0'}, x, res_y)
    via(x + RES_W / 2, end_y, top_layer='TopMetal1')
    via(x + RES_W / 2, res_top, top_layer='Metal3')
    rect(M3, x + RES_W / 2 - 0.3, vdd_y[0], x + RES_W / 2 + 0.3, res_top + 0.2)
rect(TM1, crep[0] + 0.5, end_y - tm_half, rrep_x + RES_W / 2, end_y + tm_half)
rect(TM1, cd1[2] - 0.5, end_y - tm_half, rtap_x + RES_W / 2, end_y + tm_half)

# vdd bus across the followers' drains to both resistors
rect(M3, rrep_x + RES_W / 2 - 0.3, vdd_y[0], rtap_x + RES_W / 2 + 0.3, vdd_y[1])
label(30, 'vdd', rrep_x + RES_W / 2, sum(vdd_y) / 2)

# vss: crep's bottom plate up to the tie row, cd2's joined to crep's below the rep stack
rect(M5, left_tie, crep[3], left_tie + TIE, sum(rail_y) / 2 + 0.4)
via(left_tie + TIE / 2, sum(rail_y) / 2, top_layer='Metal5')
rect(M5, crep[2], cd2[1] + 0.5, cd2[0], cd2[1] + 2.0)

# rfout: a Metal5 tab out of cd1's bottom plate to the lower edge
outline = min(crep[1], cd1[1]) - PLATE
rect(M5, cd1[0] + 3.0, cd1[1], cd1[2] - 3.0, outline)
label(67, 'rfout', (cd1[0] + cd1[2]) / 2, outline + 0.5)

cellout.save(ly, top, OUT)
print('follower row shift %.2f um, stub clearance %.2f um' % (shift, clearance(shift)))
print('lna_detector: %.2f x %.2f um' % (top.dbbox().width(), top.dbbox().height()))
