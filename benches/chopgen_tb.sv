// Self-checking testbench of the phase generator against a model of its divider
`timescale 1ns / 1ps

module chopgen_tb;
  parameter int DelayCells = 4;

  localparam real Period = 500.0;
  localparam int ReleaseEdge = 128;
  // Every path from an input to an output is under 3 ns at tt, so 20 ns is settled.
  localparam real Settle = 20.0;

  logic CLK = 1'b0;
  logic RST_N;
  logic CHOP_EN = 1'b1;
  logic PHASE = 1'b0;
  wire  PI1, PI1B, PI2, PI2B, PO1, PO1B, PO2, PO2B, BYPASS_N;

  chopgen dut (.*);

  `include "chopgen_delays.svh"

  // Clock, held low while clock_enable is clear
  bit clock_enable = 1'b1;
  always #(Period / 2) if (clock_enable || CLK) CLK = ~CLK;

  int failures = 0;
  bit checking = 1'b0;
  bit static_hold = 1'b0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %t: %s", $realtime, what);
  endtask

  // Divider model
  // Rising edges since RST_N rose. divider[0] is high, giving phase 2, after edges 1 and 2 of every four.
  int edges = 0;
  realtime clock_rise = 0.0;
  realtime window_start = 0.0;
  realtime mode_change = 0.0;

  always @(posedge CLK) begin
    clock_rise = $realtime;
    if (RST_N === 1'b1) edges++;
  end

  always @(RST_N) edges = 0;

  function automatic logic model_phase();
    return RST_N === 1'b1 && (edges % 4 == 1 || edges % 4 == 2);
  endfunction

  function automatic logic expected_select();
    return CHOP_EN ? model_phase() : PHASE;
  endfunction

  // Steady state
  task automatic check_state();
    logic select;
    logic bypass;
    select = expected_select();
    bypass = RST_N === 1'b1 && edges >= ReleaseEdge;
    if ({PI1, PI1B, PI2, PI2B} !== {~select, select, select, ~select})
      fail($sformatf("PI1 PI1B PI2 PI2B = %b%b%b%b in phase %0d", PI1, PI1B, PI2, PI2B, select + 1));
    if ({PO1, PO1B, PO2, PO2B} !== {~select, select, select, ~select})
      fail($sformatf("PO1 PO1B PO2 PO2B = %b%b%b%b in phase %0d", PO1, PO1B, PO2, PO2B, select + 1));
    if (BYPASS_N !== bypass)
      fail($sformatf("BYPASS_N = %b after %0d rising edges with RST_N = %b", BYPASS_N, edges, RST_N));
  endtask

  // Phase counts
  // Each sample at a falling CLK edge looks back one period. While chopping undisturbed, PI2 must
  // have risen once after edge 1 of four and PI1 once after edge 3, and neither after any other edge.
  int input_1_rises = 0;
  int input_2_rises = 0;
  int last_input_1_edge = -1;

  always @(CHOP_EN, RST_N) begin
    mode_change = $realtime;
    last_input_1_edge = -1;
  end

  function automatic bit chopping();
    return CHOP_EN === 1'b1 && RST_N === 1'b1 && mode_change < window_start;
  endfunction

  always @(posedge PI1) if (checking) begin
    input_1_rises++;
    if (chopping()) begin
      if (last_input_1_edge >= 0 && edges - last_input_1_edge != 4)
        fail($sformatf("PI1 rose %0d periods after its last rise", edges - last_input_1_edge));
      last_input_1_edge = edges;
    end
  end

  always @(posedge PI2) if (checking) input_2_rises++;

  always @(negedge CLK) if (checking) begin
    check_state();
    if (chopping()) begin
      if (input_1_rises != (edges % 4 == 3))
        fail($sformatf("PI1 rose %0d times after rising edge %0d", input_1_rises, edges));
      if (input_2_rises != (edges % 4 == 1))
        fail($sformatf("PI2 rose %0d times after rising edge %0d", input_2_rises, edges));
    end
    input_1_rises = 0;
    input_2_rises = 0;
    window_start = $realtime;
  end

  // Phase order
  int last_rising = 0;

  always @(posedge PI1) if (checking) begin
    if (last_rising == 1) fail("PI1 rose twice without PI2 between");
    last_rising = 1;
  end

  always @(posedge PI2) if (checking) begin
    if (last_rising == 2) fail("PI2 rose twice without PI1 between");
    last_rising = 2;
  end

  // Non-overlap
  always @(PI1, PI2) if (checking && PI1 !== 1'b0 && PI2 !== 1'b0) fail("PI1 and PI2 high together");
  always @(PI1B, PI2B) if (checking && PI1B !== 1'b1 && PI2B !== 1'b1) fail("PI1B and PI2B low together");
  always @(PO1, PO2) if (checking && PO1 !== 1'b0 && PO2 !== 1'b0) fail("PO1 and PO2 high together");
  always @(PO1B, PO2B) if (checking && PO1B !== 1'b1 && PO2B !== 1'b1) fail("PO1B and PO2B low together");

  // Output lag
  // Each output phase has the value of its input phase, so an output edge must find that input edge
  // already made, at an earlier time.
  wire [3:0] input_phases = {PI2B, PI2, PI1B, PI1};
  wire [3:0] output_phases = {PO2B, PO2, PO1B, PO1};

  function automatic string phase_name(input int index);
    case (index)
      0: return "1";
      1: return "1B";
      2: return "2";
      default: return "2B";
    endcase
  endfunction

  for (genvar i = 0; i < 4; i++) begin : lag
    realtime input_edge = -1.0;

    always @(input_phases[i]) input_edge = $realtime;

    always @(output_phases[i]) if (checking) begin
      if (output_phases[i] !== input_phases[i])
        fail($sformatf("PO%s moved to %b before PI%s", phase_name(i), output_phases[i], phase_name(i)));
      else if (input_edge >= $realtime)
        fail($sformatf("PO%s moved together with PI%s", phase_name(i), phase_name(i)));
    end
  end

  // Static modes
  always @(PI1, PI1B, PI2, PI2B, PO1, PO1B, PO2, PO2B)
    if (static_hold) fail("a phase moved with CHOP_EN low and PHASE steady");

  // Bypass
  always @(BYPASS_N) if (checking) begin
    if (BYPASS_N === 1'b1 && RST_N !== 1'b1)
      fail("BYPASS_N rose with RST_N low");
    else if (BYPASS_N === 1'b1 && (edges != ReleaseEdge || clock_rise != $realtime))
      fail($sformatf("BYPASS_N rose after %0d rising edges, not on edge %0d", edges, ReleaseEdge));
    else if (BYPASS_N === 1'b0 && RST_N === 1'b1)
      fail("BYPASS_N fell with RST_N high");
    else if (BYPASS_N !== 1'b0 && BYPASS_N !== 1'b1)
      fail($sformatf("BYPASS_N = %b", BYPASS_N));
  end

  always @(negedge RST_N) if (checking) begin
    #(Settle);
    if (BYPASS_N !== 1'b0) fail("BYPASS_N not low after RST_N fell");
  end

  // Stimulus
  task automatic to_mid_low(input int periods);
    repeat (periods) @(posedge CLK);
    @(negedge CLK) #(Period / 4);
  endtask

  task automatic to_mid_high(input int periods);
    repeat (periods - 1) @(posedge CLK);
    @(posedge CLK) #(Period / 4);
  endtask

  // Outputs must stay put for a number of periods; the stimulus keeps its place against CLK.
  task automatic hold(input int periods);
    #(Settle) static_hold = 1'b1;
    #(periods * Period - 2 * Settle) static_hold = 1'b0;
    #(Settle);
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 12);

    // Reset with the clock running: phase 1, bypass closed
    // The flops clear on the edge of RST_N, which a value given at time 0 would not make.
    #1 RST_N = 1'b0;
    #(Settle) checking = 1'b1;
    to_mid_low(10);

    // Release in mid-low, then chop past the bypass release
    RST_N = 1'b1;
    to_mid_low(140);

    // Reset in phase 2, release in mid-high
    // The first reset comes while the counter's last stage is low and the second while it is high, so
    // a bypass flop that only cleared on that stage's clock would be seen.
    to_mid_high(1);
    while (!model_phase()) to_mid_high(1);
    RST_N = 1'b0;
    to_mid_high(5);
    RST_N = 1'b1;
    to_mid_low(200);

    // Static phases with the clock running, both directions of each switch
    while (!model_phase()) to_mid_low(1);
    CHOP_EN = 1'b0;
    hold(8);
    PHASE = 1'b1;
    hold(8);
    PHASE = 1'b0;
    hold(8);
    CHOP_EN = 1'b1;
    to_mid_low(12);
    while (model_phase()) to_mid_low(1);
    PHASE = 1'b1;
    CHOP_EN = 1'b0;
    hold(8);
    CHOP_EN = 1'b1;
    to_mid_low(12);

    // Static phases in reset with the clock held low, as the DC benches run
    clock_enable = 1'b0;
    #(Period);
    RST_N = 1'b0;
    CHOP_EN = 1'b0;
    PHASE = 1'b0;
    repeat (2) begin
      #(Settle) check_state();
      hold(2);
      PHASE = ~PHASE;
    end
    #(Settle) check_state();
    hold(2);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
