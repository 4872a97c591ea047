// Hand-made sample of a routed fa_stage in the style of OpenROAD's write_verilog, not written by OpenROAD.
module fa_stage (X0,
    X1,
    Y0,
    Y1,
    Ci0,
    Ci1,
    ki,
    rst_n,
    S0,
    S1,
    Co0,
    Co1,
    P0,
    P1,
    ko,
    outputs_complete);
 input X0;
 input X1;
 input Y0;
 input Y1;
 input Ci0;
 input Ci1;
 input ki;
 input rst_n;
 output S0;
 output S1;
 output Co0;
 output Co1;
 output P0;
 output P1;
 output ko;
 output outputs_complete;

 wire Ci_null;
 wire Co_null;
 wire S_null;
 wire X_null;
 wire Y_null;
 wire adder_Co0;
 wire adder_Co1;
 wire adder_S0;
 wire adder_S1;
 wire input_Ci0;
 wire input_Ci1;
 wire input_X0;
 wire input_X1;
 wire input_Y0;
 wire input_Y1;
 wire operands_null;
 wire output_null;
 wire propagate_sum_complete;
 wire reset;
 wire sum_carry_complete;

 ufncl_fill_1 FILLER_0_0 ();
 ufncl_fill_1 FILLER_1_31 ();
 ufncl_tap_1 TAP_TAPCELL_ROW_0_0 ();
 ufncl_tap_1 TAP_TAPCELL_ROW_0_60 ();
 ufncl_tap_1 TAP_TAPCELL_ROW_1_0 ();
 ufncl_tap_1 TAP_TAPCELL_ROW_1_60 ();
 ufncl_nor2_1 acknowledge_Ci (.A(input_Ci0),
    .B(input_Ci1),
    .Y(Ci_null));
 ufncl_nor2_1 acknowledge_Co (.A(Co0),
    .B(Co1),
    .Y(Co_null));
 ufncl_nor2_1 acknowledge_S (.A(S0),
    .B(S1),
    .Y(S_null));
 ufncl_nor2_1 acknowledge_X (.A(input_X0),
    .B(input_X1),
    .Y(X_null));
 ufncl_nor2_1 acknowledge_Y (.A(input_Y0),
    .B(input_Y1),
    .Y(Y_null));
 ufncl_th23_1 carry0 (.A(input_X0),
    .B(input_Y0),
    .C(input_Ci0),
    .Y(adder_Co0));
 ufncl_th23_1 carry1 (.A(input_X1),
    .B(input_Y1),
    .C(input_Ci1),
    .Y(adder_Co1));
 ufncl_th22_1 complete_input (.A(operands_null),
    .B(Ci_null),
    .Y(ko));
 ufncl_th22_1 complete_operands (.A(X_null),
    .B(Y_null),
    .Y(operands_null));
 ufncl_th22_1 complete_output (.A(S_null),
    .B(Co_null),
    .Y(output_null));
 ufncl_th22_1 complete_outputs (.A(sum_carry_complete),
    .B(propagate_sum_complete),
    .Y(outputs_complete));
 ufncl_th24comp_1 complete_propagate_sum (.A(P0),
    .B(P1),
    .C(S0),
    .D(S1),
    .Y(propagate_sum_complete));
 ufncl_th24comp_1 complete_sum_carry (.A(S0),
    .B(S1),
    .C(Co0),
    .D(Co1),
    .Y(sum_carry_complete));
 ufncl_th24comp_1 propagate0 (.A(input_X0),
    .B(input_Y1),
    .C(input_X1),
    .D(input_Y0),
    .Y(P0));
 ufncl_th24comp_1 propagate1 (.A(input_X0),
    .B(input_Y0),
    .C(input_X1),
    .D(input_Y1),
    .Y(P1));
 ufncl_th22n_1 register_Ci0 (.A(Ci0),
    .B(output_null),
    .RST(reset),
    .Y(input_Ci0));
 ufncl_th22n_1 register_Ci1 (.A(Ci1),
    .B(output_null),
    .RST(reset),
    .Y(input_Ci1));
 ufncl_th22n_1 register_Co0 (.A(adder_Co0),
    .B(ki),
    .RST(reset),
    .Y(Co0));
 ufncl_th22n_1 register_Co1 (.A(adder_Co1),
    .B(ki),
    .RST(reset),
    .Y(Co1));
 ufncl_th22n_1 register_S0 (.A(adder_S0),
    .B(ki),
    .RST(reset),
    .Y(S0));
 ufncl_th22n_1 register_S1 (.A(adder_S1),
    .B(ki),
    .RST(reset),
    .Y(S1));
 ufncl_th22n_1 register_X0 (.A(X0),
    .B(output_null),
    .RST(reset),
    .Y(input_X0));
 ufncl_th22n_1 register_X1 (.A(X1),
    .B(output_null),
    .RST(reset),
    .Y(input_X1));
 ufncl_th22n_1 register_Y0 (.A(Y0),
    .B(output_null),
    .RST(reset),
    .Y(input_Y0));
 ufncl_th22n_1 register_Y1 (.A(Y1),
    .B(output_null),
    .RST(reset),
    .Y(input_Y1));
 ufncl_inv_1 reset_inverter (.A(rst_n),
    .Y(reset));
 ufncl_th34w2_1 sum0 (.A(adder_Co1),
    .B(input_X0),
    .C(input_Y0),
    .D(input_Ci0),
    .Y(adder_S0));
 ufncl_th34w2_1 sum1 (.A(adder_Co0),
    .B(input_X1),
    .C(input_Y1),
    .D(input_Ci1),
    .Y(adder_S1));
endmodule
