Haadex model threshold: sense amplifier 1 in the core at vset, mid-scale trim
* ----------------------------------------------------------------------------
* model_threshold.sp: in-circuit comparator threshold and kick at vset
* ----------------------------------------------------------------------------
* As benches/kick.sp, at 0.85 V and with lat from phase_gen only. The
* photodiode integrates a net current from 7 ns on, so vin ramps across the
* v2 hold near 8 ns and the v1 hold near 10 ns, and the current at which
* sense amplifier 1 flips is bisected. The threshold is printed as the vin
* step between the two hold edges and as the held difference at lat1's
* rise, which is taken before the kicks that land during the decision.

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

.control
save vin cut phi1_b phi2_b lat1 o1p o1n xc.v1 xc.v2 vdd
set lo = -3u
set hi = 3u
repeat 7
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam inet = $midv
  reset
  tran 5p 11.6n
  let half = v(vdd)[0]/2
  set halfv = "$&half"
  meas tran tl when v(lat1)=$halfv rise=1 td=9.5n
  meas tran v1 find v(xc.v1) at=$&tl
  meas tran v2 find v(xc.v2) at=$&tl
  meas tran op find v(o1p) at=11.55n
  meas tran on find v(o1n) at=11.55n
  meas tran tc1 when v(phi1_b)=v(cut) rise=1 td=9.5n
  meas tran tc2 when v(phi2_b)=v(cut) rise=1 td=7.5n
  meas tran vc1 find v(vin) at=$&tc1
  meas tran vc2 find v(vin) at=$&tc2
  let held = (v1 - v2)*1000
  let input = (vc1 - vc2)*1000
  set heldv = "$&held"
  set inputv = "$&input"
  if op lt on
    set hi = "$midv"
  else
    set lo = "$midv"
  end
end
* a threshold that the window does not hold voids the run
let edge = (abs($lo + 3u) lt 1e-12) or (abs($hi - 3u) lt 1e-12)
if edge
  echo "error: the threshold lies outside the bisection window"
end
echo "threshold_mv = $inputv"
echo "threshold_held_mv = $heldv"
.endc
.end
