Stability bench start from the clocked state
============================================

1 Failure
---------

Started from the DC operating point, the first cut's stability bench had
the sink 0.2 to 1.35 uA below the light, so the nominal 10 % step read
1.29 to 2.37 uA and vin ran 141 to 500 mV off vset (DR-13). Restarting
from probe states with ``.ic`` left kicks of 2 to 3 uA in the first
periods and 85 to 320 nA of drift in the 60 ns before the step at 10 uA,
which ``haadex.loop`` refused.

2 Cause
-------

The clocked state differs from the operating point in three ways: the
switches pump charge into the filter's bottom plate (zero settles about
1 mV below its operating point, and ctrl rides on it through Cz), the
control node's ripple makes the clocked sink 0.5 to 50 % lower than the
DC sink at the same control voltage (worst at fast and 10 uA before the
SC resistor got dummy switches), and the constant-gm reference's SC
resistor is open at DC, so its operating point is starved. A restart
from ``.ic`` re-solves every other node at DC: with only gs set, the
reference started in a high-current state; with gn and gp set too, the
filter's bottom plate still moved by 2.5 mV in the first 8 ns.

3 Fix
-----

The bench holds vin at its operating point through a bench switch, so
the loop is open and nothing integrates. Probe A runs 160 ns of clocks
and gives the clocked reference (gs, gn, gp), the bottom plate and
floor; probe B starts from that state twice, with 2 mV more across Cz
the second time, and gives the clocked sink and its slope over the same
32 to 64 ns window. The run then starts from probe A's state with the
control voltage moved to put the sink on the light, keeps vin held for
64 ns while the restart's kick dies away, releases it, and steps the
light at 140 ns. The sink is then within about 1 % of the step of the
light and still to better than 1 % of the step before the event.

``haadex.loop`` refuses a record whose sink moves by more than 3 % of
the step over the 15 periods before the event or 2 % over the 25 at the
end, whose sink starts more than 5 % of the step off the light or whose
step misses the light's by more than 5 %, and a settle figure whose vin
moves by more than 1 mV over the last 25 periods.

4 Run
-----

``signoff sim signoff/rx.toml stability --corner typ --at imean=10u``
with the loop's nodes saved over the first 24 ns.
