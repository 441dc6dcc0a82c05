# ----------------------------------------------------------------------------
# helpers.py : device and gate lines for the ramp and sampler scripts
# ----------------------------------------------------------------------------
import sys, json
out = []
def emit(s=""): out.append(s)
def wire(name, node, length, note=""):
    line = f"{name:<9} {node:<6} VSS    {length * 0.1:g}f"
    if note: line += "  ; " + note
    emit(line)

def title(t):
    emit("* " + "-" * 76); emit("* " + t); emit("* " + "-" * 76)

# Junction areas follow the kit's symbols: nf fingers of w/nf share nf + 1
# strips of 0.29 um diffusion, the drain taking int((nf+1)/2) of them and the
# source int((nf+2)/2), each strip with its own perimeter.
def mos(name, d, g, s, b, kind, w, l=0.15, nf=1, note=""):
    finger = w / nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    ad, as_ = drains * finger * 0.29, sources * finger * 0.29
    pd, ps = 2 * drains * (finger + 0.29), 2 * sources * (finger + 0.29)
    model = {'n': 'sky130_fd_pr__nfet_01v8', 'p': 'sky130_fd_pr__pfet_01v8'}[kind]
    nfs = f"nf={nf}" if nf > 1 else ""
    line = f"{name:<9} {d:<6} {g:<6} {s:<6} {b:<4} {model:<23} w={w:<5g} l={l:<5g}{nfs:<5} ad={ad:<6.4g} as={as_:<6.4g} pd={pd:<6.4g} ps={ps:.4g}"
    if note: line = line + "  ; " + note
    emit(line)

def inv(name, i, o, wn, wp, note=""):
    mos(f"XM{name}p", o, i, "VDD", "VDD", 'p', wp, note=note)
    mos(f"XM{name}n", o, i, "VSS", "VSS", 'n', wn)

def nor2(name, a, b, o, wn, wp, note=""):
    mos(f"XM{name}pa", f"{name}x", a, "VDD", "VDD", 'p', wp, note=note)
    mos(f"XM{name}pb", o, b, f"{name}x", "VDD", 'p', wp)
    mos(f"XM{name}na", o, a, "VSS", "VSS", 'n', wn)
    mos(f"XM{name}nb", o, b, "VSS", "VSS", 'n', wn)

def nand3(name, a, b, c, o, wn, wp):
    mos(f"XM{name}pa", o, a, "VDD", "VDD", 'p', wp)
    mos(f"XM{name}pb", o, b, "VDD", "VDD", 'p', wp)
    mos(f"XM{name}pc", o, c, "VDD", "VDD", 'p', wp)
    mos(f"XM{name}na", o, a, f"{name}x", "VSS", 'n', wn)
    mos(f"XM{name}nb", f"{name}x", b, f"{name}y", "VSS", 'n', wn)
    mos(f"XM{name}nc", f"{name}y", c, "VSS", "VSS", 'n', wn)

def tg(name, a, b, gn, gp, wn, wp, note=""):
    mos(f"XM{name}n", a, gn, b, "VSS", 'n', wn, note=note)
    mos(f"XM{name}p", a, gp, b, "VDD", 'p', wp)

def flop(name, d, ck, ckb, q, qb):
    tg(f"{name}i", d, f"{name}m", ckb, ck, 0.42, 0.42)
    inv(f"{name}m", f"{name}m", f"{name}mb", 0.42, 0.84)
    inv(f"{name}k", f"{name}mb", f"{name}mk", 0.42, 0.42)
    tg(f"{name}h", f"{name}mk", f"{name}m", ck, ckb, 0.42, 0.42)
    tg(f"{name}t", f"{name}mb", f"{name}s", ck, ckb, 0.42, 0.42)
    inv(f"{name}s", f"{name}s", q, 0.42, 0.84)
    inv(f"{name}q", q, qb, 0.42, 0.84)
    tg(f"{name}g", qb, f"{name}s", ckb, ck, 0.42, 0.42)

