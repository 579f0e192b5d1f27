// CHECK COUNT
// Included inside a bench module: every check counts, and a failed one is printed with its time.
initial $timeformat(-9, 3, " ns", 12);
int failures = 0;
int checks = 0;

task automatic check(input bit condition, input string what);
  checks++;
  if (!condition) begin
    failures++;
    $display("FAIL at %t: %s", $realtime, what);
  end
endtask
