// me_seq_reset_tb: the sequencer's reset test, instantiated by tb/me_seq_tb.sv.
//
// Two sequencers (rtl/me_seq.sv, default parameters) start at time 0 with every input unknown:
// gclk, pd, bg and cmp all X; cmp passes through 1 and back to X before any reset. In lane "pd
// first" pd rises first, bg and cmp still X, then bg passes through 0, X and 1 while pd holds the
// reset; in lane "bg first" bg falls first, pd and cmp still X, then pd passes through 1, X and 0
// while bg holds it. cmp stays X until shortly before the first release. From the first assertion
// of a reset (pd high or bg low) on, arm and rel must never be X or Z. They are sampled at each
// change of gclk (both edges), pd, bg and cmp, 1 ps after it (its time step settled), at each
// change of arm or rel, and every 10 ns at 5.5 ns past the whole 10 ns (every input changes on
// whole nanoseconds, so no periodic sample meets a change). After the first release each lane runs
// 2 ms of a seeded random schedule at whole-nanosecond times: cmp changes (up to 3 us apart), and
// resets by pd and by bg of 1 ns to 2 us after waits of up to 25 us, so that some counts end in a
// release (the log prints how many) and others are cut by a reset.
`timescale 1ns / 1ps
`default_nettype none

module me_seq_reset_lane #(
    parameter bit BG_FIRST = 1'b0,  // the first reset: bg falling (pd X), else pd rising (bg X)
    parameter int SEED = 1,
    parameter int CLK_START = 150  // ns: gclk X until then
) (
    output bit done
);
  logic gclk, pd, bg, cmp;
  wire arm, rel;

  me_seq dut (
      .gclk(gclk),
      .pd  (pd),
      .bg  (bg),
      .cmp (cmp),
      .arm (arm),
      .rel (rel)
  );

  int unknown = 0;  // samples with X or Z on arm or rel after the first reset
  int samples = 0;  // samples taken after the first reset
  bit after_reset = 1'b0;
  int releases = 0;  // rel rising edges seen (the schedule reaches the release)

  always @(pd or bg)
    if (!after_reset && (pd === 1'b1 || bg === 1'b0)) after_reset = 1'b1;

  function automatic void sample(input string at);
    if (after_reset) begin
      samples++;
      // XOR reduction: X when either bit is X or Z ($isunknown of a concatenation reads 1 for
      // known bits in Icarus 13).
      if ((^{arm, rel}) === 1'bx) begin
        unknown++;
        if (unknown <= 20)
          $display("UNKNOWN at %0.6f us (%s, %s): arm %b rel %b", $realtime / 1000.0,
                   BG_FIRST ? "bg first" : "pd first", at, arm, rel);
      end
    end
  endfunction

  always @(gclk) #0.001 sample("gclk edge");
  always @(pd) #0.001 sample("pd change");
  always @(bg) #0.001 sample("bg change");
  always @(cmp) #0.001 sample("cmp change");
  always @(arm or rel) sample("output change");
  always @(posedge rel) releases++;
  initial begin
    #5.5;
    forever begin
      sample("periodic");
      #10;
    end
  end

  // The clock: unknown, then 400 ns from CLK_START.
  initial begin
    gclk = 1'bx;
    #(CLK_START) gclk = 1'b0;
    forever #200 gclk = ~gclk;
  end

  int seed = SEED;
  int unsigned r, wait_ns, width_ns;

  initial begin
    pd  = 1'bx;
    bg  = 1'bx;
    cmp = 1'bx;
    #400 cmp = 1'b1;
    #100 cmp = 1'bx;
    if (!BG_FIRST) begin
      #500 pd = 1'b1;  // the first reset at 1000 ns, bg and cmp unknown
      #300 bg = 1'b0;
      #400 bg = 1'bx;
      #400 bg = 1'b1;
      #200 cmp = 1'b1;
      #700 pd = 1'b0;  // released at 3000 ns
    end else begin
      #200 bg = 1'b0;  // the first reset at 700 ns, pd and cmp unknown
      #200 pd = 1'b1;
      #300 pd = 1'bx;
      #300 pd = 1'b0;
      #500 cmp = 1'b0;
      #600 bg = 1'b1;  // released at 2600 ns
    end
    // The random schedule, whole nanoseconds only.
    while ($realtime < 2_000_000.0) begin
      r = $unsigned($random(seed)) % 100;
      wait_ns = 1 + $unsigned($random(seed)) % 25_000;
      width_ns = 1 + $unsigned($random(seed)) % 2_000;
      if (r < 60) begin
        #(wait_ns % 3_000);
        cmp = ~cmp;
      end else if (r < 80) begin
        #(wait_ns);
        pd = 1'b1;
        #(width_ns) pd = 1'b0;
      end else begin
        #(wait_ns);
        bg = 1'b0;
        #(width_ns) bg = 1'b1;
      end
    end
    done = 1'b1;
  end
endmodule

module me_seq_reset_tb (
    output bit done
);
  int unknown_outputs = 0;
  int samples = 0;
  bit done_pd, done_bg;

  me_seq_reset_lane #(
      .BG_FIRST (1'b0),
      .SEED     (1),
      .CLK_START(150)
  ) u_pd_first (
      .done(done_pd)
  );
  me_seq_reset_lane #(
      .BG_FIRST (1'b1),
      .SEED     (2),
      .CLK_START(50)
  ) u_bg_first (
      .done(done_bg)
  );

  initial begin
    wait (done_pd && done_bg);
    unknown_outputs = u_pd_first.unknown + u_bg_first.unknown;
    samples = u_pd_first.samples + u_bg_first.samples;
    $display("reset test: releases seen %0d (pd first), %0d (bg first)", u_pd_first.releases,
             u_bg_first.releases);
    done = 1'b1;
  end
endmodule

`default_nettype wire
