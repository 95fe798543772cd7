leak: vin - vset at which the loop's control node takes no current
* ------------------------------------------------------------------
* leak.sp: vin - vset at which the control node's current is zero
* ------------------------------------------------------------------

.include benches/parts/controls.sp

* A 1 Tohm shunt on every node, as in the loop benches, helps Newton find
* the operating point.
.option rshunt=1e12

.param ctrl_hold=0.4

* ==================================================================
* Loop with ctrl and the filter held
* ==================================================================
* ctrl is held by vctrl and the bottom plate of Cz by vzero, so no current
* flows in Cz and the SC resistor carries none into ctrl. The current that
* vctrl takes is everything that flows into the control node: the OTA's
* output, the slew-boost mirrors and the junctions. vin steps about vset
* after 240 ns, in which the constant-gm reference settles from its
* operating point, then to 80 mV either side for the OTA's output range.
vvdd    vdd   0 {vdd}

* bench phases, 50 ps edges and 0.45 ns of non-overlap as from phase_gen at
* typ: phi2 is high at t = 0, phi1 tracks from 1.45 to 3 ns in each 4 ns,
* and the complements switch 20 ps earlier
vphi1   phi1  0 pulse(0 {vdd} 1.45n 50p 50p 1.5n 4n)
vphi2   phi2  0 pulse({vdd} 0 1n 50p 50p 2.45n 4n)
vphi1b  phi1_b 0 pulse({vdd} 0 1.43n 50p 50p 1.54n 4n)
vphi2b  phi2_b 0 pulse(0 {vdd} 0.98n 50p 50p 2.49n 4n)
iibias  vdd   ibias 10u
xvset   vset  vset_source
vvin    vin   0 pwl(0 0.84 240n 0.84 241n 0.85 300n 0.85 301n 0.86 360n 0.86 361n 0.93 420n 0.93 421n 0.77)
vsnk    vin   snk 0
vctrl   xloop.ctrl 0 {ctrl_hold}
vzero   xloop.zero 0 0.3

xbias   ibias sabias nbias vdd 0 bias
xloop   vin snk vset nbias phi1 phi1_b phi2 phi2_b vdd 0 dc_loop

xsa     sabias 0 cparasitic c=20f

* ==================================================================
* Run and figures
* ==================================================================
* The control voltages of 10 and 150 uA of sink come from a DC sweep with
* the phases static. At each, the current into ctrl is averaged over the
* last 40 ns (10 clock periods) of each vin level, and its zero is
* interpolated between the levels 10 mV either side of vset.
.control
save v(vin) v(vset) i(vctrl) i(vsnk) v(xloop.ctrl)

* control voltages of 10 and 150 uA
alter vvin dc = 0.85
dc vctrl 0.1 1.0 2m
let sweep = v(xloop.ctrl)
let sink  = i(vsnk)
foreach level 10u 150u
  let k = 1
  let bp = 0
  while k < length(sink)
    if bp = 0
      if sink[k] >= $level
        let bp = sweep[k-1] + ($level - sink[k-1])/(sink[k] - sink[k-1])*(sweep[k] - sweep[k-1])
      end
    end
    let k = k + 1
  end
  set hold_$level = "$&bp"
end

set worst = 0
foreach level 10u 150u
  if $level = 10u
    set hold = $hold_10u
  else
    set hold = $hold_150u
  end
  alterparam ctrl_hold = $hold
  reset
  tran 0.1n 480n
  let into = i(vctrl)
  meas tran i_lo avg into from=200n to=240n
  meas tran i_mid avg into from=260n to=300n
  meas tran i_hi avg into from=320n to=360n
  meas tran i_top avg into from=380n to=420n
  meas tran i_bot avg into from=440n to=480n
  meas tran v_lo avg v(vin) from=200n to=240n
  meas tran v_hi avg v(vin) from=320n to=360n
  meas tran s_mid avg v(vset) from=260n to=300n
  let d_lo = v_lo - s_mid
  let d_hi = v_hi - s_mid
  let gm = (i_hi - i_lo)/(d_hi - d_lo)
  let cross_mv = 1e3*(d_lo - i_lo/gm)
  let gm_us = gm*1e6
  let balance_na = i_mid*1e9
  let range_na = (i_top - i_bot)/2*1e9
  echo "at $level, ctrl $hold V: OTA gm $&gm_us uS, balance $&balance_na nA, range $&range_na nA, zero current at $&cross_mv mV"
  let worst = abs(cross_mv) + ($worst - abs(cross_mv))*($worst gt abs(cross_mv))
  set worst = "$&worst"
end
echo "leak_offset_mv = $worst"
.endc

.end
