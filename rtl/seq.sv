// Power-down sequencer that raises SLEEP a fixed number of clocks after PD.
module seq #(
    parameter int STAGES = 24  // SCLK cycles from PD high to SLEEP, 300 ns at 80 MHz
) (
    input  logic CLK,
    input  logic PD,
    output logic SLEEP,
    output logic RAMP_EN
);
  logic [STAGES-1:0] delay;

  // DELAY LINE
  // A plain shift line that fills with ones, so SLEEP resolves from any state
  // (X included) within STAGES clocks once PD is high. A counter or prescaler
  // would feed its own state back and could stay unknown.
  always_ff @(posedge CLK or negedge PD)
    if (!PD) delay <= '0;
    else delay <= {delay[STAGES-2:0], 1'b1};

  assign SLEEP = delay[STAGES-1];
  assign RAMP_EN = ~PD;
endmodule
