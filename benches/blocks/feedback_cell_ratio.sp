Feedback cell ratio: output copy held over the sampled current
.include $ROOT/benches/bias_fixture.spice
* VB of the pinch-off generator at the corner, picked by the supply
.param vbval={vdd < 1.1 ? 0.225 : (vdd > 1.3 ? 0.345 : 0.273)}
.param iu=4.4u icell=35.2u tper=500n hi=1

vdd vdd 0 {vdd}
xbias vdd 0 vb pb pc nb nc vref bias_fixture iu={iu} vbval={vbval}
voff off 0 0
vhi hi 0 {hi*vdd}
* phases as in the filter, but phase 2 also runs through the whole first period,
* so the operating point has the sampling loop closed and no floating OTA input
vp1 p1 0 pulse(0 {vdd} {tper+10n} 2n 2n {tper/2-9n} {tper})
vp2 p2 0 pulse({vdd} 0 {tper+3n} 2n 2n {tper/2+5n} {tper})
vp2a p2a 0 pulse({vdd} 0 {tper-2n} 2n 2n {tper/2+10n} {tper})

* cell samples an ideal sink in phase 2 and feeds its copies into fixed drains
xfb vdd 0 sum mocd copy vb inp inn gate p1 p2 p2a pc vref off hi bm bm bk bk feedback_cell
xota vdd 0 inp inn gate pb pc nb nc off ota
isum sum 0 {icell}
vmocd mocd 0 {vbval+0.2}
vcopy copy 0 {vdd-0.3}

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vcopy) i(vmocd)
let worst = 0
let case = 0
while case < 4
  if case = 0
    set label = high_zero
    let fs = 32u
    let tper = 500n
    let range = 1
    let level = 1.1
  end
  if case = 1
    set label = high_full
    let level = 2.1
  end
  if case = 2
    set label = low_zero
    let fs = 4u
    let tper = 4u
    let range = 0
    let level = 1.1
  end
  if case = 3
    set label = low_full
    let level = 2.1
  end
  let icell = level*fs
  let iu = 1.1*fs/8
  alterparam iu = $&iu
  alterparam icell = $&icell
  alterparam tper = $&tper
  alterparam hi = $&range
  reset

* measure in the eighth phase 1, because the extracted cell at ss_cold
* needs seven periods to settle from its operating point
  let tstop = 8*tper + tper/2 + 2n
  let tmax = tper/200
  tran $&tmax $&tstop 0 $&tmax
  let t_held = 8*tper + tper/2 + 1n
  meas tran i_held find i(vcopy) at=$&t_held
  meas tran i_mocd find i(vmocd) at=$&t_held
  let error = 100*(i_held/icell - 1)
  let error_mocd = 100*(i_mocd/icell - 1)
  echo ratio_{$label}_pct = $&error
  echo mocd_{$label}_pct = $&error_mocd

* report the CPU time of each case, because reset restarts the count
  rusage time
  if abs(error) > worst
    let worst = abs(error)
  end
  let case = case + 1
end
echo ratio_error_pct = $&worst
.endc
.end
