* MAHSI loop stability of both cells and the VB regulator
.param range_hi=1 fs={range_hi ? 32u : 4u} jstand={1.1*fs}
.param xin=0 imocd={jstand} icell={jstand} iload=0

vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0
vhi hi 0 {vdd*range_hi}

* bias for the cell loops, code 32 on the divider
xbias vdd 0 off hi vb pb pc nb nc vref vb vb_generator
cwvb vb 0 100f

* input loop: sampling input cell, photodiode joined, divider outputs on the summing node
xin vdd 0 in sumi sumx vb inpa inni gi on on off on off hi input_cell
xoi vdd 0 inpb inni gi pb pc nb nc off ota
vpi inpb inpa dc 0 ac 0
iii 0 inpb dc 0 ac 0
vcath cath 0 1.2
cpd cath in 10p
rpd cath in 10meg
ipd cath in {xin}
xmocd mocdin sumi vb sumi off off off off off on hi pb pc vdd 0 mocd
imocd vdd mocdin {imocd}
vsumx sumx vb 0

* feedback loop: sampling feedback cell over a held input cell
* The held cell's gate comes from a twin cell, and ngspice found no operating point for
* this group on the real regulator, so the group runs on the bias fixture, which copies
* every bias structure of vb_generator with ideal unit currents. Its VB follows the
* regulator's VB at the three corners (0.221, 0.273 and 0.337 V) through their supplies.
.include $ROOT/benches/bias_fixture.spice
.param vbfit={0.273 + 0.4833*(vdd-1.2) + 0.4167*(vdd-1.2)*(vdd-1.2)}
xbiasf vdd 0 vbf pbf pcf nbf ncf vreff bias_fixture iu={range_hi ? 4.4u : 0.55u} vbval={vbfit}
xfb vdd 0 sumf mocdf copy vbf inpfa innf gf off on on pcf vreff off hi bmo bmg bko bkg feedback_cell
xof vdd 0 inpfb innf gf pbf pcf nbf ncf off ota
vpf inpfb inpfa dc 0 ac 0
iif 0 inpfb dc 0 ac 0
vmocdf mocdf vbf 0.15

* booster loops opened between each booster output and its cascode gate
vpm bmg bmo dc 0 ac 0
iim 0 bmg dc 0 ac 0
vpk bkg bko dc 0 ac 0
iik 0 bkg dc 0 ac 0

* output mirror on the feedback cell's copy, loaded by the ADC sampler
xom vdd 0 copy outm pcf nbf ncf vreff off pbf goo goc output_mirror
vpo goc goo dc 0 ac 0
iio 0 goc dc 0 ac 0
cadc outm 0 1.2p
radc outm adcm 500
vadc adcm 0 0.45
xhold vdd 0 inh sumh sumf vbf inph innh gh off off on off off hi input_cell
rinnh innh vbf 1g
rinph inph vbf 1g
rinh inh vbf 1g
rsumh sumh vbf 1g

* twin sampling cell that sets the held gate, buffered so the hold node sees only the gate
xtw vdd 0 intw sumt sumtx vbf inpt innt gt on on off off off hi input_cell
xot vdd 0 inpt innt gt pbf pcf nbf ncf off ota
egh gh 0 gt 0 1
it vdd sumt {icell}
vsumtx sumtx vbf 0
rintw intw vbf 1g

* VB regulator on its own, loop opened between VB and its sense input
xbv vdd 0 off hi vbr pbr pcr nbr ncr vrefr vbs vb_generator
vpv vbs vbr dc 0 ac 0
iiv 0 vbs dc 0 ac 0
ildv vdd vbr {iload}
cwvbr vbr 0 100f

.control
set num_threads=1
let case = 0
while case < 4
  if case = 0
    set range = high
    alterparam range_hi = 1
    let fsv = 32e-6
  end
  if case = 2
    set range = low
    alterparam range_hi = 0
    let fsv = 4e-6
  end
  if case = 0 or case = 2
    set level = zero
    let xv = 0
    let imv = 1.1*fsv
    let icv = 1.1*fsv
    let ilv = 0
  else
    set level = full
    let xv = 0.5*fsv
    let imv = 2.1*fsv
    let icv = 2.1*fsv
    let ilv = 4.5*fsv
  end
  alterparam xin = $&xv
  alterparam imocd = $&imv
  alterparam icell = $&icv
  alterparam iload = $&ilv
  reset

* voltage injection, then current injection, at each probe
  alter vpi acmag = 1
  alter vpf acmag = 1
  alter vpv acmag = 1
  alter vpm acmag = 1
  alter vpk acmag = 1
  alter vpo acmag = 1
  ac dec 10 1k 1g
  rusage time
  set vplot = $curplot
  alter vpi acmag = 0
  alter vpf acmag = 0
  alter vpv acmag = 0
  alter vpm acmag = 0
  alter vpk acmag = 0
  alter vpo acmag = 0
  alter iii acmag = 1
  alter iif acmag = 1
  alter iiv acmag = 1
  alter iim acmag = 1
  alter iik acmag = 1
  alter iio acmag = 1
  ac dec 10 1k 1g
  rusage time
  alter iii acmag = 0
  alter iif acmag = 0
  alter iiv acmag = 0
  alter iim acmag = 0
  alter iik acmag = 0
  alter iio acmag = 0

* return ratios and their margins
  let tr = 1/({$vplot}.v(inpb) + 1 - i(vpi)) - 1
  let tdb = db(tr)
  let tph = 180/pi*cph(tr)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  let lowrr = real(tr[0])
  echo "input_{$range}_{$level}_deg = $&pm"
  echo "input_{$range}_{$level}_dc_return_ratio = $&lowrr"

  let tr = 1/({$vplot}.v(inpfb) + 1 - i(vpf)) - 1
  let tdb = db(tr)
  let tph = 180/pi*cph(tr)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  let lowrr = real(tr[0])
  echo "feedback_{$range}_{$level}_deg = $&pm"
  echo "feedback_{$range}_{$level}_dc_return_ratio = $&lowrr"

  let tr = 1/({$vplot}.v(vbs) + 1 - i(vpv)) - 1
  let tdb = db(tr)
  let tph = 180/pi*cph(tr)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  let lowrr = real(tr[0])
  echo "vb_{$range}_{$level}_deg = $&pm"
  echo "vb_{$range}_{$level}_dc_return_ratio = $&lowrr"

  let tr = 1/({$vplot}.v(bmg) + 1 - i(vpm)) - 1
  let tdb = db(tr)
  let tph = 180/pi*cph(tr)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  echo "booster_memory_{$range}_{$level}_deg = $&pm"

  let tr = 1/({$vplot}.v(bkg) + 1 - i(vpk)) - 1
  let tdb = db(tr)
  let tph = 180/pi*cph(tr)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  echo "booster_mocd_{$range}_{$level}_deg = $&pm"

  let tr = 1/({$vplot}.v(goc) + 1 - i(vpo)) - 1
  let tdb = db(tr)
  let tph = 180/pi*cph(tr)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  echo "booster_output_{$range}_{$level}_deg = $&pm"
  let case = case + 1
end

.endc
.end
