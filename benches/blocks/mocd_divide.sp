* MAHSI MOCD division, KEEP to LOSS sensitivity, leakage and step
.include $ROOT/benches/bias_fixture.spice

* VB per corner, exact at 1.08 V (0.225), 1.2 V (0.273) and 1.32 V (0.345)
.param vbval={0.273 + 0.5*(vdd-1.2) + 0.8333*(vdd-1.2)*(vdd-1.2)}
.csparam vsupply={vdd} vbias={vbval}

vdd vdd 0 {vdd}

* code bits, shared by both instances
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0

* replica feed switch: 0 runs J, 1 pulls the divider's PB to VDD for the leakage points
vjstop jstop 0 0

* high range: HI = 1, I_U = 4.4 uA, with a copy of the replica feed read in vfeed
xbias_high vdd 0 vb_high pb_high pc_high nb_high nc_high vref_high bias_fixture iu=4.4u vbval={vbval}
bpb_high pbm_high 0 v = v(pb_high) + v(jstop)*(v(vdd) - v(pb_high))
iin_high 0 drive_high dc 0
istep_high 0 drive_high dc 0 pulse(0 32u 5n 1n 1n 200n 400n)
cwire_high in_high 0 50f
vmeter_high drive_high in_high 0
vkeep_high keep_high 0 {vbval}
vloss_high loss_high 0 {vbval}
vrep_high rep_high 0 {vbval}
xfeed_high feed_mid_high pb_high vdd vdd sg13_lv_pmos w=32u l=2u ng=8
xfeedc_high feed_high pc_high feed_mid_high vdd sg13_lv_pmos w=32u l=0.5u ng=8
vfeed_high feed_high 0 {vbval+0.02}
xmocd_high in_high keep_high loss_high rep_high b0 b1 b2 b3 b4 b5 vdd pbm_high pc_high vdd 0 mocd

* low range: HI = 0, I_U = 0.55 uA
xbias_low vdd 0 vb_low pb_low pc_low nb_low nc_low vref_low bias_fixture iu=0.55u vbval={vbval}
bpb_low pbm_low 0 v = v(pb_low) + v(jstop)*(v(vdd) - v(pb_low))
iin_low 0 drive_low dc 0
vmeter_low drive_low in_low 0
vkeep_low keep_low 0 {vbval}
vloss_low loss_low 0 {vbval}
vrep_low rep_low 0 {vbval}
xfeed_low feed_mid_low pb_low vdd vdd sg13_lv_pmos w=32u l=2u ng=8
xfeedc_low feed_low pc_low feed_mid_low vdd sg13_lv_pmos w=32u l=0.5u ng=8
vfeed_low feed_low 0 {vbval+0.02}
xmocd_low in_low keep_low loss_low rep_low b0 b1 b2 b3 b4 b5 0 pbm_low pc_low vdd 0 mocd

.control
set num_threads=1
echo mocd_vb_v = $&vbias

* full scale 32 uA high, 4 uA low, swept to 2.1 FS in 20 steps
foreach code 1 8 16 32 48 63
  echo running code $code
  let code_value = $code
  let a = code_value/64
  let bit = 0
  while bit < 6
    let level = $&vsupply*(floor(code_value/2^bit) - 2*floor(code_value/2^(bit+1)))
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end

  foreach range 1 0
    if $range = 1
      set side = high
      set tag = high_c
      let full_scale = 32u
      dc iin_high 0 67.2u 3.36u
    else
      set side = low
      set tag = low_c
      let full_scale = 4u
      dc iin_low 0 8.4u 0.42u
    end
    let input = i(vmeter_$side)
    let loss = i(vloss_$side)
    let keep = i(vkeep_$side)
    let replica = i(vrep_$side)
    let feed = i(vfeed_$side)
    let loss_main = loss - loss[0]
    let loss_error = 100*(loss_main[2,20]/input[2,20] - a)
    let loss_error_end = loss_error[18]
    let loss_error_max = vecmax(abs(loss_error))
    let loss_error_rel = 100*loss_error_end/(100*a)
    let replica_error = 100*(replica[20]/feed[20] - a)
    let replica_error_rel = 100*replica_error/(100*a)
    let keep_at_zero = keep[0]
    let vin_over_vb = v(in_$side)[20] - $&vbias
    echo mocd_loss_error_pct_$tag$code = $&loss_error_end
    echo mocd_loss_error_max_pct_$tag$code = $&loss_error_max
    echo mocd_loss_error_pct_of_a_$tag$code = $&loss_error_rel
    echo mocd_replica_error_pct_$tag$code = $&replica_error
    echo mocd_replica_error_pct_of_a_$tag$code = $&replica_error_rel
    echo mocd_keep_at_zero_a_$tag$code = $&keep_at_zero
    echo mocd_vin_over_vb_v_$tag$code = $&vin_over_vb

    * raise KEEP by 1 mV at 1 FS and read the LOSS change
    if code_value = 32 | code_value = 63
      let keep_low_v = $&vbias - 0.5m
      let keep_high_v = $&vbias + 0.5m
      alter iin_$side dc = $&full_scale
      dc vkeep_$side $&keep_low_v $&keep_high_v 1m
      let sensitivity = 100*(i(vloss_$side)[1] - i(vloss_$side)[0])/$&full_scale
      echo mocd_keep_loss_sens_pct_per_mv_$tag$code = $&sensitivity
      alter iin_$side dc = 0
    end
  end

  * leakage at zero input with the replica feed off, so every terminal current is leakage
  if code_value = 1 | code_value = 63
    alter vjstop dc = 1
    op
    echo mocd_leak_keep_a_high_c$code = $&i(vkeep_high)
    echo mocd_leak_loss_a_high_c$code = $&i(vloss_high)
    echo mocd_leak_replica_loss_a_high_c$code = $&i(vrep_high)
    echo mocd_leak_keep_a_low_c$code = $&i(vkeep_low)
    echo mocd_leak_loss_a_low_c$code = $&i(vloss_low)
    echo mocd_leak_replica_loss_a_low_c$code = $&i(vrep_low)
    let rail_drop = v(vdd) - v(xmocd_high.hi_rail)
    echo mocd_hi_rail_drop_v_high_c$code = $&rail_drop
    alter vjstop dc = 0
  end
end

* step of 1 FS into the high-range input at code 32, 50 fF of wiring on IN
echo running step
alter vb5 dc = $&vsupply
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
tran 0.1n 100n
let loss_step = i(vloss_high) - i(vloss_high)[0]
let settle_error = abs(loss_step/(0.5*32u) - 1)
meas tran settle_1pct when settle_error=0.01 cross=last
meas tran settle_01pct when settle_error=0.001 cross=last
let mocd_step_settle_1pct_s = settle_1pct - 5n
let mocd_step_settle_01pct_s = settle_01pct - 5n
print mocd_step_settle_1pct_s mocd_step_settle_01pct_s
rusage
.endc
.end
