// me_seq: wake-up sequencer of muster-edge.
//
// After power-down (pd high) or a loss of bias-good (bg low) the sequencer is held in reset
// asynchronously. The reset is released through a two-flop synchroniser on gclk, then the
// sequencer counts COUNT gclk cycles (40 cycles of the 2.5 MHz bench clock: 16.0 us, time for
// the comparator's delayed average to settle after wake). arm rises at count ARM (24, 9.6 us after
// the synchronised bg): until then the glue holds the comparator's latch preset, so that the
// detector's bias and the low-pass settle (about 5 us) before the latch runs free over the last 16
// counts. rel then rises at the first gclk edge at which the synchronised comparator output is
// high, so a release never cuts into a PIE low. Once rel is set the sequencer stops its own clock:
// only leakage is left.
//
// Ports: gclk (pd-gated clock from me_clamp), pd (power-down, active high), bg (bias-good),
// cmp (comparator output, asynchronous), arm (the latch may run, registered), rel (release of
// the data clamp, registered).
// Timescale precision 1 ns (no delays here): under d_cosim, Icarus then runs in whole nanoseconds
// behind ngspice, and a rejected analog step of under 1 ns moves an edge by under 1 ns (not a void run).
`timescale 1ns / 1ns
`default_nettype none

module me_seq #(
    parameter int unsigned COUNT = 40,
    parameter int unsigned ARM   = 24
) (
    input  wire logic gclk,
    input  wire logic pd,
    input  wire logic bg,
    input  wire logic cmp,
    output logic      arm,
    output logic      rel
);
  localparam int unsigned W = $clog2(COUNT + 1);

  // Asynchronous reset: power-down or no bias.
  logic arst_n;
  assign arst_n = bg & ~pd;

  // The clock stops once rel is set. rel rises just after a rising edge of gclk, so the gated
  // clock only falls early and never makes an extra rising edge.
  logic clk_run;
  assign clk_run = gclk & ~rel;

  // Reset release synchroniser: the count starts two edges after arst_n rises.
  logic [1:0] sync;
  always_ff @(posedge clk_run or negedge arst_n)
    if (!arst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  logic run;
  assign run = sync[1];

  // Comparator synchroniser (cmp changes at any time).
  logic [1:0] cmp_s;
  always_ff @(posedge clk_run or negedge arst_n)
    if (!arst_n) cmp_s <= 2'b00;
    else cmp_s <= {cmp_s[0], cmp};

  // Cycle counter, saturating at COUNT.
  logic [W-1:0] cnt;
  logic done;
  assign done = (cnt == W'(COUNT));
  always_ff @(posedge clk_run or negedge arst_n)
    if (!arst_n) cnt <= '0;
    else if (run && !done) cnt <= cnt + 1'b1;

  // Arm: set by the edge at which the count reaches ARM, held until reset.
  always_ff @(posedge clk_run or negedge arst_n)
    if (!arst_n) arm <= 1'b0;
    else if (run && cnt == W'(ARM - 1)) arm <= 1'b1;

  // Release: at the first edge after the count at which the synchronised cmp is high.
  always_ff @(posedge clk_run or negedge arst_n)
    if (!arst_n) rel <= 1'b0;
    else if (done && cmp_s[1]) rel <= 1'b1;
endmodule

`default_nettype wire
