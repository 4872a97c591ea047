// Testbench for the conditional specify paths of the case33n model written
// from tests/cases/liberty/ufncl_case33n.lib, run with iverilog -gspecify.
//
// | path   | when                 | rise (ns) | fall (ns) |
// |--------|----------------------|-----------|-----------|
// | A to Y | !CLR                 | 0.211     | 0.312     |
// | B to Y | !CLR                 | 0.221     | 0.322     |
// | C to Y | !CLR                 | 0.231     | 0.332     |
// | CLR    | A&B&C                | 0.541     | 0.642     |
// | CLR    | A&B&!C               |           | 0.652     |
// | CLR    | A&!B&C               |           | 0.662     |
// | CLR    | !A&B&C               |           | 0.672     |
// | CLR    | one of A, B, C alone |           | 0.682     |
`timescale 1ns/1ps

module ufncl_case33n_1_specify_tb;
    reg A;
    reg B;
    reg C;
    reg CLR;
    wire Y;
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    integer failures;

    ufncl_case33n_1 dut (
        .A(A), .B(B), .C(C), .CLR(CLR),
        .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR),
        .Y(Y)
    );

    // Y keeps its old value just before the delay and has its new one just after.
    task edge_after(input real delay, input old_value, input new_value, input [8*24-1:0] phase);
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

    task stays(input value, input [8*24-1:0] phase);
        begin
            #1;
            if (Y !== value) begin
                $display("FAIL %0s Y=%b, expected it to stay %b", phase, Y, value);
                failures = failures + 1;
            end else begin
                $display("ok   %0s Y=%b stays", phase, Y);
            end
        end
    endtask

    initial begin
        failures = 0;
        {A, B, C, CLR} = 4'b0000;
        #1;

        // Set and clear with all three asserted
        A = 1;
        #1;
        B = 1;
        #1;
        C = 1;
        edge_after(0.231, 0, 1, "C rises");
        CLR = 1;
        edge_after(0.642, 1, 0, "CLR rises, A B C");
        CLR = 0;
        edge_after(0.541, 0, 1, "CLR falls, A B C");

        // Clear from each held side state
        C = 0;
        stays(1, "C falls, A B");
        CLR = 1;
        edge_after(0.652, 1, 0, "CLR rises, A B");
        CLR = 0;
        stays(0, "CLR falls, A B");
        B = 0;
        #1;
        C = 1;
        #1;
        B = 1;
        edge_after(0.221, 0, 1, "B rises");
        B = 0;
        stays(1, "B falls, A C");
        CLR = 1;
        edge_after(0.662, 1, 0, "CLR rises, A C");
        CLR = 0;
        #1;
        A = 0;
        #1;
        B = 1;
        #1;
        A = 1;
        edge_after(0.211, 0, 1, "A rises");
        A = 0;
        stays(1, "A falls, B C");
        CLR = 1;
        edge_after(0.672, 1, 0, "CLR rises, B C");
        CLR = 0;
        #1;
        C = 0;
        stays(0, "C falls, B");
        CLR = 1;
        stays(0, "CLR rises, B from NULL");
        CLR = 0;
        #1;
        A = 1;
        #1;
        C = 1;
        edge_after(0.231, 0, 1, "C rises");
        A = 0;
        #1;
        C = 0;
        stays(1, "C falls, B");
        CLR = 1;
        edge_after(0.682, 1, 0, "CLR rises, B");

        // Reset by each input falling last
        CLR = 0;
        #1;
        {A, B, C} = 3'b111;
        #1;
        {B, C} = 2'b00;
        #1;
        A = 0;
        edge_after(0.312, 1, 0, "A falls");
        {A, B, C} = 3'b111;
        #1;
        {A, C} = 2'b00;
        #1;
        B = 0;
        edge_after(0.322, 1, 0, "B falls");
        {A, B, C} = 3'b111;
        #1;
        {A, B} = 2'b00;
        #1;
        C = 0;
        edge_after(0.332, 1, 0, "C falls");

        if (failures == 0)
            $display("PASS");
        else
            $display("FAILED %0d", failures);
        $finish;
    end
endmodule
