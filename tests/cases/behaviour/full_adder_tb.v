// Testbench for the full adder netlist, with either full_adder_netlist.v or
// full_adder_netlist_pg.v. The supplies seen inside each cell are judged first.
// Each of the eight DATA inputs is then judged with X alone, with all three
// inputs, with Ci alone left, and at NULL. With Ci alone left the sum holds, and
// the carry holds only when Ci agrees with it, since each TH23 releases when its
// own three inputs are NULL. Waits cover the specify delays of
// tests/cases/liberty/ufncl_thick__fixture.lib.
`timescale 1ns/1ps

module full_adder_tb;
    reg X0, X1, Y0, Y1, Ci0, Ci1;
    wire S0, S1, Co0, Co1;
    integer failures;
    integer operands;
    reg x, y, ci, s, co;

    full_adder netlist (.X0(X0), .X1(X1), .Y0(Y0), .Y1(Y1), .Ci0(Ci0), .Ci1(Ci1),
        .S0(S0), .S1(S1), .Co0(Co0), .Co1(Co1));

    // Expected rails, with 00 for NULL
    task judge(input [1:0] sum, input [1:0] carry, input [8*24-1:0] phase);
        begin
            #5;
            if ({S1, S0} !== sum || {Co1, Co0} !== carry) begin
                $display("FAIL %0s X=%b%b Y=%b%b Ci=%b%b S=%b%b Co=%b%b expected S=%b Co=%b",
                    phase, X1, X0, Y1, Y0, Ci1, Ci0, S1, S0, Co1, Co0, sum, carry);
                failures = failures + 1;
            end else begin
                $display("ok   %0s X=%b%b Y=%b%b Ci=%b%b S=%b%b Co=%b%b",
                    phase, X1, X0, Y1, Y0, Ci1, Ci0, S1, S0, Co1, Co0);
            end
        end
    endtask

    task supplies(input vgnd, input vnb, input vpb, input vpwr, input [8*8-1:0] label);
        begin
            if ({vgnd, vnb, vpb, vpwr} !== 4'b0011) begin
                $display("FAIL supplies of %0s VGND=%b VNB=%b VPB=%b VPWR=%b", label, vgnd, vnb, vpb, vpwr);
                failures = failures + 1;
            end else begin
                $display("ok   supplies of %0s", label);
            end
        end
    endtask

    initial begin
        failures = 0;
        #1;
        supplies(netlist.carry0.VGND, netlist.carry0.VNB, netlist.carry0.VPB, netlist.carry0.VPWR, "carry0");
        supplies(netlist.carry1.VGND, netlist.carry1.VNB, netlist.carry1.VPB, netlist.carry1.VPWR, "carry1");
        supplies(netlist.sum0.VGND, netlist.sum0.VNB, netlist.sum0.VPB, netlist.sum0.VPWR, "sum0");
        supplies(netlist.sum1.VGND, netlist.sum1.VNB, netlist.sum1.VPB, netlist.sum1.VPWR, "sum1");
        {X0, X1, Y0, Y1, Ci0, Ci1} = 6'b0;
        judge(2'b00, 2'b00, "NULL");
        for (operands = 0; operands < 8; operands = operands + 1) begin
            {x, y, ci} = operands;
            s = x ^ y ^ ci;
            co = x & y | x & ci | y & ci;
            X0 = !x; X1 = x;
            judge(2'b00, 2'b00, "X only");
            Y0 = !y; Y1 = y; Ci0 = !ci; Ci1 = ci;
            judge({s, !s}, {co, !co}, "DATA");
            X0 = 0; X1 = 0; Y0 = 0; Y1 = 0;
            judge({s, !s}, ci == co ? {co, !co} : 2'b00, "Ci alone left");
            Ci0 = 0; Ci1 = 0;
            judge(2'b00, 2'b00, "NULL");
        end
        if (failures == 0)
            $display("PASS");
        else
            $display("FAILED %0d", failures);
        $finish;
    end
endmodule
