// Channel logic top
`timescale 1ns / 1ps
module huiband_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        range_b,
    input  logic        spike,
    output logic        triclk,
    output logic        valid,
    output logic [12:0] count
);

  huiband_clock clock_divider (
      .clk    (clk),
      .rst_n  (rst_n),
      .range_b(range_b),
      .triclk (triclk)
  );

  huiband_window window_counters (
      .clk  (clk),
      .rst_n(rst_n),
      .spike(spike),
      .count(count),
      .valid(valid)
  );

endmodule
