// negative rail wake-up on the model

`timescale 1ns / 1ps

module wakeup_run;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [1:0] mode = 2'b01;
  logic [4:0] enables;
  logic       rail_ok, path_clash;
  logic [1:0] ant_path;
  real        vneg, gain_tx, gain_rx, gain_iso;
  string      out;
  int         file, after;

  semita_switch_model dut (.*);

  // clock from 500 ns, as in the pump bench
  initial begin
    #500.5;
    forever begin
      clk = 1'b1;
      #125 clk = 1'b0;
      #125;
    end
  end

  // release reset, ask for TX, and record the rail every 10 ns until 40 us after TX is made
  // The record stops at 1 ms, so a pump that never gets there still ends the run.
  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "wakeup_run: +out is missing");
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "wakeup_run: cannot write %s", out);
    $fwrite(file, "time vneg ok tx term\n");
    rst_n = 1'b0;
    after = 0;
    fork
      #1500 rst_n = 1'b1;
      repeat (100000) begin
        #10;
        $fwrite(file, "%.4e %.6e %0d %0d %0d\n", ($realtime - 500.5) * 1e-9, vneg, rail_ok, enables[4], enables[0]);
        if (enables[4]) after++;
        if (after == 4000) break;
      end
    join
    $fclose(file);
    $finish;
  end

endmodule
