VB regulator and output booster loop margins, Tian's method
* The loops close inside the blocks, so the control section below writes a
* copy of the built netlists with a Tian probe at the gate of the level-shift
* follower (MF) and at the gate of the output cascode (MC), then runs the deck
* kept in the "*P" lines on that copy.
vsupply supply 0 {vdd}
rsupply supply 0 1meg

*P loop margins on probed copies
*P .include header.spice
*P .include probe.spice
*P .include $ROOT/benches/bias_fixture.spice
*P .param hi=0 il=0 av=0 ai=0 iu=0.55u y=0
*P vdd VDD 0 {vdd}
*P vpd PD 0 0
*P vhi HI 0 {hi}
*P iload 0 VB dc {il}
*P x1 VDD 0 PD HI VB PB PC NB NC VREF VB vb_generator_probe
*P vddf VDDF 0 {vdd}
*P xf VDDF 0 fVB fPB fPC fNB fNC fVREF bias_fixture iu={iu}
*P icp gr 0 {y+8*iu}
*P xpr gr gr VDDF VDDF sg13_lv_pmos w=32u l=1u ng=8
*P xpc COPY gr VDDF VDDF sg13_lv_pmos w=32u l=1u ng=8
*P x2 VDDF 0 COPY OUT fPC fNB fNC fVREF PD fPB output_mirror_probe
*P rs OUT s 500
*P cs OUT 0 1.2p
*P vs s 0 0.45
*P .control
*P set num_threads=1
*P foreach loop 0 1
*P   foreach h 0 1
*P     foreach f 0 1
*P       * range, level and the names they print under
*P       if $h = 1
*P         alterparam hi = $vdd_value
*P         alterparam iu = 4.4u
*P         set fsv = 32e-6
*P         set r = high
*P       else
*P         alterparam hi = 0
*P         alterparam iu = 0.55u
*P         set fsv = 4e-6
*P         set r = low
*P       end
*P       let load = 4.5*$fsv*$f
*P       let out = $fsv*$f
*P       set loadv = $&load
*P       set outv = $&out
*P       set lev = zero
*P       if $f = 1
*P         set lev = full
*P       end
*P       if $loop = 0
*P         alterparam il = $loadv
*P         alterparam y = 0
*P         set name = vb_$r
*P       else
*P         alterparam il = 0
*P         alterparam y = $outv
*P         set name = booster_output_$r
*P       end
*P       set name = $name{_}$lev
*P       * voltage injection, then current injection
*P       alterparam av = 1
*P       alterparam ai = 0
*P       reset
*P       ac dec 20 100 1g
*P       set first = $curplot
*P       alterparam av = 0
*P       alterparam ai = 1
*P       reset
*P       ac dec 20 100 1g
*P       if $loop = 0
*P         let tv = -{$first}.v(x1.x)/{$first}.v(x1.xg)
*P         let ti = -(1 + v.x1.vi#branch)/v.x1.vi#branch
*P       else
*P         let tv = -{$first}.v(x2.g)/{$first}.v(x2.gg)
*P         let ti = -(1 + v.x2.vi#branch)/v.x2.vi#branch
*P       end
*P       let t = (tv*ti - 1)/(tv + ti + 2)
*P       let tdb = db(t)
*P       let tph = 180/pi*cph(t)
*P       meas ac ugf when tdb=0
*P       meas ac phase find tph when tdb=0
*P       let pm = 180 + phase
*P       let low_gain = tdb[0]
*P       echo "$name{_}deg = $&pm"
*P       echo "$name{_}ugf = $&ugf"
*P       echo "$name{_}gain_db = $&low_gain"
*P     end
*P   end
*P end
*P .endc
*P .end

*S /^\.subckt vb_generator /,/^\.ends/ {
*S   s/^\.subckt vb_generator /.subckt vb_generator_probe /
*S   s/^\(XMF [^ ]*\) X /\1 XG /
*S   s/^\.ends/vi XG X dc 0 ac {av}\nii 0 X dc 0 ac {ai}\n.ends/
*S }
*S /^\.subckt output_mirror /,/^\.ends/ {
*S   s/^\.subckt output_mirror /.subckt output_mirror_probe /
*S   s/^\(XMC [^ ]*\) G /\1 GG /
*S   s/^\.ends/vi GG G dc 0 ac {av}\nii 0 G dc 0 ac {ai}\n.ends/
*S }

.control
set num_threads=1
echo "writing probed copies of the netlists"
shell sh -c "sed -n 's,^[*]S ,,p' run.sp > probe.sed"
shell sh -c "sed -f probe.sed cells.spice > probe.spice"
shell sh -c "sed -n 2,9p run.sp > header.spice"
shell sh -c "sed -n 's,^[*]P ,,p; s,^[*]P$,,p' run.sp > probe.cir"
op
let vdd_now = v(supply)
set vdd_value = $&vdd_now
source probe.cir
.endc
.end
