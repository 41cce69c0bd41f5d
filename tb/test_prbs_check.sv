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

    task automatic next_word(output logic [15:0] value);
        for (int i = 0; i < 16; i++) begin
            value[i] = state[5] ^ state[6];
            state    = {state[5:0], value[i]};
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

    // mode 0 PRBS, 1 PRBS with one bit flipped in word 'flip_word',
    // 2 all zeros, 3 all ones, 4 bit order reversed, 5 inverted PRBS
    task automatic drive(input int words, input int mode, input int flip_word, input int flip_bit);
        for (int w = 0; w < words; w++) begin
            logic [15:0] value;
            next_word(value);
            case (mode)
                1: if (w == flip_word) value[flip_bit] = !value[flip_bit];
                2: value = 16'h0000;
                3: value = 16'hFFFF;
                4: value = reversed(value);
                5: value = ~value;
                default: ;
            endcase
            data = value;
            @(posedge clk_word);
            #0.1 clear = 1'b0;
        end
    endtask

    int error_sum;
    always @(posedge clk_word) error_sum += errors;

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        repeat (2) @(posedge clk_word);
        #0.1 rst_n = 1'b1;

        // clean stream after start-up
        drive(4, 0, 0, 0);
        clear_count();
        drive(3, 0, 0, 0);
        error_sum = 0;
        drive(500, 0, 0, 0);
        report("clean PRBS-7 over 8000 bits counts 0", count == 16'd0 && error_sum == 0);

        // one flipped bit costs itself and the two bits that use it
        clear_count();
        drive(20, 1, 5, 9);
        drive(4, 0, 0, 0);
        report("one flipped bit counts 3", count == 16'd3);

        // flipped bit across a word boundary
        clear_count();
        drive(20, 1, 5, 14);
        drive(4, 0, 0, 0);
        report("flipped bit near a word boundary counts 3", count == 16'd3);

        // dead input
        clear_count();
        drive(100, 2, 0, 0);
        report("all zeros count 16 a word", errors == 5'd16 && count >= 16'd1550 && count <= 16'd1600);

        clear_count();
        drive(100, 3, 0, 0);
        report("all ones count 16 a word", errors == 5'd16 && count >= 16'd1550 && count <= 16'd1600);

        // bit order
        clear_count();
        drive(100, 4, 0, 0);
        report("PRBS with data[15] taken as oldest counts errors", count > 16'd500);

        clear_count();
        drive(100, 5, 0, 0);
        report("inverted PRBS counts every bit", count >= 16'd1550);

        // resynchronises after a dead spell
        drive(5, 0, 0, 0);
        clear_count();
        drive(300, 0, 0, 0);
        report("clean again after the dead input", count == 16'd0);

        // saturation
        drive(5000, 2, 0, 0);
        report("count saturates at 65535", count == 16'hFFFF);
        clear_count();
        drive(1, 0, 0, 0);
        report("clear empties the count", count == 16'd0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "test_prbs_check failed");
        $finish;
    end

endmodule
