hevel_preinv and hevel_maininv bench: trip points, floating-gate steps and kept fractions

* Each weighted inverter sits against its own hevel_calsw. D1 of both
* switches is OUT_P, as in the NVL core. After calibration one input at a
* time is toggled, and each floating-gate step is taken over its plate swing.

.param tr=100p
.param t1=100n
.param t2=101n

Vdd vdd 0 {vdd}
Vsw1 sw1 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0)
Vsw2 sw2 0 pwl(0 {vdd} {t2} {vdd} {t2+tr} 0)

* PRE-INVERTER
* calibration pattern C1 = C2 = 1, A = B = 0; G5 takes VDD after PHASE2
Xp a_p b_p c1_p c2_p sw2 g5 fg_p out_p vdd 0 hevel_preinv
Xps sw1 sw2 out_p vdd fg_p out_p g5 vdd 0 hevel_calsw
Vc1_p c1_p 0 pwl(0 {vdd} 120n {vdd} {120n+tr} 0 140n 0 {140n+tr} {vdd})
Vc2_p c2_p 0 pwl(0 {vdd} 160n {vdd} {160n+tr} 0 180n 0 {180n+tr} {vdd})
Va_p a_p 0 pwl(0 0 200n 0 {200n+tr} {vdd} 220n {vdd} {220n+tr} 0)
Vb_p b_p 0 pwl(0 0 240n 0 {240n+tr} {vdd} 260n {vdd} {260n+tr} 0)

* MAIN INVERTER
* calibration pattern C2 = C3 = 1, A = B = 0; G3 takes G3_R after PHASE2
Xm a_m b_m c2_m c3_m sw2 g3 fg_m out_m y vdd 0 hevel_maininv
Xms sw1 sw2 out_p g3_r fg_m out_m g3 vdd 0 hevel_calsw
Vc2_m c2_m 0 pwl(0 {vdd} 120n {vdd} {120n+tr} 0 140n 0 {140n+tr} {vdd})
Vc3_m c3_m 0 pwl(0 {vdd} 160n {vdd} {160n+tr} 0 180n 0 {180n+tr} {vdd})
Va_m a_m 0 pwl(0 0 200n 0 {200n+tr} {vdd} 220n {vdd} {220n+tr} 0)
Vb_m b_m 0 pwl(0 0 240n 0 {240n+tr} {vdd} 260n {vdd} {260n+tr} 0)
Vg3_r g3_r 0 pwl(0 0 280n 0 {280n+tr} {vdd})

.control
set filetype=ascii
tran 20p 300n

* TRIP POINTS
* at the end of PHASE1 each floating gate sits at its own inverter's trip point
meas tran pre_trip_v find v(fg_p) at=99n
meas tran main_trip_v find v(fg_m) at=99n
meas tran supply find v(vdd) at=99n
let pre_trip_offset_mv = abs(pre_trip_v - supply / 2) / 1m
let main_trip_offset_mv = abs(main_trip_v - supply / 2) / 1m
echo "pre_trip_offset_mv = $&pre_trip_offset_mv"
echo "main_trip_offset_mv = $&main_trip_offset_mv"

* SW1 FALL IN THE LOOP
meas tran pre_released find v(fg_p) at=100.9n
meas tran main_released find v(fg_m) at=100.9n
let pre_injection_mv = (pre_released - pre_trip_v) / 1m
let main_injection_mv = (main_released - main_trip_v) / 1m
echo "pre_injection_mv = $&pre_injection_mv"
echo "main_injection_mv = $&main_injection_mv"

* PRE-INVERTER AFTER PHASE2
meas tran pre_fg_phase2_v find v(fg_p) at=115n
let pre_fg_phase2_ideal_v = supply / 2 + supply / 12
echo "pre_fg_phase2_ideal_v = $&pre_fg_phase2_ideal_v"
meas tran g5_before find v(g5) at=100.9n
meas tran g5_after find v(g5) at=115n
let pre_step_g5 = (pre_fg_phase2_v - pre_released) / (g5_after - g5_before)

* STEPS
* each input toggles 1 -> 0 or 0 -> 1 at the slot start; its plate swings VDD
meas tran p118 find v(fg_p) at=118n
meas tran p138 find v(fg_p) at=138n
meas tran p158 find v(fg_p) at=158n
meas tran p178 find v(fg_p) at=178n
meas tran p198 find v(fg_p) at=198n
meas tran p218 find v(fg_p) at=218n
meas tran p238 find v(fg_p) at=238n
meas tran p258 find v(fg_p) at=258n
let pre_step_c1 = (p118 - p138) / supply
let pre_step_c2 = (p158 - p178) / supply
let pre_step_a = (p218 - p198) / supply
let pre_step_b = (p258 - p238) / supply
let pre_kept = pre_step_c1 + pre_step_c2 + pre_step_a + pre_step_b + pre_step_g5
echo "pre_step_c1 = $&pre_step_c1"
echo "pre_step_c2 = $&pre_step_c2"
echo "pre_step_a = $&pre_step_a"
echo "pre_step_b = $&pre_step_b"
echo "pre_step_g5 = $&pre_step_g5"
echo "pre_step_unit_ideal = 0.16667"
echo "pre_step_c2_ideal = 0.33333"
echo "pre_kept = $&pre_kept"

meas tran m118 find v(fg_m) at=118n
meas tran m138 find v(fg_m) at=138n
meas tran m158 find v(fg_m) at=158n
meas tran m178 find v(fg_m) at=178n
meas tran m198 find v(fg_m) at=198n
meas tran m218 find v(fg_m) at=218n
meas tran m238 find v(fg_m) at=238n
meas tran m258 find v(fg_m) at=258n
meas tran m278 find v(fg_m) at=278n
meas tran m298 find v(fg_m) at=298n
meas tran g3_low find v(g3) at=278n
meas tran g3_high find v(g3) at=298n
let main_step_c2 = (m118 - m138) / supply
let main_step_c3 = (m158 - m178) / supply
let main_step_a = (m218 - m198) / supply
let main_step_b = (m258 - m238) / supply
let main_step_g3 = (m298 - m278) / (g3_high - g3_low)
let main_kept = main_step_c2 + main_step_c3 + main_step_a + main_step_b + main_step_g3
echo "main_step_c2 = $&main_step_c2"
echo "main_step_c3 = $&main_step_c3"
echo "main_step_a = $&main_step_a"
echo "main_step_b = $&main_step_b"
echo "main_step_g3 = $&main_step_g3"
echo "main_step_unit_ideal = 0.14286"
echo "main_step_g3_ideal = 0.42857"
echo "main_kept = $&main_kept"
.endc
.end
