Haadex model core: held steps, decisions and latency on eight-bit runs
* ----------------------------------------------------------------------------
* model_core.sp: the receiver on eight-bit runs with the loop held
* ----------------------------------------------------------------------------
* The whole receiver takes four eight-bit runs of 8 uA from haadex.model,
* which writes core_pattern.inc into the run folder. The control node is
* held at the 80 uA point, so the sink does not follow vin and every step
* of vin is the photocurrent on C_vin. vin starts half a run below vset.

.include benches/parts/receiver.sp
.include core_pattern.inc
.param ctrl_hold=0.4 start=0.74

vctl xrx.xloop.ctrl 0 {ctrl_hold}
.ic v(vin)={start} v(xrx.xcore.v1)={start} v(xrx.xcore.v2)={start}

.control
save v(vin) v(vset) v(d1) v(d2) v(xrx.xcore.v1) v(xrx.xcore.v2)
+ v(xrx.phi1_b) v(xrx.phi2_b) v(xrx.lat1) v(xrx.lat2)
tran 20p $&pattern_stop
set wr_vecnames
set wr_singlescale
wrdata core.txt v(vin) v(vset) v(d1) v(d2) v(xrx.xcore.v1) v(xrx.xcore.v2)
+ v(xrx.phi1_b) v(xrx.phi2_b) v(xrx.lat1) v(xrx.lat2)
.endc
.end
