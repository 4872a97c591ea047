// Testbench for unknown inputs on the generated TH23 model.
`timescale 1ns/1ps

module ufncl_th23_1_x_tb;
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

    task step(input a, input b, input c, input expected, input [8*24-1:0] phase);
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

    // X holds Y where the other inputs decide it, and makes Y unknown elsewhere.
    // Each step changes one input, since the task sets A, B and C in turn.
    initial begin
        failures = 0;
        step(0, 0, 0, 0, "NULL");
        step(0, 0, 1'bx, 0, "held 0, C unknown");
        step(0, 0, 0, 0, "NULL");
        step(1'bx, 0, 0, 0, "held 0, A unknown");
        step(1, 0, 0, 0, "partial DATA");
        step(1, 0, 1'bx, 1'bx, "may set, C unknown");
        step(1, 0, 0, 1'bx, "unknown stays");
        step(0, 0, 0, 0, "NULL");
        step(1, 0, 0, 0, "partial DATA");
        step(1, 1'bx, 0, 1'bx, "may set, B unknown");
        step(1, 1, 0, 1, "DATA");
        step(1, 1, 1'bx, 1, "set, C unknown");
        step(1, 1, 1, 1, "DATA");
        step(1'bx, 1, 1, 1, "set, A unknown");
        step(0, 1, 1, 1, "DATA");
        step(0, 1, 0, 1, "partial NULL");
        step(0, 1, 1'bx, 1, "held 1, C unknown");
        step(0, 1, 0, 1, "partial NULL");
        step(1'bx, 1, 0, 1, "held 1, A unknown");
        step(1'bx, 1, 1'bx, 1, "held 1, A and C unknown");
        step(1'bx, 0, 1'bx, 1'bx, "may reset, A and C unknown");
        step(0, 0, 1'bx, 1'bx, "may set or reset");
        step(0, 0, 0, 0, "NULL");
        if (failures == 0)
            $display("PASS");
        else
            $display("FAILED %0d", failures);
        $finish;
    end
endmodule
