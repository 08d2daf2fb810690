Design review
=============

The plan's review (faults R1 to R12, found by reading the specification, the plan and the limits
before any circuit), the later cases (S1 to S3, from a second reading of the plan, nothing
simulated), the review of the detector change (T1 to T4, by hand from the kit's model cards, after
the first circuit), the review of the comparator's decision delay and the working range (U1 to U5,
from the extracted core's runs on commit befc4a0) and the design changes made since (D1 to D13). Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. "Covered" stands only
where that test or run exists and passes in CI; otherwise the row says what is open.

Runs are named by bench and corner: ``signoff sim signoff/muster_edge.toml BENCH --corner C`` while
designing, ``signoff run signoff/muster_edge.toml`` in CI (``make check``). The comparator and the
reference are drawn as one cell, me_core (layout/me_core.tcl); every macro bench (frame, comp, wake,
power, ramp, startup, refloop, envdet, release) simulates its extracted netlist (capacitance only,
fingers merged: ``make pex``). The detector, low-pass and glue are schematics. "CI" below is the CI
run named in the README's results; "crossings" is ``make crossings`` (doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Detector dead zone: at 400 mV peak env is exponential in the carrier's amplitude, so a small
       env step makes every decoded low wider, past the 0.4 us limit.
     - blocks pulse width
     - Env step target 150 mV at every corner, shown first. The bare diode gave 15.3 mV at tt,
       0.83 mV at ss_cold, 67 mV at ff_hot (doc/failures.rst). The plan changed the detector to a
       threshold-tracking diode (T1 to T4, D6), with a 60 mV floor on the step: 79.3 / 77.2 / 79.3 mV at tt / ss_cold /
       ff_hot (envdet bench, extracted core); 73.6 to 81.1 mV at the 14 crossings
       (``signoff sim crossings/macro.toml envdet``, the circuits of D13).
     - envdet bench at the three corners and the crossings (doc/crossings.rst); frame
       ``decode`` and ``pulse_width`` at 400 mV and 0.8 V, every corner, in CI: 0 errors in all six runs;
       pulse_width 0.348 us worst (tt, 0.8 V), 0.0915 to 0.1739 us at 400 mV (CI run of 3ee8949,
       the frame deck's fixed step). Frame at 400 mV
       at the two crossings where a figure moves toward its limit (doc/crossings.rst): 0 errors,
       pw_error_us 0.1767 (fs, -20 C, 1.6 V) and 0.2365 (ff, passives high). Covered.
   * - R2
     - ``pw_error_us`` undefined: a 10, 50 or 90% reference moves a width by 0.5 us; a width read at
       the flip-flop's Q is quantised by 0.4 us.
     - risks pulse width
     - Sent widths between the envelope's 50% points, decoded between data's VDD/2 crossings,
       largest over every low and high after valid; a missing pulse counts its whole width.
     - tests/test_measure.py: known shifts (0.15 us), swapped edges, a doubled width, a missing
       pulse, an output stuck high, the worst width first and last. Covered.
   * - R3
     - The bench's load flip-flop on the macro's supply draws 6 times the power-down limit; ngspice
       gives a delivered current as negative, so a raw mean passes any max.
     - risks pd and active current
     - Bench cells on their own supply (benches/macro_fixture.inc); the post prints the draw as a
       positive number and refuses a negative one.
     - power bench as wired; tests: a negative-current record fails, counting and after-valid
       windows in both orders. Covered.
   * - R4
     - Supply ramp with pd low: bg meant only "the reference runs", so valid could rise at a supply
       too low for the comparator.
     - risks wake_output_high
     - bg also needs the supply good (me_ref's hvt-stack detector: bg rises at 1.439 to 1.464 V over
       the three corners (startup bench, extracted), above the comparator's lowest working supply at 0.65 V input,
       1.22 to 1.38 V).
     - ramp bench (project rows ``ramp_valid_supply``, ``ramp_output_high``), every corner: valid
       rises at 1.469 / 1.491 / 1.475 V (tt / ss_cold / ff_hot) in CI, data at least 0.9996 of the
       supply before it. Covered at the corners. At the crossings bg's level falls to 1.343 V (fs,
       85 C), under the project row's 1.4 V; the ramp is not run there. The comp bench 5 to 8 mV
       above the level at the four crossings where it is under 1.4 V gives 24.7 to 38.8 mV of
       hysteresis at all three common modes (doc/crossings.rst): the level stays above the
       comparator's lowest working supply.
   * - R5
     - Figures that pass on a dead circuit: ready_us against the run's own final value, a loop
       gain at the zero-current point, a window past the run's end.
     - risks ref_startup, ref_stability
     - ready_us is printed only when the final current lies in the design window (S2 below);
       loop_gain_db only when the branch current at the break lies in it; posts refuse windows
       outside the run.
     - tests: stuck-at-zero, collapse after an overshoot, short runs; startup and refloop benches at
       every corner. Covered.
   * - R6
     - Release during a PIE low: a latch let go inside a low shows a runt low.
     - minor
     - Preset only until bg; rel set only at a clock where the synchronised cmp is high
       (rtl/me_seq.sv). The recorded run showed that this alone lets valid rise inside a low (the
       synchronised copy lags cmp by two to three clocks), so the glue gained a release latch,
       relq = rel AND NOT pd AND (cmp OR relq) (xschem/me_clamp.sch), which passes the release only
       while cmp is high or at its next rise (doc/failures.rst).
     - recorded run ``make release_in_low`` (benches/release.sp: the whole macro at tt, the core
       extracted, pd falling 26 us into a record of lows; ``release`` has no rows). Before the
       latch: count40_in_low 1, valid_us 17.355, valid_in_low 1, first_low_us 1.813 against
       first_sent_us 2 (the low cut by 0.19 us). With it (commit 7091536): count40_us 16.955,
       count40_in_low 1, valid_us 19.17, valid_in_low 0, first_low_us 2.1177 against
       first_sent_us 2, runt_lows 0, pw_error_us 0.1185: the release waits for the end of
       RTcal's low and the first low shown is whole. Covered by that run. The sequencer's
       self-checking bench (tb/me_seq_tb.sv, bench seq_tb, rows seq_bench and seq_reset) holds
       the cases of cmp low at the terminal count: cmp low from edge 36 to 50 releases at edge 53,
       from 40 to 44 at 47 (not at 43), and through the count until edge 60 at 63; failures 0
       (``signoff sim signoff/muster_edge.toml seq_tb --corner tt``, and the CI run that README
       names).
   * - R7
     - Power-down: latch nodes sink, the second stage floats mid-rail, the buffer draws uA.
     - risks pd_current
     - preset ties the latch and the second stage (me_comp MS1, MS3).
     - power bench ``pd_current`` at tt in CI: 0.666 nA. Covered.
   * - R8
     - CPU: about 85 MOSFETs under an 860 MHz carrier, a frame run of 14 to 20 minutes, nine of them.
     - risks CI time
     - Carrier off during wake, on 8 us before the delimiter; time step from truncation-error
       control with a 20 ns cap (the carrier-off stretch costs little); matched units drawn as
       fingers of one device in me_comp (58 to 18 devices); valid's bench load an inverter.
     - CI prints each bench run's wall time (.ci/signoff.sh); the README records them. Since the
       first circuit: xtrtol 7 in the carrier decks with the d_cosim sequencer, the extracted
       core's fingers merged (D9), the ramp's clock from 1.3 V and a stop once valid rises (D10):
       the CI run on record (previous commit) took 30 minutes in all, with the frame at 0.8 V
       16.5 to 17.4 minutes a run against 15, wake at 0.8 V about 6 against 5, power 11.5 to
       12.7 against 8, ramp 5.4 to 6.4 against 5 (README). Open for those benches.
   * - R9
     - Budgets did not add up; a clocked flip-flop costs about 65 nA.
     - minor
     - Re-budgeted; the glue also holds the sequencer's clock until bg (D1).
     - power bench ``active_current`` in CI: 2.824 uA at tt while counting, the detector's bias
       counted (1.71 uA in the first circuit). Covered.
   * - R10
     - Stretch power-down at ff_hot: the flip-flops leak about 9 nA each at 85 C.
     - stretch only
     - The plan drops the hvt header (4.70 nA measured at ff_hot with the logic powered, first
       circuit); rel stays isolated by pd and bg in the glue (S3).
     - stretch row ``pd_current_fast_hot``, printed in CI: 5.66 nA at ff_hot (extracted core).
   * - R11
     - Ripple budget on env unreachable and harmless.
     - minor
     - Budget moved to avg (at most 1 mV at 0.8 V). With the threshold-tracking detector and the
       drawn comparator as env's and avg's load: 1.13, 0.64 and 1.93 mV at tt, ss_cold and
       ff_hot (envdet bench, extracted core), over the 1 mV budget at tt and ff_hot: env's carrier
       ripple (18.5, 16.9 and 19.8 mV peak to peak at 0.8 V) reaches avg through the input pair's gate
       capacitance and their common tail. Not a limit of the specification; open as a budget.
     - envdet bench (printed, not judged).
   * - R12
     - "Works from 250 mV" claimed with a detector that gives a few mV there.
     - stretch only
     - Claim removed; env at 250 mV peak is under 2 mV at tt.
     - stretch row ``decode_250mv``, printed.
   * - S1
     - Three binding rows that must hold extracted are judged on the schematic only: layout can
       add capacitance to a slow comparator node and move the pulse width past its limit while the
       core's own row still passes.
     - blocks sign-off once drawn
     - When me_core is drawn, frame (0.4 and 0.8 V) and comp run at every corner with its
       extracted netlist in place of the schematic (its ``layout`` key in this configuration), with
       the same limits.
     - frame (0.4 and 0.8 V), comp, wake, power and ramp on the extracted core at every corner in
       CI (``layout`` key of me_core in signoff/muster_edge.toml; signoff notes the leaves still
       simulated from schematics): decode, pulse_width,
       hysteresis, offset_sigma, hysteresis_margin met extracted (README). Covered.
   * - S2
     - ready_us accepted half the design current while the row asks for 10% of final; a reference
       that creeps or collapses passes.
     - risks ref_startup
     - ready_us is the time after the ramp from which the current stays within 10% of its final
       value and bg stays high to the end of the run, printed only when the final current lies in
       100 to 250 nA.
     - tests: a 55% creep that settles 60 us later reads 60 us; stuck-at-zero and collapse print
       nothing. Covered.
   * - S3
     - valid could pulse at wake while the switched logic supply comes up, if rel were isolated by
       pd alone.
     - risks wake_output_high
     - valid = rel AND bg AND NOT pd in the glue (me_clamp). The plan drops the switched logic
       supply (R10), so the header's case no longer arises.
     - wake bench (d_cosim sequencer) every corner, carrier off, 400 mV and 0.8 V, in CI:
       wake_output_high 0.9981 to 0.9999. Covered.
   * - T1
     - Wake: the reference's start-up overshoot drives the detector's copy to 10 to 20 uA; env
       spikes, avg keeps part of it, and a latch let go with avg above env flips low; a flat
       carrier never raises it and valid never rises.
     - blocks wake_time when it happens
     - The detector's bias is enabled by bg (MEN); the sequencer raises arm at count 24
       (rtl/me_seq.sv) and the glue's preset is NAND(pdb, bg, arm) (me_clamp), so the latch stays
       preset until env and avg have settled.
     - wake bench (arm_env_avg_mv: env - avg when the latch is let go; cmp_count40_frac: cmp at
       count 40) at every corner with the carrier off, flat at 400 mV and at 0.8 V (CI rows
       ``wake_time``, ``wake_time_carriers``, ``wake_output_high*``) and at the crossings: at the
       three corners, arm_env_avg_mv -8.89 to 1.25 mV and cmp_count40_frac at least 0.9999 (CI run
       of 9af9ec6; in the CI run of 3ee8949, with the wake deck's fixed step, -6.82 to 1.02 mV and
       at least 0.9998). The -8.89 mV (ss_cold, 0.8 V) is an instant's value: read off that run's raw
       file, env - avg swings between -18.4 and +16.6 mV at the carrier's rate within the
       microsecond around arm's rise, and its mean over that microsecond is -0.14 mV;
       valid 17.15 to 18.36 us. At the 14 crossings with the carrier off: valid 17.15 to
       18.76 us, every row met (doc/crossings.rst). Carrier flat at 400 mV and 0.8 V at the
       crossings where the wake is longest (sf, -20 and 85 C, 1.6 V) and where env and the
       low-pass are largest (ff, passives high): valid 17.15 to 18.76 us, data_min_frac at least
       0.9988, arm_env_avg_mv -1.63 to 4.61, cmp_count40_frac at least 0.9999
       (doc/crossings.rst). Covered at the corners and those crossings.
   * - T2
     - The detector's copy on vbias more than doubles its load, pushing bg at ss_cold and the
       wake time toward 20 us.
     - risks wake_time at ss_cold
     - The copy taps vbias with one unit (MPT, W 1 L 8) and scales up locally (MPA, MPB 1:6).
       The drawn core first gave bg 3.39 us after pd at ss_cold (supply-good node's wire, see
       doc/failures.rst); mended in me_ref and its layout (D11).
     - startup bench with the core, the detector and a unit on vbias (CI ``ref_startup``); bg
       1.67 us after pd at ss_cold (envdet bench, extracted core; 2.12 us at worst over the crossings); wake at ss_cold in CI: 18.356 us at 400 mV, 18.357 us with the carrier
       off. Covered.
   * - T3
     - The exploration's 1 uA bias was ideal; the reference's copy gives less at ss_cold, and
       env's ceiling and step fall toward the 60 mV floor.
     - risks decode and pulse_width at ss_cold, 400 mV
     - Bias a x6 copy of the reference's unit, sized at ss_cold on the real reference: ibias_ua 0.86 / 0.67 / 1.13 at tt / ss_cold / ff_hot;
       env_max_mv at 0.8 V 428 / 349 / 514; the 400 mV step 79.3 / 77.2 / 79.3 mV (envdet bench,
       extracted core)
     - envdet bench on me_ref's bias (the drawn core) at the three corners and the crossings,
       printing ibias_ua and env_max_mv (doc/crossings.rst); frame at ss_cold, 400 mV, in CI:
       0 errors, pulse_width 0.0972 us (extracted core). envdet at the 14 crossings:
       ibias_ua 0.68 to 1.05, env_max_mv at most 542. Covered.
   * - T4
     - At 0.8 V the detector wants more DC than its bias: the rest would enter x through M1's
       drain junction from the substrate, next to the reference's nodes.
     - risks decode at 0.8 V on silicon
     - A designed DC path at x: the channel clamp Mc (nfet_01v8_lvt, gate and far side at VSS), fed
       by the carrier and not by the supply (D13); env at most 0.65 V.
     - envdet bench at 0.8 V printing x_min_mv, path_ua, jx_na (M1's and Mc's junction current)
       and env800_mv at the three corners and the crossings (ff, 85 C, 1.6 V is ff_hot_1v6):
       x_min_mv -490 / -510 / -472, path_ua 1.76 / 1.13 / 2.77, jx_na 1.6 / 0.05 / 47,
       env800_mv 428 / 349 / 514 at tt / ss_cold / ff_hot (envdet bench, extracted core). At ff_hot_1v6 (ff, 85 C, 1.6 V): x_min_mv
       -466, path_ua 2.50, jx_na 40.8, env800_mv 529; at the 14 crossings x_min_mv -461 to
       -520, path_ua 1.13 to 2.65, jx_na at most 74 (fs, 85 C), env800_mv at most 542
       (``signoff sim crossings/macro.toml envdet``). power_rf rows in CI (D13). Covered.
   * - U1
     - 150 ns at 10 mV overdrive was out of reach: the comparator decided 1.52 us after a 10 mV
       step (befc4a0, tt, extracted), so the 250 mV frame's delimiter (env - avg -26 mV for about
       0.5 us) went undecided (7 errors at tt), and the rise after a 2 us edge's low was missed.
       100 ns needs an 8.8 uA tail or an eighth of the load area.
     - blocks decode_250mv; active_current or offset_sigma if forced
     - Budget from what the front end delivers: at every corner and common mode 0.5 us at 10 mV,
       rising and falling; offset sigma at most 2.0 mV (30 samples, tt); hysteresis 22 to 45 mV in
       every sample; the macro at most 3.2 uA at tt while counting. Met by D12 with the levers
       named: the latch's swing (the clamp), the tail (six units, within the 0.38 uA free), the
       load area against the offset (alpha 3, loads W 4 L 0.5 units), the output path.
       Sample 18's -9 mV (befc4a0): all six draws pushed one way (doc/failures.rst).
     - Covered: the comp bench prints decision_5mv, decision_10mv and decision_20mv, rising and
       falling, at the 0.1, 0.65 and 0.05 V common modes and every corner (printed, not rows; the
       figures are in the README's results); offset_sigma_budget and hysteresis_samples (project
       rows, 30 samples) and active_current in CI; decode_250mv at the three corners in CI.
   * - U2
     - The whole PIE range on the 0.92 us average: on an edge of slope s, env - avg reaches at most
       s tau (1 - k_ft), so the standard's slowest edges (up to 0.33 Tari at Tari 25 us) are not
       seen at all, however fast the comparator.
     - false claim in the datasheet
     - The working range measured and stated: the edge-time limit at 250 mV, 400 mV and 0.8 V,
       the whole range mapped on the model.
     - Open: covered by the working-range work that follows (spot records on transistors at each
       corner, the model's map); nothing of it is run here, and the datasheet states the range
       only at the specification's frame (0.5 us edges, Tari 6.25 us).
   * - U3
     - The rise after a short PW low is the weaker edge (avg has not come down): a missed rise is
       the first failure and leaves data low until the next delimiter.
     - risks decode on any slower edge
     - The edge-time limit judged by the rise after the shortest PW low at each corner, with the
       offset's worst sample at tt.
     - Open: covered by the working-range work that follows; not run here.
   * - U4
     - Two new configurations (the drawn front and the drawn top) each need their own locked
       limits; without them every landing's lock check fails.
     - blocks CI
     - Their limits are locked before the drawing step starts.
     - Covered for the two configurations that exist: the lock check in CI passes for
       muster_edge and me_core. Open for the drawn front and top, which are not started and have
       no configuration yet.
   * - U5
     - CPU: a Tari 25 us frame on transistors carries about three times the specification frame's
       carrier (about 290 minutes at 0.8 V on a slow machine), and the drawing step adds runs to CI.
     - risks CI's limit
     - The whole range on the model only; transistors get short spot records.
     - Open: covered by the working-range work that follows. CI's printed bench times are in the
       README (CPU time).
   * - D1
     - Design change: the sequencer's clock was gated by pd alone, so its flip-flops were clocked
       (in reset) from the moment the supply rose, and the gate-level ramp run cost about 2 s of CPU
       a microsecond.
     - change
     - gclk = clk AND NOT pd AND bg: no clock before bias-good; the reset is released together with
       the clock's start and goes through the two-flop synchroniser as before.
     - ramp and power benches.
   * - D2
     - Design change: the comparator decides in 1.2 us (tt) at 10 mV overdrive, against the plan's
       150 ns: its latch nodes carry about 0.2 pF of matched gate area.
     - risks pulse width
     - Its loads are nfet_01v8_lvt since the crossings (D7), which moved the decision to 1.51 us
       at 10 mV (tt, extracted). Smaller loads raise offset sigma past its budget, more tail
       current breaks the current budget. Rise and fall delays match within about 20 ns, so
       widths suffer less than the delay.
     - frame ``pulse_width`` in CI: 0.348 us worst (tt, 0.8 V; CI run of 3ee8949), 13% under
       the 0.4 us limit, over the plan's 0.3 us budget.
       Superseded by U1 and D12: the comparator redrawn for 0.5 us at 10 mV.
   * - D3
     - Design change: the comparator's input is 0.25 pF, not 50 fF: env's and avg's time constants
       were 50% long.
     - change
     - R1 183 kohm, C1 100 fF; R2 1.82 Mohm: 75.5 ns and 0.92 us at tt with the comparator's load.
     - envdet bench (250 fF loads).
   * - D4
     - Design change: me_comp's tail is five fingers of the unit (0.35 pF on vbias, not 100 fF).
     - change
     - The tail's vbias is now in the drawn core; the startup bench carries the core, the detector
       and a unit load (T2).
     - startup bench.
   * - D5
     - Design change (bench): ngspice let the kit flip-flops latch on both clock edges at ff_hot
       (steps of about 2 ns across a 5 ns clock edge), so the gate-level counter never released.
     - change
     - A timing mark in the bench fixture sets breakpoints in the middle of each clock edge.
     - power and ramp at ff_hot (valid rises; 4.70 nA, 1.636 V).
   * - D6
     - Design change: the detector is the plan's threshold-tracking diode (me_envdet: Cc from rf
       onto x, Rb and the replica Mr holding x near the threshold, M1 with R1 || C1).
     - change
     - T1 to T4 above; the bare diode's figures stay in doc/failures.rst.
     - envdet bench; frame in CI.
   * - D7
     - Design change: at the crossings the comparator failed at low common mode (fs, -20 C and
       similar): its 1.8 V nfet loads and second stage left no headroom at env near 0.05 V.
     - change
     - Loads MD to MG and the second stage M7, M8 are nfet_01v8_lvt; the pair W 26.8 L 6 in 8
       fingers (doc/failures.rst).
     - comp bench at the three corners in CI (0.1, 0.65 and 0.05 V common mode) and at the
       crossings.
   * - D8
     - Design change: the sequencer has arm (count 24); the glue's preset waits for it (T1).
     - change
     - rtl/me_seq.sv, me_clamp (MP3c, MN3c); the gate netlist and the d_cosim wrapper carry arm.
     - wake, power and ramp benches.
   * - D9
     - Design change (simulation): the extracted core came out finger by finger (132 transistors
       for the schematic's 64), and the d_cosim bridges hold trtol at 1.
     - change
     - layout/merge_fingers.py merges the parallel fingers of the extracted netlist back into
       one device each (``make pex``); the frame, wake and release decks set xtrtol 7; the
       sequencer's timescale precision is 1 ns, so a step rejected after Icarus has advanced
       does not void the run (doc/failures.rst).
     - tests/test_merge_fingers.py; every macro bench in CI.
   * - D10
     - Design change (bench): the ramp ran the 2.5 MHz clock through the whole 1 ms ramp.
     - change
     - The clock is the tag's logic on the same supply: it starts at 1.3 V (under every
       supply-good level seen); the run stops once valid has risen; trtol 1 and a 20 ns step cap
       in the ramp and power decks (doc/failures.rst).
     - ramp bench (``ramp_valid_supply``, ``ramp_output_high``).
   * - D11
     - Design change: me_ref's supply-good node z drives one inverter drawn beside the stack's
       end, the NAND takes its own copy, and the injector has a second leg into n1.
     - change
     - bg 1.43 us after pd at ss_cold, extracted (3.39 us before); supply-good level 1.439 /
       1.464 / 1.443 V at tt / ss_cold / ff_hot (startup bench, extracted).
     - startup, wake and the crossings.
   * - D12
     - Design change: me_comp's second pass (U1): a swing clamp MX1/MX2 between the latch nodes
       (gate vb from its own bias, MQ1..MQ4 into MV1, MV2) holds the low node about 0.11 V under
       the high one; cross-coupled to diode ratio 3; six tail units; the pair pfet_01v8_lvt W 24
       L 6.5 as an AB/BA quad; the output path drawn short; MS4 turns the clamp off in preset, so
       the latch is let go in its out-high state. vb returns in 3.7 us at tt and 5.4 us at ss_cold
       after preset ends, inside the sequencer's 6.4 us from arm to release (doc/failures.rst).
       The model bench's stand-in sequencer releases 6.4 us after arm, as me_seq does.
     - change
     - xschem/me_comp.sch, layout/me_core.tcl, the four planted faults regenerated for the new
       drawing; model/bench.py; benches/refloop.py finds M3 by the loop it closes.
     - comp bench (decision delays printed, offset_sigma_budget and hysteresis_samples rows), wake,
       power, model, refloop and frame benches in CI; me_core SIGNOFF PASS in CI.
   * - D13
     - Design change: Mc's far side moves from Mcd (a diode from VDD) to VSS; Mcd is removed. The
       clamp had fed x from the supply: 2391 nA in power-down at 0.8 V peak.
     - change
     - xschem/me_envdet.sch
     - power_rf rows in CI.
