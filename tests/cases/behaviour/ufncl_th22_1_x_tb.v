// Testbench for unknown inputs on the generated TH22 model.
`timescale 1ns/1ps

module ufncl_th22_1_x_tb;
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

    task step(input a, input b, input expected, input [8*24-1:0] phase);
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

    // X holds Y where the other input decides it, and makes Y unknown elsewhere.
    // Each step changes one input, since the task sets A before B.
    initial begin
        failures = 0;
        step(0, 0, 0, "NULL");
        step(0, 1'bx, 0, "held 0, B unknown");
        step(0, 0, 0, "NULL");
        step(1'bx, 0, 0, "held 0, A unknown");
        step(1'bz, 0, 0, "held 0, A floating");
        step(1, 0, 0, "partial DATA");
        step(1, 1'bx, 1'bx, "may set, B unknown");
        step(1, 1, 1, "DATA");
        step(1, 1'bx, 1, "held 1, B unknown");
        step(1, 1, 1, "DATA");
        step(1'bx, 1, 1, "held 1, A unknown");
        step(0, 1, 1, "partial NULL");
        step(0, 1'bx, 1'bx, "may reset, B unknown");
        step(0, 0, 0, "NULL");
        step(1'bx, 0, 0, "held 0, A unknown");
        step(1'bx, 1'bx, 1'bx, "both unknown");
        step(0, 1'bx, 1'bx, "unknown stays");
        step(0, 0, 0, "NULL");
        if (failures == 0)
            $display("PASS");
        else
            $display("FAILED %0d", failures);
        $finish;
    end
endmodule
