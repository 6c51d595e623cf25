#!/usr/bin/env bash
# Decoder co-simulation model
set -euo pipefail

cd "$(dirname "$0")/.."
out=build/decoder
mkdir -p "$out"

# write a wrapper with one input and one output vector
echo "compiling the d_cosim model"
cat > "$out/decoder_cosim.sv" <<'SV'
`timescale 1ns / 1ps

module decoder_cosim (
    input  logic [5:0] control,
    output logic [4:0] enables
);
  decoder core (
      .clk    (control[5]),
      .rst_n  (control[4]),
      .clk_ok (control[3]),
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

# compile
iverilog -g2012 -s decoder_cosim -o "$out/decoder.vvp" "$out/decoder_cosim.sv" rtl/decoder.sv
echo "decoder model built in $out"
