// Behavioural VOUT of the regulator, with the wake-up shape of the transistor runs

`timescale 1ns / 1ps

module regulator_model #(
    parameter real DelayUs = 0.15,
    parameter real RampUs = 0.80,
    parameter real CrestUs = 1.08,
    parameter real PeakV = 1.288,
    parameter real SettleUs = 1.12,
    parameter real TargetV = 1.205,
    parameter real FallNs = 220.0,
    parameter real StepNs = 1.0
) (
    input logic bias_en,
    input logic core_en,
    output real vout
);

  typedef enum {
    Off,
    Waiting,
    Ramping,
    Rising,
    Settling
  } phase_e;

  phase_e phase;
  real enabled_at;
  real ramp_step;
  real crest_step;
  real settle_factor;
  real fall_factor;

  initial begin
    vout = 0.0;
    phase = Off;
    ramp_step = TargetV / (RampUs * 1000.0) * StepNs;
    crest_step = (PeakV - TargetV) / (CrestUs * 1000.0) * StepNs;

    // The decay is timed from the peak to the edge of the 2% band, so the
    // peak must lie outside the band.
    if (PeakV <= 1.02 * TargetV) $fatal(1, "regulator_model: PeakV %f inside the 2%% band", PeakV);
    settle_factor = $exp(-StepNs / (SettleUs * 1000.0 / $ln((PeakV - TargetV) / (0.02 * TargetV))));
    fall_factor = $exp(-StepNs / (FallNs / $ln(10.0)));
  end

  always #(StepNs) begin
    if (bias_en !== 1'b1 || core_en !== 1'b1) begin
      vout  = vout * fall_factor;
      phase = Off;
    end else begin
      case (phase)
        // a second enable ramps from wherever VOUT has fallen to
        Off: begin
          phase = Waiting;
          enabled_at = $realtime;
        end
        Waiting: if ($realtime - enabled_at >= DelayUs * 1000.0) phase = Ramping;
        Ramping: begin
          vout = vout + ramp_step;
          if (vout >= TargetV) phase = Rising;
        end
        Rising: begin
          vout = vout + crest_step;
          if (vout >= PeakV) phase = Settling;
        end
        Settling: vout = TargetV + (vout - TargetV) * settle_factor;
      endcase
    end
  end

endmodule
