Ideal receiver on the shared bit pattern
* ----------------------------------------------------------------------------
* ideal_rx.sp: behavioural receiver that writes an errors bench record
* ----------------------------------------------------------------------------
* ngspice -b writes errors.txt into the folder that it runs in.

.include ../../benches/parts/pattern.inc

.param vdd=1.2 imean=80u iswing=8u cpd=420f cin=70f

vdd vdd 0 {vdd}
vset vset 0 0.85

* photodiode and an ideal sink at the mean
bphoto 0 vin i = {imean} + {iswing} * v(pat)
isink  vin 0 {imean}
cvin   vin 0 {cpd + cin}
rdc    vin vset 1g

* hold edges at T0 + 2k ns (T0 = 1.05 ns, v2 first), latched 0.1 ns later
* These times must follow HOLD_DELAY in haadex/pattern.py.
vtrack1 track1 0 pulse(1 0 3.05n 1p 1p 2.5n 4n)
vtrack2 track2 0 pulse(1 0 1.05n 1p 1p 2.5n 4n)
vlatch1 latch1 0 pulse(0 1 3.15n 1p 1p 0.1n 4n)
vlatch2 latch2 0 pulse(0 1 1.15n 1p 1p 0.1n 4n)

.model switch sw(vt=0.5 ron=100 roff=1e12)

.subckt core vin track1 track2 latch1 latch2 d1 d2 vdd=1.2
bbuffer buffered 0 v = v(vin)
s1   buffered v1 track1 0 switch
s2   buffered v2 track2 0 switch
ch1  v1 0 20f
ch2  v2 0 20f
bcmp1 new1 0 v = {vdd / 2} * (1 + tanh((v(v1) - v(v2)) / 1m))
bcmp2 new2 0 v = {vdd / 2} * (1 + tanh((v(v2) - v(v1)) / 1m))
sl1  new1 d1 latch1 0 switch
sl2  new2 d2 latch2 0 switch
cd1  d1 0 20f
cd2  d2 0 20f
.ends core

.subckt rx vin track1 track2 latch1 latch2 d1 d2
xcore vin track1 track2 latch1 latch2 d1 d2 core

* hold phases and comparator clocks, as phase_gen names them
bphi1b phi1_b 0 v = {vdd} * (1 - v(track1))
bphi2b phi2_b 0 v = {vdd} * (1 - v(track2))
vlat1  lat1 0 pulse(0 {vdd} 3.175n 1p 1p 1.999n 4n)
vlat2  lat2 0 pulse(0 {vdd} 1.175n 1p 1p 1.999n 4n)
.ends rx

xrx vin track1 track2 latch1 latch2 d1 d2 rx

.control
set wr_vecnames
set wr_singlescale
tran 10p $&pattern_stop
wrdata errors.txt v(vin) v(vset) v(d1) v(d2) v(xrx.xcore.v1) v(xrx.xcore.v2)
+ v(xrx.phi1_b) v(xrx.phi2_b) v(xrx.lat1) v(xrx.lat2)
.endc
.end
