// ============================================================================
// test_prbs_check.sv   PRBS-7 checker on known streams
// ============================================================================
`timescale 1ns / 1ps

module test_prbs_check;

    logic        clk_word = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] data = 16'd0;
    logic        clear = 1'b0;
    logic [4:0]  errors;
    logic [4:0]  bit_errors;
    logic [15:0] count;

    prbs_check dut (.*);

    always #0.4 clk_word = !clk_word;

    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input bit good);
        if (good) begin
            $display("ok   %s", name);
            passed++;
        end else begin
            $display("FAIL %s", name);
            failed++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Stream source
    // ------------------------------------------------------------------------

    // last seven bits, newest in bit 0
    logic [6:0] state = 7'h5B;
    bit         lone_pending = 1'b0;

    // With lone_pending set, the next lone one, which follows six zeros
    // and precedes five, is sent as a zero.
    task automatic next_word(output logic [15:0] value);
        for (int i = 0; i < 16; i++) begin
            value[i] = state[5] ^ state[6];
            state    = {state[5:0], value[i]};
            if (lone_pending && state[6:1] == 6'd0) begin
                value[i]     = 1'b0;
                lone_pending = 1'b0;
            end
        end
    endtask

    function automatic logic [15:0] reversed(input logic [15:0] value);
        logic [15:0] result;
        for (int i = 0; i < 16; i++)
            result[i] = value[15 - i];
        return result;
    endfunction

    // The running count clears on the first word of the next drive, so the
    // stream never repeats a word.
    task automatic clear_count();
        clear = 1'b1;
    endtask

    task automatic send(input logic [15:0] value);
        data = value;
        @(posedge clk_word);
        #0.1 clear = 1'b0;
    endtask

    // mode 0 PRBS, 2 all zeros, 3 all ones, 4 bit order reversed,
    // 5 inverted PRBS, 6 PRBS with the first lone one sent as a zero
    task automatic drive(input int words, input int mode);
        lone_pending = mode == 6;
        for (int w = 0; w < words; w++) begin
            logic [15:0] value;
            next_word(value);
            case (mode)
                2: value = 16'h0000;
                3: value = 16'hFFFF;
                4: value = reversed(value);
                5: value = ~value;
                default: ;
            endcase
            send(value);
        end
    endtask

    // PRBS with the bits at the given positions from the first bit flipped,
    // -1 for none
    task automatic drive_flipped(input int words, input int first, input int second, input int third);
        for (int w = 0; w < words; w++) begin
            logic [15:0] value;
            next_word(value);
            for (int i = 0; i < 16; i++)
                if (16 * w + i == first || 16 * w + i == second || 16 * w + i == third)
                    value[i] = !value[i];
            send(value);
        end
    endtask

    int error_sum;
    int wrong_sum;
    always @(posedge clk_word) begin
        error_sum += errors;
        wrong_sum += bit_errors;
    end

    // flags and wrong bits of a stream with flipped bits, in clean PRBS
    task automatic flipped(input string name, input int first, input int second, input int third,
                           input int flags, input int wrong);
        drive(4, 0);
        error_sum = 0;
        wrong_sum = 0;
        drive_flipped(20, first, second, third);
        drive(4, 0);
        $display("     %0d flags, %0d wrong bits", error_sum, wrong_sum);
        report(name, error_sum == flags && wrong_sum == wrong);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        repeat (2) @(posedge clk_word);
        #0.1 rst_n = 1'b1;

        // clean stream after start-up
        drive(4, 0);
        clear_count();
        drive(3, 0);
        error_sum = 0;
        wrong_sum = 0;
        drive(500, 0);
        report("clean PRBS-7 over 8000 bits counts 0", count == 16'd0 && error_sum == 0 && wrong_sum == 0);

        // one flipped bit costs itself and the two bits that use it
        clear_count();
        drive_flipped(20, 89, -1, -1);
        drive(4, 0);
        report("one flipped bit counts 3", count == 16'd3);
        clear_count();
        drive_flipped(20, 94, -1, -1);
        drive(4, 0);
        report("flipped bit near a word boundary counts 3", count == 16'd3);

        // wrong bits, each counted once
        flipped("one flipped bit is one wrong bit", 89, -1, -1, 3, 1);
        flipped("flipped bit near a word boundary is one wrong bit", 94, -1, -1, 3, 1);
        flipped("two flipped bits 40 apart are two wrong bits", 89, 129, -1, 6, 2);
        flipped("two adjacent flipped bits are two wrong bits", 89, 90, -1, 4, 2);
        flipped("two flipped bits 6 apart count 3 wrong bits, never fewer than 2", 89, 95, -1, 4, 3);
        flipped("two flipped bits 7 apart count 3 wrong bits, never fewer than 2", 89, 96, -1, 4, 3);
        flipped("flips at n, n+6 and n+7 flag 3 and count 3 wrong bits", 89, 95, 96, 3, 3);

        // the lone one lost
        drive(4, 0);
        error_sum = 0;
        wrong_sum = 0;
        drive(20, 6);
        drive(4, 0);
        $display("     %0d flags, %0d wrong bits", error_sum, wrong_sum);
        report("lone one sent as a zero flags 8 and is one wrong bit", error_sum == 8 && wrong_sum == 1);

        // dead input
        clear_count();
        drive(100, 2);
        report("all zeros count 16 a word", errors == 5'd16 && count >= 16'd1550 && count <= 16'd1600);
        report("all zeros are 16 wrong bits a word", bit_errors == 5'd16);

        clear_count();
        wrong_sum = 0;
        drive(100, 3);
        report("all ones count 16 a word", errors == 5'd16 && count >= 16'd1550 && count <= 16'd1600);
        report("all ones are wrong bits", wrong_sum >= 600);

        // bit order
        clear_count();
        drive(100, 4);
        report("PRBS with data[15] taken as oldest counts errors", count > 16'd500);

        clear_count();
        drive(100, 5);
        report("inverted PRBS counts every bit", count >= 16'd1550);

        // resynchronises after a dead spell
        drive(5, 0);
        clear_count();
        drive(300, 0);
        report("clean again after the dead input", count == 16'd0);

        // saturation
        drive(5000, 2);
        report("count saturates at 65535", count == 16'hFFFF);
        clear_count();
        drive(1, 0);
        report("clear empties the count", count == 16'd0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "test_prbs_check failed");
        $finish;
    end

endmodule
