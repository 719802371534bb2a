// trim register whose LATCH edge also shifts, for the logic bench's tests
module trim_reg (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       SDI,
    input  logic       LATCH,
    output logic       SDO,
    output logic [4:0] TRIM
);

  localparam logic [4:0] RESET_CODE = 5'd14;

  logic [4:0] shift;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      shift <= '0;
      TRIM  <= RESET_CODE;
    end else begin
      if (LATCH) TRIM <= shift;
      shift <= {shift[3:0], SDI};
    end
  end

  assign SDO = shift[4];

endmodule
