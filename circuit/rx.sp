* ----------------------------------------------------------------------------
* rx.sp: Haadex receiver front end, top level
* ----------------------------------------------------------------------------

.subckt rx vin vset ibias clk_p clk_n duty0 duty1
+ t1a0 t1a1 t1a2 t1a3 t1a4 t1a5 t1b0 t1b1 t1b2 t1b3 t1b4 t1b5
+ t2a0 t2a1 t2a2 t2a3 t2a4 t2a5 t2b0 t2b1 t2b2 t2b3 t2b4 t2b5
+ d1 d2 vdd vss

* bias and clock phases
xbias  ibias sabias nbias vdd vss bias
xphase clk_p clk_n duty0 duty1 phi1 phi1_b phi2 phi2_b lat1 lat2 vdd vss phase_gen

* sampler and sense amplifiers
xcore  vin phi1 phi1_b phi2 phi2_b lat1 lat2 sabias
+ t1a0 t1a1 t1a2 t1a3 t1a4 t1a5 t1b0 t1b1 t1b2 t1b3 t1b4 t1b5
+ t2a0 t2a1 t2a2 t2a3 t2a4 t2a5 t2b0 t2b1 t2b2 t2b3 t2b4 t2b5
+ o1p o1n o2p o2n vdd vss rx_core

* RZ to NRZ
xlatch1 o1p o1n d1 d1_b vdd vss sr_latch
xlatch2 o2p o2n d2 d2_b vdd vss sr_latch

* mean photocurrent sink
xloop  vin vin vset nbias phi1 phi1_b phi2 phi2_b vdd vss dc_loop

* wire loads
xcw1 phi1 vss cparasitic c=4f
xcw2 phi2 vss cparasitic c=4f
xcw3 d1   vss cparasitic c=2f
xcw4 d2   vss cparasitic c=2f
.ends rx
