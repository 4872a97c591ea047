// Half-adder sum rails from two TH24comp gates on the four input rails, as the floating-point
// multiplier paper's half adder uses them (section 4.1.2, equation 3). The extracted text of that
// equation is garbled, so the mapping here is worked out from the sum's truth table:
//   S0 = X0 Y0 + X1 Y1 = TH24comp(A = X0, B = Y1, C = Y0, D = X1), whose other terms X0 X1 and Y1 Y0 never occur
//   S1 = X0 Y1 + X1 Y0 = TH24comp(A = X0, B = Y0, C = Y1, D = X1), whose other terms X0 X1 and Y0 Y1 never occur
`timescale 1ns/1ps

module half_adder_sum_tb;
    reg X0, X1, Y0, Y1;
    wire S0, S1;
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    integer failures;
    integer x, y;

    ufncl_th24comp_1 sum0 (.A(X0), .B(Y1), .C(Y0), .D(X1),
        .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR), .Y(S0));
    ufncl_th24comp_1 sum1 (.A(X0), .B(Y0), .C(Y1), .D(X1),
        .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR), .Y(S1));

    task judge(input s0, input s1, input [8*24-1:0] phase);
        begin
            #1;
            if (S0 !== s0 || S1 !== s1) begin
                $display("FAIL %0s X=%b%b Y=%b%b S=%b%b expected %b%b", phase, X1, X0, Y1, Y0, S1, S0, s1, s0);
                failures = failures + 1;
            end else begin
                $display("ok   %0s X=%b%b Y=%b%b S=%b%b", phase, X1, X0, Y1, Y0, S1, S0);
            end
        end
    endtask

    // Each DATA input arrives one operand at a time and leaves one operand at a time:
    // the sum stays NULL until both operands are DATA, and stays DATA until both are NULL.
    initial begin
        failures = 0;
        {X0, X1, Y0, Y1} = 4'b0000;
        judge(0, 0, "NULL");
        for (x = 0; x < 2; x = x + 1) begin
            for (y = 0; y < 2; y = y + 1) begin
                X0 = (x == 0); X1 = (x == 1);
                judge(0, 0, "X only");
                Y0 = (y == 0); Y1 = (y == 1);
                judge((x ^ y) == 0, (x ^ y) == 1, "DATA");
                X0 = 0; X1 = 0;
                judge((x ^ y) == 0, (x ^ y) == 1, "X back to NULL");
                Y0 = 0; Y1 = 0;
                judge(0, 0, "NULL");
            end
        end
        if (failures == 0)
            $display("PASS");
        else
            $display("FAILED %0d", failures);
        $finish;
    end
endmodule
