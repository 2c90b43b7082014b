vb_generator start-up from zero, from power-down and on a supply ramp
.param hi=0 tramp=1n pdhi=0 tpd=1u

vdd VDD 0 pwl(0 0 {tramp} {vdd})
vpd PD 0 pwl(0 {pdhi} {tpd} {pdhi} {tpd+2n} 0)
vhi HI 0 {hi}
x1 VDD 0 PD HI VB PB PC NB NC VREF VB vb_generator
vsupply supply 0 {vdd}
rsupply supply 0 1meg

.control
set num_threads=1
op
let vdd_now = v(supply)
set vdd_value = $&vdd_now
foreach h 0 1
  foreach start 0 1 2
    * range and start
    if $h = 1
      alterparam hi = $vdd_value
      set r = high
      set window = 10e-6
    else
      alterparam hi = 0
      set r = low
      set window = 60e-6
    end
    if $start = 0
      set s = zero
      alterparam tramp = 1n
      alterparam pdhi = 0
      set t0 = 0
    end
    if $start = 1
      set s = powerdown
      alterparam tramp = 1n
      alterparam pdhi = $vdd_value
      set t0 = 1e-6
    end
    if $start = 2
      set s = ramp
      alterparam tramp = 1m
      alterparam pdhi = 0
      set t0 = 1e-3
    end
    let tstop = $t0 + $window
    set tstopv = $&tstop
    echo "starting the $r range from $s"
    reset
    save v(vb) v(vref) @n.x1.xmnca.nsg13_lv_nmos[ids] @n.x1.xmnbm.nsg13_lv_nmos[ids] @n.x1.xmpca.nsg13_lv_pmos[ids] @n.x1.xmpbm.nsg13_lv_pmos[ids]
    if $start = 1
      tran 10n $tstopv 0 10n
    else
      tran 10n $tstopv 0 10n uic
    end
    * last time each signal was outside 1 percent of its final value
    let worst = 0
    let n = length(time) - 1
    let sig = v(vb)
    let bad = abs(sig/sig[n] - 1) gt 0.01
    let t_vb = vecmax(time*bad) - $t0
    let worst = t_vb
    let sig = @n.x1.xmnca.nsg13_lv_nmos[ids]
    let bad = abs(sig/sig[n] - 1) gt 0.01
    let t_sig = vecmax(time*bad) - $t0
    if t_sig gt worst
      let worst = t_sig
    end
    let sig = @n.x1.xmnbm.nsg13_lv_nmos[ids]
    let bad = abs(sig/sig[n] - 1) gt 0.01
    let t_sig = vecmax(time*bad) - $t0
    if t_sig gt worst
      let worst = t_sig
    end
    let sig = @n.x1.xmpca.nsg13_lv_pmos[ids]
    let bad = abs(sig/sig[n] - 1) gt 0.01
    let t_sig = vecmax(time*bad) - $t0
    if t_sig gt worst
      let worst = t_sig
    end
    let sig = @n.x1.xmpbm.nsg13_lv_pmos[ids]
    let bad = abs(sig/sig[n] - 1) gt 0.01
    let t_sig = vecmax(time*bad) - $t0
    if t_sig gt worst
      let worst = t_sig
    end
    if worst lt 0
      let worst = 0
    end
    if t_vb lt 0
      let t_vb = 0
    end
    let vb_end = v(vb)[n]
    let vb_peak = vecmax(v(vb))
    meas tran vb_at_t0 find v(vb) at=$t0
    let t_vb_us = t_vb*1e6
    let worst_us = worst*1e6
    echo "startup_$r{_}$s{_}vb_us = $&t_vb_us"
    echo "startup_$r{_}$s{_}us = $&worst_us"
    echo "startup_$r{_}$s{_}vb_final = $&vb_end"
    echo "startup_$r{_}$s{_}vb_peak = $&vb_peak"
  end
end
.endc
.end
