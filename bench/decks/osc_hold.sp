* ----------------------------------------------------------------------------
* osc_hold.sp : oscillator tail and tank held until the kick
* ----------------------------------------------------------------------------
* Included beside osc.sp by bench/osc.sh. Up to the kick at 0.1 ns, 1 S holds
* the tail node at TAIL_SET and each tank side at CM_SET, the voltages they
* take while the tank swings. A run then skips the tail's 1.5 ns settling,
* and the tank's common mode does not step at the start, so no charge is
* pushed through the off plates into VMID, whose time constant is 84 ns.
* From the kick on the sources carry no current and the circuit is osc.sp's.

Vtail  tail_set  0  0.65
Vcm    cm_set    0  1.2
Vhold  hold_on   0  1
Bhold  xosc.tail 0  I = v(hold_on) * (time < 0.1n ? 1 : 0) * (v(xosc.tail) - v(tail_set))
Bhlp   lp        0  I = v(hold_on) * (time < 0.1n ? 1 : 0) * (v(lp) - v(cm_set))
Bhln   ln        0  I = v(hold_on) * (time < 0.1n ? 1 : 0) * (v(ln) - v(cm_set))
