* ------------------------------------------------------------------
* trim_bank.sp: binary-weighted offset trim capacitors
* ------------------------------------------------------------------
* Each bit is a MIM capacitor into a middle node that an NMOS switch
* grounds. A second MIM from the middle node to vss sets the switched
* share, so the low bits switch a fraction of the smallest MIM
* (1.15u x 1.15u, 1.32 um2). Only MIM and a grounded or open switch take
* part, so the weight holds over the node's whole swing.

.subckt trim_bank node t0 t1 t2 t3 t4 t5 vdd vss

* bit 0, smallest MIM over a 32 fF divider
xc0  node m0 cap_cmim w=1.15u l=1.15u                $ smallest MIM
xd0  m0  vss cap_cmim w=4.62u l=4.62u                $ divider for 0.134 fF
xs0  m0  t0  vss vss sg13_lv_nmos w=0.15u l=0.13u    $ minimum switch

* bit 1
xc1  node m1 cap_cmim w=1.15u l=1.15u                $ smallest MIM
xd1  m1  vss cap_cmim w=3.15u l=3.15u                $ divider for 0.265 fF
xs1  m1  t1  vss vss sg13_lv_nmos w=0.15u l=0.13u    $ minimum switch

* bit 2, unit cell that bits 3 to 5 scale by area
xc2  node m2 cap_cmim w=1.15u l=1.15u                $ smallest MIM, one unit
xd2  m2  vss cap_cmim w=2.02u l=2.02u                $ divider for 0.535 fF
xs2  m2  t2  vss vss sg13_lv_nmos w=0.15u l=0.13u    $ minimum switch

* bit 3, 2 units
xc3  node m3 cap_cmim w=1.15u l=2.3u                 $ two units
xd3  m3  vss cap_cmim w=1.84u l=4.3u                 $ divider for 1.06 fF
xs3  m3  t3  vss vss sg13_lv_nmos w=0.3u  l=0.13u    $ scaled with the unit count

* bit 4, 4 units
xc4  node m4 cap_cmim w=2.3u  l=2.3u                 $ four units
xd4  m4  vss cap_cmim w=3.88u l=3.88u                $ divider for 2.15 fF
xs4  m4  t4  vss vss sg13_lv_nmos w=0.6u  l=0.13u    $ scaled with the unit count

* bit 5, 8 units
* A MIM alone left its open middle node free to follow the internal node
* below ground, and the weight then moved by 41 % between input levels.
xc5  node m5 cap_cmim w=2.3u  l=4.6u                 $ eight units
xd5  m5  vss cap_cmim w=3.55u l=8.3u                 $ divider for 4.30 fF
xs5  m5  t5  vss vss sg13_lv_nmos w=1.2u  l=0.13u    $ scaled with the unit count

.ends trim_bank
