cells margin: loop gain of both cell loops by Middlebrook's double injection
.include $ROOT/benches/bias_fixture.spice
* VB of the pinch-off generator at the corner, picked by the supply
.param vbval={vdd < 1.1 ? 0.225 : (vdd > 1.3 ? 0.345 : 0.273)}
.param iu=4.4u fs=32u icell={1.1*fs}

vdd vdd 0 {vdd}
* high range follows the full scale
vrange hi 0 {fs > 10u ? vdd : 0}
xbias vdd 0 vb pb pc nb nc vref bias_fixture iu={iu} vbval={vbval}
von on 0 {vdd}
voff off 0 0

* input loop: sampling cell, photodiode joined, 4 pF for the MOCD KEEP and replica outputs
xin vdd 0 in sumi sumx vb inpa inni gi on on off on off hi input_cell
xoi vdd 0 inpb inni gi pb pc nb nc off ota
vpi inpb inpa dc 0 ac 0
iii 0 inpb dc 0 ac 0
vcath cath 0 1.2
cpd in cath 10p
rpd in cath 10meg
ckeep sumi 0 4p
iin 0 sumi {icell}
vsumx sumx vb 0

* feedback loop: sampling feedback cell over a held input cell
xfb vdd 0 sumf mocd copy vb inpfa innf gf off on on pc vref off hi bm bm bk bk feedback_cell
xof vdd 0 inpfb innf gf pb pc nb nc off ota
vpf inpfb inpfa dc 0 ac 0
iif 0 inpfb dc 0 ac 0
vmocd mocd 0 {vbval+0.15}
vcopy copy 0 {vdd-0.3}
xhold vdd 0 inh sumh sumf vb inph innh gh off off on off off hi input_cell
egh gh 0 gt 0 1
rinnh innh vb 1g
rinph inph vb 1g
rinh inh vb 1g
rsumh sumh vb 1g

* twin sampling cell that sets the held gate voltage
xtw vdd 0 intw sumt sumtx vb inpt innt gt on on off off off hi input_cell
xot vdd 0 inpt innt gt pb pc nb nc off ota
it 0 sumt {icell}
vsumtx sumtx vb 0
rintw intw vb 1g

* booster loops on a copy of the feedback cell's devices, memory gate taken from the loop above
.subckt booster_copy vdd vss gate cas out vref cbw=14u
xmem x gate vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xcas cas boost x x sg13_lv_pmos w=64u l=0.5u ng=16
xamp boost sense vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xsink boost rd vss vss sg13_lv_nmos w=2u l=2u
xref rs vref vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xrsw rd vss rs vdd sg13_lv_pmos w=2u l=0.13u
xrd rd rd vss vss sg13_lv_nmos w=2u l=2u
vprobe sense x dc 0 ac 0
iprobe vss sense dc 0 ac 0
xsw cas vdd out vss sg13_lv_nmos w=4u l=0.13u
xcb boost vdd cap_cmim w={cbw} l={cbw}
.ends
egcopy gcopy 0 gf 0 1
xbm vdd 0 gcopy cmb vb vref booster_copy
ccb cmb rcb 2p
rcb rcb gcopy 12.5k
xbk vdd 0 gcopy cmk mk vref booster_copy
vmk mk 0 {vbval+0.15}

.control
set num_threads=1
let case = 0
while case < 4
  if case = 0
    set range = high
    set level = zero
    let fs = 32u
    let level_fs = 1.1
  end
  if case = 1
    set level = full
    let level_fs = 2.1
  end
  if case = 2
    set range = low
    set level = zero
    let fs = 4u
    let level_fs = 1.1
  end
  if case = 3
    set level = full
    let level_fs = 2.1
  end
  let iu = 1.1*fs/8
  let icell = level_fs*fs
  alterparam iu = $&iu
  alterparam fs = $&fs
  alterparam icell = $&icell
  reset

* voltage injection, then current injection, at each loop's OTA input
  alter vpi acmag = 1
  alter iii acmag = 0
  alter vpf acmag = 1
  alter iif acmag = 0
  ac dec 20 1k 1g
  set vplot = $curplot
  alter vpi acmag = 0
  alter iii acmag = 1
  alter vpf acmag = 0
  alter iif acmag = 1
  ac dec 20 1k 1g
  let ti = 1/({$vplot}.v(inpb) + 1 - i(vpi)) - 1
  let tf = 1/({$vplot}.v(inpfb) + 1 - i(vpf)) - 1

* phase margin where the return ratio crosses unity
  let tdb = db(ti)
  let tph = 180/pi*cph(ti)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  let dc_rr = real(ti[0])
  echo input_{$range}_{$level}_deg = $&pm
  echo input_{$range}_{$level}_crossover_Hz = $&fc
  echo input_{$range}_{$level}_dc_return_ratio = $&dc_rr
  let tdb = db(tf)
  let tph = 180/pi*cph(tf)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  let dc_rr = real(tf[0])
  echo feedback_{$range}_{$level}_deg = $&pm
  echo feedback_{$range}_{$level}_crossover_Hz = $&fc
  echo feedback_{$range}_{$level}_dc_return_ratio = $&dc_rr

* booster loops, cell loops quiet
  alter vpf acmag = 0
  alter iif acmag = 0
  alter vpi acmag = 0
  alter iii acmag = 0
  alter v.xbm.vprobe acmag = 1
  alter v.xbk.vprobe acmag = 1
  ac dec 20 1k 10g
  set bplot = $curplot
  alter v.xbm.vprobe acmag = 0
  alter v.xbk.vprobe acmag = 0
  alter i.xbm.iprobe acmag = 1
  alter i.xbk.iprobe acmag = 1
  ac dec 20 1k 10g
  alter i.xbm.iprobe acmag = 0
  alter i.xbk.iprobe acmag = 0
  let tbm = 1/({$bplot}.v(xbm.sense) + 1 - i(v.xbm.vprobe)) - 1
  let tbk = 1/({$bplot}.v(xbk.sense) + 1 - i(v.xbk.vprobe)) - 1
  let tdb = db(tbm)
  let tph = 180/pi*cph(tbm)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  echo booster_memory_{$range}_{$level}_deg = $&pm
  echo booster_memory_{$range}_{$level}_crossover_Hz = $&fc
  let tdb = db(tbk)
  let tph = 180/pi*cph(tbk)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  echo booster_mocd_{$range}_{$level}_deg = $&pm
  echo booster_mocd_{$range}_{$level}_crossover_Hz = $&fc
  let case = case + 1
end
.endc
.end
