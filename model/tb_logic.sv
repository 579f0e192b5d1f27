// Self-checking bench of the power-down sequence around the real-number model.
`timescale 1ns / 1fs

module tb_logic;
  localparam real CLOCK_PERIOD = 2.0833333333;  // ns
  localparam real SCLK_PERIOD = 12.5;           // ns
  localparam int STAGES = 24;
  localparam real WANTED = 90e6;
  localparam real BASEBAND = 10e6;
  localparam real VCM = 1.25;
  localparam real AMPLITUDE = 0.125;
  localparam real PI = 3.14159265358979;
  localparam real WAKE_LIMIT = 200.0;           // ns from PD falling to within 1 dB of final
  localparam real SETTLED_BURST = 500.0;        // ns of PD low before a wake-up is timed
  localparam real END_TIME = 5800.0;

  `include "checks.svh"

  // DUT
  logic clk = 1'b0;
  logic pd = 1'b1;  // high from time zero
  real bb[6];
  real out, tail;
  wire sleep, ramp_en;
  wire [5:0] lo;

  wethex_model dut (.clk(clk), .pd(pd), .en(6'h3f), .trim(24'h888888),
                    .bb0(bb[0]), .bb1(bb[1]), .bb2(bb[2]), .bb3(bb[3]), .bb4(bb[4]), .bb5(bb[5]),
                    .out(out), .tail(tail), .sleep(sleep), .ramp_en(ramp_en), .lo(lo));

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // BASEBAND AND ENVELOPE
  // The baseband changes and the output is read at the middle of each model step.
  // The envelope is the 90 MHz amplitude over a window of a third of the baseband
  // period, which holds whole cycles of every product on the 30 MHz grid, stamped
  // at the window's centre.
  localparam int WINDOW = 768;  // steps in 100/3 ns at 1/48 of the clock
  real in_phase[WINDOW], quadrature[WINDOW];
  real sum_in_phase = 0.0, sum_quadrature = 0.0;
  real envelope = 0.0, envelope_time = 0.0;
  int filled = 0, slot = 0;
  real step;

  initial begin
    real now;
    for (int k = 0; k < 6; k++) bb[k] = VCM;
    for (int index = 0; index < WINDOW; index++) begin
      in_phase[index] = 0.0;
      quadrature[index] = 0.0;
    end
    wait (dut.loaded);
    step = dut.time_step * 1e9;
    if (WINDOW * step < 33.3 || WINDOW * step > 33.4) $fatal(1, "envelope window is not 100/3 ns");
    #(step / 2);
    forever begin
      now = $realtime * 1e-9;
      for (int k = 0; k < 6; k++) bb[k] = VCM + AMPLITUDE * $cos(2 * PI * BASEBAND * (now + step * 1e-9 / 2) + PI / 3 * k);
      sum_in_phase += out * $cos(2 * PI * WANTED * now) - in_phase[slot];
      sum_quadrature += out * $sin(2 * PI * WANTED * now) - quadrature[slot];
      in_phase[slot] = out * $cos(2 * PI * WANTED * now);
      quadrature[slot] = out * $sin(2 * PI * WANTED * now);
      slot = (slot + 1) % WINDOW;
      if (filled < WINDOW) filled++;
      envelope = 2 * $sqrt(sum_in_phase ** 2 + sum_quadrature ** 2) / WINDOW;
      envelope_time = $realtime - (WINDOW - 1) * step / 2;
      #(step);
    end
  end

  // PD SEQUENCE
  // From time zero: asleep, a burst, a long power-down, a burst, a short PD pulse
  // that ends before SLEEP, PD toggling during the ramp up, and power-down.
  real pd_rise = 0.0, pd_fall = -1.0;

  task automatic pd_at(input real time_ns, input logic level);
    #(time_ns - $realtime);
    pd = level;
  endtask

  initial begin
    pd_at(500, 0);
    pd_at(1500, 1);
    pd_at(3000, 0);
    pd_at(3600, 1);
    pd_at(3700, 0);
    pd_at(4300, 1);
    pd_at(4650, 0);
    pd_at(4700, 1);
    pd_at(4730, 0);
    pd_at(4760, 1);
    pd_at(4790, 0);
    pd_at(5400, 1);
  end

  // RAMP_EN
  always @(pd or ramp_en) #0.001 check(ramp_en === ~pd, $sformatf("RAMP_EN %b with PD %b", ramp_en, pd));

  // SLEEP
  // SLEEP rises on the 24th SCLK edge after PD rises and falls with PD.
  logic sleep_before = 1'bx;
  real tail_zero = -1.0;
  int sleep_rises = 0;

  always @(tail) if (tail <= 0.0 && tail_zero < 0) tail_zero = $realtime;
  always @(posedge ramp_en) tail_zero = -1.0;

  always @(sleep) begin
    if (sleep === 1'b1 && sleep_before === 1'b0) begin
      sleep_rises++;
      check(pd === 1'b1, "SLEEP rose with PD low");
      check($realtime - pd_rise >= STAGES * SCLK_PERIOD - SCLK_PERIOD && $realtime - pd_rise <= STAGES * SCLK_PERIOD + 0.01,
            $sformatf("SLEEP rose %.3f ns after PD, outside %.1f to %.1f ns", $realtime - pd_rise,
                      (STAGES - 1) * SCLK_PERIOD, STAGES * SCLK_PERIOD));
      check(tail_zero >= 0 && tail <= 0.0, $sformatf("SLEEP rose with the tail at %.4f of full, ramp not ended", tail));
      if (tail_zero >= 0) $display("ramp-down ended %.1f ns before SLEEP", $realtime - tail_zero);
      #0.001 check(lo === 6'b0, $sformatf("LO %b while SLEEP is high", lo));
    end
    sleep_before = sleep;
  end

  always @(pd) begin
    if (pd === 1'b1) pd_rise = $realtime;
    if (pd === 1'b0) begin
      // a PD-high period that lasted the full delay must have ended asleep
      check(sleep_before === ($realtime - pd_rise > STAGES * SCLK_PERIOD + 0.01),
            $sformatf("SLEEP %b after PD was high for %.1f ns", sleep_before, $realtime - pd_rise));
      pd_fall = $realtime;
      #0.001 check(sleep === 1'b0, "SLEEP still high after PD fell");
    end
  end

  // LO
  // Forced low while asleep, and legal from 5 clocks after SLEEP falls.
  real sleep_fall = 0.0;
  always @(negedge sleep) sleep_fall = $realtime;

  function automatic bit legal(input logic [5:0] pattern);
    for (int k = 0; k < 6; k++) if (pattern === (6'b000011 << k | 6'b000011 >> (6 - k))) return 1;
    return 0;
  endfunction

  always @(lo) #0.001 if (sleep === 1'b1) check(lo === 6'b0, $sformatf("LO %b while SLEEP is high", lo));
  always @(negedge clk)
    if (sleep === 1'b0 && $realtime - sleep_fall > 6 * CLOCK_PERIOD)
      check(legal(lo), $sformatf("LO %b not legal %.1f ns after SLEEP fell", lo, $realtime - sleep_fall));

  // WAKE-UP
  // Over each PD-low period of at least 500 ns the final amplitude is the last one,
  // and the amplitude must stay within 1 dB of it from 200 ns after PD fell.
  real times[$], amplitudes[$];
  int wakeups = 0;

  always @(envelope)
    if (pd === 1'b0 && envelope_time >= pd_fall && filled == WINDOW) begin
      times.push_back(envelope_time);
      amplitudes.push_back(envelope);
    end

  task automatic time_wakeup;
    real final_amplitude, settled, level;
    if (pd_fall < 0 || $realtime - pd_fall < SETTLED_BURST || amplitudes.size() == 0) begin
      times.delete();
      amplitudes.delete();
      return;
    end
    final_amplitude = amplitudes[amplitudes.size() - 1];
    settled = pd_fall;
    for (int index = 0; index < amplitudes.size(); index++) begin
      level = 20 * $log10((amplitudes[index] + 1e-30) / final_amplitude);
      if (level > 1.0 || level < -1.0) settled = (index + 1 < times.size()) ? times[index + 1] : $realtime;
    end
    wakeups++;
    $display("wake-up from PD falling at %.1f ns: within 1 dB of %.4f V after %.1f ns", pd_fall, final_amplitude,
             settled - pd_fall);
    check(final_amplitude > 0.5, $sformatf("final amplitude %.4f V, the burst never came up", final_amplitude));
    check(settled - pd_fall <= WAKE_LIMIT, $sformatf("wake-up took %.1f ns", settled - pd_fall));
    times.delete();
    amplitudes.delete();
  endtask

  always @(posedge pd) time_wakeup();

  // POWER-DOWN OUTPUT
  always @(posedge sleep) begin
    #200;
    if (sleep === 1'b1) check(out < 1e-3 && out > -1e-3, $sformatf("output %.4g V 200 ns after SLEEP", out));
  end

  // END
  initial begin
    #(END_TIME);
    check(sleep_rises == 3, $sformatf("SLEEP rose %0d times from low, expected 3", sleep_rises));
    check(wakeups == 4, $sformatf("%0d wake-ups timed, expected 4", wakeups));
    $display("sequence checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
