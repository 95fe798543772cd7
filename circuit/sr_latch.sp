* ------------------------------------------------------------------
* sr_latch.sp: NOR latch, return-to-zero pulses to NRZ
* ------------------------------------------------------------------
* sp and sn are the active-low StrongArm outputs, both high in reset. Equal
* inverters load them, so the load on the comparator does not depend on
* the stored bit.

.subckt sr_latch sp sn d db vdd vss

* input inverters, about 1.5 fF on each StrongArm output
xip s  sp vdd vdd sg13_lv_pmos w=0.6u l=0.13u              $ 2:1 for equal edges, small load on outp
xin s  sp vss vss sg13_lv_nmos w=0.3u l=0.13u              $ minimum-length, 1.5 fF with xip
xjp r  sn vdd vdd sg13_lv_pmos w=0.6u l=0.13u              $ as xip, equal load on outn
xjn r  sn vss vss sg13_lv_nmos w=0.3u l=0.13u              $ as xin

* d = nor(r, db)
xp1 d  r  m1  vdd sg13_lv_pmos w=1.2u l=0.13u              $ series pair, 3x the NMOS for equal edges
xp2 m1 db vdd vdd sg13_lv_pmos w=1.2u l=0.13u              $ as xp1
xn1 d  r  vss vss sg13_lv_nmos w=0.4u l=0.13u              $ pulls d low against one PMOS pair
xn2 d  db vss vss sg13_lv_nmos w=0.4u l=0.13u              $ as xn1

* db = nor(s, d)
xp3 db s  m2  vdd sg13_lv_pmos w=1.2u l=0.13u              $ as xp1
xp4 m2 d  vdd vdd sg13_lv_pmos w=1.2u l=0.13u              $ as xp1
xn3 db s  vss vss sg13_lv_nmos w=0.4u l=0.13u              $ as xn1
xn4 db d  vss vss sg13_lv_nmos w=0.4u l=0.13u              $ as xn1

* wire loads
xcw1 d  vss cparasitic c=1f
xcw2 db vss cparasitic c=1f

.ends sr_latch
