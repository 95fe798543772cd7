* ------------------------------------------------------------------
* phase_gen.sp: non-overlapping sample phases and comparator clocks
* ------------------------------------------------------------------
* phi1 tracks while clk_p is high and holds at the clk_p falling edge.
* Its rising edge waits for a slow inverter on clk_n, whose load duty0
* and duty1 switch, so only the rising edges are chopped. phi2 mirrors it.
* lat1 and lat2 come from an SR latch set after phi1_b rises and reset
* after phi2_b rises. The set and reset pulses are gated by the clocks,
* so they never overlap.

.subckt phase_gen clk_p clk_n duty0 duty1 phi1 phi1_b phi2 phi2_b lat1 lat2 vdd vss

* delay for phi1, delayed clk_p from clk_n
* The slow PMOS (0.6u/0.64u) sets a non-overlap of 0.39 ns with both loads
* off. duty0 adds 2 fF (68 ps) and duty1 4.6 fF (122 ps), so the four codes
* give 0.39, 0.46, 0.51 and 0.58 ns at typ.
xdp1 dl1 clk_n vdd vdd sg13_lv_pmos w=0.6u l=0.64u         $ weak, slow pull-up sets the non-overlap
xdn1 dl1 clk_n vss vss sg13_lv_nmos w=0.3u l=0.5u          $ long, matched fall of the delay node
xw01 dl1 duty0 m01 vss sg13_lv_nmos w=0.6u l=0.13u         $ switch of the duty0 load
xc01 m01 vss cap_cmim w=1.15u l=1.15u                      $ 2 fF, 68 ps of non-overlap
xw11 dl1 duty1 m11 vss sg13_lv_nmos w=0.6u l=0.13u         $ switch of the duty1 load
xc11 m11 vss cap_cmim w=1.75u l=1.75u                      $ 4.6 fF, 122 ps of non-overlap

* phi1, the hold edge is one NAND after clk_p falls
xa1 phi1_b clk_p vdd vdd sg13_lv_pmos w=2u l=0.13u         $ clk_p input, phi1_b rises one gate after clk_p falls
xb1 phi1_b dl1   vdd vdd sg13_lv_pmos w=4u l=0.13u         $ delayed input, twice xa1 for the chopped edge
xc1 phi1_b clk_p a1  vss sg13_lv_nmos w=2u l=0.13u         $ series NMOS, as xa1
xd1 a1     dl1   vss vss sg13_lv_nmos w=4u l=0.13u         $ series NMOS, as xb1
xe1 phi1 phi1_b vdd vdd sg13_lv_pmos w=2u l=0.13u          $ drives phi1 into the TG NMOS and the SC switch
xf1 phi1 phi1_b vss vss sg13_lv_nmos w=1u l=0.13u          $ half of xe1 for equal edges

* delay for phi2, delayed clk_n from clk_p
xdp2 dl2 clk_p vdd vdd sg13_lv_pmos w=0.6u l=0.64u         $ as xdp1
xdn2 dl2 clk_p vss vss sg13_lv_nmos w=0.3u l=0.5u          $ as xdn1
xw02 dl2 duty0 m02 vss sg13_lv_nmos w=0.6u l=0.13u         $ as xw01
xc02 m02 vss cap_cmim w=1.15u l=1.15u                      $ as xc01
xw12 dl2 duty1 m12 vss sg13_lv_nmos w=0.6u l=0.13u         $ as xw11
xc12 m12 vss cap_cmim w=1.75u l=1.75u                      $ as xc11

* phi2, the hold edge is one NAND after clk_n falls
xa2 phi2_b clk_n vdd vdd sg13_lv_pmos w=2u l=0.13u         $ as xa1
xb2 phi2_b dl2   vdd vdd sg13_lv_pmos w=4u l=0.13u         $ as xb1
xc2 phi2_b clk_n a2  vss sg13_lv_nmos w=2u l=0.13u         $ as xc1
xd2 a2     dl2   vss vss sg13_lv_nmos w=4u l=0.13u         $ as xd1
xe2 phi2 phi2_b vdd vdd sg13_lv_pmos w=2u l=0.13u          $ as xe1
xf2 phi2 phi2_b vss vss sg13_lv_nmos w=1u l=0.13u          $ as xf1

* set after the phi1 hold, reset after the phi2 hold (active low)
xsa set_b phi1_b vdd vdd sg13_lv_pmos w=2u l=0.13u         $ set gate, 2u to drive the NAND latch input
xsb set_b clk_n  vdd vdd sg13_lv_pmos w=2u l=0.13u         $ clock gate of the set pulse
xsc set_b phi1_b s1  vss sg13_lv_nmos w=2u l=0.13u         $ series NMOS of the set gate
xsd s1    clk_n  vss vss sg13_lv_nmos w=2u l=0.13u         $ series NMOS, clock
xra rst_b phi2_b vdd vdd sg13_lv_pmos w=2u l=0.13u         $ reset gate, as xsa
xrb rst_b clk_p  vdd vdd sg13_lv_pmos w=2u l=0.13u         $ as xsb
xrc rst_b phi2_b r1  vss sg13_lv_nmos w=2u l=0.13u         $ as xsc
xrd r1    clk_p  vss vss sg13_lv_nmos w=2u l=0.13u         $ as xsd

* lat1 and lat2, NAND latch
* lat1 rises two gates after phi1_b and lat2 falls one gate later, so the
* evaluation of one sense amplifier and the reset of the other overlap.
* 4u devices drive each lat line (about 25 fF of tail switch and reset
* PMOS gates) in 30 ps, and lat1 rises 125 ps after the hold edge at typ.
xla lat1 set_b vdd vdd sg13_lv_pmos w=4u l=0.13u           $ 4u drives 25 fF of lat1 load in 30 ps
xlb lat1 lat2  vdd vdd sg13_lv_pmos w=4u l=0.13u           $ as xla
xlc lat1 set_b l1  vss sg13_lv_nmos w=4u l=0.13u           $ as xla
xld l1   lat2  vss vss sg13_lv_nmos w=4u l=0.13u           $ as xla
xma lat2 rst_b vdd vdd sg13_lv_pmos w=4u l=0.13u           $ as xla, lat2
xmb lat2 lat1  vdd vdd sg13_lv_pmos w=4u l=0.13u           $ as xla
xmc lat2 rst_b l2  vss sg13_lv_nmos w=4u l=0.13u           $ as xla
xmd l2   lat1  vss vss sg13_lv_nmos w=4u l=0.13u           $ as xla

* wire loads
xcw1 phi1   vss cparasitic c=2f
xcw2 phi1_b vss cparasitic c=2f
xcw3 phi2   vss cparasitic c=2f
xcw4 phi2_b vss cparasitic c=2f
xcw5 lat1   vss cparasitic c=2f
xcw6 lat2   vss cparasitic c=2f

.ends phase_gen
