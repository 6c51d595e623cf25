// negative rail wake-up on the model, from power-up and from sleep

`timescale 1ns / 1ps

module wakeup_run;

  logic       clk = 1'b0;
  bit         clock_on = 1'b0;
  logic       rst_n;
  logic [1:0] mode = 2'b01;
  logic [4:0] enables;
  logic       rail_ok, path_clash;
  logic [1:0] ant_path;
  real        vneg, gain_tx, gain_rx, gain_iso;
  real        sleep_us;
  string      out;
  int         file, after, made;

  semita_switch_model dut (.*);

  // clock from 500 ns, as in the pump bench, held high while the bench sleeps
  initial begin
    #500.5;
    clock_on = 1'b1;
    forever begin
      if (clock_on) clk = 1'b1;
      #125;
      if (clock_on) clk = 1'b0;
      #125;
    end
  end

  // record the rail every 10 ns
  initial begin
    wait (file != 0);
    forever begin
      #10;
      $fwrite(file, "%.4e %.6e %0d %0d %0d %0d\n", ($realtime - 500.5) * 1e-9, vneg, rail_ok, enables[4],
              enables[0], clock_on);
    end
  end

  // release reset, ask for TX, then stop the clock 40 us after TX is made and start it again
  // Each wait stops at 1 ms, so a pump that never gets there still ends the run.
  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "wakeup_run: +out is missing");
    if (!$value$plusargs("sleep_us=%f", sleep_us)) sleep_us = 100.0;
    rst_n = 1'b0;
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "wakeup_run: cannot write %s", out);
    $fwrite(file, "time vneg ok tx term clock\n");
    #1500 rst_n = 1'b1;

    for (int wake = 0; wake < 2; wake++) begin
      made = 0;
      after = 0;
      while (after < 4000 && made < 100000) begin
        #10;
        made++;
        if (enables[4]) after++;
      end
      if (after < 4000 || wake == 1) break;

      // sleep with the clock high
      @(posedge clk);
      #1 clock_on = 1'b0;
      #(sleep_us * 1e3);
      clock_on = 1'b1;
    end
    $fclose(file);
    $finish;
  end

endmodule
