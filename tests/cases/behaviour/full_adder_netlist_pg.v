// The netlist of full_adder_netlist.v with the supplies connected, for models
// compiled with USE_POWER_PINS defined.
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
    supply0 VGND;
    supply1 VPWR;

    ufncl_th23_1 carry0 (.A(X0), .B(Y0), .C(Ci0),
        .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(Co0));
    ufncl_th23_1 carry1 (.A(X1), .B(Y1), .C(Ci1),
        .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(Co1));
    ufncl_th34w2_1 sum0 (.A(Co1), .B(X0), .C(Y0), .D(Ci0),
        .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(S0));
    ufncl_th34w2_1 sum1 (.A(Co0), .B(X1), .C(Y1), .D(Ci1),
        .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(S1));
endmodule
