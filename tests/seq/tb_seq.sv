// Self-checking testbench of the power-down sequencer.
`timescale 1ns / 10ps

module tb_seq;
  localparam real PERIOD = 12.5;  // SCLK at 80 MHz
  localparam real DELAY_MIN = 250.0;
  localparam real DELAY_MAX = 400.0;

  logic clock_raw = 1'b0;
  logic pd = 1'b1;
  wire sclk;
  wire sleep;
  wire ramp_en;
  int passed = 0;
  int failed = 0;

  // The clock gate in logen stops SCLK while SLEEP is high.
  assign sclk = clock_raw & ~sleep;
  always #(PERIOD / 2) clock_raw = ~clock_raw;

  seq dut (.CLK(sclk), .PD(pd), .SLEEP(sleep), .RAMP_EN(ramp_en));

  // CHECKS
  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic measure_delay(input string what);
    realtime start;
    realtime finish;
    start = $realtime;
    wait (sleep === 1'b1 || $realtime - start > 2 * DELAY_MAX);
    finish = $realtime;
    check(finish - start >= DELAY_MIN && finish - start <= DELAY_MAX,
          $sformatf("%s: SLEEP %0.1f ns after PD rose", what, finish - start));
  endtask

  // No X may reach an output after the first PD low.
  bit watching = 1'b0;
  always @(sclk or sleep or ramp_en)
    if (watching && (^{sleep, ramp_en} === 1'bx)) check(1'b0, "X on an output after reset");

  int seed = 20240611;
  int unsigned draw;

  initial begin
    // RESET FROM UNKNOWN
    #(3.3);
    check($isunknown(sleep), "SLEEP is unknown before the first reset");
    pd = 1'b0;
    #0.1;
    check(sleep === 1'b0, "PD low clears SLEEP at once");
    check(ramp_en === 1'b1, "RAMP_EN rises with PD low");
    watching = 1'b1;

    // FULL DELAY AFTER A LONG BURST
    #(1000.0 + 4.1);
    pd = 1'b1;
    #0.1;
    check(ramp_en === 1'b0, "RAMP_EN falls at once with PD high");
    check(sleep === 1'b0, "SLEEP stays low as PD rises");
    measure_delay("long burst");
    #(500.0);
    check(sleep === 1'b1, "SLEEP holds with the clock stopped");

    // ASYNCHRONOUS CLEAR WITH THE CLOCK STOPPED
    pd = 1'b0;
    #0.1;
    check(sleep === 1'b0, "PD low clears SLEEP without a clock");
    check(ramp_en === 1'b1, "RAMP_EN follows PD low at once");

    // SHORT BURST INSIDE THE DELAY
    #(200.0 + 2.7);
    pd = 1'b1;
    #(220.0);
    check(sleep === 1'b0, "SLEEP still low 220 ns into the delay");
    pd = 1'b0;
    #(30.0);
    pd = 1'b1;
    measure_delay("30 ns burst inside the delay");

    // RANDOM STARTS WITH PD HIGH
    for (int start = 0; start < 8; start++) begin
      pd = 1'b1;
      draw = $random(seed);
      dut.prescale = draw[1:0];
      dut.delay = draw[7:2];
      #(40 * PERIOD);
      check(sleep === 1'b1, $sformatf("random start %0d (state %h) reaches SLEEP", start, draw[7:0]));
      pd = 1'b0;
      #(3 * PERIOD);
      check(sleep === 1'b0, $sformatf("random start %0d clears on PD low", start));
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sequencer bench failed");
    $finish;
  end
endmodule
