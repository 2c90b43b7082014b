vb_generator against the ideal bias fixture
.include $ROOT/benches/bias_fixture.spice
.param hi=0 iufix=0.55u istep=0

vdd VDD 0 {vdd}
vddf VDDF 0 {vdd}
vpd PD 0 0
vhi HI 0 {hi}
x1 VDD 0 PD HI VB PB PC NB NC VREF VB vb_generator
iload 0 VB pulse(0 {istep} 1u 2n 2n 3u 8u)
vsupply supply 0 {vdd}
rsupply supply 0 1meg
xf VDDF 0 fVB fPB fPC fNB fNC fVREF bias_fixture iu={iufix}

.control
set num_threads=1
op
let vdd_now = v(supply)
set vdd_value = $&vdd_now
foreach h 0 1
  if $h = 1
    alterparam hi = $vdd_value
  else
    alterparam hi = 0
  end
  alterparam iufix=0.55u
  reset
  op
  * feed the fixture with the unit current actually delivered into NC
  let iu = @n.x1.xmsnc.nsg13_lv_pmos[ids]
  if $h = 1
    let iu = iu + @n.x1.xmsnch.nsg13_lv_pmos[ids]
    set r = high
  else
    set r = low
  end
  set iuval = $&iu
  alterparam iufix = $iuval
  reset
  op
  echo "comparing the $r range"
  let dnb = v(nb) - v(fnb)
  let dnc = v(nc) - v(fnc)
  let dpb = v(pb) - v(fpb)
  let dpc = v(pc) - v(fpc)
  let worst = abs(dnb)
  if abs(dnc) gt worst
    let worst = abs(dnc)
  end
  if abs(dpb) gt worst
    let worst = abs(dpb)
  end
  if abs(dpc) gt worst
    let worst = abs(dpc)
  end
  let vref_drop = v(vdd) - v(vref)
  let idd = -i(vdd)
  let vbx = v(vb) - v(x1.vx)
  echo "iu_$r = $iuval"
  echo "nb_$r = $&v(nb)"
  echo "nc_$r = $&v(nc)"
  echo "pb_$r = $&v(pb)"
  echo "pc_$r = $&v(pc)"
  echo "nb_error_$r = $&dnb"
  echo "nc_error_$r = $&dnc"
  echo "pb_error_$r = $&dpb"
  echo "pc_error_$r = $&dpc"
  echo "worst_error_$r = $&worst"
  echo "vref_drop_$r = $&vref_drop"
  echo "vb_$r = $&v(vb)"
  echo "vx_$r = $&v(x1.vx)"
  echo "vb_minus_vx_$r = $&vbx"
  echo "supply_$r = $&idd"
end

* VB load step, 5 uA low and 40 uA high
foreach h 0 1
  if $h = 1
    alterparam hi = $vdd_value
    alterparam istep = 40u
    set r = high
  else
    alterparam hi = 0
    alterparam istep = 5u
    set r = low
  end
  echo "stepping the VB load, $r range"
  reset
  save v(vb)
  tran 0.2n 8u 0 0.5n
  meas tran vb_before find v(vb) at=0.999u
  meas tran vb_loaded find v(vb) at=3.999u
  meas tran vb_peak max v(vb) from=1u to=4u
  meas tran vb_dip min v(vb) from=1u to=4u
  let peak_mv = (vb_peak - vb_before)*1e3
  let dip_mv = (vb_dip - vb_before)*1e3
  let shift_mv = (vb_loaded - vb_before)*1e3
  * last time VB was more than 0.5 mV from its loaded value
  let inwin = (time gt 1u) * (time lt 4u)
  let bad = (abs(v(vb) - vb_loaded) gt 0.5m) * inwin
  let settle_ns = (vecmax(time*bad) - 1u)*1e9
  echo "vb_step_$r{_}peak_mv = $&peak_mv"
  echo "vb_step_$r{_}dip_mv = $&dip_mv"
  echo "vb_step_$r{_}shift_mv = $&shift_mv"
  echo "vb_step_$r{_}settle_ns = $&settle_ns"
end
.endc
.end
