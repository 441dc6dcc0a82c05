.. ----------------------------------------------------------------------------
.. model.rst : block characterisation for the loop model
.. ----------------------------------------------------------------------------

=========================================
hammock-clock: model parameter extraction
=========================================

1. Design
=========

The loop model takes every figure of its plant from transistor runs of the same corner and the same bench
run. bench/characterise.sh holds one shell function for each part of the plant. Each runs short decks
through the corner's header and the cells that signoff supplies, and appends its records to
model_params.txt in the bench's run folder. bench/model.sh calls them all and then runs
`hammock_model figures` on the file. Nothing is typed in and nothing is carried over from another bench,
so a change to a block reaches the model's rows in the same CI run.

2. Records
==========

The records, the decks that give them and the method are given in the following table. All decks run on
the schematics with their estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Record
     - Deck
     - Method
   * - ramp_law, ramp_code
     - ramp_trim.sp, tempco_flip.sp
     - Crossing times of codes 0 and 127 and of the code picked nearest 10 ns. The flip of ramp A at that
       code, found to 1 ps by bisection of the CKR period (judged at edge 3), minus its crossing is the
       sampler's offset. The law is the least-squares geometric fit of crossing plus offset over the three
       codes, and the picked code's own flip is written as a measured point.
   * - ab_ps
     - tempco_flip.sp
     - Flip of ramp A (edge 3) minus that of ramp B (edge 4), both at the picked code. The bench checks
       that the two edges saw opposite PH levels.
   * - window_ps
     - latch_noise.sp
     - Input-referred noise of the decision latch from .noise, divided by the ramp's slope at VTH for the
       picked code (section 3).
   * - q_up_fc, q_dn_fc, q_up_hi_fc, q_dn_hi_fc, ripple_mv
     - pump_charge.sp
     - Alternating UP and DN pulses at VCTRL 0.9 V, as wide as the sampler's own pulses in latch_noise.sp,
       into the pump and the filter. The charge per decision is the pump current integrated over each
       decision's window, mean of four of each kind after the first. ripple_mv is the largest spike above
       the new staircase with HI low.
   * - c_total_pf, pre_v
     - pump_charge.sp
     - Capacitance of a second filter at 1 MHz from an AC run, and VCTRL at the operating point with PRE
       high and the pump disabled.
   * - vctrl_min_v, vctrl_max_v
     - pump_rails.sp
     - DC sweep of the pump output with DN or UP held. A rail is the VCTRL at which the held current falls
       to half its value at 0.9 V.
   * - osc
     - osc.sp (bench/osc_lib.sh)
     - Every band at VCTRL 0.3, 0.9 and 1.5 V. The bands that hold 3.2 GHz add 0.5, 0.7, 1.1 and 1.3 V, so
       that the model finds the peak local gain in 0.2 V steps.
   * - start_us
     - coldstart.sp
     - Enable to the first of four steady CKR periods, 300 ns run with the logic's SETTLE codes.

3. Decision window
==================

A transient carries no device noise, so the window is computed from .noise with the default sparse solver.
The sampler alone is driven by CKR through the usual inverter pair, with RACT and VTH from sources at the
ramp's VTH level. A 1 mV transient decision gives the resolution time t_res from the latch clock to a
split of half the supply between the latch outputs, and the mean level of the input pair's drains over
that time. For the noise run CKR is held high, RACT equals VTH and both drains are held at that level
through noiseless 100 ohm resistors. At the latch's own DC balance the input pair sits in triode with
almost no gain, which reads as tens of millivolts of input noise.

The input noise is integrated from 1 MHz to 1/(2 t_res). Noise below the loop bandwidth acts as a slow
offset that the loop follows. Taking the whole resolution time as the integration time gives the narrowest
noise band, so the window errs small and the loop gain errs high, which is the safe side for the bandwidth
row. The window is this noise divided by the slope of RACT at VTH for the picked code.

4. Run time
===========

The model bench's cost at tt (run model, schematic) is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Wall
     - CPU
   * - Whole bench
     - WALL_TT
     - CPU_TT
