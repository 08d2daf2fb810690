comp: comparator trip points, hysteresis, offset, margin and decision delay at three input common modes
* Circuit: me_core (me_ref and me_comp, drawn: its extracted netlist) + me_clamp as in the macro, with
* the macro's wire estimates between them. pd is high for the first 1 us and then held low through
* 1 kohm (a wake from power-down); clk is held low through 1 kohm; arm and rel rise through 1 kohm at
* 8 us, after bg, so the glue lets the latch go. data and valid each drive a sky130_fd_sc_hd__dfxtp_1
* D pin on the bench cells' own supply. vbias also carries the detector's one-unit bias tap (a
* pfet_01v8 W=1 L=8 gate, as in benches/core.sp).
*
* Inputs: a differential triangle vd about a common mode cm (inp = cm + vd/2, inn = cm - vd/2), fed
* through the envelope's and the low-pass's source impedances, chosen as the plan's orders of
* magnitude: 76 kohm into 1 pF at inp (R1*C1 = 76 ns) and 460 kohm into 2 pF at inn (R2*C2 = 920 ns);
* the resistors are ideal bench resistors standing for those source impedances.
* Each leg of the triangle runs at 1 mV/us where no trip point can lie (|vd| < vf on the side
* being approached) and at slope_slow (mV/us) beyond. The comparator's decision delay moves a trip
* point by an error that grows as the square root of the slope: a run at slope_slow = 0.0075 moved
* each trip point by 0.18 mV at tt and at ff_hot, so about 0.36 mV remains at 0.03 mV/us; the source
* RC (about 0.55 us on vd) moves it by under 0.02 mV. Trip points are read on the stimulus vd: V- where cmp
* falls through VDD/2 on the falling leg, V+ where it rises on the rising leg; first at cm1 = 0.1 V,
* then at cm2 = 0.65 V (the top of the input range), then at cm3 = 0.05 V (the detector's idle level).
* Then the decision delay: the source RC bypassed (r1, r2 altered to 1 ohm, c1, c2 to 1 fF), a second
* transient with the same wake drives the comparator directly with steps (10 ns edges) past the trip
* points that this same run has just measured (each mismatch sample its own), at cm1, cm2, cm3 in
* turn: the common mode moves (tcm), vd goes to V- - 20 mV (the low state), then to V+ - 40 mV, then for
* N = 5, 10, 20 mV: a rising step to V+ + N, held th, a falling step from there to V- - N, held th,
* and back to V+ - 40 mV for tset. The delay is the time from a step's midpoint to cmp's VDD/2
* crossing (rising or falling) inside that step's own hold (tcm 5 us, as the first transient's common
* mode moves; tini 1 us, tset 1 us, th 2 us; largest time step 10 ns: 20 ns moved the delays by up to 4%,
* 2 ns by under 0.5%).
* Prints (mV): hyst_mv = V+ - V- at cm1, cm2, cm3; margin_mv = (V+ - V-)/2 - |(V+ + V-)/2| at cm1, cm2,
* cm3; offset_mv = (V+ + V-)/2 at cm1. Then (us), at cm1, cm2, cm3 in turn: decision_5mv_rise_us,
* decision_5mv_fall_us, decision_10mv_rise_us, decision_10mv_fall_us, decision_20mv_rise_us,
* decision_20mv_fall_us. Every measure has its own name and window, so a failed one leaves no old
* value behind: the lines that use it fail and the run is void.
.param amp_vd=36m vf=4m slope_fast=1 slope_slow=0.03 cm1=0.1 cm2=0.65 cm3=0.05
.param tfast={(amp_vd+vf)/slope_fast*1e-3} tslow={(amp_vd-vf)/slope_slow*1e-3}
.param ts1=10u t1a={ts1+tfast} t1b={t1a+tslow} t1c={t1b+tfast} t1d={t1c+tslow}
.param ts2={t1d+20u} t2a={ts2+tfast} t2b={t2a+tslow} t2c={t2b+tfast} t2d={t2c+tslow}
.param ts3={t2d+20u} t3a={ts3+tfast} t3b={t3a+tslow} t3c={t3b+tfast} t3d={t3c+tslow} tstop={t3d+2u}
* the decision-delay transient: steps from tw (after arm), each common mode's block tblk long
.param tw=10u te=10n tcm=5u tini=1u tset=1u th=2u tblk={tcm+tini+tset+3*(2*th+tset)} tstop2={tw+3*tblk}
vdd VDD 0 {vdd}
vcells vcells 0 {vdd}
* pd, arm, rel, clk: logic inputs through 1 kohm with 5 ns edges
vpd s_pd 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
rpd s_pd pd 1k
vrel s_rel 0 pwl(0 0 8u 0 8.005u {vdd})
rrel s_rel rel 1k
rarm s_rel arm 1k
vclk s_clk 0 0
rclk s_clk clk 1k
* the triangle: cm, then +vd/2 and -vd/2 in series
vcm c 0 pwl(0 {cm1} {t1d} {cm1} {t1d+5u} {cm2} {t2d} {cm2} {t2d+5u} {cm3})
vdp inp_s c pwl(0 {amp_vd/2} {ts1} {amp_vd/2} {t1a} {-vf/2} {t1b} {-amp_vd/2} {t1c} {vf/2} {t1d} {amp_vd/2}
+ {ts2} {amp_vd/2} {t2a} {-vf/2} {t2b} {-amp_vd/2} {t2c} {vf/2} {t2d} {amp_vd/2}
+ {ts3} {amp_vd/2} {t3a} {-vf/2} {t3b} {-amp_vd/2} {t3c} {vf/2} {t3d} {amp_vd/2})
vdn inn_s c pwl(0 {-amp_vd/2} {ts1} {-amp_vd/2} {t1a} {vf/2} {t1b} {amp_vd/2} {t1c} {-vf/2} {t1d} {-amp_vd/2}
+ {ts2} {-amp_vd/2} {t2a} {vf/2} {t2b} {amp_vd/2} {t2c} {-vf/2} {t2d} {-amp_vd/2}
+ {ts3} {-amp_vd/2} {t3a} {vf/2} {t3b} {amp_vd/2} {t3c} {-vf/2} {t3d} {-amp_vd/2})
r1 inp_s inp 76k
c1 inp 0 1p
r2 inn_s inn 460k
c2 inn 0 2p
* the circuit
xcore VDD 0 inp inn pd preset cmp vbias bg me_core
xclmp VDD 0 cmp pd bg arm rel clk preset data valid gclk me_clamp
* the detector's one-unit tap of vbias (its gate is the load; drain as in the detector, near VSS)
xtap 0 vbias VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Cw_vbias vbias 0 8f
Cw_bg bg 0 8f
Cw_cmp cmp 0 5f
Cw_preset preset 0 5f
Cw_arm arm 0 5f
Cw_rel rel 0 5f
Cw_gclk gclk 0 5f
xffd clk data  0 0 vcells vcells qd sky130_fd_sc_hd__dfxtp_1
xffv clk valid 0 0 vcells vcells qv sky130_fd_sc_hd__dfxtp_1
.csparam vh={vdd/2} ts1={ts1} t1b={t1b} t1d={t1d} ts2={ts2} t2b={t2b} t2d={t2d} ts3={ts3} t3b={t3b} t3d={t3d} tstop={tstop}
.csparam cm1={cm1} cm2={cm2} cm3={cm3} tw={tw} te={te} tcm={tcm} tini={tini} tset={tset} th={th} tblk={tblk} tstop2={tstop2}
.control
set num_threads=1
save v(inp_s) v(inn_s) v(cmp)
tran 10n $&tstop 0 2u
let vd = v(inp_s) - v(inn_s)
meas tran vm1 find vd when v(cmp)=$&vh fall=1 from=$&ts1 to=$&t1b
meas tran vp1 find vd when v(cmp)=$&vh rise=1 from=$&t1b to=$&t1d
meas tran vm2 find vd when v(cmp)=$&vh fall=1 from=$&ts2 to=$&t2b
meas tran vp2 find vd when v(cmp)=$&vh rise=1 from=$&t2b to=$&t2d
meas tran vm3 find vd when v(cmp)=$&vh fall=1 from=$&ts3 to=$&t3b
meas tran vp3 find vd when v(cmp)=$&vh rise=1 from=$&t3b to=$&t3d
let hyst_mv = 1000*(vp1 - vm1)
print hyst_mv
let hyst_mv = 1000*(vp2 - vm2)
print hyst_mv
let hyst_mv = 1000*(vp3 - vm3)
print hyst_mv
let margin_mv = 500*(vp1 - vm1) - 500*abs(vp1 + vm1)
print margin_mv
let margin_mv = 500*(vp2 - vm2) - 500*abs(vp2 + vm2)
print margin_mv
let margin_mv = 500*(vp3 - vm3) - 500*abs(vp3 + vm3)
print margin_mv
let offset_mv = 500*(vp1 + vm1)
print offset_mv
* ---- decision delay. The step levels, from this run's trip points: vd (half on each input) and cm.
let vdo = vm1 - 0.02
let v = vdo/2
set lp = ( 0 $&v )
let v = -vdo/2
set ln = ( 0 $&v )
set lc = ( 0 $&cm1 )
let cmo = cm1
let t = tw
foreach k 1 2 3
  let vpk = vp$k
  let vmk = vm$k
  let cmk = cm$k
  * the common mode moves to cm_k over tcm; then vd goes to V- - 20 mV, which sets the low state
  * whatever the move did to the latch
  let t2 = t + tcm
  let t1 = t2 + te
  set lc = ( $lc $&t $&cmo $&t2 $&cmk )
  let cmo = cmk
  let vdn = vmk - 0.02
  let v = vdo/2
  let w = vdn/2
  set lp = ( $lp $&t2 $&v $&t1 $&w )
  let v = -vdo/2
  let w = -vdn/2
  set ln = ( $ln $&t2 $&v $&t1 $&w )
  let vdo = vdn
  let t = t + tcm + tini
  * then V+ - 40 mV; then for N = 5, 10, 20 mV: V+ + N, V- - N, V+ - 40 mV
  foreach lvl -40 5 -5 -40 10 -10 -40 20 -20 -40
    if $lvl > 0
      let vdn = vpk + $lvl*1e-3
      let dt = th
    else
      if $lvl = -40
        let vdn = vpk - 0.04
        let dt = tset
      else
        let vdn = vmk + $lvl*1e-3
        let dt = th
      end
    end
    let t1 = t + te
    let v = vdo/2
    let w = vdn/2
    set lp = ( $lp $&t $&v $&t1 $&w )
    let v = -vdo/2
    let w = -vdn/2
    set ln = ( $ln $&t $&v $&t1 $&w )
    let vdo = vdn
    let t = t + dt
  end
end
alter @vdp[pwl] = [ $lp ]
alter @vdn[pwl] = [ $ln ]
alter @vcm[pwl] = [ $lc ]
alter r1 1
alter r2 1
alter c1 1f
alter c2 1f
tran 1n $&tstop2 0 10n
* each step's midpoint to cmp through VDD/2 inside that step's hold (the step times as built above)
foreach k 1 2 3
  let ta = tw + ($k - 1)*tblk + tcm + tini + tset
  let tb = ta + th
  let tc = tb + th
  meas tran r5c$k when v(cmp)=$&vh rise=1 from=$&ta to=$&tb
  meas tran f5c$k when v(cmp)=$&vh fall=1 from=$&tb to=$&tc
  let decision_5mv_rise_us = 1e6*(r5c$k - ta - te/2)
  print decision_5mv_rise_us
  unlet decision_5mv_rise_us
  let decision_5mv_fall_us = 1e6*(f5c$k - tb - te/2)
  print decision_5mv_fall_us
  unlet decision_5mv_fall_us
  let ta = tc + tset
  let tb = ta + th
  let tc = tb + th
  meas tran r10c$k when v(cmp)=$&vh rise=1 from=$&ta to=$&tb
  meas tran f10c$k when v(cmp)=$&vh fall=1 from=$&tb to=$&tc
  let decision_10mv_rise_us = 1e6*(r10c$k - ta - te/2)
  print decision_10mv_rise_us
  unlet decision_10mv_rise_us
  let decision_10mv_fall_us = 1e6*(f10c$k - tb - te/2)
  print decision_10mv_fall_us
  unlet decision_10mv_fall_us
  let ta = tc + tset
  let tb = ta + th
  let tc = tb + th
  meas tran r20c$k when v(cmp)=$&vh rise=1 from=$&ta to=$&tb
  meas tran f20c$k when v(cmp)=$&vh fall=1 from=$&tb to=$&tc
  let decision_20mv_rise_us = 1e6*(r20c$k - ta - te/2)
  print decision_20mv_rise_us
  unlet decision_20mv_rise_us
  let decision_20mv_fall_us = 1e6*(f20c$k - tb - te/2)
  print decision_20mv_fall_us
  unlet decision_20mv_fall_us
end
.endc
.end
