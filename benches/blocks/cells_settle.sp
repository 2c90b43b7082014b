cells settle: step of 1% FS into each summing node while sampling
.include $ROOT/benches/bias_fixture.spice
* VB of the pinch-off generator at the corner, picked by the supply
.param vbval={vdd < 1.1 ? 0.225 : (vdd > 1.3 ? 0.345 : 0.273)}
.param iu=4.4u fs=32u jj={1.1*fs} tstep=1u tend=3u twin=230n istep={0.01*fs}

vdd vdd 0 {vdd}
* high range follows the full scale
vrange hi 0 {fs > 10u ? vdd : 0}
xbias vdd 0 vb pb pc nb nc vref bias_fixture iu={iu} vbval={vbval}
vhi on 0 {vdd}
vlo off 0 0

* input cell sampling, photodiode joined
vmi vssi 0 0
xin vdd vssi in sumi sumfi vb inpi inni gi on on off on off hi input_cell
xoi vdd 0 inpi inni gi pb pc nb nc off ota
vcath cath 0 1.2
cpd in cath 10p
rpd in cath 10meg
ckeep sumi 0 4p
iin 0 sumi {jj}
* A 1 nA step is below the simulator's current resolution at J, so the step is 1% FS.
istepi 0 sumi pulse(0 {istep} {tstep} 1n 1n 1 2)
vsfi sumfi vb 0

* feedback cell sampling into an ideal held sink
xfb vdd 0 sumf mocd copy vb inpf innf gf off on on pc vref off hi bm bm bk bk feedback_cell
xof vdd 0 inpf innf gf pb pc nb nc off ota
ifb sumf 0 {jj}
istepf sumf 0 pulse(0 {istep} {tstep} 1n 1n 1 2)
vmocd mocd 0 {vbval+0.15}
vcopy copy 0 {vdd-0.3}

.control
set num_threads=1
option method=gear reltol=1e-5 abstol=1e-14
save v(sumi) v(gi) v(sumf) v(gf) i(vmi) i(vcopy)
foreach high 1 0
  if $high
    set range = high
    let tstep = 1u
    let tend = 3u
    let twin = 230n
    let istep = 320n
  else
    set range = low
    alterparam iu=0.55u
    alterparam fs=4u
    alterparam istep=40n
    alterparam tstep=8u
    reset
    let tstep = 8u
    let tend = 24u
    let twin = 1.9u
    let istep = 40n
  end
  tran 1n $&tend 0 5n
  let tw = tstep + twin
  let tw2 = tend - 10n
  let tb = tstep - 10n
  meas tran in0 find i(vmi) at=$&tb
  meas tran inw find i(vmi) at=$&tw
  meas tran inf find i(vmi) at=$&tw2
  meas tran fb0 find i(vcopy) at=$&tb
  meas tran fbw find i(vcopy) at=$&tw
  meas tran fbf find i(vcopy) at=$&tw2
  meas tran gi0 find v(gi) at=$&tb
  meas tran gf0 find v(gf) at=$&tb
  meas tran si0 find v(sumi) at=$&tb
  meas tran sf0 find v(sumf) at=$&tb
  let r_in = 100*(1 - (inw - in0)/istep)
  let f_in = 100*(1 - (inf - in0)/istep)
  let r_fb = 100*(1 - (fbw - fb0)/istep)
  let f_fb = 100*(1 - (fbf - fb0)/istep)
  echo settle_input_{$range}_window_pct = $&r_in
  echo settle_input_{$range}_final_pct = $&f_in
  echo settle_feedback_{$range}_window_pct = $&r_fb
  echo settle_feedback_{$range}_final_pct = $&f_fb
  echo op_input_{$range}_gate_V = $&gi0
  echo op_input_{$range}_sum_V = $&si0
  echo op_feedback_{$range}_gate_V = $&gf0
  echo op_feedback_{$range}_sum_V = $&sf0
end
.endc
.end
