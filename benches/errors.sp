Haadex errors: 200 bits of alternating eight-bit runs from the clocked state
* ----------------------------------------------------------------------------
* errors.sp: bit errors, node mean and per-bit step of the receiver
* ----------------------------------------------------------------------------
* haadex.bench runs this deck with the trim codes moved off balance.

.include benches/parts/receiver.sp
.include benches/parts/pattern.inc
.param servo_gain=0.35
.csparam supply={vdd}

* ============================================================================
* Start
* ============================================================================
* Until release vin is held at vset through a bench switch, and a bench servo
* charges Cz (into ctrl, out of zero) with the held current, so the sink
* meets the mean light while every clocked node of the receiver runs into its
* own state. The servo's time constant is Cz / (servo_gain * dIsink/dctrl),
* about 16 ns at typ and 35 ns at slow, against a 160 ns lead. After release
* the switch is open (1e15 ohm) and the servo carries no current. A DC
* operating point with .ic on the loop instead leaves the SC resistor and the
* constant-gm reference off their clocked state, and vin then opens 60 to
* 90 mV in the first period (doc/failures/error_start_new_loop.rst).
.model swhold sw(vt=0.5 vh=0.1 ron=10 roff=1e15)
vhold  hc   0 pwl(0 1 {release - 50p} 1 {release} 0)
evinh  vinh 0 vset 0 1
shold  vin  vinh hc 0 swhold
bservo xrx.xloop.zero xrx.xloop.ctrl i = {servo_gain} * v(hc) * i(evinh)

.control
save v(vin) v(vset) v(d1) v(d2) v(xrx.xcore.v1) v(xrx.xcore.v2) i(vdd) i(evinh)
+ v(xrx.phi1_b) v(xrx.phi2_b) v(xrx.lat1) v(xrx.lat2) v(xrx.xloop.ctrl) v(xrx.xloop.zero)

* A 100 ps ceiling on the time step moved no held step by more than 0.33 mV
* against 50 ps, and takes 28 % less time. reltol=1e-3 moved them by 1.4 mV.
tran 100p $&pattern_stop

* held current left at release
let lead_end = release_at - 16e-9
meas tran start_residual avg i(evinh) from=$&lead_end to=$&release_at
let start_residual_ua = start_residual*1e6
echo "start_residual_ua = $&start_residual_ua"

meas tran supply_current avg i(vdd) from=$&counted_start to=$&counted_stop
let power_uw = -supply_current*supply*1e6
echo "power_uw = $&power_uw"

set wr_vecnames
set wr_singlescale
wrdata errors.txt v(vin) v(vset) v(d1) v(d2) v(xrx.xcore.v1) v(xrx.xcore.v2)
+ v(xrx.phi1_b) v(xrx.phi2_b) v(xrx.lat1) v(xrx.lat2) v(xrx.xloop.ctrl) v(xrx.xloop.zero)
.endc
.end
