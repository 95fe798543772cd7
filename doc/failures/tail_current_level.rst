Tail current follows the input level
====================================

1 Failure
---------

The trim weight of a nominal sense amplifier rises with the input level
by about 13 % either side of 0.85 V at every corner, and by 17 % more at
125 C. At slow the weight at 0.98 V is 35 % above the one at which the
code is chosen (ss, 1.2 V, 27 C), so a sample that needs 21 codes keeps
about 4 mV after trim.

2 Cause
-------

The trim weight follows I_D/g_m of the input pair, and the tail current
does not hold over the input range. The tail sits at vin less the pair's
V_GS. At 0.72 V the bias units see about 0.12 V across them at typ and are
at the edge of saturation, at 0.98 V they see 0.24 V and their output
conductance adds current. The probe below was taken with the first
candidate of this change (10u x 0.3u pair, bias from the bias block) at
typ with 2 mV of input.

=====  =====  =====  ============
Level  Tail   Foot   Tail current
=====  =====  =====  ============
0.72   0.16   0.12   455 uA
0.98   0.33   0.24   615 uA
=====  =====  =====  ============

A tail drawn as an ideal current of 480 uA (falling only below 50 mV)
moved the weight by 3 % either side. A stiff bias node (1 nF on it) moved
it by 12 % instead of 13 %, so the kick on the bias node is a minor part.
Bias units of 1u length instead of 0.5u, and 32 or 64 units instead of
48, left 9 to 13 % either side and slowed the decision or widened the
drift at slow.

The temperature part is the pair's own I_D/g_m at a fixed current and
does not depend on the supply: the weight at 0.85 V was 0.592 mV at ss,
1.2 V, 27 C, 0.583 mV at ss, 1.08 V, 27 C and 0.692 mV at ss, 1.2 V, 125 C.

3 Fix
-----

None within the pair area that the hold node allows. A pair with a lower
V_GS would lift the tail at 0.72 V, and a cascoded tail needs about 0.2 V
more than the 0.72 V input leaves at 1.08 V. The offset row stays pending
at slow (see the offset attempts).

4 Run
-----

Nominal decks of the offset bench circuit that bisect the threshold at
shifts of +16 and -16 codes at each level (LSB) and print the tail, foot
and tail current every 30 ps with 2 mV of input.
