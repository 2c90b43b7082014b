* MAHSI MOCD division of KEEP at codes 8 and 32, both outputs at VB
.include $ROOT/benches/bias_fixture.spice

* VB per corner, exact at 1.08 V (0.225), 1.2 V (0.273) and 1.32 V (0.345)
.param vbval={0.273 + 0.5*(vdd-1.2) + 0.8333*(vdd-1.2)*(vdd-1.2)}
.csparam vsupply={vdd}

vdd vdd 0 {vdd}

* code bits, shared by both instances
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0

* high range: HI = 1, I_U = 4.4 uA, full scale 32 uA
xbias_high vdd 0 vb_high pb_high pc_high nb_high nc_high vref_high bias_fixture iu=4.4u vbval={vbval}
iin_high 0 in_high dc 0
vkeep_high keep_high 0 {vbval}
vloss_high loss_high 0 {vbval}
vrep_high rep_high 0 {vbval}
xmocd_high in_high keep_high loss_high rep_high b0 b1 b2 b3 b4 b5 vdd pb_high pc_high vdd 0 mocd

* low range: HI = 0, I_U = 0.55 uA, full scale 4 uA
xbias_low vdd 0 vb_low pb_low pc_low nb_low nc_low vref_low bias_fixture iu=0.55u vbval={vbval}
iin_low 0 in_low dc 0
vkeep_low keep_low 0 {vbval}
vloss_low loss_low 0 {vbval}
vrep_low rep_low 0 {vbval}
xmocd_low in_low keep_low loss_low rep_low b0 b1 b2 b3 b4 b5 0 pb_low pc_low vdd 0 mocd

.control
set num_threads=1
let worst = 0

* measure the KEEP slope from zero to 1 FS against 1 - code/64, in % of the input
foreach code 8 32
  echo running code $code
  let code_value = $code
  let a = code_value/64
  let bit = 0
  while bit < 6
    let level = $&vsupply*(floor(code_value/2^bit) - 2*floor(code_value/2^(bit+1)))
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  foreach range 1 0
    if $range = 1
      set tag = high_code
      dc iin_high 0 32u 32u
      let slope = (i(vkeep_high)[1] - i(vkeep_high)[0])/32u
    else
      set tag = low_code
      dc iin_low 0 4u 4u
      let slope = (i(vkeep_low)[1] - i(vkeep_low)[0])/4u
    end
    let error = 100*(slope - (1 - a))
    echo keep_error_pct_$tag$code = $&error
    if abs(error) > worst
      let worst = abs(error)
    end
  end
end
echo keep_error_worst_pct = $&worst
rusage
.endc
.end
