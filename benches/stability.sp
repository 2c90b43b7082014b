* MAHSI loop stability of both cells and the VB regulator

* One process a loop and case. Parts 1 to 4 are the input loop, 5 to 8 the feedback
* loop, then the memory, MOCD and output boosters and the VB regulator; the four cases
* of each are the high range at J and at J + FS, then the low range. All loops in one
* process took three times the CPU of their sum, and the transient operating point of
* the joined circuit stopped in 6 of 28 cases; each loop alone ran through in 3 to 10 s.
.param part=0
.csparam part={part}
.param attempt=0
.csparam attempt={attempt}
.param loopno={floor((part - 1)/4)} case={part - 4*floor((part - 1)/4)}
.csparam loopno={loopno}
.csparam case={case}
.param range_hi={case > 2 ? 0 : 1} full={case == 2 || case == 4 ? 1 : 0}
.param fs={range_hi ? 32u : 4u}
.param xin={full*0.5*fs} imocd={(1.1 + full)*fs} icell={(1.1 + full)*fs} iload={full*4.5*fs}

* Feedback group: sampling feedback cell over a held input cell, its output mirror
* loaded by the ADC sampler, on a bias generator of its own. The ports pair each loop's
* two sides (A at the OTA or cascode gate, B at what drives it), so a copy can be opened
* at one loop while the others are closed. Each probed loop gets a copy, because an
* injection anywhere in the group moved the other loops' margins by up to 60 degrees.
.subckt feedback_group vdd hi fb_a fb_b bm_a bm_b bk_a bk_b bo_a bo_b
von on 0 {vdd}
voff off 0 0
xbiasf vdd 0 off hi vbf pbf pcf nbf ncf vreff vbf vb_generator
cwvbf vbf 0 100f
xfb vdd 0 sumf mocdf copy vbf fb_b innf gf off on on pcf vreff off hi bm_b bm_a bk_b bk_a feedback_cell
xof vdd 0 fb_a innf gf pbf pcf nbf ncf off ota

* The copy for the divider reaches VB through 1 nF, as it does through the divider in
* phase 2, and returns its DC to a buffered copy of VB through 1 kOhm. Held into VB at
* DC, it closes a positive loop through the regulator and the OTA's reference input
* that the clocked filter closes only in phase 2, and the operating point latched with
* VB at 0.77 V (ss_cold). A DC source in its place loads the regulator as the copy does.
* The split lies at 160 kHz, so at the loops' crossings near 1 and 10 MHz the copy
* current reaches VB within 1.2 % and 9 degrees.
vmocdf mocdf mocdx {0.15 - icell*1k}
cmocdf mocdx vbf 1n
rmocdf mocdx mocdr 1k
emocdf mocdr 0 vbf 0 1
gmocdf vdd vbf vdd 0 {icell/vdd}

* output mirror on the feedback cell's copy, loaded by the ADC sampler
xom vdd 0 copy outm pcf nbf ncf vreff off pbf bo_b bo_a output_mirror
cadc outm 0 1.2p
radc outm adcm 500
vadc adcm 0 0.45

* held input cell on the summing node
xhold vdd 0 inh sumh sumf vbf inph innh gh off off on off off hi input_cell
rinnh innh vbf 1g
rinph inph vbf 1g
rinh inh vbf 1g
rsumh sumh vbf 1g

* twin sampling cell that sets the held gate, buffered so the hold node sees only the gate
xtw vdd 0 intw sumt sumtx vbf inpt innt gt on on off off off hi input_cell
xot vdd 0 inpt innt gt pbf pcf nbf ncf off ota
egh gh 0 gt 0 1
gtwin vdd sumt vdd 0 {icell/vdd}
vsumtx sumtx vbf 0
rintw intw vbf 1g
.ends

.if (part > 0)
vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0
vhi hi 0 {vdd*range_hi}
.else
vparent parent 0 0
rparent parent 0 1k
.endif

* input loop: sampling input cell, photodiode joined, divider outputs on the summing
* node, on a generator at code 32 on the divider
.if (loopno == 0)
xbias vdd 0 off hi vb pb pc nb nc vref vb vb_generator
cwvb vb 0 100f
xin vdd 0 in sumi sumx vb inpa inni gi on on off on off hi input_cell
xoi vdd 0 ret_input inni gi pb pc nb nc off ota
vp_input ret_input inpa dc 0 ac 0
ii_input 0 ret_input dc 0 ac 0
vcath cath 0 1.2
cpd cath in 10p
rpd cath in 10meg
gpd cath in vdd 0 {xin/vdd}
xmocd mocdin sumi vb sumi off off off off off on hi pb pc vdd 0 mocd
gmocd vdd mocdin vdd 0 {imocd/vdd}
vsumx sumx vb 0
.endif

* feedback loop opened at the OTA's INP pin
.if (loopno == 1)
xgf vdd hi ret_feedback fbf mf mf kf kf of of feedback_group
vp_feedback ret_feedback fbf dc 0 ac 0
ii_feedback 0 ret_feedback dc 0 ac 0
.endif

* boosters opened between each booster output and its cascode gate
.if (loopno == 2)
xgm vdd hi fm fm ret_booster_memory bmm kmm kmm omm omm feedback_group
vp_booster_memory ret_booster_memory bmm dc 0 ac 0
ii_booster_memory 0 ret_booster_memory dc 0 ac 0
.endif
.if (loopno == 3)
xgk vdd hi fk fk mk mk ret_booster_mocd bkk okk okk feedback_group
vp_booster_mocd ret_booster_mocd bkk dc 0 ac 0
ii_booster_mocd 0 ret_booster_mocd dc 0 ac 0
.endif
.if (loopno == 4)
xgo vdd hi fo fo mo mo ko ko ret_booster_output boo feedback_group
vp_booster_output ret_booster_output boo dc 0 ac 0
ii_booster_output 0 ret_booster_output dc 0 ac 0
.endif

* VB regulator on its own, loop opened between VB and its sense input
.if (loopno == 5)
xbv vdd 0 off hi vbr pbr pcr nbr ncr vrefr ret_vb vb_generator
vp_vb ret_vb vbr dc 0 ac 0
ii_vb 0 ret_vb dc 0 ac 0
gldv vdd vbr vdd 0 {iload/vdd}
cwvbr vbr 0 100f
.endif

.control
set num_threads=1
if part = 0
  shell python3 $ROOT/scripts/run_parts.py run.sp 24 --attempts 4

  * hand the parts' figures to sign-off
  shell grep -h -e _deg -e _dc_return_ratio run_part[0-9].log run_part[0-9][0-9].log
  op
else
  set range = high
  set level = zero
  if case > 2
    set range = low
  end
  if case = 2 or case = 4
    set level = full
  end
  set names = ( input feedback booster_memory booster_mocd booster_output vb )
  let loopindex = loopno + 1
  set loops = $names[$&loopindex]

* Take the operating point from a 40 us transient in Gear integration, with 10 GOhm
* from every node to ground. Newton, gmin and source stepping all fail on the held
* hold-capacitor nodes, and after 15 us the boosters, on tens of nA at ss_cold, still
* sat 0.24 V off. Depending on corner and case the transient stops on a too-small time
* step on a generator's logic node in some cases, so a part that stops runs again in
* trapezoidal integration, then from full supply in each. The ramp leaves ideal current sources
* at zero after about 20 us, so every DC current of this deck is a supply-scaled
* transconductance.
  if attempt = 0
    optran 0 0 0 20n 40u 5u
    option method=gear rshunt=1e10
  end
  if attempt = 1
    optran 0 0 0 20n 40u 5u
    option method=trap rshunt=1e10
  end
  if attempt = 2
    optran 0 0 0 20n 40u 0
    option method=gear rshunt=1e10
  end
  if attempt = 3
    optran 0 0 0 20n 40u 0
    option method=trap rshunt=1e10
  end

* voltage injection, then current injection, at the part's probe
  foreach loop $loops
    alter vp_{$loop} acmag = 1
  end
  ac dec 10 1k 1g
  rusage time
  set vplot = $curplot
  foreach loop $loops
    alter vp_{$loop} acmag = 0
    alter ii_{$loop} acmag = 1
  end
  ac dec 10 1k 1g
  rusage time

* return ratio, its margin and its value at 1 kHz
  foreach loop $loops
    unlet fc phc pm
    let tr = 1/({$vplot}.v(ret_{$loop}) + 1 - i(vp_{$loop})) - 1
    let tdb = db(tr)
    let tph = 180/pi*cph(tr)
    meas ac fc when tdb=0 fall=1
    meas ac phc find tph at=fc
    let pm = 180 + phc
    let lowrr = real(tr[0])
    echo "{$loop}_{$range}_{$level}_deg = $&pm"
    echo "{$loop}_{$range}_{$level}_dc_return_ratio = $&lowrr"
  end
end
.endc
.end
