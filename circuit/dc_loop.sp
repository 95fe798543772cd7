* ------------------------------------------------------------------
* dc_loop.sp: type-2 loop that sinks the mean photocurrent
* ------------------------------------------------------------------
* Cz sits between ctrl and the node zero, and the switched-capacitor
* resistor ties zero to the floor replica. The switches therefore stay at
* the floor voltage (0.26 V at typical) with full overdrive whatever ctrl
* does, and at power-up the empty Cz puts ctrl straight onto the bottom of
* the sink range.

.subckt dc_loop vin sink vset nbias phi1 phi2 vdd vss

* ==================================================================
* Bias
* ==================================================================
* nbias is the gate of a 10 uA diode W=2u L=0.5u (5 uA per um of W).
xmpr  pbias nbias vss   vss sg13_lv_nmos w=0.4u  l=0.5u  $ 2 uA reference for the PMOS side
xmpb  pbias pbias vdd   vdd sg13_lv_pmos w=2u    l=1u    $ 1 uA per um of W at L=1u

* ==================================================================
* Level-shift followers
* ==================================================================
xmfi  vdd   vin   vin_shift  vss sg13_lv_nmos w=4u   l=1u    $ 0.34 V shift at 4 uA, small gate load on vin
xmfs  vdd   vset  vset_shift vss sg13_lv_nmos w=4u   l=1u    $ matched to xmfi
xmfic vin_shift  nbias vss vss sg13_lv_nmos w=0.8u l=0.5u    $ 4 uA
xmfsc vset_shift nbias vss vss sg13_lv_nmos w=0.8u l=0.5u    $ 4 uA, matched to xmfic

* ==================================================================
* OTA, PMOS input
* ==================================================================
* Three weak-inversion pairs, the outer two offset by about 0.1 V through
* a 15:1 width ratio, widen the linear range so that a 10 % mean step
* stays nearly linear. The outputs are divided by about 20 to bring the
* transconductance down to about 0.25 uS. Both outputs are cascoded,
* since over the ctrl range their drain voltages would otherwise move the
* mean of vin by 9 mV.
xmt   tail   pbias vdd        vdd sg13_lv_pmos w=0.18u l=1u  $ 0.18 uA, crossover 2.2 to 2.7 MHz
xmtp  tail_p pbias vdd        vdd sg13_lv_pmos w=0.18u l=1u  $ same as xmt
xmtn  tail_n pbias vdd        vdd sg13_lv_pmos w=0.18u l=1u  $ same as xmt
xma   ota_a vin_shift  tail   vdd sg13_lv_pmos w=4u   l=1u   $ 4 um2, about 1.1 mV sigma
xmb   ota_b vset_shift tail   vdd sg13_lv_pmos w=4u   l=1u   $ matched to xma
xmap  ota_a vin_shift  tail_p vdd sg13_lv_pmos w=6u   l=1u   $ 15:1 against xmbp
xmbp  ota_b vset_shift tail_p vdd sg13_lv_pmos w=0.4u l=1u   $ 15:1
xman  ota_a vin_shift  tail_n vdd sg13_lv_pmos w=0.4u l=1u   $ 1:15, mirror image of the pair above
xmbn  ota_b vset_shift tail_n vdd sg13_lv_pmos w=6u   l=1u   $ 1:15
xmad  ota_a ota_a vss   vss sg13_lv_nmos w=3u    l=1u ng=20  $ 20 fingers of the output unit, pole above 30 MHz
xmbd  ota_b ota_b vss   vss sg13_lv_nmos w=3u    l=1u ng=20  $ matched to xmad
xmao  ota_an ota_a vss  vss sg13_lv_nmos w=0.15u l=1u        $ 1/20 of side A
xmaoc ctrl  nbias ota_an vss sg13_lv_nmos w=1u l=0.5u        $ cascode, wide so that it still works with ctrl at 0.26 V
xmbo  ota_p ota_b vss   vss sg13_lv_nmos w=0.6u  l=1u ng=4   $ 1/5 of side B
xmpd  ota_p ota_p vdd   vdd sg13_lv_pmos w=0.75u l=1u ng=5   $ 1:5 not 1:4, makes up for the higher drain voltages on side B
xmpo  ota_pc ota_p vdd  vdd sg13_lv_pmos w=0.15u l=1u        $ one finger of xmpd
xmpoc ctrl  pbias ota_pc vdd sg13_lv_pmos w=1u l=0.5u        $ cascode

* ==================================================================
* Slew boost
* ==================================================================
* Beyond about 0.2 V from vset a clamp on vin takes the whole mismatch
* between light and sink, so vin stays far below the photodiode's own
* clamp. 1/28 of the clamp current flows across Cz, into ctrl and out of
* zero (or the reverse), so the SC resistor carries none of it. The sink
* then approaches the light exponentially, with a time constant of about
* Cz / (28 x V-to-I gain), and never overshoots by itself.
xmcu  clamp_up  vset vin vdd sg13_lv_pmos w=10u l=0.13u         $ 0.13 uA at 0.25 V above vset, 3 nA at the end of a run
xmcun clamp_up  clamp_up vss vss sg13_lv_nmos w=4.2u l=0.5u ng=28 $ 28 fingers of the output unit
xmcuz zero      clamp_up vss vss sg13_lv_nmos w=0.15u l=0.5u     $ 1/28 out of zero
xmcuf boost_up  clamp_up vss vss sg13_lv_nmos w=0.15u l=0.5u     $ 1/28 to the PMOS turn
xmcup boost_up  boost_up vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=4 $ diode
xmcuc ctrl      boost_up vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=4 $ same current into ctrl

xmcd  clamp_down vset vin vss sg13_lv_nmos w=10u l=1u            $ long for low Vth, 0.2 uA at 0.2 V below vset
xmcdp clamp_down clamp_down vdd vdd sg13_lv_pmos w=4.2u l=0.5u ng=28 $ 28 fingers of the output unit
xmcdz zero      clamp_down vdd vdd sg13_lv_pmos w=0.15u l=0.5u   $ 1/28 into zero
xmcdf boost_down clamp_down vdd vdd sg13_lv_pmos w=0.15u l=0.5u  $ 1/28 to the NMOS turn
xmcdn boost_down boost_down vss vss sg13_lv_nmos w=0.6u l=0.5u ng=4 $ diode
xmcdc ctrl      boost_down vss vss sg13_lv_nmos w=0.6u l=0.5u ng=4 $ same current out of ctrl

* ==================================================================
* Loop filter
* ==================================================================
xcz   ctrl  zero  cap_cmim w=51.6u l=51.6u                        $ Cz 4 pF, zero near 0.7 MHz
xcrip ctrl  vss   cap_cmim w=4.5u  l=4.5u                         $ 30 fF, with gate loads ripple pole above 20 MHz
xms1  zero  phi1  scr   vss sg13_lv_nmos w=0.3u l=0.13u          $ about 5 kohm at 0.3 V, small charge injection
xms2  scr   phi2  floor vss sg13_lv_nmos w=0.3u l=0.13u          $ matched to xms1
xcr   scr   vss   cap_cmim w=6.7u  l=6.7u                         $ 68 fF, 58 kohm at 250 MHz
xmbl  zero  vdd   floor vss sg13_lv_nmos w=0.15u l=40u          $ over 1 Mohm, a DC path for zero at the operating point

* ==================================================================
* Floor replica
* ==================================================================
* A copy of the V-to-I stage near its 5 uA point holds the bottom of the
* SC resistor.
xmfp  floor pbias vdd   vdd sg13_lv_pmos w=4u    l=1u         $ 4 uA, since xmvi has more drain voltage
xmfr  floor floor floor_source vss sg13_lv_nmos w=8u l=1u     $ copy of xmvi
xrfr  floor_source vss vss rsil w=0.5u l=214u                  $ copy of xrvi
xcfl  floor vss   cap_cmim w=14u   l=14u                      $ 0.3 pF takes the SC charge packets

* ==================================================================
* V-to-I stage and sink
* ==================================================================
* 3 kohm of degeneration sets the gain, and about 5 uA taken off the
* mirror keeps xmvi above 5 uA, where its own 1/gm is small against it.
* The sink is cascoded from vset, because its output conductance would
* otherwise load vin like a resistor and slow the last 100 mV of settling.
xmvi  vi_mirror ctrl vi_source vss sg13_lv_nmos w=8u l=1u     $ 5 to 52 uA, gate part of the ripple capacitance
xrvi  vi_source vss vss rsil w=0.5u l=214u                     $ 3 kohm
xmvp  vi_mirror vi_mirror vdd vdd sg13_lv_pmos w=12u l=0.5u    $ 0.6 V at 52 uA
xmvo  sink_gate vi_mirror vdd vdd sg13_lv_pmos w=12u l=0.5u    $ 1:1
xmsub sink_gate nbias vss vss sg13_lv_nmos w=1.2u l=0.5u      $ 5 to 6 uA offset current
xmsd  sink_gate sink_gate vss vss sg13_lv_nmos w=6u l=1u      $ mirror reference, 1:3 in width
xmsk  sink_mid sink_gate vss vss sg13_lv_nmos w=18u l=1u     $ 180 uA with 0.4 V across it
xmskc sink  vset  sink_mid vss sg13_lv_nmos w=18u l=0.5u     $ cascode, 180 uA holds within 0.2 % down to vin 0.69 V

* ==================================================================
* Wire loads
* ==================================================================
xcw1  ctrl       vss cparasitic c=3f
xcw2  zero       vss cparasitic c=5f
xcw3  vin_shift  vss cparasitic c=2f
xcw4  vset_shift vss cparasitic c=2f
xcw5  sink_gate  vss cparasitic c=5f
xcw6  vi_mirror  vss cparasitic c=3f
xcw7  sink       vss cparasitic c=3f

.ends dc_loop
