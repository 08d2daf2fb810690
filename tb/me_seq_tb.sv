// me_seq_tb: the self-checking bench of the sequencer rtl/me_seq.sv (run by tb/seq_tb.sh).
//
// One me_seq with its default parameters on a free-running 2.5 MHz gclk (400 ns period). The
// bench's own figures (a count of 40, arm at 24, two synchroniser flops) are written here from the
// architecture, not read from the RTL, so that a count changed in the RTL is caught. Every check is
// counted; a failed one prints a line "FAIL at <time> [<case>, edge <n>]: <what>" (the first 100
// of them). The reset test (unknown inputs from time 0, no X or Z output after the first reset)
// runs beside it on its own sequencers (tb/me_seq_reset_tb.sv). At the end the bench prints the
// figures failures, checks, unknown_outputs and reset_samples, then calls $finish. Failure lines
// hold no "=", so that only the figure lines read as figures.
//
// Edge numbering. Edge 1 is the first rising gclk edge after the reset is released; the bench
// releases every reset at a falling gclk edge, half a period before edge 1, so no edge meets a
// release. The release synchroniser shifts a one in at edges 1 and 2, so run is high after edge 2
// and the count advances at edges 3, 4, ...: it holds k after edge 2 + k. arm is set by the edge at
// which the count reaches 24: edge 2 + 24 = 26 (9.6 us after edge 2, the synchronised bg). The count
// is done (40) after edge 2 + 40 = 42, and rel is registered at the first edge after that at which
// the synchronised cmp is high: edge 43 with cmp high throughout (2 + 40 + 1 cycles, the
// 0.8 + 16.0 + 0.4 us of the architecture's enable-to-valid sum). The synchronised cmp that edge n
// sees is cmp as sampled by edge n - 2, so rel rises at the first edge n >= 43 at which cmp was high
// at edge n - 2, and never before.
`timescale 1ns / 1ps
`default_nettype none

module me_seq_tb;
  // The specification's figures.
  localparam int COUNT_SPEC = 40;  // gclk cycles counted after the synchronised release
  localparam int ARM_SPEC = 24;  // count at which arm rises
  localparam int SYNC_SPEC = 2;  // flops of the reset-release synchroniser
  localparam int CMP_SYNC = 2;  // flops of the comparator synchroniser
  localparam real T_CLK = 400.0;  // ns, 2.5 MHz

  localparam int EDGE_ARM = SYNC_SPEC + ARM_SPEC;  // 26
  localparam int EDGE_DONE = SYNC_SPEC + COUNT_SPEC;  // 42
  localparam int EDGE_REL = EDGE_DONE + 1;  // 43, with cmp high
  localparam int NHIST = 4096;  // edges of cmp history kept

  logic gclk = 1'b0;
  logic pd, bg, cmp;
  wire arm, rel;

  me_seq dut (
      .gclk(gclk),
      .pd  (pd),
      .bg  (bg),
      .cmp (cmp),
      .arm (arm),
      .rel (rel)
  );

  // The reset test on its own sequencers.
  bit rst_done;
  me_seq_reset_tb u_rst (.done(rst_done));

  initial forever #(T_CLK / 2) gclk = ~gclk;

  // ---- Counted checks.
  int failures = 0;
  int checks = 0;
  int printed = 0;
  string scen = "start";
  int n_edge = 0;  // rising gclk edges since the last release of a reset

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (printed < 100)
        $display("FAIL at %0.3f us [%s, edge %0d]: %s", $realtime / 1000.0, scen, n_edge, what);
      else if (printed == 100) $display("FAIL (further failure lines not printed)");
      printed++;
    end
  endfunction

  // ---- The bench's reference: phases, edges and the expected outputs at each edge.
  bit phase_rst = 1'b1;  // a reset (pd high or bg low) is asserted
  bit phase_run = 1'b0;  // released, counting or released
  bit exp_arm = 1'b0, exp_rel = 1'b0;
  realtime t_edge = -1.0;  // time of the last rising gclk edge
  bit cmp_at[NHIST];  // cmp as sampled by edge n

  // 1 ns after each rising edge (the bench changes inputs only 50 ns or more from an edge): in reset
  // both outputs are low; after a release they follow the rule of the header, edge by edge.
  always @(posedge gclk) begin : edges
    int e;
    n_edge++;
    e = n_edge;
    t_edge = $realtime;
    if (e < NHIST) cmp_at[e] = (cmp === 1'b1);
    #1;
    if (phase_rst) begin
      check(arm === 1'b0 && rel === 1'b0, $sformatf(
            "in reset after a gclk edge: arm %b rel %b, expected 0 0", arm, rel));
    end else if (phase_run && e < NHIST) begin
      exp_arm = (e >= EDGE_ARM);
      if (!exp_rel && e >= EDGE_REL && cmp_at[e-CMP_SYNC]) exp_rel = 1'b1;
      check(arm === exp_arm && rel === exp_rel, $sformatf(
            "after edge %0d: arm %b rel %b, expected %b %b (cmp at edge %0d was %b)", e, arm, rel,
            exp_arm, exp_rel, e - CMP_SYNC, (e > CMP_SYNC) ? cmp_at[e-CMP_SYNC] : 1'b0));
    end
  end

  // ---- Outputs change only at a rising gclk edge (rise, out of reset) or at a reset (fall).
  wire arst_b = pd | ~bg;  // the bench's own copy of the reset condition
  realtime t_rst = -1.0;  // last assertion of a reset
  always @(posedge arst_b) t_rst = $realtime;

  bit mon_on = 1'b0;
  int arm_edge = -1, rel_edge = -1;  // edge at which arm, rel rose since the last release
  realtime t_arm_fall = -1.0, t_rel_fall = -1.0;

  always @(arm)
    if (mon_on) begin
      if (arm === 1'b1) begin
        check($realtime == t_edge && arst_b === 1'b0, $sformatf(
              "arm rose away from a rising gclk edge or in reset (last edge at %0.3f us)",
              t_edge / 1000.0));
        arm_edge = n_edge;
      end else if (arm === 1'b0) begin
        check($realtime == t_rst, $sformatf(
              "arm fell away from the assertion of a reset (last at %0.3f us)", t_rst / 1000.0));
        t_arm_fall = $realtime;
      end else check(1'b0, $sformatf("arm went to %b", arm));
    end

  always @(rel)
    if (mon_on) begin
      if (rel === 1'b1) begin
        check($realtime == t_edge && arst_b === 1'b0, $sformatf(
              "rel rose away from a rising gclk edge or in reset (last edge at %0.3f us)",
              t_edge / 1000.0));
        rel_edge = n_edge;
      end else if (rel === 1'b0) begin
        check($realtime == t_rst, $sformatf(
              "rel fell away from the assertion of a reset (last at %0.3f us)", t_rst / 1000.0));
        t_rel_fall = $realtime;
      end else check(1'b0, $sformatf("rel went to %b", rel));
    end

  // ---- Once released, the sequencer's clock stays stopped.
  bit stop_watch = 1'b0;
  always @(posedge dut.clk_run)
    if (stop_watch) check(1'b0, "clk_run rose after the release");

  // ---- Stimulus helpers. src 0: reset by pd (bg high); src 1: reset by bg (pd low).
  function automatic string src_name(input int src);
    return src == 0 ? "pd" : "bg";
  endfunction

  task automatic assert_reset(input int src);
    stop_watch = 1'b0;
    phase_run = 1'b0;
    phase_rst = 1'b1;
    if (src == 0) pd = 1'b1;
    else bg = 1'b0;
  endtask

  // Releases at a falling edge; the edge numbering restarts (edge 1 comes 200 ns later).
  task automatic release_reset(input int src, input string name);
    @(negedge gclk);
    scen = name;
    n_edge = 0;
    arm_edge = -1;
    rel_edge = -1;
    exp_arm = 1'b0;
    exp_rel = 1'b0;
    phase_rst = 1'b0;
    phase_run = 1'b1;
    if (src == 0) pd = 1'b0;
    else bg = 1'b1;
  endtask

  // Waits for edge k of this count, then off ns more.
  task automatic at_edge(input int k, input real off);
    if (n_edge >= k) check(1'b0, $sformatf("bench order: edge %0d already passed", k));
    else begin
      wait (n_edge == k);
      #(off);
    end
  endtask

  // Holds a reset from the middle of a cycle for three edges; returns 100 ns after the third.
  task automatic hold_reset(input int src);
    @(negedge gclk);
    #100;
    assert_reset(src);
    repeat (3) @(posedge gclk);
    #100;
  endtask

  task automatic expect_edges(input int ea, input int er, input string why);
    check(arm_edge == ea, $sformatf("arm rose at edge %0d, expected edge %0d (%s)", arm_edge, ea,
                                    why));
    check(rel_edge == er, $sformatf("rel rose at edge %0d, expected edge %0d (%s)", rel_edge, er,
                                    why));
  endtask

  // After the release, n cycles with cmp toggled in each: nothing inside moves, clk_run stays low.
  task automatic check_stopped(input int n);
    logic [7:0] cnt0;
    logic [1:0] sync0, cmps0;
    cnt0 = 8'(dut.cnt);
    sync0 = dut.sync;
    cmps0 = dut.cmp_s;
    stop_watch = 1'b1;
    repeat (n) begin
      #100 cmp = ~cmp;
      @(posedge gclk);
      #1;
      check(dut.clk_run === 1'b0 && 8'(dut.cnt) === cnt0 && dut.sync === sync0 &&
            dut.cmp_s === cmps0 && arm === 1'b1 && rel === 1'b1, $sformatf(
            "clock not stopped after the release: clk_run %b cnt %0d (was %0d) sync %b (was %b) cmp_s %b (was %b) arm %b rel %b",
            dut.clk_run, dut.cnt, cnt0, dut.sync, sync0, dut.cmp_s, cmps0, arm, rel));
    end
  endtask

  // A reset asserted at edge e + off (e = 0: before edge 1) of a count, checked at once, then a
  // new whole count after its release.
  task automatic reset_at(input int src, input int e, input real off);
    logic a0, r0;
    realtime t0;
    release_reset(src, $sformatf("reset by %s at edge %0d + %0.0f ns", src_name(src), e, off));
    cmp = 1'b1;
    if (e == 0) #(off / 2);
    else at_edge(e, off);
    a0 = arm;
    r0 = rel;
    t0 = $realtime;
    assert_reset(src);
    #50;  // before the next edge
    check(arm === 1'b0 && rel === 1'b0, $sformatf(
          "arm %b rel %b 50 ns after the reset (were %b %b), expected 0 0", arm, rel, a0, r0));
    if (a0 === 1'b1)
      check(t_arm_fall == t0, $sformatf("arm fell at %0.3f us, not with the reset", t_arm_fall /
                                        1000.0));
    if (r0 === 1'b1)
      check(t_rel_fall == t0, $sformatf("rel fell at %0.3f us, not with the reset", t_rel_fall /
                                        1000.0));
    check(dut.cnt === '0 && dut.sync === 2'b00 && dut.cmp_s === 2'b00, $sformatf(
          "registers not cleared by the reset: cnt %0d sync %b cmp_s %b", dut.cnt, dut.sync,
          dut.cmp_s));
    repeat (3) @(posedge gclk);
    release_reset(src, $sformatf("new count after the reset by %s at edge %0d + %0.0f ns",
                                 src_name(src), e, off));
    at_edge(EDGE_REL + 3, 50);
    expect_edges(EDGE_ARM, EDGE_REL, "a whole count after a reset");
    hold_reset(src);
  endtask

  initial begin
    pd = 1'b0;
    bg = 1'b1;
    cmp = 1'b1;
    #1 pd = 1'b1;
    #1 mon_on = 1'b1;
    repeat (3) @(posedge gclk);

    // ---- 1. Wake by pd with bg high, cmp high throughout: arm at 26, rel at 43; then the
    // clock is stopped.
    release_reset(0, "wake by pd, cmp high");
    at_edge(EDGE_REL, 1);
    expect_edges(EDGE_ARM, EDGE_REL, "cmp high throughout");
    check_stopped(12);
    hold_reset(0);

    // ---- 2. The same wake by bg rising with pd low (a brown-out's end).
    bg = 1'b0;
    #10 pd = 1'b0;
    release_reset(1, "wake by bg, cmp high");
    cmp = 1'b1;
    at_edge(EDGE_REL, 1);
    expect_edges(EDGE_ARM, EDGE_REL, "cmp high throughout");
    check_stopped(4);
    hold_reset(0);
    bg = 1'b1;

    // ---- 3. Review R6: cmp low at the terminal count. rel waits for the twice-synchronised cmp.
    // cmp falls after edge 36 and rises after edge 50: first sampled high by edge 51, rel at 53.
    release_reset(0, "R6: cmp low from edge 36 to 50");
    cmp = 1'b1;
    at_edge(36, 100);
    cmp = 1'b0;
    at_edge(50, 100);
    cmp = 1'b1;
    at_edge(56, 50);
    expect_edges(EDGE_ARM, 53, "cmp first sampled high again by edge 51");
    hold_reset(0);

    // cmp falls after edge 40: edge 41 samples it low, and that is the sample edge 43 sees (the high
    // sample of edge 40 reaches cmp_s[1] before edge 42, where the count is not yet done). cmp rises
    // after edge 44: sampled by edge 45, rel at 47.
    release_reset(0, "R6: cmp low from edge 40 to 44");
    cmp = 1'b1;
    at_edge(40, 100);
    cmp = 1'b0;
    at_edge(44, 100);
    cmp = 1'b1;
    at_edge(50, 50);
    expect_edges(EDGE_ARM, 47, "cmp first sampled high after the count by edge 45");
    hold_reset(0);

    // cmp low through the whole count, high after edge 60: rel at 63.
    release_reset(0, "R6: cmp low from the release to edge 60");
    cmp = 1'b0;
    at_edge(60, 100);
    cmp = 1'b1;
    at_edge(66, 50);
    expect_edges(EDGE_ARM, 63, "cmp first sampled high by edge 61");
    hold_reset(0);

    // The synchroniser's lag: cmp high at edge 41 and low 100 ns after it; edge 43 still sees the
    // high sample, so rel rises 700 ns into the low (the glue's release latch, relq in me_clamp,
    // covers this lag; the sequencer's rule is the twice-synchronised cmp).
    release_reset(0, "R6: cmp falls 100 ns after edge 41");
    cmp = 1'b1;
    at_edge(41, 100);
    cmp = 1'b0;
    at_edge(46, 50);
    expect_edges(EDGE_ARM, EDGE_REL, "cmp sampled high by edge 41");
    hold_reset(0);

    // ---- 4. Pulses of cmp shorter than a clock, cmp otherwise low.
    // A 150 ns pulse between edges 41 and 42, before the count ends: no edge samples it, nothing
    // is released; cmp rises after edge 47, sampled by 48: rel at 50.
    release_reset(0, "pulse between edges 41 and 42");
    cmp = 1'b0;
    at_edge(41, 100);
    cmp = 1'b1;
    #150 cmp = 1'b0;
    at_edge(47, 100);
    cmp = 1'b1;
    at_edge(53, 50);
    expect_edges(EDGE_ARM, 50, "an unsampled pulse releases nothing");
    hold_reset(0);

    // A 200 ns pulse across edge 40: its sample reaches cmp_s[1] before edge 42, while the count is
    // not done, so it is gone by the end of the count and must not release later. cmp rises after
    // edge 55, sampled by 56: rel at 58.
    release_reset(0, "pulse across edge 40");
    cmp = 1'b0;
    at_edge(39, 300);
    cmp = 1'b1;
    at_edge(40, 100);
    cmp = 1'b0;
    at_edge(55, 100);
    cmp = 1'b1;
    at_edge(61, 50);
    expect_edges(EDGE_ARM, 58, "a pulse sampled before the count's end is not remembered");
    hold_reset(0);

    // A 200 ns pulse across edge 41: sampled by 41, seen by 43, the first edge after the count:
    // rel at 43 (the rule's earliest edge), cmp low by then.
    release_reset(0, "pulse across edge 41");
    cmp = 1'b0;
    at_edge(40, 300);
    cmp = 1'b1;
    at_edge(41, 100);
    cmp = 1'b0;
    at_edge(46, 50);
    expect_edges(EDGE_ARM, EDGE_REL, "pulse sampled by edge 41");
    hold_reset(0);

    // After the count: a 150 ns pulse between edges 45 and 46 releases nothing; a 200 ns pulse
    // across edge 50 is sampled by 50: rel at 52.
    release_reset(0, "pulses after the count");
    cmp = 1'b0;
    at_edge(45, 100);
    cmp = 1'b1;
    #150 cmp = 1'b0;
    at_edge(49, 300);
    cmp = 1'b1;
    at_edge(50, 100);
    cmp = 1'b0;
    at_edge(55, 50);
    expect_edges(EDGE_ARM, 52, "unsampled pulse ignored, pulse across edge 50 releases at 52");
    hold_reset(0);

    // ---- 5. A reset by pd and by bg at every edge of a count, 0 (before edge 1) to 46 (three
    // after the release at 43; the count saturates at 40 from edge 42), in the high and in the low
    // half of the clock: arm and rel low at once, then a new whole count.
    for (int src = 0; src < 2; src++) begin
      if (src == 1) begin
        bg = 1'b0;
        #10 pd = 1'b0;
      end
      for (int oi = 0; oi < 2; oi++)
        for (int e = 0; e <= EDGE_REL + 3; e++) reset_at(src, e, oi ? 300.0 : 100.0);
      if (src == 1) begin
        pd = 1'b1;
        #10 bg = 1'b1;
      end
    end

    // ---- 6. A 10 ns reset pulse by pd and by bg at edge 30 (arm high): outputs low at once,
    // and a new whole count numbered from the pulse's end.
    for (int src = 0; src < 2; src++) begin : pulse_case
      realtime t0;
      if (src == 1) begin
        bg = 1'b0;
        #10 pd = 1'b0;
      end
      release_reset(src, $sformatf("10 ns reset pulse by %s", src_name(src)));
      cmp = 1'b1;
      at_edge(30, 190);
      t0 = $realtime;
      assert_reset(src);
      #5 check(arm === 1'b0 && rel === 1'b0 && t_arm_fall == t0, $sformatf(
               "arm %b rel %b 5 ns into a reset pulse (arm fell at %0.3f us)", arm, rel,
               t_arm_fall / 1000.0));
      #5;  // the pulse ends at the falling edge, where a release is numbered from
      scen = $sformatf("new count after a 10 ns reset pulse by %s", src_name(src));
      n_edge = 0;
      arm_edge = -1;
      rel_edge = -1;
      exp_arm = 1'b0;
      exp_rel = 1'b0;
      phase_rst = 1'b0;
      phase_run = 1'b1;
      if (src == 0) pd = 1'b0;
      else bg = 1'b1;
      at_edge(EDGE_REL + 3, 50);
      expect_edges(EDGE_ARM, EDGE_REL, "a whole count after a reset pulse");
      hold_reset(src);
      if (src == 1) begin
        pd = 1'b1;
        #10 bg = 1'b1;
      end
    end

    scen = "end";
    wait (rst_done);
    $display("reset test: %0d samples after the first reset, %0d with an unknown output",
             u_rst.samples, u_rst.unknown_outputs);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", u_rst.unknown_outputs);
    $display("reset_samples = %0d", u_rst.samples);
    $finish;
  end

  // A bench that hangs prints no figures.
  initial begin
    #50_000_000;
    $display("FAIL at %0.3f us: the bench did not finish (watchdog); no figures printed",
             $realtime / 1000.0);
    $finish;
  end
endmodule

`default_nettype wire
