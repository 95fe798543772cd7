Haadex sampler hold: held value against the input at the hold edge
* ----------------------------------------------------------------------------
* sampler_hold.sp: hold error of the sampler on the eight-bit-run ramp
* ----------------------------------------------------------------------------
* vin ramps at the 8 uA slope across the v2 hold near 8 ns and the v1 hold
* near 10 ns. Both sense amplifiers load the hold nodes and stay in reset.
* The step error is the held step v1 - v2 less the vin step between the two
* hold edges, so a pedestal common to both nodes drops out of it.

.include circuit/sampler.sp
.include circuit/sense_amp.sp
.include circuit/trim_bank.sp
.include benches/parts/photodiode.sp

.param start=0.69 inet=8u
.option method=gear reltol=1e-4

* supplies, sense-amplifier bias
vdd  vdd  0 {vdd}
ibs  vdd  bias 10u
xmbs bias bias 0 0 sg13_lv_nmos w=2u l=0.5u
vhi  hi   0 {vdd}

* phases from inverters like the phase generator's last stages
* phi_b rises one gate after its clock falls, phi falls one gate later.
vk1  k1 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
vk2  k2 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
xa1  phi1_b k1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xc1  phi1_b k1 0 0 sg13_lv_nmos w=2u l=0.13u
xe1  phi1 phi1_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xf1  phi1 phi1_b 0 0 sg13_lv_nmos w=1u l=0.13u
xa2  phi2_b k2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xc2  phi2_b k2 0 0 sg13_lv_nmos w=2u l=0.13u
xe2  phi2 phi2_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xf2  phi2 phi2_b 0 0 sg13_lv_nmos w=1u l=0.13u

* photodiode, held at the start level until the ramp begins at 6 ns
vpat pat 0 pwl(0 0 6n 0 6.05n 1)
xpd  vdd vin pat photodiode imean=0 iswing={inet}
bclp vin 0 i = time < 5.9n ? 1m*(v(vin) - {start}) : 0

* sampler and its two sense amplifiers, lat low
xs   vin phi1 phi1_b phi2 phi2_b v1 v2 vdd 0 sampler
xsa1 v1 v2 0 bias 0 0 0 0 0 hi 0 0 0 0 0 hi o1p o1n vdd 0 sense_amp
xsa2 v2 v1 0 bias 0 0 0 0 0 hi 0 0 0 0 0 hi o2p o2n vdd 0 sense_amp

* PMOS cut-off reference, vin - |Vth_p|
bcut cut 0 v = v(vin) - 0.47

.control
save vin v1 v2 phi1_b phi2_b cut
set worst = 0
set spread = 0
foreach lv 0.69 0.93
  alterparam start = $lv
  reset
  tran 5p 10.5n

  * hold edges: phi_b rising through vin - |Vth_p|
  meas tran th2 when v(phi2_b)=v(cut) rise=1 td=7.5n
  meas tran th1 when v(phi1_b)=v(cut) rise=1 td=9.5n
  meas tran in2 find v(vin) at=th2
  meas tran in1 find v(vin) at=th1
  let tr2 = th2 + 200p
  let tr1 = th1 + 200p
  meas tran held2 find v(v2) at=$&tr2
  meas tran held1 find v(v1) at=$&tr1
  let e1 = (held1 - in1)*1000
  let e2 = (held2 - in2)*1000
  let slope = (in1 - in2)/(th1 - th2)*1e-6
  echo "level $lv: v1 error $&e1 mV at $&in1 V, v2 error $&e2 mV at $&in2 V, slope $&slope mV/ns"
  let a1 = abs(e1)
  let a2 = abs(e2)
  let d = abs(e1 - e2)
  if a1 > $worst
    set worst = "$&a1"
  end
  if a2 > $worst
    set worst = "$&a2"
  end
  if d > $spread
    set spread = "$&d"
  end
end
echo "pedestal_mv = $worst"
echo "step_error_mv = $spread"
.endc
.end
