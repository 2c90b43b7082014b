* MAHSI model against transistors: steps at codes 8, 32 and 63, and the model's block parameters
.param part=0
.csparam part={part}
.param attempt=0
.csparam attempt={attempt}

* parts 1 to 6: whole filter, high range then low range, codes 8, 32 and 63
.param whole={part >= 1 && part <= 6 ? 1 : 0}
.param code={part == 1 || part == 4 ? 8 : part == 2 || part == 5 ? 32 : 63}
.param range_hi={part <= 3 ? 1 : 0}
.csparam whole={whole} code={code} range_hi={range_hi}
.param fclk_high=2meg fs_high=32u fclk_low=250k fs_low=4u
.param vcathode=1.2 rshunt=10meg sample_lead=0.02
.param y_before=0.25 y_after=0.75 en_period=1 wake_periods=7 periods_before=6 periods_after=8
.param x_before={y_before*code/64} x_after={y_after*code/64}
* open chain of part 12: a step between code 63's two levels
.param chain_step=10 chain_after=6 chain_before=0.24609375 chain_after_level=0.73828125
.param period={range_hi ? 1/fclk_high : 1/fclk_low}
.param t_en={en_period*period} t_off=1 t_step={(en_period+wake_periods+periods_before)*period}
.csparam tstop={(en_period+wake_periods+periods_before+periods_after+1)*period} tmax={period/100}

.if (whole == 1)
.include $ROOT/spice/mahsi.spice
.include $ROOT/benches/harness.spice
.model controller_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller/controller_cosim.vvp"]
+ delay={controller_delay}
xdut vdd 0 in out clk en range code0 code1 code2 code3 code4 code5 mahsi_cosim
.endif

* part 7: MOCD alone on the bias generator of each range, KEEP and REPLICA_LOSS
* held at VB as the input loop holds SUM_IN, LOSS into VB
.if (part == 7)
vdd vdd 0 {vdd}
vpd pd 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0

vhi_high hi_high 0 {vdd}
xbias_high vdd 0 pd hi_high vb_high pb_high pc_high nb_high nc_high vref_high vb_high vb_generator
iin_high 0 in_high dc 0
cwire_high in_high 0 20f
ekeep_high keep_high 0 vb_high 0 1
vloss_high loss_high vb_high 0
erep_high rep_high 0 vb_high 0 1
xmocd_high in_high keep_high loss_high rep_high b0 b1 b2 b3 b4 b5 hi_high pb_high pc_high vdd 0 mocd

xbias_low vdd 0 pd 0 vb_low pb_low pc_low nb_low nc_low vref_low vb_low vb_generator
iin_low 0 in_low dc 0
cwire_low in_low 0 20f
ekeep_low keep_low 0 vb_low 0 1
vloss_low loss_low vb_low 0
erep_low rep_low 0 vb_low 0 1
xmocd_low in_low keep_low loss_low rep_low b0 b1 b2 b3 b4 b5 0 pb_low pc_low vdd 0 mocd
.csparam vsupply={vdd}
.endif

* part 8: input cell alone, photodiode step at the start of a phase 1, held current on SUM_FB
.if (part == 8)
.include $ROOT/benches/bias_fixture.spice
.param vbval={vdd < 1.1 ? 0.225 : (vdd > 1.3 ? 0.345 : 0.273)}
.param iu=4.4u cell_fs=32u tper=500n nstep=8 x1=0.3 x2=0.9 gmic=0.385
vdd vdd 0 {vdd}
vrange hi 0 {cell_fs > 10u ? vdd : 0}
xbias vdd 0 vb pb pc nb nc vref bias_fixture iu={iu} vbval={vbval}
vlo off 0 0
vp1 p1 0 pulse(0 {vdd} 10n 2n 2n {tper/2-9n} {tper})
vp1a p1a 0 pulse(0 {vdd} 10n 2n 2n {tper/2-14n} {tper})
vp2 p2 0 pulse(0 {vdd} {10n+tper/2} 2n 2n {tper/2-9n} {tper})
vcath cath 0 1.2
cpd in cath 10p
rpd in cath 10meg
ipd cath in pwl(0 {x1*cell_fs} {nstep*tper+4n} {x1*cell_fs} {nstep*tper+6n} {x2*cell_fs})
ikeep 0 sumi {1.1*cell_fs}
ckeep sumi 0 2p
xin vdd 0 in sumi sumf vb inpi inni gi p1 p1a p2 p1 off hi input_cell
xoi vdd 0 inpi inni gi pb pc nb nc off ota
vsf sumf vb 0
.ic v(gi)={gmic} v(inni)={vbval} v(inpi)={vbval}
.endif

* part 9: output path, feedback cell sampling an ideal sink and its copy through the output mirror
* into the ADC sampler; phase 2 also runs through the first period, so the operating point has
* the sampling loop closed
.if (part == 9)
.include $ROOT/benches/bias_fixture.spice
.param vbval={vdd < 1.1 ? 0.225 : (vdd > 1.3 ? 0.345 : 0.273)}
.param iu=4.4u icell=35.2u tper=500n hi_level=1
vdd vdd 0 {vdd}
xbias vdd 0 vb pb pc nb nc vref bias_fixture iu={iu} vbval={vbval}
voff off 0 0
vhi hi 0 {hi_level*vdd}
vp1 p1 0 pulse(0 {vdd} {tper+10n} 2n 2n {tper/2-9n} {tper})
vp2 p2 0 pulse({vdd} 0 {tper+3n} 2n 2n {tper/2+5n} {tper})
vp2a p2a 0 pulse({vdd} 0 {tper-2n} 2n 2n {tper/2+10n} {tper})
xfb vdd 0 sum mocd copy vb inp inn gate p1 p2 p2a pc vref off hi bm bm bk bk feedback_cell
xota vdd 0 inp inn gate pb pc nb nc off ota
isum sum 0 {icell}
vmocd mocd 0 {vbval+0.2}
cw_copy copy 0 20f
xout vdd 0 copy out pc nb nc vref off pb go go output_mirror
cadc out 0 1.2p
radc out adc 500
vadc adc 0 0.45
.endif

* part 10: bias generator released from power-down, for the wake-up time of each range
.if (part == 10)
.param hi_level=1 t_release=1u
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0)
vhi hi 0 {hi_level*vdd}
xbias vdd 0 pd hi vb pb pc nb nc vref vb vb_generator
.csparam t_release={t_release}
.endif

* part 11: feedback cell alone, step of its sink at the start of a phase 2, current into the MOCD
* held in the next phase 1; phase 2 also runs through the first period, as in part 9
.if (part == 11)
.include $ROOT/benches/bias_fixture.spice
.param vbval={vdd < 1.1 ? 0.225 : (vdd > 1.3 ? 0.345 : 0.273)}
.param iu=4.4u cell_fs=32u tper=500n hi_level=1 nstep=8 x1=0.3 x2=0.9
vdd vdd 0 {vdd}
xbias vdd 0 vb pb pc nb nc vref bias_fixture iu={iu} vbval={vbval}
voff off 0 0
vhi hi 0 {hi_level*vdd}
vp1 p1 0 pulse(0 {vdd} {tper+10n} 2n 2n {tper/2-9n} {tper})
vp2 p2 0 pulse({vdd} 0 {tper+3n} 2n 2n {tper/2+5n} {tper})
vp2a p2a 0 pulse({vdd} 0 {tper-2n} 2n 2n {tper/2+10n} {tper})
xfb vdd 0 sum mocd copy vb inp inn gate p1 p2 p2a pc vref off hi bm bm bk bk feedback_cell
xota vdd 0 inp inn gate pb pc nb nc off ota
isum sum 0 pwl(0 {(1.1+x1)*cell_fs} {(nstep+0.5)*tper+4n} {(1.1+x1)*cell_fs} {(nstep+0.5)*tper+6n} {(1.1+x2)*cell_fs})
csum sum 0 30f
vmocd mocd 0 {vbval+0.2}
vcopy copy 0 {vdd-0.3}
.endif

* part 12: both cells and the output path in the loop's own wiring, phases and bias, with the
* loop opened at the divider: the feedback cell's copy into a source held above VB
.if (part == 12)
.param hi_level=1 cell_fs=32u tper=500n
vsupply vdd_src 0 pwl(0 0 100n {vdd})
vsupply_sense vdd_src vdd 0
vpd pd 0 0
vprepare prepare 0 {vdd}
vrun run 0 {vdd}
vhi hi 0 {hi_level*vdd}
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n {tper/2-2n} {tper})
rclk clk_src clk 1k
cclk clk 0 20f
xphase vdd 0 clk prepare run p1 p1a p2 p2a join phase_generator
xbias vdd 0 pd hi vb pb pc nb nc vref vb vb_generator
xota_in vdd 0 inp_in inn_in gate_in pb pc nb nc pd ota
xin vdd 0 in sum_in sum_fb vb inp_in inn_in gate_in p1 p1a p2 join pd hi input_cell
xota_fb vdd 0 inp_fb inn_fb gate_fb pb pc nb nc pd ota
xfb vdd 0 sum_fb mocd copy vb inp_fb inn_fb gate_fb p1 p2 p2a pc vref pd hi bm bm bk bk feedback_cell
* divider at code 63 on the input summing node, fed with a constant current, so its KEEP and
* replica outputs load the node as in the loop while nothing feeds the output back
vall_bits all_bits 0 {vdd}
idivider 0 divider_in {1.35*cell_fs}
cw_divider divider_in 0 20f
xmocd divider_in sum_in vb sum_in all_bits all_bits all_bits all_bits all_bits all_bits hi pb pc vdd 0 mocd
emocd mocd_ref 0 vb 0 1
vmocd mocd mocd_ref 0.2
xout vdd 0 copy out pc nb nc vref pd pb go go output_mirror
cw_sum_in sum_in 0 30f
cw_sum_fb sum_fb 0 30f
cw_mocd mocd 0 20f
cw_copy copy 0 20f
cw_vb vb 0 100f
cw_in in 0 50f
cw_out out 0 50f
vcath cath 0 {vcathode}
cpd cath in 10p
rpd cath in {rshunt}
ipd cath in pwl(0 {chain_before*cell_fs} {chain_step*tper} {chain_before*cell_fs} {chain_step*tper+2n} {chain_after_level*cell_fs})
cadc out 0 1.2p
radc out adc 500
vadc adc 0 0.45
.csparam chain_periods={chain_step+chain_after+1}
.endif

.option method=gear reltol=1e-4 itl4=50
.control
set num_threads=1
* keep trtol at its default of 7, which XSPICE devices would cut to 1
set xtrtol=7

if part = 0
  shell python3 $ROOT/scripts/run_parts.py --attempts 2 run.sp 12
  * a batch run must analyse once, so the parent takes one 2 ps step
  tran 1p 2p uic
end

* whole filter: one step a process, because the controller's Icarus runs once a process
if whole = 1
  set wr_singlescale
  set wr_vecnames
  save vadc#branch in
  * chgtol 0.1 pC on the first attempt, the default on a retry (design notes, charge tolerance)
  if attempt = 0
    option chgtol=1e-13
  end
  tran $&tmax $&tstop uic
  rusage time
  let iout = i(vadc)
  let vin = v(in)
  if range_hi = 1
    wrdata model_step_high_{$&code}.txt iout vin
  else
    wrdata model_step_low_{$&code}.txt iout vin
  end
end

* MOCD: incremental KEEP ratio from J to J + FS at code 0, code 63 and each bit alone
if part = 7
  op
  echo "bias VB = $&v(vb_high) V (high), $&v(vb_low) V (low)"
  echo vb_high $&v(vb_high) > model_mocd.txt
  echo vb_low $&v(vb_low) >> model_mocd.txt
  foreach code 0 1 2 4 8 16 32 63
    let code_value = $code
    let bit = 0
    while bit < 6
      let level = $&vsupply*(floor(code_value/2^bit) - 2*floor(code_value/2^(bit+1)))
      alter vb$&bit dc = $&level
      let bit = bit + 1
    end
    dc iin_high 35.2u 67.2u 32u iin_low 4.4u 8.4u 4u
    let ratio_high = (i(ekeep_high)[1] - i(ekeep_high)[0])/32u
    let ratio_low = (i(ekeep_low)[2] - i(ekeep_low)[0])/4u
    echo keep_high_$code $&ratio_high >> model_mocd.txt
    echo keep_low_$code $&ratio_low >> model_mocd.txt
  end
  echo "MOCD ratios written for codes 0, 63 and each bit alone"
  rusage time
end

* input cell: held current at the end of phase 2, before and after the step, both ranges
if part = 8
  save i(vsf) v(in)
  foreach high 1 0
    if $high
      set range = high
      let full_scale = 32u
      let tp = 500n
    else
      set range = low
      alterparam iu=0.55u
      alterparam cell_fs=4u
      alterparam tper=4u
      alterparam gmic=0.262
      reset
      let full_scale = 4u
      let tp = 4u
    end
    let tstop_cell = 10*tp
    let tmax_cell = tp/250
    tran $&tmax_cell $&tstop_cell 0 $&tmax_cell
    let t_before = 7.97*tp
    let t_after = 8.97*tp
    let t_in = 8.45*tp
    meas tran held_before find i(vsf) at=$&t_before
    meas tran held_after find i(vsf) at=$&t_after
    meas tran vin_step find v(in) at=$&t_in
    let target = 0.9*full_scale + 1.1*full_scale + (1.2 - vin_step)/10meg
    let residue = (-held_after - target)/(target + held_before)
    if $high
      echo residue_high $&residue > model_residue.txt
    else
      echo residue_low $&residue >> model_residue.txt
    end
    echo "input cell residue, $range range: $&residue"
    rusage time
    destroy all
  end
end
* output path: output at 0.1 and 0.9 FS after eight periods, for the gain error
if part = 9
  save i(vadc)
  let case = 0
  while case < 4
    if case < 2
      set range = high
      let full_scale = 32u
      let tp = 500n
      let hi_value = 1
    else
      set range = low
      let full_scale = 4u
      let tp = 4u
      let hi_value = 0
    end
    let tenths = 1 + 8*(case - 2*floor(case/2))
    let level = tenths/10
    let cell_current = (1.1 + level)*full_scale
    let unit_bias = 1.1*full_scale/8
    alterparam iu = $&unit_bias
    alterparam icell = $&cell_current
    alterparam tper = $&tp
    alterparam hi_level = $&hi_value
    reset
    let tstop_cell = 8*tp + tp/2 + 2n
    let tmax_cell = tp/200
    tran $&tmax_cell $&tstop_cell 0 $&tmax_cell
    let t_held = 8*tp + tp/2 - 0.02*tp
    meas tran out_held find i(vadc) at=$&t_held
    if case = 0
      echo output_{$range}_{$&tenths} $&out_held > model_output.txt
    else
      echo output_{$range}_{$&tenths} $&out_held >> model_output.txt
    end
    echo "output path, $range range, $&tenths tenths of full scale: $&out_held A"
    rusage time
    destroy all
    let case = case + 1
  end
end
* bias generator: VB, NB and the drop to PB after power-down is released, both ranges
if part = 10
  set wr_singlescale
  set wr_vecnames
  save v(vb) v(nb) v(pb) v(vdd)
  foreach high 1 0
    alterparam hi_level = $high
    reset
    tran 5n 12u 0 5n
    let vb = v(vb)
    let nb = v(nb)
    let pb_drop = v(vdd) - v(pb)
    if $high
      wrdata model_wake_high.txt vb nb pb_drop
    else
      wrdata model_wake_low.txt vb nb pb_drop
    end
    echo "bias generator released from power-down, range bit $high"
    rusage time
    destroy all
  end
end
* feedback cell: current into the MOCD at the end of phase 1, before and after the step
if part = 11
  save i(vmocd)
  foreach high 1 0
    if $high
      set range = high
      let full_scale = 32u
      let tp = 500n
    else
      set range = low
      alterparam iu=0.55u
      alterparam cell_fs=4u
      alterparam tper=4u
      alterparam hi_level=0
      reset
      let full_scale = 4u
      let tp = 4u
    end
    let tstop_cell = 10*tp
    let tmax_cell = tp/250
    tran $&tmax_cell $&tstop_cell 0 $&tmax_cell
    let t_before = 8.48*tp
    let t_after = 9.48*tp
    meas tran fed_before find i(vmocd) at=$&t_before
    meas tran fed_after find i(vmocd) at=$&t_after
    let target = 2.0*full_scale
    let residue = (fed_after - target)/(target - fed_before)
    if $high
      echo residue_feedback_high $&residue > model_residue_feedback.txt
    else
      echo residue_feedback_low $&residue >> model_residue_feedback.txt
    end
    echo "feedback cell residue, $range range: $&residue"
    rusage time
    destroy all
  end
end
* open chain: MOCD feed, output and input node through a step at code 63's levels, both ranges
if part = 12
  set wr_singlescale
  set wr_vecnames
  save vmocd#branch vadc#branch in
  foreach high 1 0
    if $high
      set range = high
      let tp = 500n
    else
      set range = low
      alterparam hi_level=0
      alterparam cell_fs=4u
      alterparam tper=4u
      reset
      let tp = 4u
    end
    let tstop_chain = $&chain_periods*tp
    let tmax_chain = tp/100
    tran $&tmax_chain $&tstop_chain uic
    let feed = i(vmocd)
    let iout = i(vadc)
    let vin = v(in)
    wrdata model_chain_{$range}.txt feed iout vin
    echo "open chain, $range range: step written"
    rusage time
    destroy all
  end
end
.endc
.end
