Feedback cell: held MOCD feed against the MOCD input voltage
.include $ROOT/benches/bias_fixture.spice
* VB of the pinch-off generator at the corner, picked by the supply
.param vbval={vdd < 1.1 ? 0.225 : (vdd > 1.3 ? 0.345 : 0.273)}
.param iu=4.4u icell=35.2u tper=500n hi=1 lift=0.2

vdd vdd 0 {vdd}
xbias vdd 0 vb pb pc nb nc vref bias_fixture iu={iu} vbval={vbval}
voff off 0 0
vhi hi 0 {hi*vdd}
* phases as in feedback_cell_ratio.sp
vp1 p1 0 pulse(0 {vdd} {tper+10n} 2n 2n {tper/2-9n} {tper})
vp2 p2 0 pulse({vdd} 0 {tper+3n} 2n 2n {tper/2+5n} {tper})
vp2a p2a 0 pulse({vdd} 0 {tper-2n} 2n 2n {tper/2+10n} {tper})

* cell samples an ideal sink at 2.1 FS, the MOCD input held LIFT above VB
xfb vdd 0 sum mocd copy vb inp inn gate p1 p2 p2a pc vref off hi bm bm bk bk feedback_cell
xota vdd 0 inp inn gate pb pc nb nc off ota
isum sum 0 {icell}
vmocd mocd 0 {vbval+lift}
vcopy copy 0 {vdd-0.3}

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vmocd)
let ranges = 0
while ranges < 2
  if ranges = 0
    set label = high
    let fs = 32u
    let tper = 500n
    let range = 1
  else
    set label = low
    let fs = 4u
    let tper = 4u
    let range = 0
  end
  let icell = 2.1*fs
  let iu = 1.1*fs/8
  alterparam iu = $&iu
  alterparam icell = $&icell
  alterparam tper = $&tper
  alterparam hi = $&range

  * MOCD input from VB to VB + 0.3 V, the held feed read in the eighth phase 1
  let lowest = 1
  let highest = 0
  let steps = 0
  while steps < 4
    let lift = 0.1*steps
    alterparam lift = $&lift
    reset
    let tstop = 8*tper + tper/2 + 2n
    let tmax = tper/200
    tran $&tmax $&tstop 0 $&tmax
    rusage time
    let t_held = 8*tper + tper/2 + 1n
    meas tran i_mocd find i(vmocd) at=$&t_held
    let ratio = i_mocd/icell
    if ratio < lowest
      let lowest = ratio
    end
    if ratio > highest
      let highest = ratio
    end
    let steps = steps + 1
  end

  * spread over the sweep, in per cent of the held current
  let spread = 100*(highest - lowest)/highest
  echo sweep_{$label}_pct = $&spread
  let ranges = ranges + 1
end
.endc
.end
