Haadex errors: 200 bits of alternating eight-bit runs from the clocked state
* ----------------------------------------------------------------------------
* errors.sp: bit errors, node mean and per-bit step of the receiver
* ----------------------------------------------------------------------------
* haadex.bench runs this deck with the trim codes moved off balance and the
* loop state that benches/start.sp found.

.include benches/parts/receiver.sp
.include benches/parts/pattern.inc
.param ctrl_init=0.4 zero_init=0.26 hold_init=0.85 run_stop=0
.param floor_init=0.3 gs_init=0.1 gn_init=0.3 gp_init=0.8
.csparam supply={vdd}
.csparam run_stop={run_stop}

* clocked loop state
.ic v(vin)={hold_init} v(xrx.xcore.v1)={hold_init} v(xrx.xcore.v2)={hold_init}
+ v(xrx.xloop.ctrl)={ctrl_init} v(xrx.xloop.zero)={zero_init} v(xrx.xloop.floor)={floor_init}
+ v(xrx.xloop.gs)={gs_init} v(xrx.xloop.gn)={gn_init} v(xrx.xloop.gp)={gp_init}

.control
save v(vin) v(vset) v(d1) v(d2) v(xrx.xcore.v1) v(xrx.xcore.v2) i(vdd)
+ v(xrx.phi1_b) v(xrx.phi2_b) v(xrx.lat1) v(xrx.lat2) v(xrx.xloop.ctrl) v(xrx.xloop.zero)

* A 100 ps ceiling on the time step moved no held step by more than 0.33 mV
* against 50 ps, and takes 28 % less time. reltol=1e-3 moved them by 1.4 mV.
* A short run (run_stop) checks the start state before the whole record.
if run_stop > 0
  tran 100p $&run_stop
else
  tran 100p $&pattern_stop
  meas tran supply_current avg i(vdd) from=$&counted_start to=$&counted_stop
  let power_uw = -supply_current*supply*1e6
  echo "power_uw = $&power_uw"
end
set wr_vecnames
set wr_singlescale
wrdata errors.txt v(vin) v(vset) v(d1) v(d2) v(xrx.xcore.v1) v(xrx.xcore.v2)
+ v(xrx.phi1_b) v(xrx.phi2_b) v(xrx.lat1) v(xrx.lat2) v(xrx.xloop.ctrl) v(xrx.xloop.zero)
.endc
.end
