# me_seq: timing constraints of the wake-up sequencer (sky130hd; ns, pF). The flow reads them after
# synthesis and carries them through its steps; flow/run.sh reads them again to time the routed
# block, one corner at a time. Names are ports only.

# gclk: the pd-gated clock from me_clamp, 2.5 MHz.
create_clock -name gclk -period 400 [get_ports gclk]

# The gated clock clk_run = gclk AND NOT rel is a gate on gclk's own path: the timer carries gclk
# through it, so every register is clocked by gclk with the gate in its latency, and no generated
# clock is needed. rel is the gate's other input, and no clock-gating check is set on it: rel rises
# just after a rising edge, while gclk is high, and cuts that high phase short on purpose (the
# registers have captured, and no rising edge follows until the reset), so a gating hold check
# would be wrong by design, and OpenSTA infers none on this gate. flow/run.sh logs how short that
# last high phase can get against the registers' minimum pulse width.

# The 5% derate, early and late, on cells and nets: the flow repairs against it, and the timing
# after routing is read with it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers: inv_1, the kit's smallest inverter, stands in for each driver. me_clamp drives gclk from
# a minimum inverter (W 0.42 um on both sides), weaker than inv_1, so gclk's edge here is a little
# fast.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
# Loads: arm and rel each enter one or two minimum gates of me_clamp; 10 fF is an upper estimate of
# those inputs with their wire.
set_load 0.010 [all_outputs]

# Asynchronous inputs. cmp changes at any time and enters the two-flop synchroniser cmp_s; pd and
# bg assert the reset at once and their release passes the two-flop synchroniser sync. At the
# release every register but those two first stages has its D pin at its reset value (the count
# held by run low, arm and rel by their enables, the second stages by their first), so recovery
# and removal bear only on the two first stages, which are synchronisers. The input delay of 0 on
# gclk only gives the ports a clock; the bound that counts is the maximum delay of 10 ns from the
# port, far under the period, so that these wires and the reset's buffers stay short (it binds the
# recovery checks on RESET_B too). No hold or removal bound: the inputs hold no relation to gclk.
set_input_delay 0 -clock gclk [get_ports {cmp pd bg}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {cmp pd bg}]
set_false_path -hold -from [get_ports {cmp pd bg}]

# Outputs: arm and rel enter me_clamp's combinational gates (preset, the release latch), which no
# gclk edge captures. The enable-to-valid budget gives that glue 0.1 us after the registered
# release, so both outputs settle within 100 ns of the gclk edge that launches them: an output
# delay of 300 ns. -min 0: nothing downstream holds on gclk.
set_output_delay -max 300 -clock gclk [get_ports {arm rel}]
set_output_delay -min 0 -clock gclk [get_ports {arm rel}]
