// First version of the block netlist, kept for the comparator's test on the routed netlist made from it.
// Each TH24comp gives (A + B)(C + D), so with no rail pair ever asserting both rails P0 = X0 Y0 + X1 Y1 and P1 = X0 Y1 + X1 Y0.
`timescale 1ns/1ps

module fa_stage (X0, X1, Y0, Y1, Ci0, Ci1, S0, S1, Co0, Co1, P0, P1, ko);
    input X0;
    input X1;
    input Y0;
    input Y1;
    input Ci0;
    input Ci1;
    output S0;
    output S1;
    output Co0;
    output Co1;
    output P0;
    output P1;
    output ko;

    wire sum_carry_complete;
    wire propagate_sum_complete;

    // Carry
    ufncl_th23_1 carry0 (.A(X0), .B(Y0), .C(Ci0), .Y(Co0));
    ufncl_th23_1 carry1 (.A(X1), .B(Y1), .C(Ci1), .Y(Co1));

    // Sum, the opposite carry rail on the weighted input
    ufncl_th34w2_1 sum0 (.A(Co1), .B(X0), .C(Y0), .D(Ci0), .Y(S0));
    ufncl_th34w2_1 sum1 (.A(Co0), .B(X1), .C(Y1), .D(Ci1), .Y(S1));

    // Half-adder sum
    ufncl_th24comp_1 propagate0 (.A(X0), .B(Y1), .C(X1), .D(Y0), .Y(P0));
    ufncl_th24comp_1 propagate1 (.A(X0), .B(Y0), .C(X1), .D(Y1), .Y(P1));

    // Completion
    ufncl_th24comp_1 complete_sc (.A(S0), .B(S1), .C(Co0), .D(Co1), .Y(sum_carry_complete));
    ufncl_th24comp_1 complete_ps (.A(P0), .B(P1), .C(S0), .D(S1), .Y(propagate_sum_complete));
    ufncl_th22_1 complete (.A(sum_carry_complete), .B(propagate_sum_complete), .Y(ko));
endmodule
