#!/usr/bin/env bash
# Decoder through the stock OpenROAD flow
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
out=$root/build/decoder
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
export DECODER_RESULTS=$work/results/sky130hd/decoder/base
export DECODER_CDL=$out/decoder.cdl

# check the flow
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
  echo "error: no OpenROAD flow Makefile in FLOW_HOME '${FLOW_HOME:-}'" >&2
  exit 1
fi

# start from empty folders
rm -rf "$work" "$out/decoder.cdl" "$out/decoder_gates.spice"
mkdir -p "$work" "$out"

# run the stock flow in the work folder
# The flow leaves its scratch files in the current folder, and the outer make's flags are
# kept from its own make.
echo "flow: placing and routing rtl/decoder.sv in $work"
start=$SECONDS
if ! (cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
      make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
      > flow.log 2>&1); then
  tail -30 "$work/flow.log"
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: finished in $((SECONDS - start)) s"

# write CDL with the kit masters
echo "flow: writing CDL"
openroad -no_init -no_splash -exit scripts/write_decoder_cdl.tcl > "$work/cdl.log" 2>&1 \
  || { tail -20 "$work/cdl.log"; exit 1; }

# wrap as the decoder subcircuit with supplies
python3 scripts/wrap_decoder_cdl.py "$DECODER_CDL" "$kit/cdl/sky130_fd_sc_hd.cdl" "$out/decoder_gates.spice"
