// Chopper phase generator for the bandgap's input, output and load choppers.
// CLK is divided by four into the chopper phase, or PHASE selects a static phase
// while CHOP_EN is low, and two cross-coupled NOR pairs of kit cells turn it into
// non-overlapping input and output phases, the output pair behind a delay chain.
// A wrap counter on the divider holds BYPASS_N low for 128 CLK periods after
// reset and releases it on an edge in the middle of a phase.
module chopgen (
  input  logic CLK,
  input  logic RST_N,
  input  logic CHOP_EN,
  input  logic PHASE,
  output logic PI1,
  output logic PI1B,
  output logic PI2,
  output logic PI2B,
  output logic PO1,
  output logic PO1B,
  output logic PO2,
  output logic PO2B,
  output logic BYPASS_N
);

  // Output phases 3.8 ns (fast_hot) to 9.7 ns (slow_cold) behind the input phases.
  // Delays use clkdlybuf4s50_1 because the ss model of the 0.42/0.5 um pfet in
  // dlygate4sd3_1 leaks about 0.65 uA a cell at 125 C.
  localparam int LagCells = 15;

  logic       clock;
  logic [1:0] divider;
  logic [5:0] wraps;
  logic       bypass_done;
  logic       phase_select;
  logic [LagCells:0] lag;

  // Clock buffer
  // The flops take CLK through a buffer, so they see a sharp edge rather than
  // the pin's 2 ns ramp. Without it ngspice at a 1 ns step let the divider skip
  // counts at fast_hot.
  (* keep *) sky130_fd_sc_hd__clkbuf_2 clock_buffer (.A(CLK), .X(clock));

  // Divider
  always_ff @(posedge clock or negedge RST_N) begin
    if (!RST_N) divider <= '0;
    else        divider <= divider + 2'd1;
  end

  // Bypass release
  // The divider wraps at edge 128 after reset, a phase edge, so we count 32 wraps
  // and release on the next edge, which falls in the middle of phase 1.
  always_ff @(posedge clock or negedge RST_N) begin
    if (!RST_N) begin
      wraps       <= '0;
      bypass_done <= 1'b0;
    end else begin
      if (divider == 2'b11 && !wraps[5]) wraps <= wraps + 6'd1;
      if (divider == 2'b00 && wraps[5])  bypass_done <= 1'b1;
    end
  end

  assign BYPASS_N = bypass_done;

  // Phase select
  assign phase_select = CHOP_EN ? divider[1] : PHASE;

  // Input phases
  chopgen_phases input_phases (
    .select  (phase_select),
    .phase1  (PI1),
    .phase1_n(PI1B),
    .phase2  (PI2),
    .phase2_n(PI2B)
  );

  // Output phase lag
  assign lag[0] = phase_select;
  for (genvar i = 0; i < LagCells; i++) begin : lag_chain
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 delay (.A(lag[i]), .X(lag[i + 1]));
  end

  // Output phases
  chopgen_phases output_phases (
    .select  (lag[LagCells]),
    .phase1  (PO1),
    .phase1_n(PO1B),
    .phase2  (PO2),
    .phase2_n(PO2B)
  );

endmodule

// Non-overlapping phase pair with complements
module chopgen_phases (
  input  logic select,
  output logic phase1,
  output logic phase1_n,
  output logic phase2,
  output logic phase2_n
);

  // Dead time 2.3 ns (fast_hot) to 4.9 ns (slow_cold)
  localparam int DeadCells = 7;

  logic select_n;
  logic first;
  logic second;
  logic [DeadCells:0] first_feedback;
  logic [DeadCells:0] second_feedback;

  (* keep *) sky130_fd_sc_hd__inv_1 select_inverter (.A(select), .Y(select_n));

  // Cross-coupled NOR pair
  // Each gate listens to the other phase at the switch gates, after the delay
  // chain, so a phase rises only once the other one has fallen.
  (* keep *) sky130_fd_sc_hd__nor2_1 first_gate (.A(select), .B(second_feedback[DeadCells]), .Y(first));
  (* keep *) sky130_fd_sc_hd__nor2_1 second_gate (.A(select_n), .B(first_feedback[DeadCells]), .Y(second));

  // Switch drivers
  // Phase and complement are driven side by side from the NOR output to keep
  // their skew to one buffer stage.
  (* keep *) sky130_fd_sc_hd__buf_1 first_driver (.A(first), .X(phase1));
  (* keep *) sky130_fd_sc_hd__inv_1 first_driver_n (.A(first), .Y(phase1_n));
  (* keep *) sky130_fd_sc_hd__buf_1 second_driver (.A(second), .X(phase2));
  (* keep *) sky130_fd_sc_hd__inv_1 second_driver_n (.A(second), .Y(phase2_n));

  // Dead-time feedback
  assign first_feedback[0]  = phase1;
  assign second_feedback[0] = phase2;
  for (genvar i = 0; i < DeadCells; i++) begin : dead_time
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 first_cell (.A(first_feedback[i]), .X(first_feedback[i + 1]));
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 second_cell (.A(second_feedback[i]), .X(second_feedback[i + 1]));
  end

endmodule
