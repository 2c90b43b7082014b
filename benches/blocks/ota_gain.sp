OTA gain: open-loop DC gain with the memory-cell load
.include $ROOT/benches/bias_fixture.spice
* VB of the pinch-off generator at the corner, picked by the supply
.param vbval={vdd < 1.1 ? 0.225 : (vdd > 1.3 ? 0.345 : 0.273)}
.param iu=4.4u icell=35.2u

vdd vdd 0 {vdd}
xbias vdd 0 vb pb pc nb nc vref bias_fixture iu={iu} vbval={vbval}
voff off 0 0

xdut vdd 0 inp vb gate pb pc nb nc off ota

* memory transistor and hold capacitor of the input cell on the output
xmm drain gate 0 0 sg13_lv_nmos w=12u l=1u ng=6 as=2.04p ad=2.04p ps=15.4u pd=15.4u
xch gate vb cap_cmim w=26u l=26u m=1
icell vdd drain {icell}

* close the loop at DC only, so the AC source sees the open loop
lloop drain inp 1t
cin inp ac 1
vac ac 0 dc 0 ac 1

.control
set num_threads=1
let worst = 1000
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

* operating point: output level and input offset against VB
  op
  let vout = v(gate)
  let offset = (v(inp) - v(vb))*1e3
  echo "out_{$name}_v = $&vout"
  echo "offset_{$name}_mv = $&offset"

* gain well below the dominant pole
  ac dec 5 0.01 1
  let gain = db(v(gate)/v(inp))
  let gain_low = gain[0]
  echo "gain_{$name}_db = $&gain_low"
  if gain_low < worst
    let worst = gain_low
  end
  let case = case + 1
end
echo "dc_gain_db = $&worst"

* report the CPU time; the totaltime keyword prints nothing in ngspice 45
rusage
.endc
.end
