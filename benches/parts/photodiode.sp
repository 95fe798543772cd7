* ----------------------------------------------------------------------------
* photodiode.sp: bench model of the receiving photodiode
* ----------------------------------------------------------------------------
* The photocurrent follows the pattern node pat (-1, 0 or +1 V) about its mean.
* The diode is reverse biased from vpd, so it only clamps vin above vpd.

.model photodiode_junction d(is=1e-15 n=1.0 cjo=0)

.subckt photodiode vpd vin pat imean=80u iswing=6u
bphoto  vpd vin i = {imean} + {iswing}*v(pat)
cdiode  vin vpd 420f
djunc   vin vpd photodiode_junction
.ends photodiode
