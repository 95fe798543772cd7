* ------------------------------------------------------------------
* sense_amp.sp: StrongArm comparator with bias-set tail
* ------------------------------------------------------------------
* outp falls when inp is above inn. Both outputs are high during reset
* (lat low).

.subckt sense_amp inp inn lat bias ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 outp outn vdd vss

* input pair, 1.6 um2 each
* The gate of the pair that is still evaluating loads the other hold node
* with its whole channel while that node tracks vin, so the area is held
* where the hold node stays within 45 fF. L = 0.4u rather than 0.3u halves
* the share of the 2 nm length mismatch.
xm1  xp  inp  tail vss sg13_lv_nmos w=4u l=0.4u ng=2       $ 1.6 um2, hold node 43 fF with both gates
xm2  xn  inn  tail vss sg13_lv_nmos w=4u l=0.4u ng=2       $ matched to xm1

* tail: clock switch over the bias device
* 640 uA ends the decision before phi2_b starts to fall even when lat
* comes 200 ps late at typ. 480 uA left a 1.6 mV threshold shift on vin.
xm0  tail lat  foot vss sg13_lv_nmos w=12u l=0.13u ng=4    $ switch, 40 mV at 640 uA
* The bias device is 12 fingers of 8 um, which carry 600 to 660 uA over the
* corners from the 2 um reference (64 fingers of 2 um carried 570 to 640 uA).
* Each drawn finger is a device of its own in the extracted netlist.
xmb  foot bias vss  vss sg13_lv_nmos w=8u l=0.5u m=12      $ 12 fingers, 96 um wide, 630 uA at typ

* latch pairs
* They add 2.7 mV of offset sigma against 4.9 mV from the input pair, so
* the pair carries 77 % of the variance. Longer latch devices (3u x 0.4u,
* 2u x 0.25u) cut their share but regenerated slower, and the late-lat
* threshold shift on vin grew from 1.6 to 3.9 mV.
xm3  outp outn xp vss sg13_lv_nmos w=2.5u l=0.25u ng=2     $ 0.63 um2, latch share under 25 % of variance
xm4  outn outp xn vss sg13_lv_nmos w=2.5u l=0.25u ng=2     $ matched to xm3
xm5  outp outn vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2       $ 0.4 um2
xm6  outn outp vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2       $ matched to xm5

* reset of outputs, internal nodes and tail
* The tail is lifted to vdd in reset, so the input pair is off and its gates
* see no slow source-follower creep while the other hold node tracks.
xm7  outp lat vdd vdd sg13_lv_pmos w=1u l=0.13u            $ output reset within the 2 ns reset phase
xm8  outn lat vdd vdd sg13_lv_pmos w=1u l=0.13u            $ as xm7
xm9  xp   lat vdd vdd sg13_lv_pmos w=2u l=0.13u            $ resets 40 fF of inner node in 100 ps
xm10 xn   lat vdd vdd sg13_lv_pmos w=2u l=0.13u            $ as xm9
xm11 tail lat vdd vdd sg13_lv_pmos w=2u l=0.13u            $ lifts the tail, input pair off in reset

* offset trim on both internal nodes
xta xp ta0 ta1 ta2 ta3 ta4 ta5 vdd vss trim_bank
xtb xn tb0 tb1 tb2 tb3 tb4 tb5 vdd vss trim_bank

.ends sense_amp
