// Testbench for the generated TH34w2 model: A weighs 2, and Y sets at a weighted sum of 3.
`timescale 1ns/1ps

module ufncl_th34w2_1_tb;
    reg A;
    reg B;
    reg C;
    reg D;
    wire Y;
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    integer failures;

    ufncl_th34w2_1 dut (
        .A(A), .B(B), .C(C), .D(D),
        .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR),
        .Y(Y)
    );

    task step(input a, input b, input c, input d, input expected, input [8*20-1:0] phase);
        begin
            A = a;
            B = b;
            C = c;
            D = d;
            #1;
            if (Y !== expected) begin
                $display("FAIL %0s A=%b B=%b C=%b D=%b Y=%b expected %b", phase, A, B, C, D, Y, expected);
                failures = failures + 1;
            end else begin
                $display("ok   %0s A=%b B=%b C=%b D=%b Y=%b", phase, A, B, C, D, Y);
            end
        end
    endtask

    initial begin
        failures = 0;
        step(0, 0, 0, 0, 0, "NULL");
        step(1, 0, 0, 0, 0, "A alone is 2");
        step(1, 1, 0, 0, 1, "A and B");
        step(1, 0, 0, 0, 1, "hold on A");
        step(0, 0, 0, 0, 0, "NULL");
        step(0, 1, 1, 0, 0, "B and C are 2");
        step(0, 1, 1, 1, 1, "B, C and D");
        step(0, 0, 0, 1, 1, "hold on D");
        step(0, 0, 0, 0, 0, "NULL");
        step(0, 0, 1, 0, 0, "C alone");
        step(1, 0, 1, 0, 1, "A and C");
        step(0, 0, 0, 0, 0, "NULL");
        step(0, 0, 0, 1, 0, "D alone");
        step(1, 0, 0, 1, 1, "A and D");
        step(0, 0, 0, 0, 0, "NULL");
        step(0, 1, 0, 1, 0, "B and D are 2");
        step(0, 0, 0, 0, 0, "NULL");
        if (failures == 0)
            $display("PASS");
        else
            $display("FAILED %0d", failures);
        $finish;
    end
endmodule
