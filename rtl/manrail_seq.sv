// Wake-up sequencer of the regulator. EN low clears every register at once, so
// the bias, the core and READY drop together. After EN rises a two-flop
// synchroniser opens a clock gate, and a 7-bit counter on the gated clock walks
// through bias enable, core enable with the start phase, detector release and
// READY. The gate closes again at the READY count, so in steady state only the
// first synchroniser stage and the gate see CLK.

module manrail_seq #(
    parameter int unsigned BiasCount = 1,
    parameter int unsigned CoreCount = 8,
    parameter int unsigned ReleaseCount = 48,
    parameter int unsigned ReadyCount = 80
) (
    input  logic en,
    input  logic clk,
    output logic bias_en,
    output logic bias_en_n,
    output logic core_en,
    output logic core_en_n,
    output logic hold,
    output logic hold_n,
    output logic start,
    output logic start_n,
    output logic ready
);

  logic meta;
  logic awake;
  logic gated_clk;
  logic [6:0] count;
  logic [6:0] count_next;

  // synchroniser
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      meta  <= 1'b0;
      awake <= 1'b0;
    end else begin
      meta  <= 1'b1;
      awake <= meta;
    end
  end

  // counter clock, off while asleep and after READY
  sky130_fd_sc_hd__dlclkp_4 clock_gate (
      .CLK (clk),
      .GATE(awake & ~ready),
      .GCLK(gated_clk)
  );

  assign count_next = count + 7'd1;

  // Outputs are registered from the next count, so each changes on exactly one
  // edge and never glitches into the analog switches.
  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) begin
      count   <= 7'd0;
      bias_en <= 1'b0;
      core_en <= 1'b0;
      start   <= 1'b0;
      ready   <= 1'b0;
    end else begin
      count   <= count_next;
      bias_en <= count_next >= 7'(BiasCount);
      core_en <= count_next >= 7'(CoreCount);
      start   <= count_next >= 7'(CoreCount) && count_next < 7'(ReleaseCount);
      ready   <= count_next >= 7'(ReadyCount);
    end
  end

  // detector hold, set while asleep
  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) hold <= 1'b1;
    else hold <= count_next < 7'(ReleaseCount);
  end

  assign bias_en_n = ~bias_en;
  assign core_en_n = ~core_en;
  assign hold_n    = ~hold;
  assign start_n   = ~start;

endmodule
