sink_ac: transconductance and pole from ctrl to the sink
* ------------------------------------------------------------------
* sink_ac.sp: transconductance and pole from ctrl to the sink
* ------------------------------------------------------------------

.include benches/parts/controls.sp

* A 1 Tohm shunt on every node, as in the loop benches, helps Newton find
* the operating point.
.option rshunt=1e12

* ==================================================================
* Loop opened at ctrl
* ==================================================================
* Both phases are held low, so the SC resistor is open and the bleeder
* holds zero. ctrl is driven from the bench and vin sits at vset.
vvdd    vdd   0 {vdd}
iibias  vdd   ibias 10u
vphi1   phi1  0 0
vphi2   phi2  0 0
vphi1b  phi1_b 0 {vdd}
vphi2b  phi2_b 0 {vdd}
xvset   vset  vset_source
vvin    vin   0 0.85
vsnk    vin   snk 0
vctrl   xloop.ctrl 0 dc 0.4 ac 1

xbias   ibias sabias nbias vdd 0 bias
xloop   vin snk vset nbias phi1 phi1_b phi2 phi2_b vdd 0 dc_loop
xsa     sabias 0 cparasitic c=20f

* ==================================================================
* Run and figures
* ==================================================================
.control
dc vctrl 0.1 0.95 1m
let sweep = v(xloop.ctrl)
let sink  = i(vsnk)
foreach level 5u 10u 150u 180u

  * ctrl for this sink current
  setplot dc1
  let k = 1
  let bias_point = 0
  while k < length(sink)
    if bias_point = 0
      if sink[k] >= $level
        let bias_point = sweep[k-1] + ($level - sink[k-1])/(sink[k] - sink[k-1])*(sweep[k] - sweep[k-1])
      end
    end
    let k = k + 1
  end
  alter vctrl dc = $&bias_point
  if $level = 5u
    echo "ctrl_min_v = $&bias_point"
  end
  if $level = 180u
    echo "ctrl_max_v = $&bias_point"
  end

  * -3 dB point
  ac dec 40 100k 10g
  let gain = abs(i(vsnk))
  let freq = real(frequency)
  let half = gain[0]/sqrt(2)
  let pole = 0
  let k = 1
  while k < length(gain)
    if pole = 0
      if gain[k] <= half
        let pole = freq[k-1] + (half - gain[k-1])/(gain[k] - gain[k-1])*(freq[k] - freq[k-1])
      end
    end
    let k = k + 1
  end
  let gm_us    = gain[0]*1e6
  let pole_mhz = pole/1e6
  echo "gm_sink_us_$level = $&gm_us"
  echo "pole_mhz_$level = $&pole_mhz"
end
.endc

.end
