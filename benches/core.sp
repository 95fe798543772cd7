Haadex core: decision path on the photodiode, alternating eight-bit runs
* ------------------------------------------------------------------
* core.sp: decision path bench on the photodiode model
* ------------------------------------------------------------------
* Bit edges sit on the hold edges (clk_p or clk_n falling plus talign).
* The mean is sunk by an ideal bench source, so no loop holds vin and
* the pattern starts with a four-bit half run to centre vin on 0.85 V.

.include circuit/rx_core.sp
.include benches/parts/photodiode.sp

.param imean=80u iswing=6u talign=52p
.param tbit=2n tedge=100p
.option method=gear reltol=1e-4

* supplies and clocks, one supply per block for the power split
vdd  vdd  0 {vdd}
vdpg vdpg 0 {vdd}
vdrx vdrx 0 {vdd}
vdsr vdsr 0 {vdd}
vpd  vpd  0 {vpd}
vcp  cp0  0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
vcn  cn0  0 pulse({vdd} 0 0 50p 50p 1.95n 4n)
rcp  cp0  clk_p 200
rcn  cn0  clk_n 200
vd0  duty0 0 {vdd}
vd1  duty1 0 {vdd}

* sense-amplifier bias, one 2u/0.5u unit at 10 uA
ibs  vdd  bias 10u
xmbs bias bias 0 0 sg13_lv_nmos w=2u l=0.5u

* trim pins at mid-scale
vhi  hi 0 {vdd}

* photodiode and mean sink
vpat pat  0 pulse(1 -1 {2.025n+talign+6n-tedge/2} {tedge} {tedge} {8*tbit-tedge} {16*tbit})
xpd  vpd  vin pat photodiode imean={imean} iswing={iswing}
isk  vin  0   {imean}

* decision path
xpg clk_p clk_n duty0 duty1 phi1 phi1_b phi2 phi2_b lat1 lat2 vdpg 0 phase_gen
xc  vin phi1 phi1_b phi2 phi2_b lat1 lat2 bias
+   0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi 0 0 0 0 0 hi
+   o1p o1n o2p o2n vdrx 0 rx_core
xl1 o1p o1n d1 d1b vdsr 0 sr_latch
xl2 o2p o2n d2 d2b vdsr 0 sr_latch

* data loads, one inverter each
xi1p q1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi1n q1 d1 0   0   sg13_lv_nmos w=0.3u l=0.13u
xi2p q2 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi2n q2 d2 0   0   sg13_lv_nmos w=0.3u l=0.13u

.ic v(vin)=0.85 v(xc.v1)=0.85 v(xc.v2)=0.85 v(d1)=0 v(d1b)={vdd} v(d2)=0 v(d2b)={vdd} v(lat1)=0 v(lat2)={vdd}

.control
save vin d1 d2 clk_p phi1_b phi2_b lat1 lat2 vdd vdpg#branch vdrx#branch vdsr#branch
set minstep = 0
foreach sw 6u 1.5u 0.5u 0.2u
  alterparam iswing = $sw
  reset
  tran 5p 141n

  * timing and power, counted window only
  if $sw eq 6u
    let half = v(vdd)[0]/2
    let vhold = 1.01 - 0.47
    meas tran tck when v(clk_p)=$&half fall=1 td=60n
    meas tran thd when v(phi1_b)=$&vhold rise=1 td=60n
    meas tran tl1 when v(lat1)=$&half rise=1 td=60n
    meas tran tl2 when v(lat2)=$&half fall=1 td=60n
    meas tran tp2 when v(phi2_b)=$&half fall=1 td=60n
    meas tran td1 when v(d1)=$&half cross=1 td=60n
    let tedge = 2.025n + 4n*floor((td1 - 2.025n)/4n)
    meas tran ipg avg vdpg#branch from=20n to=132n
    meas tran irx avg vdrx#branch from=20n to=132n
    meas tran isr avg vdsr#branch from=20n to=132n
    let hold_ps = (thd - tck)*1e12
    let lat1_ps = (tl1 - thd)*1e12
    let lat2_ps = (tl2 - thd)*1e12
    let nonoverlap_ps = (tp2 - thd)*1e12
    let decide_ps = (td1 - tedge)*1e12 - hold_ps - lat1_ps
    let latency_ps = (td1 - tedge)*1e12
    let power_phase_gen_uw = -ipg*v(vdd)[0]*1e6
    let power_rx_core_uw = -irx*v(vdd)[0]*1e6
    let power_sr_latch_uw = -isr*v(vdd)[0]*1e6
    let power_uw = power_phase_gen_uw + power_rx_core_uw + power_sr_latch_uw
    echo "hold_ps = $&hold_ps"
    echo "lat1_after_hold_ps = $&lat1_ps"
    echo "lat2_after_hold_ps = $&lat2_ps"
    echo "nonoverlap_ps = $&nonoverlap_ps"
    echo "lat_to_d_ps = $&decide_ps"
    echo "latency_ps = $&latency_ps"
    echo "power_phase_gen_uw = $&power_phase_gen_uw"
    echo "power_rx_core_uw = $&power_rx_core_uw"
    echo "power_sr_latch_uw = $&power_sr_latch_uw"
    echo "power_uw = $&power_uw"
  end

  * bit k ends at hold edge k; even k are decided by sense amplifier 1
  linearize vin d1 d2
  let th0 = 2.025n + 52p
  let errors = 0
  let k = 4
  while k < 68
    let i = floor((th0 + k*2n + 2.5n)/5p)
    let want = floor((k-4)/8) - 2*floor((k-4)/16)
    if k - 2*floor(k/2) = 0
      let got = v(d1)[i] gt 0.6
    else
      let got = v(d2)[i] gt 0.6
    end
    if got ne want
      let errors = errors + 1
    end
    let k = k + 1
  end
  let ia = floor((th0 + 3*2n)/5p)
  let ib = floor((th0 + 11*2n)/5p)
  let step_mv = abs(v(vin)[ia] - v(vin)[ib])/8*1000
  echo "run at iswing $sw: $&errors wrong bits, step $&step_mv mV"
  if $sw eq 6u
    echo "errors = $&errors"
    echo "step_6u_mv = $&step_mv"
  end
  if errors = 0
    set minstep = "$&step_mv"
  end
  destroy all
end
echo "min_step_mv = $minstep"
.endc
.end
