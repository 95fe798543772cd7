* ----------------------------------------------------------------------------
* controls.sp: bench clock, reference and static control sources
* ----------------------------------------------------------------------------

* clock pair
* 250 MHz, full swing, 50 ps edges. clk_n starts high, so phi2 holds first
* at 1 ns and the hold edges follow every 2 ns.
.subckt clock_pair clk_p clk_n
vclk_p  src_p 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
vclk_n  src_n 0 pulse({vdd} 0 1n 50p 50p 1.95n 4n)
rclk_p  src_p clk_p 200
rclk_n  src_n clk_n 200
.ends clock_pair

* trim word
* One static six-bit code, each bit from the supply rail through 1 kohm.
.subckt trim_word t0 t1 t2 t3 t4 t5 code=32
vbit0  s0 0 {vdd*(floor(code/1)  - 2*floor(code/2))}
vbit1  s1 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
vbit2  s2 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
vbit3  s3 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
vbit4  s4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vbit5  s5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
rbit0  s0 t0 1k
rbit1  s1 t1 1k
rbit2  s2 t2 1k
rbit3  s3 t3 1k
rbit4  s4 t4 1k
rbit5  s5 t5 1k
.ends trim_word

* duty word
.subckt duty_word duty0 duty1 code=1
vduty0  s0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vduty1  s1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rduty0  s0 duty0 1k
rduty1  s1 duty1 1k
.ends duty_word

* set voltage
* 10 kohm source impedance, as from an on-chip reference, with its own
* decoupling.
.subckt vset_source vset
vref   src 0 0.85
rref   src vset 10k
cref   vset 0 2p
.ends vset_source
