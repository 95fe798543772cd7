* ------------------------------------------------------------------
* sr_latch.sp: NOR latch, return-to-zero pulses to NRZ
* ------------------------------------------------------------------
* sp and sn are the active-low StrongArm outputs, both high in reset. Equal
* inverters load them, so the load on the comparator does not depend on
* the stored bit.

.subckt sr_latch sp sn d db vdd vss

* input inverters, about 1.5 fF on each StrongArm output
xip s  sp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xin s  sp vss vss sg13_lv_nmos w=0.3u l=0.13u
xjp r  sn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xjn r  sn vss vss sg13_lv_nmos w=0.3u l=0.13u

* d = nor(r, db)
xp1 d  r  m1  vdd sg13_lv_pmos w=1.2u l=0.13u
xp2 m1 db vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn1 d  r  vss vss sg13_lv_nmos w=0.4u l=0.13u
xn2 d  db vss vss sg13_lv_nmos w=0.4u l=0.13u

* db = nor(s, d)
xp3 db s  m2  vdd sg13_lv_pmos w=1.2u l=0.13u
xp4 m2 d  vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn3 db s  vss vss sg13_lv_nmos w=0.4u l=0.13u
xn4 db d  vss vss sg13_lv_nmos w=0.4u l=0.13u

.ends sr_latch
