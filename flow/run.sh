#!/usr/bin/env bash
# me_seq through the kit's stock OpenROAD flow (ORFS, sky130hd: synthesis to finish), then OpenSTA
# on the routed netlist with the flow's own extraction (OpenRCX, 6_final.spef), once with the slow
# and once with the fast library loaded, at a 5% derate. Run from the project's root. Everything it
# makes lies in the run folder, $SIGNOFF_DIR or build/seq_flow: the flow's WORK_HOME (orfs/), the
# timing script and every log. Prints slow_setup_ns, slow_hold_ns, fast_setup_ns, fast_hold_ns
# (worst slack over all constrained paths, ns) and violations (detailed route plus antenna), and
# exits non-zero when a step fails or times out, or a report or a figure is missing or unread.
set -euo pipefail

fail() { echo "seq_flow: $*" >&2; exit 1; }
root=$PWD
[[ -f $root/rtl/me_seq.sv && -f $root/flow/config.mk ]] || fail "run from the project's root"
: "${FLOW_HOME:?}" "${PDK_ROOT:?}"
run=${SIGNOFF_DIR:-$root/build/seq_flow}
mkdir -p "$run" && run=$(cd "$run" && pwd)
export TMPDIR=/tmp          # Yosys's abc hangs where TMPDIR is long
work=$run/orfs
# Its own files only: signoff's command.log lies in the same folder.
rm -rf "$work" "$run"/{flow.log,sta_corner.tcl,sta_slow.log,sta_fast.log,times.txt}

# The flow, from the run folder (ORFS's Makefile by -f), so that nothing lands in $FLOW_HOME.
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)
cd "$run"
timeout -k 30 720 "${orfs[@]}" finish > flow.log 2>&1 || {
  code=$?; [[ $code == 124 ]] && fail "the flow timed out after 12 minutes (flow.log)"; fail "the flow failed, exit $code (flow.log)"; }
where() { "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"; }
results=$(where RESULTS_DIR); logs=$(where LOG_DIR)
for file in 6_final.v 6_final.spef 6_final.odb 6_final.gds; do
  [[ -s $results/$file ]] || fail "the flow wrote no $file"
done

# Routing: detailed-route violations and nets that break the antenna rule, from the route step's
# metrics (the last detailed_route and the last check_antennas of 5_2_route).
violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]) + int(metrics["detailedroute__antenna__violating__nets"]))
EOF
) || fail "no detailed-route or antenna count in $logs/5_2_route.json"

# Timing at one corner: only that corner's Liberty loaded, the SDC, propagated clocks, the SPEF.
cat > sta_corner.tcl <<'EOF'
proc fail {message} { puts "FAILED: $message"; exit 1 }
# What a report prints, as a string (OpenSTA's own redirection; Tcl's puts is not caught).
proc capture {script} {
  sta::redirect_string_begin
  if {[catch {uplevel 1 $script} message]} { sta::redirect_string_end; fail $message }
  return [sta::redirect_string_end]
}
read_liberty $::env(ME_LIB)
read_verilog $::env(ME_NETLIST)
link_design me_seq
read_sdc $::env(ME_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ME_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every driver that has a load is annotated (unannotated: outputs left open, such as a tie cell's).
set annotation [capture { report_parasitic_annotation -report_unannotated }]
puts $annotation
if {![regexp {Found 0 partially unannotated drivers} $annotation]} { fail "partly annotated nets" }
foreach line [lrange [split $annotation "\n"] 1 end] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set pin [get_pins -quiet $name]
  if {$pin eq ""} { fail "$name has no parasitics" }
  set net [get_nets -quiet -of_objects $pin]
  if {$net ni {"" NULL} && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
    fail "$name drives a load and has no parasitics"
  }
}
# No unclocked register, unconstrained endpoint, loop or missing delay.
set setup_check [capture { check_setup -verbose }]
if {[string trim $setup_check] ne ""} { puts $setup_check; fail "check_setup" }

report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators -digits 3
report_clock_skew -digits 3

# Each kind of path, or that it is unconstrained. Register to register must be there.
proc worst {side args} {
  set slacks [lmap end [find_timing_paths -path_delay $side -group_path_count 100 {*}$args] {get_property $end slack}]
  if {![llength $slacks]} { return "" }
  return [format %.4f [tcl::mathfunc::min {*}$slacks]]
}
set registers [all_registers -clock_pins]
set data_pins [all_registers -data_pins]
foreach {side check} {max setup min hold} {
  set slack [worst $side -from $registers -to $data_pins]
  if {$slack eq ""} { fail "no register-to-register $check path" }
  puts "register to register, $check: slack $slack ns"
  set found [dict create "input to register" [worst $side -from [all_inputs -no_clocks] -to $data_pins] \
                         "register to output" [worst $side -from $registers -to [all_outputs]] \
                         "reset recovery/removal" [worst $side -to [all_registers -async_pins]]]
  dict for {kind slack} $found {
    puts "$kind, $check: [expr {$slack eq "" ? "unconstrained" : "slack $slack ns"}]"
  }
}
# The gated clock's last high phase: once rel rises, clk_run falls at once. Its width is at least
# rel's clock-to-output and wire to the gate (the gate's own delay comes on top). Not judged here.
set rel_clock [get_fanin -to [get_ports rel] -startpoints_only -flat]
set gates 0
set rel_q [get_pins -of_objects [get_cells -of_objects $rel_clock] -filter "direction == output"]
foreach pin [get_pins -of_objects [get_nets -of_objects $rel_q] -filter "direction == input"] {
  foreach out [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == output"] {
    if {[llength [get_property $out clocks]]} {
      set chop [capture { report_checks -unconstrained -from $rel_clock -rise_to $pin -path_delay min -digits 4 }]
      puts $chop
      if {![regexp {(-?[0-9.]+) +\^ +\S+/CLK \(} $chop -> start] || ![regexp {(-?[0-9.]+) +data arrival time} $chop -> end]} {
        fail "the path from rel to the clock gate is unread"
      }
      set width [expr {$end - $start}]
      puts [format "clk_run's last high phase after rel rises: at least %.3f ns at the gate %s" $width [get_full_name $pin]]
      incr gates
    }
  }
}
if {$gates != 1} { fail "$gates clock gates found on rel, not one" }
report_check_types -min_pulse_width -verbose -digits 3

# Worst slack over every constrained path (setup, recovery, maximum delays, outputs; hold, removal).
foreach side {max min} {
  set slack [worst_slack -$side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} { fail "no $side path is constrained" }
  puts [format "RESULT %s %.4f" $side $slack]
}
EOF

# One corner at a time, each in its own session: slow, then fast.
for corner in slow fast; do
  lib=$(where "$(tr a-z A-Z <<< $corner)_LIB_FILES")
  [[ -f $lib ]] || fail "no Liberty for the $corner corner: '$lib'"
  code=0
  ME_LIB=$lib ME_NETLIST=$results/6_final.v ME_SPEF=$results/6_final.spef ME_SDC=$root/flow/me_seq.sdc \
    timeout -k 10 120 sta -no_init -no_splash -threads 1 -exit sta_corner.tcl > "sta_$corner.log" 2>&1 || code=$?
  failed=$(grep -m1 '^FAILED' "sta_$corner.log" || true)
  [[ -z $failed ]] || fail "$failed at the $corner corner (sta_$corner.log)"
  [[ $code == 0 ]] || fail "OpenSTA at the $corner corner exited with $code, 124 for a time-out (sta_$corner.log)"
  setup=$(sed -n 's/^RESULT max //p' "sta_$corner.log"); hold=$(sed -n 's/^RESULT min //p' "sta_$corner.log")
  [[ $setup =~ ^-?[0-9.]+$ && $hold =~ ^-?[0-9.]+$ ]] || fail "no slack read at the $corner corner (sta_$corner.log)"
  printf '%s_setup_ns = %s\n%s_hold_ns = %s\n' "$corner" "$setup" "$corner" "$hold"
done
echo "violations = $violations"
# The CPU of every tool that ran (user and system), beside the wall time (times: no subshell).
times > times.txt
awk -v wall=$SECONDS 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/)
  printf "seq_flow: wall %d s, CPU %.0f s\n", wall, u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt >&2
