# hammock-clock

hammock-clock is a crystal-less 3.2 GHz clock generator IP for the fabric clock of a network-on-chip die,
built in SKY130 at 1.8 V (1.71 to 1.89 V) for -40 to 125 C. An on-chip RC ramp is the frequency reference.
The LC oscillator's clock, divided by 32, restarts the ramp at 100 MHz, and a strong-arm latch judges at the
next divided edge whether the ramp has crossed its threshold. The decision, widened into an up or a down
pulse, drives a charge pump into the varactors, so the bang-bang loop locks the LC oscillator to 32 times the
RC constant's frequency. An output divider of 8, 16 or 32 delivers 400, 200 or 100 MHz into 200 fF.

## 1. Block diagram

```
              UP/DN  +------+  VCTRL  +------------------+ 3.2 GHz +------+ 1.6 GHz +-------+ 100 MHz CKR
      +------------> |  cp  |-------->| osc + coil       |-------->| div2 |-------->| div16 |-----+
      |              | lpf  |         | 5-bit MIM bank   |  lcbuf  +------+         +-------+     |
      |              +------+         +------------------+    |                                   |
      |                                        ^ band         +--> outdiv /8 /16 /32 --> outbuf --> clk_out
      |  +---------+  RACT, VTH   +--------+   |                       ^ ratio, gate               |
      +--| sampler |<-------------|  ramp  |<--------------- CKR ------+---------------------------+
         +---------+  RIDL, VLO   +--------+
              | DEC, ALIVE             ^ trim[6:0], PH
              +------------> hammock_ctrl (logic, not built yet; preset codes stand in)
```

RESULTS_PLACEHOLDER
