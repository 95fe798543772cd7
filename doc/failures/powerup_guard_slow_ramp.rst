Start-up guard idle on a 100 ns ramp at 125 C
=============================================

1 Failure
---------

At slow (ss, 1.08 V, 125 C) the ``powerup`` deck with 20 uA of light and a
100 ns ramp of supply, bias and clock printed overshoot_pct = 290.6
against 25 % (`signoff sim signoff/rx.toml powerup --corner slow --at
imean=20u --at tramp=100n`, commit 15f9548). Ramps of 70 to 120 ns failed
there, 10 uA gave 633 %, and tt and ff at 1.08 V and 125 C and ss at
1.32 V and 125 C failed as well. The row ran only the deck's 10 ns ramp at
80 uA, and the power-up sweep ran at typ only.

2 Cause
-------

Two faults, seen in node traces of the deck cut to 1 us.

- bok never rose. Its pull-up xmok1 gives 0.35 uA at ss, 1.08 V and
  125 C and nothing while the supply is under its threshold, and on a
  ramp of about 100 ns nbias comes up early enough for xmok2 to hold bok
  down. The guard then neither held floor down nor the V-to-I stage off,
  and ctrl followed floor through the empty Cz to about four times the
  light's level.
- Where the guard did pull floor down, the floor follower fought it: its
  input fb was free, its feedback device fully on, and at release floor
  jumped to 0.45 to 0.6 V (0.22 to 0.25 V settled), which ctrl followed.

3 Fix
-----

A 50 fF MIM from vdd onto bok carries 0.5 uA of pull-up on a 100 ns ramp
and none once the supply is up, and an NMOS holds fb low while bhold is
high, so floor rises with fb at release. A stronger xmok1 (L = 2 um) alone
left 69 to 90 % at tt, 1.08 V, 125 C and 10 uA, and with the fb hold it
tied xmok2 at fast, where the loop then never started; L = 4 um with the
fb hold left 310 % at tt, 1.08 V and 125 C. The fb hold alone left 309 %.

4 Runs
------

`signoff sim signoff/rx.toml powerup --corner C` on commit b947040 gave
powerup_ramp_overshoot (20 uA, 100 ns) of 5.23 % at typ, 4.20 % at slow,
7.78 % at slow_cold and 6.69 % at fast, with powerup_vin 272.7 mV at
slow_cold as before. The power-up sweep of this guard (run on commit
960870f, doc/powerup_sweep.rst) passed every ramp of 10 to 150 ns at every
corner and crossing that it ran; its 1 us ramps failed for another cause
(doc/failures/powerup_release_during_ramp.rst).
