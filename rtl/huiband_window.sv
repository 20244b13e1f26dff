// Spike window counters
`timescale 1ns / 1ps
module huiband_window (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        spike,
    output logic [12:0] count,
    output logic        valid
);

  localparam int HALF_WINDOW = 640;
  localparam logic [12:0] FULL = 13'h1fff;

  // spike-clocked Gray counter
  logic [2:0] gray;
  logic [2:0] spike_bin;

  assign spike_bin = {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};

  always_ff @(posedge spike or negedge rst_n) begin
    if (!rst_n) gray <= 3'd0;
    else begin
      logic [2:0] bin_next;
      bin_next = spike_bin + 3'd1;
      gray <= bin_next ^ (bin_next >> 1);
    end
  end

  // two-flop synchroniser into CLK
  logic [2:0] sync_first;
  logic [2:0] sync_gray;
  logic [2:0] sync_bin;
  logic [2:0] prev_bin;
  logic [2:0] steps;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_first <= 3'd0;
      sync_gray  <= 3'd0;
      prev_bin   <= 3'd0;
    end else begin
      sync_first <= gray;
      sync_gray  <= sync_first;
      prev_bin   <= sync_bin;
    end
  end

  assign sync_bin = {sync_gray[2], sync_gray[2] ^ sync_gray[1],
                     sync_gray[2] ^ sync_gray[1] ^ sync_gray[0]};
  assign steps = sync_bin - prev_bin;

  // staggered window counters
  logic [9:0]  tick;
  logic        which;
  logic        primed;
  logic [12:0] even_total;
  logic [12:0] odd_total;
  logic        boundary;

  assign boundary = (tick == HALF_WINDOW - 1);

  function automatic logic [12:0] saturate_add(input logic [12:0] total, input logic [2:0] add);
    logic [13:0] sum;
    sum = {1'b0, total} + {11'd0, add};
    return sum[13] ? FULL : sum[12:0];
  endfunction

  // Each boundary hands over the counter that has run two half windows and restarts it.
  // The first boundary has seen only one half window, so VALID waits for the second.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick       <= 10'd0;
      which      <= 1'b0;
      primed     <= 1'b0;
      even_total <= 13'd0;
      odd_total  <= 13'd0;
      count      <= 13'd0;
      valid      <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (boundary) begin
        tick  <= 10'd0;
        which <= ~which;
        if (which) begin
          count      <= saturate_add(even_total, steps);
          even_total <= 13'd0;
          odd_total  <= saturate_add(odd_total, steps);
          valid      <= 1'b1;
        end else begin
          count      <= saturate_add(odd_total, steps);
          odd_total  <= 13'd0;
          even_total <= saturate_add(even_total, steps);
          valid      <= primed;
          primed     <= 1'b1;
        end
      end else begin
        tick       <= tick + 10'd1;
        even_total <= saturate_add(even_total, steps);
        odd_total  <= saturate_add(odd_total, steps);
      end
    end
  end

endmodule
