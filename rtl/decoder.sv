// semita-switch mode decoder

`timescale 1ns / 1ps

module decoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clk_ok,
    input  logic       rail_ok,
    input  logic [1:0] mode,
    output logic       en_txs,
    output logic       en_txh,
    output logic       en_rxs,
    output logic       en_rxh,
    output logic       en_ts
);

  localparam logic [1:0] TERM = 2'b00;
  localparam logic [1:0] TX   = 2'b01;
  localparam logic [1:0] RX   = 2'b10;
  localparam logic [1:0] ISO  = 2'b11;

  // enables in the order txs, txh, rxs, rxh, ts
  function automatic logic [4:0] pattern(input logic [1:0] m);
    case (m)
      TERM:    pattern = 5'b01011;
      TX:      pattern = 5'b10010;
      RX:      pattern = 5'b01100;
      default: pattern = 5'b01010;
    endcase
  endfunction

  logic       clear_n;
  logic [1:0] hold;
  logic       run_n;
  logic [1:0] mode_first, mode_sync;
  logic       rail_first, rail_sync;
  logic [1:0] request;
  logic [1:0] target;
  logic [1:0] samples;
  logic [4:0] enables;

  // synchronise the release of reset and of clock loss
  // Either input clears every register at once, with or without a clock. The release reaches
  // the state machine two edges later, so that a release near an edge cannot split the state.
  // The rail flag's synchroniser is cleared with the rest, so after a clock loss only a
  // RAIL_OK that the regulator sets again is let through.
  assign clear_n = rst_n & clk_ok;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) hold <= 2'b11;
    else hold <= {hold[0], 1'b0};

  assign run_n = ~hold[1];

  // synchronise MODE and the rail-ready flag
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      mode_first <= TERM;
      mode_sync  <= TERM;
      rail_first <= 1'b0;
      rail_sync  <= 1'b0;
    end else begin
      mode_first <= mode;
      mode_sync  <= mode_first;
      rail_first <= rail_ok;
      rail_sync  <= rail_first;
    end

  // ask for TERM until the negative rail is ready
  assign request = rail_sync ? mode_sync : TERM;

  // break at once, then make a request seen on three clocks in a row
  // Bits that arrive up to two clocks apart show an intermediate code on two samples at most,
  // so the third sample keeps it from being made. The break edge counts as the first sample.
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      target  <= TERM;
      samples <= 2'd0;
      enables <= pattern(TERM);
    end else if (request != target) begin
      target  <= request;
      samples <= 2'd1;
      enables <= pattern(ISO);
    end else if (samples == 2'd2) begin
      samples <= 2'd0;
      enables <= pattern(target);
    end else if (samples != 2'd0) begin
      samples <= samples + 2'd1;
    end

  assign {en_txs, en_txh, en_rxs, en_rxh, en_ts} = enables;

endmodule
