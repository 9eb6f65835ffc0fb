int passed = 0;
int failed = 0;

task automatic check(input bit condition, input string what);
  if (condition)
    passed++;
  else begin
    failed++;
    $display("fail: %s", what);
  end
endtask

task automatic conclude;
  if (failed != 0)
    $fatal(1, "%0d checks failed", failed);
  $finish;
endtask

// the summary comes last, after the message of $fatal
final
  $display("%0d passed, %0d failed", passed, failed);
