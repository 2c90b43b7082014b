OTA gain: open-loop DC gain and offset with the memory-cell loads
.include $ROOT/benches/bias_fixture.spice
* VB of the pinch-off generator at the corner, picked by the supply
.param vbval={vdd < 1.1 ? 0.225 : (vdd > 1.3 ? 0.345 : 0.273)}
.param iu=4.4u icell=35.2u

vdd vdd 0 {vdd}
xbias vdd 0 vb pb pc nb nc vref bias_fixture iu={iu} vbval={vbval}
voff off 0 0

* input cell: nMOS memory transistor and hold capacitor on the output
xdut vdd 0 inp vb gate pb pc nb nc off ota
xmm drain gate 0 0 sg13_lv_nmos w=12u l=1u ng=6 as=2.04p ad=2.04p ps=15.4u pd=15.4u
xch gate vb cap_cmim w=26u l=26u m=1
icell vdd drain {icell}

* feedback cell: pMOS memory transistor and hold capacitor on the output
xdutf vdd 0 inpf vb gatef pb pc nb nc off ota
xmmf drainf gatef vdd vdd sg13_lv_pmos w=48u l=1.5u ng=12
xchf gatef vb cap_cmim w=26u l=26u m=1
icellf drainf 0 {icell}

* start the operating point with both sensed inputs at VB. Without it the
* low-range point at tt fails Newton and the transient fallback never settles
* the 1 TH loop, leaving INP 3.6 V up
.nodeset v(inp)={vbval} v(inpf)={vbval}

* close each loop at DC only, so the AC source sees the open loop
lloop drain inp 1t
cin inp ac 1
lloopf drainf inpf 1t
cinf inpf ac 1
vac ac 0 dc 0 ac 1

.control
set num_threads=1
let worst = 1000
let worst_offset = 0
let offset_zero = 0
let case = 0
while case < 4
  if case = 0
    set name = high_zero
    alterparam iu = 4.4u
    alterparam icell = 35.2u
  end
  if case = 1
    set name = high_full
    alterparam icell = 67.2u
  end
  if case = 2
    set name = low_zero
    alterparam iu = 0.55u
    alterparam icell = 4.4u
  end
  if case = 3
    set name = low_full
    alterparam icell = 8.4u
  end
  reset

* operating point: output levels and input offsets against VB
  op
  let vout = v(gate)
  let offset = (v(inp) - v(vb))*1e3
  let voutf = v(gatef)
  let offsetf = (v(inpf) - v(vb))*1e3
  echo "out_{$name}_v = $&vout"
  echo "offset_{$name}_mv = $&offset"
  echo "out_feedback_{$name}_v = $&voutf"
  echo "offset_feedback_{$name}_mv = $&offsetf"
  if abs(offset) > abs(worst_offset)
    let worst_offset = offset
  end

* shift of the offset from J to 2.1 FS: through the divider's terminal
* conductance it is a gain error of the loop, where a constant offset is not
  if case = 0 | case = 2
    let offset_zero = offset
  else
    let shift = offset - offset_zero
    echo "offset_shift_{$name}_mv = $&shift"
  end

* gain well below the dominant pole, and its sign: the tracking A side must
* never turn the output conductance negative
  ac dec 5 0.01 1
  let gain = db(v(gate)/v(inp))
  let gainf = db(v(gatef)/v(inpf))
  let gain_low = gain[0]
  let gainf_low = gainf[0]
  let sign = real(v(gate)[0]/v(inp)[0])
  let signf = real(v(gatef)[0]/v(inpf)[0])
  echo "gain_{$name}_db = $&gain_low"
  echo "gain_feedback_{$name}_db = $&gainf_low"
  if sign < 0
    echo "gain_{$name}_db is inverting"
    let gain_low = -abs(gain_low)
  end
  if signf < 0
    echo "gain_feedback_{$name}_db is inverting"
    let gainf_low = -abs(gainf_low)
  end
  if gain_low < worst
    let worst = gain_low
  end
  if gainf_low < worst
    let worst = gainf_low
  end
  let case = case + 1
end
echo "offset_worst_mv = $&worst_offset"
echo "dc_gain_db = $&worst"

* report the CPU time; the totaltime keyword prints nothing in ngspice 45
rusage
.endc
.end
