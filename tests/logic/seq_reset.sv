// Reset test of manrail_seq: EN low at every point of the count must leave no output unknown

`timescale 1ns / 1ps

module seq_reset;

  localparam real PeriodNs = 100.0;
  localparam int LastEdge = 86;  // two edges past the READY count
  localparam real SettleNs = 5.0;
  localparam logic [8:0] ResetOutputs = 9'b010110010;

  // where EN falls, in ns after the last rising CLK edge
  localparam int Offsets = 4;

  function automatic real offset_ns(input int index);
    case (index)
      0: return 0.0;
      1: return 10.0;
      2: return 35.0;
      default: return 75.0;
    endcase
  endfunction

  logic en;
  logic clk;
  logic clock_on;
  logic bias_en, bias_en_n, core_en, core_en_n, hold, hold_n, start, start_n, ready;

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

  int unknown_outputs = 0;
  int mismatches = 0;
  int checks = 0;

  task automatic check(input string when);
    int unknown = 0;
    checks++;
    for (int bit_index = 0; bit_index < 9; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
    unknown_outputs += unknown;
    if (unknown > 0) $display("UNKNOWN %s: outputs %b", when, outputs);
    else if (outputs !== ResetOutputs) begin
      mismatches++;
      $display("MISMATCH %s: outputs %b, reset value %b", when, outputs, ResetOutputs);
    end
  endtask

  always #(PeriodNs / 2) if (clock_on) clk = ~clk;

  initial begin
    // power-up: EN and CLK unknown, then EN low with CLK still unknown
    en = 1'bx;
    clk = 1'bx;
    clock_on = 1'b0;
    #10 en = 1'b0;
    #(SettleNs) check("EN low with CLK unknown");

    // CLK starts while EN is held low
    #(100.0 - $realtime);
    clk = 1'b0;
    clock_on = 1'b1;
    #1000 check("EN held low with CLK running");

    // EN rises 50 ns before a rising edge, counts that many edges and falls
    for (int edge_count = 0; edge_count <= LastEdge; edge_count++) begin
      for (int offset = 0; offset < Offsets; offset++) begin
        @(negedge clk);
        en = 1'b1;
        if (edge_count == 0) #(offset_ns(offset) / 4);
        else begin
          repeat (edge_count) @(posedge clk);
          #(offset_ns(offset));
        end
        en = 1'b0;
        #(SettleNs);
        check($sformatf("EN low %0.0f ns after edge %0d", offset_ns(offset), edge_count));
        #(3 * PeriodNs);
        check($sformatf("3 periods after EN low at edge %0d", edge_count));
      end
    end

    // EN low with CLK stopped high and low
    for (int level = 0; level < 2; level++) begin
      @(negedge clk);
      en = 1'b1;
      repeat (20) @(posedge clk);
      if (level == 0) @(negedge clk);
      #10 clock_on = 1'b0;
      #200 en = 1'b0;
      #(SettleNs) check($sformatf("EN low with CLK stopped at %0d", clk));
      #1000 check($sformatf("EN held low with CLK stopped at %0d", clk));
      clock_on = 1'b1;
    end

    $display("checks = %0d", checks);
    $display("reset_mismatches = %0d", mismatches);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
