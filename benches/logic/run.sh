#!/bin/sh
# The logic bench (signoff bench `logic`, no corner): compiles and runs with Icarus
#   thctl_tb.sv        thctl with the track-and-hold's model, self-checking: prints failures = N
#   thctl_reset_tb.sv  thctl alone from unknown inputs: prints unknown_outputs = N
# against rtl/thctl.sv, model/anaswitch_hold.sv (parameters model/params/typical.txt, noise off)
# and the kit's clock-gate cell, compiled from the kit's own Verilog models (not copied).
# Exits non-zero, printing no figure of that test, when a file is missing, a compile fails, or a
# test does not reach its end line (time-out by a count of cycles, $fatal, crash).
# Run from the project's root; writes into $SIGNOFF_DIR (build/logic when run by hand).
set -u
OUT=${SIGNOFF_DIR:-build/logic}
CELLS=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL=rtl/thctl.sv
MODEL=model/anaswitch_hold.sv
PARAMS=model/params/typical.txt
mkdir -p "$OUT" || exit 1

need() {
  for f in "$@"; do test -s "$f" || { echo "logic bench: missing $f"; exit 1; }; done
}

# compile TB: the kit's cell file draws a 'sorry: ifnone' line for each edge-sensitive path that
# Icarus leaves out of its specify blocks (no delays here) and warnings of implicit wires; the
# kit's lines go to the log only, the rc still stops on an error
compile() {
  iverilog -g2012 -Wall -Wno-timescale -o "$OUT/$1.vvp" -s "$1" benches/logic/$1.sv $RTL $2 \
    $CELLS/sg13g2_udp.v $CELLS/sg13g2_stdcell.v >"$OUT/$1.compile.log" 2>&1
  rc=$?
  grep -v "^$CELLS/" "$OUT/$1.compile.log"
  [ $rc -eq 0 ] || { echo "logic bench: $1 does not compile (rc $rc)"; exit 1; }
}

# run TB END FIGURE ARGS: prints the test's output; its figure only if the end line came
run() {
  tb=$1; end=$2; fig=$3; shift 3
  vvp -n "$OUT/$tb.vvp" "$@" >"$OUT/$tb.log" 2>&1
  rc=$?
  grep -v "^$fig = " "$OUT/$tb.log"
  if [ $rc -ne 0 ] || ! grep -q "^$end\$" "$OUT/$tb.log" || ! grep -q "^$fig = [0-9]*\$" "$OUT/$tb.log"; then
    echo "logic bench: $tb did not run to its end (rc $rc)"; exit 1
  fi
  grep "^$fig = " "$OUT/$tb.log"
}

# the reset test first: it needs no model
need $RTL $CELLS/sg13g2_stdcell.v $CELLS/sg13g2_udp.v benches/logic/thctl_reset_tb.sv
compile thctl_reset_tb ""
run thctl_reset_tb "reset test: end" unknown_outputs
need $MODEL $PARAMS benches/logic/thctl_tb.sv
compile thctl_tb $MODEL
run thctl_tb "logic bench: end" failures +params=$PARAMS +noise=0 +seed=1
