// Decoder reset test

`timescale 1ns / 1ps

module decoder_reset_tb;

  localparam real PERIOD = 250.0;
  localparam int RAIL_EDGES = 800;
  localparam int SAMPLES = 70;
  localparam real STOP = 2500.0;

  logic       clk = 1'b0;
  bit         clock_on = 1'b0;
  logic       rst_n;
  logic [1:0] mode;
  logic       rail_known;
  logic       rail_ok;
  logic       rail_in;
  logic       clk_ok_known;
  logic       clk_ok;
  logic       clk_ok_in;
  logic       en_txs, en_txh, en_rxs, en_rxh, en_ts;
  logic [1:0] ant_path;
  logic       path_clash;
  real        vneg, gain_tx, gain_rx, gain_iso;

  // clock that can be held low, or high with clock_high
  bit clock_high = 1'b0;

  always #(PERIOD / 2) clk = clock_on ? ~clk : clock_high;

  // rail and clock flags unknown until the bench lets the model's flags in
  assign rail_in = rail_known ? rail_ok : 1'bx;
  assign clk_ok_in = clk_ok_known ? clk_ok : 1'bx;

  decoder_harness harness (.*);

  int samples = 0;
  int unknowns = 0;

  // count every unknown output bit
  task automatic sample(input string where);
    logic [7:0] outputs;
    outputs = {en_txs, en_txh, en_rxs, en_rxh, en_ts, ant_path, path_clash};
    samples++;
    for (int k = 0; k < 8; k++)
      if ($isunknown(outputs[k])) unknowns++;
    if ($isunknown(outputs))
      $display("reset: %0.3f us, %s: outputs %b unknown (enables, ant_path, path_clash)",
               $realtime / 1000.0, where, outputs);
  endtask

  task automatic sample_edges(input int count, input string where);
    repeat (count) begin
      @(posedge clk);
      #1;
      sample(where);
    end
  endtask

  initial begin
    int edges;
    rst_n = 1'bx;
    mode = 2'bxx;
    rail_known = 1'b0;
    clk_ok_known = 1'b0;

    // assert reset with the clock held and every input unknown
    #40;
    rst_n = 1'b0;
    #1;
    sample("reset, clock held");
    $display("reset: %0.3f us, reset asserted with the clock held, MODE, RAIL_OK and CLK_OK unknown", $realtime / 1000.0);

    // run the clock through reset
    #100;
    clock_on = 1'b1;
    sample_edges(8, "in reset, MODE, RAIL_OK and CLK_OK unknown");

    // release between edges with MODE still unknown and the model's rail flag low
    rail_known = 1'b1;
    clk_ok_known = 1'b1;
    #90;
    rst_n = 1'b1;
    $display("reset: %0.3f us, released with MODE unknown and the rail not ready", $realtime / 1000.0);
    sample_edges(12, "after release, MODE unknown");

    // hold TX until the rail is ready and TX is made
    mode = 2'b01;
    edges = 0;
    while (rail_ok !== 1'b1 && edges < RAIL_EDGES) begin
      @(posedge clk);
      edges++;
    end
    if (rail_ok !== 1'b1) $fatal(1, "reset: the model's rail flag stayed low for %0d clocks", RAIL_EDGES);
    $display("reset: %0.3f us, rail ready, MODE held at TX", $realtime / 1000.0);
    sample_edges(10, "TX after the rail");

    // reset in TX with the clock held, then release into TX again
    #60;
    clock_on = 1'b0;
    #200;
    rst_n = 1'b0;
    #1;
    sample("reset in TX, clock held");
    #300;
    clock_on = 1'b1;
    sample_edges(4, "in reset, MODE held at TX");
    #70;
    rst_n = 1'b1;
    $display("reset: %0.3f us, released in TX", $realtime / 1000.0);
    sample_edges(20, "after release, MODE held at TX");

    // lose the clock high in TX until the model lowers CLK_OK, then wake
    @(posedge clk);
    #1;
    clock_high = 1'b1;
    clock_on = 1'b0;
    #(STOP);
    if (clk_ok !== 1'b0) $fatal(1, "reset: the model's CLK_OK stayed high over a %0.0f ns stop", STOP);
    sample("clock lost in TX");
    $display("reset: %0.3f us, clock lost in TX", $realtime / 1000.0);
    clock_on = 1'b1;
    sample_edges(12, "after the wake, MODE held at TX");
    clock_on = 1'b0;
    rst_n = 1'b0;
    #1;
    sample("reset after the wake");

    $display("reset: %0d samples of eight outputs, %0d unknown bits", samples, unknowns);
    if (samples != SAMPLES) $fatal(1, "reset: %0d samples taken, %0d expected", samples, SAMPLES);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
