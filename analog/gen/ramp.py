# ----------------------------------------------------------------------------
# ramp.py : writes analog/ramp.sp from its sizes in ramp.json
# ----------------------------------------------------------------------------
import json
import os
import sys

exec(open(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'helpers.py')).read())
P = json.load(open(sys.argv[1]))


def nand2(name, a, b, o, wn, wp, note=""):
    mos(f"XM{name}pa", o, a, "VDD", "VDD", 'p', wp, note=note)
    mos(f"XM{name}pb", o, b, "VDD", "VDD", 'p', wp)
    mos(f"XM{name}na", o, a, f"{name}x", "VSS", 'n', wn)
    mos(f"XM{name}nb", f"{name}x", b, "VSS", "VSS", 'n', wn)

# kit formulas at nominal, to size the string
def hp(w, l):
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0)
    return 345.8312 / (weff + 0.1558) + 325 * (l + 0.247) / weff
H = hp(1.41, 0.5); H5 = hp(5.73, 0.5)
def fine_l(F):
    return (F - 345.8312 / (5.729 + 0.1558)) * 5.729 / 325 - 0.247
def build(T, gfrac):
    G = gfrac * T; gl = G * (2 - 0.056) / 48.2
    Pp = T - G
    n = int(Pp // H); rem = Pp - n * H
    m = max(int(rem // H5) - 1, 0); F = rem - m * H5
    if F < 101.2:
        if m > 0: m -= 1; F += H5
        else: n -= 1; F += H
    while F > 210: m += 1; F -= H5
    return n, m, round(fine_l(F), 3), round(gl, 2)

def res_hp(name, a, b, w, l, note=""):
    line = f"{name:<9} {a:<6} {b:<6} VSS    sky130_fd_pr__res_high_po    w={w:<5g} l={l:g}"
    if note: line += "  ; " + note
    emit(line)
def res_gen(name, a, b, w, l, note=""):
    line = f"{name:<9} {a:<6} {b:<6}        sky130_fd_pr__res_generic_po w={w:<5g} l={l:g}"
    if note: line += "  ; " + note
    emit(line)

def piece(tag, a, b, T, note=""):
    n, m, lf, gl = build(T, P['gfrac'])
    count = n + m + 2
    nodes = [a] + [f"{tag}{i}" for i in range(1, count)] + [b]
    j = 0
    for i in range(n):
        res_hp(f"XR{tag}h{i}", nodes[j], nodes[j + 1], 1.41, 0.5, note if j == 0 else ""); j += 1
    for i in range(m):
        res_hp(f"XR{tag}w{i}", nodes[j], nodes[j + 1], 5.73, 0.5); j += 1
    res_hp(f"XR{tag}f", nodes[j], nodes[j + 1], 5.73, lf); j += 1
    res_gen(f"XR{tag}g", nodes[j], nodes[j + 1], 2, gl); j += 1
    assert nodes[j] == b

def mim(name, a, b, w, l, m=1, note=""):
    ms = f" m={m} mult={m}" if m > 1 else ""
    line = f"{name:<9} {a:<6} {b:<6} sky130_fd_pr__cap_mim_m3_1 w={w:<5g} l={l:g}{ms}"
    if note: line += "  ; " + note
    emit(line)

# ===========================================================================
emit("* " + "-" * 76)
emit("* ramp.sp : RC ramp reference with ping-pong ramps and trim")
emit("* " + "-" * 76)
emit("* Written by analog/gen/ramp.py from analog/gen/ramp.json (make netlists); edit those, not this file.")
emit("")
emit(".subckt ramp VDD VSS CKR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RACT RIDL VTH VLO PH")
emit("")
title("Ramp supply")
emit("* String and divider share VRAMP, so the threshold follows the ramp's own supply.")
emit("* The next ramp's release draws about 40 uA more from VRAMP while the judged ramp")
emit("* is held, so XRf stays small to keep that step off VTH before the latch fires.")
emit(f"XRf       VDD    vramp         sky130_fd_pr__res_generic_po w={P['rf_w']:<5g} l={P['rf_l']:g}  ; 2.5 ohm: the next ramp's release dips VTH by 0.03 mV")
mim("XCf1", "vramp", "VSS", 30, 30, note="3.6 pF with XCf2")
mim("XCf2", "vramp", "VSS", 30, 30)
emit("")

title("Clock buffer")
emit("* The sampler has an identical pair on the same CKR; its latch clock then waits")
emit("* for the steering switches below.")
inv("cb1", "CKR", "ckn", 0.84, 1.68, "same as the sampler's first stage")
inv("cb2", "ckn", "ckp", 0.84, 1.68)
emit("* ckc times both cut-offs; its edge must be sharp, because a slow edge turns")
emit("* the threshold mismatch of the gates it drives into skew between the ramps")
inv("cc", "ckn", "ckc", P['wcut'] / 2, P['wcut'], "drives the two cut-off NANDs only")
emit("")

title("Phase toggle and retime")
emit("* The toggle runs one edge ahead. Two identical flops retime it, so pha and phb")
emit("* switch together and the A and B steering paths stay mirror images.")
flop("xt", "qt", "ckp", "ckn", "qbt", "qt")
flop("xa", "qt", "ckp", "ckn", "pha", "pham")
flop("xb", "qbt", "ckp", "ckn", "phb", "phbm")
emit("")
emit("* pfa and pfb: the phases retimed on CKR falling; they select the mux, arm the")
emit("* discharge and gate the cut-offs. A mirrored pair of flops swaps the mux at the")
emit("* same instant for either ramp, because the 16 um mux dumps the charge of RACT")
emit("* into the ramp it joins, and a later swap meets a higher ramp.")
flop("xf", "qbt", "ckn", "ckp", "pfa", "pfam")
flop("xg", "qt", "ckn", "ckp", "pfb", "pfbm")
emit("")
emit("* PH for the logic, with a matching load on phb")
inv("po1", "pha", "phn", 0.42, 0.84)
inv("po2", "phn", "PH", 0.84, 1.68)
inv("pd1", "phb", "phd", 0.42, 0.84)
emit("")

title("Steering drivers")
emit("* A ramp is cut off by ckc, gated by pfa (set half a period earlier), so both")
emit("* cut-off instants share one clock path and differ only by the last three")
emit("* gates, which are sized for matching. The phase reaches the steering NAND")
emit("* only through pad, well after ckc, so the phase flops merely reconnect the")
emit("* next ramp and their skew sets no charge time. The string keeps charging S")
emit("* during the short gap.")
nand2("nka", "ckc", "pfa", "ka", P['wcut'], P['wcut'] / 2, "low from ckc rising while A is judged")
nand2("nga", "pad", "ka", "na", P['wcut'], P['wcut'])
inv("pad1", "pha", "pax", 0.42, 0.84)
inv("pad2", "pax", "pad", 0.42, 0.84)
inv("gad", "na", "ga", P['wdrv'], 2 * P['wdrv'], "drives the 82 um steering switch")
nand2("nkb", "ckc", "pfb", "kb", P['wcut'], P['wcut'] / 2)
nand2("ngb", "pbd", "kb", "nb", P['wcut'], P['wcut'])
inv("pbd1", "phb", "pbx", 0.42, 0.84)
inv("pbd2", "pbx", "pbd", 0.42, 0.84)
inv("gbd", "nb", "gb", P['wdrv'], 2 * P['wdrv'])
emit("")
emit("* Discharge waits until the mux has let go of the ramp, so RACT keeps the held")
emit("* value and every new ramp receives the same charge from it.")
nor2("nra", "pha", "ma", "ra", 0.42, 0.84)
nor2("nrb", "phb", "mb", "rb", 0.42, 0.84)
emit("")

title("Steering and discharge switches")
emit("* A steering switch carries the charge current and samples its ramp: once it")
emit("* opens, the ramp holds until the sampler's latch has compared it with VTH. Its")
emit("* channel charge goes back to the held ramp and, through S, to the next one. A")
emit("* half-size dummy on each ramp was tried: it shifted the frequency by 3.5% but")
emit("* left its drift over temperature as it was, so it was dropped.")
mos("XMsa", "S", "ga", "A", "VSS", 'n', P['wsw'], nf=8, note="25 ohm at 0.6 V")
mos("XMsb", "S", "gb", "B", "VSS", 'n', P['wsw'], nf=8)
mos("XMra", "A", "ra", "VSS", "VSS", 'n', P['wdis'], nf=2, note="80 ohm, empties 2 pF in 1 ns")
mos("XMrb", "B", "rb", "VSS", "VSS", 'n', P['wdis'], nf=2)
emit("")

title("Ramp capacitors and LSB bank")
emit("* Each LSB bit swaps a square MIM for a rectangle of equal perimeter, so the")
emit("* step is a pure area difference and the kit's edge bias (dw) cancels.")
for ramp in ("A", "B"):
    mim(f"XC{ramp.lower()}m", ramp, "VSS", P['cmain'], P['cmain'], note="1.35 pF; about 1.9 pF with the bank")
    for bit in range(4):
        a = P['unit_area'] * 2 ** bit
        half = P['side']
        d = a ** 0.5
        wy, ly = round(half + d, 3), round(half - d, 3)
        x, y = f"{ramp.lower()}x{bit}", f"{ramp.lower()}y{bit}"
        mim(f"XC{ramp.lower()}x{bit}", ramp, x, half, half)
        mim(f"XC{ramp.lower()}y{bit}", ramp, y, wy, ly)
        mos(f"XM{ramp.lower()}x{bit}", x, f"TRIM{bit}", "VSS", "VSS", 'n', P['wbank'])
        mos(f"XM{ramp.lower()}y{bit}", y, f"tb{bit}", "VSS", "VSS", 'n', P['wbank'])
    emit("")
for bit in range(4):
    inv(f"tb{bit}", f"TRIM{bit}", f"tb{bit}", 0.42, 0.84)
emit("")

title("Resistor string and MSB taps")
emit("* One string serves both ramps. Tap m gives (R0 + %d) r^m - %d with r = %.4f; the" % (P['offset'], P['offset'], P['r']))
emit("* offset evens out the MSB steps once the release delay is counted. Every")
emit("* piece has the same mix of tc-free heads, body and generic poly, so the tc is")
emit("* the same for every code.")
inv("tb4", "TRIM4", "tb4", 0.42, 0.84)
inv("tb5", "TRIM5", "tb5", 0.42, 0.84)
inv("tb6", "TRIM6", "tb6", 0.42, 0.84)
for m in range(8):
    bits = [("TRIM%d" % (4 + i)) if (m >> i) & 1 else ("tb%d" % (4 + i)) for i in range(3)]
    nand3(f"sel{m}", bits[0], bits[1], bits[2], f"pg{m}", 0.42, 0.42)
for m in range(8):
    mos(f"XMt{m}", f"T{m}", f"pg{m}", "vramp", "VDD", 'p', P['wtap'], nf=4, note="55 ohm at VRAMP" if m == 0 else "")
emit("")
emit("* R0, tap 0 to S (tap and steering switches counted)")
piece("r0", "T0", "S", P['R0'] - P['rsw'])
for m in range(7):
    T = (P['R0'] + P['offset']) * (P['r'] - 1) * P['r'] ** m
    emit(f"* tap {m + 1} to tap {m}")
    piece(f"s{m}", f"T{m + 1}", f"T{m}", T)
emit("")

title("Threshold divider")
emit("* The lower leg is short res_high_po whose tc-free heads dominate; the upper leg")
emit("* is long res_high_po and generic poly. The generic share sets the cancellation.")
emit("* lower leg: VSS to VLO to VTH")
nlow = P['nlow']; nlo = P['nvlo']
nodes = ["VSS"] + [f"dl{i}" for i in range(1, nlow)] + ["vthi"]
for i in range(nlow):
    n2 = nodes[i + 1]
    if i + 1 == nlo: n2 = "VLO"; nodes[i + 1] = "VLO"
    res_hp(f"XRl{i}", nodes[i], n2, 0.35, 0.5)
emit("* upper leg: VTH to VRAMP")
res_hp("XRu1", "vthi", "du1", 0.35, P['up_hp_l'])
res_gen("XRu2", "du1", "vramp", 0.33, P['up_gen_l'])
emit("* Each tap carries capacitors in its own resistive ratio, so a step on VRAMP")
emit("* moves the tap at once by the right fraction and no slow settling follows.")
mim("XCtu", "vramp", "vthi", P['ctu'], P['ctu'], note="VTH to VRAMP, k of the total")
mim("XCtd", "vthi", "VSS", P['ctd'], P['ctd'], note="1.9 pF in all, near a ramp capacitor")
mim("XClu", "vramp", "VLO", P['clu'], P['clu'])
mim("XCld", "VLO", "VSS", P['cld'], P['cld'])
emit("")

title("Mux and outputs")
emit("* RACT follows the ramp released last and swaps on CKR falling. The NOR pair")
emit("* breaks before it makes, so the held ramp never shares charge with the new one.")
nor2("nma", "pfb", "mb", "ma", 1, 4, "drives the 16 um mux switch")
nor2("nmb", "pfa", "ma", "mb", 1, 4)
wm, fm = P['wmux'], P['nfmux']
mos("XMmar", "A", "ma", "RACT", "VSS", 'n', wm, nf=fm, note=P['mux_note'])
mos("XMmbr", "B", "mb", "RACT", "VSS", 'n', wm, nf=fm)
mos("XMmai", "A", "mb", "RIDL", "VSS", 'n', 1)
mos("XMmbi", "B", "ma", "RIDL", "VSS", 'n', 1)
emit("* VTH leaves through a copy of the mux switch, so both latch inputs see one impedance")
mos("XMmth", "vthi", "VDD", "VTH", "VSS", 'n', wm, nf=fm)
emit("")

title("Wire loads")
emit("* 0.1 fF per um of metal 1 or 2 over the lengths of the planned floor plan;")
emit("* RACT and VTH run side by side to the sampler, so they carry equal loads.")
for node, length in P['wires']:
    wire(f"Cw{node.lower()}", node, length)
emit("")
emit(".ends ramp")
open(sys.argv[2], 'w').write("\n".join(out) + "\n")
