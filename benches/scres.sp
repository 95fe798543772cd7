scres: effective value of the loop's SC resistor
* ------------------------------------------------------------------
* scres.sp: effective value of the loop's SC resistor
* ------------------------------------------------------------------

.include benches/parts/controls.sp

* A 1 Tohm shunt on every node, as in the loop benches, helps Newton find
* the operating point.
.option rshunt=1e12

* ==================================================================
* Loop with ctrl and the SC resistor driven
* ==================================================================
* The resistor sits between zero and floor. vzero forces 50 mV across it
* in both directions at each ctrl voltage, and the whole-period mean of
* its current gives the effective value.
vvdd    vdd   0 {vdd}
iibias  vdd   ibias 10u
xclock  clk_p clk_n clock_pair
xduty   duty0 duty1 duty_word code=1
xvset   vset  vset_source
vvin    vin   0 0.85
vsnk    vin   snk 0
vctrl   xloop.ctrl 0 0.4
vzero   xloop.zero xloop.floor 50m

xbias   ibias sabias nbias vdd 0 bias
xphase  clk_p clk_n duty0 duty1 phi1 phi1_b phi2 phi2_b lat1 lat2 vdd 0 phase_gen
xloop   vin snk vset nbias phi1 phi2 vdd 0 dc_loop

* phase loads in place of the sampler and the sense amplifiers
xcl1    phi1   0 cparasitic c=10f
xcl2    phi2   0 cparasitic c=10f
xcl3    phi1_b 0 cparasitic c=15f
xcl4    phi2_b 0 cparasitic c=15f
xcl5    lat1   0 cparasitic c=20f
xcl6    lat2   0 cparasitic c=20f
xsa     sabias 0 cparasitic c=20f

* drawn C_r, measured at this corner
vcref   cref  0 pwl(0 0 100n 1)
xcref   cref  0 cap_cmim w=6.7u l=6.7u

* ==================================================================
* Run and figures
* ==================================================================
.control

* C_r and the ideal value
tran 1n 50n
let c_r     = i(vcref)
let c_r     = -c_r[length(c_r) - 1]/1e7
let r_ideal = 1/(250e6*c_r)
set r_ideal = $&r_ideal

* effective value at each ctrl voltage
set worst = 0
foreach control 0.2 0.4 0.6 0.8
  alter vctrl dc = $control
  alter vzero dc = 50m
  tran 50p 60n
  linearize i(vzero)
  let charge = integ(i(vzero))
  let current = (charge[1200] - charge[400])/40n
  set i_high = $&current
  alter vzero dc = -50m
  tran 50p 60n
  linearize i(vzero)
  let charge = integ(i(vzero))
  let current = (charge[1200] - charge[400])/40n
  let r_eff = 0.1/(current - $i_high)
  let error = 100*abs(r_eff/$r_ideal - 1)
  let worst = error + ($worst - error)*($worst gt error)
  set worst = $&worst
end
echo "scr_error_pct = $worst"
.endc

.end
