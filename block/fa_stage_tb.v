// Handshake bench of the block netlist on the cell models with their specify delays
`timescale 1ns/1ps

module fa_stage_tb;
    parameter integer WAIT_STEPS = 2000;
    parameter real STEP = 0.01;
    // Between operands as they arrive or leave
    parameter real GAP = 0.25;

    reg X0, X1, Y0, Y1, Ci0, Ci1;
    wire S0, S1, Co0, Co1, P0, P1, ko;
    integer failures;
    integer completed;
    integer vector;
    integer steps;
    reg data_phase;
    reg x, y, ci;
    real start;
    real rise_time;
    real fall_time;
    reg vector_ok;
    // Rails at the DATA sample, rail 1 first
    reg [5:0] sampled;

    fa_stage stage (.X0(X0), .X1(X1), .Y0(Y0), .Y1(Y1), .Ci0(Ci0), .Ci1(Ci1),
        .S0(S0), .S1(S1), .Co0(Co0), .Co1(Co1), .P0(P0), .P1(P1), .ko(ko));

    task fail(input [8*72-1:0] message);
        begin
            $display("FAIL at %0.3f ns: %0s (X=%b%b Y=%b%b Ci=%b%b S=%b%b Co=%b%b P=%b%b ko=%b)", $realtime,
                message, X1, X0, Y1, Y0, Ci1, Ci0, S1, S0, Co1, Co0, P1, P0, ko);
            failures = failures + 1;
            vector_ok = 0;
        end
    endtask

    // Both rails asserted
    always @(S0 or S1)
        if (S0 === 1'b1 && S1 === 1'b1) fail("S asserts both rails");
    always @(Co0 or Co1)
        if (Co0 === 1'b1 && Co1 === 1'b1) fail("Co asserts both rails");
    always @(P0 or P1)
        if (P0 === 1'b1 && P1 === 1'b1) fail("P asserts both rails");

    // Completion
    always @(ko) begin
        if (ko === 1'b1 && !((S0 ^ S1) === 1'b1 && (Co0 ^ Co1) === 1'b1 && (P0 ^ P1) === 1'b1))
            fail("ko asserts before S, Co and P are all DATA");
        if (ko === 1'b0 && {S0, S1, Co0, Co1, P0, P1} !== 6'b0)
            fail("ko deasserts before S, Co and P are all NULL");
    end

    // Monotonic outputs
    always @(negedge S0 or negedge S1 or negedge Co0 or negedge Co1 or negedge P0 or negedge P1)
        if (data_phase) fail("an output rail falls under DATA");
    always @(posedge S0 or posedge S1 or posedge Co0 or posedge Co1 or posedge P0 or posedge P1)
        if (!data_phase) fail("an output rail rises under NULL");

    // Wait for ko to reach a value, at most WAIT_STEPS steps
    task await(input value, output reg reached);
        begin
            steps = 0;
            while (ko !== value && steps < WAIT_STEPS) begin
                #(STEP);
                steps = steps + 1;
            end
            reached = (ko === value);
        end
    endtask

    // Operands arrive one at a time, the first one turning with the vector
    task apply_data(input integer first);
        integer turn;
        begin
            data_phase = 1;
            for (turn = 0; turn < 3; turn = turn + 1) begin
                case ((first + turn) % 3)
                    0: begin X0 = !x; X1 = x; end
                    1: begin Y0 = !y; Y1 = y; end
                    2: begin Ci0 = !ci; Ci1 = ci; end
                endcase
                if (turn < 2) #(GAP);
            end
        end
    endtask

    task apply_null(input integer first);
        integer turn;
        begin
            data_phase = 0;
            for (turn = 0; turn < 3; turn = turn + 1) begin
                case ((first + turn) % 3)
                    0: begin X0 = 0; X1 = 0; end
                    1: begin Y0 = 0; Y1 = 0; end
                    2: begin Ci0 = 0; Ci1 = 0; end
                endcase
                if (turn < 2) #(GAP);
            end
        end
    endtask

    task judge_data;
        reg s, co, p;
        begin
            s = x ^ y ^ ci;
            co = x & y | x & ci | y & ci;
            p = x ^ y;
            if ({S1, S0} !== {s, !s}) fail("S differs from X + Y + Ci");
            if ({Co1, Co0} !== {co, !co}) fail("Co differs from the carry of X + Y + Ci");
            if ({P1, P0} !== {p, !p}) fail("P differs from X xor Y");
        end
    endtask

    // Hold one output's rails at their present values by force, whatever its gate drives
    reg held0, held1;
    task hold(input integer output_index);
        begin
            case (output_index)
                0: begin held0 = S0; held1 = S1; force stage.S0 = held0; force stage.S1 = held1; end
                1: begin held0 = Co0; held1 = Co1; force stage.Co0 = held0; force stage.Co1 = held1; end
                2: begin held0 = P0; held1 = P1; force stage.P0 = held0; force stage.P1 = held1; end
            endcase
        end
    endtask

    // The released net takes its driver's value one step later
    task release_output(input integer output_index);
        begin
            case (output_index)
                0: begin release stage.S0; release stage.S1; end
                1: begin release stage.Co0; release stage.Co1; end
                2: begin release stage.P0; release stage.P1; end
            endcase
            #(STEP);
        end
    endtask

    function [8*2-1:0] output_name(input integer output_index);
        output_name = output_index == 0 ? "S" : output_index == 1 ? "Co" : "P";
    endfunction

    integer output_index;
    reg reached;
    reg waited_data, waited_null;

    initial begin
        failures = 0;
        completed = 0;
        data_phase = 0;
        vector_ok = 1;
        {X0, X1, Y0, Y1, Ci0, Ci1} = 6'b0;
        await(0, reached);
        if (!reached) fail("ko does not settle to NULL at the start");

        for (vector = 0; vector < 8; vector = vector + 1) begin
            {x, y, ci} = vector;
            vector_ok = 1;
            start = $realtime;
            apply_data(vector);
            await(1, reached);
            rise_time = $realtime - start;
            if (!reached) fail("ko does not assert within the wait");
            judge_data;
            sampled = {S1, S0, Co1, Co0, P1, P0};
            start = $realtime;
            apply_null(vector);
            await(0, reached);
            fall_time = $realtime - start;
            if (!reached) fail("ko does not deassert within the wait");
            if ({S0, S1, Co0, Co1, P0, P1} !== 6'b0) fail("an output is not NULL after ko deasserts");
            if (vector_ok) completed = completed + 1;
            $display("vector %0d X=%b Y=%b Ci=%b: S=%b Co=%b P=%b, ko up %0.3f ns and down %0.3f ns after the first operand, %0s",
                vector, x, y, ci, sampled[5:4], sampled[3:2], sampled[1:0], rise_time, fall_time,
                vector_ok ? "ok" : "FAIL");
        end

        // ko waits for each output. Vector 0 completes S without Co, so Co is judged alone.
        {x, y, ci} = 3'b000;
        for (output_index = 0; output_index < 3; output_index = output_index + 1) begin
            vector_ok = 1;
            hold(output_index);
            apply_data(0);
            await(1, reached);
            waited_data = !reached;
            if (reached) fail("ko asserts with an output held NULL");
            release_output(output_index);
            await(1, reached);
            if (!reached) fail("ko does not assert once the held output is let go");
            hold(output_index);
            apply_null(0);
            await(0, reached);
            waited_null = !reached;
            if (reached) fail("ko deasserts with an output held DATA");
            release_output(output_index);
            await(0, reached);
            if (!reached) fail("ko does not deassert once the held output is let go");
            $display("hold %0s: ko %0s NULL under DATA and %0s DATA under NULL for %0d steps, %0s",
                output_name(output_index), waited_data ? "stayed" : "did not stay",
                waited_null ? "stayed" : "did not stay", WAIT_STEPS, vector_ok ? "ok" : "FAIL");
        end

        if (failures == 0 && completed == 8) begin
            $display("fa_stage_tb: PASS %0d of 8 DATA vectors", completed);
            $finish(0);
        end else begin
            $display("fa_stage_tb: FAIL %0d failures, %0d of 8 DATA vectors", failures, completed);
            $fatal(1, "fa_stage_tb failed");
        end
    end
endmodule
