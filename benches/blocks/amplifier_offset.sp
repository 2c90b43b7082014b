Input amplifier offset as a follower at VB
.param range_hi=1

vdd vdd 0 {vdd}
voff off 0 0
vhi hi 0 {vdd*range_hi}

* bias and VB from the real generator
xbias vdd 0 off hi vb pb pc nb nc vref vb vb_generator
cwvb vb 0 100f

* follower: output on the inverting input, non-inverting input at VB
xamp vdd 0 vb out out pb pc nb nc off hi input_amplifier
cout out 0 1p

.control
set num_threads=1
foreach high 1 0
  if $high
    set range = high
  else
    set range = low
  end
  alterparam range_hi = $high
  reset

* offset at the operating point
  op
  let offset = (v(out) - v(vb))*1e3
  echo "offset_{$range}_mv = $&offset"
end

* report the CPU time; the totaltime keyword prints nothing in ngspice 45
rusage
.endc
.end
