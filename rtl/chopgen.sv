// This generator makes the phases of the bandgap's input, output and load choppers from CLK.
// A two-flop Johnson counter divides CLK by four into the chopper phase, which PHASE replaces while
// CHOP_EN is low. Each input phase and its complement come through equal inverters from a NOR and a
// NAND of the phase and a copy four delay cells later, so the delay is the dead time, and the output
// phases are the input phases inverted once more. A ripple counter on the divider holds BYPASS_N low
// up to the 128th rising CLK edge after reset, which falls in the middle of phase 1.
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

  // Dead time 1.1 ns at fast_hot, 1.4 ns at tt and 2.3 ns at slow_cold
  localparam int DelayCells = 4;

  logic [1:0] divider;
  logic [4:0] count;
  logic [5:0] count_clock;
  logic       select;
  logic       select_n;
  logic       first_select;
  logic       second_select_n;
  logic [DelayCells:0] late_chain;
  logic       late;
  logic       first_late_n;
  logic       second_late_n;
  logic       second_late;
  logic       first;
  logic       first_n;
  logic       second;
  logic       second_n;

  // Divider
  // All four states of the Johnson counter are in its cycle, and divider[0] changes on
  // CLK edges 1, 3, 5 ... after reset.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) divider <= '0;
    else        divider <= {divider[0], ~divider[1]};
  end

  // Bypass release
  // divider[1] falls on edges 4, 8, 12 ..., so the last counter stage falls on edge 128, between
  // the phase edges 127 and 129, and sets the bypass flop for good.
  assign count_clock[0] = ~divider[1];
  for (genvar i = 0; i < 5; i++) begin : counter
    always_ff @(posedge count_clock[i] or negedge RST_N) begin
      if (!RST_N) count[i] <= 1'b0;
      else        count[i] <= ~count[i];
    end
    assign count_clock[i + 1] = ~count[i];
  end

  always_ff @(posedge count_clock[5] or negedge RST_N) begin
    if (!RST_N) BYPASS_N <= 1'b0;
    else        BYPASS_N <= 1'b1;
  end

  // Phase select
  (* keep *) sky130_fd_sc_hd__mux2_1 select_mux (.A0(PHASE), .A1(divider[0]), .S(CHOP_EN), .X(select));
  (* keep *) sky130_fd_sc_hd__inv_1 select_inverter (.A(select), .Y(select_n));
  (* keep *) sky130_fd_sc_hd__inv_1 first_select_inverter (.A(select_n), .Y(first_select));
  (* keep *) sky130_fd_sc_hd__inv_1 second_select_inverter (.A(select), .Y(second_select_n));

  // Dead-time delay
  // clkdlybuf4s50_1 rather than dlygate4sd3_1, whose 0.42/0.5 um pfet leaks about 0.65 uA
  // a cell in the ss model at 125 C.
  assign late_chain[0] = select;
  for (genvar i = 0; i < DelayCells; i++) begin : dead_time
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 delay (.A(late_chain[i]), .X(late_chain[i + 1]));
  end
  assign late = late_chain[DelayCells];

  // Skew trim
  // Each NOR input arrives one inverter after its NAND's input where the phase turns off, and
  // one slow-rising NOR2 before it where the phase turns on. That makes up the NOR's slow rise
  // and the drivers' unequal edges, so each input phase and its complement cross VDD/2 within 20 ps.
  (* keep *) sky130_fd_sc_hd__nor2_1 first_late_inverter (.A(late), .B(late), .Y(first_late_n));
  (* keep *) sky130_fd_sc_hd__inv_1 second_late_inverter (.A(late), .Y(second_late_n));
  (* keep *) sky130_fd_sc_hd__nor2_1 second_late_again (.A(second_late_n), .B(second_late_n), .Y(second_late));

  // Non-overlapping phases
  // A phase turns off with the select and on once the delayed select agrees.
  (* keep *) sky130_fd_sc_hd__nor2_1 first_gate (.A(first_select), .B(late), .Y(first));
  (* keep *) sky130_fd_sc_hd__nand2_1 first_n_gate (.A(select_n), .B(first_late_n), .Y(first_n));
  (* keep *) sky130_fd_sc_hd__nor2_1 second_gate (.A(second_select_n), .B(second_late_n), .Y(second));
  (* keep *) sky130_fd_sc_hd__nand2_1 second_n_gate (.A(select), .B(second_late), .Y(second_n));

  // Input phase drivers
  (* keep *) sky130_fd_sc_hd__clkinv_2 input_1 (.A(first_n), .Y(PI1));
  (* keep *) sky130_fd_sc_hd__clkinv_2 input_1_n (.A(first), .Y(PI1B));
  (* keep *) sky130_fd_sc_hd__clkinv_2 input_2 (.A(second_n), .Y(PI2));
  (* keep *) sky130_fd_sc_hd__clkinv_2 input_2_n (.A(second), .Y(PI2B));

  // Output phases, one inverter behind the input phases
  (* keep *) sky130_fd_sc_hd__clkinv_1 output_1 (.A(PI1B), .Y(PO1));
  (* keep *) sky130_fd_sc_hd__clkinv_1 output_1_n (.A(PI1), .Y(PO1B));
  (* keep *) sky130_fd_sc_hd__clkinv_1 output_2 (.A(PI2B), .Y(PO2));
  (* keep *) sky130_fd_sc_hd__clkinv_1 output_2_n (.A(PI2), .Y(PO2B));

endmodule
