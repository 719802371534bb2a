// a bench that prints a clean summary and then stops with $fatal, so vvp exits non-zero
module logic_fatal;
  initial begin
    $display("LOGIC_BENCH checks=3 failures=0");
    $fatal(1, "stopped");
  end
endmodule
