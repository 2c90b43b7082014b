Input cell ratio: held over sampled current of the input cell
.include $ROOT/benches/bias_fixture.spice
* VB of the pinch-off generator at the corner, picked by the supply
.param vbval={vdd < 1.1 ? 0.225 : (vdd > 1.3 ? 0.345 : 0.273)}
.param iu=4.4u icell=35.2u tper=500n hi=1

vdd vdd 0 {vdd}
xbias vdd 0 vb pb pc nb nc vref bias_fixture iu={iu} vbval={vbval}
voff off 0 0
vhi hi 0 {hi*vdd}
vp1 p1 0 pulse(0 {vdd} 10n 2n 2n {tper/2-9n} {tper})
vp1a p1a 0 pulse(0 {vdd} 10n 2n 2n {tper/2-14n} {tper})
vp2 p2 0 pulse(0 {vdd} {10n+tper/2} 2n 2n {tper/2-9n} {tper})

* cell samples an ideal current in phase 1 and sinks it from an ideal VB in phase 2
xin vdd 0 in sumi sumfi vb inpi inni gi p1 p1a p2 p1 off hi input_cell
xoi vdd 0 inpi inni gi pb pc nb nc off ota
vcath cath 0 1.2
cpd in cath 10p
iin 0 sumi {icell}
vsumfi sumfi 0 {vbval}

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vsumfi) v(sumi)
let worst = 0
let shift_worst = 0
let v_zero = 0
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

* held current at the end of the fourth phase 2
  let tstop = 4*tper
  let tmax = tper/200
  tran $&tmax $&tstop 0 $&tmax
  let t2 = 3*tper + tper - 2n
  meas tran i_held find i(vsumfi) at=$&t2
  let error = 100*(-i_held/icell - 1)
  echo ratio_{$label}_pct = $&error
  if abs(error) > worst
    let worst = abs(error)
  end

* summing node as the amplifier's inputs open in the fourth phase 1
  let t1 = 3*tper + tper/2 - 2n
  meas tran v_sample find v(sumi) at=$&t1
  if level < 2
    let v_zero = v_sample
  else
    let shift = 1e3*(v_sample - v_zero)
    echo sum_shift_{$label}_mv = $&shift
    if abs(shift) > shift_worst
      let shift_worst = abs(shift)
    end
  end
  let case = case + 1
end
echo ratio_error_pct = $&worst
echo sum_shift_mv = $&shift_worst

* report the CPU time; the totaltime keyword prints nothing in ngspice 45
rusage
.endc
.end
