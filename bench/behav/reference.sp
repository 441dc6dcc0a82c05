* ----------------------------------------------------------------------------
* reference.sp : behavioural twins of ramp, sampler, pump, filter, bias
* ----------------------------------------------------------------------------
* Bench fixture only. Timing follows the transistor blocks: a ramp is released
* on CKR rising, judged on the next rising edge, swapped and discharged on CKR
* falling. twin_tau is the ramp's RC, fitted to the ramp bench.

.model twin_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model twin_cmp adc_bridge(in_low=0.8999 in_high=0.9001 rise_delay=1p fall_delay=1p)
.model twin_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0 t_rise=10p t_fall=10p)
.model twin_tff d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model twin_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model twin_inv d_inverter(rise_delay=1p fall_delay=1p)
.model twin_and d_and(rise_delay=1p fall_delay=1p)
.model twin_delay d_buffer(rise_delay=20p fall_delay=20p)
.model twin_nor d_nor(rise_delay=1p fall_delay=1p)
.model twin_one d_pullup(load=1f)

.subckt ramp VDD VSS CKR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RACT RIDL VTH VLO PH
Aclk  [CKR] [d_ck] twin_adc
Ainv  d_ck d_ckn twin_inv
Aone  d_one twin_one
Aph   d_one d_ck NULL NULL d_ph d_phn twin_tff
Amux  d_ph d_ckn NULL NULL d_mux d_muxn twin_dff
Adisa [d_ph d_mux] d_disa twin_nor
Adisb [d_ph d_mux] d_disb twin_and
Aout  [d_ph d_disa d_disb d_mux] [pha disa disb muxa] twin_dac

* ramp A charges while PH is high, ramp B while it is low
Ca    RA VSS 1p
Cb    RB VSS 1p
Rla   RA VSS 1g
Rlb   RB VSS 1g
Ba    VSS RA i = v(pha)/1.8*(v(VDD) - v(RA))*1p/twin_tau - v(disa)/1.8*v(RA)/100
Bb    VSS RB i = (1 - v(pha)/1.8)*(v(VDD) - v(RB))*1p/twin_tau - v(disb)/1.8*v(RB)/100
Bact  RACT VSS v = v(muxa)/1.8*v(RA) + (1 - v(muxa)/1.8)*v(RB)
Bidl  RIDL VSS v = v(muxa)/1.8*v(RB) + (1 - v(muxa)/1.8)*v(RA)
Bth   VTH  VSS v = 0.5*v(VDD)
Blo   VLO  VSS v = 0.25*v(VDD)
Bph   PH   VSS v = v(pha)
.ends ramp

.subckt sampler VDD VSS CKR RACT VTH RIDL VLO UP DN DEC ALIVE
Bcmp  CMP VSS v = 1.8*(0.5 + 0.5*tanh(1e5*(v(RACT) - v(VTH))))
Ain   [CKR] [d_ck] twin_adc
Acmp  [CMP] [d_cmp] twin_cmp
Aff   d_cmp d_ck NULL NULL d_q d_qn twin_dff
Adel  d_ck d_ckd twin_delay
Aup   [d_q d_ckd] d_up twin_and
Adn   [d_qn d_ckd] d_dn twin_and
* pulses gated by a delayed clock, so the old decision cannot glitch out
Aout  [d_up d_dn d_q] [UP DN DEC] twin_dac
Balv  ALIVE VSS v = v(VDD)
.ends sampler

.subckt cp VDD VSS UP DN EN HI VBN VBP VCN VCP OUT
Bcp   VSS OUT i = twin_icp*(1 + 0.5 + 0.5*tanh(20*(v(HI) - 0.9)))*(0.5 + 0.5*tanh(20*(v(EN) - 0.9)))
+             *(tanh(20*(v(UP) - 0.9)) - tanh(20*(v(DN) - 0.9)))/2
.ends cp

.subckt lpf VDD VSS VCTRL PRE
R1    VCTRL N1  50
C1    N1    VSS 40p
C2    VCTRL VSS 4p
Rleak VCTRL VSS 1t
Bpre  VCTRL VSS i = (0.5 + 0.5*tanh(20*(v(PRE) - 0.9)))*(v(VCTRL) - 0.9)/1k
.ends lpf

.subckt bias VDD VSS EN VBN VBP VCN VCP
Vbn VBN VSS 0.6
Vbp VDD VBP 0.65
Vcn VCN VSS 0.9
Vcp VDD VCP 0.9
.ends bias
