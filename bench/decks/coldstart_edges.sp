* ----------------------------------------------------------------------------
* coldstart_edges.sp : stops the cold start at the twelfth CKR edge
* ----------------------------------------------------------------------------
* Included ahead of coldstart.sp, whose tran then ends at the twelfth rising
* CKR edge after enable or at t_stop, whichever comes first.

* ----------------------------------------------------------------------------
* Edge counter
* ----------------------------------------------------------------------------
* Ripple count of dckr held in reset until en. 12 is the first count with
* bits 2 and 3 both set.
.model count_flop d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model count_and  d_and(rise_delay=10p fall_delay=10p)
Acnt0  dhi dckr  dlo ~den dcq0 dcn0                     count_flop
Acnt1  dhi dcn0  dlo ~den dcq1 dcn1                     count_flop
Acnt2  dhi dcn1  dlo ~den dcq2 dcn2                     count_flop
Acnt3  dhi dcn2  dlo ~den dcq3 dcn3                     count_flop
Aend   [dcq2 dcq3] dcend                                count_and
Aendo  [dcend] [ckr_count_end]                          logic_out
Cwend  ckr_count_end 0 1f

.control
save v(ckr_count_end)
stop when v(ckr_count_end) > 0.5
.endc
