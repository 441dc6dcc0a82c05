# ----------------------------------------------------------------------------
# outbuf.py : writes analog/outbuf.sp
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist import Netlist, RULE, areas

N = Netlist()
def fet(kind, name, d, g, s, w, m=1):
    b = 'VSS' if kind == 'n' else 'VDD'
    ad, as_, pd, ps = areas(w)
    model = 'sky130_fd_pr__%sfet_01v8' % kind
    mult = ('m=%d' % m) if m > 1 else ''
    N.lines.append('X%-5s %-5s %-5s %-4s %-4s %s  w=%-4g l=0.15  %-4s ad=%-6g as=%-6g pd=%-5g ps=%g' %
                   (name, d, g, s, b, model, w, mult, ad, as_, pd, ps))

R = N.raw
R(RULE)
R('* outbuf.sp : inverter chain driving the fabric clock')
R(RULE)
R('* Written by analog/gen/outbuf.py (make netlists); edit the script, not this file.')
R('* Four stages, each about three times the last, into 200 fF of fabric clock')
R('* load. P/N rises from 2.5 to 3 along the chain, which matches the rising and')
R('* falling delays and edges at tt, so the duty set by the divider passes through.')
R('')
R('.subckt outbuf VDD VSS IN OUT')
N.title('Chain')
N.note('Input under 4 fF, a light load on the divider output')
fet('p', 'ap', 'a', 'IN', 'VDD', 1.5)
fet('n', 'an', 'a', 'IN', 'VSS', 0.6)
fet('p', 'bp', 'b', 'a', 'VDD', 4.8)
fet('n', 'bn', 'b', 'a', 'VSS', 1.8)
fet('p', 'cp', 'c', 'b', 'VDD', 5, 3)
fet('n', 'cn', 'c', 'b', 'VSS', 2.5, 2)
N.note('Output stage, 56 um of gate against 200 fF: edges of 65 to 72 ps at tt')
fet('p', 'dp', 'OUT', 'c', 'VDD', 6, 7)
fet('n', 'dn', 'OUT', 'c', 'VSS', 3.5, 4)
N.title('Wire loads')
N.cap('Cwb', 'b', 'VSS', '2f')
N.cap('Cwc', 'c', 'VSS', '3f')
R('')
R('.ends outbuf')
print(N.text(), end='')
