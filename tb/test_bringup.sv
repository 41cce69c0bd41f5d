// ============================================================================
// test_bringup.sv   training and scans of rx_logic on a behavioural lane
// ============================================================================
`timescale 1ns / 1ps

module test_bringup;

    // ------------------------------------------------------------------------
    // Logic under test
    // ------------------------------------------------------------------------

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

    // ------------------------------------------------------------------------
    // Behavioural lane
    // ------------------------------------------------------------------------

    // Units are DAC steps and interpolator codes (16 codes a UI). Bit n is
    // sampled best at 16 n + centre_code. A sample keeps its own bit's
    // level within 0.1 UI of that point, blends linearly towards its
    // neighbour's, and is their mean from 0.3 UI to the bit edge. h0 and h1
    // are those of gain code 3, and gain_sel scales both by the code's gain.
    real    h0_steps = 15.0;
    real    h1_steps = -1.5;
    real    noise_steps = 0.3;
    real    offset_steps[8];
    real    gain[8];
    real    applied_gain = 1.0;
    int     gain_select_errors = 0;
    int     centre_code = 21;
    bit     signal_on = 1'b1;
    integer noise_seed = 11;

    bit     prbs_bits[127];
    longint unwrapped = 0;
    int     last_code = 0;
    bit     previous_decision = 1'b0;
    int     phase_errors = 0;

    function automatic int code_of(input logic [15:0] en, input logic qi, input logic qq);
        int weight = 0;
        int quadrant;
        for (int k = 0; k < 16; k++)
            weight += en[k];
        quadrant = qq ? (qi ? 2 : 3) : (qi ? 1 : 0);
        return (16 * quadrant + ((quadrant % 2 == 0) ? weight : 16 - weight)) % 64;
    endfunction

    function automatic real level(input longint n);
        longint index = (n % 127 + 127) % 127;
        longint earlier = ((n - 1) % 127 + 127) % 127;
        real a = prbs_bits[index] ? 1.0 : -1.0;
        real b = prbs_bits[earlier] ? 1.0 : -1.0;
        return applied_gain * (h0_steps * a + h1_steps * b);
    endfunction

    function automatic real sample(input longint slot);
        longint time_code = 16 * slot + unwrapped - centre_code;
        longint n = (time_code + 8 + 16 * 1024) / 16 - 1024;
        real    offset = real'(time_code - 16 * n) / 16.0;
        real    distance = offset < 0 ? -offset : offset;
        real    own = distance <= 0.1 ? 1.0 : (distance >= 0.3 ? 0.5 : 1.0 - (distance - 0.1) * 2.5);
        longint neighbour = offset < 0 ? n - 1 : n + 1;
        return own * level(n) + (1.0 - own) * level(neighbour);
    endfunction

    function automatic real noise();
        return noise_steps * real'($dist_normal(noise_seed, 0, 10000)) / 10000.0;
    endfunction

    function automatic real threshold(input int slicer, input logic [5:0] code);
        return real'(int'(code) - 32) + offset_steps[slicer];
    endfunction

    longint cycle_count = 0;

    always @(posedge clk_word) begin
        logic [15:0] value;
        logic [5:0]  up_code[4];
        logic [5:0]  dn_code[4];
        int          codes[4];
        int          step;
        #0.05;
        codes[0] = code_of(pi_en0, pi_qi[0], pi_qq[0]);
        codes[1] = code_of(pi_en1, pi_qi[1], pi_qq[1]);
        codes[2] = code_of(pi_en2, pi_qi[2], pi_qq[2]);
        codes[3] = code_of(pi_en3, pi_qi[3], pi_qq[3]);
        for (int k = 1; k < 4; k++)
            if (codes[k] != (codes[0] + 16 * k) % 64)
                phase_errors++;
        step = ((codes[0] - last_code) % 64 + 64) % 64;
        if (step >= 32)
            step -= 64;
        unwrapped += step;
        last_code = codes[0];

        // gain code of the last edge's flip-flop, the last one kept when not one-hot
        if (!$onehot(gain_sel)) begin
            if (rst_n)
                gain_select_errors++;
        end else
            for (int k = 0; k < 8; k++)
                if (gain_sel[k])
                    applied_gain = gain[k];

        up_code = '{dac_up0, dac_up1, dac_up2, dac_up3};
        dn_code = '{dac_dn0, dac_dn1, dac_dn2, dac_dn3};

        // bit p of the word is phase p % 4, in time order
        for (int p = 0; p < 16; p++) begin
            real y;
            bit  use_up;
            int  k;
            k = p % 4;
            y = (cal_short || !signal_on) ? 0.0 : sample(16 * cycle_count + p);
            use_up = force_up || (!force_dn && previous_decision);
            value[p] = use_up ? y + noise() > threshold(2 * k, up_code[k])
                              : y + noise() > threshold(2 * k + 1, dn_code[k]);
            previous_decision = value[p];
        end
        data <= value;
        cycle_count++;
    end

    // ------------------------------------------------------------------------
    // Register access and reporting
    // ------------------------------------------------------------------------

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

    task automatic write_register(input logic [5:0] address, input logic [7:0] value);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(posedge clk_word);
        #0.1 reg_we = 1'b0;
    endtask

    // reg_rdata follows reg_addr without a clock
    task automatic read_register(input logic [5:0] address, output int value);
        reg_addr = address;
        #0.01 value = int'(reg_rdata);
    endtask

    task automatic read_signed(input logic [5:0] address, output int value);
        read_register(address, value);
        if (value >= 128) value -= 256;
    endtask

    // ------------------------------------------------------------------------
    // Training
    // ------------------------------------------------------------------------

    int     train_cycles;
    int     step_cycles[8];
    int     worst_cycles = 0;
    int     held_gain = -1;    // GAIN_CTRL code written before training, -1 for the search

    task automatic set_lane(input real h0, input real h1, input bit signal,
                            input real off0, input real off1, input real off2, input real off3,
                            input real off4, input real off5, input real off6, input real off7);
        h0_steps = h0;
        h1_steps = h1;
        signal_on = signal;
        offset_steps = '{off0, off1, off2, off3, off4, off5, off6, off7};
    endtask

    // Cycles are counted from the release of rst_n to done or fail.
    task automatic train(input int timeout_units);
        int last_step;
        rst_n = 1'b0;
        repeat (3) @(posedge clk_word);
        #0.1 rst_n = 1'b1;
        train_cycles = 0;

        // TIMEOUT after the restart, because a short one would end the
        // training that the restart replaces
        if (held_gain >= 0) begin
            write_register(6'h1C, 8'h08 | 8'(held_gain));
            train_cycles++;
        end
        if (timeout_units != 64 || held_gain >= 0) begin
            write_register(6'h00, 8'h01);
            train_cycles++;
        end
        if (timeout_units != 64) begin
            write_register(6'h1B, 8'(timeout_units));
            train_cycles++;
        end
        for (int i = 0; i < 8; i++) step_cycles[i] = 0;
        last_step = 0;
        while (!(done || fail) && train_cycles < 400000) begin
            @(posedge clk_word);
            #0.1;
            train_cycles++;
            step_cycles[dut.step]++;
        end
        if (train_cycles > worst_cycles)
            worst_cycles = train_cycles;
        $display("     cycles %0d: reset %0d, offset up %0d, offset dn %0d, coarse %0d, h1 (both searches) %0d, fine %0d",
                 train_cycles, step_cycles[0], step_cycles[1], step_cycles[2], step_cycles[3],
                 step_cycles[4], step_cycles[5]);
    endtask

    // after a restart written by the testbench: done must drop, then
    // training must end
    task automatic wait_training();
        int cycles = 0;
        while ((done || fail) && cycles < 16) begin
            @(posedge clk_word);
            #0.1 cycles++;
        end
        train_cycles = 0;
        while (!(done || fail) && train_cycles < 400000) begin
            @(posedge clk_word);
            #0.1 train_cycles++;
        end
        $display("     cycles %0d after the restart", train_cycles);
    endtask

    // Waits until the h1 search's window reaches the word before `word`,
    // then writes a restart, which the sequencer takes at `word`.
    task automatic restart_at_h1_word(input int word, output bit found);
        int cycles = 0;
        found = 1'b0;
        while (!found && cycles < 100000) begin
            @(posedge clk_word);
            #0.1 cycles++;
            found = dut.step == 3'd4 && dut.sequencer.window.counting
                 && int'(dut.sequencer.window.words) == word - 1;
        end
        if (found)
            write_register(6'h00, 8'h01);
    endtask

    // cycles from a restart to the first offset calibration decision
    task automatic first_decision(output int cycles);
        cycles = 1;
        while (!(dut.step == 3'd1 && dut.sequencer.measuring && dut.sequencer.evaluate) && cycles < 10000) begin
            @(posedge clk_word);
            #0.1 cycles++;
        end
    endtask

    task automatic wait_step(input int wanted);
        int cycles = 0;
        while (int'(dut.step) != wanted && cycles < 100000) begin
            @(posedge clk_word);
            #0.1 cycles++;
        end
    endtask

    function automatic int alias_distance(input int code, input int centre);
        int difference = ((code - centre) % 16 + 16) % 16;
        return difference > 8 ? 16 - difference : difference;
    endfunction

    task automatic trims_match(output bit good);
        int got;
        good = 1'b1;
        for (int i = 0; i < 8; i++) begin
            read_register(6'(8 + i), got);
            if (real'(got) - (32.0 - offset_steps[i]) > 0.75 || (32.0 - offset_steps[i]) - real'(got) > 0.75) begin
                $display("     trim %0d is %0d, expected %0.1f", i, got, 32.0 - offset_steps[i]);
                good = 1'b0;
            end
        end
    endtask

    task automatic dacs_follow_trims(output bit good);
        int h1;
        int trim;
        int dac;
        good = 1'b1;
        read_signed(6'h18, h1);
        for (int i = 0; i < 8; i++) begin
            read_register(6'(8 + i), trim);
            read_register(6'(16 + i), dac);
            if (dac != trim + (i % 2 == 0 ? h1 : -h1))
                good = 1'b0;
        end
    endtask

    // Error-free window of each gain code's sweep, taken from the sequencer
    // as it judges the sweep. A restart clears them.
    int window_low[8];
    int window_length[8];

    always @(posedge clk_word)
        if (!rst_n || dut.sequencer.state.name() == "START")
            for (int k = 0; k < 8; k++) begin
                window_low[k]    = 0;
                window_length[k] = -1;
            end
        else if (dut.sequencer.state.name() == "H1_DECIDE" && dut.sequencer.gauging) begin
            window_low[dut.sequencer.gain_code]    = int'(dut.sequencer.best_start);
            window_length[dut.sequencer.gain_code] = int'(dut.sequencer.best_length);
        end

    // Window length plus twice the distance of its centre from zero, 63 for
    // a window at an end of the sweep
    function automatic int gain_reach(input int code);
        int low;
        int high;
        low  = window_low[code];
        high = low + window_length[code] - 1;
        if (window_length[code] <= 0)
            return 0;
        if (low == -31 || high == 31)
            return 63;
        return window_length[code] + (low + high < 0 ? -(low + high) : low + high);
    endfunction

    // Code, steps and codes tried against the windows of the sweeps: the
    // highest code whose reach is at most GAIN_LIMIT, stepping up from code
    // 0. GAIN_HEIGHT must hold each window's length.
    task automatic gain_follows_rule(output bit good, output int code);
        int limit;
        int steps;
        int height;
        int passed;
        int expected;
        int tried;
        int moves;
        bit heights_good;
        read_register(6'h1D, limit);
        read_register(6'h1E, code);
        read_register(6'h1F, steps);
        passed = -1;
        heights_good = 1'b1;
        for (int k = 0; k < 8; k++) begin
            read_register(6'(8'h28 + k), height);
            if (window_length[k] >= 0) begin
                $display("     gain code %0d: window %0d to %0d, height %0d, reach %0d", k, window_low[k],
                         window_low[k] + window_length[k] - 1, height, gain_reach(k));
                if (height != (gain_reach(k) == 63 ? 63 : window_length[k]))
                    heights_good = 1'b0;
            end else if (height != 0)
                heights_good = 1'b0;
            if (passed < 0 && window_length[k] >= 0 && gain_reach(k) > limit)
                passed = k;
        end
        expected = passed < 0 ? 7 : (passed > 0 ? passed - 1 : 0);
        tried = passed < 0 ? 8 : passed + 1;
        moves = passed < 0 ? 7 : passed + (passed > 0 ? 1 : 0);
        good = code == expected && (steps >> 4) == tried && (steps & 15) == moves
            && gain_sel == 8'(1 << code) && heights_good;
        $display("     gain code %0d, %0d steps, %0d codes tried, the rule gives %0d", code, steps & 15,
                 steps >> 4, expected);
    endtask

    // The search kept `wanted`, although the next code's height was within
    // GAIN_LIMIT and so its reach alone sent the search back.
    task automatic gain_kept_below_height(input string name, input int wanted);
        int limit;
        int kept;
        int steps;
        int height;
        read_register(6'h1D, limit);
        read_register(6'h1E, kept);
        read_register(6'h1F, steps);
        read_register(6'(8'h28 + wanted + 1), height);
        report({name, ": code kept below a height within the limit"},
               kept == wanted && (steps >> 4) == wanted + 2 && height <= limit && gain_reach(wanted + 1) > limit);
    endtask

    // trained case: done, trims, h1 in a range, centred code, time
    task automatic expect_trained(input string name, input int h1_low, input int h1_high);
        int h1;
        int code;
        int step;
        int cause;
        int low;
        int high;
        bit good;
        read_signed(6'h18, h1);
        read_register(6'h04, code);
        read_register(6'h03, step);
        read_register(6'h02, cause);
        report({name, ": done, STEP 6, CAUSE 0"}, done && !fail && step == 6 && cause == 0);
        trims_match(good);
        report({name, ": trims cancel the slicer offsets within 0.75 code"}, good);
        $display("     h1 = %0d, code = %0d", h1, code);
        report({name, ": h1 in range"}, h1 >= h1_low && h1 <= h1_high);
        dacs_follow_trims(good);
        report({name, ": DACs at trim +/- h1"}, good);
        report({name, ": code within 2 of the eye centre"}, alias_distance(code, centre_code) <= 2);
        report({name, ": training within 250000 cycles"}, train_cycles <= 250000);
        if (held_gain < 0) begin
            int gain_code;
            gain_follows_rule(good, gain_code);
            report({name, ": gain code follows the rule on the heights"}, good);
        end
        report({name, ": gain_sel one-hot at every cycle"}, gain_select_errors == 0);

        // the running count, cleared as done is seen, stays 0
        write_register(6'h27, 8'h01);
        repeat (2000) @(posedge clk_word);
        #0.1 read_register(6'h25, low);
        read_register(6'h26, high);
        report({name, ": no PRBS error in 2000 words after done"}, low == 0 && high == 0);
    endtask

    task automatic expect_fail(input string name, input int cause, input int index);
        int value;
        int step;
        read_register(6'h02, value);
        read_register(6'h03, step);
        $display("     CAUSE = 0x%02h, STEP = %0d", value, step);
        report(name, fail && !done && step == 7 && (value & 7) == cause && (value >> 4) == index);
    endtask

    // ------------------------------------------------------------------------
    // Scans
    // ------------------------------------------------------------------------

    int scan_errors;
    bit scan_saturated;
    int scan_cycles = 0;

    // cycles in which a scan point drives the codes
    always @(posedge clk_word)
        if (dut.scan_active)
            scan_cycles++;

    task automatic scan(input int point_code, input int thresh);
        int cycles;
        int status;
        int low;
        int high;
        write_register(6'h20, 8'(point_code));
        write_register(6'h21, 8'(thresh));
        write_register(6'h22, 8'h01);
        cycles = 0;
        read_register(6'h01, status);
        while ((status & 8) != 0 && cycles < 10000) begin
            @(posedge clk_word);
            #0.1 cycles++;
            read_register(6'h01, status);
        end
        read_register(6'h23, low);
        read_register(6'h24, high);
        scan_errors = low + 256 * high;
        scan_saturated = (status & 16) != 0;
    endtask

    // ------------------------------------------------------------------------
    // Scripted h1 counts
    // ------------------------------------------------------------------------

    // Per word of a count: 31 closes a point, one error on each of the first
    // two words leaves fewer errors than words but two wrong bits. A span of
    // such points from -20 to -15 ends at -14 with 64 errors, the best span
    // runs from +4 to +31 with 192 errors at +3, and +10 to +25 are
    // error-free, so the span's centre is 17.5 and the lower outer count is
    // the smaller only when the old span's count is kept.
    logic [4:0] scripted_errors;

    always_comb begin
        int position;
        int word_index;
        position = int'(dut.sequencer.position);
        word_index = int'(dut.sequencer.window.words);
        scripted_errors = 5'd0;
        if (dut.sequencer.window.counting) begin
            if ((position >= -20 && position <= -15) || (position >= 4 && position <= 9)
                || (position >= 26 && position <= 31))
                scripted_errors = word_index < 2 ? 5'd1 : 5'd0;
            else if (position == -14)
                scripted_errors = 5'd1;
            else if (position == 3)
                scripted_errors = 5'd3;
            else if (position < 10 || position > 25)
                scripted_errors = 5'd31;
        end
    end

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    logic [6:0] history;
    int         code;
    int         dacs[8];
    bit         restored;
    int         value;

    // The cases run in five parts, each from its own reset, so that
    // test_logic.sh can run them side by side: +part=1 the typical lane,
    // its scans and restarts, +part=2 the other h1 values, +part=3 the
    // failures, +part=4 the gain search and the h1 span, +part=5 the
    // longest training. With no +part every case runs. Parts 2 and 3 hold
    // gain code 3, so their h1 values are those of the lane as set.
    int         part = 0;

    initial begin
        if (!$value$plusargs("part=%d", part))
            part = 0;
        if (part < 0 || part > 5)
            $fatal(1, "test_bringup: +part must be 1 to 5");
        for (int k = 0; k < 8; k++)
            gain[k] = 10.0 ** (real'(k - 3) * 1.5 / 20.0);
        for (int i = 0; i < 127; i++)
            prbs_bits[i] = 1'b0;
        begin
            history = 7'h7F;
            for (int i = 0; i < 127; i++) begin
                prbs_bits[i] = history[5] ^ history[6];
                history = {history[5:0], prbs_bits[i]};
            end
        end

        if (part == 0 || part == 1) begin
        // typical corner: h1 of -4.5 mV
        set_lane(15.0, -1.5, 1'b1, 3.2, -2.1, 0.4, 5.3, -6.2, 1.1, -3.4, 7.0);
        train(64);
        expect_trained("h1 -1.5 steps", -3, 0);
        report("phase k's code is phase 0's + 16k throughout", phase_errors == 0);

        // margin scans after training
        begin
            read_register(6'h04, code);
            restored = 1'b1;
            for (int i = 0; i < 8; i++) read_register(6'(16 + i), dacs[i]);
            scan(code, 0);
            report("scan at the trained point counts 0", scan_errors == 0 && !scan_saturated);
            scan(code, 20);
            report("scan above the eye counts errors", scan_errors > 100 && !scan_saturated);
            scan(code, -20);
            report("scan below the eye counts errors", scan_errors > 100 && !scan_saturated);
            scan(code, 40);
            report("scan past code 63 is saturated", scan_saturated);
            scan((code + 8) % 64, 0);
            report("scan half a UI off counts errors", scan_errors > 100);
            scan(code, 0);
            for (int i = 0; i < 8; i++) begin
                read_register(6'(16 + i), value);
                if (value != dacs[i]) restored = 1'b0;
            end
            read_register(6'h04, value);
            report("codes return after scans", restored && value == code && done);
        end

        // restart in the middle of a scan point
        write_register(6'h20, 8'((code + 8) % 64));
        write_register(6'h21, 8'd20);
        write_register(6'h22, 8'h01);
        repeat (30) @(posedge clk_word);
        #0.1 write_register(6'h00, 8'h01);
        wait_training();
        read_register(6'h01, value);
        expect_trained("restart during a scan", -3, 0);
        report("restart during a scan: scan no longer busy", (value & 8) == 0);

        // hold after done, codes moved by hand, then a restart
        write_register(6'h00, 8'h02);
        write_register(6'h04, 8'd40);
        write_register(6'h10, 8'd3);
        repeat (40) @(posedge clk_word);
        #0.1 read_register(6'h04, value);
        report("hold after done keeps done and applies PI_CODE0", done && value == 40 && dac_up0 == 6'd3);
        write_register(6'h00, 8'h00);
        write_register(6'h00, 8'h01);
        wait_training();
        expect_trained("restart after hold", -3, 0);

        // A scan start written in the cycle after a restart, while done
        // still reads its old value
        write_register(6'h20, 8'((code + 8) % 64));
        write_register(6'h21, 8'd20);
        scan_cycles = 0;
        write_register(6'h00, 8'h01);
        write_register(6'h22, 8'h01);
        read_register(6'h01, value);
        while ((value & 8) != 0) begin
            @(posedge clk_word);
            #0.1 read_register(6'h01, value);
        end
        read_register(6'h23, scan_errors);
        read_register(6'h24, value);
        scan_errors += 256 * value;
        read_register(6'h01, value);
        report("scan start after a restart reads 65535 errors and saturated",
               scan_errors == 65535 && (value & 16) != 0);
        wait_training();
        expect_trained("scan start after a restart", -3, 0);
        report("scan start after a restart moves no code", scan_cycles == 0);

        // Restarts taken at words 60 to 63 of an h1 count window.
        // Calibration must count a fresh window, so its first decision comes
        // no sooner than 16 settle cycles and 64 words after the restart.
        write_register(6'h00, 8'h01);
        for (int word = 60; word <= 63; word++) begin
            bit    found;
            bit    trims_good;
            int    cycles;
            string name;
            name = $sformatf("restart taken at word %0d of 0..63 of an h1 window", word);
            restart_at_h1_word(word, found);
            first_decision(cycles);
            $display("     first calibration decision %0d cycles after the restart", cycles);
            report({name, ": first calibration decision after a fresh window"}, found && cycles >= 80);
            wait_step(3);
            trims_match(trims_good);
            report({name, ": trims cancel the slicer offsets within 0.75 code"}, trims_good);
        end
        wait_training();
        expect_trained("restarts in the last words of h1 windows", -3, 0);
        end

        if (part == 0 || part == 2) begin
        held_gain = 3;

        // slow corner: h1 of +0.3 mV
        set_lane(13.0, 0.1, 1'b1, -1.2, 4.4, -7.7, 2.2, 0.0, -0.6, 9.1, -4.8);
        centre_code = 45;
        train(64);
        expect_trained("h1 +0.1 steps", -1, 1);

        // large h1 of +30 mV
        set_lane(15.0, 10.0, 1'b1, 3.2, -2.1, 0.4, 5.3, -6.2, 1.1, -3.4, 7.0);
        centre_code = 9;
        train(64);
        expect_trained("h1 +10 steps", 9, 11);

        // up1 trims to 46, so the h1 window's upper wall lies beyond code 63
        // while 46 + h1 fits
        set_lane(15.0, 10.0, 1'b1, 3.2, -2.1, -14.0, 5.3, -6.2, 1.1, -3.4, 7.0);
        centre_code = 9;
        train(64);
        expect_trained("h1 +10 steps with up1 at trim 46", 9, 11);

        // dn0's equal point 0.8 code above code 0
        set_lane(15.0, -1.5, 1'b1, 3.2, 31.2, 0.4, 5.3, -6.2, 1.1, -3.4, 7.0);
        centre_code = 21;
        train(64);
        expect_trained("dn0 offset +31.2 steps", -3, 0);

        // Noiseless slicers count all ones below their equal point and none
        // above, a tie between the two codes, which keeps the lower one.
        set_lane(15.0, -1.5, 1'b1, 3.5, -2.5, 0.5, 5.5, -6.5, 1.5, -3.5, 7.5);
        noise_steps = 0.0;
        train(64);
        noise_steps = 0.3;
        begin
            bit good;
            good = 1'b1;
            for (int i = 0; i < 8; i++) begin
                read_register(6'(8 + i), value);
                if (value != 32 - int'(offset_steps[i] + 0.5)) begin
                    $display("     trim %0d is %0d, expected %0d", i, value, 32 - int'(offset_steps[i] + 0.5));
                    good = 1'b0;
                end
            end
            report("noiseless slicers half a code off: a tie keeps the lower code", done && good);
        end

        // large negative h1
        set_lane(15.0, -8.0, 1'b1, 3.2, -2.1, 0.4, 5.3, -6.2, 1.1, -3.4, 7.0);
        centre_code = 30;
        train(64);
        expect_trained("h1 -8 steps", -9, -7);

        // Negative h1 near h0 with every trim at 32, so the coarse scan needs
        // its third nominal h1 and both h1 searches cover 63 points. This is
        // the longest training.
        set_lane(15.0, -15.0, 1'b1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
        centre_code = 40;
        train(64);
        expect_trained("h1 -15 steps, third coarse attempt", -16, -14);
        report("h1 -15 steps: coarse scan ran three attempts", step_cycles[3] > 6000);
        end

        if (part == 0 || part == 3) begin
        held_gain = 3;

        // the centre that the cases above leave behind
        centre_code = 40;

        // no input signal
        set_lane(15.0, -1.5, 1'b0, 3.2, -2.1, 0.4, 5.3, -6.2, 1.1, -3.4, 7.0);
        train(64);
        expect_fail("no input ends in fail, no window at coarse phase", 3, 3);
        scan(0, 0);
        report("scan after a failed training reads 65535 errors and saturated",
               scan_errors == 65535 && scan_saturated);

        // eye of about 7 steps in height and 9 codes in width, with
        // MIN_WIDTH 8 and gain code 3 held: the phase scan passes and the h1
        // window is too short
        set_lane(4.0, -1.0, 1'b1, 3.2, -2.1, 0.4, 5.3, -6.2, 1.1, -3.4, 7.0);
        centre_code = 21;
        rst_n = 1'b0;
        repeat (3) @(posedge clk_word);
        #0.1 rst_n = 1'b1;
        write_register(6'h19, 8'd8);
        write_register(6'h1C, 8'h0B);
        write_register(6'h00, 8'h01);
        wait_training();
        expect_fail("short vertical eye ends in fail, no window at h1, step 4", 3, 4);

        // offsets beyond the DAC's reach
        set_lane(15.0, -1.5, 1'b1, 3.2, -2.1, 0.4, 5.3, 40.0, 1.1, -3.4, 7.0);
        train(64);
        expect_fail("up2 offset +40 steps ends in fail, never trips, index 4", 1, 4);

        set_lane(15.0, -1.5, 1'b1, 3.2, -2.1, 0.4, -45.0, -6.2, 1.1, -3.4, 7.0);
        train(64);
        expect_fail("dn1 offset -45 steps ends in fail, never trips, index 3", 1, 3);

        // trim plus h1 beyond code 63
        set_lane(15.0, 10.0, 1'b1, 3.2, -2.1, -25.0, 5.3, -6.2, 1.1, -3.4, 7.0);
        train(64);
        expect_fail("up1 trim + h1 beyond 63 ends in fail, range, index 2", 2, 2);

        // time-outs
        set_lane(15.0, -1.5, 1'b1, 3.2, -2.1, 0.4, 5.3, -6.2, 1.1, -3.4, 7.0);
        centre_code = 21;
        train(0);
        expect_fail("TIMEOUT 0 ends in fail, time-out, step 1", 4, 1);
        train(1);
        expect_fail("TIMEOUT 1 ends in fail, time-out, step 3", 4, 3);
        end

        if (part == 0 || part == 4) begin
        held_gain = -1;
        centre_code = 21;

        // Code 0 already past the limit stays, and nothing wraps to code 7.
        set_lane(30.0, -1.5, 1'b1, 3.2, -2.1, 0.4, 5.3, -6.2, 1.1, -3.4, 7.0);
        train(64);
        expect_trained("gain: code 0 past the limit", -2, 0);
        read_register(6'h1E, value);
        report("gain: code 0 past the limit stays at code 0", value == 0 && gain_sel == 8'b0000_0001);

        // Code 7 within the limit stays, and nothing wraps to code 0.
        set_lane(5.0, -0.5, 1'b1, 3.2, -2.1, 0.4, 5.3, -6.2, 1.1, -3.4, 7.0);
        train(64);
        expect_trained("gain: code 7 within the limit", -2, 0);
        read_register(6'h1E, value);
        report("gain: code 7 within the limit stays at code 7", value == 7 && gain_sel == 8'b1000_0000);

        // The reach decides where the height alone would not: at code 2 the
        // window is within GAIN_LIMIT but its far edge passes it, so the
        // search goes back to code 1. Once above zero, once below.
        set_lane(15.0, 3.0, 1'b1, 3.2, -2.1, 0.4, 5.3, -6.2, 1.1, -3.4, 7.0);
        train(64);
        expect_trained("gain: h1 +3 steps", 1, 3);
        gain_kept_below_height("gain: h1 +3 steps", 1);

        set_lane(15.0, -2.5, 1'b1, 3.2, -2.1, 0.4, 5.3, -6.2, 1.1, -3.4, 7.0);
        train(64);
        expect_trained("gain: h1 -2.5 steps", -3, -1);
        gain_kept_below_height("gain: h1 -2.5 steps", 1);

        // A code written by the host skips the search.
        held_gain = 5;
        set_lane(15.0, -1.5, 1'b1, 3.2, -2.1, 0.4, 5.3, -6.2, 1.1, -3.4, 7.0);
        train(64);
        expect_trained("gain: held code 5", -3, 0);
        begin
            int steps;
            bit clear;
            clear = 1'b1;
            for (int k = 0; k < 8; k++) begin
                read_register(6'(8'h28 + k), value);
                if (value != 0) clear = 1'b0;
            end
            read_register(6'h1E, value);
            read_register(6'h1F, steps);
            report("gain: held code 5 applied with no search", value == 5 && steps == 0 && clear
                   && gain_sel == 8'b0010_0000);
        end
        held_gain = -1;

        // A restart while the search measures code 1 clears its results and
        // selects code 3 again before calibration.
        set_lane(15.0, -1.5, 1'b1, 3.2, -2.1, 0.4, 5.3, -6.2, 1.1, -3.4, 7.0);
        rst_n = 1'b0;
        repeat (3) @(posedge clk_word);
        #0.1 rst_n = 1'b1;
        code = 0;
        while (!(dut.sequencer.gauging && dut.sequencer.gain_code == 3'd1 && dut.sequencer.window.counting)
               && code < 100000) begin
            @(posedge clk_word);
            #0.1 code++;
        end
        repeat (20) @(posedge clk_word);
        #0.1 write_register(6'h00, 8'h01);
        repeat (3) @(posedge clk_word);
        #0.1;
        begin
            int steps;
            bit clear;
            clear = 1'b1;
            for (int k = 0; k < 8; k++) begin
                read_register(6'(8'h28 + k), value);
                if (value != 0) clear = 1'b0;
            end
            read_register(6'h1E, value);
            read_register(6'h1F, steps);
            report("gain: restart during the search clears it and selects code 3",
                   code < 100000 && value == 3 && steps == 0 && clear && gain_sel == 8'b0000_1000
                   && dut.step <= 3'd1);
        end
        wait_training();
        expect_trained("gain: restart during the search", -3, 0);

        // A gain code that moves nothing on an eye too short for an h1 window
        // of MIN_WIDTH 8: every code is tried and training ends in cause 5.
        // Less noise keeps the coarse scan's four points open.
        for (int k = 0; k < 8; k++)
            gain[k] = 1.0;
        noise_steps = 0.1;
        centre_code = 21;
        set_lane(4.0, -1.0, 1'b1, 3.2, -2.1, 0.4, 5.3, -6.2, 1.1, -3.4, 7.0);
        rst_n = 1'b0;
        repeat (3) @(posedge clk_word);
        #0.1 rst_n = 1'b1;
        write_register(6'h19, 8'd8);
        write_register(6'h00, 8'h01);
        wait_training();
        expect_fail("gain: no code opens, cause 5 at code 7", 5, 7);
        read_register(6'h1F, value);
        report("gain: no code opens after all eight codes tried", value == 8'h87);
        noise_steps = 0.3;
        for (int k = 0; k < 8; k++)
            gain[k] = 10.0 ** (real'(k - 3) * 1.5 / 20.0);

        // h1 span tracking on scripted counts: a shorter span that ends in
        // errors, then the best span running to +31 (see scripted_errors).
        held_gain = 3;
        set_lane(15.0, -1.5, 1'b1, 3.2, -2.1, 0.4, 5.3, -6.2, 1.1, -3.4, 7.0);
        rst_n = 1'b0;
        repeat (3) @(posedge clk_word);
        #0.1 rst_n = 1'b1;
        write_register(6'h1C, 8'h0B);
        write_register(6'h00, 8'h01);
        wait_step(4);
        force dut.sequencer.errors = scripted_errors;
        force dut.sequencer.bit_errors = scripted_errors;
        code = 0;
        while (dut.step == 3'd4 && code < 100000) begin
            @(posedge clk_word);
            #0.1 code++;
        end
        release dut.sequencer.errors;
        release dut.sequencer.bit_errors;
        read_signed(6'h18, value);
        $display("     best span %0d + %0d points, outer counts %0d below and %0d above, h1 %0d",
                 dut.sequencer.best_span_start, dut.sequencer.best_span_length,
                 dut.sequencer.best_span_before, dut.sequencer.best_span_after, value);
        report("h1 span ending at +31 after a shorter span: outer count cleared",
               dut.sequencer.best_span_start == 8'sd4 && dut.sequencer.best_span_length == 8'd28
               && dut.sequencer.best_span_after == 16'hFFFF);
        report("h1 span ending at +31 after a shorter span: half step goes down to 17", value == 17);
        held_gain = -1;
        end

        if (part == 0 || part == 5) begin
        // The longest training at the reset count length: all three coarse
        // attempts, both h1 searches over 63 points, and eight gain codes
        // tried under a limit that no code passes.
        held_gain = -1;
        for (int k = 0; k < 8; k++)
            gain[k] = 1.0;
        set_lane(15.0, -15.0, 1'b1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
        centre_code = 40;
        rst_n = 1'b0;
        repeat (3) @(posedge clk_word);
        #0.1 rst_n = 1'b1;
        write_register(6'h1D, 8'd62);
        write_register(6'h00, 8'h01);
        wait_training();
        train_cycles += 2;
        if (train_cycles > worst_cycles)
            worst_cycles = train_cycles;
        expect_trained("third coarse attempt, eight gain codes", -16, -14);
        read_register(6'h1F, code);
        report("longest training: eight codes tried", (code >> 4) == 8);
        for (int k = 0; k < 8; k++)
            gain[k] = 10.0 ** (real'(k - 3) * 1.5 / 20.0);
        end

        $display("     longest training %0d cycles", worst_cycles);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "test_bringup failed");
        $finish;
    end

endmodule
