vb_generator and output_mirror supply current in power-down
.include $ROOT/benches/bias_fixture.spice
.param hi=0

vdd VDD 0 {vdd}
vpd PD 0 {vdd}
vhi HI 0 {hi}
x1 VDD 0 PD HI VB PB PC NB NC VREF VB vb_generator

* output mirror on the power-down biases, OUT held by the sampler
vddm VDDM 0 {vdd}
x2 VDDM 0 COPY OUT PC NB NC VREF PD PB G G output_mirror
rcopy VDDM COPY 10meg
rs OUT s 500
vs s 0 0.45

vsupply supply 0 {vdd}
rsupply supply 0 1meg

.control
set num_threads=1
op
let vdd_now = v(supply)
set vdd_value = $&vdd_now
foreach h 0 1
  if $h = 1
    alterparam hi = $vdd_value
    set r = high
  else
    alterparam hi = 0
    set r = low
  end
  echo "settling into power-down, $r range"
  reset
  * a transient from all nodes at 0 V, since a failed operating point would pass silently
  tran 10n 20u 0 50n uic
  let n = length(time) - 1
  let ivb = -i(vdd)[n]*1e9
  let iom = -i(vddm)[n]*1e9
  let vbias_n = v(nb)[n]
  let vbias_nc = v(nc)[n]
  let vdd_minus_pb = v(vdd)[n] - v(pb)[n]
  let vdd_minus_pc = v(vdd)[n] - v(pc)[n]
  echo "pd_vb_generator_$r{_}na = $&ivb"
  echo "pd_output_mirror_$r{_}na = $&iom"
  echo "pd_nb_$r = $&vbias_n"
  echo "pd_nc_$r = $&vbias_nc"
  echo "pd_vdd_minus_pb_$r = $&vdd_minus_pb"
  echo "pd_vdd_minus_pc_$r = $&vdd_minus_pc"
end
.endc
.end
