// Decoder logic bench

`timescale 1ns / 1ps

module decoder_tb;

  localparam real PERIOD = 250.0;
  localparam real SETTLE = 1000.0;
  localparam int RANDOM_REQUESTS = 48;
  localparam int DIRECTED_STEPS = 52;
  localparam int RAIL_EDGES = 800;
  localparam int EDGE_LIMIT = 4000;
  localparam int RELEASE_EDGES = 2;
  localparam real TIMEOUT_MIN = 2.0 * PERIOD;
  localparam real TIMEOUT_MAX = 2000.0;
  localparam int FAILURES_SHOWN = 20;
  localparam int FAR = 1 << 30;

  localparam logic [1:0] TERM = 2'b00;
  localparam logic [1:0] TX   = 2'b01;
  localparam logic [1:0] RX   = 2'b10;
  localparam logic [1:0] ISO  = 2'b11;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [1:0] mode;
  logic       rail_allow;
  logic       rail_ok;
  logic       rail_in;
  logic       clk_ok;
  logic       clk_ok_allow;
  logic       clk_ok_in;
  logic       en_txs, en_txh, en_rxs, en_rxh, en_ts;
  logic [4:0] enables;
  logic [1:0] ant_path;
  logic       path_clash;
  real        vneg, gain_tx, gain_rx, gain_iso;

  // clock, 4 MHz, that the bench can hold high or low
  bit clock_held = 1'b0;

  always #(PERIOD / 2) if (!clock_held) clk = ~clk;

  // decoder and model, with the rail and clock flags gated by the bench
  // The model's clock-loss detector stands for the regulator's, which lowers CLK_OK on a still
  // clock and raises it on the next edge.
  assign rail_in = rail_ok & rail_allow;
  assign clk_ok_in = clk_ok & clk_ok_allow;

  decoder_harness harness (.*);

  assign enables = {en_txs, en_txh, en_rxs, en_rxh, en_ts};

  // mode tables
  function automatic logic [4:0] pattern(input logic [1:0] m);
    case (m)
      TERM:    return 5'b01011;
      TX:      return 5'b10010;
      RX:      return 5'b01100;
      default: return 5'b01010;
    endcase
  endfunction

  function automatic int shown_mode(input logic [4:0] e);
    for (int m = 0; m < 4; m++) if (e === pattern(2'(m))) return m;
    return -1;
  endfunction

  function automatic string name(input logic [1:0] m);
    case (m)
      TERM:    return "TERM";
      TX:      return "TX";
      RX:      return "RX";
      default: return "ISO";
    endcase
  endfunction

  // random numbers, xorshift with a fixed seed
  int unsigned state = 32'd20250917;

  function automatic int unsigned draw();
    state = state ^ (state << 13);
    state = state ^ (state >> 17);
    state = state ^ (state << 5);
    return state;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * real'(draw() % 1000000) / 1.0e6;
  endfunction

  // bench state
  bit         checking = 1'b0;
  int         edge_count = 0;
  real        last_edge = 0.0;
  real        enables_since = 0.0;
  logic [1:0] request = TERM;
  logic [1:0] effective = TERM;
  real        left_time [4] = '{-1.0e9, -1.0e9, -1.0e9, -1.0e9};
  bit         settled = 1'b1;
  bit         running = 1'b0;
  bit         in_reset = 1'b0;
  int         last_bit_edge = 0;
  int         enable_edge = 0;
  int         stable_edge = FAR;
  int         release_edge = -FAR;
  int         start_edge = 0;
  bit         start_breaks = 1'b0;

  // expected make: mode, deadline edge, and the edge the change started on
  bit         slot_active = 1'b0;
  logic [1:0] slot_mode = TERM;
  int         slot_deadline = 0;
  int         slot_start = 0;
  bit         slot_breaks = 1'b0;
  bit         slot_made = 1'b0;

  int failures = 0;
  int unchecked;
  int checks_series = 0, checks_pattern = 0, checks_make = 0, checks_hold = 0;
  int checks_break = 0, checks_reset = 0, checks_path = 0, checks_clash = 0;
  int checks_loss = 0, checks_stop = 0;
  int superseded = 0, makes_expected = 0, makes_confirmed = 0, missing = 0;
  int directed_steps = 0, random_done = 0, resets = 0, losses = 0, stops = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= FAILURES_SHOWN)
      $display("logic: FAIL %0.3f us, edge %0d: %s (enables %b, MODE %b, request %s)",
               $realtime / 1000.0, edge_count, what, enables, mode, name(request));
    if (failures == FAILURES_SHOWN) $display("logic: further failures are counted only");
  endtask

  // checks on the enables
  task automatic check_series();
    checks_series++;
    if (int'(en_txs === 1'b1) + int'(en_rxs === 1'b1) + int'(en_ts === 1'b1) > 1)
      fail("two series enables high");
  endtask

  // A pattern is allowed while its mode is requested and for three clocks after, because the
  // synchroniser and the break edge take that long to act. ISO is the break pattern.
  task automatic check_pattern();
    int shown;
    shown = shown_mode(enables);
    checks_pattern++;
    if (shown < 0) fail("enables match no mode");
    else if (shown != int'(ISO) && shown != int'(effective) && $realtime - left_time[shown] > 3.0 * PERIOD)
      fail($sformatf("%s made, not requested in the last three clocks", name(2'(shown))));
  endtask

  task automatic check_make();
    checks_make++;
    slot_made = 1'b1;
    if (enables !== pattern(slot_mode))
      fail($sformatf("%s not made on edge %0d after its change", name(slot_mode), slot_deadline - slot_start));
  endtask

  // expected makes
  task automatic arm(input logic [1:0] m, input int deadline, input int start, input bit breaks);
    slot_active = 1'b1;
    slot_mode = m;
    slot_deadline = deadline;
    slot_start = start;
    slot_breaks = breaks;
    slot_made = 1'b0;
  endtask

  task automatic close_slot();
    if (slot_active && !slot_made) begin
      if (edge_count >= slot_deadline) check_make();
      else superseded++;
    end
    slot_active = 1'b0;
  endtask

  task automatic expect_made(input logic [1:0] m);
    makes_expected++;
    if (slot_active && slot_mode == m && slot_made) makes_confirmed++;
    else begin
      missing++;
      $display("logic: no make check ran for %s", name(m));
    end
  endtask

  // Follow the mode in force: the request while the rail flag is in and reset and clock loss
  // are off, else TERM. A change is checked for its break as well when the old mode held over an
  // edge first, so that the decoder had taken it in. A release reaches the synchronisers
  // RELEASE_EDGES edges later, or one edge more when it came at an edge or after a stop.
  logic [1:0] request_seen = TERM;

  function automatic int latest(input int a, input int b);
    return a > b ? a : b;
  endfunction

  function automatic int deadline();
    return latest(latest(last_bit_edge, enable_edge), release_edge) + 5;
  endfunction

  always @(rst_n or clk_ok_in or rail_in or request or settled) begin : track
    logic [1:0] next;
    bit         cleared;
    bit         from_request;
    bit         breaks;
    bit         uncertain;
    bit         released;
    cleared = rst_n !== 1'b1 || clk_ok_in !== 1'b1;
    if (!cleared && rail_in === 1'b1 && !running) enable_edge = edge_count;
    running = !cleared && rail_in === 1'b1;
    next = running ? request : TERM;
    from_request = request != request_seen;
    request_seen = request;

    // force TERM at once in reset or clock loss
    if (cleared) begin
      if (!in_reset) begin
        in_reset = 1'b1;
        if (effective != TERM) left_time[effective] = $realtime;
        effective = TERM;
        close_slot();
        arm(TERM, edge_count, edge_count, 1'b0);
        stable_edge = -FAR;
      end
    end else begin
      uncertain = 1'b0;
      released = in_reset;
      if (in_reset) begin
        uncertain = near_edge() || $realtime - last_edge > PERIOD;
        release_edge = edge_count + RELEASE_EDGES + int'(uncertain);
      end
      in_reset = 1'b0;
      if (next != effective) begin
        breaks = edge_count > stable_edge && (from_request || !running || settled) && !uncertain;
        left_time[effective] = $realtime + (released ? real'(release_edge - edge_count) * PERIOD : 0.0);
        effective = next;
        close_slot();
        start_edge = latest(edge_count, release_edge);
        start_breaks = breaks;
        if (!running) begin
          stable_edge = edge_count;
          arm(TERM, start_edge + 5, start_edge, breaks);
        end else if (settled) begin
          stable_edge = edge_count;
          arm(request, deadline(), start_edge, breaks);
        end else stable_edge = FAR;
      end else if (running && settled && !slot_active) begin
        stable_edge = edge_count;
        arm(request, deadline(), start_edge, start_breaks);
      end
    end
  end

  // sample just after every rising edge
  always @(posedge clk) begin
    edge_count++;
    last_edge = $realtime;
    if (edge_count > EDGE_LIMIT) $fatal(1, "logic: edge limit of %0d reached", EDGE_LIMIT);
    #0.1;
    if (checking) sample_edge();
  end

  task automatic sample_edge();
    check_series();
    check_pattern();

    // make, hold and break
    if (slot_active && edge_count >= slot_deadline) begin
      if (!slot_made) check_make();
      else begin
        checks_hold++;
        if (enables !== pattern(slot_mode)) fail($sformatf("%s not held", name(slot_mode)));
      end
    end else if (slot_active && slot_breaks && edge_count >= slot_start + 3) begin
      checks_break++;
      if (enables !== pattern(ISO)) fail($sformatf("no ISO on edge %0d of the change to %s",
                                                   edge_count - slot_start, name(slot_mode)));
    end

    // model paths
    checks_clash++;
    if (path_clash !== 1'b0) fail("path_clash high");
    if ($realtime - enables_since >= SETTLE && shown_mode(enables) >= 0) begin
      checks_path++;
      if (ant_path !== 2'(shown_mode(enables)))
        fail($sformatf("ant_path %b with %s settled", ant_path, name(2'(shown_mode(enables)))));
    end
  endtask

  always @(enables) begin
    enables_since = $realtime;
    if (checking) begin
      check_series();
      check_pattern();
    end
  end

  always @(posedge path_clash) if (checking) fail("path_clash rose");

  always @(negedge rst_n) begin
    #1;
    if (checking) begin
      checks_reset++;
      if (enables !== pattern(TERM)) fail("reset did not force TERM");
    end
  end

  always @(negedge clk_ok_in) begin
    #1;
    if (checking) begin
      checks_loss++;
      if (enables !== pattern(TERM)) fail("clock loss did not force TERM");
    end
  end

  // stimulus helpers
  function automatic bit near_edge();
    real phase;
    if (clock_held) return 1'b0;
    phase = $realtime - last_edge;
    return phase < 0.5 || phase > PERIOD - 0.5;
  endfunction

  task automatic wait_clear(input real delay);
    #(delay);
    while (near_edge()) #1;
  endtask

  task automatic wait_clocks(input real clocks);
    wait_clear(clocks * PERIOD);
  endtask

  // Change MODE with the second bit a skew after the first. The caller places the first bit.
  task automatic change_mode(input logic [1:0] target, input real skew, input bit high_first);
    settled = 1'b0;
    request = target;
    if ((target ^ mode) == 2'b11) begin
      if (high_first) mode[1] = target[1];
      else mode[0] = target[0];
      wait_clear(skew);
    end
    mode = target;
    last_bit_edge = edge_count;
    settled = 1'b1;
  endtask

  // place the bits before and after a coming rising edge
  task automatic change_near_edge(input logic [1:0] target, input real ahead, input real behind,
                                  input bit high_first);
    @(posedge clk);
    #(PERIOD - ahead);
    change_mode(target, ahead + behind, high_first);
  endtask

  task automatic settle_into(input logic [1:0] target);
    real skew;
    bit  high_first;
    wait_clocks(uniform(0.2, 0.9));
    skew = uniform(0.0, 399.0);
    high_first = draw() % 2 == 1;
    if (target != request) change_mode(target, skew, high_first);
    wait_clocks(6.5);
    expect_made(target);
  endtask

  task automatic step_done(input string what);
    directed_steps++;
    $display("logic: %0.1f us, %s", $realtime / 1000.0, what);
  endtask

  // skewed pairs, R8 and R4
  task automatic skewed_pairs();
    logic [1:0] from [2] = '{TERM, TX};
    real skews [2] = '{250.0, 400.0};
    logic [1:0] start, to;
    for (int p = 0; p < 2; p++) begin
      settle_into(from[p]);
      for (int s = 0; s < 2; s++)
        for (int order = 0; order < 2; order++)
          for (int back = 0; back < 2; back++) begin
            start = request;
            to = ~start;
            change_near_edge(to, 5.0, skews[s] - 5.0, order == 1);
            wait_clocks(6.5);
            expect_made(to);
            step_done($sformatf("%s to %s, bits %0.0f ns apart, %s first", name(start), name(to),
                                skews[s], order == 1 ? "MODE1" : "MODE0"));
          end
    end

    // first bit 5 ns before an edge, second 5 ns after the next
    settle_into(TERM);
    change_near_edge(ISO, 5.0, PERIOD + 5.0, 1'b0);
    wait_clocks(6.5);
    expect_made(ISO);
    step_done("TERM to ISO, MODE0 5 ns before an edge and MODE1 5 ns after the next");

    // bits either side of one edge
    settle_into(TX);
    for (int order = 0; order < 2; order++)
      for (int back = 0; back < 2; back++) begin
        start = request;
        to = ~start;
        change_near_edge(to, 1.0, 1.0, order == 1);
        wait_clocks(6.5);
        expect_made(to);
        step_done($sformatf("%s to %s, bits 1 ns either side of an edge, %s first", name(start),
                            name(to), order == 1 ? "MODE1" : "MODE0"));
      end
  endtask

  // reset in each mode, released between edges
  task automatic resets_in_modes();
    for (int m = 0; m < 4; m++) begin
      settle_into(2'(m));
      wait_clear(uniform(0.0, PERIOD));
      rst_n = 1'b0;
      resets++;
      wait_clocks(uniform(1.0, 3.0));
      rst_n = 1'b1;
      wait_clocks(8.5);
      expect_made(2'(m));
      step_done($sformatf("reset in %s", name(2'(m))));
    end

    // change MODE while reset is held
    settle_into(TX);
    wait_clear(uniform(0.0, PERIOD));
    rst_n = 1'b0;
    resets++;
    wait_clocks(1.3);
    change_mode(RX, 170.0, 1'b0);
    wait_clocks(1.4);
    rst_n = 1'b1;
    wait_clocks(8.5);
    expect_made(RX);
    step_done("reset in TX, RX asked for during reset");
  endtask

  // a mode asked for again while the decoder is breaking
  task automatic requests_while_breaking();
    real returns [3] = '{0.4, 1.5, 3.5};
    for (int r = 0; r < 3; r++) begin
      settle_into(TX);
      wait_clear(uniform(0.0, PERIOD));
      change_mode(RX, uniform(0.0, 399.0), 1'b1);
      wait_clocks(returns[r]);
      change_mode(TX, uniform(0.0, 399.0), 1'b0);
      wait_clocks(6.5);
      expect_made(TX);
      step_done($sformatf("TX, RX, TX again after %0.1f clocks", returns[r]));
    end
    settle_into(ISO);
    wait_clear(uniform(0.0, PERIOD));
    change_mode(TERM, 300.0, 1'b0);
    wait_clocks(2.5);
    change_mode(ISO, 300.0, 1'b1);
    wait_clocks(6.5);
    expect_made(ISO);
    step_done("ISO, TERM, ISO again after 2.5 clocks");
  endtask

  // rail flag withheld in mid-run, long and short
  task automatic rail_withheld();
    settle_into(TX);
    wait_clear(uniform(0.0, PERIOD));
    rail_allow = 1'b0;
    wait_clocks(3.2);
    change_mode(RX, 260.0, 1'b0);
    wait_clocks(3.7);
    change_mode(ISO, 0.0, 1'b0);
    wait_clocks(4.1);
    rail_allow = 1'b1;
    wait_clocks(6.5);
    expect_made(ISO);
    step_done("rail flag withheld for 11 clocks in TX, RX and ISO asked for");

    for (int clocks = 1; clocks < 4; clocks++) begin
      settle_into(RX);
      wait_clear(uniform(0.0, PERIOD));
      rail_allow = 1'b0;
      wait_clocks(real'(clocks));
      rail_allow = 1'b1;
      wait_clocks(6.5);
      expect_made(RX);
      step_done($sformatf("rail flag withheld for %0d clocks in RX", clocks));
    end
  endtask

  // wait for the model's rail flag after a wake, then for the make
  task automatic wake_into(input logic [1:0] target);
    int edges;
    edges = 0;
    while (rail_ok !== 1'b1 && edges < RAIL_EDGES) begin
      @(posedge clk);
      edges++;
    end
    if (rail_ok !== 1'b1) $fatal(1, "logic: the model's rail flag stayed low for %0d clocks after a wake", RAIL_EDGES);
    wait_clocks(6.5);
    expect_made(target);
  endtask

  // hold the clock high or low until the model lowers CLK_OK, then start it again
  // The model's timeout must lie in the detector's window, and the stop must end in TERM with
  // RAIL_OK cleared.
  task automatic stop_clock(input bit high, input real extra, input bit move, input logic [1:0] moved);
    real stopped, lost;
    if (high) @(posedge clk);
    else @(negedge clk);
    #1 clock_held = 1'b1;
    stopped = $realtime;
    stops++;
    losses++;
    while (clk_ok === 1'b1 && $realtime - stopped < 2.0 * TIMEOUT_MAX) #10;
    lost = $realtime - stopped;
    checks_stop++;
    if (clk_ok !== 1'b0 || lost <= TIMEOUT_MIN || lost > TIMEOUT_MAX + 10.0)
      fail($sformatf("CLK_OK low %0.0f ns after the clock stopped", lost));
    #(extra / 2.0);
    if (move) change_mode(moved, uniform(0.0, 399.0), draw() % 2 == 1);
    #(extra / 2.0);
    checks_stop++;
    if (enables !== pattern(TERM) || rail_ok !== 1'b0) fail("TERM or a cleared RAIL_OK not held through the stop");
    clock_held = 1'b0;
  endtask

  // CLK held high and low in each mode, MODE moved during some stops
  task automatic clock_stops();
    logic [1:0] moved;
    string      what;
    for (int m = 0; m < 4; m++)
      for (int high = 1; high >= 0; high--) begin
        settle_into(2'(m));
        wait_clear(uniform(0.0, PERIOD));
        moved = 2'(m) ^ 2'(1 + draw() % 3);
        stop_clock(high == 1, uniform(500.0, 1500.0), high == 0, moved);
        wake_into(request);
        what = high == 1 ? "high" : "low";
        what = {"CLK held ", what, " in ", name(2'(m))};
        if (high == 0) what = {what, ", ", name(moved), " asked for during the stop"};
        step_done(what);
      end

    // a stop shorter than the timeout leaves the mode
    settle_into(RX);
    @(posedge clk);
    #1 clock_held = 1'b1;
    #(TIMEOUT_MIN - 10.0);
    checks_stop++;
    if (clk_ok !== 1'b1 || enables !== pattern(RX)) fail("a stop of two clock periods left RX");
    clock_held = 1'b0;
    wait_clocks(3.5);
    expect_made(RX);
    step_done("CLK held high for two clock periods in RX");

    // RAIL_OK withheld after the wake
    settle_into(TX);
    stop_clock(1'b1, 800.0, 1'b0, TX);
    rail_allow = 1'b0;
    wake_into(TERM);
    wait_clocks(20.3);
    rail_allow = 1'b1;
    wait_clocks(6.5);
    expect_made(TX);
    step_done("CLK held in TX, RAIL_OK withheld for 20 clocks after the wake");
  endtask

  // a stop during the change to TERM, two, three and four edges after the MODE edge
  task automatic stops_while_breaking();
    bit    high;
    string level;
    for (int edges = 2; edges <= 4; edges++) begin
      high = edges != 3;
      level = high ? "high" : "low";
      settle_into(TX);
      @(posedge clk);
      #5;
      change_mode(TERM, 0.0, 1'b0);
      repeat (high ? edges - 1 : edges) @(posedge clk);
      stop_clock(high, 600.0, 1'b0, TERM);
      wait_clocks(8.5);
      expect_made(TERM);
      wake_into(TERM);
      step_done($sformatf("CLK held %s %0d edges after MODE went from TX to TERM", level, edges));
    end
  endtask

  // CLK_OK released before, at and after a clock edge
  task automatic clock_ok_releases();
    real offsets [3] = '{-1.0, 0.0, 1.0};
    for (int r = 0; r < 3; r++) begin
      settle_into(r == 1 ? TX : RX);
      wait_clear(uniform(0.0, PERIOD));
      clk_ok_allow = 1'b0;
      losses++;
      wait_clocks(uniform(1.5, 3.0));
      @(posedge clk);
      if (offsets[r] < 0.0) #(PERIOD + offsets[r]);
      else if (offsets[r] > 0.0) #(offsets[r]);
      clk_ok_allow = 1'b1;
      wait_clocks(8.5);
      expect_made(request);
      step_done($sformatf("CLK_OK released %0.0f ns from a clock edge in %s", offsets[r], name(request)));
    end
  endtask

  // random requests at random times and skews
  task automatic random_requests();
    logic [1:0] target;
    real skew;
    bit  high_first;
    for (int r = 0; r < RANDOM_REQUESTS; r++) begin
      target = request ^ 2'(1 + draw() % 3);
      skew = uniform(1.0, 399.0);
      if (draw() % 4 == 0) skew = 0.0;
      high_first = draw() % 2 == 1;
      change_mode(target, skew, high_first);

      // hold most requests to their make, cut the rest short
      if (draw() % 4 == 0) wait_clocks(uniform(0.1, 3.5));
      else begin
        wait_clocks(uniform(6.0, 7.0));
        expect_made(target);
      end
      random_done++;
      if (random_done % 16 == 0)
        $display("logic: %0.1f us, %0d random requests, %0d failures", $realtime / 1000.0, random_done, failures);
    end
  endtask

  // run
  initial begin
    int edges;
    rst_n = 1'b1;
    mode = TERM;
    rail_allow = 1'b0;
    clk_ok_allow = 1'b1;
    $display("logic: decoder bench, seed %0d", state);

    // power up in reset with the rail flag withheld
    #20;
    checking = 1'b1;
    rst_n = 1'b0;
    resets++;
    wait_clocks(4.3);
    rst_n = 1'b1;
    step_done("reset released, rail flag withheld");

    // ask for every mode while the rail wakes up
    wait_clocks(6.4);
    change_mode(TX, 120.0, 1'b0);
    wait_clocks(11.2);
    change_mode(RX, 390.0, 1'b1);
    wait_clocks(13.6);
    change_mode(ISO, 0.0, 1'b0);
    edges = 0;
    while (rail_ok !== 1'b1 && edges < RAIL_EDGES) begin
      @(posedge clk);
      edges++;
    end
    if (rail_ok !== 1'b1) $fatal(1, "logic: the model's rail flag stayed low for %0d clocks", RAIL_EDGES);
    $display("logic: %0.1f us, model rail flag set, VNEG %0.3f V", $realtime / 1000.0, vneg);
    wait_clocks(2.7);
    change_mode(TX, 333.0, 1'b1);
    wait_clocks(5.4);
    rail_allow = 1'b1;
    wait_clocks(6.5);
    expect_made(TX);
    step_done("rail flag let in, TX made");

    skewed_pairs();
    resets_in_modes();
    requests_while_breaking();
    rail_withheld();
    clock_stops();
    stops_while_breaking();
    clock_ok_releases();
    random_requests();

    // let the last request settle
    wait_clocks(6.5);
    expect_made(request);
    close_slot();

    // report
    $display("logic: %0d edges, %0d directed steps, %0d random requests, %0d resets, %0d clock stops, %0d changes superseded before their make",
             edge_count, directed_steps, random_done, resets, stops, superseded);
    $display("logic: checks: %0d series, %0d pattern, %0d make, %0d hold, %0d break, %0d reset, %0d clock loss, %0d stop, %0d path, %0d clash",
             checks_series, checks_pattern, checks_make, checks_hold, checks_break, checks_reset,
             checks_loss, checks_stop, checks_path, checks_clash);
    $display("logic: %0d of %0d expected makes checked, VNEG %0.3f V at the end", makes_confirmed,
             makes_expected, vneg);
    // count every expected check that did not run as a failure
    // A faulty decoder can skip a make, and the missing checks then add to the count. A bench that
    // ran short with nothing else failing stops without a figure, so it can never read 0.
    unchecked = missing + (makes_expected - makes_confirmed) + (DIRECTED_STEPS - directed_steps)
                + (RANDOM_REQUESTS - random_done) + (checks_reset != resets) + (checks_loss != losses)
                + (checks_stop != 2 * stops + 1);
    if (unchecked != 0) $display("logic: %0d expected checks did not run, counted as failures", unchecked);
    if (failures + unchecked == 0 && (checks_break == 0 || checks_path == 0 || checks_hold == 0))
      $fatal(1, "logic: bench incomplete, fewer checks ran than expected");
    if (failures == 0 && unchecked != 0)
      $fatal(1, "logic: bench incomplete, fewer checks ran than expected");
    $display("failures = %0d", failures + unchecked);
    $finish;
  end

endmodule
