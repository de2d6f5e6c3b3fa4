// Self-checking wake-up bench of manrail_seq around the behavioural regulator

`timescale 1ns / 1ps

module seq_tb;

  parameter bit Slow = 1'b0;

  // counts of the wake-up table in the design description
  localparam int BiasCount = 1;
  localparam int CoreCount = 8;
  localparam int ReleaseCount = 48;
  localparam int ReadyCount = 80;

  localparam real PeriodNs = 100.0;

  // Outputs of the gate-level netlist trail their edge by a few unit delays, so
  // every "at once" and "on an edge" check allows this much.
  localparam real SkewNs = 5.0;

  // wake-up of the whole-circuit runs on the extracted core
  localparam real WakeUs = Slow ? 6.66 : 4.10;
  localparam real TargetV = Slow ? 1.204 : 1.205;
  localparam real BandV = 0.02 * TargetV;
  localparam real PeakLowV = 1.24;
  localparam real PeakHighV = 1.29;
  localparam real FallLimitNs = 400.0;

  localparam logic [8:0] ResetOutputs = 9'b010110010;
  localparam int ExpectedReadyRises = 6;
  localparam int ExpectedCleanWakes = 3;

  logic en;
  logic clk;
  logic clock_on;
  logic bias_en, bias_en_n, core_en, core_en_n, hold, hold_n, start, start_n, ready;
  real vout;

  wire [8:0] outputs = {bias_en, bias_en_n, core_en, core_en_n, hold, hold_n, start, start_n, ready};

  manrail_seq dut (
      .en(en),
      .clk(clk),
      .bias_en(bias_en),
      .bias_en_n(bias_en_n),
      .core_en(core_en),
      .core_en_n(core_en_n),
      .hold(hold),
      .hold_n(hold_n),
      .start(start),
      .start_n(start_n),
      .ready(ready)
  );

  regulator_model #(
      .DelayUs(Slow ? 1.05 : 0.15),
      .RampUs(Slow ? 3.00 : 0.80),
      .CrestUs(Slow ? 1.50 : 1.08),
      .PeakV(Slow ? 1.245 : 1.288),
      .SettleUs(Slow ? 0.16 : 1.12),
      .TargetV(TargetV),
      .FallNs(Slow ? 335.0 : 220.0)
  ) regulator (
      .bias_en(bias_en),
      .core_en(core_en),
      .vout(vout)
  );

  // failures

  int failures = 0;
  bit armed = 1'b0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  function automatic real distance(input real a, input real b);
    return a > b ? a - b : b - a;
  endfunction

  // clock

  initial begin
    clk = 1'b0;
    clock_on = 1'b1;
  end

  always #(PeriodNs / 2) if (clock_on) clk = ~clk;

  // reference count

  int edges = 0;
  realtime clk_rose = -1000.0;
  realtime en_rose = 0.0;
  realtime en_fell = -1000.0;

  always @(posedge clk) begin
    clk_rose = $realtime;
    if (en === 1'b1) edges++;
  end

  // Two edges pass through the synchroniser and the clock gate, and the gate
  // closes on the READY count.
  function automatic logic [8:0] expected();
    int count;
    logic bias, core, release_done, run, done;
    if (en !== 1'b1) return ResetOutputs;
    count = edges - 2;
    if (count < 0) count = 0;
    if (count > ReadyCount) count = ReadyCount;
    bias = count >= BiasCount;
    core = count >= CoreCount;
    release_done = count >= ReleaseCount;
    run = core && !release_done;
    done = count >= ReadyCount;
    return {bias, !bias, core, !core, !release_done, release_done, run, !run, done};
  endfunction

  // strobes, 20 ns after every CLK tick whether or not CLK is running

  initial begin
    #20;
    forever begin
      if (armed && en !== 1'bx) begin
        if (^outputs === 1'bx) fail($sformatf("unknown outputs %b", outputs));
        else if (outputs !== expected())
          fail($sformatf("outputs %b, expected %b after %0d edges", outputs, expected(), edges));
      end
      #(PeriodNs / 2);
    end
  end

  // outputs move only on a CLK edge or when EN falls

  always @(outputs)
    if (armed && $realtime - clk_rose > SkewNs && $realtime - en_fell > SkewNs)
      fail($sformatf("outputs changed to %b away from any CLK edge or EN fall", outputs));

  // Once READY is up the gate must stay closed, so the counter sees no edge.
  always @(posedge dut.gated_clk)
    if (armed && ready === 1'b1) fail("gated clock still running with READY high");

  // EN low clears everything at once, and VOUT follows

  always @(negedge en) begin
    en_fell = $realtime;
    if (armed) begin
      #(SkewNs);
      if (clk_rose > en_fell) fail("bench: a CLK edge fell inside the reset check");
      if (outputs !== ResetOutputs)
        fail($sformatf("EN low left outputs %b, expected %b", outputs, ResetOutputs));
      #(FallLimitNs - SkewNs);
      if (en === 1'b0 && $realtime - en_fell >= FallLimitNs && vout > 0.1 * TargetV)
        fail($sformatf("VOUT still %0.3f V %0.0f ns after EN fell", vout, FallLimitNs));
    end
  end

  // VOUT band, peak and READY

  bit in_band = 1'b0;
  bit band_lost = 1'b0;
  bit clean = 1'b0;
  realtime band_entry = 0.0;
  real peak = 0.0;
  int ready_rises = 0;
  int clean_wakes = 0;
  real wake_us = -1.0;
  real margin_us = -1.0;
  real wake_peak_v = -1.0;

  always @(posedge en) begin
    edges = 0;
    en_rose = $realtime;
    peak = 0.0;
    band_lost = 1'b0;
    clean = vout < 0.05 && clock_on;
  end

  initial begin
    #0.5;
    forever begin
      if (distance(vout, TargetV) <= BandV) begin
        if (!in_band) band_entry = $realtime;
        in_band = 1'b1;
      end else in_band = 1'b0;
      if (en === 1'b1 && vout > peak) peak = vout;
      if (armed && en === 1'b1 && ready === 1'b1 && !in_band && !band_lost) begin
        fail($sformatf("VOUT left 2%% after READY, at %0.3f V", vout));
        band_lost = 1'b1;
      end
      #1;
    end
  end

  always @(posedge ready) begin
    if (armed) begin
      ready_rises++;
      if (!in_band) fail($sformatf("READY rose with VOUT at %0.3f V, outside 2%% of %0.3f V", vout, TargetV));
      else if (clean) begin
        clean_wakes++;
        if (wake_us < 0.0) begin
          wake_us = (band_entry - en_rose) / 1000.0;
          margin_us = ($realtime - band_entry) / 1000.0;
          wake_peak_v = peak;
        end
        if (distance((band_entry - en_rose) / 1000.0, WakeUs) > 0.02 * WakeUs)
          fail($sformatf("model wake-up %0.3f us, transistor runs %0.2f us", (band_entry - en_rose) / 1000.0, WakeUs));
        if (peak < PeakLowV || peak > PeakHighV) fail($sformatf("model peak %0.3f V", peak));
      end
    end
  end

  // event times of the first wake-up, which starts on a falling CLK edge

  realtime bias_at = -1.0, core_at = -1.0, start_at = -1.0, hold_at = -1.0;
  realtime stop_at = -1.0, ready_at = -1.0;

  always @(posedge bias_en) if (bias_at < 0.0) bias_at = $realtime - en_rose;
  always @(posedge core_en) if (core_at < 0.0) core_at = $realtime - en_rose;
  always @(posedge start) if (start_at < 0.0) start_at = $realtime - en_rose;
  always @(negedge start) if (stop_at < 0.0 && armed) stop_at = $realtime - en_rose;
  always @(negedge hold) if (hold_at < 0.0 && armed) hold_at = $realtime - en_rose;
  always @(posedge ready) if (ready_at < 0.0) ready_at = $realtime - en_rose;

  task automatic check_event(input string name, input realtime seen, input int count);
    realtime due = PeriodNs / 2 + (count + 1) * PeriodNs;
    if (seen < 0.0) fail($sformatf("%s never changed", name));
    else if (seen < due || seen > due + SkewNs)
      fail($sformatf("%s at %0.1f ns after EN, expected %0.1f ns (count %0d)", name, seen, due, count));
  endtask

  task automatic check_first_wake();
    check_event("BIAS_EN rise", bias_at, BiasCount);
    check_event("CORE_EN rise", core_at, CoreCount);
    check_event("START rise", start_at, CoreCount);
    check_event("START fall", stop_at, ReleaseCount);
    check_event("HOLD fall", hold_at, ReleaseCount);
    check_event("READY rise", ready_at, ReadyCount);
    if (!(bias_at < core_at && core_at < hold_at && hold_at < ready_at))
      fail("wake-up events out of order");
    $display("bias_en_us = %0.3f", bias_at / 1000.0);
    $display("core_en_us = %0.3f", core_at / 1000.0);
    $display("release_us = %0.3f", hold_at / 1000.0);
    $display("ready_us = %0.3f", ready_at / 1000.0);
  endtask

  // sequence

  task automatic wait_until(input realtime time_ns);
    if (time_ns < $realtime) $fatal(1, "bench: step at %0.1f ns is in the past", time_ns);
    #(time_ns - $realtime);
  endtask

  task automatic drive_en(input realtime time_ns, input logic level);
    wait_until(time_ns);
    en = level;
  endtask

  task automatic drive_clock(input realtime time_ns, input logic running);
    wait_until(time_ns);
    clock_on = running;
  endtask

  initial begin
    en = 1'bx;
    #10 en = 1'b0;
    #5 armed = 1'b1;

    // first wake-up, EN on a falling CLK edge
    drive_en(1000, 1'b1);
    wait_until(13000);
    check_first_wake();
    drive_en(13025, 1'b0);

    // EN low for 3 us, 3 us into the wake-up, then a full wake-up
    drive_en(16000, 1'b1);
    drive_en(19010, 1'b0);
    drive_en(22010, 1'b1);
    drive_en(31075, 1'b0);

    // EN glitches of 30 and 150 ns after READY
    drive_en(32000, 1'b1);
    drive_en(42010, 1'b0);
    drive_en(42040, 1'b1);
    drive_en(52010, 1'b0);
    drive_en(52160, 1'b1);
    drive_en(61510, 1'b0);

    // short EN pulses over none, one, two and three CLK edges
    drive_en(63005, 1'b1);
    drive_en(63035, 1'b0);
    drive_en(64010, 1'b1);
    drive_en(64130, 1'b0);
    drive_en(65010, 1'b1);
    drive_en(65230, 1'b0);
    drive_en(66010, 1'b1);
    drive_en(66280, 1'b0);

    // CLK stopped low and high during the count, EN low and high while stopped
    drive_en(68000, 1'b1);
    drive_clock(70310, 1'b0);
    drive_clock(72310, 1'b1);
    drive_clock(73375, 1'b0);
    drive_en(74010, 1'b0);
    drive_en(74510, 1'b1);
    drive_clock(75010, 1'b1);
    drive_en(84010, 1'b0);
    wait_until(85000);

    if (ready_rises != ExpectedReadyRises)
      fail($sformatf("READY rose %0d times, expected %0d", ready_rises, ExpectedReadyRises));
    if (clean_wakes != ExpectedCleanWakes)
      fail($sformatf("%0d clean wake-ups reached READY, expected %0d", clean_wakes, ExpectedCleanWakes));

    $display("wake_us = %0.3f", wake_us);
    $display("ready_margin_us = %0.3f", margin_us);
    $display("peak_v = %0.3f", wake_peak_v);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
