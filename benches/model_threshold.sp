Haadex model threshold: the sense amplifiers in the core at vset, mid-scale trim
* ----------------------------------------------------------------------------
* model_threshold.sp: in-circuit comparator threshold and kick at vset
* ----------------------------------------------------------------------------
* As benches/kick.sp, at 0.85 V and with lat from phase_gen only. The
* photodiode integrates a net current from 7 ns on, so vin ramps across the
* v2 hold near 8 ns, the v1 hold near 10 ns and the v2 hold near 12 ns.
* haadex.model adds the control section that bisects the current at which
* one sense amplifier flips, sense amplifier 1 on the holds at 8 and 10 ns
* and sense amplifier 2 on those at 10 and 12 ns.

.include circuit/rx_core.sp
.include benches/parts/photodiode.sp

.param inet=0 start=0.85
.option method=gear reltol=1e-4

* supplies and clocks
vdd  vdd  0 {vdd}
vpd  vpd  0 {vpd}
vcp  cp0  0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
vcn  cn0  0 pulse({vdd} 0 0 50p 50p 1.95n 4n)
rcp  cp0  clk_p 200
rcn  cn0  clk_n 200
vd0  duty0 0 {vdd}
vd1  duty1 0 0

* sense-amplifier bias
ibs  vdd  bias 10u
xmbs bias bias 0 0 sg13_lv_nmos w=2u l=0.5u
vhi  hi 0 {vdd}

* hold-edge level, vin less |Vgs| of a replica of the sampling PMOS
brep rs   0 v = v(vin)
xrep rs   cut cut vdd sg13_lv_pmos w=4u l=0.13u
irep cut  0 3.1u

* photodiode with a net current from 7 ns on, clamped to the start level before
vpat pat  0 pwl(0 0 7n 0 7.1n 1)
xpd  vpd  vin pat photodiode imean=0 iswing={inet}
bclp vin  0 i = time < 6.9n ? 1m*(v(vin) - {start}) : 0

* core at mid-scale trim, SR latches as loads
xpg clk_p clk_n duty0 duty1 phi1 phi1_b phi2 phi2_b lat1 lat2 vdd 0 phase_gen
xc  vin phi1 phi1_b phi2 phi2_b lat1 lat2 bias
+   0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi
+   o1p o1n o2p o2n vdd 0 rx_core
xl1 o1p o1n d1 d1b vdd 0 sr_latch
xl2 o2p o2n d2 d2b vdd 0 sr_latch

.ic v(vin)={start} v(xc.v1)={start} v(xc.v2)={start} v(d1)=0 v(d1b)={vdd} v(d2)=0 v(d2b)={vdd} v(lat1)=0 v(lat2)={vdd}

.end
