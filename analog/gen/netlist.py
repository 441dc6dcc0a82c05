# ----------------------------------------------------------------------------
# netlist.py : aligned SPICE lines for the netlist scripts
# ----------------------------------------------------------------------------
RULE = '* ' + '-' * 76

def areas(w, nf=1):
    wf = w / nf
    ad = round(wf * 0.29 * nf, 4)
    pd = round(2 * (wf + 0.29) * nf, 4)
    return ad, pd

class Netlist:
    def __init__(self):
        self.lines = []
    def raw(self, text=''):
        self.lines.append(text)
    def title(self, text):
        self.lines += ['', RULE, '* ' + text, RULE]
    def note(self, text):
        self.lines.append('* ' + text)
    def fet(self, kind, name, d, g, s, w, l=0.15):
        b = 'VSS' if kind == 'n' else 'VDD'
        ad, pd = areas(w)
        model = 'sky130_fd_pr__%sfet_01v8' % kind
        self.lines.append('X%-9s %-7s %-7s %-7s %-4s %s  w=%-4g l=%g  ad=%-6g as=%-6g pd=%-5g ps=%g' %
                          (name, d, g, s, b, model, w, l, ad, ad, pd, pd))
    def n(self, name, d, g, s, w, l=0.15): self.fet('n', name, d, g, s, w, l)
    def p(self, name, d, g, s, w, l=0.15): self.fet('p', name, d, g, s, w, l)
    def cap(self, name, a, b, value):
        self.lines.append('%-10s %-7s %-7s %s' % (name, a, b, value))
    def text(self):
        return '\n'.join(self.lines) + '\n'
