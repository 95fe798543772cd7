scres: effective value of the loop's SC resistor, floor path included
* ------------------------------------------------------------------
* scres.sp: effective value of the loop's SC resistor, floor path included
* ------------------------------------------------------------------

.include benches/parts/controls.sp

* A 1 Tohm shunt on every node, as in the loop benches, helps Newton find
* the operating point.
.option rshunt=1e12

.param ctrl_hold = 0.4
.param zero_hold = 0.3

* ==================================================================
* Loop with ctrl and the bottom plate of Cz driven
* ==================================================================
* The loop sees the SC resistor from zero to the floor follower's input,
* floor's own impedance included. vzero holds zero 50 mV either side of
* floor's operating point, floor is left to its follower, and the
* whole-period mean of vzero's current gives the resistance. ctrl is held
* at the ends of the corner's control range (5 and 180 uA of sink).
vvdd    vdd   0 {vdd}
iibias  vdd   ibias 10u
xclock  clk_p clk_n clock_pair
xduty   duty0 duty1 duty_word code=1
xvset   vset  vset_source
vvin    vin   0 0.85
vsnk    vin   snk 0
vctrl   xloop.ctrl 0 {ctrl_hold}
vzero   xloop.zero 0 {zero_hold}

xbias   ibias sabias nbias vdd 0 bias
xphase  clk_p clk_n duty0 duty1 phi1 phi1_b phi2 phi2_b lat1 lat2 vdd 0 phase_gen
xloop   vin snk vset nbias phi1 phi1_b phi2 phi2_b vdd 0 dc_loop

* phase loads in place of the sampler and the sense amplifiers
xcl1    phi1   0 cparasitic c=10f
xcl2    phi2   0 cparasitic c=10f
xcl3    phi1_b 0 cparasitic c=15f
xcl4    phi2_b 0 cparasitic c=15f
xcl5    lat1   0 cparasitic c=20f
xcl6    lat2   0 cparasitic c=20f
xsa     sabias 0 cparasitic c=20f

* drawn C_r, one of the two 34 fF capacitors, measured at this corner
vcref   cref  0 pwl(0 0 100n 1)
xcref   cref  0 cap_cmim w=4.76u l=4.76u

* ==================================================================
* Run and figures
* ==================================================================
.control
save i(vzero) i(vcref) v(xloop.ctrl) i(vsnk) v(xloop.floor)

* both capacitors of C_r and the ideal value
tran 1n 50n
let c_r     = i(vcref)
let c_r     = -2*c_r[length(c_r) - 1]/1e7
let r_ideal = 1/(250e6*c_r)
set r_ideal = "$&r_ideal"

* floor's operating point and the control range
dc vctrl 0.1 1.0 2m
let sweep = v(xloop.ctrl)
let sink  = i(vsnk)
foreach level 5u 180u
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
  set ctrl_$level = "$&bp"
end
op
let zh = v(xloop.floor) + 50m
let zl = v(xloop.floor) - 50m
set zero_high = "$&zh"
set zero_low  = "$&zl"

* effective value at each end of the control range, 50 mV either way
set worst = 0
foreach control $ctrl_5u $ctrl_180u
  alterparam ctrl_hold = $control
  alterparam zero_hold = $zero_high
  reset
  tran 50p 60n
  linearize i(vzero)
  let charge = integ(i(vzero))
  let current = (charge[1200] - charge[400])/40n
  set i_high = "$&current"
  alterparam zero_hold = $zero_low
  reset
  tran 50p 60n
  linearize i(vzero)
  let charge = integ(i(vzero))
  let current = (charge[1200] - charge[400])/40n
  let r_eff = 0.1/(current - $i_high)
  let error = 100*abs(r_eff/$r_ideal - 1)
  let r_kohm = r_eff/1e3
  echo "ctrl $control V: effective $&r_kohm kohm, $&error % from 1/(f C_r)"
  let worst = error + ($worst - error)*($worst gt error)
  set worst = "$&worst"
end
let r_ideal_kohm = $r_ideal/1e3
echo "r_ideal_kohm = $&r_ideal_kohm"
echo "scr_error_pct = $worst"
.endc

.end
