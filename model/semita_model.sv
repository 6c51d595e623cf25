// semita-switch real-number model

`timescale 1ns / 1ps

// analog part: level shifters, gate lines, arms, pump and regulator
module semita_model (
    input  logic       clk,
    input  logic       en_txs,
    input  logic       en_txh,
    input  logic       en_rxs,
    input  logic       en_rxh,
    input  logic       en_ts,
    output logic       rail_ok,
    output logic       clk_ok,
    output logic [1:0] ant_path,
    output logic       path_clash,
    output real        vneg,
    output real        gain_tx,
    output real        gain_rx,
    output real        gain_iso
);

  localparam int TXS = 0, TXH = 1, RXS = 2, RXH = 3, TS = 4;
  localparam real PI = 3.141592653589793;
  localparam real CLOCK_PERIOD_NS = 250.0;

  // parameters, the fit at tt unless a parameter file is given
  // The model bench fits every value below from block runs at its own corner and passes them
  // with +model_params=FILE, one "name value" pair a line. Stacks are txs, txh, rxs, rxh, ts.
  real vdd              = 1.8;           // V
  real step_ns          = 1.0;           // integration step while a line moves
  real long_step_ns     = 25.0;          // integration step otherwise
  real freq_hz          = 2.45e9;
  real r_port           = 50.0;          // ohm
  real r_bank           = 47.84;         // termination bank at the mid trim code, ohm
  real pump_vinf        = -2.974;        // pump's open-circuit rail over its start-up, V
  real pump_tau_us      = 29.12;         // pump output resistance times reservoir
  real c_res_pf         = 145.4;         // reservoir
  real i_load_ua        = 0.4403;        // rail load, the added 0.2 uA included
  real i_leak_ua        = 0.4505;        // stopped pump's current from the reservoir
  real i_sleep_ua       = 0.3947;        // rail load with the regulator asleep, the added 0.2 uA included
  real clock_timeout_ns = 1110;          // last CLK edge to CLK_OK low
  real ref_startup_us   = 5.75;          // first CLK edge of a wake to the reference ready
  real target_v         = -1.479;        // pumping threshold
  real ready_set_v      = -1.404;        // RAIL_OK set below
  real ready_clear_v    = -1.099;        // RAIL_OK cleared above
  real vneg_start       = 0.0;           // rail at power-up
  real delay_on  [5] = '{-29.38, -12.49, -18.08, -9.625, -51.19};  // enable edge to line start, ns
  real delay_off [5] = '{4.329, 2.827, 3.246, 2.515, 6.436};
  real tau_on    [5] = '{84.85, 42.86, 55.68, 34.83, 138.7};       // line towards VDD, ns
  real tau_off   [5] = '{57.77, 29.32, 37.95, 23.77, 91.73};       // line towards VNEG, ns
  real vth       [5] = '{0.6955, 0.7416, 0.7087, 0.7841, 0.7824};  // gate where the stack conducts
  real ron       [5] = '{4.746, 9.453, 5.927, 9.444, 2.409};       // gate at VDD, ohm
  real coff_ff   [5] = '{155.7, 576.9, 100.8, 538.1, 135.4};       // off, with the port node's load
  real q_off_pc  [5] = '{10.19, 5.578, 6.916, 5.538, 13.72};       // into VNEG, line to VNEG
  real q_on_pc   [5] = '{0.194, 0.1578, 0.2088, 0.1704, 0.125};    // into VNEG, line to VDD

  // state
  logic [4:0] enable;
  logic [4:0] drive;
  logic [4:0] drive_seen;
  logic       pump_on;
  logic       moving;
  logic       clock_running;
  logic       pumping;
  real        last_step = 0.0;
  event       long_step_done;
  bit         held = 1'b0;
  bit         slept = 1'b0;
  bit         clock_seen = 1'b0;
  real        last_clock = 0.0;
  real        reference_ready = 0.0;
  real        vg [5];
  real        conductance [5];

  assign enable = {en_ts, en_rxh, en_rxs, en_txh, en_txs};

  // complex helpers
  task automatic cmul(input real ar, ai, br, bi, output real cr, ci);
    cr = ar * br - ai * bi;
    ci = ar * bi + ai * br;
  endtask

  task automatic cdiv(input real ar, ai, br, bi, output real cr, ci);
    real d;
    d  = br * br + bi * bi;
    cr = (ar * br + ai * bi) / d;
    ci = (ai * br - ar * bi) / d;
  endtask

  // two admittances in series
  task automatic series(input real ar, ai, br, bi, output real cr, ci);
    real pr, pi, sr, si;
    cmul(ar, ai, br, bi, pr, pi);
    sr = ar + br;
    si = ai + bi;
    if (sr == 0.0 && si == 0.0) begin
      cr = 0.0;
      ci = 0.0;
    end else cdiv(pr, pi, sr, si, cr, ci);
  endtask

  function automatic real magnitude(input real re, im);
    return $sqrt(re * re + im * im);
  endfunction

  // read the parameter file
  // A file must set each of the 58 fitted parameters once, so that a name lost on the way is
  // never replaced by its default.
  localparam int FITTED = 58;

  // Names are compared with if, not case, because Icarus takes the first item of a case on a
  // string whatever the name.
  function automatic int stack_index(input string name);
    if (name == "txs") return TXS;
    if (name == "txh") return TXH;
    if (name == "rxs") return RXS;
    if (name == "rxh") return RXH;
    if (name == "ts") return TS;
    return -1;
  endfunction

  task automatic set_parameter(input string name, input real value, output bit fitted);
    string prefix;
    int split, k;
    fitted = 1'b1;
    if (name == "vdd") vdd = value;
    else if (name == "r_bank") r_bank = value;
    else if (name == "pump_vinf") pump_vinf = value;
    else if (name == "pump_tau_us") pump_tau_us = value;
    else if (name == "c_res_pf") c_res_pf = value;
    else if (name == "i_load_ua") i_load_ua = value;
    else if (name == "i_leak_ua") i_leak_ua = value;
    else if (name == "i_sleep_ua") i_sleep_ua = value;
    else if (name == "clock_timeout_ns") clock_timeout_ns = value;
    else if (name == "ref_startup_us") ref_startup_us = value;
    else if (name == "target_v") target_v = value;
    else if (name == "ready_set_v") ready_set_v = value;
    else if (name == "ready_clear_v") ready_clear_v = value;
    else begin
      fitted = 1'b0;
      if (name == "step_ns") step_ns = value;
      else if (name == "long_step_ns") long_step_ns = value;
      else if (name == "freq_hz") freq_hz = value;
      else if (name == "vneg_start") vneg_start = value;
      else begin
        fitted = 1'b1;
        split = -1;
        for (int i = 0; i < name.len(); i++) if (name[i] == "_") split = i;
        k = split > 0 ? stack_index(name.substr(split + 1, name.len() - 1)) : -1;
        if (k < 0) $fatal(1, "model: unknown parameter %s", name);
        prefix = name.substr(0, split - 1);
        if (prefix == "delay_on") delay_on[k] = value;
        else if (prefix == "delay_off") delay_off[k] = value;
        else if (prefix == "tau_on") tau_on[k] = value;
        else if (prefix == "tau_off") tau_off[k] = value;
        else if (prefix == "vth") vth[k] = value;
        else if (prefix == "ron") ron[k] = value;
        else if (prefix == "coff_ff") coff_ff[k] = value;
        else if (prefix == "q_off_pc") q_off_pc[k] = value;
        else if (prefix == "q_on_pc") q_on_pc[k] = value;
        else $fatal(1, "model: unknown parameter %s", name);
      end
    end
  endtask

  task automatic load_parameters();
    string path, name;
    int    file, read, fitted_count;
    string seen [64];
    int    lines;
    bit    fitted;
    real   value;
    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "model: cannot open %s", path);
      fitted_count = 0;
      lines = 0;
      while (!$feof(file)) begin
        read = $fscanf(file, "%s %f\n", name, value);
        if (read != 2) $fatal(1, "model: unreadable line in %s", path);
        for (int i = 0; i < lines; i++) if (seen[i] == name) $fatal(1, "model: %s set twice in %s", name, path);
        if (lines == 64) $fatal(1, "model: more than 64 lines in %s", path);
        seen[lines] = name;
        lines++;
        set_parameter(name, value, fitted);
        if (fitted) fitted_count++;
      end
      $fclose(file);
      if (fitted_count != FITTED)
        $fatal(1, "model: %s sets %0d of the %0d fitted parameters", path, fitted_count, FITTED);
      $display("model: %0d fitted parameters from %s", fitted_count, path);
    end
    if ($value$plusargs("vneg_start=%f", value)) begin
      vneg_start = value;
      held = 1'b1;
    end
  endtask

  // shifters: each line starts towards its rail one shifter delay after the enable edge
  for (genvar k = 0; k < 5; k++) begin : shifter
    always @(enable[k])
      if (enable[k] === 1'b1) drive[k] <= #(delay_on[k] > 0.0 ? delay_on[k] : 0.0) 1'b1;
      else drive[k] <= #(delay_off[k] > 0.0 ? delay_off[k] : 0.0) 1'b0;
  end

  // clock-loss detector: a still clock lowers CLK_OK after the timeout, and a CLK edge raises it
  // The detector's node starts at VSS, so the regulator powers up asleep and its first CLK edge
  // is a wake. A run given +vneg_start starts from a held rail, awake and with the reference
  // ready, as the held benches do. A wake starts the reference again, and the comparators and
  // the pump wait for it.
  // CLK_OK starts high, where the regulator holds it low until the first edge: Verilator sees no
  // falling edge of a flag that starts low, and the decoder would start uncleared.
  always @(clk) begin
    last_clock = $realtime;
    clock_seen = 1'b1;
    clk_ok = 1'b1;
    if (slept) begin
      slept = 1'b0;
      reference_ready = $realtime + ref_startup_us * 1e3;
    end
  end

  // sleep: CLK_OK low clears the ready flag and stops the pump
  task automatic detect_clock_loss();
    clock_running = clock_seen && $realtime - last_clock <= CLOCK_PERIOD_NS;
    if (clk_ok === 1'b1 && $realtime - last_clock > clock_timeout_ns) begin
      clk_ok = 1'b0;
      slept = 1'b1;
      rail_ok = 1'b0;
      pump_on = 1'b0;
    end
  endtask

  // regulator: clocked comparators for the pump and the ready flag
  always @(posedge clk)
    if (clk_ok === 1'b1 && !slept && $realtime >= reference_ready) begin
      pump_on <= vneg > target_v;
      if (vneg < ready_set_v) rail_ok <= 1'b1;
      else if (vneg > ready_clear_v) rail_ok <= 1'b0;
    end

  // gate lines, rail and arms over one step
  task automatic advance(input real dt);
    real target, tau, lead, last;
    moving = 1'b0;

    // move each gate line towards its rail with the drive it had over the step
    for (int k = 0; k < 5; k++) begin
      target = drive_seen[k] ? vdd : vneg;
      tau = drive_seen[k] ? tau_on[k] : tau_off[k];
      vg[k] = vg[k] + (target - vg[k]) * (1.0 - $exp(-dt / tau));
    end

    // pump the reservoir towards its open-circuit rail while enabled and clocked, and load it
    // A still clock leaves the pump's core static, and its current then adds to the load. The
    // loads are leakage to VSS, so the rail decays to 0 V and no further.
    if (pumping) vneg = vneg + (pump_vinf - vneg) * (1.0 - $exp(-dt / (pump_tau_us * 1e3)));
    vneg = vneg + ((clk_ok === 1'b1 ? i_load_ua : i_sleep_ua) + (clock_running ? 0.0 : i_leak_ua)) * dt / c_res_pf * 1e-3;
    if (vneg > 0.0) vneg = 0.0;

    // take each new drive, and its charge from the reservoir
    // A fitted delay below zero starts the line part of the way along its exponential, because
    // the line is second order and the fit follows only the part of its swing that matters.
    for (int k = 0; k < 5; k++) begin
      if (drive[k] !== drive_seen[k]) begin
        target = drive[k] ? vdd : vneg;
        tau = drive[k] ? tau_on[k] : tau_off[k];
        lead = drive[k] ? delay_on[k] : delay_off[k];
        if (lead < 0.0) vg[k] = target + (vg[k] - target) * $exp(lead / tau);
        vneg = vneg + (drive[k] ? q_on_pc[k] : q_off_pc[k]) / c_res_pf;
        drive_seen[k] = drive[k];
      end
      last = conductance[k];
      conductance[k] = vg[k] > vth[k] ? (vg[k] - vth[k]) / ((vdd - vth[k]) * ron[k]) : 0.0;
      if (conductance[k] - last > 1e-9 || last - conductance[k] > 1e-9) moving = 1'b1;
    end
  endtask

  always #(long_step_ns) -> long_step_done;

  // path flags from the series stacks
  task automatic update_paths();
    int conducting;
    conducting = int'(conductance[TXS] > 0.0) + int'(conductance[RXS] > 0.0) + int'(conductance[TS] > 0.0);
    path_clash = conducting > 1;
    if (conducting != 1) ant_path = 2'b11;
    else if (conductance[TXS] > 0.0) ant_path = 2'b01;
    else if (conductance[RXS] > 0.0) ant_path = 2'b10;
    else ant_path = 2'b00;
  endtask

  // port gains at the carrier, 2|V/E| with 50 ohm ports
  task automatic update_gains();
    real w, port, yr [5], yi [5];
    real thr, thi, ldr, ldi, rxr, rxi, tnr, tni, txr, txi, sr, si, tr, ti, vr, vi, dr, di;
    w = 2.0 * PI * freq_hz;
    port = 1.0 / r_port;
    for (int k = 0; k < 5; k++) begin
      yr[k] = conductance[k];
      yi[k] = w * coff_ff[k] * 1e-15;
    end

    // branches seen from ANT towards RX, TN and TX
    series(yr[RXS], yi[RXS], port + yr[RXH], yi[RXH], rxr, rxi);
    series(yr[TS], yi[TS], 1.0 / r_bank, 0.0, tnr, tni);
    series(yr[TXS], yi[TXS], port + yr[TXH], yi[TXH], txr, txi);

    // TX source: Thevenin at TX, then the series stack into the ANT load
    thr = port + yr[TXH];
    thi = yi[TXH];
    ldr = port + rxr + tnr;
    ldi = rxi + tni;
    series(thr, thi, yr[TXS], yi[TXS], sr, si);
    series(sr, si, ldr, ldi, tr, ti);
    cdiv(port * tr, port * ti, thr, thi, vr, vi);
    cdiv(vr, vi, ldr, ldi, vr, vi);
    gain_tx = 2.0 * magnitude(vr, vi);

    // the same ANT voltage divided onto RX
    cdiv(yr[RXS], yi[RXS], yr[RXS] + port + yr[RXH], yi[RXS] + yi[RXH], dr, di);
    cmul(vr, vi, dr, di, sr, si);
    gain_iso = 2.0 * magnitude(sr, si);

    // ANT source: the RX branch against the rest of the ANT load
    ldr = port + txr + tnr + rxr;
    ldi = txi + tni + rxi;
    cdiv(port, 0.0, ldr, ldi, vr, vi);
    cmul(vr, vi, dr, di, sr, si);
    gain_rx = 2.0 * magnitude(sr, si);
  endtask

  // power-up and integration
  initial begin
    load_parameters();
    vneg = vneg_start;
    pump_on = 1'b0;
    rail_ok = 1'b0;
    clk_ok = 1'b1;
    slept = !held;
    clock_running = 1'b0;
    pumping = 1'b0;
    moving = 1'b0;
    for (int k = 0; k < 5; k++) begin
      drive[k] = enable[k] === 1'b1;
      drive_seen[k] = drive[k];
      vg[k] = drive[k] ? vdd : vneg;
    end
    update_gains();

    // take short steps while a gate line moves, and long ones otherwise
    // The rail's terms are exact over any step, so only the lines need the short one. A new
    // drive, a pump decision or a wake ends a long step at once.
    forever begin
      if (moving) #(step_ns);
      else @(drive or pump_on or clk_ok or long_step_done);
      detect_clock_loss();
      advance($realtime - last_step);
      last_step = $realtime;
      pumping = pump_on && clock_running;
      update_paths();
      if (moving) update_gains();
    end
  end

endmodule

// the macro: decoder and analog model
module semita_switch_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    output logic [4:0] enables,
    output logic       rail_ok,
    output logic [1:0] ant_path,
    output logic       path_clash,
    output real        vneg,
    output real        gain_tx,
    output real        gain_rx,
    output real        gain_iso
);

  logic clk_ok;

  decoder logic_part (
      .clk    (clk),
      .rst_n  (rst_n),
      .clk_ok (clk_ok),
      .rail_ok(rail_ok),
      .mode   (mode),
      .en_txs (enables[4]),
      .en_txh (enables[3]),
      .en_rxs (enables[2]),
      .en_rxh (enables[1]),
      .en_ts  (enables[0])
  );

  semita_model analog_part (
      .clk       (clk),
      .en_txs    (enables[4]),
      .en_txh    (enables[3]),
      .en_rxs    (enables[2]),
      .en_rxh    (enables[1]),
      .en_ts     (enables[0]),
      .rail_ok   (rail_ok),
      .clk_ok    (clk_ok),
      .ant_path  (ant_path),
      .path_clash(path_clash),
      .vneg      (vneg),
      .gain_tx   (gain_tx),
      .gain_rx   (gain_rx),
      .gain_iso  (gain_iso)
  );

endmodule
