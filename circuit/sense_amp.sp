* ------------------------------------------------------------------
* sense_amp.sp: StrongArm comparator with bias-set tail
* ------------------------------------------------------------------
* outp falls when inp is above inn. Both outputs are high during reset
* (lat low).

.subckt sense_amp inp inn lat bias ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 outp outn vdd vss

* input pair, W x L = 1.5 um2 each
* The kit's mismatch gives the pair 5.3 mV sigma (Vth and the L and
* current-factor terms together). L = 0.3u keeps the short-channel L term
* small, and the pair's drain capacitance is part of the trim LSB.
xm1  xp  inp  tail vss sg13_lv_nmos w=5u l=0.3u            $ 1.5 um2, 5.3 mV sigma for the pair
xm2  xn  inn  tail vss sg13_lv_nmos w=5u l=0.3u            $ matched to xm1

* tail: clock switch over the bias device
* The bias device sets the current, so the pair's I_D/g_m follows current
* density and not the input level. 48 units of the 2u/0.5u bias unit give
* 480 uA at 10 uA a unit. With 24 units a decision on a late lat was still
* integrating when phi2_b began to fall and kick the old sample.
xm0  tail lat  foot vss sg13_lv_nmos w=8u l=0.13u     $ switch, small drop at 480 uA
xmb  foot bias vss  vss sg13_lv_nmos w=2u l=0.5u m=48 $ 48 bias units, 480 uA

* latch pairs, 0.63 um2 NMOS and 0.4 um2 PMOS
* Together they add 2.9 mV sigma, so the input pair carries 78 % of the
* offset variance. Shorter devices regenerate faster but take the pair
* below 75 %.

* latch NMOS
xm3  outp outn xp vss sg13_lv_nmos w=2.5u l=0.25u          $ 0.63 um2, latch share under 25 % of variance
xm4  outn outp xn vss sg13_lv_nmos w=2.5u l=0.25u          $ matched to xm3

* latch PMOS
xm5  outp outn vdd vdd sg13_lv_pmos w=2u l=0.2u            $ 0.4 um2, mismatch share kept small
xm6  outn outp vdd vdd sg13_lv_pmos w=2u l=0.2u            $ matched to xm5

* reset of outputs, internal nodes and tail
* 2u on the internal nodes resets about 35 fF in 100 ps.
* The tail is lifted to vdd in reset, so the input pair is off and its gates
* see no slow source-follower creep while the other hold node tracks.
xm7  outp lat vdd vdd sg13_lv_pmos w=1u l=0.13u            $ output reset within the 2 ns reset phase
xm8  outn lat vdd vdd sg13_lv_pmos w=1u l=0.13u            $ as xm7
xm9  xp   lat vdd vdd sg13_lv_pmos w=2u l=0.13u            $ resets 35 fF of inner node in 100 ps
xm10 xn   lat vdd vdd sg13_lv_pmos w=2u l=0.13u            $ as xm9
xm11 tail lat vdd vdd sg13_lv_pmos w=2u l=0.13u            $ lifts the tail, input pair off in reset

* offset trim on both internal nodes
xta xp ta0 ta1 ta2 ta3 ta4 ta5 vdd vss trim_bank
xtb xn tb0 tb1 tb2 tb3 tb4 tb5 vdd vss trim_bank

* wire loads
xcw1 xp   vss cparasitic c=0.5f
xcw2 xn   vss cparasitic c=0.5f
xcw3 outp vss cparasitic c=1f
xcw4 outn vss cparasitic c=1f
xcw5 tail vss cparasitic c=1f

.ends sense_amp
