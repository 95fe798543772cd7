Haadex kick: held step and comparator threshold against level and lat timing
* ------------------------------------------------------------------
* kick.sp: sampler kickback and hold-step bench
* ------------------------------------------------------------------
* The photodiode integrates a current that starts at 7 ns, so vin ramps at
* the eight-bit-run slope across the v2 hold at 8 ns and the v1 hold at
* 10 ns. The step held for sense amplifier 1 is read at 0.72 and 0.98 V.
* The threshold is then bisected on the current with lat from phase_gen,
* and with bench lat sources that repeat its edges on time and 200 ps late.
* Each hold edge is the time phi_b rises through vin less the sampling
* PMOS's own |Vth| at the corner, and thresholds are vin steps between
* the two hold edges.

.include circuit/rx_core.sp
.include benches/parts/photodiode.sp

.param inet=8u level=0.72 start=0.63 bench_lat=0 tl1=0.2n tl2=0.25n
.option method=gear reltol=1e-4

* supplies and clocks
vdd  vdd  0 {vdd}
vpd  vpd  0 {vpd}
vcp  cp0  0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
vcn  cn0  0 pulse({vdd} 0 0 50p 50p 1.95n 4n)
rcp  cp0  clk_p 200
rcn  cn0  clk_n 200
vd0  duty0 0 {vdd}
vd1  duty1 0 {vdd}

* sense-amplifier bias
ibs  vdd  bias 10u
xmbs bias bias 0 0 sg13_lv_nmos w=2u l=0.5u
vhi  hi 0 {vdd}

* hold-edge level, vin less |Vgs| of a replica of the sampling PMOS at
* 100 nA a square
brep rs   0 v = v(vin)
xrep rs   cut cut vdd sg13_lv_pmos w=4u l=0.13u
irep cut  0 3.1u

* photodiode with a net current from 7 ns on
* The hold nodes pump charge into vin, so a 1 kohm bench clamp holds vin
* at the start level until the ramp begins.
vpat pat  0 pwl(0 0 7n 0 7.1n 1)
xpd  vpd  vin pat photodiode imean=0 iswing={inet}
bclp vin  0 i = time < 6.9n ? 1m*(v(vin) - {start}) : 0

* lat from phase_gen, or from bench sources with 40 ps edges
* tl1 and tl2 are the lat1 rising and lat2 falling edges after clk_p falls.
xpg clk_p clk_n duty0 duty1 phi1 phi1_b phi2 phi2_b lat1 lat2 vdd 0 phase_gen
rg1  lat1 la1 {bench_lat ? 1e12 : 1m}
rg2  lat2 la2 {bench_lat ? 1e12 : 1m}
vb1  lb1 0 pulse(0 {vdd} {2.025n+tl1-20p} 40p 40p 1.96n 4n)
vb2  lb2 0 pulse({vdd} 0 {2.025n+tl2-20p} 40p 40p 1.96n 4n)
rb1  lb1 la1 {bench_lat ? 100 : 1e12}
rb2  lb2 la2 {bench_lat ? 100 : 1e12}

xc  vin phi1 phi1_b phi2 phi2_b la1 la2 bias
+   0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi
+   o1p o1n o2p o2n vdd 0 rx_core
xl1 o1p o1n d1 d1b vdd 0 sr_latch
xl2 o2p o2n d2 d2b vdd 0 sr_latch

.ic v(vin)={start} v(xc.v1)={start} v(xc.v2)={start} v(d1)=0 v(d1b)={vdd} v(d2)=0 v(d2b)={vdd} v(lat1)=0 v(lat2)={vdd}

.control
save vin cut clk_p phi1_b phi2_b la1 la2 o1p o1n xc.v1 xc.v2 vdd

* held step at the v1 hold near 10 ns, ramp centred on each level
let slope = 8u/490f
foreach lv 0.72 0.98

  let st = $lv - slope*2.03n
  alterparam start = $&st
  alterparam inet = 8u
  reset
  tran 5p 11.5n
  let half = v(vdd)[0]/2
  set halfv = "$&half"
  meas tran tl when v(la1)=$halfv rise=1 td=9.5n
  meas tran v1 find v(xc.v1) at=$&tl
  meas tran v2 find v(xc.v2) at=$&tl
  meas tran th1 when v(phi1_b)=v(cut) rise=1 td=9.5n
  meas tran th2 when v(phi2_b)=v(cut) rise=1 td=7.5n
  meas tran vin1 find v(vin) at=$&th1
  meas tran vin2 find v(vin) at=$&th2
  let ramp = (vin1 - vin2)*1000
  let held = (v1 - v2)*1000
  let level = (v1 + v2)/2
  echo "held step at $lv: $&held mV, vin step $&ramp mV, hold nodes at $&level V"
  if $lv = 0.72
    set step_lo = "$&held"
  else
    set step_hi = "$&held"
  end
  meas tran tck when v(clk_p)=$halfv fall=1 td=9.5n
  meas tran tr1 when v(la1)=$halfv rise=1 td=9.5n
  meas tran tf2 when v(la2)=$halfv fall=1 td=9.5n
  let d1 = tr1 - tck
  let d2 = tf2 - tck
  set lat1_at = "$&d1"
  set lat2_at = "$&d2"
end
echo "step_lo_mv = $step_lo"
echo "step_hi_mv = $step_hi"
let spread = abs($step_hi - $step_lo)
echo "step_spread_mv = $&spread"

* threshold at 0.98 V, on time and with lat 200 ps late
alterparam start = 0.98
foreach mode 0 1 2
  if $mode = 0
    alterparam bench_lat = 0
  else
    alterparam bench_lat = 1
    let a1 = $lat1_at + ($mode - 1)*200p
    let a2 = $lat2_at + ($mode - 1)*200p
    alterparam tl1 = $&a1
    alterparam tl2 = $&a2
  end
  set lo = -3u
  set hi = 3u
  repeat 10
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alterparam inet = $midv
    reset
    tran 5p 11.6n
    meas tran tl when v(la1)=$halfv rise=1 td=9.5n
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
  echo "threshold mode $mode: $heldv mV held, $inputv mV on vin"
  if $mode = 0
    set th0 = "$heldv"
    set in0 = "$inputv"
  end
  if $mode = 1
    set th1 = "$heldv"
    set in1 = "$inputv"
  end
  if $mode = 2
    set th2 = "$heldv"
    set in2 = "$inputv"
  end
end
* The row reads the thresholds as vin steps. The held difference at lat1's
* rise is printed beside them, but it is taken before the kicks that land
* on the hold nodes during the decision, so it leaves their effect out.
let shift = abs($in2 - $in1)
let own = abs($in1 - $in0)
let held_shift = abs($th2 - $th1)
echo "threshold_mv = $in0"
echo "bench_lat_error_mv = $&own"
echo "threshold_shift_mv = $&shift"
echo "threshold_held_mv = $th0"
echo "threshold_held_shift_mv = $&held_shift"
.endc
.end
