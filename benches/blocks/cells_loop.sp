cells loop: both cells and OTAs around an ideal MOCD
.include $ROOT/benches/bias_fixture.spice
* VB of the pinch-off generator at the corner, picked by the supply
.param vbval={vdd < 1.1 ? 0.225 : (vdd > 1.3 ? 0.345 : 0.273)}
.param iu=4.4u fs=32u jj={1.1*fs} tper=500n code=32 aa={code/64}
.param x1=0.1 x2=0.4 nstep=8 gfic=0.69 gmic=0.385

vdd vdd 0 {vdd}
* high range follows the full scale
vrange hi 0 {fs > 10u ? vdd : 0}
xbias vdd 0 vb pb pc nb nc vref bias_fixture iu={iu} vbval={vbval}
vlo off 0 0

* phases from ideal sources
vp1 p1 0 pulse(0 {vdd} 10n 2n 2n {tper/2-9n} {tper})
vp1a p1a 0 pulse(0 {vdd} 10n 2n 2n {tper/2-14n} {tper})
vp2 p2 0 pulse(0 {vdd} {10n+tper/2} 2n 2n {tper/2-9n} {tper})
vp2a p2a 0 pulse(0 {vdd} {10n+tper/2} 2n 2n {tper/2-14n} {tper})

* photodiode, step between two levels at the start of period nstep
vcath cath 0 1.2
cpd in cath 10p
rpd in cath 10meg
ipd cath in pwl(0 {x1*fs} {nstep*tper+4n} {x1*fs} {nstep*tper+6n} {x2*fs})

* input cell and its OTA
xin vdd 0 in sumi sumf vb inpi inni gi p1 p1a p2 p1 off hi input_cell
xoi vdd 0 inpi inni gi pb pc nb nc off ota

* feedback cell and its OTA
xfb vdd 0 sumf mocd copy vb inpf innf gf p1 p2 p2a pc vref off hi bm bm bk bk feedback_cell
xof vdd 0 inpf innf gf pb pc nb nc off ota

* ideal MOCD, KEEP (1-a) and the replica a J into the input summing node
vmocd mocd vb 0.15
fkeep 0 sumi vmocd {1-aa}
irep 0 sumi {aa*jj}

* ideal cascode and J sink on the output copy
vcopy copy 0 {vdd-0.3}

.ic v(gf)={gfic} v(innf)={vbval} v(inpf)={vbval} v(gi)={gmic} v(inni)={vbval} v(inpi)={vbval}

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vcopy) v(in)
let runs = 4
let run = 0
while run < runs
  if run = 0
    set label = high_code32
    let tper = 500n
    let fs = 32u
    let code = 32
    let x1 = 0.1
    let x2 = 0.4
    let nstep = 8
  end
  if run = 1
    set label = high_code8
    let code = 8
    let x1 = 0.01
    let x2 = 0.1
    let nstep = 14
  end
  if run = 2
    set label = low_code32
    let tper = 4u
    let fs = 4u
    let code = 32
    let x1 = 0.1
    let x2 = 0.4
    let nstep = 8
  end
  if run = 3
    set label = low_code8
    let code = 8
    let x1 = 0.01
    let x2 = 0.1
    let nstep = 14
  end
  let jj = 1.1*fs
  let iu = jj/8
  alterparam iu = $&iu
  alterparam fs = $&fs
  alterparam tper = $&tper
  alterparam code = $&code
  alterparam x1 = $&x1
  alterparam x2 = $&x2
  alterparam nstep = $&nstep
  if fs > 10u
    alterparam gfic = 0.69
    alterparam gmic = 0.385
  else
    alterparam gfic = 0.829
    alterparam gmic = 0.262
  end
  reset
  let nper = 2*nstep
  let tstop = nper*tper + 20n
  let tmax = tper/200
  echo running $label
  tran $&tmax $&tstop 0 $&tmax

* sample y at the end of every phase 1
  let aa = code/64
  let ys = vector(nper)
  let xs = vector(nper)
  let k = 0
  while k < nper
    let ts = k*tper + tper/2 + 1n
    meas tran ysamp find i(vcopy) at=$&ts
    meas tran vin find v(in) at=$&ts
    let ys[k] = ysamp - jj
    let xs[k] = (1.2 - vin)/10meg
    if k < nstep
      let xs[k] = xs[k] + x1*fs
    else
      let xs[k] = xs[k] + x2*fs
    end
    let k = k + 1
  end

* largest gap to y(n+1) = x(n+1) + (1 - a) y(n), startup periods left out
  let gap = 0
  let k = 2
  while k < nper - 1
    let g = abs(ys[k+1] - xs[k] - (1 - aa)*ys[k])
    if g > gap
      let gap = g
    end
    let k = k + 1
  end
  let gap_pct = 100*gap/fs
  echo loop_{$label}_gap_pct = $&gap_pct

* DC gain from the two levels, Aitken extrapolation of the last three samples
  let i = nstep - 1
  let d1 = ys[i-1] - ys[i-2]
  let d2 = ys[i] - ys[i-1]
  let yinf1 = ys[i] - d2*d2/(d2 - d1)
  let i = nper - 1
  let d1 = ys[i-1] - ys[i-2]
  let d2 = ys[i] - ys[i-1]
  let yinf2 = ys[i] - d2*d2/(d2 - d1)
  let gain = (yinf2 - yinf1)/((x2 - x1)*fs)
  let gain_err = 100*(gain*aa - 1)
  let y2_pct = 100*yinf2/fs
  echo loop_{$label}_gain = $&gain
  echo loop_{$label}_gain_error_pct = $&gain_err
  echo loop_{$label}_y2_pct = $&y2_pct
  print ys xs > samples_{$label}.txt
  let run = run + 1
end
.endc
.end
