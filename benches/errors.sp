Haadex errors: 200 bits of alternating eight-bit runs from the operating point
* ----------------------------------------------------------------------------
* errors.sp: bit errors, node mean and per-bit step of the receiver
* ----------------------------------------------------------------------------

.include circuit/rx_core.sp
.include circuit/rx.sp
.include benches/parts/photodiode.sp
.include benches/parts/controls.sp
.include benches/parts/pattern.inc

.param imean=80u iswing=8u
.param ctrl_init=0.4 zero_init=0.26 hold_init=0.85
.csparam swing={iswing}
.param code1a=32 code1b=32 code2a=32 code2b=32 duty=1
.csparam supply={vdd}

* supplies and references
vdd    vdd 0 {vdd}
vpd    vpd 0 {vpd}
ibias  vdd ibias 10u
xvset  vset vset_source
xclock clk_p clk_n clock_pair
xduty  duty0 duty1 duty_word code={duty}

* trim codes, held at balance
xt1a t1a0 t1a1 t1a2 t1a3 t1a4 t1a5 trim_word code={code1a}
xt1b t1b0 t1b1 t1b2 t1b3 t1b4 t1b5 trim_word code={code1b}
xt2a t2a0 t2a1 t2a2 t2a3 t2a4 t2a5 trim_word code={code2a}
xt2b t2b0 t2b1 t2b2 t2b3 t2b4 t2b5 trim_word code={code2b}

* light and receiver
xpd  vpd vin pat photodiode imean={imean} iswing={iswing}
xrx  vin vset ibias clk_p clk_n duty0 duty1
+ t1a0 t1a1 t1a2 t1a3 t1a4 t1a5 t1b0 t1b1 t1b2 t1b3 t1b4 t1b5
+ t2a0 t2a1 t2a2 t2a3 t2a4 t2a5 t2b0 t2b1 t2b2 t2b3 t2b4 t2b5
+ d1 d2 vdd 0 rx

* settled operating point
* The DC operating point knows neither the charge that the SC resistor's
* switches pump into the loop filter nor the idle hold node, and the loop
* would take microseconds to find its clocked state. Two clocked runs at the
* mean light therefore set the initial state: the filter's bottom plate is
* taken at its clocked mean, and the control voltage is moved by a secant
* step until vin no longer drifts.
.ic v(vin)={hold_init} v(xrx.xcore.v1)={hold_init} v(xrx.xloop.ctrl)={ctrl_init} v(xrx.xloop.zero)={zero_init}

* next stage
cload1 d1 0 5f
cload2 d2 0 5f

.control
set swing_run = "$&swing"

* operating point
op
let ctrl_op = v(xrx.xloop.ctrl)
let zero_op = v(xrx.xloop.zero)
let vin_op  = v(vin)
let ctrl_try = ctrl_op + 2m
set ctrl_op = "$&ctrl_op"
set zero_op = "$&zero_op"
set ctrl_try = "$&ctrl_try"
alterparam ctrl_init = $ctrl_op
alterparam zero_init = $zero_op
alterparam hold_init = $&vin_op
alterparam iswing = 0

* clocked run at the op's control voltage
reset
save v(vin) v(xrx.xloop.zero)
tran 50p 40n
meas tran zero_clocked avg v(xrx.xloop.zero) from=24n to=40n
meas tran vin_early avg v(vin) from=16n to=24n
meas tran vin_late avg v(vin) from=32n to=40n
let drift_op = vin_late - vin_early
set zero_clocked = "$&zero_clocked"
set drift_op = "$&drift_op"

* clocked run 2 mV higher
alterparam ctrl_init = $ctrl_try
reset
save v(vin)
tran 50p 40n
meas tran vin_early_try avg v(vin) from=16n to=24n
meas tran vin_late_try avg v(vin) from=32n to=40n
let drift_try = vin_late_try - vin_early_try

* secant step, at most 10 mV
let move = 2m*$drift_op/($drift_op - drift_try)
let move = move*(abs(move) le 10m) + 10m*(move gt 10m) - 10m*(move lt -10m)
echo "control start moved $&move V"
let shift = $zero_clocked - $zero_op
let ctrl_start = $ctrl_op + shift + move
alterparam ctrl_init = $&ctrl_start
alterparam zero_init = $zero_clocked
alterparam iswing = $swing_run
reset

save v(vin) v(vset) v(d1) v(d2) v(xrx.xcore.v1) v(xrx.xcore.v2) i(vdd)
tran 50p $&pattern_stop
meas tran supply_current avg i(vdd) from=$&counted_start to=$&counted_stop
let power_uw = -supply_current*supply*1e6
echo "power_uw = $&power_uw"
set wr_vecnames
set wr_singlescale
wrdata errors.txt v(vin) v(vset) v(d1) v(d2) v(xrx.xcore.v1) v(xrx.xcore.v2)
.endc
.end
