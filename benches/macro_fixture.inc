* The macro's bench fixture (hand-written), included by the frame, wake, power and ramp decks.
* Each deck gives the envelope source vmod (node mod: 1 = full carrier), the supply node vdd
* (source named vdd: the only one measured), pd's source pdsrc, .params amp and tclk (the clock's
* start) and the analysis.
*
* Carrier: a generator of peak amp at fcar = 860 MHz (the band's low edge: most ripple), keyed by the
* envelope, through Rs = rgen = 50 ohm into the rectifier node's C_rf = cnode = 0.5 pF. These three
* parameters are the only place where the carrier is typed: the decks that include this file take
* their time step from fcar. The generator's peak is raised by kgen = |1 + j w Rs C_rf| (1.00908 at
* 860 MHz) so that rf's peak, without the detector's load, is amp (the frame deck prints the loaded
* peak, rf_peak_mv).
.param fcar=860e6 rgen=50 cnode=0.5p
.param kgen={sqrt(1 + (2*3.14159265358979*fcar*rgen*cnode)*(2*3.14159265358979*fcar*rgen*cnode))}
bcar gen 0 v = {amp*kgen} * v(mod) * sin(2*3.14159265358979*{fcar}*time)
rs   gen rf {rgen}
crf  rf 0 {cnode}
* The 2.5 MHz clock and pd through 1 kohm with 5 ns edges. The clock is the tag's logic on the
* macro's supply: its level follows v(vdd) (a unit pulse times the supply, so a ramped supply gets a
* clock of its own level), and it starts at tclk, which each deck sets: 0.15 us where the supply is
* fixed, on the 0.15 us + k 0.4 us grid in the ramp deck, and 0.16 us in the frame deck. Edges at
* 0.15 us + k 0.2 us fall on the 62.5 ns grid of a PIE record's corners once a microsecond (0.75 us
* + k 1 us), and the frame record has corners there at 90.75 and 92.75 us: with the frame's fixed
* step at 0.8 V, ngspice's step collapsed at 92.75 us (tt and ss_cold, doc/failures.rst). From 0.16
* us, every clock and mark corner lies at least 10 ns from every corner of the frame record. The
* release record also has corners on clock corners (42.75 and 44.75 us); its deck keeps ngspice's
* own step control.
vclku clku 0 pulse(0 1 {tclk} 5n 5n 195n 400n)
bclk clksrc 0 v = v(vdd) * v(clku)
rclk clksrc clk 1k
* Timing mark: a source on a node of its own (1 Mohm to ground, nothing else) whose only effect
* is a breakpoint 1.5 to 2.1 ns into every 5 ns clock edge, so that ngspice takes short steps where
* the kit flip-flops switch. Without it, steps of about 2 ns across a clock edge let the
* gate-level counter latch on both clock edges at ff_hot (the same netlist counts correctly with
* 0.1 ns clock edges, with 20 ps steps, and in Icarus with the kit's functional models).
vmark mark 0 pulse(0 1 {tclk + 1.5n} 0.2n 0.2n 0.2n 0.2u)
rmark mark 0 1meg
rpd  pdsrc pd 1k
* The device.
xdut vdd 0 rf pd clk data valid muster_edge
* Loads, on the bench cells' own supply (never the measured one): data drives the D pin of a
* sky130_fd_sc_hd__dfxtp_1 clocked by the bench clock; valid drives the input of a
* sky130_fd_sc_hd__inv_1 (a gate of the tag's logic, and 22 fewer transistors under the carrier).
vcells vcells 0 {vdd}
xffd clk data 0 0 vcells vcells qd sky130_fd_sc_hd__dfxtp_1
xinv valid 0 0 vcells vcells qv sky130_fd_sc_hd__inv_1
