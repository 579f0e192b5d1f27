`timescale 1ns / 1ps

module tb_seq;
  localparam real PERIOD = 12.5;  // SCLK at 80 MHz
  localparam int SMALL = 12;  // line length of the instance that is started from every state
  localparam real WATCHDOG_NS = 2.0e6;

  initial $timeformat(-9, 2, " ns", 12);
  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %t: %s", $time, what);
    end
  endtask

  // WATCHDOG
  // A stuck SLEEP must end the run as a failure, not hang it.
  initial begin
    #(WATCHDOG_NS);
    $display("FAIL: watchdog at %t, %0d passed, %0d failed", $time, passed, failed);
    $fatal(1, "sequencer bench hung");
  end

  // SEQUENCER WITH ITS OWN LENGTH
  // Both instances gate their clock with SLEEP, as the clock gate in logen does.
  logic clock_raw = 1'b0;
  logic pd = 1'b1;  // high from time zero, so the line starts unknown
  wire sleep;
  wire ramp_en;
  wire sclk = clock_raw & ~sleep;
  always #(PERIOD / 2) clock_raw = ~clock_raw;

  seq dut (.CLK(sclk), .PD(pd), .SLEEP(sleep), .RAMP_EN(ramp_en));
  localparam int STAGES = 24;  // must equal the default of seq, checked at time zero

  // SHORT INSTANCE
  logic small_clock_raw = 1'b0;
  logic small_pd = 1'b1;
  wire small_sleep;
  wire small_ramp_en;
  wire small_sclk = small_clock_raw & ~small_sleep;
  always #(PERIOD / 2) small_clock_raw = ~small_clock_raw;

  seq #(.STAGES(SMALL)) short_line (.CLK(small_sclk), .PD(small_pd), .SLEEP(small_sleep), .RAMP_EN(small_ramp_en));

  // RAMP_EN AT EVERY CHANGE
  always @(pd or ramp_en) #0.001 check(ramp_en === ~pd, $sformatf("RAMP_EN %b with PD %b", ramp_en, pd));
  always @(small_pd or small_ramp_en)
    #0.001 check(small_ramp_en === ~small_pd, $sformatf("short line: RAMP_EN %b with PD %b", small_ramp_en, small_pd));

  // SLEEP RISES AND CLOCKS
  int rises = 0;
  int small_rises = 0;
  int clocks = 0;
  int small_clocks = 0;
  always @(sleep) if (sleep === 1'b1) rises++;
  always @(small_sleep) if (small_sleep === 1'b1) small_rises++;
  always @(posedge sclk) clocks++;
  always @(posedge small_sclk) small_clocks++;

  // SLEEP never falls or goes unknown while PD is high and SLEEP was set.
  always @(sleep)
    if (pd === 1'b1 && sleep !== 1'b1 && rises > 0 && !$isunknown(pd))
      check(1'b0, $sformatf("SLEEP left high with PD high (%b)", sleep));

  // No X may reach an output once the line has resolved.
  bit resolved = 1'b0;
  always @(sleep or ramp_en)
    if (resolved && (^{sleep, ramp_en}) === 1'bx) check(1'b0, $sformatf("X on an output after the line resolved: SLEEP %b RAMP_EN %b", sleep, ramp_en));

  // Clocks from a start state to SLEEP: the highest one must shift to the end.
  function automatic int expected_clocks(input logic [63:0] state, input int length);
    for (int bit_index = length - 1; bit_index >= 0; bit_index--)
      if (state[bit_index]) return length - 1 - bit_index;
    return length;
  endfunction

  // Waits for SLEEP with a bound, so a stuck line fails here.
  task automatic wait_sleep(input int limit_clocks, output bit reached);
    reached = 1'b0;
    fork
      begin
        wait (sleep === 1'b1);
        reached = 1'b1;
      end
      #(limit_clocks * PERIOD);
    join_any
    disable fork;
  endtask

  task automatic wait_small_sleep(input int limit_clocks, output bit reached);
    reached = 1'b0;
    fork
      begin
        wait (small_sleep === 1'b1);
        reached = 1'b1;
      end
      #(limit_clocks * PERIOD);
    join_any
    disable fork;
  endtask

  // One PD-high period that starts from a given state of the line.
  task automatic start_from(input logic [STAGES-1:0] state, input string what);
    bit reached;
    pd = 1'b0;
    #(2.3 * PERIOD);
    @(negedge clock_raw);  // away from the rising edge, so the state is not written in a race with it
    rises = 0;
    pd = 1'b1;
    dut.delay = state;
    clocks = 0;
    wait_sleep(STAGES + 2, reached);
    check(reached, $sformatf("%s: SLEEP reached from %h", what, state));
    check(clocks == expected_clocks(64'(state), STAGES),
          $sformatf("%s: %0d clocks to SLEEP from %h, expected %0d", what, clocks, state,
                    expected_clocks(64'(state), STAGES)));
    #(3 * PERIOD);
    check(rises == 1, $sformatf("%s: SLEEP rose %0d times in one PD-high period", what, rises));
  endtask

  bit reached;
  realtime pd_rise;
  realtime delay_ns;
  int seed = 20240611;
  logic [STAGES-1:0] state;

  initial begin
    // PD HIGH FROM TIME ZERO
    if ($bits(dut.delay) != STAGES) $fatal(1, "the bench expects %0d stages, seq has %0d", STAGES, $bits(dut.delay));
    #0.5;
    check($isunknown(sleep), "SLEEP is unknown before the line has filled");
    wait_sleep(STAGES + 2, reached);
    check(reached, "SLEEP resolves with PD high from time zero");
    check(rises == 1, $sformatf("SLEEP rose %0d times from time zero", rises));
    check(!$isunknown(dut.delay), "every stage is known once SLEEP is set");
    resolved = 1'b1;
    #(5 * PERIOD);
    check(sleep === 1'b1 && clocks <= STAGES + 1, $sformatf("SLEEP holds, %0d clocks", clocks));
    wait_small_sleep(SMALL + 2, reached);
    check(reached, "short line resolves with PD high from time zero");

    // ASYNCHRONOUS CLEAR WITH THE CLOCK STOPPED
    pd = 1'b0;
    #0.1;
    check(sleep === 1'b0, "PD low clears SLEEP without a clock");

    // FULL DELAY AFTER A LONG BURST
    #(1000.0 + 4.1);
    rises = 0;
    pd = 1'b1;
    pd_rise = $realtime;
    #0.1;
    check(sleep === 1'b0, "SLEEP stays low as PD rises");
    wait_sleep(STAGES + 2, reached);
    delay_ns = $realtime - pd_rise;
    check(reached && delay_ns > (STAGES - 1) * PERIOD && delay_ns <= STAGES * PERIOD,
          $sformatf("long burst: SLEEP %0.2f ns after PD rose, %0d clocks of %0.1f ns", delay_ns, STAGES, PERIOD));
    #(500.0);
    check(sleep === 1'b1 && rises == 1, $sformatf("SLEEP holds and rose %0d times", rises));

    // SHORT BURST INSIDE THE DELAY
    pd = 1'b0;
    #(200.0 + 2.7);
    rises = 0;
    pd = 1'b1;
    #((STAGES - 4) * PERIOD);
    check(sleep === 1'b0, "SLEEP still low four clocks before the end of the delay");
    pd = 1'b0;
    #(30.0);
    check(rises == 0, "no SLEEP in a PD-high period shorter than the delay");
    rises = 0;
    pd = 1'b1;
    pd_rise = $realtime;
    wait_sleep(STAGES + 2, reached);
    delay_ns = $realtime - pd_rise;
    check(reached && delay_ns > (STAGES - 1) * PERIOD && delay_ns <= STAGES * PERIOD,
          $sformatf("30 ns burst: SLEEP %0.2f ns after PD rose", delay_ns));
    #(3 * PERIOD);
    check(rises == 1, $sformatf("30 ns burst: SLEEP rose %0d times", rises));

    // CHOSEN START STATES
    start_from('0, "all zeros");
    start_from('1, "all ones");
    for (int position = 0; position < STAGES; position++) begin
      start_from(STAGES'(1) << position, $sformatf("single one at %0d", position));
      start_from(~(STAGES'(1) << position), $sformatf("single zero at %0d", position));
    end
    for (int k = 0; k < STAGES; k++) state[k] = k % 2;
    start_from(state, "alternating");
    start_from(~state, "alternating, inverted");
    for (int sample = 0; sample < 64; sample++) begin
      for (int k = 0; k < STAGES; k++) state[k] = $random(seed) & 1;
      start_from(state, $sformatf("random %0d", sample));
    end

    // EVERY START STATE OF THE SHORT LINE
    for (int start = 0; start < (1 << SMALL); start++) begin
      small_pd = 1'b0;
      #(2.3 * PERIOD);
      @(negedge small_clock_raw);
      small_rises = 0;
      small_pd = 1'b1;
      short_line.delay = start[SMALL-1:0];
      small_clocks = 0;
      wait_small_sleep(SMALL + 2, reached);
      check(reached && small_clocks == expected_clocks(64'(start), SMALL),
            $sformatf("short line from %h: %0d clocks to SLEEP, expected %0d", start, small_clocks,
                      expected_clocks(64'(start), SMALL)));
      #(2 * PERIOD);
      check(small_rises == 1 && small_sleep === 1'b1,
            $sformatf("short line from %h: SLEEP rose %0d times", start, small_rises));
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sequencer bench failed");
    $finish;
  end
endmodule
