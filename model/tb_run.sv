// Free-running bench that drives the model like the trim fixture and writes its output.
`timescale 1ns / 1fs

module tb_run;
  localparam real CLOCK_PERIOD = 2.0833333333;  // ns
  localparam real BASEBAND = 10e6;
  localparam real VCM = 1.25;
  localparam real AMPLITUDE = 0.125;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic [5:0] en = 6'h3f;
  logic [23:0] trim = 24'h888888;
  real bb[6];
  real out, tail;
  wire sleep, ramp_en;
  wire [5:0] lo;

  wethex_model dut (.clk(clk), .pd(pd), .en(en), .trim(trim),
                    .bb0(bb[0]), .bb1(bb[1]), .bb2(bb[2]), .bb3(bb[3]), .bb4(bb[4]), .bb5(bb[5]),
                    .out(out), .tail(tail), .sleep(sleep), .ramp_en(ramp_en), .lo(lo));

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // BASEBAND
  // BB[k] = VCM + a cos(2 pi fBB t + 60k deg), taken at the middle of each model step
  real amplitude = AMPLITUDE;
  initial begin
    real step, now;
    wait (dut.loaded);
    step = dut.time_step * 1e9;
    void'($value$plusargs("amplitude=%f", amplitude));
    #(step / 2);
    forever begin
      now = ($realtime + step / 2) * 1e-9;
      for (int k = 0; k < 6; k++) bb[k] = VCM + amplitude * $cos(2 * PI * BASEBAND * now + PI / 3 * k);
      #(step);
    end
  end

  // SCHEDULE
  // Lines of "time_ns en trim" in hexadecimal set the enables and codes from that time on.
  task automatic play(input string file);
    int handle, count;
    real at;
    int unsigned enables, codes;
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "tb_run: cannot open schedule %s", file);
    forever begin
      count = $fscanf(handle, " %f %h %h", at, enables, codes);
      if (count <= 0) break;
      if (count != 3) $fatal(1, "tb_run: garbled line in schedule %s", file);
      if (at > $realtime) #(at - $realtime);
      en = enables[5:0];
      trim = codes[23:0];
    end
    $fclose(handle);
  endtask

  // RUN
  initial begin
    string file;
    real stop_ns, start_ns;
    int handle;
    int unsigned value;
    for (int k = 0; k < 6; k++) bb[k] = VCM;
    if ($value$plusargs("trim=%h", value)) trim = value[23:0];
    if ($value$plusargs("en=%h", value)) en = value[5:0];
    if (!$value$plusargs("stop=%f", stop_ns)) stop_ns = 300;
    if (!$value$plusargs("start=%f", start_ns)) start_ns = 0;
    if (!$value$plusargs("dump=%s", file)) $fatal(1, "tb_run: no +dump file");
    handle = $fopen(file, "w");
    if (handle == 0) $fatal(1, "tb_run: cannot write %s", file);
    wait (dut.loaded);
    if ($value$plusargs("schedule=%s", file)) fork
      play(file);
    join_none
    fork
      forever begin
        #(dut.time_step * 1e9);
        if ($realtime >= start_ns) $fdisplay(handle, "%.9e %.9e", $realtime * 1e-9, out);
      end
    join_none
    #(stop_ns);
    $fclose(handle);
    $finish;
  end
endmodule
