// Gate-level netlist of one dual-rail NCL full adder, with named connections to the
// logic pins only, as a netlist without supplies is written. full_adder_netlist_pg.v
// is the same netlist with the supplies connected.
//
// | instance | cell           | output | inputs                      |
// |----------|----------------|--------|-----------------------------|
// | carry0   | ufncl_th23_1   | Co0    | X0, Y0, Ci0                 |
// | carry1   | ufncl_th23_1   | Co1    | X1, Y1, Ci1                 |
// | sum0     | ufncl_th34w2_1 | S0     | Co1 (weight 2), X0, Y0, Ci0 |
// | sum1     | ufncl_th34w2_1 | S1     | Co0 (weight 2), X1, Y1, Ci1 |
`timescale 1ns/1ps

module full_adder (X0, X1, Y0, Y1, Ci0, Ci1, S0, S1, Co0, Co1);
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

    ufncl_th23_1 carry0 (.A(X0), .B(Y0), .C(Ci0), .Y(Co0));
    ufncl_th23_1 carry1 (.A(X1), .B(Y1), .C(Ci1), .Y(Co1));
    ufncl_th34w2_1 sum0 (.A(Co1), .B(X0), .C(Y0), .D(Ci0), .Y(S0));
    ufncl_th34w2_1 sum1 (.A(Co0), .B(X1), .C(Y1), .D(Ci1), .Y(S1));
endmodule
