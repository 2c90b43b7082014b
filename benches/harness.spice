* MAHSI bench harness

* The deck places the filter as xdut, with the controller view of its choice.

* supply, ramped in 100 ns from 0 V, sensed for the supply current
* Every run starts from all nodes at 0 V, because at ss_cold ngspice found no
* operating point of the whole filter with the clock input at 0 V.
vdd vdd_src 0 pwl(0 0 100n {vdd})
vddsense vdd_src vdd 0

* range and code bits
.param fclk={range_hi ? fclk_high : fclk_low} fs={range_hi ? fs_high : fs_low}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}

* bench clock and digital inputs, 2 ns edges through 1 kOhm onto 20 fF of wiring
* With the controller on kit cells, ngspice takes the clock's threshold crossing
* in one step of a plain 2 ns ramp, its iteration reaches NaN there, and the run
* stops. Decks of that view set clock_steps=1, which cuts each edge into eight
* segments whose corners are time points.
.param clock_steps=0
.if (clock_steps == 1)
vclk clk_src 0 pwl(0n {vdd*0/8} 0.25n {vdd*1/8} 0.5n {vdd*2/8} 0.75n {vdd*3/8} 1n {vdd*4/8} 1.25n {vdd*5/8} 1.5n {vdd*6/8} 1.75n {vdd*7/8} 2n {vdd*8/8}
+ {0.5/fclk+0n} {vdd*8/8} {0.5/fclk+0.25n} {vdd*7/8} {0.5/fclk+0.5n} {vdd*6/8} {0.5/fclk+0.75n} {vdd*5/8} {0.5/fclk+1n} {vdd*4/8} {0.5/fclk+1.25n} {vdd*3/8} {0.5/fclk+1.5n} {vdd*2/8} {0.5/fclk+1.75n} {vdd*1/8} {0.5/fclk+2n} {vdd*0/8} {1/fclk} 0) r=0
.else
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n {0.5/fclk-2n} {1/fclk})
.endif
rclk clk_src clk 1k
cclk clk 0 20f
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd} {t_off} {vdd} {t_off+2n} 0)
ren en_src en 1k
cen en 0 20f
vrange range_src 0 pwl(0 0 2n {vdd*range_hi})
rrange range_src range 1k
vcode0 c0_src 0 pwl(0 0 2n {vdd*bit0})
rcode0 c0_src code0 1k
vcode1 c1_src 0 pwl(0 0 2n {vdd*bit1})
rcode1 c1_src code1 1k
vcode2 c2_src 0 pwl(0 0 2n {vdd*bit2})
rcode2 c2_src code2 1k
vcode3 c3_src 0 pwl(0 0 2n {vdd*bit3})
rcode3 c3_src code3 1k
vcode4 c4_src 0 pwl(0 0 2n {vdd*bit4})
rcode4 c4_src code4 1k
vcode5 c5_src 0 pwl(0 0 2n {vdd*bit5})
rcode5 c5_src code5 1k

* photodiode: 10 pF in parallel with 10 MOhm and the photocurrent, cathode on a bench supply
vcath cathode 0 {vcathode}
cpd cathode in 10p
rpd cathode in {rshunt}
ipd cathode in pwl(0 {x_before*fs} {t_step} {x_before*fs} {t_step+2n} {x_after*fs})

* ADC input sampler: sampling and wiring capacitance on OUT, virtual ground through 500 Ohm
cadc out 0 1.2p
radc out adc 500
vadc adc 0 0.45
