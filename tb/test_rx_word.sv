// ============================================================================
// test_rx_word.sv   word pairing and word clock
// ============================================================================
`timescale 1ns / 1ps

module test_rx_word;

    logic        clk_word = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] data = 16'd0;
    logic [31:0] word;
    logic        word_clk;

    rx_word dut (.*);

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

    int          toggles = 0;
    int          pairing = 0;
    int          changes_on_rise = 0;
    int          rises = 0;
    logic        last_clock;
    logic [31:0] last_word;

    initial begin
        repeat (2) @(posedge clk_word);
        #0.1 rst_n = 1'b1;
        report("word and word_clk are 0 after reset", word == 32'd0 && word_clk == 1'b0);

        // data counts up one a cycle, so a word holds n + 1 above n
        last_clock = word_clk;
        last_word  = word;
        for (int n = 0; n < 200; n++) begin
            data = 16'(n);
            @(posedge clk_word);
            #0.1;
            if (word_clk != last_clock) toggles++;
            if (word_clk && !last_clock) begin
                rises++;
                if (word != last_word) changes_on_rise++;
            end
            if (!word_clk && last_clock && n > 2
                && word[31:16] != word[15:0] + 16'd1) pairing++;
            last_clock = word_clk;
            last_word  = word;
        end
        report("word_clk toggles every clk_word cycle", toggles == 200);
        report("word changes only as word_clk falls", rises == 100 && changes_on_rise == 0);
        report("word[31:16] is the newer of two consecutive data words", pairing == 0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "test_rx_word failed");
        $finish;
    end

endmodule
