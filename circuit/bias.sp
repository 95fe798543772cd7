* ------------------------------------------------------------------
* bias.sp: reference diode for sense amplifiers and loop
* ------------------------------------------------------------------
* ibias goes straight into the unit diode. The sense-amplifier tails kick
* sabias every bit, so it is filtered apart from nbias.

.subckt bias ibias sabias nbias vdd vss

* reference
xm1   ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u      $ the 10 uA unit that both outputs refer to
xr1   ibias nbias vss rsil w=0.5u l=100u                $ 1.4 kohm, keeps the loop bias off the diode's own node
xc1   nbias vss   cap_cmim w=12u l=12u                  $ 0.22 pF, pole near 0.5 GHz

* sense-amplifier tails
xr2   ibias sabias vss rsil w=0.5u l=100u               $ 1.4 kohm
xc2   sabias vss  cap_cmim w=20u l=20u                  $ 0.6 pF against the tail kicks

* wire loads
xcw1  ibias  vss cparasitic c=2f
xcw2  nbias  vss cparasitic c=3f
xcw3  sabias vss cparasitic c=3f

.ends bias
