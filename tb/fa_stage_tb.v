// Handshake bench of the block stage on the cell models, between a model of the stage before and of the stage after
`timescale 1ns/1ps

module fa_stage_tb;
    parameter integer WAIT_STEPS = 2000;
    parameter real STEP = 0.01;
    parameter integer RESET_STEPS = 500;
    // Between operands as they arrive or leave
    parameter real GAP = 0.25;
    // The next stage answers S and Co on ki after this delay
    parameter real ANSWER_DELAY = 1.0;

    localparam integer VECTORS = 8;
    // The eight vectors, one for each held input bit, two each for held S and Co, one for held P and two stalled
    localparam integer RECORDS = VECTORS + 3 + 4 + 1 + 2;
    localparam integer KO = 0, COMPLETE = 1, DRAINED = 2, OUTPUTS_NULL = 3;
    localparam integer NULL_PHASE = 0, DATA_PHASE = 1, OTHER_PHASE = 2;

    reg X0, X1, Y0, Y1, Ci0, Ci1, ki, rst_n;
    wire S0, S1, Co0, Co1, P0, P1, ko, outputs_complete;

    fa_stage stage (.X0(X0), .X1(X1), .Y0(Y0), .Y1(Y1), .Ci0(Ci0), .Ci1(Ci1), .ki(ki), .rst_n(rst_n),
        .S0(S0), .S1(S1), .Co0(Co0), .Co1(Co1), .P0(P0), .P1(P1), .ko(ko), .outputs_complete(outputs_complete));

    // Input register rails, rail 1 first
    wire [5:0] input_register = {stage.input_X1, stage.input_X0, stage.input_Y1, stage.input_Y0,
        stage.input_Ci1, stage.input_Ci0};

    integer failures;
    integer completed;
    reg finished;
    reg x, y, ci;

    // Vectors in the order applied, with what became of each
    reg [2:0] applied [0:RECORDS-1];
    integer applied_count;
    integer failures_at_start [0:RECORDS-1];
    real data_start [0:RECORDS-1];
    real null_start [0:RECORDS-1];
    real data_arrival [0:RECORDS-1];
    real null_arrival [0:RECORDS-1];
    // Rails at each DATA arrival, rail 1 first
    reg [1:0] sampled_S [0:RECORDS-1];
    reg [1:0] sampled_Co [0:RECORDS-1];
    reg [1:0] sampled_P [0:RECORDS-1];

    task fail(input [8*80-1:0] message);
        begin
            $display("FAIL at %0.3f ns: %0s (X=%b%b Y=%b%b Ci=%b%b ki=%b S=%b%b Co=%b%b P=%b%b ko=%b outputs_complete=%b)",
                $realtime, message, X1, X0, Y1, Y0, Ci1, Ci0, ki, S1, S0, Co1, Co0, P1, P0, ko, outputs_complete);
            failures = failures + 1;
        end
    endtask

    function is_data(input rail0, input rail1);
        is_data = (rail0 ^ rail1) === 1'b1;
    endfunction

    function is_null(input rail0, input rail1);
        is_null = {rail0, rail1} === 2'b00;
    endfunction

    function every_bit_data(input [5:0] rails);
        every_bit_data = is_data(rails[0], rails[1]) && is_data(rails[2], rails[3]) && is_data(rails[4], rails[5]);
    endfunction

    // Both rails asserted
    always @(S0 or S1)
        if (S0 === 1'b1 && S1 === 1'b1) fail("S asserts both rails");
    always @(Co0 or Co1)
        if (Co0 === 1'b1 && Co1 === 1'b1) fail("Co asserts both rails");
    always @(P0 or P1)
        if (P0 === 1'b1 && P1 === 1'b1) fail("P asserts both rails");

    // ko against the input register
    always @(ko) begin
        if (ko === 1'b1 && input_register !== 6'b0)
            fail("ko asks for DATA before every input register bit is NULL");
        if (ko === 1'b0 && !every_bit_data(input_register))
            fail("ko asks for NULL before every input register bit is DATA");
    end

    // S and Co follow ki
    always @(posedge S0 or posedge S1 or posedge Co0 or posedge Co1)
        if (rst_n === 1'b1 && ki !== 1'b1) fail("an S or Co rail rises while ki asks for NULL");
    always @(negedge S0 or negedge S1 or negedge Co0 or negedge Co1)
        if (rst_n === 1'b1 && ki !== 1'b0) fail("an S or Co rail falls while ki asks for DATA");

    // Phases of S, Co and P, counted from reset
    integer phase [0:2];
    integer data_arrivals [0:2];
    integer null_arrivals [0:2];

    task track(input integer output_index, input rail0, input rail1);
        begin
            if (is_data(rail0, rail1)) begin
                if (phase[output_index] == NULL_PHASE) data_arrivals[output_index] = data_arrivals[output_index] + 1;
                phase[output_index] = DATA_PHASE;
            end else if (is_null(rail0, rail1)) begin
                if (phase[output_index] == DATA_PHASE) null_arrivals[output_index] = null_arrivals[output_index] + 1;
                phase[output_index] = NULL_PHASE;
            end else begin
                phase[output_index] = OTHER_PHASE;
            end
        end
    endtask

    always @(S0 or S1) track(0, S0, S1);
    always @(Co0 or Co1) track(1, Co0, Co1);

    // P against the operands in the input register
    always @(P0 or P1) begin
        if (is_data(P0, P1) && phase[2] == NULL_PHASE) begin
            if (applied_count == 0) begin
                fail("P is DATA with no DATA applied");
            end else begin
                sampled_P[applied_count - 1] = {P1, P0};
                if ({P1, P0} !== {applied[applied_count - 1][2] ^ applied[applied_count - 1][1],
                                  !(applied[applied_count - 1][2] ^ applied[applied_count - 1][1])})
                    fail("P differs from X xor Y");
            end
        end
        track(2, P0, P1);
    end

    // Completion of S, Co and P, each assertion after one more DATA of all three and each deassertion after one more NULL
    integer complete_rises;
    integer complete_falls;
    reg complete_before;
    always @(outputs_complete) begin
        if (outputs_complete === 1'b1 && complete_before === 1'b0) begin
            complete_rises = complete_rises + 1;
            if (data_arrivals[0] < complete_rises || data_arrivals[1] < complete_rises || data_arrivals[2] < complete_rises)
                fail("outputs_complete asserts before S, Co and P are all DATA");
        end
        if (outputs_complete === 1'b0 && complete_before === 1'b1) begin
            complete_falls = complete_falls + 1;
            if (null_arrivals[0] < complete_falls || null_arrivals[1] < complete_falls || null_arrivals[2] < complete_falls)
                fail("outputs_complete deasserts before S, Co and P are all NULL");
        end
        complete_before = outputs_complete;
    end

    // Next stage, judging S and Co and answering on ki unless the bench stalls it
    integer output_count;
    reg waiting_data;
    reg answering;

    task arrive_data;
        reg [2:0] operands;
        reg s, co;
        begin
            if (output_count >= applied_count || output_count >= RECORDS) begin
                fail("S and Co are DATA with no DATA applied");
            end else begin
                operands = applied[output_count];
                s = ^operands;
                co = operands[2] & operands[1] | operands[2] & operands[0] | operands[1] & operands[0];
                data_arrival[output_count] = $realtime;
                sampled_S[output_count] = {S1, S0};
                sampled_Co[output_count] = {Co1, Co0};
                if ({S1, S0} !== {s, !s}) fail("S differs from X + Y + Ci");
                if ({Co1, Co0} !== {co, !co}) fail("Co differs from the carry of X + Y + Ci");
            end
        end
    endtask

    task arrive_null;
        reg vector_ok;
        begin
            if (output_count < applied_count && output_count < RECORDS) begin
                null_arrival[output_count] = $realtime;
                if (output_count < VECTORS) begin
                    if (!is_data(sampled_P[output_count][0], sampled_P[output_count][1]))
                        fail("P was not DATA for the vector");
                    vector_ok = failures == failures_at_start[output_count];
                    if (vector_ok) completed = completed + 1;
                    $display("vector %0d X=%b Y=%b Ci=%b: S=%b Co=%b P=%b, S and Co DATA %0.3f ns after the first operand and NULL %0.3f ns after the first NULL operand, %0s",
                        output_count, applied[output_count][2], applied[output_count][1], applied[output_count][0],
                        sampled_S[output_count], sampled_Co[output_count], sampled_P[output_count],
                        data_arrival[output_count] - data_start[output_count],
                        null_arrival[output_count] - null_start[output_count], vector_ok ? "ok" : "FAIL");
                end
            end
            output_count = output_count + 1;
        end
    endtask

    always @(S0 or S1 or Co0 or Co1) begin
        if (rst_n === 1'b1 && waiting_data && is_data(S0, S1) && is_data(Co0, Co1)) begin
            waiting_data = 0;
            arrive_data;
            if (answering) ki <= #(ANSWER_DELAY) 1'b0;
        end else if (rst_n === 1'b1 && !waiting_data && is_null(S0, S1) && is_null(Co0, Co1)) begin
            waiting_data = 1;
            arrive_null;
            if (answering) ki <= #(ANSWER_DELAY) 1'b1;
        end
    end

    // Wait for a signal to reach a value, at most WAIT_STEPS steps
    function watched(input integer which);
        case (which)
            KO: watched = ko;
            COMPLETE: watched = outputs_complete;
            OUTPUTS_NULL: watched = is_null(S0, S1) && is_null(Co0, Co1);
            default: watched = output_count == applied_count && waiting_data && ki === 1'b1 && ko === 1'b1;
        endcase
    endfunction

    task await(input integer which, input value, output reg reached);
        integer steps;
        begin
            steps = 0;
            while (watched(which) !== value && steps < WAIT_STEPS) begin
                #(STEP);
                steps = steps + 1;
            end
            reached = watched(which) === value;
        end
    endtask

    // Operands arrive one at a time, the first one turning with the vector
    task apply_data(input integer first);
        integer turn;
        begin
            if (applied_count >= RECORDS) $fatal(1, "fa_stage_tb applies more vectors than it records");
            applied[applied_count] = {x, y, ci};
            failures_at_start[applied_count] = failures;
            data_start[applied_count] = $realtime;
            applied_count = applied_count + 1;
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
            null_start[applied_count - 1] = $realtime;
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

    task hold_input(input integer bit_index);
        begin
            case (bit_index)
                0: begin held0 = stage.input_X0; held1 = stage.input_X1; force stage.input_X0 = held0; force stage.input_X1 = held1; end
                1: begin held0 = stage.input_Y0; held1 = stage.input_Y1; force stage.input_Y0 = held0; force stage.input_Y1 = held1; end
                2: begin held0 = stage.input_Ci0; held1 = stage.input_Ci1; force stage.input_Ci0 = held0; force stage.input_Ci1 = held1; end
            endcase
        end
    endtask

    task release_input(input integer bit_index);
        begin
            case (bit_index)
                0: begin release stage.input_X0; release stage.input_X1; end
                1: begin release stage.input_Y0; release stage.input_Y1; end
                2: begin release stage.input_Ci0; release stage.input_Ci1; end
            endcase
            #(STEP);
        end
    endtask

    function [8*2-1:0] bit_name(input integer bit_index);
        bit_name = bit_index == 0 ? "X" : bit_index == 1 ? "Y" : "Ci";
    endfunction

    function [8*2-1:0] output_name(input integer output_index);
        output_name = output_index == 0 ? "S" : output_index == 1 ? "Co" : "P";
    endfunction

    // A run cut short by anything but the end of this bench
    final
        if (!finished) begin
            $display("fa_stage_tb: FAIL the simulation stopped early, %0d of 8 DATA vectors", completed);
            $fatal(1, "fa_stage_tb stopped early");
        end

    integer vector;
    integer output_index;
    integer index;
    integer hold_failures;
    reg reached;
    reg drained;
    integer bit_index;
    reg waited_data, waited_null, waited_register;

    initial begin
        failures = 0;
        completed = 0;
        finished = 0;
        applied_count = 0;
        output_count = 0;
        waiting_data = 1;
        answering = 1;
        complete_rises = 0;
        complete_falls = 0;
        complete_before = 1'bx;
        for (index = 0; index < 3; index = index + 1) begin
            phase[index] = OTHER_PHASE;
            data_arrivals[index] = 0;
            null_arrivals[index] = 0;
        end
        for (index = 0; index < RECORDS; index = index + 1) begin
            sampled_S[index] = 2'bxx;
            sampled_Co[index] = 2'bxx;
            sampled_P[index] = 2'bxx;
        end

        $display("fa_stage_tb: the next stage answers after %0.3f ns, a wait ends after %0d steps of %0.3f ns, reset lasts %0d steps",
            ANSWER_DELAY, WAIT_STEPS, STEP, RESET_STEPS);

        // Reset, with the stage before at NULL and the stage after asking for DATA
        {X0, X1, Y0, Y1, Ci0, Ci1} = 6'b0;
        {x, y, ci} = 3'b000;
        ki = 1;
        rst_n = 0;
        repeat (RESET_STEPS) #(STEP);
        if ({S1, S0, Co1, Co0, P1, P0} !== 6'b0) fail("an output is not NULL in reset");
        if (input_register !== 6'b0) fail("the input register is not NULL in reset");
        if (ko !== 1'b1) fail("ko does not ask for DATA in reset");
        if (outputs_complete !== 1'b0) fail("outputs_complete is not deasserted in reset");
        rst_n = 1;
        repeat (RESET_STEPS) #(STEP);
        if ({S1, S0, Co1, Co0, P1, P0} !== 6'b0 || ko !== 1'b1 || outputs_complete !== 1'b0)
            fail("the stage leaves its reset state without DATA");
        $display("reset: S=%b%b Co=%b%b P=%b%b ko=%b outputs_complete=%b, %0s", S1, S0, Co1, Co0, P1, P0, ko,
            outputs_complete, failures == 0 ? "ok" : "FAIL");

        // Eight vectors, each driven when ko asks for it
        for (vector = 0; vector < VECTORS; vector = vector + 1) begin
            {x, y, ci} = vector;
            await(KO, 1, reached);
            if (!reached) fail("ko does not ask for DATA within the wait");
            apply_data(vector);
            await(KO, 0, reached);
            if (!reached) fail("ko does not ask for NULL within the wait");
            apply_null(vector);
        end
        await(DRAINED, 1, reached);
        drained = reached;
        if (!reached) fail("S and Co do not return every vector and NULL within the wait");
        await(COMPLETE, 0, reached);
        if (complete_rises != VECTORS || complete_falls != VECTORS)
            fail("outputs_complete does not assert and deassert once for each vector");
        $display("outputs_complete asserted %0d and deasserted %0d times for %0d vectors", complete_rises,
            complete_falls, VECTORS);

        if (!drained) $display("hold and stall checks not run, because the stage did not return to NULL");

        // ko waits for each bit of the input register
        for (bit_index = 0; drained && bit_index < 3; bit_index = bit_index + 1) begin
            hold_failures = failures;
            {x, y, ci} = 3'b000;
            await(KO, 1, reached);
            if (!reached) fail("ko does not ask for DATA within the wait");
            hold_input(bit_index);
            apply_data(0);
            await(KO, 0, reached);
            waited_data = !reached;
            if (reached) fail("ko asks for NULL with an input register bit held NULL");
            release_input(bit_index);
            await(KO, 0, reached);
            if (!reached) fail("ko does not ask for NULL once the held bit is let go");
            hold_input(bit_index);
            apply_null(0);
            await(KO, 1, reached);
            waited_null = !reached;
            if (reached) fail("ko asks for DATA with an input register bit held DATA");
            release_input(bit_index);
            await(KO, 1, reached);
            if (!reached) fail("ko does not ask for DATA once the held bit is let go");
            await(DRAINED, 1, reached);
            drained = reached;
            if (!reached) fail("the stage does not return to NULL after the held bit");
            $display("hold input %0s: ko %0s DATA with the bit held NULL and %0s NULL with it held DATA for %0d steps, %0s",
                bit_name(bit_index), waited_data ? "kept asking for" : "did not keep asking for",
                waited_null ? "kept asking for" : "did not keep asking for", WAIT_STEPS,
                failures == hold_failures ? "ok" : "FAIL");
        end

        // The input register waits for each bit of the output register, and outputs_complete for each of S, Co and P
        for (output_index = 0; drained && output_index < 3; output_index = output_index + 1) begin
            hold_failures = failures;
            {x, y, ci} = 3'b000;
            await(KO, 1, reached);
            if (!reached) fail("ko does not ask for DATA within the wait");
            hold(output_index);
            apply_data(0);
            await(COMPLETE, 1, reached);
            waited_data = !reached;
            if (reached) fail("outputs_complete asserts with an output held NULL");
            await(KO, 0, reached);
            if (!reached) fail("ko does not ask for NULL within the wait");
            waited_register = 1;
            if (output_index < 2) begin
                // S and Co belong to the output register
                apply_null(0);
                await(KO, 1, reached);
                if (reached || !every_bit_data(input_register)) begin
                    waited_register = 0;
                    fail("the input register leaves DATA with an output register bit held NULL");
                end
            end
            release_output(output_index);
            await(COMPLETE, 1, reached);
            if (!reached) fail("outputs_complete does not assert once the held output is let go");
            hold(output_index);
            if (output_index < 2) begin
                await(KO, 1, reached);
                if (!reached) fail("ko does not ask for DATA within the wait");
                {x, y, ci} = 3'b111;
                apply_data(7);
                await(KO, 0, reached);
                if (reached || input_register !== 6'b0) begin
                    waited_register = 0;
                    fail("the input register takes DATA with an output register bit held DATA");
                end
            end else begin
                apply_null(0);
            end
            await(COMPLETE, 0, reached);
            waited_null = !reached;
            if (reached) fail("outputs_complete deasserts with an output held DATA");
            release_output(output_index);
            await(COMPLETE, 0, reached);
            if (!reached) fail("outputs_complete does not deassert once the held output is let go");
            if (output_index < 2) begin
                await(KO, 0, reached);
                if (!reached) fail("ko does not ask for NULL within the wait");
                apply_null(7);
            end
            await(DRAINED, 1, reached);
            drained = reached;
            if (!reached) fail("the stage does not return to NULL after the held output");
            $display("hold %0s: outputs_complete %0s deasserted under DATA and %0s asserted under NULL for %0d steps%0s, %0s",
                output_name(output_index), waited_data ? "stayed" : "did not stay",
                waited_null ? "stayed" : "did not stay", WAIT_STEPS,
                output_index == 2 ? "" : waited_register ? ", the input register waited" : ", the input register did not wait",
                failures == hold_failures ? "ok" : "FAIL");
        end

        // S and Co wait for ki while the next stage stalls
        if (drained) begin
            hold_failures = failures;
            answering = 0;
            {x, y, ci} = 3'b101;
            await(KO, 1, reached);
            if (!reached) fail("ko does not ask for DATA within the wait");
            apply_data(5);
            await(KO, 0, reached);
            if (!reached) fail("ko does not ask for NULL within the wait");
            apply_null(5);
            repeat (WAIT_STEPS) #(STEP);
            waited_data = is_data(S0, S1) && is_data(Co0, Co1);
            if (!waited_data) fail("S and Co do not keep DATA while ki asks for DATA");
            ki = 0;
            await(OUTPUTS_NULL, 1, reached);
            if (!reached) fail("S and Co do not return to NULL once ki asks for NULL");
            {x, y, ci} = 3'b010;
            await(KO, 1, reached);
            if (!reached) fail("ko does not ask for DATA within the wait");
            apply_data(2);
            await(KO, 0, reached);
            if (!reached) fail("ko does not ask for NULL within the wait");
            repeat (WAIT_STEPS) #(STEP);
            waited_null = is_null(S0, S1) && is_null(Co0, Co1);
            if (!waited_null) fail("S and Co take DATA while ki asks for NULL");
            answering = 1;
            ki = 1;
            apply_null(2);
            await(DRAINED, 1, reached);
            if (!reached) fail("the stage does not return to NULL after the stall");
            $display("stall: S and Co %0s DATA while ki asked for DATA and %0s NULL while ki asked for NULL for %0d steps, %0s",
                waited_data ? "kept" : "did not keep", waited_null ? "kept" : "did not keep", WAIT_STEPS,
                failures == hold_failures ? "ok" : "FAIL");
        end

        finished = 1;
        if (failures == 0 && completed == VECTORS) begin
            $display("fa_stage_tb: PASS %0d of 8 DATA vectors", completed);
            $finish(0);
        end else begin
            $display("fa_stage_tb: FAIL %0d failures, %0d of 8 DATA vectors", failures, completed);
            $fatal(1, "fa_stage_tb failed");
        end
    end
endmodule
