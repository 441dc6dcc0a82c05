* ----------------------------------------------------------------------------
* pump_rails.sp : output range of the pump with UP or DN held
* ----------------------------------------------------------------------------

Vana   ana    0      {vdd}
Ven    en     0      {vdd}
Vcpen  cpen   0      {vdd}
Vhi    hi     0      0
Vup    up     0      0
Vdn    dn     0      0

Xbias  ana 0 en vbn vbp vcn vcp                        bias
Xcp    ana 0 up dn cpen hi vbn vbp vcn vcp out         cp
Vrail  out    0      0.9

* The rails are where the current of a held UP or DN falls to half its value
* at 0.9 V. Past them the charge per decision no longer holds.
.control
set num_threads=1
alter vup dc = $&vdd_value
dc vrail 0 $&vdd_value 20m
let source = i(vrail)
meas dc source_mid find source at=0.9
let half_source = source_mid/2
meas dc top when source=half_source fall=last
echo "vctrl_max_v = $&top"
destroy all

alter vup dc = 0
alter vdn dc = $&vdd_value
dc vrail 0 $&vdd_value 20m
let sink = -i(vrail)
meas dc sink_mid find sink at=0.9
let half_sink = sink_mid/2
meas dc bottom when sink=half_sink rise=1
echo "vctrl_min_v = $&bottom"
.endc
