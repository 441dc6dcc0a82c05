* ----------------------------------------------------------------------------
* osc_hold.sp : tail of the oscillator held until the kick
* ----------------------------------------------------------------------------
* Included beside osc.sp by bench/osc.sh. Up to the kick at 0.1 ns, 1 S holds
* the tail node at TAIL_SET, the voltage it takes while the tank swings, so
* that a run does not wait for the tail's 1.5 ns time constant. From the kick
* on the source carries no current and the circuit is osc.sp's.

Vtail  tail_set  0  0.65
Vhold  hold_on   0  1
Bhold  xosc.tail 0  I = v(hold_on) * (time < 0.1n ? 1 : 0) * (v(xosc.tail) - v(tail_set))
