Haadex model loop: sink response to vin on eight-bit runs and a held step
* ----------------------------------------------------------------------------
* model_loop.sp: loop gain, zero and offset for the model
* ----------------------------------------------------------------------------
* vin is driven about vset and the sink current is recorded for haadex.model,
* which fits the type-2 response to it. The control node is held at the
* 80 uA point through a bench switch for the first 200 ns, in which the
* constant-gm reference settles from its starved operating point, and is
* then left to the loop.

.include benches/parts/controls.sp

* A 1 Tohm shunt on every node, as in the loop benches, helps Newton find
* the operating point.
.option rshunt=1e12

.param ctrl_hold = 0.4
.param release   = 200n
.param run_mv    = 28m
.param step_mv   = 20m

* ==================================================================
* Loop with vin driven
* ==================================================================
* The bottom plate of Cz still settles when the control node is let go, so
* vin stays at vset for 60 ns after the release. It then steps by step_mv
* for 120 ns and returns to vset for 100 ns, which shows the OTA's lag, the
* proportional and integral paths and the offset in small signal. Last, vin
* ramps as on alternating eight-bit runs of 8 uA on about 570 fF (run_mv a
* bit), two pattern periods about vset, for the droop over a run.
vvdd    vdd   0 {vdd}
iibias  vdd   ibias 10u
xclock  clk_p clk_n clock_pair
xduty   duty0 duty1 duty_word code=1
xvset   vset  vset_source

vvin    vin   0 pwl(0 0.85 {release+60n} 0.85
+ {release+60.1n}  {0.85+step_mv}  {release+180n} {0.85+step_mv}
+ {release+180.1n} 0.85            {release+280n} 0.85
+ {release+288n}   {0.85+4*run_mv} {release+304n} {0.85-4*run_mv}
+ {release+320n}   {0.85+4*run_mv} {release+336n} {0.85-4*run_mv}
+ {release+344n}   0.85            {release+350n} 0.85)
vsnk    vin   snk 0

xbias   ibias sabias nbias vdd 0 bias
xphase  clk_p clk_n duty0 duty1 phi1 phi1_b phi2 phi2_b lat1 lat2 vdd 0 phase_gen
xloop   vin snk vset nbias phi1 phi1_b phi2 phi2_b vdd 0 dc_loop

* phase loads in place of the sampler and the sense amplifiers
xcl1    phi1   0 cparasitic c=10f
xcl2    phi2   0 cparasitic c=10f
xcl3    phi1_b 0 cparasitic c=15f
xcl4    phi2_b 0 cparasitic c=15f
xcl5    lat1   0 cparasitic c=20f
xcl6    lat2   0 cparasitic c=20f
xsa     sabias 0 cparasitic c=20f

* control node held until the release
.model swhold sw(vt=0.5 vh=0.1 ron=10 roff=1e15)
vctl    ctl   0 {ctrl_hold}
vhc     hc    0 pwl(0 1 {release} 1 {release+1n} 0)
shold   ctl   xloop.ctrl hc 0 swhold

* ==================================================================
* Run
* ==================================================================
.control
* control voltage of the 80 uA sink, switch closed
dc vctl 0.1 0.95 2m
let sweep = v(ctl)
let sink  = i(vsnk)
let k = 1
let point = 0
while k < length(sink)
  if point = 0
    if sink[k] >= 80u
      let point = sweep[k-1] + (80u - sink[k-1])/(sink[k] - sink[k-1])*(sweep[k] - sweep[k-1])
    end
  end
  let k = k + 1
end
if point = 0
  echo "error: the sink does not reach 80 uA over the control range"
end
echo "ctrl_80u_v = $&point"
alter vctl dc = $&point

save i(vsnk) v(vin) v(vset)
tran 100p 550n
set wr_vecnames
set wr_singlescale
wrdata loop_model.txt v(vin) v(vset) i(vsnk)
.endc

.end
