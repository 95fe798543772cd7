* ------------------------------------------------------------------
* rx_core.sp: sampler and both sense amplifiers
* ------------------------------------------------------------------
* Sense amplifier 1 compares v1 (new) with v2 (old) while lat1 is high,
* sense amplifier 2 compares v2 (new) with v1 (old) while lat2 is high.

.subckt rx_core vin phi1 phi1_b phi2 phi2_b lat1 lat2 bias
+ t1a0 t1a1 t1a2 t1a3 t1a4 t1a5 t1b0 t1b1 t1b2 t1b3 t1b4 t1b5
+ t2a0 t2a1 t2a2 t2a3 t2a4 t2a5 t2b0 t2b1 t2b2 t2b3 t2b4 t2b5
+ o1p o1n o2p o2n vdd vss

xs vin phi1 phi1_b phi2 phi2_b v1 v2 vdd vss sampler

xsa1 v1 v2 lat1 bias t1a0 t1a1 t1a2 t1a3 t1a4 t1a5 t1b0 t1b1 t1b2 t1b3 t1b4 t1b5
+ o1p o1n vdd vss sense_amp
xsa2 v2 v1 lat2 bias t2a0 t2a1 t2a2 t2a3 t2a4 t2a5 t2b0 t2b1 t2b2 t2b3 t2b4 t2b5
+ o2p o2n vdd vss sense_amp

.ends rx_core
