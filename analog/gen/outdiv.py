# ----------------------------------------------------------------------------
# outdiv.py : writes analog/outdiv.sp
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist import Netlist, RULE
RO_P = 3.2
CI1 = (2.5, 6.75)
CI2 = (7.5, 20.25)

N = Netlist()
FAST = dict(p1=1.26, p2=1.26, n1=0.6, p3=1.26, n2=1.0, n3=1.0, p4=1.5, n4=0.84, n5=0.84)
DECODE = dict(FAST, n1=1.0)
SLOW = dict(p1=0.42, p2=0.42, n1=0.42, p3=0.42, n2=0.42, n3=0.42, p4=0.42, n4=0.42, n5=0.42)

def inv(name, a, y, wn=0.42, wp=0.84):
    N.p(name + 'p', y, a, 'VDD', wp)
    N.n(name + 'n', y, a, 'VSS', wn)

def tspc(f, d, ck, s=FAST, buffer=(0.42, 0.84), reset=None):
    # reset 'high' or 'low' forces x while EN is low: one device on x and one
    # in series with the stage that would fight it
    a, b, x = f + 'a', f + 'b', f + 'x'
    N.p(f + 'p1', f + 'm1', d, 'VDD', s['p1'])
    N.p(f + 'p2', a, ck, f + 'm1', s['p2'])
    N.n(f + 'n1', a, d, 'VSS', s['n1'])
    N.p(f + 'p3', b, ck, 'VDD', s['p3'])
    N.n(f + 'n2', b, a, f + 'm2', s['n2'])
    N.n(f + 'n3', f + 'm2', ck, 'VSS', s['n3'])
    if reset == 'low':
        N.p(f + 'p5', f + 'm4', 'rst', 'VDD', s['p4'])
        N.p(f + 'p4', x, b, f + 'm4', s['p4'])
    else:
        N.p(f + 'p4', x, b, 'VDD', s['p4'])
    N.n(f + 'n4', x, ck, f + 'm3', s['n4'])
    if reset == 'high':
        N.n(f + 'n5', f + 'm3', b, f + 'm4', s['n5'])
        N.n(f + 'n6', f + 'm4', 'EN', 'VSS', s['n5'])
        N.p(f + 'p6', x, 'EN', 'VDD', 0.42)
    else:
        N.n(f + 'n5', f + 'm3', b, 'VSS', s['n5'])
    if reset == 'low':
        N.n(f + 'n6', x, 'rst', 'VSS', 0.42)
    if buffer:
        inv(f + 'i', x, f + 'y', *buffer)

def nand(name, ins, y, wn=0.84, wp=0.84):
    for i, g in enumerate(ins):
        N.p(name + 'p%d' % i, y, g, 'VDD', wp)
    node = y
    for i, g in enumerate(ins):
        low = 'VSS' if i == len(ins) - 1 else name + 'k%d' % i
        N.n(name + 'n%d' % i, node, g, low, wn)
        node = low

def nor(name, ins, y, wn=0.42, wp=1.0):
    node = 'VDD'
    for i, g in enumerate(ins):
        high = y if i == len(ins) - 1 else name + 'k%d' % i
        N.p(name + 'p%d' % i, high, g, node, wp)
        node = high
    for i, g in enumerate(ins):
        N.n(name + 'n%d' % i, y, g, 'VSS', wn)

def oai21(name, x, y_, z, out, wn=0.84, wp=0.84):
    N.p(name + 'px', out, x, 'VDD', wp)
    N.p(name + 'py', name + 'k', y_, 'VDD', wp)
    N.p(name + 'pz', out, z, name + 'k', wp)
    N.n(name + 'nx', out, x, name + 'j', wn)
    N.n(name + 'ny', name + 'j', y_, 'VSS', wn)
    N.n(name + 'nz', name + 'j', z, 'VSS', wn)

def aoi22(name, a, b, c, d, out, wn=0.84, wp=1.26):
    N.p(name + 'p1', name + 'k', a, 'VDD', wp)
    N.p(name + 'p2', name + 'k', b, 'VDD', wp)
    N.p(name + 'p3', out, c, name + 'k', wp)
    N.p(name + 'p4', out, d, name + 'k', wp)
    N.n(name + 'n1', out, a, name + 'j1', wn)
    N.n(name + 'n2', name + 'j1', b, 'VSS', wn)
    N.n(name + 'n3', out, c, name + 'j2', wn)
    N.n(name + 'n4', name + 'j2', d, 'VSS', wn)

def gate(name, enable_b, out):
    # clocked-inverter latch open while clk is low, then clk AND the latched enable
    N.p(name + 'lp1', name + 'lu', enable_b, 'VDD', 2.5)
    N.p(name + 'lp2', name + 'l', 'clk', name + 'lu', 2.5)
    N.n(name + 'ln2', name + 'l', 'rclkb', name + 'ld', 1.26)
    N.n(name + 'ln1', name + 'ld', enable_b, 'VSS', 1.26)
    nand(name, ['clk', name + 'l'], out + 'b', 1.26, 1.26)
    inv(name + 'i', out + 'b', out, 0.84, 2.3)

def tg(name, a, b, gn, gp, wn, wp):
    N.p(name + 'p', b, gp, a, wp)
    N.n(name + 'n', b, gn, a, wn)

R = N.raw
R(RULE)
R('* outdiv.sp : output divider by 8, 16 or 32 with gate')
R(RULE)
R('* Written by analog/gen/outdiv.py (make netlists); edit the script, not this file.')
R('* Every tap is a flop on the 3.2 GHz clock. A Johnson counter gives /8, and two')
R('* toggle stages enabled from its decodes give /16 and /32, so the taps switch')
R('* together and never ripple. Ratio and gate are loaded while every tap is low')
R('* (the last four cycles of the 32-cycle frame) and show at the frame start.')
R('* While EN is low the gate synchroniser, the selection registers and the')
R('* retime flop are held closed, so OUT stays low with no clock.')
R('*')
R('* A TSPC flop F has nodes Fa (first stage), Fb (second), Fx (output) and Fy')
R('* (buffered complement). Fx = not D, taken at the rising clock edge.')
R('')
R('.subckt outdiv VDD VSS EN CK RATIO0 RATIO1 GATE OUT GATED')

N.title('Clock buffer')
N.note('P/N of 2.7 passes the duty of CK within 4 ps at every corner')
inv('ci1', 'CK', 'clkn', *CI1)
N.note('Drives eight TSPC flops, three clock gates and the wire, about 85 fF')
inv('ci2', 'clkn', 'clk', *CI2)
N.note('Delayed complement for the enable latches, which close as it falls')
inv('rci', 'clk', 'rclkb', 1.0, 2.7)
N.note('Reset, high while EN is low')
inv('rsi', 'EN', 'rst')

N.title('Johnson counter, /8 (jNx = J[N])')
N.note('Stage 2 is stronger than the clocked pull-down of stage 3, so an output held')
N.note('high dips only briefly at each clock edge, and its buffer passes none of it')
N.note('j0: J0 <= not J3')
tspc('j0', 'j3x', 'clk')
N.note('j1: J1 <= J0')
tspc('j1', 'j0y', 'clk', buffer=(0.84, 1.68))
N.note('j2: J2 <= J1 and (J0 or J2), which breaks the invalid cycle of states')
oai21('j2g', 'j1x', 'j0x', 'j2x', 'j2d')
tspc('j2', 'j2d', 'clk', buffer=(0.84, 1.68))
N.note('j3: J3 <= J2')
tspc('j3', 'j2y', 'clk')

N.title('Frame decodes')
N.note('p6 is high in cycle 6 of each /8 period (decoded in cycle 5, not J1 and J2),')
N.note('p2 in cycle 2 (decoded in cycle 1, J1 and not J2)')
nand('p6g', ['j1y', 'j2x'], 'p6d', 1.26, 0.84)
tspc('p6', 'p6d', 'clk', s=DECODE)
nand('p2g', ['j1x', 'j2y'], 'p2d', 0.84, 1.68)
tspc('p2', 'p2d', 'clk', s=DECODE, buffer=None)
N.note('e8 is high in cycle 7 of each /8 period, e16 in cycle 15 of each /16 period')
tspc('e8', 'p6y', 'clk')
nand('e16g', ['p6x', 't16y'], 'e16d')
tspc('e16', 'e16d', 'clk')
N.note('low is high while the /16 and /32 taps are both low (cycles 24 to 31)')
nand('lg', ['t16y', 't32y'], 'lown', 0.42, 0.42)
inv('lgi', 'lown', 'low')

N.title('Toggle stages, /16 and /32')
N.note('Each stage toggles on its own clock, clk gated by e8 (ck8) or e16 (ck16).')
N.note('A gate latches its enable while clk is low, and the enable moves only well')
N.note('after a rising edge, so a gated clock starts only on a clk edge. t16 moves')
N.note('only into cycle 0 of every 8 and t32 of every 16, and neither output stays')
N.note('high through one of its clock edges, so neither dips.')
gate('g8', 'e8y', 'ck8')
tspc('t16', 't16x', 'ck8')
gate('g16', 'e16y', 'ck16')
tspc('t32', 't32x', 'ck16')

N.title('Ratio and gate synchronisers')
N.note('Two flops per pin on cks (not J0, 400 MHz), which rises in cycle 4 of each')
N.note('/8 period, three cycles before the selection load in cycle 7. Minimum devices.')
inv('cki1', 'j0y', 'cksn', 0.42, 0.84)
inv('cki2', 'cksn', 'cks', 0.84, 1.68)
N.note('The gate pair resets to closed. The ratio pairs need no reset, because a')
N.note('closed gate skips every ratio.')
tspc('g1', 'GATE', 'cks', s=SLOW, buffer=None, reset='high')
tspc('g2', 'g1x', 'cks', s=SLOW, reset='low')
for name, pin in (('r0', 'RATIO0'), ('r1', 'RATIO1')):
    tspc(name + '1', pin, 'cks', s=SLOW, buffer=None)
    tspc(name + '2', name + '1x', 'cks', s=SLOW)
N.note('skipN is low when the synchronised pins ask for ratio N with the gate open;')
N.note('RATIO 3 selects /32')
nand('d8', ['g2x', 'r02y', 'r12y'], 'skip8', 0.42, 0.42)
nand('d16', ['g2x', 'r02x', 'r12y'], 'skip16', 0.42, 0.42)
nand('d32', ['g2x', 'r12x'], 'skip32', 0.42, 0.42)

N.title('Selection registers (hNy = H[N])')
N.note('Loaded on ckh (not J3, rising in cycle 7 of each /8 period) only while low')
N.note('is high, that is in cycle 31 of the frame, after the last output edge of the')
N.note('frame. Reset selects none.')
inv('chi1', 'j3y', 'ckhn', 0.42, 0.84)
inv('chi2', 'ckhn', 'ckh', 0.84, 1.68)
for k in ('8', '16', '32'):
    aoi22('h' + k + 'g', 'low', 'skip' + k, 'lown', 'h' + k + 'x', 'h' + k + 'd', 0.42, 0.84)
    tspc('h' + k, 'h' + k + 'd', 'ckh', s=SLOW, reset='high')
N.note('GATED is high when no ratio is selected, so the output is held low')
nor('gt', ['h8y', 'h16y', 'h32y'], 'GATED')

N.title('Tap select and retime flop')
N.note('rd is the selected tap. A selection changes only while every tap is low,')
N.note('so rd stays low through it.')
nand('s8', ['j0x', 'h8y'], 'sel8')
nand('s16', ['t16x', 'h16y'], 'sel16')
nand('s32', ['t32x', 'h32y'], 'sel32')
nand('sr', ['sel8', 'sel16', 'sel32'], 'rd', 1.26, 0.84)
N.note('Every tap moves at the start of cycle 0 or 4 of a /8 period, so the retime')
N.note('flop is clocked only into cycles 3 and 7 (gclk), three cycles after a move')
N.note('and one before the next. enb is low in cycles 2 and 6.')
nor('eng', ['p2x', 'p6x'], 'enb', 0.42, 1.26)
gate('gc', 'enb', 'gclk')
N.note('Master switch and inverter, then the slave switch, which sets both output')
N.note('edges. The wide PMOS make the slave node rise as fast as it falls.')
tg('rtt1', 'rd', 'rtm1', 'gclkb', 'gclk', 0.84, 1.68)
inv('rti1', 'rtm1', 'rtm2', 0.84, 2.5)
tg('rtt2', 'rtm2', 'rts1', 'gclk', 'gclkb', 0.84, 2.5)
N.note('Reset holds the master low and the slave high, the levels that rd, low')
N.note('with no selection, would clock in, so neither device fights a switch.')
N.n('rtr1', 'rtm1', 'rst', 'VSS', 0.42)
N.p('rtr2', 'rts1', 'EN', 'VDD', 0.42)
N.note('P/N of %.1f' % (RO_P / 1.2) + ' centres the duty of the buffered output at tt')
inv('ro', 'rts1', 'OUT', 1.2, RO_P)

N.title('Wire loads')
N.cap('Cwclk', 'clk', 'VSS', '15f')
N.cap('Cwcks', 'cks', 'VSS', '5f')
N.cap('Cwckh', 'ckh', 'VSS', '5f')
N.cap('Cwrd', 'rd', 'VSS', '3f')
R('')
R('.ends outdiv')
print(N.text(), end='')
