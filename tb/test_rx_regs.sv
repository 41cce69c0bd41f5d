// ============================================================================
// test_rx_regs.sv   register map of rx_logic
// ============================================================================
`timescale 1ns / 1ps

module test_rx_regs;

    logic        clk_word = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] data = 16'd0;
    logic [5:0]  reg_addr = 6'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_rdata;
    logic        cal_short;
    logic        force_up;
    logic        force_dn;
    logic [15:0] pi_en0;
    logic [15:0] pi_en1;
    logic [15:0] pi_en2;
    logic [15:0] pi_en3;
    logic [3:0]  pi_qi;
    logic [3:0]  pi_qq;
    logic [5:0]  dac_up0;
    logic [5:0]  dac_up1;
    logic [5:0]  dac_up2;
    logic [5:0]  dac_up3;
    logic [5:0]  dac_dn0;
    logic [5:0]  dac_dn1;
    logic [5:0]  dac_dn2;
    logic [5:0]  dac_dn3;
    logic [7:0]  gain_sel;
    logic [31:0] word;
    logic        word_clk;
    logic        done;
    logic        fail;

    rx_logic dut (.*);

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

    task automatic write_register(input int address, input int value);
        reg_addr  = 6'(address);
        reg_wdata = 8'(value);
        reg_we    = 1'b1;
        @(posedge clk_word);
        #0.1 reg_we = 1'b0;
    endtask

    task automatic read_register(input int address, output int value);
        reg_addr = 6'(address);
        #0.01 value = int'(reg_rdata);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk_word);
        #0.1;
    endtask

    task automatic read_scan(output int errors, output bit saturated);
        int status;
        int low;
        int high;
        read_register(8'h01, status);
        read_register(8'h23, low);
        read_register(8'h24, high);
        errors = low + 256 * high;
        saturated = (status & 16) != 0;
    endtask

    // scan point with the all-zero data of this bench, returning SCAN_ERR
    task automatic scan_zeros(output int errors, output bit started);
        int status;
        int low;
        int high;
        int cycles = 0;
        write_register(8'h22, 1);
        read_register(8'h01, status);
        started = (status & 8) != 0;
        while ((status & 8) != 0 && cycles < 40000) begin
            wait_cycles(1);
            cycles++;
            read_register(8'h01, status);
        end
        read_register(8'h23, low);
        read_register(8'h24, high);
        errors = low + 256 * high;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int  value;
    int  other;
    int  errors;
    bit  good;
    bit  started;
    bit  saturated;
    int  reset_values[64];
    bit  defined[64];
    int  read_write[64];

    initial begin
        for (int address = 0; address < 64; address++) begin
            reset_values[address] = 0;
            defined[address] = address <= 8'h2F;
            read_write[address] = 0;
        end
        for (int k = 0; k < 4; k++) reset_values[8'h04 + k] = 16 * k;
        for (int i = 0; i < 8; i++) begin
            reset_values[8'h08 + i] = 32;
            reset_values[8'h10 + i] = 32;
        end
        reset_values[8'h01] = 4;
        reset_values[8'h19] = 6;
        reset_values[8'h1A] = 6;
        reset_values[8'h1B] = 64;
        reset_values[8'h1C] = 3;
        reset_values[8'h1D] = 24;
        reset_values[8'h1E] = 3;
        read_write[8'h19] = 8'hFF;
        read_write[8'h1A] = 8'hFF;
        read_write[8'h1B] = 8'hFF;
        read_write[8'h1C] = 8'h0F;
        read_write[8'h1D] = 8'hFF;
        read_write[8'h20] = 8'h3F;
        read_write[8'h21] = 8'hFF;

        // values held in reset, training pending
        wait_cycles(2);
        good = 1'b1;
        for (int address = 0; address < 64; address++) begin
            read_register(address, value);
            if (value != reset_values[address]) begin
                $display("     0x%02h reads 0x%02h in reset", address, value);
                good = 1'b0;
            end
        end
        report("every address reads its reset value", good);
        report("gain_sel selects code 3 in reset", gain_sel == 8'b0000_1000);
        rst_n = 1'b1;

        // read-write registers
        good = 1'b1;
        for (int address = 0; address < 64; address++) if (read_write[address] != 0) begin
            write_register(address, 8'hA5);
            read_register(address, value);
            if (value != (8'hA5 & read_write[address])) good = 1'b0;
            write_register(address, 8'h5A);
            read_register(address, value);
            if (value != (8'h5A & read_write[address])) good = 1'b0;
        end
        report("MIN_WIDTH, WORDS_LOG2, TIMEOUT, GAIN_CTRL, GAIN_LIMIT, SCAN_CODE, SCAN_THRESH read back", good);
        write_register(8'h19, 6);
        write_register(8'h1A, 6);
        write_register(8'h1B, 64);
        write_register(8'h1C, 3);
        write_register(8'h1D, 24);
        write_register(8'h20, 0);
        write_register(8'h21, 0);

        // undefined and write-only addresses
        good = 1'b1;
        for (int address = 0; address < 64; address++)
            if (!defined[address] || address == 8'h22 || address == 8'h27) begin
                write_register(address, 8'hFF);
                read_register(address, value);
                if (value != 0) good = 1'b0;
            end
        report("undefined and write-only addresses read 0", good);

        // read-only registers ignore writes
        good = 1'b1;
        for (int address = 8'h01; address <= 8'h18; address++)
            begin
                read_register(address, other);
                write_register(address, other ^ 8'h15);
                read_register(address, value);
                if (value != other && address != 8'h01 && address != 8'h03) good = 1'b0;
            end
        report("STATUS to H1 ignore writes outside hold", good);
        good = 1'b1;
        for (int address = 8'h1E; address <= 8'h2F; address++)
            if (address == 8'h1E || address == 8'h1F || address >= 8'h28) begin
                read_register(address, other);
                write_register(address, other ^ 8'h15);
                read_register(address, value);
                if (value != other) good = 1'b0;
            end
        report("GAIN_CODE, GAIN_STEPS and GAIN_HEIGHT ignore writes", good);
        report("gain_sel still selects code 3 while training calibrates", gain_sel == 8'b0000_1000);

        // training is under way on zero data, then hold stops it
        read_register(8'h01, value);
        report("training busy after reset", (value & 4) != 0);
        write_register(8'h00, 8'h02);
        wait_cycles(2);
        read_register(8'h00, value);
        read_register(8'h01, other);
        report("hold reads back and idles training", value == 2 && (other & 7) == 0);
        read_register(8'h03, value);
        report("STEP reads 0 in hold", value == 0);

        // codes written in hold
        write_register(8'h04, 10);
        write_register(8'h13, 50);
        wait_cycles(40);
        read_register(8'h04, value);
        read_register(8'h05, other);
        report("PI_CODE0 written in hold is applied, PI_CODE1 kept", value == 10 && other == 16);
        report("pins of interpolator 0 show code 10", pi_en0 == 16'h03FF && pi_qi[0] == 0 && pi_qq[0] == 0);
        read_register(8'h13, value);
        report("DAC dn1 written in hold is applied", value == 50 && dac_dn1 == 6'd50);

        // scans in hold, zero data counts 16 a word
        scan_zeros(errors, started);
        report("scan in hold counts 1024 errors over 64 words of zeros", started && errors == 1024);
        write_register(8'h1A, 2);
        scan_zeros(errors, started);
        report("WORDS_LOG2 2 counts 4 words", errors == 64);
        write_register(8'h1A, 20);
        scan_zeros(errors, started);
        report("WORDS_LOG2 above 15 counts 2^15 words, saturating", errors == 16'hFFFF);
        write_register(8'h1A, 6);
        write_register(8'h21, 8'd40);
        scan_zeros(errors, started);
        read_register(8'h01, value);
        report("scan past code 63 sets the saturated flag", (value & 16) != 0);
        write_register(8'h21, 0);
        read_register(8'h04, value);
        read_register(8'h13, other);
        report("codes return to the hold values after a scan", value == 10 && other == 50);

        // Points landing exactly on codes 0 and 63 are in range, with up0 at
        // 5 the lowest code and dn1 at 50 the highest.
        write_register(8'h10, 5);
        for (int address = 8'h11; address <= 8'h17; address++)
            if (address != 8'h13)
                write_register(address, 30);
        write_register(8'h21, -5);
        scan_zeros(errors, started);
        read_scan(errors, saturated);
        report("scan with up0 exactly at code 0 is not saturated", started && !saturated && errors == 1024);
        write_register(8'h21, -6);
        scan_zeros(errors, started);
        read_scan(errors, saturated);
        report("scan with up0 one step below code 0 is saturated", started && saturated);
        write_register(8'h21, 13);
        scan_zeros(errors, started);
        read_scan(errors, saturated);
        report("scan with dn1 exactly at code 63 is not saturated", started && !saturated && errors == 1024);
        write_register(8'h21, 14);
        scan_zeros(errors, started);
        read_scan(errors, saturated);
        report("scan with dn1 one step above code 63 is saturated", started && saturated);

        // a counted point, not saturated, ahead of the refused start below
        write_register(8'h21, 0);
        scan_zeros(errors, started);
        read_scan(errors, saturated);
        report("scan at threshold 0 in hold counts 1024, not saturated", !saturated && errors == 1024);

        // running PRBS count
        read_register(8'h26, value);
        report("PRBS count grows on zero data", value != 0);
        write_register(8'h27, 1);
        wait_cycles(1);
        read_register(8'h25, value);
        read_register(8'h26, other);
        report("PRBS_CTRL clears the running count", other == 0 && value <= 48);

        // restart is ignored in hold, taken after
        write_register(8'h00, 8'h03);
        wait_cycles(3);
        read_register(8'h03, value);
        report("restart in hold is ignored", value == 0);
        write_register(8'h00, 8'h00);
        wait_cycles(3);
        read_register(8'h03, value);
        report("clearing hold does not restart", value == 0);
        write_register(8'h04, 20);
        wait_cycles(40);
        read_register(8'h04, value);
        report("PI_CODE0 ignores writes outside hold, sequencer's code back", value == 0);
        write_register(8'h00, 8'h01);
        wait_cycles(3);
        read_register(8'h03, value);
        read_register(8'h00, other);
        report("restart starts training and self-clears", value == 1 && other == 0);

        // scans are refused while training, and read full scale
        write_register(8'h22, 1);
        wait_cycles(3);
        read_register(8'h01, value);
        report("scan refused while training", (value & 8) == 0);
        read_scan(errors, saturated);
        report("refused scan reads 65535 errors and saturated", errors == 16'hFFFF && saturated);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "test_rx_regs failed");
        $finish;
    end

endmodule
