#!/usr/bin/env bash
# Decoder gate netlist and co-simulation model
set -euo pipefail

cd "$(dirname "$0")/.."
out=build/decoder
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
mkdir -p "$out"
form=${1:-all}

# gate netlist
if [ "$form" = gates ] || [ "$form" = all ]; then
  # synthesise to sky130_fd_sc_hd
  echo "synthesising rtl/decoder.sv"
  TMPDIR=/tmp yosys -q -l "$out/synth.log" -c scripts/synth_decoder.tcl

  # write CDL with the kit masters
  echo "writing CDL"
  openroad -no_init -no_splash -exit scripts/write_decoder_cdl.tcl > "$out/cdl.log" 2>&1 \
    || { tail -20 "$out/cdl.log"; exit 1; }

  # wrap as the decoder subcircuit with supplies
  python3 scripts/wrap_decoder_cdl.py "$out/decoder.cdl" "$kit/cdl/sky130_fd_sc_hd.cdl" "$out/decoder_gates.spice"
fi

# d_cosim model
if [ "$form" = cosim ] || [ "$form" = all ]; then
  # build the d_cosim model around one input and one output vector
  echo "compiling the d_cosim model"
  cat > "$out/decoder_cosim.sv" <<'SV'
`timescale 1ns / 1ps

module decoder_cosim (
    input  logic [4:0] control,
    output logic [4:0] enables
);
  decoder core (
      .clk    (control[4]),
      .rst_n  (control[3]),
      .rail_ok(control[2]),
      .mode   (control[1:0]),
      .en_txs (enables[4]),
      .en_txh (enables[3]),
      .en_rxs (enables[2]),
      .en_rxh (enables[1]),
      .en_ts  (enables[0])
  );
endmodule
SV
  iverilog -g2012 -s decoder_cosim -o "$out/decoder.vvp" "$out/decoder_cosim.sv" rtl/decoder.sv
fi
echo "decoder $form built in $out"
