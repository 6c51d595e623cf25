// mode change on the model, into TX or into RX

`timescale 1ns / 1ps

module switch_run;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [1:0] mode;
  logic [1:0] target;
  logic [4:0] enables;
  logic       rail_ok, path_clash;
  logic [1:0] ant_path;
  real        vneg, gain_tx, gain_rx, gain_iso;
  real        mode_ns, make_ns;
  string      out, into;
  int         file;

  semita_switch_model dut (.*);

  // clock edges at 125.5 ns + k 250 ns, as the transistor run's source gives them
  initial begin
    #125.5;
    forever begin
      clk = 1'b1;
      #125 clk = 1'b0;
      #125;
    end
  end

  // record the gain into the new port from the MODE edge to past the make edge
  initial begin
    if (!$value$plusargs("mode_ns=%f", mode_ns)) $fatal(1, "switch_run: +mode_ns is missing");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "switch_run: +out is missing");
    if (!$value$plusargs("into=%s", into)) $fatal(1, "switch_run: +into is missing");
    if (into == "tx") target = 2'b01;
    else if (into == "rx") target = 2'b10;
    else $fatal(1, "switch_run: +into=%s is neither tx nor rx", into);
    mode = target == 2'b01 ? 2'b10 : 2'b01;
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "switch_run: cannot write %s", out);
    make_ns = 0.0;
    $fwrite(file, "time gain make\n");
    rst_n = 1'b0;

    #600.5 rst_n = 1'b1;
    #(mode_ns - 600.5) mode = target;
    repeat (2500) begin
      #1;
      $fwrite(file, "%.4e %.6e %.4e\n", $realtime * 1e-9, target == 2'b01 ? gain_tx : gain_rx, make_ns * 1e-9);
    end
    $fclose(file);
    if (make_ns == 0.0) $fatal(1, "switch_run: %s never made", into);
    $display("switch_run: %s made at %.1f ns", into, make_ns);
    $finish;
  end

  always @(posedge enables[4]) if (mode == 2'b01) make_ns = $realtime;
  always @(posedge enables[2]) if (mode == 2'b10) make_ns = $realtime;

endmodule
