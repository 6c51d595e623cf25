// semita-switch mode decoder

`timescale 1ns / 1ps

module decoder (
    input  logic       clk,
    input  logic       rst_n,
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

  logic [1:0] sync_first, sync_mode;
  logic [1:0] target;
  logic       breaking;
  logic [4:0] enables;

  // synchronise MODE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync_first <= TERM;
      sync_mode  <= TERM;
    end else begin
      sync_first <= mode;
      sync_mode  <= sync_first;
    end

  // break, then make only a mode seen on two clocks in a row
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      target   <= TERM;
      breaking <= 1'b0;
      enables  <= pattern(TERM);
    end else if (!breaking) begin
      if (sync_mode != target) begin
        target   <= sync_mode;
        breaking <= 1'b1;
        enables  <= pattern(ISO);
      end
    end else if (sync_mode == target) begin
      breaking <= 1'b0;
      enables  <= pattern(target);
    end else begin
      target <= sync_mode;
    end

  assign {en_txs, en_txh, en_rxs, en_rxh, en_ts} = enables;

endmodule
