#!/bin/sh
# run_logic: the controller's Icarus benches (around the model, and the reset test), as figures
#   tests/logic/run_logic.sh [PARAMS]     from the project's root; PARAMS: the model's tt file
# Prints failures (the model bench's failed checks plus the reset test's wrong known values),
# unknown_outputs (the reset test), and their parts. Exits non-zero when a compile fails or
# warns, a run exits non-zero, or a log holds a missing, repeated or unknown line.
set -u
params=${1:-tests/cases/model_tt.params}
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

die() { echo "run_logic: $*" >&2; exit 1; }

# compile NAME SOURCES...: -Wall, and any message at all fails
compile() {
  name=$1; shift
  iverilog -g2012 -Wall -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1 \
    || { cat "$out/$name.compile.log" >&2; die "$name: compile failed"; }
  [ -s "$out/$name.compile.log" ] && { cat "$out/$name.compile.log" >&2; die "$name: compile warnings"; }
  return 0
}

# run NAME ARGS...: the log is shown; a non-zero exit fails
run() {
  name=$1; shift
  vvp -n "$out/$name.vvp" "$@" > "$out/$name.log" 2>&1; rc=$?
  sed "s/^/$name: /" "$out/$name.log" | grep -v ' = ' >&2
  [ $rc -eq 0 ] || die "$name: run exited $rc (log $out/$name.log)"
}

# figure NAME LOG: the one line "NAME = N" of LOG
figure() {
  n=$(grep -c "^$1 = [0-9][0-9]*\$" "$2")
  [ "$n" -eq 1 ] || die "$2: $n lines '$1 = N' (one expected)"
  sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2"
}

# Every line of a log is one the bench prints.
known() {
  bad=$(grep -v -E "$2" "$1" | head -3)
  [ -z "$bad" ] || die "$1: unexpected line: $bad"
}

[ -r "$params" ] || die "cannot read the model's parameter file $params"

compile tb_trim_model rtl/trim_sar.sv model/skarn_lna_model.sv tests/logic/tb_trim_model.sv
compile tb_trim_reset rtl/trim_sar.sv tests/logic/tb_trim_reset.sv
run tb_trim_model "+params=$params"
run tb_trim_reset

known "$out/tb_trim_model.log" \
  '^(FAIL |model: |tester condition: |chatter: |searches: |failures = [0-9]+$|.*: \$finish called at )'
known "$out/tb_trim_reset.log" \
  '^(FAIL |UNKNOWN |power-up with TRIM_EN high |unknown_outputs = [0-9]+$|reset_failures = [0-9]+$|.*: \$finish called at )'
f_model=$(figure failures "$out/tb_trim_model.log") || exit 1
f_reset=$(figure reset_failures "$out/tb_trim_reset.log") || exit 1
unknown=$(figure unknown_outputs "$out/tb_trim_reset.log") || exit 1

echo "model_bench_failures = $f_model"
echo "reset_value_failures = $f_reset"
echo "failures = $((f_model + f_reset))"
echo "unknown_outputs = $unknown"
