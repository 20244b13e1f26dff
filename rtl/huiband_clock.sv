// Triangle clock divider
`timescale 1ns / 1ps
module huiband_clock (
    input  logic clk,
    input  logic rst_n,
    input  logic range_b,
    output logic triclk
);

  logic [3:0] count;
  logic [3:0] mask;
  logic [3:0] quarter;
  logic [3:0] half;
  logic [3:0] next;
  logic [3:0] phase;

  // period is 16 clocks in range A, 4 in range B
  assign mask    = range_b ? 4'd3 : 4'd15;
  assign quarter = range_b ? 4'd1 : 4'd4;
  assign half    = range_b ? 4'd2 : 4'd8;
  assign next    = (count + 4'd1) & mask;

  // Phase zero is the rising TRICLK edge, where the triangle is lowest. The count starts a
  // quarter period behind the phase, so the triangle, precharged to its mean, rises first.
  assign phase = (next + quarter) & mask;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count  <= 4'd15;
      triclk <= 1'b0;
    end else begin
      count  <= next;
      triclk <= phase < half;
    end
  end

endmodule
