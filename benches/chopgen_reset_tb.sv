// Reset test of the phase generator: no output may be unknown once RST_N is asserted
`timescale 1ns / 1ps

module chopgen_reset_tb;
  parameter int DelayCells = 4;

  localparam real Period = 500.0;
  // Every path from an input to an output is under 3 ns at tt, so 20 ns is settled.
  localparam real Settle = 20.0;
  localparam real Grid = 0.5;

  // Every input starts unknown
  logic CLK;
  logic RST_N;
  logic CHOP_EN;
  logic PHASE;
  wire  PI1, PI1B, PI2, PI2B, PO1, PO1B, PO2, PO2B, BYPASS_N;

  chopgen dut (.*);

  `include "chopgen_delays.svh"

  wire [8:0] outputs = {PI1, PI1B, PI2, PI2B, PO1, PO1B, PO2, PO2B, BYPASS_N};

  int unknown = 0;
  bit watching = 1'b0;

  task automatic look();
    for (int bit_index = 0; bit_index < 9; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
        unknown++;
        if (unknown <= 20) $display("UNKNOWN at %t: outputs = %b", $realtime, outputs);
      end
  endtask

  // Every change and a fine grid, once the reset has had its effect
  always @(outputs) if (watching) look();
  always #(Grid) if (watching) look();

  // Clock, unknown until it starts
  bit clock_enable = 1'b0;
  always #(Period / 2) if (clock_enable) CLK = (CLK === 1'b1) ? 1'b0 : 1'b1;

  initial begin
    $timeformat(-9, 3, " ns", 12);

    // Reset from unknown, with CLK still unknown
    // PHASE is not needed while chopping and stays unknown until the static phases.
    #50 RST_N = 1'b0;
    CHOP_EN = 1'b1;
    #(Settle) watching = 1'b1;
    #(2 * Period) clock_enable = 1'b1;
    #(10 * Period);

    // Release, chop past the bypass release, then static phases
    RST_N = 1'b1;
    #(150 * Period);
    PHASE = 1'b0;
    CHOP_EN = 1'b0;
    #(4 * Period) PHASE = 1'b1;
    #(4 * Period) CHOP_EN = 1'b1;
    #(4 * Period);

    // Reset again while chopping, and release
    RST_N = 1'b0;
    #(10 * Period) RST_N = 1'b1;
    #(10 * Period);

    watching = 1'b0;
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
