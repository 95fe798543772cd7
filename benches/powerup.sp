powerup: DC loop start-up with 80 uA of light
* ------------------------------------------------------------------
* powerup.sp: DC loop start-up with 80 uA of light
* ------------------------------------------------------------------

.include benches/parts/photodiode.sp
.include benches/parts/controls.sp
.include circuit/rx_core.sp

* Newton needs a 1 Tohm shunt on every node to find the operating point
* of the loop together with the comparators. Without it ngspice falls back
* to a transient operating point that leaves vin up to 0.25 V off vset.
* The loop decks run at reltol=1e-3 and trtol=20 with a 1 ns step
* ceiling (doc/loop_time.rst).
.option rshunt=1e12 reltol=1e-3 trtol=20

* The run's own imean and tramp (make powerup-sweep) win over these, because
* signoff repeats its parameters after the deck.
.param imean = 80u
.param tramp = 10n
.csparam tramp = {tramp}

* ==================================================================
* Supplies
* ==================================================================
* The supply, the photodiode bias, the bias current and the clock
* amplitude all ramp together over tramp.
vvdd    vdd  0 pwl(0 0 {tramp} {vdd})
vvpd    vpd  0 pwl(0 0 {tramp} {vpd})
iibias  vdd  ibias pwl(0 0 {tramp} 10u)

* clock pair
vunit_p unit_p 0 pulse(0 1 1n 50p 50p 1.95n 4n)
vunit_n unit_n 0 pulse(1 0 1n 50p 50p 1.95n 4n)
bclk_p  src_p 0 v = v(vdd) * v(unit_p)
bclk_n  src_n 0 v = v(vdd) * v(unit_n)
rclk_p  src_p clk_p 200
rclk_n  src_n clk_n 200

* ==================================================================
* Receiver, loop deck
* ==================================================================
vpat    pat 0 0
xpd     vpd vin pat photodiode imean={imean} iswing=0
xvset   vset vset_source
xduty   duty0 duty1 duty_word code=1
xtrim1a t1a0 t1a1 t1a2 t1a3 t1a4 t1a5 trim_word code=32
xtrim1b t1b0 t1b1 t1b2 t1b3 t1b4 t1b5 trim_word code=32
xtrim2a t2a0 t2a1 t2a2 t2a3 t2a4 t2a5 trim_word code=32
xtrim2b t2b0 t2b1 t2b2 t2b3 t2b4 t2b5 trim_word code=32

xbias   ibias sabias nbias vdd 0 bias
xphase  clk_p clk_n duty0 duty1 phi1 phi1_b phi2 phi2_b lat1 lat2 vdd 0 phase_gen
vlatoff latoff 0 0
xcore   vin phi1 phi1_b phi2 phi2_b latoff latoff sabias
+ t1a0 t1a1 t1a2 t1a3 t1a4 t1a5 t1b0 t1b1 t1b2 t1b3 t1b4 t1b5
+ t2a0 t2a1 t2a2 t2a3 t2a4 t2a5 t2b0 t2b1 t2b2 t2b3 t2b4 t2b5
+ o1p o1n o2p o2n vdd 0 rx_core
vsnk    vin snk 0
xloop   vin snk vset nbias phi1 phi1_b phi2 phi2_b vdd 0 dc_loop

* The sense amplifiers are held in reset (lat low): their gates stay on
* the hold nodes, and 20 fF on each lat line stands for their lat loads.
* No latches in the loop deck.
xcl1    lat1 0 cparasitic c=20f
xcl2    lat2 0 cparasitic c=20f
xco1p   o1p 0 cparasitic c=2f
xco1n   o1n 0 cparasitic c=2f
xco2p   o2p 0 cparasitic c=2f
xco2n   o2n 0 cparasitic c=2f

* ==================================================================
* Run and figures
* ==================================================================
* Sink current is averaged over whole clock periods from the event, the
* final level over the last 7 periods of the record. vin_max_v is the
* highest vin after the supply ramp, and vin_over_vdd_mv its height
* above the supply, which must stay under 300 mV so that the wells of the
* PMOS sources on vin stay reverse biased.
.control
set wr_vecnames
set wr_singlescale
save v(vin) v(vset) i(vsnk) @b.xpd.bphoto[i] v(vdd)
tran 1n 3.03u
meas tran vin_max_v max v(vin) from=$&tramp to=3.03u
let vin_over_vdd_mv = (vin_max_v - v(vdd)[length(v(vdd))-1])*1e3
echo "vin_over_vdd_mv = $&vin_over_vdd_mv"
wrdata loop.txt v(vin) v(vset) i(vsnk) @b.xpd.bphoto[i] v(vdd)
.endc

.end
