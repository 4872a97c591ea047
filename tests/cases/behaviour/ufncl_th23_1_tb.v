// Testbench for the generated TH23 model.
`timescale 1ns/1ps

module ufncl_th23_1_tb;
    reg A;
    reg B;
    reg C;
    wire Y;
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    integer failures;

    ufncl_th23_1 dut (
        .A(A), .B(B), .C(C),
        .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR),
        .Y(Y)
    );

    task step(input a, input b, input c, input expected, input [8*16-1:0] phase);
        begin
            A = a;
            B = b;
            C = c;
            #1;
            if (Y !== expected) begin
                $display("FAIL %0s A=%b B=%b C=%b Y=%b expected %b", phase, A, B, C, Y, expected);
                failures = failures + 1;
            end else begin
                $display("ok   %0s A=%b B=%b C=%b Y=%b", phase, A, B, C, Y);
            end
        end
    endtask

    // Each pair of inputs sets Y, and Y holds until the last input drops.
    initial begin
        failures = 0;
        step(0, 0, 0, 0, "NULL");
        step(1, 0, 0, 0, "one input");
        step(1, 1, 0, 1, "A and B");
        step(0, 1, 0, 1, "hold on B");
        step(0, 0, 0, 0, "NULL");
        step(0, 0, 1, 0, "one input");
        step(1, 0, 1, 1, "A and C");
        step(1, 0, 0, 1, "hold on A");
        step(0, 0, 0, 0, "NULL");
        step(0, 1, 0, 0, "one input");
        step(0, 1, 1, 1, "B and C");
        step(0, 0, 1, 1, "hold on C");
        step(0, 0, 0, 0, "NULL");
        step(1, 1, 1, 1, "all three");
        step(0, 1, 1, 1, "two left");
        step(0, 0, 1, 1, "one left");
        step(0, 0, 0, 0, "NULL");
        if (failures == 0)
            $display("PASS");
        else
            $display("FAILED %0d", failures);
        $finish;
    end
endmodule
