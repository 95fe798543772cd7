Haadex start: clocked state of the loop at the mean light
* ----------------------------------------------------------------------------
* start.sp: loop filter state that holds the mean light, clocked
* ----------------------------------------------------------------------------
* The DC operating point knows neither the charge that the clocked switches
* pump into the loop filter nor the idle hold node, and a closed loop reacts
* within a short probe and misleads a secant step. vin is therefore held at
* its operating point here, and the control voltage at which light and sink
* balance is found with the control node forced. haadex.bench then checks
* the start on the second pattern period with the loop closed.

.include benches/parts/receiver.sp
.include benches/parts/pattern.inc
.csparam probe_v=2m

* probes, open until the operating point is known
vforce  force 0 0.4
rforce  force xrx.xloop.ctrl 1e12
vhold   hold 0 0.85
rhold   hold vin 1e12

.control
op
let ctrl_op = v(xrx.xloop.ctrl)
let zero_op = v(xrx.xloop.zero)
let vin_op  = v(vin)
echo "ctrl_op_v = $&ctrl_op"
echo "zero_op_v = $&zero_op"
echo "vin_op_v = $&vin_op"
set ctrl_op = "$&ctrl_op"
set vin_op = "$&vin_op"

* clocked, vin held, control node forced at the operating point and probe_v higher
alter vhold dc = $vin_op
alter rhold = 1m
alter vforce dc = $ctrl_op
alter rforce = 1m
save i(vhold)
tran 50p 24n
meas tran held avg i(vhold) from=8n to=24n
set held = "$&held"
let ctrl_probe = $ctrl_op + probe_v
alter vforce dc = $&ctrl_probe
tran 50p 24n
meas tran held_probe avg i(vhold) from=8n to=24n

* secant step with the loop open
let slope = (held_probe - $held)/probe_v
let ctrl_start = $ctrl_op - $held/slope
echo "slope_s = $&slope"
echo "held_a = $held"
echo "ctrl_start_v = $&ctrl_start"
.endc
.end
