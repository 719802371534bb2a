`timescale 1ns / 1ps

// RESET_CODE comes from the runner, which reads it from the RTL, so the gate netlist is held to it too

module trim_reg_reset_tb;

  localparam real PERIOD = 100.0;

  int checks = 0;
  int unknowns = 0;
  int failures = 0;
  int seed = 11;

  // clock stopped, with SDI unknown and LATCH floating
  logic stopped_clk = 1'b0;
  logic stopped_rst_n = 1'bx;
  logic stopped_sdo;
  logic [4:0] stopped_trim;

  trim_reg stopped (
      .CLK(stopped_clk),
      .RST_N(stopped_rst_n),
      .SDI(1'bx),
      .LATCH(1'bz),
      .SDO(stopped_sdo),
      .TRIM(stopped_trim)
  );

  // clock running with random data and LATCH
  logic running_clk = 1'b0;
  logic running_rst_n = 1'b1;
  logic running_sdi = 1'b0;
  logic running_latch = 1'b0;
  logic running_sdo;
  logic [4:0] running_trim;

  trim_reg running (
      .CLK(running_clk),
      .RST_N(running_rst_n),
      .SDI(running_sdi),
      .LATCH(running_latch),
      .SDO(running_sdo),
      .TRIM(running_trim)
  );

  always #(PERIOD / 2) running_clk = ~running_clk;

  always @(negedge running_clk) begin
    running_sdi = $random(seed);
    running_latch = $random(seed);
  end

  task automatic watch(input string where, input logic [4:0] trim, input logic sdo);
    for (int position = 0; position < 5; position++) begin
      checks++;
      if (trim[position] === 1'bx || trim[position] === 1'bz) begin
        unknowns++;
        $display("UNKNOWN at %0t ns: %s TRIM[%0d] is %b", $time, where, position, trim[position]);
      end
    end
    checks++;
    if (sdo === 1'bx || sdo === 1'bz) begin
      unknowns++;
      $display("UNKNOWN at %0t ns: %s SDO is %b", $time, where, sdo);
    end
  endtask

  task automatic expect_reset(input string where, input logic [4:0] trim, input logic sdo);
    watch(where, trim, sdo);
    if (trim !== `RESET_CODE || sdo !== 1'b0) begin
      failures++;
      $display("FAIL at %0t ns: %s TRIM %b SDO %b, expected %b and 0", $time, where, trim, sdo,
               `RESET_CODE);
    end
  endtask

  // clock stopped
  initial begin
    #10 stopped_rst_n = 1'b0;
    #1 expect_reset("stopped clock, reset asserted", stopped_trim, stopped_sdo);
    #500 expect_reset("stopped clock, reset held", stopped_trim, stopped_sdo);
    stopped_rst_n = 1'b1;
    #1 expect_reset("stopped clock, reset released", stopped_trim, stopped_sdo);
    #1000 expect_reset("stopped clock, long after release", stopped_trim, stopped_sdo);
  end

  // clock running: reset asserted between edges, held over three edges, released between edges
  initial begin
    #(1.3 * PERIOD) running_rst_n = 1'b0;
    #1 expect_reset("running clock, reset asserted", running_trim, running_sdo);
    repeat (3) begin
      @(posedge running_clk);
      #1 expect_reset("running clock, edge in reset", running_trim, running_sdo);
    end
    #(PERIOD / 4) running_rst_n = 1'b1;
    #1 expect_reset("running clock, reset released", running_trim, running_sdo);
    repeat (20) begin
      @(posedge running_clk);
      #1 watch("running clock, edge after release", running_trim, running_sdo);
    end
    #PERIOD;
    $display("RESET_TEST checks=%0d unknowns=%0d failures=%0d", checks, unknowns, failures);
    $finish;
  end

endmodule
