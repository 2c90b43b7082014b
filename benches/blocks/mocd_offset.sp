* MAHSI MOCD KEEP share and slope at code 8 against the KEEP to LOSS voltage
.include $ROOT/benches/bias_fixture.spice

* VB per corner, exact at 1.08 V (0.225), 1.2 V (0.273) and 1.32 V (0.345)
.param vbval={0.273 + 0.5*(vdd-1.2) + 0.8333*(vdd-1.2)*(vdd-1.2)}
.csparam vbias={vbval}

vdd vdd 0 {vdd}

* code 8
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
vb4 b4 0 0
vb5 b5 0 0

* high range, full scale 32 uA
xbias_high vdd 0 vb_high pb_high pc_high nb_high nc_high vref_high bias_fixture iu=4.4u vbval={vbval}
iin_high 0 in_high dc 0
vkeep_high keep_high 0 {vbval}
vloss_high loss_high 0 {vbval}
vrep_high rep_high 0 {vbval}
xmocd_high in_high keep_high loss_high rep_high b0 b1 b2 b3 b4 b5 vdd pb_high pc_high vdd 0 mocd

* low range, full scale 4 uA
xbias_low vdd 0 vb_low pb_low pc_low nb_low nc_low vref_low bias_fixture iu=0.55u vbval={vbval}
iin_low 0 in_low dc 0
vkeep_low keep_low 0 {vbval}
vloss_low loss_low 0 {vbval}
vrep_low rep_low 0 {vbval}
xmocd_low in_low keep_low loss_low rep_low b0 b1 b2 b3 b4 b5 0 pb_low pc_low vdd 0 mocd

.control
set num_threads=1

* set KEEP 1 mV below LOSS (step 0), at LOSS (1) and 1 mV above it (2), with
* the divider input at the two levels of the gain benches (1.35 and 1.85 FS)
foreach step 0 1 2
  echo running step $step
  let vk = $&vbias + ($step - 1)*1m
  alter vkeep_high dc = $&vk
  alter vkeep_low dc = $&vk
  dc iin_high 43.2u 59.2u 16u
  let slope = 100*((i(vkeep_high)[1] - i(vkeep_high)[0])/16u/0.875 - 1)
  let share = 100*(i(vkeep_high)[0]/43.2u/0.875 - 1)
  echo keep_slope_error_high_step{$step}_pct = $&slope
  echo keep_share_error_high_step{$step}_pct = $&share
  dc iin_low 5.4u 7.4u 2u
  let slope = 100*((i(vkeep_low)[1] - i(vkeep_low)[0])/2u/0.875 - 1)
  let share = 100*(i(vkeep_low)[0]/5.4u/0.875 - 1)
  echo keep_slope_error_low_step{$step}_pct = $&slope
  echo keep_share_error_low_step{$step}_pct = $&share
end
rusage time
.endc
.end
