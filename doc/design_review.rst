Design review
=============

The plan's review (faults R1 to R12, found by reading the specification, the plan and the limits
before any circuit) and the later cases (S1 to S3, from a second reading of the plan, nothing
simulated) and the design changes made since (D1 to D5). Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. "Covered" stands only
where that test or run exists and passes in CI; otherwise the row says what is open.

Runs are named by bench and corner: ``signoff sim signoff/muster_edge.toml BENCH --corner C`` while
designing, ``signoff run signoff/muster_edge.toml`` in CI (``make check``). All figures are from the
schematic: no block is drawn yet.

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
     - Env step target 150 mV at every corner, shown first. Measured (envdet bench): 15.3 mV at tt,
       0.83 mV at ss_cold, 67 mV at ff_hot. The target is out of reach for a diode-connected
       nfet_01v8_lvt at 76 ns (doc/failures.rst: weak inversion at the crest, body effect, Cgs
       feedthrough; two attempts). Open.
     - envdet bench at tt, ss_cold, ff_hot (README); frame ``pulse_width`` at 400 mV, every corner:
       pending.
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
     - bg also needs the supply good (me_ref's hvt-stack detector: bg rises at 1.45 to 1.47 V over
       the three corners, above the comparator's lowest working supply at 0.65 V input,
       1.22 to 1.38 V).
     - ramp bench (project rows ``ramp_valid_supply``, ``ramp_output_high``), every corner: valid
       rises at 1.479 / 1.498 / 1.636 V (tt / ss_cold / ff_hot), data at least 0.9946 of the supply
       before it. Covered.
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
       (rtl/me_seq.sv).
     - the sequencer's self-checking bench is not built (pending ``seq_tb``); the recorded
       transistor run with pd released inside a PIE low is not made yet. Open.
   * - R7
     - Power-down: latch nodes sink, the second stage floats mid-rail, the buffer draws uA.
     - risks pd_current
     - preset ties the latch and the second stage (me_comp MS1, MS3).
     - power bench ``pd_current`` at tt: 0.59 nA. Covered.
   * - R8
     - CPU: about 85 MOSFETs under an 860 MHz carrier, a frame run of 14 to 20 minutes, nine of them.
     - risks CI time
     - Carrier off during wake, on 8 us before the delimiter; time step from truncation-error
       control with a 20 ns cap (the carrier-off stretch costs little); matched units drawn as
       fingers of one device in me_comp (58 to 18 devices); valid's bench load an inverter.
     - CI prints each bench run's wall time (.ci/signoff.sh); README records them: frame 19 to 29
       minutes a run against 15, ramp 19 against 5, wake 7 against 5. Open.
   * - R9
     - Budgets did not add up; a clocked flip-flop costs about 65 nA.
     - minor
     - Re-budgeted; the glue also holds the sequencer's clock until bg (D1).
     - power bench ``active_current``: 1.71 uA at tt while counting. Covered.
   * - R10
     - Stretch power-down at ff_hot: the flip-flops leak about 9 nA each at 85 C.
     - stretch only
     - Plan: the logic's supply switched off by an hvt header, rel isolated. The header is not built;
       rel is isolated by pd and bg in the glue already (S3).
     - stretch row ``pd_current_fast_hot``, printed: 4.70 nA at ff_hot without the header (the
       sequencer's 11 flip-flops leak less than the review's estimate in ngspice).
   * - R11
     - Ripple budget on env unreachable and harmless.
     - minor
     - Budget moved to avg: 0.014 mV at 0.8 V peak, tt (envdet bench). env's own ripple is 52 mV
       peak to peak at 400 mV (Cgs feedthrough), far above the plan's estimate, and reaches the
       comparator's input.
     - envdet bench.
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
     - not built yet: the core is not drawn (pending ``layout``).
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
     - valid = rel AND bg AND NOT pd in the glue (me_clamp). The switched logic supply is not built,
       so the wake run with the gate-level sequencer and its header is not made.
     - wake bench (d_cosim sequencer) every corner; the header's case is open with R10.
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
     - None yet: smaller loads raise offset sigma past the budget, more tail current breaks the
       current budget. Its rise and fall delays match within about 20 ns, so widths suffer less than
       the delay.
     - frame ``pulse_width``.
   * - D3
     - Design change: the comparator's input is 0.25 pF, not 50 fF: env's and avg's time constants
       were 50% long.
     - change
     - R1 183 kohm, C1 100 fF; R2 1.82 Mohm: 75.5 ns and 0.92 us at tt with the comparator's load.
     - envdet bench (250 fF loads).
   * - D4
     - Design change: me_comp's tail is five fingers of the unit (0.35 pF on vbias, not 100 fF).
     - change
     - startup bench loads vbias with 350 fF; bg rises 1.79 us after pd falls at ss_cold with
       360 fF (a development deck, not in CI; the wake bench's 18.36 us at ss_cold includes it).
     - startup bench.
   * - D5
     - Design change (bench): ngspice let the kit flip-flops latch on both clock edges at ff_hot
       (steps of about 2 ns across a 5 ns clock edge), so the gate-level counter never released.
     - change
     - A timing mark in the bench fixture sets breakpoints in the middle of each clock edge.
     - power and ramp at ff_hot (valid rises; 4.70 nA, 1.636 V).
