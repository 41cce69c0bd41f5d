// ============================================================================
// test_pi_drive.sv   interpolator stepper against the pin order
// ============================================================================
`timescale 1ns / 1ps

module test_pi_drive;

    logic        clk_word = 1'b0;
    logic        rst_n = 1'b0;
    logic [5:0]  target = 6'd0;
    logic [15:0] en;
    logic        qi;
    logic        qq;
    logic [5:0]  code;
    logic        settled;

    pi_drive dut (.*);

    always #0.4 clk_word = !clk_word;

    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input int misses);
        if (misses == 0) begin
            $display("ok   %s", name);
            passed++;
        end else begin
            $display("FAIL %s (%0d misses)", name, misses);
            failed++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Reference pins of a code, typed from the interpolator's definition
    // ------------------------------------------------------------------------

    function automatic logic [17:0] pins_of(input int value);
        int quadrant = value / 16;
        int fraction = value % 16;
        int weight = (quadrant % 2 == 0) ? fraction : 16 - fraction;
        logic [17:0] pins;
        for (int k = 0; k < 16; k++)
            pins[k] = k < weight;
        pins[16] = quadrant == 1 || quadrant == 2;
        pins[17] = quadrant == 2 || quadrant == 3;
        return pins;
    endfunction

    function automatic logic [17:0] pins_now();
        return {qq, qi, en};
    endfunction

    function automatic int ones(input logic [17:0] value);
        int count = 0;
        for (int k = 0; k < 18; k++)
            count += value[k];
        return count;
    endfunction

    function automatic bit thermometer(input logic [15:0] value);
        logic [16:0] plus_one = {1'b0, value} + 17'd1;
        return (plus_one & {1'b0, value}) == 17'd0;
    endfunction

    // a step is legal when one pin moves, the enables stay a thermometer,
    // and a select moves only while its own input carries no weight
    function automatic int step_faults(input logic [17:0] previous, input logic [17:0] present);
        logic [17:0] moved = previous ^ present;
        int faults = 0;
        if (ones(moved) > 1) faults++;
        if (!thermometer(present[15:0])) faults++;
        if (moved[16] && present[15:0] != 16'hFFFF) faults++;
        if (moved[17] && present[15:0] != 16'h0000) faults++;
        return faults;
    endfunction

    function automatic int quadrant_crossings(input int from, input int to);
        int up = ((to - from) % 64 + 64) % 64;
        int count = 0;
        int value = from;
        if (up <= 32) begin
            for (int i = 0; i < up; i++) begin
                if (value % 16 == 15) count++;
                value = (value + 1) % 64;
            end
        end else begin
            for (int i = 0; i < 64 - up; i++) begin
                if (value % 16 == 0) count++;
                value = (value + 63) % 64;
            end
        end
        return count;
    endfunction

    // ------------------------------------------------------------------------
    // Moves
    // ------------------------------------------------------------------------

    int          move_cycles;
    int          move_faults;
    int          moved_bits[$];

    task automatic settle_at(input int value);
        target = 6'(value);
        repeat (80) @(posedge clk_word);
        #0.1;
    endtask

    // step to a code, checking every clock edge on the way
    task automatic move_to(input int value, input int limit);
        logic [17:0] previous;
        logic [17:0] present;
        move_cycles = 0;
        move_faults = 0;
        moved_bits.delete();
        previous = pins_now();
        target = 6'(value);
        while (pins_now() != pins_of(value) || !settled) begin
            @(posedge clk_word);
            #0.1;
            present = pins_now();
            move_cycles++;
            move_faults += step_faults(previous, present);
            if (previous == present && !settled) move_faults++;
            for (int k = 0; k < 18; k++)
                if (previous[k] != present[k]) moved_bits.push_back(k);
            previous = present;
            if (move_cycles > limit) begin
                move_faults++;
                break;
            end
        end
        if (code != 6'(value)) move_faults++;
        repeat (3) @(posedge clk_word);
        #0.1;
        if (pins_now() != pins_of(value) || !settled) move_faults++;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int     misses;
    int     steps_expected;
    integer seed = 7;

    // boundary moves and the pins expected to move, in order
    int from_codes[8] = '{15, 16, 31, 32, 47, 48, 63, 0};
    int to_codes[8]   = '{16, 15, 32, 31, 48, 47, 0, 63};
    int first[8]      = '{15, 16, 0, 17, 15, 16, 0, 17};
    int second[8]     = '{16, 15, 17, 0, 16, 15, 17, 0};
    string names[8]   = '{"15 to 16 is en15 then qi", "16 to 15 is qi then en15",
                                  "31 to 32 is en0 then qq", "32 to 31 is qq then en0",
                                  "47 to 48 is en15 then qi", "48 to 47 is qi then en15",
                                  "63 to 0 is en0 then qq", "0 to 63 is qq then en0"};

    initial begin
        repeat (2) @(posedge clk_word);
        #0.1 rst_n = 1'b1;

        // reset state is code 0
        report("reset pins are code 0", int'(pins_now() != pins_of(0)) + int'(!settled));

        // every code to every code
        misses = 0;
        for (int from = 0; from < 64; from++)
            for (int to = 0; to < 64; to++) begin
                settle_at(from);
                if (pins_now() != pins_of(from)) misses++;
                steps_expected = (((to - from) % 64 + 64) % 64 <= 32) ? ((to - from) % 64 + 64) % 64
                                                                        : 64 - ((to - from) % 64 + 64) % 64;
                steps_expected += quadrant_crossings(from, to);
                move_to(to, 40);
                misses += move_faults;
                if (move_cycles != steps_expected) misses++;
            end
        report("4096 moves: one pin a cycle, selects at zero weight, shortest path", misses);

        // quadrant boundaries in both directions
        begin
            for (int i = 0; i < 8; i++) begin
                settle_at(from_codes[i]);
                move_to(to_codes[i], 4);
                misses = move_faults + int'(moved_bits.size() != 2);
                if (moved_bits.size() == 2)
                    misses += int'(moved_bits[0] != first[i]) + int'(moved_bits[1] != second[i]);
                report(names[i], misses);
            end
        end

        // targets that change while a move is under way
        begin
            logic [17:0] previous;
            logic [17:0] present;
            misses = 0;
            previous = pins_now();
            for (int cycle = 0; cycle < 20000; cycle++) begin
                if ($unsigned($random(seed)) % 5 == 0) begin
                    target = 6'($unsigned($random(seed)) % 64);
                end
                @(posedge clk_word);
                #0.1;
                present = pins_now();
                misses += step_faults(previous, present);
                previous = present;
            end
            move_to(int'(target), 40);
            misses += move_faults;
            report("20000 cycles of random targets keep every step legal", misses);
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "test_pi_drive failed");
        $finish;
    end

endmodule
