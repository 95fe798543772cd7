Haadex start: clocked state of the loop at the mean light
* ----------------------------------------------------------------------------
* start.sp: loop state that holds the mean light, clocked
* ----------------------------------------------------------------------------
* The DC operating point knows neither the charge that the clocked switches
* pump into the loop filter nor the idle hold node, and the constant-gm
* reference's SC resistor is open at DC, so its operating point is starved.
* With vin held at its operating point (the loop open), probe A runs 128 ns
* of clocks for the clocked filter, reference and floor, and probes B and C,
* from probe A's state with 2 mV more across Cz in C, give the control
* voltage at which the held current is zero. haadex.bench then checks the
* start on the second pattern period with the loop closed.

.include benches/parts/receiver.sp
.include benches/parts/pattern.inc
.csparam probe_v=2m

* loop state, set by the control section
.param vin_init=0.85 ctrl_init=0.4 zero_init=0.3 floor_init=0.3
.param gs_init=0.1 gn_init=0.3 gp_init=0.8 hold=0
.ic v(vin)={vin_init} v(xrx.xcore.v1)={vin_init} v(xrx.xcore.v2)={vin_init}
.ic v(xrx.xloop.ctrl)={ctrl_init} v(xrx.xloop.zero)={zero_init} v(xrx.xloop.floor)={floor_init}
.ic v(xrx.xloop.gs)={gs_init} v(xrx.xloop.gn)={gn_init} v(xrx.xloop.gp)={gp_init}

* vin held through a bench switch in the probes
.model swhold sw(vt=0.5 vh=0.1 ron=10 roff=1e15)
vhc    hc   0 {hold}
vvinh  vinh 0 {vin_init}
shold  vin  vinh hc 0 swhold

.control
* operating point, vin free
op
let vin_op   = v(vin)
let ctrl_op  = v(xrx.xloop.ctrl)
let zero_op  = v(xrx.xloop.zero)
let floor_op = v(xrx.xloop.floor)
let gs_op    = v(xrx.xloop.gs)
let gn_op    = v(xrx.xloop.gn)
let gp_op    = v(xrx.xloop.gp)
echo "vin_op_v = $&vin_op"
alterparam vin_init   = $&vin_op
alterparam ctrl_init  = $&ctrl_op
alterparam zero_init  = $&zero_op
alterparam floor_init = $&floor_op
alterparam gs_init    = $&gs_op
alterparam gn_init    = $&gn_op
alterparam gp_init    = $&gp_op
alterparam hold       = 1

* probe A
reset
save v(xrx.xloop.ctrl) v(xrx.xloop.zero) v(xrx.xloop.floor) v(xrx.xloop.gs) v(xrx.xloop.gn) v(xrx.xloop.gp)
tran 0.1n 129n
meas tran ctrl_a  find v(xrx.xloop.ctrl) at=128n
meas tran zero_a  find v(xrx.xloop.zero) at=128n
meas tran floor_a find v(xrx.xloop.floor) at=128n
meas tran gs_a    find v(xrx.xloop.gs) at=128n
meas tran gn_a    find v(xrx.xloop.gn) at=128n
meas tran gp_a    find v(xrx.xloop.gp) at=128n
echo "zero_start_v = $&zero_a"
echo "floor_start_v = $&floor_a"
echo "gs_start_v = $&gs_a"
echo "gn_start_v = $&gn_a"
echo "gp_start_v = $&gp_a"
set ctrl_a = "$&ctrl_a"
alterparam ctrl_init  = $ctrl_a
alterparam zero_init  = $&zero_a
alterparam floor_init = $&floor_a
alterparam gs_init    = $&gs_a
alterparam gn_init    = $&gn_a
alterparam gp_init    = $&gp_a

* probes B and C, the held current from probe A's state and with probe_v more across Cz
reset
save i(vvinh)
tran 0.1n 64n
meas tran held avg i(vvinh) from=32n to=64n
set held = "$&held"
let ctrl_c = $ctrl_a + probe_v
alterparam ctrl_init = $&ctrl_c
reset
save i(vvinh)
tran 0.1n 64n
meas tran held_c avg i(vvinh) from=32n to=64n

* secant step with the loop open
let slope = (held_c - $held)/probe_v
let ctrl_start = $ctrl_a - $held/slope
echo "slope_s = $&slope"
echo "held_a = $held"
echo "ctrl_start_v = $&ctrl_start"
.endc
.end
