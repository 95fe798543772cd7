Haadex sense amplifier decision: time to decide a 1 mV held difference
* ----------------------------------------------------------------------------
* sense_amp_decision.sp: decision time of the sense amplifier on 1 mV
* ----------------------------------------------------------------------------
* The sampler holds v2 at the level near 0.4 ns and v1 1 mV away near
* 0.8 ns, then lat1 rises at 1 ns. The second amplifier stays in reset on
* the same hold nodes, as in rx_core, and an SR latch loads the outputs.
* The decision is the time from lat1 crossing half supply to the outputs
* parting by half supply. Both trim codes stay at mid-scale.
*
* The hold pedestals differ by 0.6 to 2.5 mV with the input level, so a 1 mV
* input step is not 1 mV held. At each level two runs (no step and a 1 mV
* step) give the held difference and its gain, and the decision runs step the
* input so that v1 - v2 is +1 mV and -1 mV just before lat1 rises.

.include circuit/sampler.sp
.include circuit/sense_amp.sp
.include circuit/trim_bank.sp
.include circuit/sr_latch.sp

.param level=0.72 diff=1m
.option method=gear reltol=1e-4

* supplies, tail bias
vdd  vdd  0 {vdd}
ibs  vdd  bias 10u
xmbs bias bias 0 0 sg13_lv_nmos w=2u l=0.5u
vhi  hi   0 {vdd}

* input, 1 mV step between the two hold edges
vin  vs 0 pwl(0 {level} 0.55n {level} 0.6n {level + diff})
rin  vs vin 500

* phases and lat1 from inverters like the phase generator's last stages
vk1  k1 0 pwl(0 {vdd} 0.75n {vdd} 0.8n 0)
vk2  k2 0 pwl(0 {vdd} 0.35n {vdd} 0.4n 0)
vk3  k3 0 pwl(0 0 0.95n 0 1n {vdd})
xa1  phi1_b k1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xc1  phi1_b k1 0 0 sg13_lv_nmos w=2u l=0.13u
xe1  phi1 phi1_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xf1  phi1 phi1_b 0 0 sg13_lv_nmos w=1u l=0.13u
xa2  phi2_b k2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xc2  phi2_b k2 0 0 sg13_lv_nmos w=2u l=0.13u
xe2  phi2 phi2_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xf2  phi2 phi2_b 0 0 sg13_lv_nmos w=1u l=0.13u
xl1p lb k3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xl1n lb k3 0 0 sg13_lv_nmos w=1u l=0.13u
xl2p lat lb vdd vdd sg13_lv_pmos w=4u l=0.13u
xl2n lat lb 0 0 sg13_lv_nmos w=2u l=0.13u

* sampler, the deciding amplifier and the one in reset
xs   vin phi1 phi1_b phi2 phi2_b v1 v2 vdd 0 sampler
xsa  v1 v2 lat bias 0 0 0 0 0 hi 0 0 0 0 0 hi outp outn vdd 0 sense_amp
xsb  v2 v1 0 bias 0 0 0 0 0 hi 0 0 0 0 0 hi o2p o2n vdd 0 sense_amp
xsr  outp outn d db vdd 0 sr_latch

.control
save lat outp outn v1 v2
set worst = 0
set wrong = 0
foreach lv 0.72 0.98

  * held difference without a step and with a 1 mV step
  alterparam level = $lv
  alterparam diff = 0
  reset
  tran 2p 1n
  meas tran base1 find v(v1) at=0.94n
  meas tran base2 find v(v2) at=0.94n
  let held0 = base1 - base2
  set held0 = "$&held0"
  alterparam diff = 1m
  reset
  tran 2p 1n
  meas tran step1 find v(v1) at=0.94n
  meas tran step2 find v(v2) at=0.94n
  let gain = (step1 - step2 - $held0) / 1m
  set gain = "$&gain"
  let held0_mv = $held0 * 1e3
  echo "level $lv: held difference $&held0_mv mV without a step, gain $gain"

  * Vectors belong to the plot of their run, so the values carry over as variables.
  foreach sg 1 -1
    let d = ($sg * 1m - $held0) / $gain
    alterparam diff = $&d
    reset
    tran 2p 5n
    meas tran held1 find v(v1) at=0.94n
    meas tran held2 find v(v2) at=0.94n
    let held_mv = (held1 - held2) * 1e3
    let half = v(vdd)[0]/2
    meas tran tlat when v(lat)=$&half rise=1 td=0.9n
    let apart = abs(v(outp) - v(outn))
    meas tran tdec when apart=$&half rise=1 td=0.9n
    meas tran final find v(outp) at=4.9n
    let t = (tdec - tlat)*1e9
    echo "level $lv, held $&held_mv mV: decision in $&t ns"
    if t > $worst
      set worst = "$&t"
    end

    * outp falls when v1 is above v2
    let prod = (final - half) * $sg
    if prod > 0
      let w = $wrong + 1
      set wrong = "$&w"
    end
  end
end
echo "decision_ns = $worst"
echo "wrong_decisions = $wrong"
.endc
.end
