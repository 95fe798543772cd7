Hold pedestal of 30 mV on the drawn sampler
===========================================

1 Failure
---------

On the extracted sampler each hold node settles 25.4 to 34.6 mV below vin
at its hold edge over the three corners, where the schematic gave -4.3 to
+1.5 mV at typ.

2 Cause
-------

The extracted netlist runs the MOS models with ``pre_layout=0``, which
drops the estimated overlap and outer-fringe capacitance that the schematic
models carry, and the extraction does not put it back on the PMOS gate.
The 4 um PMOS then kicks the hold node up less on phi_b rising, while the
feedthrough MIM, sized to cancel the schematic's kick, still pulls it down
on phi falling. With ``pre_layout=1`` on the same extracted netlist the
pedestal is about -13 mV, and the drawn wiring gives the rest.

3 Fix
-----

Not fixed. The pedestal is common to both hold nodes, so the held step
keeps within 0.89 mV of the vin step, but the common level of both hold
nodes drops by about 30 mV. The feedthrough MIM is already the kit's
smallest, so the balance has to be restored in the circuit.

4 Run
-----

``signoff sim signoff/sampler.toml hold --corner typ`` (and slow, fast),
lines ``level ...`` of the run log.
