hevel_preinv bench: neuron inverter delay against floating-gate overdrive

* The floating gate is driven from 100 mV below the trip point to a small
* overdrive above it, as after a calibration with fresh charge (62 mV) and
* at the 30 mV margin that a refresh must keep. OUT drives a hevel_calsw
* and 5 fF for the restoring buffer.

.param trip=0.6
.param overdrive=62m

Vdd vdd 0 {vdd}
Vfg fg 0 pwl(0 {trip - 0.1} 10n {trip - 0.1} 10.05n {trip + overdrive})
Xp 0 0 vdd vdd 0 vdd fg out vdd 0 hevel_preinv
Xs 0 0 out vdd fg_s out g vdd 0 hevel_calsw
Cload out 0 5f

.control
set filetype=ascii
dc vfg 0.3 0.9 1m
meas dc trip_v when v(out)=v(fg)
echo "trip_v = $&trip_v"
alterparam trip = $&trip_v

alterparam overdrive = 62m
reset
tran 5p 40n
meas tran supply find v(vdd) at=1n
meas tran fresh_s when v(out)=$&supply/2 fall=1
let delay_fresh_ps = (fresh_s - 10.025n) / 1p
echo "delay_fresh_ps = $&delay_fresh_ps"
set fresh = "$&delay_fresh_ps"

alterparam overdrive = 30m
reset
tran 5p 40n
meas tran supply find v(vdd) at=1n
meas tran margin_s when v(out)=$&supply/2 fall=1
let delay_margin_ps = (margin_s - 10.025n) / 1p
echo "delay_margin_ps = $&delay_margin_ps"
let delay_ratio = delay_margin_ps / $fresh
echo "delay_ratio = $&delay_ratio"
.endc
.end
