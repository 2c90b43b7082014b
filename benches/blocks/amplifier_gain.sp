Input amplifier gain: DC gain and offset with the memory-cell load
.include $ROOT/benches/bias_fixture.spice
* VB of the pinch-off generator at the corner, picked by the supply
.param vbval={vdd < 1.1 ? 0.225 : (vdd > 1.3 ? 0.345 : 0.273)}
.param iu=4.4u range_hi=1

vdd vdd 0 {vdd}
vhi hi 0 {vdd*range_hi}
xbias vdd 0 vb pb pc nb nc vref bias_fixture iu={iu} vbval={vbval}
voff off 0 0

* input cell: memory transistor and hold capacitor on the output, drain held at VB
vin inp vb 0
xdut vdd 0 inp vb gate pb pc nb nc off hi input_amplifier
xmm drain gate 0 0 sg13_lv_nmos w=12u l=1u ng=6 as=2.04p ad=2.04p ps=15.4u pd=15.4u
xch gate vb cap_cmim w=26u l=26u m=1
vdrain drain vb 0

.control
set num_threads=1
let worst = 1000
let worst_offset = 0
foreach high 1 0
  if $high
    set range = high
    let fs = 32u
  else
    set range = low
    let fs = 4u
    alterparam iu = 0.55u
  end
  alterparam range_hi = $high
  reset

* Sweep the input open loop and read the points where the memory carries J and 2.1 FS.
* The 1 TH loop of ota_gain.sp found no operating point with this two-stage amplifier.
  dc vin -4m 4m 10u
  let imem = -i(vdrain)
  let slope = deriv(v(gate))
  let jzero = 1.1*fs
  let jfull = 2.1*fs
  meas dc vin_zero find v(inp) when imem=jzero
  meas dc vin_full find v(inp) when imem=jfull
  meas dc out_zero find v(gate) when imem=jzero
  meas dc out_full find v(gate) when imem=jfull
  meas dc a_zero find slope when imem=jzero
  meas dc a_full find slope when imem=jfull
  let offset_zero = (vin_zero - v(vb)[0])*1e3
  let offset_full = (vin_full - v(vb)[0])*1e3
  let shift = offset_full - offset_zero
  echo "out_{$range}_zero_v = $&out_zero"
  echo "out_{$range}_full_v = $&out_full"
  echo "offset_{$range}_zero_mv = $&offset_zero"
  echo "offset_{$range}_full_mv = $&offset_full"
  echo "offset_shift_{$range}_full_mv = $&shift"
  if abs(offset_zero) > abs(worst_offset)
    let worst_offset = offset_zero
  end
  if abs(offset_full) > abs(worst_offset)
    let worst_offset = offset_full
  end

* gain at both points, and its sign
  let g_zero = db(a_zero)
  let g_full = db(a_full)
  if a_zero < 0
    echo "gain_{$range}_zero_db is inverting"
    let g_zero = -abs(g_zero)
  end
  if a_full < 0
    echo "gain_{$range}_full_db is inverting"
    let g_full = -abs(g_full)
  end
  echo "gain_{$range}_zero_db = $&g_zero"
  echo "gain_{$range}_full_db = $&g_full"
  if g_zero < worst
    let worst = g_zero
  end
  if g_full < worst
    let worst = g_full
  end
  destroy all
end
echo "offset_worst_mv = $&worst_offset"
echo "dc_gain_db = $&worst"

* report the CPU time; the totaltime keyword prints nothing in ngspice 45
rusage
.endc
.end
