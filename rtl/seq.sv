// Power-down sequencer: RAMP_EN follows PD at once, SLEEP follows it 24 clocks later.
module seq (
    input  logic CLK,
    input  logic PD,
    output logic SLEEP,
    output logic RAMP_EN
);
  localparam int STAGES = 6;  // 6 ticks of 4 clocks, 300 ns at 80 MHz

  logic [1:0] prescale;
  logic [STAGES-1:0] delay;

  // PRESCALER
  always_ff @(posedge CLK or negedge PD)
    if (!PD) prescale <= '0;
    else prescale <= prescale + 2'd1;

  // DELAY LINE
  // It fills with ones, so any state held with PD high ends with SLEEP set.
  always_ff @(posedge CLK or negedge PD)
    if (!PD) delay <= '0;
    else if (&prescale) delay <= {delay[STAGES-2:0], 1'b1};

  assign SLEEP = delay[STAGES-1];
  assign RAMP_EN = ~PD;
endmodule
