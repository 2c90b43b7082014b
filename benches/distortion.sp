* MAHSI output path transfer for the model's nonlinearity
.include $ROOT/benches/bias_fixture.spice

* feedback cell sampling an ideal sink, its copy through the output mirror into the ADC sampler
* Phase 2 also runs through the first period, so the operating point has the sampling loop closed.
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

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vadc)
echo "* output path, output against level in full scales" > distortion_output.txt

* sweep the held level from 0.05 to 0.95 FS in both ranges
foreach high 1 0
  if $high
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
  let step = 0
  while step < 10
    let level = 0.05 + 0.1*step
    let cell_current = (1.1 + level)*full_scale
    let unit_bias = 1.1*full_scale/8
    alterparam iu = $&unit_bias
    alterparam icell = $&cell_current
    alterparam tper = $&tp
    alterparam hi_level = $&hi_value
    reset
    let tstop = 8*tp + tp/2 + 2n
    let tmax = tp/200
    tran $&tmax $&tstop 0 $&tmax
    let t_held = 8*tp + tp/2 - 0.02*tp
    meas tran out_held find i(vadc) at=$&t_held
    echo $range $&level $&out_held >> distortion_output.txt
    echo "output path, $range range, level $&level FS: $&out_held A"
    rusage time
    destroy all
    let step = step + 1
  end
end
.endc
.end
