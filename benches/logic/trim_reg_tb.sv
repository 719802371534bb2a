`timescale 1ns / 1ps

// RESET_CODE comes from the runner, which reads it from the RTL, so the gate netlist is held to it too

module trim_reg_tb;
  import ledgelowpass_cutoff::*;

  localparam real PERIOD = 100.0;
  localparam int RANDOM_LOADS = 24;

  logic CLK = 1'b0;
  logic RST_N = 1'b1;
  logic SDI = 1'b0;
  logic LATCH = 1'b0;
  logic SDO;
  logic [4:0] TRIM;

  int checks = 0;
  int failures = 0;
  int seed = 7;

  // what the register must hold
  logic [4:0] held = '0;
  logic [4:0] loaded;

  trim_reg dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // more code, more capacitance, lower cutoff, at every corner of the model
  task automatic check_cutoff(input logic [4:0] previous, input logic [4:0] present, input logic [4:0] code_previous,
                              input logic [4:0] code_present);
    for (int corner = 0; corner < CORNERS; corner++) begin
      real old_hz, new_hz;
      bit pass;
      old_hz = cutoff_hz(corner, previous);
      new_hz = cutoff_hz(corner, present);
      if (code_present > code_previous) pass = new_hz < old_hz;
      else if (code_present < code_previous) pass = new_hz > old_hz;
      else pass = new_hz == old_hz;
      check(pass && new_hz > 0.0,
            $sformatf("%s cutoff %.1f Hz at TRIM %b after %.1f Hz at TRIM %b, codes %0d to %0d",
                      corner_name(corner), new_hz, present, old_hz, previous, code_previous, code_present));
    end
  endtask

  // inputs set at the falling edge, outputs read just after the rising one
  task automatic clock_edge(input logic data, input logic latch);
    @(negedge CLK);
    SDI = data;
    LATCH = latch;
    @(posedge CLK);
    #1;
  endtask

  // five bits MSB first, reading back on SDO what was held, then the LATCH edge if asked
  task automatic load(input logic [4:0] code, input bit latch);
    logic [4:0] previous;
    logic [4:0] readback;
    previous = TRIM;

    for (int position = 4; position >= 0; position--) begin
      readback[position] = SDO;
      clock_edge(code[position], 1'b0);
      check(TRIM === previous, $sformatf("TRIM moved to %b while shifting, expected %b", TRIM, previous));
    end
    check(readback === held, $sformatf("SDO read back %b, expected %b", readback, held));
    check(SDO === code[4], $sformatf("SDO is %b after the shifts, expected %b", SDO, code[4]));
    held = code;

    if (latch) begin
      clock_edge(~code[3], 1'b1);
      check(TRIM === code, $sformatf("TRIM is %b after the load, expected %b", TRIM, code));
      check(SDO === code[4], $sformatf("SDO is %b after the LATCH edge, expected %b", SDO, code[4]));
      check_cutoff(previous, TRIM, loaded, code);
      loaded = code;
    end else begin
      check_cutoff(previous, TRIM, loaded, loaded);
    end
  endtask

  // one edge with LATCH high and nothing shifted before it
  task automatic latch_only();
    logic [4:0] previous;
    previous = TRIM;
    clock_edge(~held[3], 1'b1);
    check(TRIM === held, $sformatf("TRIM is %b after a LATCH edge alone, expected %b", TRIM, held));
    check(SDO === held[4], $sformatf("SDO is %b after a LATCH edge alone, expected %b", SDO, held[4]));
    check_cutoff(previous, TRIM, loaded, held);
    loaded = held;
  endtask

  // asserted and released between edges, with one edge in reset
  task automatic reset_between_edges();
    @(negedge CLK);
    #(PERIOD / 4) RST_N = 1'b0;
    #1;
    check(TRIM === `RESET_CODE, $sformatf("TRIM is %b in reset, expected %b", TRIM, `RESET_CODE));
    check(SDO === 1'b0, $sformatf("SDO is %b in reset, expected 0", SDO));
    clock_edge(1'b1, 1'b1);
    check(TRIM === `RESET_CODE, $sformatf("TRIM is %b after an edge in reset", TRIM));
    check(SDO === 1'b0, $sformatf("SDO is %b after an edge in reset", SDO));
    #(PERIOD / 4) RST_N = 1'b1;
    held = '0;
    loaded = `RESET_CODE;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    reset_between_edges();

    // ends of the range, the reset code, and codes that differ in every bit
    load(5'd0, 1);
    load(5'd31, 1);
    load(`RESET_CODE, 1);
    load(5'd1, 1);
    load(5'd30, 1);
    load(5'd21, 1);
    load(5'd10, 1);
    load(5'd16, 1);
    load(5'd15, 1);
    load(5'd15, 1);

    // shifted without LATCH, so TRIM holds, then latched on its own
    load(5'd27, 0);
    load(5'd4, 0);
    latch_only();

    for (int count = 0; count < RANDOM_LOADS; count++) load($random(seed), 1);

    // a reset in the middle of a session, then a load from it
    reset_between_edges();
    load(5'd0, 1);
    load(`RESET_CODE, 1);

    $display("LOGIC_BENCH checks=%0d failures=%0d", checks, failures);
    $finish;
  end

  initial begin
    #(PERIOD * 2000);
    $display("LOGIC_BENCH stopped by its watchdog");
    $finish;
  end

endmodule
