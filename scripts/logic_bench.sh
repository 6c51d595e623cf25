#!/usr/bin/env bash
# Decoder logic bench and reset test
set -euo pipefail

cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
sources=(benches/logic/decoder_harness.sv rtl/decoder.sv model/semita_model.sv)

# pass a fitted parameter file on to the model
plusargs=()
if [ -n "${MODEL_PARAMS:-}" ]; then
  if [ ! -r "$MODEL_PARAMS" ]; then
    echo "logic: cannot read model parameters $MODEL_PARAMS"
    exit 1
  fi
  plusargs+=("+model_params=$(realpath "$MODEL_PARAMS")")
  echo "logic: model parameters from $MODEL_PARAMS"
fi

# stop the background build if the script leaves early
builder=
trap '[ -n "$builder" ] && kill "$builder" 2>/dev/null; true' EXIT

# run one simulation, keep its log and demand its closing figure
run() {
  local log=$1 figure=$2
  shift 2
  if ! "$@" 2>&1 | tee "$log"; then
    echo "logic: $(basename "$log" .log) failed"
    exit 1
  fi
  if ! grep -q "^$figure = [0-9]" "$log"; then
    echo "logic: $(basename "$log" .log) printed no $figure"
    exit 1
  fi
}

# compile both benches in Icarus
echo "logic: compiling in Icarus"
iverilog -g2012 -s decoder_tb -o "$work/decoder_tb.vvp" benches/logic/decoder_tb.sv "${sources[@]}"
iverilog -g2012 -s decoder_reset_tb -o "$work/decoder_reset_tb.vvp" benches/logic/decoder_reset_tb.sv "${sources[@]}"

# build the Verilator bench on the second core while Icarus runs
# ZERODLY is off because the model's delays come from its parameters and Verilator cannot see
# that they are never zero. The C++ is compiled without optimisation, which halves the build
# of Verilator's runtime and leaves a run of about a second.
echo "logic: building in Verilator"
verilator --binary --timing -j 1 -Wno-ZERODLY --top-module decoder_tb --Mdir "$work/verilator" \
  -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" -o decoder_tb \
  benches/logic/decoder_tb.sv "${sources[@]}" > "$work/verilator_build.log" 2>&1 &
builder=$!

echo "logic: running the bench in Icarus"
run "$work/icarus.log" failures vvp -n "$work/decoder_tb.vvp" "${plusargs[@]}"

echo "logic: running the reset test in Icarus"
run "$work/reset.log" reset_unknowns vvp -n "$work/decoder_reset_tb.vvp" "${plusargs[@]}"

if ! wait "$builder"; then
  builder=
  tail -30 "$work/verilator_build.log"
  echo "logic: Verilator build failed"
  exit 1
fi
builder=

echo "logic: running the bench in Verilator"
run "$work/verilator.log" failures "$work/verilator/decoder_tb" "${plusargs[@]}"
