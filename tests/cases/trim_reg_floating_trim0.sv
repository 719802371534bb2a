// trim register whose TRIM[0] floats, for the reset test's known count of unknown outputs
module trim_reg (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       SDI,
    input  logic       LATCH,
    output logic       SDO,
    output wire  [4:0] TRIM
);

  localparam logic [4:0] RESET_CODE = 5'd14;

  logic [4:0] shift;
  logic [4:0] code;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      shift <= '0;
      code  <= RESET_CODE;
    end else if (LATCH) begin
      code <= shift;
    end else begin
      shift <= {shift[3:0], SDI};
    end
  end

  assign SDO  = shift[4];
  assign TRIM = {code[4:1], 1'bz};

endmodule
