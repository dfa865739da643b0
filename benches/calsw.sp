hevel_calsw bench: SW1 on-resistance, time constant and charge injection

.param cfg=90f
.param swing=5m
.param t1=100n
.param tr=100p

Vdd vdd 0 {vdd}

* ON-RESISTANCE
* SW1 high, FG and OUT held 5 mV apart about VDD/2
Xr vdd 0 0 0 fg_r out_r g_r vdd 0 hevel_calsw
Vfg_r fg_r 0 {vdd/2 + 2.5m}
Vout_r out_r 0 {vdd/2 - 2.5m}

* TIME CONSTANT
* SW1 high, a 90 fF floating gate starts 5 mV above OUT
Xt vdd 0 0 0 fg_t out_t g_t vdd 0 hevel_calsw
Cfg_t fg_t 0 {cfg}
Vout_t out_t 0 {vdd/2}
.ic v(fg_t)={vdd/2 + swing}

* CHARGE INJECTION
* SW1 falls in 100 ps with the floating gate settled at OUT
Xq sw1_q 0 0 0 fg_q out_q g_q vdd 0 hevel_calsw
Cfg_q fg_q 0 {cfg}
Vout_q out_q 0 {vdd/2}
Vsw1_q sw1_q 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0)

* LEAKAGE
* SW1 low with OUT at VSS and the floating gate at VDD/2, the direction
* that pulls a gate above its threshold back towards it
Xl 0 0 0 0 fg_l 0 g_l vdd 0 hevel_calsw
Vfg_l fg_l 0 {vdd/2}

.control
set filetype=ascii
op
let ron = 5m / abs(i(vfg_r))
let ron_kohm = ron / 1k
echo "ron_kohm = $&ron_kohm"
let tau_hand_ns = ron * 90f / 1n
echo "tau_hand_ns = $&tau_hand_ns"
set tau_hand = "$&tau_hand_ns"
let leak_pa = abs(i(vfg_l)) / 1p
echo "leak_pa = $&leak_pa"
let drift_mv_per_us = abs(i(vfg_l)) / 90f * 1u / 1m
echo "drift_mv_per_us = $&drift_mv_per_us"

tran 10p 140n
meas tran out_level find v(out_t) at=0
meas tran fg_start find v(fg_t) at=0
let target = out_level + (fg_start - out_level) * exp(-1)
meas tran tau_s when v(fg_t)=$&target fall=1
let tau_ns = tau_s / 1n
echo "tau_ns = $&tau_ns"
let tau_ratio = tau_ns / $tau_hand
echo "tau_ratio = $&tau_ratio"

meas tran fg_before find v(fg_q) at=99n
meas tran fg_after find v(fg_q) at=130n
let injection_mv = abs(fg_after - fg_before) / 1m
echo "injection_mv = $&injection_mv"
let injection_signed_mv = (fg_after - fg_before) / 1m
echo "injection_signed_mv = $&injection_signed_mv"
.endc
.end
