* ------------------------------------------------------------------
* dc_loop.sp: type-2 loop that sinks the mean photocurrent
* ------------------------------------------------------------------
* The OTA's current flows into the control node ctrl, across Cz to its
* bottom plate zero and through a switched-capacitor resistor to floor.
* ctrl sets the sink current through a flipped-voltage-follower V-to-I
* stage, whose gain is set by its resistor alone, and a 1:3 mirror.
*
* Loop gain. The OTA's tails come from a constant-gm reference whose
* resistor is a switched capacitor on the loop clock, so the OTA's gm
* times the loop filter's SC resistor is a ratio of capacitors at every
* corner. The V-to-I resistor is rppd, which spreads 1.26 times over the
* corners where rsil would spread 2.18 times. What remains of the
* crossover's spread is that resistor, the follower and mirror (0.75 of
* 3/R at ss, 0.87 at ff) and the photodiode's capacitance.
*
* Slew boost. Beyond the OTA's range a clamp on vin takes the mismatch
* between light and sink. A replica of the clamp at vin = vset gives the
* clamp's own current at balance, and four times that is taken off, so
* the boost is cut off at balance at every corner and its feed then
* follows the clamp's excess. 1/8 of the excess flows into ctrl and out
* of zero (or the reverse), so it charges Cz alone.
*
* Power-up clamp. While the start-up guard holds the sink off, a second
* clamp with its gate on bgood keeps vin a threshold above bgood, so vin
* stays under vdd + 0.3 V through the supply ramp, where the photodiode
* also couples the vpd ramp onto vin. Once bgood is up the wide up clamp
* holds vin alone until the sink takes the light.
*
* Leakage into ctrl. Every device that reaches ctrl and sits off at
* balance is a stack of two, and the nodes that drive them have small
* pull-ups or pull-downs that absorb the leakage of the stage before, so
* the boost paths stay off at ff, 1.08 V and 125 C.
*
* Every ratioed pair is built from one unit finger: this kit's MOS model
* moves the current of wide single fingers by tens of percent against
* narrow ones.
*
* State nodes that a deck may set with .ic: ctrl and zero (Cz), floor, and
* gs, gn and gp together (the constant-gm reference, whose DC operating
* point is starved because its SC resistor is open at DC, and which starts
* in a high-current state if only gs is set).

.subckt dc_loop vin sink vset nbias phi1 phi1_b phi2 phi2_b vdd vss

* ==================================================================
* Bias
* ==================================================================
* nbias is the gate of a 10 uA diode W=2u L=0.5u (5 uA per um of W).
xmpr  pbias nbias vss   vss sg13_lv_nmos w=0.4u  l=0.5u        $ 2 uA reference for the PMOS side
xmpb  pbias pbias vdd   vdd sg13_lv_pmos w=2u    l=1u ng=2     $ 1 uA per 1u/1u finger

* ==================================================================
* Start-up guard
* ==================================================================
* At power-up nbias trails the supply by tens of ns, because ibias charges
* the sense amplifiers' tail gates as well. bok stays high until nbias
* passes about 0.3 V: Cc couples the supply's ramp onto it, because at
* 125 C, on a ramp of about 100 ns, xmok2's current from a rising nbias
* outruns xmok1 while the supply is still too low to turn xmok1 on. bgood
* then rises slowly: near 0.35 V it releases floor and the down feed (bhold
* falls), and near vdd - 0.4 V the V-to-I stage and the up feed. While
* bhold is high the floor follower's input fb is held low as well, so its
* feedback device is off rather than fighting the pull-down of floor, and
* floor rises with fb at release instead of jumping above its level, which
* ctrl would follow through the empty Cz. Until then the sink cannot run
* away while its bias settles, and the boost does not charge Cz while the
* sink is held.
xmok1 bok   vss  vdd vdd sg13_lv_pmos w=0.15u l=8u             $ pull-up, 0.35 to 1.3 uA, under a third of xmok2's 5 uA at every corner
xcokc bok   vdd  cap_cmim w=5.8u l=5.8u                         $ Cc 50 fF: 0.5 uA of pull-up on a 100 ns ramp, none once the supply is up
xmok2 bok   nbias vss vss sg13_lv_nmos w=1u l=0.5u             $ pulls bok down once nbias passes about 0.3 V
xmok3 bgood vss  vdd vdd sg13_lv_pmos w=0.15u l=8u             $ weak pull-up, the release's ramp
xcok  bgood vss  cap_cmim w=3.7u l=3.7u                         $ 20 fF, sets the ramp
xmok4 bgood bok  vss vss sg13_lv_nmos w=1u l=0.5u              $ holds bgood low while bok is high
xmok9 bhold vss  vdd vdd sg13_lv_pmos w=0.15u l=8u             $ weak pull-up
xmoka bhold bgood vss vss sg13_lv_nmos w=1u l=0.5u             $ bhold falls as bgood passes about 0.35 V
xmok5 vd    bgood vdd vdd sg13_lv_pmos w=1u l=0.13u             $ holds the V-to-I's gate node at vdd
xmok7 bu    bgood vdd vdd sg13_lv_pmos w=1u l=0.13u             $ holds the up feed off
xmok6 floor bhold vss vss sg13_lv_nmos w=1u l=0.13u             $ pulls floor down
xmok8 bd    bhold vss vss sg13_lv_nmos w=1u l=0.13u             $ holds the down feed off
xmokf fb    bhold vss vss sg13_lv_nmos w=1u l=0.13u             $ holds the floor follower's input low, its feedback device off

* ==================================================================
* Constant-gm reference, SC resistor on the loop clock
* ==================================================================
* A beta multiplier in strong inversion: xmg2 has four units of xmg1, and
* the ping-pong SC resistor on gs (2 x 11 fF at 250 MHz, about 180 kohm)
* sets its current near 0.6 uA. gm of the units is then set by the SC
* resistor, and the OTA's tails copy gp. A long NMOS holds gs at DC,
* where the SC resistor is open, so the operating point finds a small
* current, and xms1 to xms3 start the reference from zero current.
xmg1  gn  gn  vss vss sg13_lv_nmos w=0.3u l=2.4u               $ unit, W/L of 1/8 keeps it in strong inversion
xmg2  gp  gn  gs  vss sg13_lv_nmos w=0.3u l=2.4u m=4           $ four units
xmgp1 gp  gp  vdd vdd sg13_lv_pmos w=0.3u l=2u m=15            $ 15 units of the OTA's tail
xmgp2 gn  gp  vdd vdd sg13_lv_pmos w=0.3u l=2u m=15            $ matched to xmgp1
xsga1 gs  phi1 ga vss sg13_lv_nmos w=0.3u l=0.25u              $ gs to cap a while phi1
xsga2 ga  phi2 vss vss sg13_lv_nmos w=0.3u l=0.25u             $ cap a to ground while phi2
xcga  ga  vss cap_cmim w=2.74u l=2.74u                          $ 11 fF
xsgb1 gs  phi2 gb vss sg13_lv_nmos w=0.3u l=0.25u              $ gs to cap b while phi2
xsgb2 gb  phi1 vss vss sg13_lv_nmos w=0.3u l=0.25u             $ cap b to ground while phi1
xcgb  gb  vss cap_cmim w=2.74u l=2.74u                          $ 11 fF
xcgs  gs  vss cap_cmim w=8u l=8u                                $ 96 fF takes the charge packets
xmgdc gs  vdd vss vss sg13_lv_nmos w=0.15u l=40u               $ DC path of gs, over 1 Mohm
xcgp  gp  vdd cap_cmim w=4u l=4u                                $ 24 fF against the ripple on gp
xms1  st  vss vdd vdd sg13_lv_pmos w=0.15u l=20u               $ weak pull-up of the start-up node
xms2  st  gn  vss vss sg13_lv_nmos w=2u l=0.5u                 $ pulls st down once the reference runs
xms3  gp  st  gn  vss sg13_lv_nmos w=0.3u l=1u                 $ injects current while st is high

* ==================================================================
* Level-shift followers
* ==================================================================
xmfi  vdd   vin   vin_shift  vss sg13_lv_nmos w=4u   l=1u      $ 0.34 V shift at 4 uA, small gate load on vin
xmfs  vdd   vset  vset_shift vss sg13_lv_nmos w=4u   l=1u      $ matched to xmfi
xmfic vin_shift  nbias vss vss sg13_lv_nmos w=0.8u l=0.5u      $ 4 uA
xmfsc vset_shift nbias vss vss sg13_lv_nmos w=0.8u l=0.5u      $ 4 uA, matched to xmfic

* ==================================================================
* OTA, PMOS input
* ==================================================================
* Three weak-inversion pairs, the outer two offset by about 0.09 V through
* a 12:1 ratio of unit fingers, widen the linear range. Both sides divide
* by 20: side A through one unit of its diode, side B through four units
* and a 4:1 PMOS turn. Every mirror has low-voltage cascodes on its diode
* and on its output, so diode and output see the same drain voltage, and
* the systematic offset stays within about 1 mV at every corner.
xmt   tail   gp vdd vdd sg13_lv_pmos w=0.3u l=2u m=2           $ 2/15 of the reference, about 80 nA
xmtp  tail_p gp vdd vdd sg13_lv_pmos w=0.3u l=2u m=2           $ same as xmt
xmtn  tail_n gp vdd vdd sg13_lv_pmos w=0.3u l=2u m=2           $ same as xmt
xma   ota_a vin_shift  tail   vdd sg13_lv_pmos w=4u   l=1u     $ 4 um2
xmb   ota_b vset_shift tail   vdd sg13_lv_pmos w=4u   l=1u     $ matched to xma
xmap  ota_a vin_shift  tail_p vdd sg13_lv_pmos w=6u   l=1u ng=12 $ 12:1 against xmbp
xmbp  ota_b vset_shift tail_p vdd sg13_lv_pmos w=0.5u l=1u     $ one unit finger
xman  ota_a vin_shift  tail_n vdd sg13_lv_pmos w=0.5u l=1u     $ mirror image of the pair above
xmbn  ota_b vset_shift tail_n vdd sg13_lv_pmos w=6u   l=1u ng=12 $ 12:1
xmadc ota_a  ncas ota_ad vss sg13_lv_nmos w=3u l=0.5u ng=20    $ diode-side cascode, 20 units
xmad  ota_ad ota_a vss   vss sg13_lv_nmos w=3u l=1u ng=20      $ diode, 20 units of 0.15u
xmbdc ota_b  ncas ota_bd vss sg13_lv_nmos w=3u l=0.5u ng=20    $ as xmadc
xmbd  ota_bd ota_b vss   vss sg13_lv_nmos w=3u l=1u ng=20      $ as xmad
xmao  ota_an ota_a vss   vss sg13_lv_nmos w=0.15u l=1u         $ one unit, 1/20 out of ctrl
xmaoc ctrl   ncas ota_an vss sg13_lv_nmos w=0.15u l=0.5u       $ output cascode
xmbo  ota_bn ota_b vss   vss sg13_lv_nmos w=0.6u l=1u ng=4     $ four units, 1/5 to the PMOS turn
xmboc ota_pi ncas ota_bn vss sg13_lv_nmos w=0.6u l=0.5u ng=4   $ cascode
xmpdc ota_pi pcas ota_pd vdd sg13_lv_pmos w=0.6u l=0.5u ng=4   $ diode-side cascode
xmpd  ota_pd ota_pi vdd  vdd sg13_lv_pmos w=0.6u l=1u ng=4     $ PMOS diode, four units
xmpo  ota_pc ota_pi vdd  vdd sg13_lv_pmos w=0.15u l=1u         $ one unit, 1/4 into ctrl
xmpoc ctrl   pcas ota_pc vdd sg13_lv_pmos w=0.15u l=0.5u       $ output cascode
* cascode biases: six (NMOS) and four (PMOS) cascode units in series at
* about three times the cascodes' current, so the mirrors keep 0.1 to
* 0.15 V across them
xmnc2 ncas gp   vdd vdd sg13_lv_pmos w=0.3u l=2u               $ one tail unit into the NMOS stack
xmnca ncas ncas nc1 vss sg13_lv_nmos w=0.15u l=0.5u
xmncb nc1  ncas nc2 vss sg13_lv_nmos w=0.15u l=0.5u
xmncc nc2  ncas nc3 vss sg13_lv_nmos w=0.15u l=0.5u
xmncd nc3  ncas nc4 vss sg13_lv_nmos w=0.15u l=0.5u
xmnce nc4  ncas nc5 vss sg13_lv_nmos w=0.15u l=0.5u
xmncf nc5  ncas vss vss sg13_lv_nmos w=0.15u l=0.5u
xmpc2 pcas gdz  vss vss sg13_lv_nmos w=0.5u l=1u               $ one tail unit's current out of the PMOS stack
xmpca pcas pcas pc1 vdd sg13_lv_pmos w=0.15u l=0.5u
xmpcb pc1  pcas pc2 vdd sg13_lv_pmos w=0.15u l=0.5u
xmpcc pc2  pcas pc3 vdd sg13_lv_pmos w=0.15u l=0.5u
xmpcd pc3  pcas vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmgdz gdz  gdz  vss  vss sg13_lv_nmos w=0.5u l=1u              $ NMOS copy of one tail unit
xmgdp gdz  gp   vdd  vdd sg13_lv_pmos w=0.3u l=2u              $ one tail unit

* ==================================================================
* Slew boost
* ==================================================================
* up: the clamp takes vin above vset; vin sits on the middle diffusions.
xmcu  vin  vset cu   vdd sg13_lv_pmos w=80u l=0.13u ng=8        $ 80 uA at vdd + 0.27 V at slow_cold, once bgood is up
xmca  vin  bgood cu  vdd sg13_lv_pmos w=4u l=0.13u              $ start-up clamp, off once bgood reaches vdd
xmru  vset vset ru   vdd sg13_lv_pmos w=20u l=0.13u ng=2        $ two clamp fingers at vin = vset, a quarter of xmcu
xmrun ru   ru   vss  vss sg13_lv_nmos w=0.5u l=1u              $ replica's diode
xmruk cu   ru   vss  vss sg13_lv_nmos w=8u l=1u ng=16          $ 16 x 1/4: four times the clamp's balance current
xmcun cu   cu   cun  vss sg13_lv_nmos w=1.2u l=0.13u ng=8      $ clamp diode, eight stacked units
xmcuo cun  cu   vss  vss sg13_lv_nmos w=1.2u l=0.13u ng=8
xmcuf bu   cu   cuf  vss sg13_lv_nmos w=0.15u l=0.13u          $ one stacked unit: 1/8
xmcug cuf  cu   vss  vss sg13_lv_nmos w=0.15u l=0.13u
xmcuq bu   gp   vdd  vdd sg13_lv_pmos w=0.3u l=6u              $ about 15 nA: absorbs xmcuf's leakage at 125 C
xmcup bu   bu   cup  vdd sg13_lv_pmos w=0.5u l=0.5u            $ PMOS diode, stacked
xmcut cup  bu   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u
xmcuc ctrl bu   cuc  vdd sg13_lv_pmos w=0.5u l=0.5u            $ into ctrl, stacked against leakage
xmcus cuc  bu   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u
xmczc zd   bu   czc  vdd sg13_lv_pmos w=0.5u l=0.5u            $ the same current, to be taken out of zero
xmczs czc  bu   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u
xmczd zd   zd   vss  vss sg13_lv_nmos w=0.5u l=0.5u
xmczo zero zd   vss  vss sg13_lv_nmos w=0.5u l=0.5u            $ out of zero
* down: the clamp feeds vin below vset, mirror image
xmcd  vin  vset cd   vss sg13_lv_nmos w=10u l=0.13u ng=2        $ short for a high threshold at zero bias
xmrd  vset vset rd   vss sg13_lv_nmos w=5u l=0.13u              $ one clamp finger at vin = vset
xmrdp rd   rd   vdd  vdd sg13_lv_pmos w=1u l=1u
xmrdk cd   rd   vdd  vdd sg13_lv_pmos w=8u l=1u ng=8           $ 8 x 1/2: four times the clamp's balance current
xmcdp cd   cd   cdq  vdd sg13_lv_pmos w=2.4u l=0.13u ng=8      $ clamp diode, eight stacked units
xmcdo cdq  cd   vdd  vdd sg13_lv_pmos w=2.4u l=0.13u ng=8
xmcdf bd   cd   cdf  vdd sg13_lv_pmos w=0.3u l=0.13u           $ one stacked unit: 1/8
xmcdg cdf  cd   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u
xmcdq bd   gdz  vss  vss sg13_lv_nmos w=0.5u l=4u              $ absorbs xmcdf's leakage
xmcdn bd   bd   cdn  vss sg13_lv_nmos w=0.3u l=0.13u           $ NMOS diode, stacked
xmcdm cdn  bd   vss  vss sg13_lv_nmos w=0.3u l=0.13u
xmcdc ctrl bd   cdc  vss sg13_lv_nmos w=0.3u l=0.13u           $ out of ctrl, stacked
xmcds cdc  bd   vss  vss sg13_lv_nmos w=0.3u l=0.13u
xmczn zu   bd   czn  vss sg13_lv_nmos w=0.3u l=0.13u           $ the same current, to be put into zero
xmczm czn  bd   vss  vss sg13_lv_nmos w=0.3u l=0.13u
xmczp zu   zu   vdd  vdd sg13_lv_pmos w=1u l=0.5u
xmczq zero zu   vdd  vdd sg13_lv_pmos w=1u l=0.5u              $ into zero

* ==================================================================
* Loop filter
* ==================================================================
* Ping-pong SC resistor between zero and floor: two 34 fF capacitors, one
* charging while the other discharges, 58.8 kohm at 250 MHz in all. zero
* sees a switch on every phase, so its ripple repeats every bit. The
* switches are L = 0.25 um for a lower threshold and settle 34 fF within
* a quarter of a phase at slow_cold with floor near 0.33 V. A half-size
* dummy on zero, driven by the complementary phase, takes back the charge
* that each zero-side switch lets go, which cuts the sink's ripple five
* times and the clocked sink's difference from the operating point's.
xcz   ctrl  zero  cap_cmim w=64u l=64u                           $ Cz 6.1 pF, zero near 0.44 MHz
xcrip ctrl  vss   cap_cmim w=4.5u  l=4.5u                        $ 30 fF, with gate loads ripple pole above 20 MHz
xsa1  zero  phi1  ra   vss sg13_lv_nmos w=1u l=0.25u             $ zero to cap a while phi1
xsad  zero  phi1_b zero vss sg13_lv_nmos w=0.5u l=0.25u          $ dummy of xsa1
xsa2  ra    phi2  floor vss sg13_lv_nmos w=1u l=0.25u            $ cap a to floor while phi2
xcra  ra    vss   cap_cmim w=4.76u l=4.76u                       $ 34 fF
xsb1  zero  phi2  rb   vss sg13_lv_nmos w=1u l=0.25u             $ zero to cap b while phi2
xsbd  zero  phi2_b zero vss sg13_lv_nmos w=0.5u l=0.25u          $ dummy of xsb1
xsb2  rb    phi1  floor vss sg13_lv_nmos w=1u l=0.25u            $ cap b to floor while phi1
xcrb  rb    vss   cap_cmim w=4.76u l=4.76u                       $ 34 fF
xmbl  zero  vdd   floor vss sg13_lv_nmos w=0.15u l=40u          $ over 1 Mohm, a DC path for zero at the operating point

* ==================================================================
* V-to-I stage, flipped voltage follower, and sink
* ==================================================================
* xm1 carries the fixed current of xmib, so vs follows ctrl less a
* constant Vgs, and xm2 pushes whatever else the resistor needs: the gain
* is the resistor's, with no 1/gm in it, from 5 to 180 uA. xm3 copies
* xm2 into the sink mirror, and xmsub takes 6 uA off, so xm2 carries at
* least 6 uA where the sink is at its bottom.
xm1   vd   ctrl vs  vss sg13_lv_nmos w=16u l=1u ng=4            $ 12 uA, four 4u units
xmib  vd   pbias vdd vdd sg13_lv_pmos w=12u l=1u ng=12          $ 12 uA
xm2   vs   vd   vdd vdd sg13_lv_pmos w=10u l=0.35u              $ up to 80 uA
xm3   sink_gate vd vdd vdd sg13_lv_pmos w=10u l=0.35u           $ 1:1 copy of xm2
xrvi  vs   vss  vss rppd w=4u l=29.2u                           $ 1.9 kohm, slow_cold's 2.08 kohm of rsil, whose slewed small step needs that gain
xmsub sink_gate nbias vss vss sg13_lv_nmos w=1.2u l=0.5u        $ about 6 uA offset
xmsd  sink_gate sink_gate vss vss sg13_lv_nmos w=4.8u l=0.8u    $ mirror reference, one 4.8u unit
xmsk  sink_mid sink_gate vss vss sg13_lv_nmos w=14.4u l=0.8u ng=3 $ three units, 180 uA
xmskc sink  vset  sink_mid vss sg13_lv_nmos w=18u l=0.5u        $ cascode, holds 180 uA down to vin 0.69 V

* ==================================================================
* Floor: a V-to-I input unit's Vgs, buffered by a flipped follower
* ==================================================================
* floor sits near the bottom of the control range, and the follower
* holds it with about a hundred ohms, so the SC resistor sees floor as a
* source. At power-up the empty Cz puts ctrl on floor.
xmfa  fa   fa   vss vss sg13_lv_nmos w=4u l=1u                  $ unit of xm1 at a third of its current density
xmfai fa   pbias vdd vdd sg13_lv_pmos w=1u l=1u                 $ 1 uA
xmfb  fb   fb   fa  vss sg13_lv_nmos w=4u l=1u                  $ stacked unit
xmfbi fb   pbias vdd vdd sg13_lv_pmos w=1u l=1u                 $ 1 uA
xmff  fd   fb   floor vss sg13_lv_nmos w=4u l=1u                $ follower, source on floor
xmffi fd   pbias vdd vdd sg13_lv_pmos w=1u l=1u                 $ 1 uA
xmfp  floor fd  vdd vdd sg13_lv_pmos w=2u l=0.5u                $ feedback device of the follower
xmfn  floor nbias vss vss sg13_lv_nmos w=0.4u l=0.5u            $ 2 uA pull-down
xcfl  floor vss cap_cmim w=8u l=8u                              $ 96 fF

* ==================================================================
* Wire loads
* ==================================================================
xcw1  ctrl       vss cparasitic c=3f
xcw2  zero       vss cparasitic c=5f
xcw3  vin_shift  vss cparasitic c=2f
xcw4  vset_shift vss cparasitic c=2f
xcw5  sink_gate  vss cparasitic c=5f
xcw6  vd         vss cparasitic c=3f
xcw7  sink       vss cparasitic c=3f

.ends dc_loop
