// Decoder and model for the logic benches

`timescale 1ns / 1ps

// the decoder and the model joined as in semita_switch_model, with the rail and clock flags
// brought out so that a bench can withhold them from the decoder or make them unknown
module decoder_harness (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       rail_in,
    input  logic       clk_ok_in,
    output logic       rail_ok,
    output logic       clk_ok,
    output logic       en_txs,
    output logic       en_txh,
    output logic       en_rxs,
    output logic       en_rxh,
    output logic       en_ts,
    output logic [1:0] ant_path,
    output logic       path_clash,
    output real        vneg,
    output real        gain_tx,
    output real        gain_rx,
    output real        gain_iso
);

  decoder dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .clk_ok (clk_ok_in),
      .rail_ok(rail_in),
      .mode   (mode),
      .en_txs (en_txs),
      .en_txh (en_txh),
      .en_rxs (en_rxs),
      .en_rxh (en_rxh),
      .en_ts  (en_ts)
  );

  semita_model model (.*);

endmodule
