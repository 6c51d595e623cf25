// negative rail wake-up on the model

`timescale 1ns / 1ps

module wakeup_run;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] mode = 2'b01;
  logic [4:0] enables;
  logic       rail_ok, path_clash;
  logic [1:0] ant_path;
  real        vneg, gain_tx, gain_rx, gain_iso;
  string      out;
  int         file;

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

  // release reset, ask for TX and record the rail every 10 ns for 120 us
  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "wakeup_run: +out is missing");
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "wakeup_run: cannot write %s", out);
    $fwrite(file, "time vneg ok\n");
    fork
      #1500 rst_n = 1'b1;
      repeat (12000) begin
        #10;
        $fwrite(file, "%.4e %.6e %0d\n", ($realtime - 500.5) * 1e-9, vneg, rail_ok);
      end
    join
    $fclose(file);
    $finish;
  end

endmodule
