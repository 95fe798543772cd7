* ----------------------------------------------------------------------------
* receiver.sp: the receiver with its bench sources and loads
* ----------------------------------------------------------------------------

.include circuit/rx_core.sp
.include circuit/rx.sp
.include benches/parts/photodiode.sp
.include benches/parts/controls.sp

* imean and iswing come from the run, never from here: a later .param wins
.param code1a=32 code1b=32 code2a=32 code2b=32 duty=1

* supplies and references
vdd    vdd 0 {vdd}
vpd    vpd 0 {vpd}
ibias  vdd ibias 10u
xvset  vset vset_source
xclock clk_p clk_n clock_pair
xduty  duty0 duty1 duty_word code={duty}

* trim codes
xt1a t1a0 t1a1 t1a2 t1a3 t1a4 t1a5 trim_word code={code1a}
xt1b t1b0 t1b1 t1b2 t1b3 t1b4 t1b5 trim_word code={code1b}
xt2a t2a0 t2a1 t2a2 t2a3 t2a4 t2a5 trim_word code={code2a}
xt2b t2b0 t2b1 t2b2 t2b3 t2b4 t2b5 trim_word code={code2b}

* light and receiver
xpd  vpd vin pat photodiode imean={imean} iswing={iswing}
xrx  vin vset ibias clk_p clk_n duty0 duty1
+ t1a0 t1a1 t1a2 t1a3 t1a4 t1a5 t1b0 t1b1 t1b2 t1b3 t1b4 t1b5
+ t2a0 t2a1 t2a2 t2a3 t2a4 t2a5 t2b0 t2b1 t2b2 t2b3 t2b4 t2b5
+ d1 d2 vdd 0 rx

* next stage
cload1 d1 0 5f
cload2 d2 0 5f
