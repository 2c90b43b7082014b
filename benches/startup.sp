* MAHSI bias start-up, three starts in each range
.param range_hi=1 t_ramp=10n t_en=20n
.param t_en_zero=20n t_en_powerdown=1u t_ramp_long=1m

vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
ren en_src en 1k
cen en 0 20f
vhi hi 0 {vdd*range_hi}

* power-down from enable as the controller makes it
xinv pd en vdd 0 sg13g2_inv_1
xbias vdd 0 pd hi vb pb pc nb nc vref vb vb_generator
cwvb vb 0 100f

* one unit load on each mirror pair
xnc nd nc nm 0 sg13_lv_nmos w=2u l=0.5u ng=1
xnb nm nb 0 0 sg13_lv_nmos w=2u l=2u ng=1
vnsense vdd nd 0
xpc pd2 pc pm vdd sg13_lv_pmos w=4u l=0.5u ng=1
xpb pm pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1
vpsense pd2 0 0

.option method=gear reltol=1e-4 itl4=50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vb vref vnsense#branch vpsense#branch

foreach hi 1 0
  alterparam range_hi=$hi
  set range = low
  if $hi = 1
    set range = high
  end

* all nodes at 0 V, enable 20 ns after the supply
  alterparam t_ramp=10n
  alterparam t_en=20n
  reset
  tran 5n 62u uic
  rusage time
  let in = i(vnsense)
  let ip = i(vpsense)
  wrdata startup_{$range}_zero.txt vb vref in ip
  destroy all

* from the settled power-down state
  alterparam t_en=1u
  reset
  tran 5n 62u
  rusage time
  let in = i(vnsense)
  let ip = i(vpsense)
  wrdata startup_{$range}_powerdown.txt vb vref in ip
  destroy all

* a 1 ms supply ramp with enable high
  alterparam t_ramp=1m
  alterparam t_en=0
  reset
  tran 50n 1.062m uic
  rusage time
  let in = i(vnsense)
  let ip = i(vpsense)
  wrdata startup_{$range}_ramp.txt vb vref in ip
  destroy all
end

.endc
.end
