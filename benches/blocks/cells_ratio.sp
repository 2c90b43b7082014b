cells ratio: held over sampled current of each cell
.include $ROOT/benches/bias_fixture.spice
* VB of the pinch-off generator at the corner, picked by the supply
.param vbval={vdd < 1.1 ? 0.225 : (vdd > 1.3 ? 0.345 : 0.273)}
.param iu=4.4u fs=32u icell={1.1*fs} tper=500n

vdd vdd 0 {vdd}
* high range follows the full scale
vrange hi 0 {fs > 10u ? vdd : 0}
xbias vdd 0 vb pb pc nb nc vref bias_fixture iu={iu} vbval={vbval}
voff off 0 0
vp1 p1 0 pulse(0 {vdd} 10n 2n 2n {tper/2-9n} {tper})
vp1a p1a 0 pulse(0 {vdd} 10n 2n 2n {tper/2-14n} {tper})
vp2 p2 0 pulse(0 {vdd} {10n+tper/2} 2n 2n {tper/2-9n} {tper})
vp2a p2a 0 pulse(0 {vdd} {10n+tper/2} 2n 2n {tper/2-14n} {tper})

* input cell samples an ideal current in phase 1 and sinks it from an ideal VB in phase 2
xin vdd 0 in sumi sumfi vb inpi inni gi p1 p1a p2 p1 off hi input_cell
xoi vdd 0 inpi inni gi pb pc nb nc off ota
vcath cath 0 1.2
cpd in cath 10p
iin 0 sumi {icell}
vsumfi sumfi 0 {vbval}

* feedback cell samples an ideal sink in phase 2 and feeds the MOCD and COPY sources
xfb vdd 0 sumf mocd copy vb inpf innf gf p1 p2 p2a pc vref off hi bm bm bk bk feedback_cell
xof vdd 0 inpf innf gf pb pc nb nc off ota
ifb sumf 0 {icell}
vmocd mocd 0 {vbval+0.15}
vcopy copy 0 {vdd-0.3}

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vsumfi) i(vcopy) i(vmocd)
let case = 0
while case < 4
  if case = 0
    set label = high_zero
    let fs = 32u
    let tper = 500n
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
  reset
  let tstop = 4*tper
  let tmax = tper/200
  tran $&tmax $&tstop 0 $&tmax
  let t2 = 3*tper + tper - 2n
  let t1 = 3*tper + tper/2 + 1n
  meas tran i_in_held find i(vsumfi) at=$&t2
  meas tran i_copy_held find i(vcopy) at=$&t1
  meas tran i_mocd_held find i(vmocd) at=$&t1
  let e_in = 100*(-i_in_held/icell - 1)
  let e_copy = 100*(i_copy_held/icell - 1)
  let e_mocd = 100*(i_mocd_held/icell - 1)
  echo ratio_input_{$label}_pct = $&e_in
  echo ratio_copy_{$label}_pct = $&e_copy
  echo ratio_mocd_{$label}_pct = $&e_mocd
  let case = case + 1
end
.endc
.end
