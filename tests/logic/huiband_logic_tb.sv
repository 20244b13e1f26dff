// Channel logic testbench
`timescale 1ns / 1ps
module huiband_logic_tb;

  localparam real CLOCK_NS = 15625.0;
  localparam int HALF_WINDOW = 640;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        range_b = 1'b0;
  logic        spike = 1'b0;
  logic        triclk;
  logic        valid;
  logic [12:0] count;

  int failures = 0;
  int unknowns = 0;
  int windows = 0;
  int checked = 0;
  int seed = 7;

  huiband_logic dut (.*);

  always #(CLOCK_NS / 2) clk = ~clk;

  // reference spike record, by time
  real spike_times[$];

  task automatic fire();
    spike = 1'b1;
    spike_times.push_back($realtime);
    #200;
    spike = 1'b0;
  endtask

  // count the recorded spikes in a window, and those close its edges
  task automatic tally(input real opening, input real closing, output int counted, output int close);
    real margin;
    margin = 3.5 * CLOCK_NS;
    counted = 0;
    close = 0;
    foreach (spike_times[index]) begin
      if (spike_times[index] >= opening && spike_times[index] < closing) counted++;
      if ((spike_times[index] > opening - margin && spike_times[index] < opening + margin) ||
          (spike_times[index] > closing - margin && spike_times[index] < closing + margin)) close++;
    end
  endtask

  // unknown outputs after reset
  always @(posedge clk) begin
    if ((^{triclk, valid, count}) === 1'bx) begin
      unknowns++;
      if (unknowns < 5) $display("unknown output at %0t ns: triclk %b valid %b count %b",
                                 $time, triclk, valid, count);
    end
  end

  // window counts against the reference
  real release_time;
  always @(posedge clk) begin
    if (valid) begin
      int counted, close, expected;
      real closing, opening;
      windows++;
      checked++;
      closing = release_time + (windows + 1) * HALF_WINDOW * CLOCK_NS;
      opening = closing - 2 * HALF_WINDOW * CLOCK_NS;
      tally(opening, closing, counted, close);
      expected = counted > 8191 ? 8191 : counted;
      if ((^count) === 1'bx || count > expected + close || count + close < expected) begin
        failures++;
        $display("FAIL window %0d: count %0d, expected %0d within %0d", windows, count, expected, close);
      end else begin
        $display("window %0d: count %0d, expected %0d within %0d", windows, count, expected, close);
      end
    end
  end

  // triangle clock against its phases
  int phase_checks = 0;
  task automatic check_clock(input int period);
    int phase;
    int rising_seen;
    rising_seen = 0;
    @(posedge triclk);
    for (int cycle = 0; cycle < 4 * period; cycle++) begin
      phase = cycle % period;
      #1;
      if (triclk !== (phase < period / 2)) begin
        failures++;
        $display("FAIL clock phase %0d of %0d: triclk %b", phase, period, triclk);
      end
      phase_checks++;
      @(posedge clk);
    end
  endtask

  // opening phase after release: TRICLK high for a quarter period
  task automatic check_release(input int period);
    int high;
    high = 0;
    @(posedge clk);
    #1;
    while (triclk === 1'b1) begin
      high++;
      @(posedge clk);
      #1;
    end
    if (high != period / 4) begin
      failures++;
      $display("FAIL opening TRICLK phase %0d clocks, expected %0d", high, period / 4);
    end
  endtask

  task automatic spikes_for(input real duration, input int mean_gap_ns, input int spread_ns);
    real stop;
    stop = $realtime + duration;
    while ($realtime < stop) begin
      #($urandom(seed) % spread_ns + mean_gap_ns - spread_ns / 2);
      fire();
    end
  endtask

  task automatic restart(input logic band_b);
    spike_times.delete();
    windows = 0;
    rst_n = 1'b0;
    range_b = band_b;
    #(3.3 * CLOCK_NS);
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  // The host asserts reset from power-up, so every output must be known from the first clock.
  initial begin
    #1 rst_n = 1'b0;
    $display("logic bench: reset held");
    #(2.7 * CLOCK_NS);

    // range A: release phase, clock phases, a spike rate close full scale
    $display("logic bench: range A");
    restart(1'b0);
    fork
      check_release(16);
      spikes_for(45e6, 21000, 30000);
    join_any
    check_clock(16);
    wait fork;

    // range B: faster spikes, above the clock rate
    $display("logic bench: range B");
    restart(1'b1);
    fork
      check_release(4);
      spikes_for(45e6, 5300, 3000);
    join_any
    check_clock(4);
    wait fork;

    // saturation: over 8191 spikes a window
    $display("logic bench: saturation");
    restart(1'b1);
    spikes_for(42e6, 2200, 400);

    // silence reads zero
    $display("logic bench: silence");
    restart(1'b0);
    #(45e6);

    $display("logic bench: %0d windows checked, %0d clock phases checked", checked, phase_checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
