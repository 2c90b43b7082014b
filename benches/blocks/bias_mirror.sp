output_mirror with a pMOS stand-in for the output copy
.include $ROOT/benches/bias_fixture.spice
.param iu=0.55u vout=0.45

vdd VDD 0 {vdd}
vpd PD 0 0
xf VDD 0 VB PB PC NB NC VREF bias_fixture iu={iu}

* output copy stand-in, fed y + J
icp gr 0 4.4u
xpr gr gr VDD VDD sg13_lv_pmos w=32u l=1u ng=8
xpc COPY gr VDD VDD sg13_lv_pmos w=32u l=1u ng=8

x1 VDD 0 COPY OUT PC NB NC VREF PD PB G G output_mirror

* ADC sampler
rs OUT s 500
cs OUT 0 1.2p
vs s 0 {vout}

.control
set num_threads=1
foreach h 0 1
  if $h = 1
    alterparam iu = 4.4u
    set r = high
    set fs = 32e-6
    set j = 35.2e-6
  else
    alterparam iu = 0.55u
    set r = low
    set fs = 4e-6
    set j = 4.4e-6
  end
  echo "sweeping the output from 0 to full scale, $r range"
  alterparam vout = 0.45
  reset
  save all @n.xpc.nsg13_lv_pmos[ids] @n.x1.xmjc.nsg13_lv_nmos[ids]
  let jmax = $j + $fs
  set jmaxv = $&jmax
  let step = $fs/16
  set stepv = $&step
  dc icp $j $jmaxv $stepv
  * the block passes the copy current less J to OUT
  let icopy = @n.xpc.nsg13_lv_pmos[ids]
  let iout = i(vs)
  let isink = @n.x1.xmjc.nsg13_lv_nmos[ids]
  let y = icopy - $j
  let ratio_error = (iout - y)/$fs
  let pass_error = (iout + isink - icopy)/$fs
  let j_error = isink/$j - 1
  let copy_offset = v(copy) - v(vref)
  let worst_ratio = vecmax(abs(ratio_error))*100
  let worst_pass = vecmax(abs(pass_error))*100
  let j_err_pct = j_error[0]*100
  let copy_min = vecmin(copy_offset)*1e3
  let copy_max = vecmax(copy_offset)*1e3
  echo "mirror_ratio_error_$r{_}pct = $&worst_ratio"
  echo "mirror_pass_error_$r{_}pct = $&worst_pass"
  echo "mirror_j_error_$r{_}pct = $&j_err_pct"
  echo "mirror_copy_minus_vref_min_$r{_}mv = $&copy_min"
  echo "mirror_copy_minus_vref_max_$r{_}mv = $&copy_max"

  echo "sweeping OUT over its compliance, $r range"
  let ifull = $j + $fs
  set ifullv = $&ifull
  alter icp dc = $ifullv
  dc vs 0.25 0.7 0.05
  let isink = @n.x1.xmjc.nsg13_lv_nmos[ids]
  let iout = i(vs)
  let j_span = (vecmax(isink) - vecmin(isink))/$j*100
  let out_span = (vecmax(iout) - vecmin(iout))/$fs*100
  let copy_span = (vecmax(v(copy)) - vecmin(v(copy)))*1e3
  echo "mirror_compliance_j_change_$r{_}pct = $&j_span"
  echo "mirror_compliance_out_change_$r{_}pct_fs = $&out_span"
  echo "mirror_compliance_copy_change_$r{_}mv = $&copy_span"
  alter icp dc = 4.4u
end
.endc
.end
