// Testbench for the generated TH22 model.
`timescale 1ns/1ps

module ufncl_th22_1_tb;
    reg A;
    reg B;
    wire Y;
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    integer failures;

    ufncl_th22_1 dut (
        .A(A), .B(B),
        .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR),
        .Y(Y)
    );

    task step(input a, input b, input expected, input [8*16-1:0] phase);
        begin
            A = a;
            B = b;
            #1;
            if (Y !== expected) begin
                $display("FAIL %0s A=%b B=%b Y=%b expected %b", phase, A, B, Y, expected);
                failures = failures + 1;
            end else begin
                $display("ok   %0s A=%b B=%b Y=%b", phase, A, B, Y);
            end
        end
    endtask

    initial begin
        failures = 0;
        step(0, 0, 0, "NULL");
        step(1, 0, 0, "partial DATA");
        step(1, 1, 1, "DATA");
        step(0, 1, 1, "partial NULL");
        step(0, 0, 0, "NULL");
        step(0, 1, 0, "partial DATA");
        step(1, 1, 1, "DATA");
        step(1, 0, 1, "partial NULL");
        step(0, 0, 0, "NULL");
        if (failures == 0)
            $display("PASS");
        else
            $display("FAILED %0d", failures);
        $finish;
    end
endmodule
