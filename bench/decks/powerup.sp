* ----------------------------------------------------------------------------
* powerup.sp : analog core from a supply ramp, reset held
* ----------------------------------------------------------------------------
* VDD rises from 0 in 200 ns with en high and rst_n held low until 250 ns. The
* logic's pins sit at their reset values through drivers on the same supply:
* GATE 0, RATIO 0, band 16, PRE 1, CPEN 0, HI 0, TRIM 40. No initial condition,
* so the run starts from the trivial operating point at 0 V.

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------

Vdd   vdd   0 pwl(0 0 200n {vdd})

* Driver inputs: hold follows the supply and gives a low pin, and rst_hold
* follows it until the release and then falls, which raises rst_n
Vlow  low      0 0
Vhold hold     0 pwl(0 0 200n {vdd})
Vrst  rst_hold 0 pwl(0 0 200n {vdd} {release} {vdd} {release+0.2n} 0)

Xden  en   low      vdd 0 logic_driver
Xdrst rstn rst_hold vdd 0 logic_driver

Xdt0  t0   hold vdd 0 logic_driver
Xdt1  t1   hold vdd 0 logic_driver
Xdt2  t2   hold vdd 0 logic_driver
Xdt3  t3   low  vdd 0 logic_driver
Xdt4  t4   hold vdd 0 logic_driver
Xdt5  t5   low  vdd 0 logic_driver
Xdt6  t6   hold vdd 0 logic_driver
Xdb0  b0   hold vdd 0 logic_driver
Xdb1  b1   hold vdd 0 logic_driver
Xdb2  b2   hold vdd 0 logic_driver
Xdb3  b3   hold vdd 0 logic_driver
Xdb4  b4   low  vdd 0 logic_driver
Xdhi  hi   hold vdd 0 logic_driver
Xdpre pre  low  vdd 0 logic_driver
Xdcp  cpen hold vdd 0 logic_driver
Xdr0  r0   hold vdd 0 logic_driver
Xdr1  r1   hold vdd 0 logic_driver
Xdgt  gate hold vdd 0 logic_driver

.include logic_driver.sp

* ----------------------------------------------------------------------------
* IP and fabric load
* ----------------------------------------------------------------------------

Xcore vdd 0 en rstn t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 hi pre cpen r0 r1 gate
+     clk_out ckr ph up dn dec alive gated vctrl oscp hammock_core
Cload clk_out 0 200f

* ----------------------------------------------------------------------------
* End of the run
* ----------------------------------------------------------------------------
* Ripple count of OSCN held in reset until rst_n rises. The run ends at the
* 128th LC cycle after the release, four output divider frames, or at t_stop.
* CKR can't serve, because div2 and div16 toggle on OSCP's idle level before
* the LC runs.
.model edge_in    adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model edge_out   dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p)
.model count_flop d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
Abin   [rstn xcore.oscn vdd 0] [drstn dosc dhi dlo]     edge_in
Acnt0  dhi dosc  dlo ~drstn dcq0 dcn0                   count_flop
Acnt1  dhi dcn0  dlo ~drstn dcq1 dcn1                   count_flop
Acnt2  dhi dcn1  dlo ~drstn dcq2 dcn2                   count_flop
Acnt3  dhi dcn2  dlo ~drstn dcq3 dcn3                   count_flop
Acnt4  dhi dcn3  dlo ~drstn dcq4 dcn4                   count_flop
Acnt5  dhi dcn4  dlo ~drstn dcq5 dcn5                   count_flop
Acnt6  dhi dcn5  dlo ~drstn dcq6 dcn6                   count_flop
Acnt7  dhi dcn6  dlo ~drstn dcq7 dcn7                   count_flop
Aendo  [dcq7] [count_end]                               edge_out
Cwend  count_end 0 1f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option klu
save v(count_end) v(vdd) v(rstn) v(clk_out) v(gated) v(xcore.oscn) v(ckr)
stop when v(count_end) > 0.5
tran $&t_step $&t_stop 0 $&t_step
wrdata powerup_wave.txt v(vdd) v(rstn) v(clk_out) v(gated) v(xcore.oscn) v(ckr)
rusage totaltime
.endc
