stability: DC loop response to a 10 % mean step from the clocked state
* ------------------------------------------------------------------
* stability.sp: DC loop response to a 10 % mean step from the clocked state
* ------------------------------------------------------------------

.include benches/parts/photodiode.sp
.include benches/parts/controls.sp
.include circuit/rx_core.sp

* Newton needs a 1 Tohm shunt on every node to find the operating point
* of the loop together with the comparators. The loop decks run at
* reltol=1e-3 (doc/attempts/loop_ci_time.rst compares it with 1e-4).
.option rshunt=1e12 reltol=1e-3

* imean comes from the run (10 and 150 uA): a default here would replace it
.param tstep = 140n
.param thold = 1
.param tstop = 1.1u
.csparam tstop = {tstop}
.csparam light = {imean}

* initial state, set by the control section
.param vin_init  = 0.85
.param ctrl_init = 0.4
.param zero_init = 0.3
.param gs_init   = 0.1
.param gn_init   = 0.3
.param gp_init   = 0.8
.param v1_init   = 0.85
.param floor_init = 0.3
.param hold      = 0

* ==================================================================
* Supplies
* ==================================================================
vvdd    vdd  0 {vdd}
vvpd    vpd  0 {vpd}
iibias  vdd  ibias 10u
xclock  clk_p clk_n clock_pair

* light, a 20 ns ramp from tstep
vpat    pat 0 pwl(0 0 {tstep} 0 {tstep+20n} 1)

* ==================================================================
* Receiver, loop deck
* ==================================================================
* The sense amplifiers are held in reset (lat low): their gates stay on
* the hold nodes, and 20 fF on each lat line stands for their lat loads.
xpd     vpd vin pat photodiode imean={imean} iswing={0.1*imean}
xvset   vset vset_source
xduty   duty0 duty1 duty_word code=1
xtrim1a t1a0 t1a1 t1a2 t1a3 t1a4 t1a5 trim_word code=32
xtrim1b t1b0 t1b1 t1b2 t1b3 t1b4 t1b5 trim_word code=32
xtrim2a t2a0 t2a1 t2a2 t2a3 t2a4 t2a5 trim_word code=32
xtrim2b t2b0 t2b1 t2b2 t2b3 t2b4 t2b5 trim_word code=32

xbias   ibias sabias nbias vdd 0 bias
xphase  clk_p clk_n duty0 duty1 phi1 phi1_b phi2 phi2_b lat1 lat2 vdd 0 phase_gen
vlatoff latoff 0 0
xcore   vin phi1 phi1_b phi2 phi2_b latoff latoff sabias
+ t1a0 t1a1 t1a2 t1a3 t1a4 t1a5 t1b0 t1b1 t1b2 t1b3 t1b4 t1b5
+ t2a0 t2a1 t2a2 t2a3 t2a4 t2a5 t2b0 t2b1 t2b2 t2b3 t2b4 t2b5
+ o1p o1n o2p o2n vdd 0 rx_core
vsnk    vin snk 0
xloop   vin snk vset nbias phi1 phi1_b phi2 phi2_b vdd 0 dc_loop

* loads of the held comparators
xcl1    lat1 0 cparasitic c=20f
xcl2    lat2 0 cparasitic c=20f
xco1p   o1p  0 cparasitic c=2f
xco1n   o1n  0 cparasitic c=2f
xco2p   o2p  0 cparasitic c=2f
xco2n   o2n  0 cparasitic c=2f

* vin held at its operating point in the probe runs, and in the run until thold
.model swhold sw(vt=0.5 vh=0.1 ron=10 roff=1e15)
vhc     hc   0 pwl(0 {hold} {thold} {hold} {thold+1n} 0)
vvinh   vinh 0 {vin_init}
shold   vin  vinh hc 0 swhold

.ic v(vin)={vin_init} v(xcore.v1)={v1_init}
.ic v(xloop.floor)={floor_init}
.ic v(xloop.ctrl)={ctrl_init} v(xloop.zero)={zero_init}
.ic v(xloop.gs)={gs_init} v(xloop.gn)={gn_init}
.ic v(xloop.gp)={gp_init}

* ==================================================================
* Run and figures
* ==================================================================
* The clocked state differs from the operating point: the switches pump
* charge into the filter's bottom plate, the control node ripples, and
* the reference's SC resistor is open at DC. With vin held at its
* operating point (the loop open), probe A runs 128 ns of clocks for the
* clocked bottom plate, reference and sink, and probe B, with 2 mV more
* across Cz, gives the clocked sink's slope. The run starts from probe A's
* reference and filter, with the control voltage moved to put the sink on
* the light, holds vin for 64 ns while the filter's bottom plate settles,
* releases it, and steps the light 76 ns later. haadex.loop refuses the
* record unless the sink is still and on the light before the step, and
* still at the end.
.control
* operating point, vin free
op
let ctrl_op  = v(xloop.ctrl)
let zero_op  = v(xloop.zero)
let gs_op    = v(xloop.gs)
let gn_op    = v(xloop.gn)
let gp_op    = v(xloop.gp)
let floor_op = v(xloop.floor)
let vin_op   = v(vin)
set vin_op   = "$&vin_op"
alterparam vin_init   = $vin_op
alterparam v1_init    = $vin_op
alterparam ctrl_init  = $&ctrl_op
alterparam zero_init  = $&zero_op
alterparam gs_init    = $&gs_op
alterparam gn_init    = $&gn_op
alterparam gp_init    = $&gp_op
alterparam floor_init = $&floor_op
alterparam hold       = 1

* probe A
reset
save i(vsnk) v(xloop.ctrl) v(xloop.zero) v(xloop.gs) v(xloop.gn) v(xloop.gp) v(xloop.floor)
tran 0.25n 129n
meas tran sink_a  avg i(vsnk) from=96n to=128n
meas tran ctrl_a  find v(xloop.ctrl) at=128n
meas tran zero_a  find v(xloop.zero) at=128n
meas tran gs_a    find v(xloop.gs) at=128n
meas tran gn_a    find v(xloop.gn) at=128n
meas tran gp_a    find v(xloop.gp) at=128n
meas tran floor_a find v(xloop.floor) at=128n
set ctrl_a = "$&ctrl_a"
alterparam ctrl_init  = $ctrl_a
alterparam zero_init  = $&zero_a
alterparam gs_init    = $&gs_a
alterparam gn_init    = $&gn_a
alterparam gp_init    = $&gp_a
alterparam floor_init = $&floor_a

* probe B, from probe A's state for as long as the run holds vin: the sink
* with the control voltage there, and with 2 mV more across Cz
reset
save i(vsnk)
tran 0.25n 64n
meas tran sink_0 avg i(vsnk) from=32n to=64n
set sink_0 = "$&sink_0"
let ctrl_b = $ctrl_a + 2m
alterparam ctrl_init = $&ctrl_b
reset
save i(vsnk)
tran 0.25n 64n
meas tran sink_b avg i(vsnk) from=32n to=64n
let slope = (sink_b - $sink_0)/2m
let ctrl_start = $ctrl_a + ($&light - $sink_0)/slope
let moved_mv = (ctrl_start - $ctrl_a)*1e3
echo "start: clocked sink $sink_0 A, slope $&slope S, control moved by $&moved_mv mV"

* the run
alterparam ctrl_init = $&ctrl_start
alterparam thold     = 64n
reset
save v(vin) v(vset) i(vsnk) @b.xpd.bphoto[i]
tran 0.25n $&tstop
set wr_vecnames
set wr_singlescale
wrdata loop.txt v(vin) v(vset) i(vsnk) @b.xpd.bphoto[i]
.endc

.end
