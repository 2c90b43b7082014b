input cell residue: held current after a step against the step
.include $ROOT/benches/bias_fixture.spice
* VB of the pinch-off generator at the corner, picked by the supply
.param vbval={vdd < 1.1 ? 0.225 : (vdd > 1.3 ? 0.345 : 0.273)}
.param iu=4.4u fs=32u jj={1.1*fs} tper=500n nstep=8 x1=0.3 x2=0.9
.param gmic=0.385

vdd vdd 0 {vdd}
vrange hi 0 {fs > 10u ? vdd : 0}
xbias vdd 0 vb pb pc nb nc vref bias_fixture iu={iu} vbval={vbval}
vlo off 0 0
vp1 p1 0 pulse(0 {vdd} 10n 2n 2n {tper/2-9n} {tper})
vp1a p1a 0 pulse(0 {vdd} 10n 2n 2n {tper/2-14n} {tper})
vp2 p2 0 pulse(0 {vdd} {10n+tper/2} 2n 2n {tper/2-9n} {tper})

* input cell alone: photodiode step at the start of a phase 1, held current on an ideal SUM_FB
vcath cath 0 1.2
cpd in cath 10p
rpd in cath 10meg
ipd cath in pwl(0 {x1*fs} {nstep*tper+4n} {x1*fs} {nstep*tper+6n} {x2*fs})
ikeep 0 sumi {jj}
ckeep sumi 0 2p
xin vdd 0 in sumi sumf vb inpi inni gi p1 p1a p2 p1 off hi input_cell
xoi vdd 0 inpi inni gi pb pc nb nc off ota
vsf sumf vb 0

.ic v(gi)={gmic} v(inni)={vbval} v(inpi)={vbval}

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vsf) v(in)
foreach high 1 0
  if $high
    set range = high
  else
    set range = low
    alterparam iu=0.55u
    alterparam fs=4u
    alterparam tper=4u
    alterparam gmic=0.262
    reset
  end
  let fsv = 32u
  let tp = 500n
  if $high = 0
    let fsv = 4u
    let tp = 4u
  end
  let tstop = 10*tp
  let tmax = tp/250
  tran $&tmax $&tstop 0 $&tmax

* input cell: held current at the end of phase 2, before and after the step
  let t_before = 7.97*tp
  let t_after = 8.97*tp
  let t_in = 8.45*tp
  meas tran held_before find i(vsf) at=$&t_before
  meas tran held_after find i(vsf) at=$&t_after
  meas tran vin_step find v(in) at=$&t_in
  let target = 0.9*fsv + 1.1*fsv + (1.2 - vin_step)/10meg
  let r_in = 100*(-held_after - target)/(target + held_before)
  echo "residue_input_{$range}_pct = $&r_in"

  destroy all
end

* report the CPU time
rusage time
.endc
.end
