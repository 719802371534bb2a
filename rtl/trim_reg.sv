module trim_reg (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       SDI,
    input  logic       LATCH,
    output logic       SDO,
    output logic [4:0] TRIM
);

  // the code that centres the typical corner at 27 C and 0.5 V; benches/trim.py and the make rule
  // for the SPICE benches read this line
  localparam logic [4:0] RESET_CODE = 5'd11;

  logic [4:0] shift;

  // an edge with LATCH high copies what is held and does not shift
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      shift <= '0;
      TRIM  <= RESET_CODE;
    end else if (LATCH) begin
      TRIM <= shift;
    end else begin
      shift <= {shift[3:0], SDI};
    end
  end

  assign SDO = shift[4];

endmodule
