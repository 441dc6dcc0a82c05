.. ----------------------------------------------------------------------------
.. logic.rst : hammock_ctrl sequencer and register port
.. ----------------------------------------------------------------------------

==========================================
hammock-clock: control logic (hammock_ctrl)
==========================================

1. Design
=========

hammock_ctrl is synchronous SystemVerilog clocked by the rising edge of CKR, the LC clock divided by 32. It
sequences the start-up, searches the oscillator band, judges lock and a stalled ramp, and holds the
registers of a four-wire serial port. The analog blocks are powered by en AND rst_n directly, so CKR runs
while the logic is still in reset. The same signal holds the output divider closed and CLK_OUT low. It
takes CLK_OUT low at once when either pin falls, so a high phase in progress can end short (0.57 ns at tt
with en falling as the phase began, the outdiv deck run by hand on the schematic). Both pins clear every
flop asynchronously, and in reset the outputs equal those of SETTLE. Only the state machine's release passes two flops on CKR.

DEC, ALIVE and PH from the sampler and ramp, and GATED from the output divider, each pass two flops before
they are used. Every output that drives an analog pin comes from a flop, except TRIM and RATIO, which select
between a register and the pins that set their reset value.

The ports are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - Port
     - Dir
     - Width
     - Function
   * - ckr
     - in
     - 1
     - 100 MHz divided LC clock, rising edge
   * - en, rst_n
     - in
     - 1 each
     - Asynchronous reset while either is low. Hold rst_n or en low until VDD is within 1.71 to 1.89 V.
   * - dec
     - in
     - 1
     - Held decision of the sampler, 1 = UP (the LC is slow)
   * - alive
     - in
     - 1
     - Ramp check of the ramp judged at this edge
   * - ph
     - in
     - 1
     - Ramp judged at this edge (A = 0, B = 1)
   * - gated
     - in
     - 1
     - The output divider holds its output low
   * - fuse_trim
     - in
     - 7
     - Factory trim code, reset value of TRIM
   * - ratio_pin
     - in
     - 2
     - Output ratio pins, reset value of DIV
   * - sck, csn, sdi
     - in
     - 1 each
     - Serial port clock, select and data in
   * - sdo
     - out
     - 1
     - Serial data out, low while csn is high
   * - band
     - out
     - 5
     - Oscillator bank code, a set bit adds capacitance
   * - trim
     - out
     - 7
     - Ramp trim code
   * - cpen
     - out
     - 1
     - Pump enable, 0 tri-states the pump
   * - hi
     - out
     - 1
     - Pump gain step (2x)
   * - pre
     - out
     - 1
     - VCTRL preset to 0.9 V
   * - ratio
     - out
     - 2
     - Output divider ratio (0 /8, 1 /16, 2 /32)
   * - gate
     - out
     - 1
     - Request to open the output gate
   * - lock, stall, cal_fail
     - out
     - 1 each
     - Status flags

2. Operation
============

2.1 States
----------

After reset the logic settles the loop filter, searches the band with the pump off, acquires lock with the
gain step and then tracks. The states and their outputs are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 8 12 8 42

   * - State
     - cpen, hi
     - pre
     - gate
     - band
     - flags
     - Leaves when
   * - SETTLE
     - 0, 0
     - 1
     - 0
     - 16, or CTRL's band when forced
     - none
     - 64 periods: to SEARCH, or to ACQUIRE when the band is forced (a CTRL or TRIM write starts the 64 again)
   * - SEARCH
     - 0, 0
     - 1
     - 0
     - bit under test
     - none
     - five bits judged: to ACQUIRE; a CTRL or TRIM write: to SETTLE
   * - ACQUIRE
     - 1, 1
     - 0
     - 0
     - held
     - none
     - two balanced windows in a row: to TRACK; 2048 periods: to SETTLE the first time, to FAIL the second; a CTRL or
       TRIM write: to SETTLE
   * - TRACK
     - 1, 0
     - 0
     - 1
     - held
     - lock
     - a window outside 4 to 60 UP, or a CTRL write: gate and lock drop, then to SETTLE once GATED is seen
   * - HOLD
     - 0, 0
     - 0
     - held
     - held
     - stall
     - reset only
   * - FAIL
     - 0, 0
     - 1
     - 0
     - held
     - cal_fail
     - a TRIM or CTRL write: to SETTLE

A window is 64 decisions. In ACQUIRE it is balanced with 16 to 48 UP decisions. The timeout count of ACQUIRE
is cleared when TRACK is reached, so a later loss of lock gets two attempts again.

A CTRL or TRIM write in SETTLE, SEARCH or ACQUIRE starts SETTLE again and clears the timeout count, so the
search runs on the written band or reference with two attempts. In TRACK a CTRL write leaves through the gate
(section 2.3), and a TRIM write is left to the lock window.

2.2 Band search
---------------

The search starts from band 16 and judges one bit a step from the MSB. Each step waits 16 periods for the
oscillator to settle and then counts the UP decisions of the next 32. A set bit switches more capacitance
across the tank and lowers the frequency, so a majority of UP (the LC is slow) clears the bit under test and
a tie keeps it. The next lower bit is then set for its own step. When CTRL bit 0 is set, the search is left
out and the band of CTRL bits 5:1 is used from SETTLE onwards.

2.3 Loss of lock
----------------

Band and PRE never change while the output gate is open. On a window outside 4 to 60 UP, or a CTRL write,
the logic drops lock and the gate request but holds the band, PRE, the pump and HI. The output divider
closes the gate at its next wrap and raises GATED. The logic waits at least 8 periods, so that a GATED level
from before the request cannot be taken for the answer, and moves to SETTLE once GATED is seen.

2.4 Stalled ramp
----------------

ALIVE is judged for each ramp in its own slots, as told by PH. ALIVE low in two slots of one ramp in a row
is a stall, and so is PH equal in three slots in a row, since the two ramps can then no longer be told apart.
A stall in any state but HOLD moves the logic to HOLD on the next CKR edge: the pump is tri-stated, PRE is
released, band and gate are held and stall is set. The second low slot of a ramp comes two periods after
the first and passes the two input flops, so cpen falls 4 CKR periods after the edge that judged the first
low slot, well inside the 7 periods allowed. The judge is armed from the ninth period of the first SETTLE after reset, so the slots
of a ramp that is still starting are not judged.

2.5 Calibration failure
-----------------------

FAIL is entered when ACQUIRE times out twice, for example with a band out of reach or VCTRL at a rail. It
sets cal_fail, closes the gate, turns the pump off and parks VCTRL with PRE, since an undriven VCTRL only
drifts on leakage. A write to TRIM or CTRL in FAIL clears cal_fail and the timeout count and starts again
from SETTLE with the registers as written.

3. Serial port
==============

The port is SPI mode 0 in its own clock domain: sdi is sampled on the rising edge of sck and sdo changes on
the falling edge. A frame is 16 bits, MSB first, framed by csn low. csn high clears the frame, and must stay
high for at least one sck period between frames. The frame is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Bits
     - Field
     - Function
   * - 15
     - write
     - 1 writes the data field, 0 reads
   * - 14:8
     - address
     - Register address, 0 to 3 (other addresses read 0 and ignore writes)
   * - 7:0
     - data
     - Write data, or read data on sdo from the falling edge after the eighth rising edge

A write takes effect in the CKR domain through a toggle synchroniser, two to three CKR periods after the
sixteenth rising edge of sck. The written value is held in the sck domain until the next write frame ends,
so two write frames must end at least 4 CKR periods (40 ns) apart. CTRL, TRIM and DIV read back the value last written, or the reset value.
STATUS passes two sck flops, so its band field can mix two codes when it is read during the search.

The registers are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 12 8 48 22

   * - Address
     - Name
     - Bits
     - Function
     - Reset
   * - 0
     - CTRL
     - 0
     - Force band: the search is skipped
     - 0
   * -
     -
     - 5:1
     - Forced band code
     - 0
   * - 1
     - TRIM
     - 6:0
     - Ramp trim code
     - fuse_trim pins
   * - 2
     - DIV
     - 1:0
     - Output ratio (0 /8, 1 /16, 2 /32)
     - ratio_pin pins
   * - 3
     - STATUS
     - 0
     - lock (read only)
     - 0
   * -
     -
     - 1
     - stall (read only)
     - 0
   * -
     -
     - 2
     - cal_fail (read only)
     - 0
   * -
     -
     - 7:3
     - band (read only)
     - 16

4. Verification
===============

The logic lints clean under Verilator with -Wall and synthesises in Yosys. The logic bench runs the reset
test in Icarus, which holds every input that reset does not fix at X (CKR included), asserts en and then
rst_n, runs CKR into the held reset, releases it and runs through lock and four serial frames. It then
asserts rst_n again between two CKR edges. It counts the output bits that were ever unknown (reset_unknown)
and the reset checks in which an output differed from SETTLE's (reset_wrong). Its probe breaks one reset at a
time in copies of the RTL (stall and sdo left unreset, PRE reset low, band reset to 0) and must see the
figure rise.

Icarus takes the else branch of an if on an unknown condition, so a control flop left out of the reset can
still give known outputs. The bench therefore counts in Yosys (read_slang, proc) the flop bits that have no
reset (unreset_flops), with latches counted as unreset. Its probe applies eight patches, each of which leaves
one of state, count, judge_on, retried, leaving, bit_index, alive_low and ph_repeat unreset, and must see the
count rise for each. The reset test gives reset_wrong and reset_unknown of 0 on all eight.

The bench then runs the self-checking Verilator bench around the loop model. In the model, GATED comes from
outdiv's gate synchroniser and frame load: the request passes two flops on cks (frame cycles 4, 12, 20 and
28) and the selection load in cycle 31, and GATED follows 0.1 ns after that load. div16 and outdiv each
divide the LC clock by 32 from their own power-up states, so the frame keeps one phase to CKR for a run. The
cases that leave TRACK (a 9% reference step and a band write) run at 32 phases of the frame, and every band
or PRE change is judged against GATED at that CKR edge. The gate probe builds the bench on a patched copy in
which TRACK is left on the next edge without waiting for GATED, and must see the gate check fail. Two cases
write TRIM at 2 us (SEARCH) and at 30 us (the second ACQUIRE) from a fuse code out of reach, and must lock
within 20 us of the write.

The cold-start bench runs the logic in Icarus through ngspice's d_cosim on the transistor CKR from en low.
Its figure logic_settle is 1 when the logic released, counted SETTLE and kept SETTLE's codes on the pump
enable, PRE and band pins for the whole run.

The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Figure
     - Value
     - Run
   * - reset_unknown
     - 0
     - logic bench, Icarus, RTL
   * - reset_wrong
     - 0
     - logic bench, Icarus, RTL
   * - unreset_flops
     - 0 of 138 flop bits
     - logic bench, Yosys, RTL
   * - failures
     - 0
     - logic bench, Verilator around the loop model, this RTL merged with the model's bench
   * - GATED after the dropped request
     - 3.69 to 13.47 ns over 32 phases
     - logic bench, Verilator around the loop model (outdiv's gate as a model)
   * - Lock after a TRIM write at 2 us and 30 us
     - 4.36 us and 4.99 us
     - logic bench, Verilator around the loop model
   * - Gate probe (TRACK left without GATED)
     - bench fails at 11 of 32 phases in each of its two cases
     - logic bench, Verilator around the loop model, patched copy of the RTL
   * - logic_settle
     - 1 at tt, ss_hot and ff_cold
     - coldstart bench, schematic with the RTL in d_cosim
   * - Enable to the logic's release
     - 0.166 us tt, 0.196 us ss_hot, 0.135 us ff_cold
     - coldstart bench, schematic with the RTL in d_cosim
