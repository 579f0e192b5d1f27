// Reset test: sequencer and LO outputs known from power-up with the state unknown.
`timescale 1ns / 1fs

module tb_reset;
  localparam real CLOCK_PERIOD = 2.0833333333;  // ns
  localparam real RESET_TIME = 400.0;           // 24 SCLK periods, the ring's 5 clocks and margin
  localparam real END_TIME = 4000.0;
  localparam int SEEDS = 8;
  localparam int MODES = 4;                     // PD low, high, X then low, X then high

  `include "checks.svh"

  logic clk = 1'b0;
  always #(CLOCK_PERIOD / 2) clk = ~clk;

  function automatic bit legal(input logic [5:0] pattern);
    for (int k = 0; k < 6; k++) if (pattern === (6'b000011 << k | 6'b000011 >> (6 - k))) return 1;
    return 0;
  endfunction

  // POWER-UP
  // The sequencer's line starts unknown in every instance, and the ring starts
  // from its own seed. PD is low or high from time zero, or unknown for 1 ns.
  for (genvar mode = 0; mode < MODES; mode++) begin : modes
    for (genvar seed = 0; seed < SEEDS; seed++) begin : seeds
      logic pd;
      wire sleep, ramp_en;
      wire [5:0] lo;
      real out, tail;
      wethex_model #(.RING_SEED(1 + seed + SEEDS * mode), .ANALOG(0)) dut (
          .clk(clk), .pd(pd), .en(6'h3f), .trim(24'h888888),
          .bb0(1.25), .bb1(1.25), .bb2(1.25), .bb3(1.25), .bb4(1.25), .bb5(1.25),
          .out(out), .tail(tail), .sleep(sleep), .ramp_en(ramp_en), .lo(lo));

      initial begin
        pd = (mode < 2) ? mode[0] : 1'bx;
        if (mode >= 2) #1 pd = mode[0];
      end

      initial begin
        #(RESET_TIME);
        check((^{sleep, ramp_en, lo}) !== 1'bx,
              $sformatf("mode %0d seed %0d: SLEEP %b RAMP_EN %b LO %b unknown at the reset time", mode, seed, sleep,
                        ramp_en, lo));
        if (mode[0]) check(sleep === 1'b1 && ramp_en === 1'b0 && lo === 6'b0,
                           $sformatf("PD high, mode %0d seed %0d: SLEEP %b RAMP_EN %b LO %b", mode, seed, sleep, ramp_en, lo));
        else check(sleep === 1'b0 && ramp_en === 1'b1 && legal(lo),
                   $sformatf("PD low, mode %0d seed %0d: SLEEP %b RAMP_EN %b LO %b", mode, seed, sleep, ramp_en, lo));
      end

      always @(sleep or ramp_en or lo)
        if ($realtime >= RESET_TIME)
          check((^{sleep, ramp_en, lo}) !== 1'bx,
                $sformatf("mode %0d seed %0d: SLEEP %b RAMP_EN %b LO %b after reset", mode, seed, sleep, ramp_en, lo));
    end
  end

  // RING FROM EVERY STATE
  // Each of the 64 states is put into the running ring just after a gated clock
  // edge. The ring must be legal within 5 edges and stay legal.
  wire ring_sleep, ring_ramp_en;
  wire [5:0] ring_lo;
  real ring_out, ring_tail;
  wethex_model #(.ANALOG(0)) ring_dut (
      .clk(clk), .pd(1'b0), .en(6'h3f), .trim(24'h888888),
      .bb0(1.25), .bb1(1.25), .bb2(1.25), .bb3(1.25), .bb4(1.25), .bb5(1.25),
      .out(ring_out), .tail(ring_tail), .sleep(ring_sleep), .ramp_en(ring_ramp_en), .lo(ring_lo));

  int worst_clocks = 0;
  bit ring_done = 0;

  initial begin
    int clocks;
    #(RESET_TIME / 4);
    for (int state = 0; state < 64; state++) begin
      @(posedge ring_dut.gated_clock);
      #0.1 ring_dut.ring = state[5:0];
      #0.1;
      clocks = 0;
      while (!legal(ring_lo) && clocks < 8) begin
        @(posedge ring_dut.gated_clock);
        #0.1 clocks++;
      end
      check(clocks <= 5, $sformatf("ring from %b: LO %b after %0d clocks", state[5:0], ring_lo, clocks));
      if (clocks > worst_clocks) worst_clocks = clocks;
      repeat (6) begin
        @(posedge ring_dut.gated_clock);
        #0.1 check(legal(ring_lo), $sformatf("ring from %b left the legal pattern: %b", state[5:0], ring_lo));
      end
    end
    $display("ring: legal from every state within %0d clocks", worst_clocks);
    ring_done = 1;
  end

  // END
  // The run ends when the ring has been through every state, and no later than END_TIME.
  initial begin
    fork
      wait (ring_done);
      #(END_TIME);
    join_any
    check(ring_done, "the ring enumeration did not finish");
    check($realtime >= RESET_TIME + 100, "the run ended before the outputs were watched after reset");
    $display("reset checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
