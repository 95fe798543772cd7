* ------------------------------------------------------------------
* sampler.sp: transmission gates onto the two hold nodes
* ------------------------------------------------------------------
* The NMOS of each gate is at minimum width and a MIM from phi to the
* hold node cancels the PMOS gate feedthrough instead. A wide NMOS
* conducts weakly below about 0.75 V at typ and keeps tracking for the
* 40 ps between phi_b rising and phi falling, so its share of the
* pedestal changed by 0.1 mV per mV of input there and nothing at
* 0.98 V. The MIM share does not depend on the input level.

.subckt sampler vin phi1 phi1_b phi2 phi2_b v1 v2 vdd vss

* hold node 1
xp1 vin phi1_b v1 vdd sg13_lv_pmos w=4u l=0.13u      $ R_on 4.1 kohm at ss, 1.08 V, -40 C, 0.69 V
xn1 vin phi1   v1 vss sg13_lv_nmos w=0.15u l=0.13u   $ minimum, keeps its channel charge small
xb1 v1  phi1   cap_cmim w=1.15u l=1.15u              $ smallest MIM, nulls the PMOS feedthrough
xc1a v1 vss    cap_cmim w=1.3u l=1.3u                $ 10 fF in four units, node within 45 fF with both gates
xc1b v1 vss    cap_cmim w=1.3u l=1.3u                $ interleaved with xc2 in the layout
xc1c v1 vss    cap_cmim w=1.3u l=1.3u
xc1d v1 vss    cap_cmim w=1.3u l=1.3u

* hold node 2
xp2 vin phi2_b v2 vdd sg13_lv_pmos w=4u l=0.13u      $ as xp1
xn2 vin phi2   v2 vss sg13_lv_nmos w=0.15u l=0.13u   $ as xn1
xb2 v2  phi2   cap_cmim w=1.15u l=1.15u              $ as xb1
xc2a v2 vss    cap_cmim w=1.3u l=1.3u                $ as xc1a
xc2b v2 vss    cap_cmim w=1.3u l=1.3u
xc2c v2 vss    cap_cmim w=1.3u l=1.3u
xc2d v2 vss    cap_cmim w=1.3u l=1.3u

.ends sampler
