// a bench that Icarus cannot compile
module logic_syntax_error;
  initial begin
    $display("LOGIC_BENCH checks=3 failures=0")
  end
endmodule
