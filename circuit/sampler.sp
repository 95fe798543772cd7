* ------------------------------------------------------------------
* sampler.sp: transmission gates onto the two hold nodes
* ------------------------------------------------------------------
* Over the vin window of 0.69 to 1.01 V the NMOS has no overdrive, so the
* PMOS samples alone and the hold edge is phi_b rising.
* PMOS 4u/0.13u: 4.1 kohm at ss, 1.08 V, -40 C and vin 0.69 V.
* NMOS 4u/0.13u: its overlap on phi falling balances the PMOS feedthrough,
* so the pedestal runs from -7 mV at 0.72 V to -2 mV at 0.98 V at typ.
* Hold MIM 10 fF: with the TG drains and both sense-amplifier gates (one in
* reset, one evaluated) the node is 44 fF at the hold edge (kT/C 0.31 mV).

.subckt sampler vin phi1 phi1_b phi2 phi2_b v1 v2 vdd vss

* hold node 1
xp1 vin phi1_b v1 vdd sg13_lv_pmos w=4u l=0.13u
xn1 vin phi1   v1 vss sg13_lv_nmos w=4u l=0.13u
xc1 v1  vss    cap_cmim w=2.6u l=2.6u

* hold node 2
xp2 vin phi2_b v2 vdd sg13_lv_pmos w=4u l=0.13u
xn2 vin phi2   v2 vss sg13_lv_nmos w=4u l=0.13u
xc2 v2  vss    cap_cmim w=2.6u l=2.6u

.ends sampler
