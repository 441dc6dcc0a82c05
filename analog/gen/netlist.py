# ----------------------------------------------------------------------------
# netlist.py : aligned SPICE lines for the netlist scripts
# ----------------------------------------------------------------------------
RULE = '* ' + '-' * 76

# Junction areas and perimeters for w (total width) over nf fingers, with
# 0.29 um of diffusion beyond the gate. Of the nf + 1 diffusion strips the
# drain takes the inner ones and the source the outer ones, the kit's usual
# convention, so nf = 1 gives ad = as = 0.29 w. Every hand-written block
# follows the same rule.
def areas(w, nf=1):
    finger = w / nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    ad = round(drains * finger * 0.29, 4)
    as_ = round(sources * finger * 0.29, 4)
    pd = round(2 * drains * (finger + 0.29), 4)
    ps = round(2 * sources * (finger + 0.29), 4)
    return ad, as_, pd, ps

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
        ad, as_, pd, ps = areas(w)
        model = 'sky130_fd_pr__%sfet_01v8' % kind
        self.lines.append('X%-9s %-7s %-7s %-7s %-4s %s  w=%-4g l=%g  ad=%-6g as=%-6g pd=%-5g ps=%g' %
                          (name, d, g, s, b, model, w, l, ad, as_, pd, ps))
    def n(self, name, d, g, s, w, l=0.15): self.fet('n', name, d, g, s, w, l)
    def p(self, name, d, g, s, w, l=0.15): self.fet('p', name, d, g, s, w, l)
    def cap(self, name, a, b, value):
        self.lines.append('%-10s %-7s %-7s %s' % (name, a, b, value))
    def text(self):
        return '\n'.join(self.lines) + '\n'
