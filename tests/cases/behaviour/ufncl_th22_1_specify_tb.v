// Testbench for the specify delays of the TH22 model written from
// tests/cases/liberty/ufncl_thick__fixture.lib, run with iverilog -gspecify.
//
// | path   | rise (ns) | fall (ns) |
// |--------|-----------|-----------|
// | A to Y | 0.123     | 0.253     |
// | B to Y | 0.392     | 0.533     |
`timescale 1ns/1ps

module ufncl_th22_1_specify_tb;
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

    // Y keeps its old value just before the delay and has its new one just after.
    task edge_after(input real delay, input old_value, input new_value, input [8*16-1:0] phase);
        begin
            #(delay - 0.002);
            if (Y !== old_value) begin
                $display("FAIL %0s Y=%b before %0.3f ns, expected %b", phase, Y, delay, old_value);
                failures = failures + 1;
            end
            #0.004;
            if (Y !== new_value) begin
                $display("FAIL %0s Y=%b after %0.3f ns, expected %b", phase, Y, delay, new_value);
                failures = failures + 1;
            end else begin
                $display("ok   %0s Y=%b after %0.3f ns", phase, Y, delay);
            end
            #1;
        end
    endtask

    initial begin
        failures = 0;
        A = 0;
        B = 0;
        #1;
        A = 1;
        #1;
        B = 1;
        edge_after(0.392, 0, 1, "B rises");
        A = 0;
        #1;
        B = 0;
        edge_after(0.533, 1, 0, "B falls");
        B = 1;
        #1;
        A = 1;
        edge_after(0.123, 0, 1, "A rises");
        B = 0;
        #1;
        A = 0;
        edge_after(0.253, 1, 0, "A falls");
        if (failures == 0)
            $display("PASS");
        else
            $display("FAILED %0d", failures);
        $finish;
    end
endmodule
