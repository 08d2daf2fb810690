envdet: me_envdet on me_ref's bias (the drawn core), and me_lpf; env against carrier amplitude, the 80% env step, avg ripple and time constants
* Characterisation bench (printed, not judged). One transient: power-down, wake, then the carrier keyed by a PWL envelope.
* The carrier: a sine generator of peak v(am) at 860 MHz (the band's low edge: most ripple) through Rs = 50 ohm
* into C_rf = 0.5 pF at rf, the rectifier node. The generator's peak is the table's amplitude; rf's own
* peak is measured and printed (rf_peak_mv at 0.4 V, rf800_peak_mv at 0.8 V).
* Bias: me_ref itself (vbias and bg) in the drawn core me_core (extracted), pd through 1 kohm. Loads: env and avg
* drive the core's comparator inputs (about 0.25 pF each), preset held low as after arm, so the comparator's own
* input and its kickback load them as in the macro. The detector has its own supply source (vddd, at the same
* {vdd}), so its current is measured alone: the tap, the mirrors, the bias and the DC path.
*
* Sequence (us): 0-2 pd high, carrier off. 0.2-0.7: a 1 uA pulse into env from the bench (ienv), and env's decay after
*   it with M1 off (x at VSS): R1 C_env alone, rc_env_ns, and R2's load on an edge, r2_load_pct. pd_leak_na: the
*   detector's supply current over 1.5-2 us, leakage only.
*   | pd falls at 2 us; the reference starts and bg rises (bg_us after pd falls), which enables the detector's bias
*   (bias_us: from bg rising until Ib is within 10% of its value at 7 us)
*   | 2-7 carrier off: x settles to vb, env to its idle level and avg follows (env_idle_mv, ibias_ua, idd_ua over
*   6.8-7 us; env_wake_mv the largest env over 2-7 us: the reference's start-up never reaches env).
* Envelope record from 7 us (ns after 7000): 0-1000 0.1 | -2000 0.2 | -3000 0.3 | -5000 0.4 | 5000-5625 linear
*   fall to 0.08 (0.5 us 10-90%, the 80% edge) | -7625 0.08 | 7625-8250 linear rise to 0.4 (0.5 us 10-90%)
*   | -9250 0.4 | -11250 0.6 | -14250 0.8 (abrupt: avg's time constant and ripple) | -17250 0.16 (80% of 0.8;
*   env's decay, tau_env_ns). Staircase changes take 20 ns, the two abrupt ones 2 ns. Levels are held 1 us (0.1 to
*   0.3 V) to 3 us: avg lags env by 0.92 us and feeds R2's current back into env (R1/R2 = 10%), so a level is read
*   once avg has settled to within about 1 mV of its share.
* Settled levels are means over the last 200 ns of each level, 172 whole carrier cycles.
* At 0.8 V (the 3 us level): env_max_mv, the largest one-cycle mean of env over the level; x_min_mv, x's lowest
*   sample over the last 1 us of the level (x_jump_min_mv over the whole level: just after the bench's abrupt
*   0.6 -> 0.8 V jump x's trough first falls lower, until the clamp has recharged Cc; a reader's edges are
*   0.5 us long); path_ua, the DC path's current, from VSS into x through the clamp Mc; jx_na, the current that
*   the n+ junctions at x (M1's drain, Mc's x side) pass from the substrate, as a check that the path, not the
*   junctions, carries it; idd800_ua, the detector's whole supply current (means over the last 200 ns of the level);
*   mc_vds_max_v, the clamp's largest drain-source voltage over the level (|x|: its other side is VSS).
* With the carrier off at idle (6.8-7 us): mc_idle_na, the clamp's off-state current out of x (gate and far side at
*   VSS, x at vb), which Rb's current from vb supplies.
*
* Time step: largest step T/20.13 (the samples slide along the carrier's phase, so rf's sampled maximum finds its
* peak). Tolerance: reltol = 1e-5. Halving check, run at tt, ss_cold and ff_hot on this deck with nper = 40: every
* env level, both steps, env_max, tau_env, rc_env and tau_lpf within 0.3 mV (or 0.3 ns) of the T/20 run.
* With ngspice's default reltol (1e-3), and with 1e-4, the same check failed: env at the 0.08 and 0.1 V levels moved
* between T/20 and T/40 by up to 1.7 mV (1e-3) and 2.8 mV (1e-4), and T/30 and T/60 scattered about them. A short deck of the 0.08 V level alone (ss_cold,
* ideal bias) showed the cause, the Newton tolerance rather than the step: with 1e-4 it gave 38.0, 35.1, 37.1 and
* 38.0 mV at T/20, T/40, T/80 and T/160, with 1e-5 38.7, 38.8 and 38.8 mV at T/20, T/40 and T/80, for about 2.5
* times the CPU. A run of this deck takes about 5.5 minutes (three at once on the shared 8 cores).

.param fc=860e6
vdd VDD 0 {vdd}
vddd VDDD 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1.9975u {vdd} 2.0025u 0)
rpd pdsrc pd 1k
vpre pre 0 0
xcore VDD 0 env avg pd pre cmp vbias bg me_core
vam am 0 pwl(0 0 7000n 0 7020n 0.1 8000n 0.1 8020n 0.2 9000n 0.2 9020n 0.3 10000n 0.3 10020n 0.4 12000n 0.4
+ 12625n 0.08 14625n 0.08 15250n 0.4 16250n 0.4 16270n 0.6 18250n 0.6 18252n 0.8 21250n 0.8 21252n 0.16 24250n 0.16)
bsrc src 0 v = v(am)*sin(6.283185307179586*{fc}*time)
rs src rf 50
crf rf 0 0.5p
* R1 C_env in power-down: 1 uA into env for 0.5 us (2 ns edges), then env's free decay
ienv 0 env pwl(0 0 200n 0 202n 1u 700n 1u 702n 0)

xenv VDDD 0 rf vbias bg env me_envdet
xlpf env avg 0 me_lpf

.control
set num_threads=1
save v(env) v(avg) v(rf) v(bg) v(VDD) v(xenv.x) i(vddd)
save @m.xenv.xmpb.msky130_fd_pr__pfet_01v8[id] @m.xenv.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xenv.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xenv.xmc.msky130_fd_pr__nfet_01v8_lvt[ibd]
let tper = 1/860e6
let nper = 20
let tstep = tper/nper
* the largest internal step is a little shorter than T/20 and incommensurate with T, so the samples slide
* along the carrier's phase from cycle to cycle and rf's sampled maximum finds its peak
let tmaxs = tper/(nper + 0.13)
option reltol=1e-5
tran $&tstep 24250n 0 $&tmaxs

* ---- power-down (carrier off): env's decay after the 1 uA pulse (released at 702 ns), three 5-cycle
* means 30, 100 and 170 ns after, fitted to one exponential with a free asymptote; M1 is off (x at VSS)
meas tran da avg v(env) from=732n to=737.814n
meas tran db avg v(env) from=802n to=807.814n
meas tran dc avg v(env) from=872n to=877.814n
meas tran avgd avg v(avg) from=732n to=877.814n
meas tran ipd avg i(vddd) from=1500n to=2000n
meas tran vddv avg v(VDD) from=1500n to=2000n

* ---- wake and idle (carrier off)
let vhalf = vddv/2
meas tran tbg when v(bg)=$&vhalf rise=1
meas tran ewake max v(env) from=2000n to=7000n
meas tran eidle avg v(env) from=6800n to=7000n
meas tran ib avg @m.xenv.xmpb.msky130_fd_pr__pfet_01v8[id] from=6800n to=7000n
meas tran iddi avg i(vddd) from=6800n to=7000n
meas tran imci avg @m.xenv.xmc.msky130_fd_pr__nfet_01v8_lvt[id] from=6800n to=7000n
* the bias's settling: bg rising to Ib within 10% of its value at 7 us
let ib90 = 0.9*ib
meas tran tib when @m.xenv.xmpb.msky130_fd_pr__pfet_01v8[id]=$&ib90 rise=1

* ---- settled env levels (mean over 172 whole cycles)
meas tran e100 avg v(env) from=7800n to=8000n
meas tran e200 avg v(env) from=8800n to=9000n
meas tran e300 avg v(env) from=9800n to=10000n
meas tran e400 avg v(env) from=11800n to=12000n
meas tran e080 avg v(env) from=14400n to=14600n
meas tran e600 avg v(env) from=18050n to=18250n
meas tran e800 avg v(env) from=21050n to=21250n
meas tran e160 avg v(env) from=24050n to=24250n
* rf's peak: the largest sample over 172 cycles
meas tran rfpk max v(rf) from=11800n to=12000n
meas tran rfpk8 max v(rf) from=21050n to=21250n

* ---- the DC path at 0.8 V: x's trough over the level, the path's and the junctions' currents, the supply
meas tran xmin min v(xenv.x) from=20250n to=21250n
meas tran xjmin min v(xenv.x) from=18250n to=21250n
meas tran ipath avg @m.xenv.xmc.msky130_fd_pr__nfet_01v8_lvt[id] from=21050n to=21250n
meas tran jm1 avg @m.xenv.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] from=21050n to=21250n
meas tran jmc avg @m.xenv.xmc.msky130_fd_pr__nfet_01v8_lvt[ibd] from=21050n to=21250n
meas tran idd8 avg i(vddd) from=21050n to=21250n
let vdsv = abs(v(xenv.x))
meas tran vdsmx max vdsv from=18250n to=21250n

* ---- ripple on avg at 0.8 V: peak to peak over the last two carrier cycles of the 3 us level
* (includes avg's residual drift there, under 0.05 mV: an upper bound)
meas tran avgmax max v(avg) from=21247.674n to=21250n
meas tran avgmin min v(avg) from=21247.674n to=21250n
* env's own carrier ripple (M1's Cgs feedthrough and R1's droop), peak to peak over two cycles
meas tran envmax4 max v(env) from=11997.674n to=12000n
meas tran envmin4 min v(env) from=11997.674n to=12000n
meas tran envmax8 max v(env) from=21247.674n to=21250n
meas tran envmin8 min v(env) from=21247.674n to=21250n

* ---- env's time constant with the carrier: decay after the 0.8 -> 0.16 V drop at 21250 ns, from three 5-cycle means
* 30, 100 and 170 ns after the drop, fitted to one exponential with a free asymptote. Here x, sunk by the 0.8 V level,
* recovers with Rb Cc (0.2 us) while env falls, and M1 takes over again: a figure of the detector in use, not R1 C_env.
let t5 = 5*tper
let wa0 = 21280e-9
let wa1 = wa0 + t5
let wb0 = 21350e-9
let wb1 = wb0 + t5
let wc0 = 21420e-9
let wc1 = wc0 + t5
meas tran ma avg v(env) from=$&wa0 to=$&wa1
meas tran mb avg v(env) from=$&wb0 to=$&wb1
meas tran mc avg v(env) from=$&wc0 to=$&wc1

* ---- avg's time constant: approach after the abrupt 0.6 -> 0.8 V carrier step at 17250 ns (env settles
* within tens of ns), from three 5-cycle means 300, 800 and 1300 ns after the step, one exponential
let la0 = 18550e-9
let la1 = la0 + t5
let lb0 = 19050e-9
let lb1 = lb0 + t5
let lc0 = 19550e-9
let lc1 = lc0 + t5
meas tran pa avg v(avg) from=$&la0 to=$&la1
meas tran pb avg v(avg) from=$&lb0 to=$&lb1
meas tran pc avg v(avg) from=$&lc0 to=$&lc1

* ---- figures
let pd_leak_na = -1e9*ipd
let bg_us = 1e6*(tbg - 2e-6)
let bias_us = 1e6*(tib - tbg)
let env_wake_mv = 1000*ewake
let env_idle_mv = 1000*eidle
let ibias_ua = 1e6*abs(ib)
let idd_ua = -1e6*iddi
let mc_idle_na = 1e9*imci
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
let x_min_mv = 1000*xmin
let x_jump_min_mv = 1000*xjmin
* ngspice's BSIM4 gives [id] as the channel current in the direction it conducts (with x below VSS, from
* VSS into x; a one-device check at x = -0.5 V matched the source's current): over the window the
* reverse current dominates; the off-state current at the crests adds to it (at idle it is mc_idle_na)
let path_ua = 1e6*ipath
let jx_na = 1e9*(jm1 + jmc)
let idd800_ua = -1e6*idd8
let mc_vds_max_v = vdsmx
let ripple_avg_mv = 1000*(avgmax - avgmin)
let ripple_env_mv = 1000*(envmax4 - envmin4)
let ripple_env800_mv = 1000*(envmax8 - envmin8)
let tau_env_ns = 1e9*(wb0 - wa0)/ln((ma - mb)/(mb - mc))
let rc_env_ns = 70/ln((da - db)/(db - dc))
* R2's load: the fitted asymptote of the power-down decay is avg's share R1/(R1 + R2) fed back through R2
* (avg nearly still over the fit, tau 0.92 us); an edge with avg lagging by the whole edge loses that share
let rd = (db - dc)/(da - db)
let envd_asym = dc - (db - dc)*rd/(1 - rd)
let r2_load_pct = 100*envd_asym/avgd
let tau_lpf_ns = 1e9*(lb0 - la0)/ln((pb - pa)/(pc - pb))
let rf_peak_mv = 1000*rfpk
let rf800_peak_mv = 1000*rfpk8
echo "pd_leak_na = $&pd_leak_na"
echo "bg_us = $&bg_us"
echo "bias_us = $&bias_us"
echo "env_wake_mv = $&env_wake_mv"
echo "env_idle_mv = $&env_idle_mv"
echo "ibias_ua = $&ibias_ua"
echo "idd_ua = $&idd_ua"
echo "mc_idle_na = $&mc_idle_na"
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
echo "x_min_mv = $&x_min_mv"
echo "x_jump_min_mv = $&x_jump_min_mv"
echo "path_ua = $&path_ua"
echo "jx_na = $&jx_na"
echo "idd800_ua = $&idd800_ua"
echo "mc_vds_max_v = $&mc_vds_max_v"
echo "ripple_avg_mv = $&ripple_avg_mv"
echo "ripple_env_mv = $&ripple_env_mv"
echo "ripple_env800_mv = $&ripple_env800_mv"
echo "tau_env_ns = $&tau_env_ns"
echo "rc_env_ns = $&rc_env_ns"
echo "tau_lpf_ns = $&tau_lpf_ns"
echo "r2_load_pct = $&r2_load_pct"

* ---- levels for env's 10-90% times, set before linearize makes a new plot (the measures stay in this one)
let l90 = e080 + 0.9*(e400 - e080)
let l10 = e080 + 0.1*(e400 - e080)
set l90v = "$&l90"
set l10v = "$&l10"
let big = (e400 - e080) ge 5e-3
set bigv = "$&big"

* ---- env's one-cycle mean (running mean from its integral), so the carrier's feedthrough does not cross levels
linearize v(env)
let q = integ(v(env))
let n = length(q)
set nperv = "$&nper"
set tperv = "$&tper"
let k = n - $nperv
let qs = q[$nperv, n-1]
let q0 = q[0, k-1]
let envf = (qs - q0)/$tperv
let tf = time[$nperv, n-1]
let ix = vector(k)

* ---- env's ceiling: the largest one-cycle mean over the 0.8 V level (17252-20250 ns), overshoot included
let m8 = (tf gt 18252e-9) * (tf lt 21250e-9)
let env_max_mv = 1000*vecmax(envf - (1 - m8)*10)
echo "env_max_mv = $&env_max_mv"

* ---- env's 10-90% times for 0.5 us 10-90% envelope edges (0.4 <-> 0.08 V), on the one-cycle mean;
* levels (above) from env's settled means at 0.4 V (10800-11000 ns) and 0.08 V (13400-13600 ns)
* fall: first cycle-mean below 90%, then below 10%, after 11000 ns
let c1 = (envf lt $l90v) * (tf gt 12000e-9)
let i1 = vecmin(ix + (1 - c1)*1e9)
let c2 = (envf lt $l10v) * (tf gt 12000e-9)
let i2 = vecmin(ix + (1 - c2)*1e9)
let fall_ok = (i1 lt k) * (i2 lt k)
* rise: first cycle-mean above 10%, then above 90%, after 13625 ns
let c3 = (envf gt $l10v) * (tf gt 14625e-9)
let i3 = vecmin(ix + (1 - c3)*1e9)
let c4 = (envf gt $l90v) * (tf gt 14625e-9)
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
