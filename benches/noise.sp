Haadex noise: hold nodes, sense amplifier, sink and a poly resistor
* ----------------------------------------------------------------------------
* noise.sp: .noise runs behind the receiver's noise estimate
* ----------------------------------------------------------------------------
* ngspice's devices are silent in a transient, so every term here is a .noise
* analysis at a frozen operating point, and haadex.noise turns the spectra
* into rms values on vin.

.include benches/parts/photodiode.sp
.include benches/parts/controls.sp

.param imean=150u
.csparam supply={vdd}

* supplies and bias
vdd    vdd 0 {vdd}
vpd    vpd 0 {vpd}
ibias  vdd ibias 10u
vthi   thi 0 {vdd}
xbias  ibias sabias nbias vdd 0 bias

* ============================================================================
* Hold node in track mode
* ============================================================================
* The photodiode node is an ideal source here, so v1 sees the PMOS's own
* noise band-limited by the hold capacitance, which is kT/C in total. Both
* gates track, so v2 does not float.
vtrack track 0 dc 0.85 ac 1
vphi1  phi1   0 {vdd}
vphi1b phi1_b 0 0
vphi2  phi2   0 {vdd}
vphi2b phi2_b 0 0
xs     track phi1 phi1_b phi2 phi2_b v1 v2 vdd 0 sampler

* both sense-amplifier gates on the hold nodes, in reset
xload1 v1 v2 off sabias 0 0 0 0 0 thi 0 0 0 0 0 thi lo1p lo1n vdd 0 sense_amp
xload2 v2 v1 off sabias 0 0 0 0 0 thi 0 0 0 0 0 thi lo2p lo2n vdd 0 sense_amp
voff   off 0 0

* ============================================================================
* Sense amplifier in its integration phase
* ============================================================================
* The outputs are held at vdd, where they stay until the inner nodes have
* fallen by a threshold, so the latch devices act as cascodes and the held
* sources carry the input pair's noise current.
vsp    sp 0 dc 0.85 ac 1
vsn    sn 0 0.85
von    on 0 {vdd}
vhp    hp 0 {vdd}
vhn    hn 0 {vdd}
xsa    sp sn on sabias 0 0 0 0 0 thi 0 0 0 0 0 thi hp hn vdd 0 sense_amp
hsp    sense_p 0 vhp 1
hsn    sense_n 0 vhn 1

* free sense amplifier for the length of the integration phase
vlat   lat0 0 pulse(0 {vdd} 0.5n 40p 40p 1n 2n)
rlat   lat0 lat 100
xfree  sp sn lat sabias 0 0 0 0 0 thi 0 0 0 0 0 thi fp fn vdd 0 sense_amp

* ============================================================================
* Sink at the highest mean
* ============================================================================
* vin and the control node are held through 1 mohm, and a secant step on
* the control voltage brings the held current to zero, so the sink carries
* the light. The free loop's operating point fails to converge at slow_cold
* since the power-up clamp, and a held loop converges at every corner. The
* sink's current noise is read in vhold.
xpd    vpd node pat photodiode imean={imean} iswing=0
vpat   pat 0 0
xvset  vset vset_source
xloop  node node vset nbias phi1 phi1_b phi2 phi2_b vdd 0 dc_loop
vctrl  ctrl_hold 0 0.45
rctrl  ctrl_hold xloop.ctrl 1m
vhold  hold 0 dc 0.85 ac 1
rhold  hold node 1m
hsink  sense_sink 0 vhold 1

* ============================================================================
* Poly resistor, 10 kohm of rsil
* ============================================================================
vres   res_top 0 dc 0 ac 1
xres   res_top res_out 0 rsil w=0.5u l=714u
cres   res_out 0 1p

.control
set wr_vecnames
set wr_singlescale
set noisetotal = 0

* control voltage at which the held sink takes the light
op
let held_lo = i(vhold)
set held_lo = "$&held_lo"
alter vctrl dc = 0.46
op
let held_hi = i(vhold)
let ctrl_op = 0.45 - $held_lo*0.01/(held_hi - $held_lo)
set ctrl_op = "$&ctrl_op"
alter vctrl dc = $ctrl_op
op
let held_op = i(vhold)*1e9
let node_op = v(node)
echo "ctrl_op_v = $ctrl_op"
echo "node_op_v = $&node_op"
echo "held_op_na = $&held_op"

* hold node
* After each noise run its integrated plot is current and its spectrum is
* the previous plot; plot numbers count the operating points too.
noise v(v1) vtrack dec 20 1meg 1t
echo "hold_rms_v = $&onoise_total"
setplot previous
wrdata noise_hold.txt onoise_spectrum

* sense amplifier, input-referred
noise v(sense_p, sense_n) vsp dec 20 1meg 100g
setplot previous
wrdata noise_sense.txt inoise_spectrum

* sink current
noise v(sense_sink) vhold dec 20 1k 100g
setplot previous
wrdata noise_sink.txt onoise_spectrum

* rsil at 10 kohm
noise v(res_out) vres dec 20 1k 1g
echo "rsil_rms_v = $&onoise_total"
* integration window of the free sense amplifier
* Last, because its save list would leave the noise runs empty.
let vdd_half = supply/2
let inner_level = supply - 0.4
set vdd_half = "$&vdd_half"
set inner_level = "$&inner_level"
save v(lat) v(xfree.xp) v(xfree.xn)
tran 2p 1.5n
meas tran lat_mid when v(lat)=$vdd_half rise=1
meas tran inner_low when v(xfree.xp)=$inner_level fall=1
let window = inner_low - lat_mid
echo "window_s = $&window"
.endc
