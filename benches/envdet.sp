envdet: me_envdet and me_lpf, env against carrier amplitude, the 80% env step, avg ripple and time constants
* Characterisation bench (printed, not judged). One transient, carrier amplitude keyed by a PWL envelope.
* The carrier: a sine generator of peak v(am) at 860 MHz (the band's low edge: most ripple) through Rs = 50 ohm
* into C_rf = 0.5 pF at rf, the rectifier node. The generator's peak is the table's amplitude; rf's own
* peak is measured and printed (rf_peak_mv at 0.4 V, rf800_peak_mv at 0.8 V).
* Loads: env and avg each carry 250 fF, the comparator's measured input (0.24 to 0.28 pF by AC at 1 MHz).
*
* Envelope record (ns):  0-1000 0.1 | -2000 0.2 | -3000 0.3 | -5000 0.4 | 5000-5625 linear fall to 0.08
*   (0.5 us 10-90%, the 80% edge) | -7625 0.08 | 7625-8250 linear rise to 0.4 (0.5 us 10-90%) | -9250 0.4
*   | -11250 0.6 | -14250 0.8 (abrupt: avg's time constant and ripple) | -17250 0.16 (80% of 0.8; env's decay)
* Staircase changes take 20 ns, the two abrupt ones 2 ns. Levels are held 1 us (0.1 to 0.3 V, where env
* moves by a few mV) to 3 us: avg lags env by 0.92 us and feeds R2's current back into env (R1/R2 = 10%),
* so a level is read once avg has settled to within about 1 mV of its share.
* Settled levels are means over the last 200 ns of each level, 172 whole carrier cycles.
*
* Time step: T/20 (58 ps; the internal limit is T/20.13), the largest that passes the halving check: with
* the step at exactly T/20 and then T/40, every env level moved by
* less than 0.7 mV at tt, ss_cold and ff_hot; T/10 against T/20 moved env at 0.8 V by 1.8 mV (tt).

.param fc=860e6
vdd VDD 0 {vdd}
vam am 0 pwl(0 0 20n 0.1 1000n 0.1 1020n 0.2 2000n 0.2 2020n 0.3 3000n 0.3 3020n 0.4 5000n 0.4
+ 5625n 0.08 7625n 0.08 8250n 0.4 9250n 0.4 9270n 0.6 11250n 0.6 11252n 0.8 14250n 0.8 14252n 0.16 17250n 0.16)
bsrc src 0 v = v(am)*sin(6.283185307179586*{fc}*time)
rs src rf 50
crf rf 0 0.5p

x1 rf env 0 me_envdet
x2 env avg 0 me_lpf
* next stage's input (comparator, PMOS pair): estimate, on each side
cinp env 0 250f
cinn avg 0 250f

.control
set num_threads=1
save v(env) v(avg) v(rf)
let tper = 1/860e6
let nper = 20
let tstep = tper/nper
* the largest internal step is a little shorter than T/20 and incommensurate with T, so the samples slide
* along the carrier's phase from cycle to cycle and rf's sampled maximum finds its peak
let tmaxs = tper/(nper + 0.13)
tran $&tstep 17250n 0 $&tmaxs

* ---- settled env levels (mean over 172 whole cycles)
meas tran e100 avg v(env) from=800n to=1000n
meas tran e200 avg v(env) from=1800n to=2000n
meas tran e300 avg v(env) from=2800n to=3000n
meas tran e400 avg v(env) from=4800n to=5000n
meas tran e080 avg v(env) from=7400n to=7600n
meas tran e600 avg v(env) from=11050n to=11250n
meas tran e800 avg v(env) from=14050n to=14250n
meas tran e160 avg v(env) from=17050n to=17250n
* rf's peak: the largest sample over 172 cycles
meas tran rfpk max v(rf) from=4800n to=5000n
meas tran rfpk8 max v(rf) from=14050n to=14250n

* ---- ripple on avg at 0.8 V: peak to peak over the last two carrier cycles of the 3 us level
* (includes avg's residual drift there, under 0.05 mV: an upper bound)
meas tran avgmax max v(avg) from=14247.674n to=14250n
meas tran avgmin min v(avg) from=14247.674n to=14250n
* env's own carrier ripple (M1's Cgs feedthrough and R1's droop), peak to peak over two cycles
meas tran envmax4 max v(env) from=4997.674n to=5000n
meas tran envmin4 min v(env) from=4997.674n to=5000n
meas tran envmax8 max v(env) from=14247.674n to=14250n
meas tran envmin8 min v(env) from=14247.674n to=14250n

* ---- env's time constant: decay after the 0.8 -> 0.16 V drop at 14250 ns, from three 5-cycle means
* 30, 100 and 170 ns after the drop, fitted to one exponential with a free asymptote (avg, still high,
* feeds R2's current into env and lifts the asymptote above env's settled 0.16 V level: that lift,
* as a share of the edge, is R2's load on an edge, r2_load_pct)
let t5 = 5*tper
let wa0 = 14280e-9
let wa1 = wa0 + t5
let wb0 = 14350e-9
let wb1 = wb0 + t5
let wc0 = 14420e-9
let wc1 = wc0 + t5
meas tran ma avg v(env) from=$&wa0 to=$&wa1
meas tran mb avg v(env) from=$&wb0 to=$&wb1
meas tran mc avg v(env) from=$&wc0 to=$&wc1

* ---- avg's time constant: approach after the abrupt 0.6 -> 0.8 V carrier step at 11250 ns (env settles
* within tens of ns), from three 5-cycle means 300, 800 and 1300 ns after the step, one exponential
let la0 = 11550e-9
let la1 = la0 + t5
let lb0 = 12050e-9
let lb1 = lb0 + t5
let lc0 = 12550e-9
let lc1 = lc0 + t5
meas tran pa avg v(avg) from=$&la0 to=$&la1
meas tran pb avg v(avg) from=$&lb0 to=$&lb1
meas tran pc avg v(avg) from=$&lc0 to=$&lc1

* ---- figures
let env100_mv = 1000*e100
let env200_mv = 1000*e200
let env300_mv = 1000*e300
let env400_mv = 1000*e400
let env600_mv = 1000*e600
let env800_mv = 1000*e800
let env080_mv = 1000*e080
let env160_mv = 1000*e160
let step_mv = 1000*(e400 - e080)
let step800_mv = 1000*(e800 - e160)
let ripple_avg_mv = 1000*(avgmax - avgmin)
let ripple_env_mv = 1000*(envmax4 - envmin4)
let ripple_env800_mv = 1000*(envmax8 - envmin8)
let tau_env_ns = 1e9*(wb0 - wa0)/ln((ma - mb)/(mb - mc))
let renv = (mb - mc)/(ma - mb)
let env_asym = mc - (mb - mc)*renv/(1 - renv)
let r2_load_pct = 100*(env_asym - e160)/(e800 - e160)
let tau_lpf_ns = 1e9*(lb0 - la0)/ln((pb - pa)/(pc - pb))
let rf_peak_mv = 1000*rfpk
let rf800_peak_mv = 1000*rfpk8
echo "rf_peak_mv = $&rf_peak_mv"
echo "rf800_peak_mv = $&rf800_peak_mv"
echo "env100_mv = $&env100_mv"
echo "env200_mv = $&env200_mv"
echo "env300_mv = $&env300_mv"
echo "env400_mv = $&env400_mv"
echo "env600_mv = $&env600_mv"
echo "env800_mv = $&env800_mv"
echo "env080_mv = $&env080_mv"
echo "env160_mv = $&env160_mv"
echo "step_mv = $&step_mv"
echo "step800_mv = $&step800_mv"
echo "ripple_avg_mv = $&ripple_avg_mv"
echo "ripple_env_mv = $&ripple_env_mv"
echo "ripple_env800_mv = $&ripple_env800_mv"
echo "tau_env_ns = $&tau_env_ns"
echo "tau_lpf_ns = $&tau_lpf_ns"
echo "r2_load_pct = $&r2_load_pct"

* ---- env's 10-90% times for 0.5 us 10-90% envelope edges (0.4 <-> 0.08 V): env averaged over one
* carrier cycle (running mean from its integral), so the carrier's feedthrough does not cross the levels;
* levels from env's settled means at 0.4 V (4800-5000 ns) and 0.08 V (7400-7600 ns)
let l90 = e080 + 0.9*(e400 - e080)
let l10 = e080 + 0.1*(e400 - e080)
set l90v = "$&l90"
set l10v = "$&l10"
set nperv = "$&nper"
let big = (e400 - e080) ge 5e-3
set bigv = "$&big"
set tperv = "$&tper"
linearize v(env)
let q = integ(v(env))
let n = length(q)
let k = n - $nperv
let qs = q[$nperv, n-1]
let q0 = q[0, k-1]
let envf = (qs - q0)/$tperv
let tf = time[$nperv, n-1]
let ix = vector(k)
* fall: first cycle-mean below 90%, then below 10%, after 5000 ns
let c1 = (envf lt $l90v) * (tf gt 5000e-9)
let i1 = vecmin(ix + (1 - c1)*1e9)
let c2 = (envf lt $l10v) * (tf gt 5000e-9)
let i2 = vecmin(ix + (1 - c2)*1e9)
let fall_ok = (i1 lt k) * (i2 lt k)
* rise: first cycle-mean above 10%, then above 90%, after 7625 ns
let c3 = (envf gt $l10v) * (tf gt 7625e-9)
let i3 = vecmin(ix + (1 - c3)*1e9)
let c4 = (envf gt $l90v) * (tf gt 7625e-9)
let i4 = vecmin(ix + (1 - c4)*1e9)
let rise_ok = (i3 lt k) * (i4 lt k)

* a level that env never crosses prints no figure, never a clamped index
* the 10-90% times are printed only where the step is at least 5 mV (below that they time noise)
if fall_ok * $bigv
  let env_fall_ns = 1e9*(tf[i2] - tf[i1])
  echo "env_fall_ns = $&env_fall_ns"
else
  echo "env fall: not timed (step under 5 mV, or a level never crossed)"
end
if rise_ok * $bigv
  let env_rise_ns = 1e9*(tf[i4] - tf[i3])
  echo "env_rise_ns = $&env_rise_ns"
else
  echo "env rise: not timed (step under 5 mV, or a level never crossed)"
end
.endc
.end
