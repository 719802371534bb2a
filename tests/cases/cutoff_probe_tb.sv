// prints the generated model's cutoff at a few corners and codes
module cutoff_probe_tb;
  import ledgelowpass_cutoff::*;
  initial begin
    $display("corners %0d", CORNERS);
    $display("%s 0 %.2f", corner_name(0), cutoff_hz(0, 5'd0));
    $display("%s 31 %.2f", corner_name(1), cutoff_hz(1, 5'd31));
    $display("%s 5 %.2f", corner_name(2), cutoff_hz(2, 5'd5));
    $display("unknown %.2f", cutoff_hz(0, 5'b0x000));
    $display("beyond %.2f", cutoff_hz(3, 5'd0));
  end
endmodule
