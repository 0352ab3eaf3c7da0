// ════════════════════════════════════════════════════════════════════════════
//  txc_divide.sv          restoring divider, one quotient bit a cycle
// ════════════════════════════════════════════════════════════════════════════

module txc_divide #(
  parameter int DIVIDEND_WIDTH = 24,
  parameter int DIVISOR_WIDTH  = 10
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      start,
  input  logic [DIVIDEND_WIDTH-1:0] dividend,
  input  logic [DIVISOR_WIDTH-1:0]  divisor,
  output logic                      done,
  output logic [DIVIDEND_WIDTH-1:0] quotient
);

  localparam int COUNT_WIDTH = $clog2(DIVIDEND_WIDTH + 1);

  logic [DIVISOR_WIDTH-1:0] divisor_q;
  logic [DIVISOR_WIDTH-1:0] remainder;
  logic [COUNT_WIDTH-1:0]   remaining;
  logic [DIVISOR_WIDTH:0]   shifted;
  logic [DIVISOR_WIDTH+1:0] trial;

  assign shifted = {remainder, quotient[DIVIDEND_WIDTH-1]};
  assign trial   = {1'b0, shifted} - {2'b00, divisor_q};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      divisor_q <= '0;
      remainder <= '0;
      remaining <= '0;
      quotient  <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        divisor_q <= divisor;
        remainder <= '0;
        remaining <= COUNT_WIDTH'(DIVIDEND_WIDTH);
        quotient  <= dividend;
      end else if (remaining != 0) begin
        if (!trial[DIVISOR_WIDTH+1]) begin
          remainder <= trial[DIVISOR_WIDTH-1:0];
          quotient  <= {quotient[DIVIDEND_WIDTH-2:0], 1'b1};
        end else begin
          remainder <= shifted[DIVISOR_WIDTH-1:0];
          quotient  <= {quotient[DIVIDEND_WIDTH-2:0], 1'b0};
        end
        remaining <= remaining - 1'b1;
        done      <= remaining == COUNT_WIDTH'(1);
      end
    end

endmodule
