// ============================================================================
// bringup_seq.sv   training sequencer from reset to done or fail
// ============================================================================

module bringup_seq (
    input  logic              clk_word,
    input  logic              rst_n,
    input  logic              restart,
    input  logic              hold,
    input  logic [7:0]        min_width,
    input  logic [3:0]        words_log2,
    input  logic [7:0]        timeout,
    input  logic              pi_settled,
    input  logic [15:0]       data,
    input  logic [4:0]        errors,
    input  logic [4:0]        bit_errors,
    input  logic              gain_hold,
    input  logic [2:0]        gain_held_code,
    input  logic [7:0]        gain_limit,
    output logic [5:0]        code,
    output logic [7:0][5:0]   dac,
    output logic [7:0][5:0]   trim,
    output logic [7:0]        h1,
    output logic [2:0]        gain_code,
    output logic [7:0]        gain_sel,
    output logic [3:0]        gain_steps,
    output logic [3:0]        gain_tried,
    output logic [7:0][5:0]   gain_heights,
    output logic              cal_short,
    output logic              force_up,
    output logic              force_dn,
    output logic [2:0]        step,
    output logic [2:0]        cause,
    output logic [2:0]        cause_index,
    output logic              busy,
    output logic              done,
    output logic              fail
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam int SETTLE       = 16;
    localparam int COARSE_LAST  = 23;    // 24 points, two codes apart
    localparam int FINE_HALF    = 12;
    localparam int FINE_LAST    = 2 * FINE_HALF;
    localparam int H1_LAST      = 31;    // h1 search from -31 to +31 steps

    localparam logic [2:0] CAUSE_NONE    = 3'd0;
    localparam logic [2:0] CAUSE_TRIP    = 3'd1;
    localparam logic [2:0] CAUSE_RANGE   = 3'd2;
    localparam logic [2:0] CAUSE_WINDOW  = 3'd3;
    localparam logic [2:0] CAUSE_TIMEOUT = 3'd4;
    localparam logic [2:0] CAUSE_GAIN    = 3'd5;

    localparam logic [2:0] GAIN_MIDDLE   = 3'd3;
    localparam logic [5:0] HEIGHT_FULL   = 6'd63;

    typedef enum logic [3:0] {
        IDLE,
        START,
        CALIBRATE,
        COARSE,
        H1_SEARCH,
        H1_DECIDE,
        GAIN_DECIDE,
        H1_RANGE,
        FINE,
        CENTRE,
        APPLY,
        TRAINED,
        FAILED
    } state_t;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    state_t            state;
    logic              branch;          // 0 up slicers, 1 dn slicers
    logic              refine;          // second h1 search, at the centred phase
    logic              gauging;         // h1 sweep that measures a gain code's height
    logic [5:0]        gain_height;
    logic [5:0]        gain_reach;      // height plus twice the centre's distance from zero
    logic              gain_open;
    logic [7:0]        gain_opened;     // codes whose sweep found an open window
    logic              gain_restart;    // new gain code, fresh time-out
    logic              measuring;
    logic              measure_start;
    logic [2:0]        sar_step;
    logic [3:0][5:0]   sar_code;
    logic [3:0][17:0]  sar_ones;        // ones counted at sar_code
    logic [3:0]        seen_above;      // a count above half ones
    logic [3:0]        seen_below;      // a count at or below half ones
    logic [1:0]        attempt;
    logic signed [7:0] position;
    logic signed [7:0] run_start;
    logic [7:0]        run_length;
    logic signed [7:0] best_start;
    logic [7:0]        best_length;
    logic signed [7:0] span_start;
    logic [7:0]        span_length;
    logic [15:0]       span_before;     // errors of the point below the span
    logic signed [7:0] best_span_start;
    logic [7:0]        best_span_length;
    logic [15:0]       best_span_before;
    logic [15:0]       best_span_after; // errors of the point above the best span
    logic [15:0]       last_errors;
    logic signed [7:0] h1_pick;
    logic [5:0]        coarse_centre;
    logic [5:0]        fine_base;
    logic [2:0]        last_step;
    logic [17:0]       timer;
    logic [15:0]       data_q;
    logic [3:0][17:0]  ones;

    logic              counting;
    logic              finished;
    logic [15:0]       error_total;
    logic [1:0]        wrong_bits;      // saturates at two
    logic              abandon;

    // a restart or hold drops the open count window
    assign abandon = (restart && !hold) || (hold && busy);

    window_count #(.SETTLE(SETTLE)) window (
        .clk_word    (clk_word),
        .rst_n       (rst_n),
        .start       (measure_start),
        .abort       (abandon),
        .ready       (pi_settled),
        .words_log2  (words_log2),
        .errors      (errors),
        .counting    (counting),
        .finished    (finished),
        .error_total (error_total)
    );

    // ------------------------------------------------------------------------
    // Step, time-out and status
    // ------------------------------------------------------------------------

    always_comb begin
        case (state)
            CALIBRATE:     step = branch ? 3'd2 : 3'd1;
            COARSE:        step = 3'd3;
            H1_SEARCH,
            H1_DECIDE,
            GAIN_DECIDE,
            H1_RANGE,
            APPLY:         step = 3'd4;
            FINE, CENTRE:  step = 3'd5;
            TRAINED:       step = 3'd6;
            FAILED:        step = 3'd7;
            default:       step = 3'd0;
        endcase
    end

    logic timed_out;
    assign timed_out = step >= 3'd1 && step <= 3'd5 && step == last_step
                    && timer >= {timeout, 10'd0};
    assign busy      = state != IDLE && state != TRAINED && state != FAILED;

    // The timer steps once every 2^(words_log2 - 6) cycles above 6, so the
    // time-out grows with the count length and every length trains.
    logic [8:0] prescale;
    logic [8:0] tick_mask;
    logic       tick;

    assign tick_mask = words_log2 > 4'd6 ? 9'((10'd1 << (words_log2 - 4'd6)) - 10'd1) : 9'd0;
    assign tick      = (prescale & tick_mask) == tick_mask;

    // ------------------------------------------------------------------------
    // Threshold arithmetic
    // ------------------------------------------------------------------------

    // trim plus (up) or minus (dn) a signed shift, in 8 bits
    function automatic logic signed [7:0] shifted(input logic [5:0] base, input logic is_dn,
                                                  input logic signed [7:0] shift);
        return is_dn ? $signed({2'b00, base}) - shift : $signed({2'b00, base}) + shift;
    endfunction

    function automatic logic signed [7:0] nominal_h1(input logic [1:0] index);
        case (index)
            2'd1:    return 8'sd8;
            2'd2:    return -8'sd8;
            default: return 8'sd0;
        endcase
    endfunction

    // The h1 search sweeps beyond the codes of a slicer whose trim lies
    // far from 32, which then holds code 0 or 63 while the others find the
    // window's walls. A centre beyond its codes fails with cause 2.
    logic signed [7:0] shift;
    logic [7:0][5:0]   shifted_dac;

    always_comb begin
        case (state)
            COARSE:    shift = nominal_h1(attempt);
            H1_SEARCH: shift = position;
            default:   shift = h1;
        endcase
        for (int i = 0; i < 8; i++) begin
            logic signed [7:0] value;
            value          = shifted(trim[i], i % 2 == 1, shift);
            shifted_dac[i] = value < 8'sd0 ? 6'd0 : value > 8'sd63 ? 6'd63 : 6'(value);
        end
    end

    // Range of h1 that keeps all eight codes in 0..63, and the slicer that
    // sets each end. Both ends include 0 because every trim is a code. The
    // range is registered to keep the eight-way compare out of the search's
    // paths, and the trims settle long before the search ends.
    logic signed [7:0] h_low;
    logic signed [7:0] h_high;
    logic [2:0]        low_index;
    logic [2:0]        high_index;
    logic signed [7:0] h_low_next;
    logic signed [7:0] h_high_next;
    logic [2:0]        low_index_next;
    logic [2:0]        high_index_next;

    // pairwise tree, and the lower slicer index wins a tie
    logic signed [7:0] lower[8];
    logic signed [7:0] upper[8];
    logic [2:0]        lower_index[8];
    logic [2:0]        upper_index[8];

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            lower[i]       = i % 2 == 1 ? $signed({2'b00, trim[i]}) - 8'sd63 : -$signed({2'b00, trim[i]});
            upper[i]       = i % 2 == 1 ? $signed({2'b00, trim[i]}) : 8'sd63 - $signed({2'b00, trim[i]});
            lower_index[i] = 3'(i);
            upper_index[i] = 3'(i);
        end
        for (int level = 0; level < 3; level++)
            for (int pair = 0; pair < 4; pair++)
                if (pair < (4 >> level)) begin
                    logic [2:0] left;
                    logic [2:0] right;
                    left  = 3'(pair << (level + 1));
                    right = left + 3'(1 << level);
                    if (lower[right] > lower[left]) begin
                        lower[left]       = lower[right];
                        lower_index[left] = lower_index[right];
                    end
                    if (upper[right] < upper[left]) begin
                        upper[left]       = upper[right];
                        upper_index[left] = upper_index[right];
                    end
                end
        h_low_next      = lower[0];
        h_high_next     = upper[0];
        low_index_next  = lower_index[0];
        high_index_next = upper_index[0];
    end

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            h_low      <= -8'sd31;
            h_high     <= 8'sd31;
            low_index  <= 3'd0;
            high_index <= 3'd0;
        end else begin
            h_low      <= h_low_next;
            h_high     <= h_high_next;
            low_index  <= low_index_next;
            high_index <= high_index_next;
        end
    end

    // ------------------------------------------------------------------------
    // Error-free window of a scan
    // ------------------------------------------------------------------------

    // A point of the h1 search with one wrong bit is clean, so a stray bit
    // never splits its window. The phase scans take error-free points only.
    logic              clean;
    logic signed [7:0] run_start_next;
    logic [7:0]        run_length_next;
    logic signed [7:0] best_start_next;
    logic [7:0]        best_length_next;
    logic [8:0]        needed;

    assign clean  = state == H1_SEARCH ? wrong_bits < 2'd2 : error_total == 16'd0;
    assign needed = min_width == 8'd0 ? 9'd1 : {1'b0, min_width};

    always_comb begin
        run_start_next   = run_start;
        run_length_next  = 8'd0;
        best_start_next  = best_start;
        best_length_next = best_length;
        if (clean) begin
            run_start_next  = run_length == 8'd0 ? position : run_start;
            run_length_next = run_length + 8'd1;
            if (run_length_next > best_length) begin
                best_start_next  = run_start_next;
                best_length_next = run_length_next;
            end
        end
    end

    // The h1 centre comes from the longest span of points with fewer error
    // counts than words. Its walls lie where most patterns fail, so the few
    // counts of a rare pattern, or of the slicer with the largest DAC step,
    // cannot move the centre by a code.
    logic [15:0]       word_mask;
    logic              few_errors;
    logic signed [7:0] span_start_next;
    logic [7:0]        span_length_next;
    logic [15:0]       span_before_next;
    logic signed [7:0] best_span_start_next;
    logic [7:0]        best_span_length_next;
    logic [15:0]       best_span_before_next;
    logic [15:0]       best_span_after_next;

    assign word_mask  = 16'((17'd1 << words_log2) - 17'd1);
    assign few_errors = (error_total & ~word_mask) == 16'd0;

    always_comb begin
        span_start_next       = span_start;
        span_length_next      = 8'd0;
        span_before_next      = span_before;
        best_span_start_next  = best_span_start;
        best_span_length_next = best_span_length;
        best_span_before_next = best_span_before;
        best_span_after_next  = best_span_after;
        if (few_errors) begin
            span_start_next  = span_length == 8'd0 ? position : span_start;
            span_before_next = span_length == 8'd0 ? last_errors : span_before;
            span_length_next = span_length + 8'd1;
            if (span_length_next > best_span_length) begin
                best_span_start_next  = span_start_next;
                best_span_length_next = span_length_next;
                best_span_before_next = span_before_next;
                best_span_after_next  = 16'hFFFF;
            end
        end else if (span_length != 8'd0 && span_length == best_span_length && span_start == best_span_start)
            best_span_after_next = error_total;
    end

    // Centres of the phase windows, coarse points two codes apart
    logic [5:0] coarse_pick;
    logic [5:0] fine_pick;

    assign coarse_pick = 6'(best_start_next) + 6'(best_start_next) + 6'(best_length_next) - 6'd1;
    assign fine_pick   = fine_base + 6'(best_start_next) + 6'((best_length_next - 8'd1) >> 1);

    // Centre of the h1 span. A half step goes to the side whose point
    // outside the span counted fewer errors, where the eye reaches further,
    // and a tie goes away from zero. The centre is then held inside the
    // error-free window, so done still means an open eye.
    logic signed [7:0] best_end;
    logic signed [7:0] best_far;
    logic signed [7:0] best_span_end;
    logic signed [8:0] h1_sum;
    logic              h1_up;
    logic signed [7:0] h1_centre;
    logic signed [7:0] h1_held;
    logic              h1_fits;

    assign best_end      = best_start + $signed(best_length) - 8'sd1;
    assign best_far      = best_end > -best_start ? best_end : -best_start;
    assign best_span_end = best_span_start + $signed(best_span_length) - 8'sd1;
    assign h1_sum        = 9'(best_span_start) + 9'(best_span_end);
    assign h1_up         = best_span_after < best_span_before
                        || (best_span_after == best_span_before && h1_sum > 9'sd0);
    assign h1_centre     = 8'((h1_sum + (h1_sum[0] && h1_up ? 9'sd1 : 9'sd0)) >>> 1);
    assign h1_held       = h1_centre < best_start ? best_start : h1_centre > best_end ? best_end : h1_centre;
    assign h1_fits       = h1_pick >= h_low && h1_pick <= h_high;

    // A gauged window whose centre lies beyond a slicer's codes, and the
    // slicer that sets that end of the range.
    logic              range_cut;
    logic [2:0]        range_index;

    assign range_cut   = gain_reach != 6'd0 && !h1_fits;
    assign range_index = h1_pick < h_low ? low_index : high_index;

    // ------------------------------------------------------------------------
    // Offset calibration decisions
    // ------------------------------------------------------------------------

    // The last count is taken one code above the search's result, and the
    // result moves up when the equal point lies nearer that code: ones at
    // the two codes add to more than one full count. A tie keeps the lower
    // code. A result of 0 or 63 is counted again as it is, and 0 is rounded
    // against the count at code 1 of the search's last step. A slicer trips
    // only when its counts fell on both sides of half inside the code range,
    // so one just beyond code 0 or 63 never passes on its noise.
    logic [3:0][5:0] trial;
    logic [3:0]      more_ones;
    logic [3:0]      never_trips;
    logic [3:0]      edge_code;
    logic [3:0]      round_up;
    logic [3:0][5:0] rounded;
    logic [17:0]     half_count;
    logic [17:0]     full_count;

    assign half_count = 18'd2 << words_log2;
    assign full_count = 18'd4 << words_log2;

    always_comb begin
        for (int k = 0; k < 4; k++) begin
            edge_code[k]   = sar_code[k] == 6'd0 || sar_code[k] == 6'd63;
            if (sar_step != 3'd6)
                trial[k] = sar_code[k] | (6'b100000 >> sar_step);
            else
                trial[k] = edge_code[k] ? sar_code[k] : sar_code[k] + 6'd1;
            more_ones[k]   = ones[k] > half_count;
            never_trips[k] = !(seen_above[k] || more_ones[k]) || !(seen_below[k] || !more_ones[k]);
            round_up[k]    = sar_code[k] != 6'd63 && {1'b0, sar_ones[k]} + {1'b0, ones[k]} > {1'b0, full_count};
            rounded[k]     = round_up[k] ? sar_code[k] + 6'd1 : sar_code[k];
        end
    end

    // Decisions are registered, and the sequencer acts on them a cycle after
    // the window ends, to keep the count compares off the state paths.
    logic            evaluate;
    logic [3:0]      more_ones_q;
    logic [3:0]      never_trips_q;
    logic [3:0][5:0] rounded_q;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            evaluate      <= 1'b0;
            more_ones_q   <= 4'd0;
            never_trips_q <= 4'd0;
            rounded_q     <= '0;
        end else begin
            evaluate      <= finished && !abandon;
            more_ones_q   <= more_ones;
            never_trips_q <= never_trips;
            rounded_q     <= rounded;
        end
    end

    logic [2:0] trip_index;

    always_comb begin
        trip_index = 3'd0;
        for (int k = 3; k >= 0; k--)
            if (never_trips_q[k])
                trip_index = {2'(k), branch};
    end

    // ------------------------------------------------------------------------
    // Bit counts of each phase
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            data_q <= 16'd0;
            ones   <= '0;
        end else begin
            data_q <= data;
            if (measure_start)
                ones <= '0;
            else if (counting)
                for (int k = 0; k < 4; k++)
                    ones[k] <= ones[k] + 18'(data_q[k]) + 18'(data_q[4 + k])
                                       + 18'(data_q[8 + k]) + 18'(data_q[12 + k]);
        end
    end

    // wrong bits over the count window, as the window counts its errors
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n)
            wrong_bits <= 2'd0;
        else if (measure_start)
            wrong_bits <= 2'd0;
        else if (counting && bit_errors != 5'd0)
            wrong_bits <= wrong_bits == 2'd0 && bit_errors == 5'd1 ? 2'd1 : 2'd2;
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            state            <= START;
            branch           <= 1'b0;
            refine           <= 1'b0;
            gauging          <= 1'b0;
            gain_height      <= 6'd0;
            gain_reach       <= 6'd0;
            gain_open        <= 1'b0;
            gain_opened      <= 8'd0;
            gain_restart     <= 1'b0;
            gain_code        <= GAIN_MIDDLE;
            gain_steps       <= 4'd0;
            gain_tried       <= 4'd0;
            gain_heights     <= '0;
            measuring        <= 1'b0;
            measure_start    <= 1'b0;
            sar_step         <= 3'd0;
            sar_code         <= '0;
            sar_ones         <= '0;
            seen_above       <= 4'd0;
            seen_below       <= 4'd0;
            attempt          <= 2'd0;
            position         <= 8'sd0;
            run_start        <= 8'sd0;
            run_length       <= 8'd0;
            best_start       <= 8'sd0;
            best_length      <= 8'd0;
            span_start       <= 8'sd0;
            span_length      <= 8'd0;
            span_before      <= 16'd0;
            best_span_start  <= 8'sd0;
            best_span_length <= 8'd0;
            best_span_before <= 16'd0;
            best_span_after  <= 16'd0;
            last_errors      <= 16'd0;
            h1_pick          <= 8'sd0;
            coarse_centre    <= 6'd0;
            fine_base        <= 6'd0;
            code             <= 6'd0;
            dac              <= {8{6'd32}};
            trim             <= {8{6'd32}};
            h1               <= 8'sd0;
            cause            <= CAUSE_NONE;
            cause_index      <= 3'd0;
        end else begin
            measure_start <= 1'b0;
            gain_restart  <= 1'b0;

            if (restart && !hold) begin
                state     <= START;
                measuring <= 1'b0;
            end else if (hold && busy) begin
                state     <= IDLE;
                measuring <= 1'b0;
            end else if (timed_out) begin
                state       <= FAILED;
                cause       <= CAUSE_TIMEOUT;
                cause_index <= step;
                measuring   <= 1'b0;
            end else begin
                case (state)

                    // Results cleared, up slicers first
                    START: begin
                        state       <= CALIBRATE;
                        branch      <= 1'b0;
                        sar_step    <= 3'd0;
                        sar_code    <= '0;
                        seen_above  <= 4'd0;
                        seen_below  <= 4'd0;
                        dac         <= {8{6'd32}};
                        trim        <= {8{6'd32}};
                        h1          <= 8'sd0;
                        cause       <= CAUSE_NONE;
                        cause_index <= 3'd0;
                        gauging      <= 1'b0;
                        gain_code    <= GAIN_MIDDLE;
                        gain_steps   <= 4'd0;
                        gain_tried   <= 4'd0;
                        gain_heights <= '0;
                        gain_opened  <= 8'd0;
                    end

                    // Six halving steps, then one count beside the result
                    CALIBRATE:
                        if (!measuring) begin
                            for (int k = 0; k < 4; k++)
                                dac[2 * k + int'(branch)] <= trial[k];
                            measure_start <= 1'b1;
                            measuring     <= 1'b1;
                        end else if (evaluate) begin
                            measuring <= 1'b0;
                            if (sar_step != 3'd6) begin
                                // ones at the result, or at the trial while the
                                // result is 0, which leaves those of code 1
                                for (int k = 0; k < 4; k++)
                                    if (more_ones_q[k]) begin
                                        sar_code[k] <= trial[k];
                                        sar_ones[k] <= ones[k];
                                    end else if (sar_code[k] == 6'd0)
                                        sar_ones[k] <= ones[k];
                                seen_above <= seen_above | more_ones_q;
                                seen_below <= seen_below | ~more_ones_q;
                                sar_step   <= sar_step + 3'd1;
                            end else if (never_trips_q != 4'd0) begin
                                state       <= FAILED;
                                cause       <= CAUSE_TRIP;
                                cause_index <= trip_index;
                            end else begin
                                for (int k = 0; k < 4; k++)
                                    trim[2 * k + int'(branch)] <= rounded_q[k];
                                sar_step   <= 3'd0;
                                sar_code   <= '0;
                                seen_above <= 4'd0;
                                seen_below <= 4'd0;
                                if (!branch)
                                    branch <= 1'b1;
                                else begin
                                    state       <= COARSE;
                                    attempt     <= 2'd0;
                                    position    <= 8'sd0;
                                    run_length  <= 8'd0;
                                    best_length <= 8'd0;
                                end
                            end
                        end

                    // Phase sweep at a nominal h1, retried at the next one.
                    // A slicer whose trim cannot take the nominal shift holds
                    // code 0 or 63, as in the h1 search, so that a trim near
                    // a code limit reaches the h1 search and its cause 2.
                    COARSE:
                        if (!measuring) begin
                            code          <= {position[4:0], 1'b0};
                            dac           <= shifted_dac;
                            measure_start <= 1'b1;
                            measuring     <= 1'b1;
                        end else if (evaluate) begin
                            measuring   <= 1'b0;
                            run_start   <= run_start_next;
                            run_length  <= run_length_next;
                            best_start  <= best_start_next;
                            best_length <= best_length_next;
                            position    <= position + 8'sd1;
                            if (position == 8'(COARSE_LAST)) begin
                                position         <= 8'sd0;
                                run_length       <= 8'd0;
                                best_length      <= 8'd0;
                                span_length      <= 8'd0;
                                best_span_length <= 8'd0;
                                best_span_after  <= 16'hFFFF;
                                last_errors      <= 16'hFFFF;
                                if ({best_length_next, 1'b0} >= needed) begin
                                    state         <= H1_SEARCH;
                                    refine        <= 1'b0;
                                    gauging       <= !gain_hold;
                                    gain_code     <= gain_hold ? gain_held_code : 3'd0;
                                    gain_restart  <= 1'b1;
                                    code          <= coarse_pick;
                                    coarse_centre <= coarse_pick;
                                    position      <= 8'(-H1_LAST);
                                end else if (attempt == 2'd2) begin
                                    state       <= FAILED;
                                    cause       <= CAUSE_WINDOW;
                                    cause_index <= 3'd3;
                                end else
                                    attempt <= attempt + 2'd1;
                            end
                        end

                    // Signed h1 sweep, first at the coarse phase and again at
                    // the centred one. A window needs a wall on each side.
                    H1_SEARCH:
                        if (!measuring) begin
                            dac           <= shifted_dac;
                            measure_start <= 1'b1;
                            measuring     <= 1'b1;
                        end else if (evaluate) begin
                            measuring        <= 1'b0;
                            run_start        <= run_start_next;
                            run_length       <= run_length_next;
                            best_start       <= best_start_next;
                            best_length      <= best_length_next;
                            span_start       <= span_start_next;
                            span_length      <= span_length_next;
                            span_before      <= span_before_next;
                            best_span_start  <= best_span_start_next;
                            best_span_length <= best_span_length_next;
                            best_span_before <= best_span_before_next;
                            best_span_after  <= best_span_after_next;
                            last_errors      <= error_total;
                            position         <= position + 8'sd1;
                            if (position == 8'(H1_LAST))
                                state <= H1_DECIDE;
                        end

                    // The window is judged a cycle after the last point, on
                    // its registers, and its centre checked against the code
                    // range a cycle later, to keep both off the count's paths.
                    H1_DECIDE: begin
                        position    <= 8'sd0;
                        run_length  <= 8'd0;
                        best_length <= 8'd0;
                        h1_pick     <= h1_held;
                        if (gauging) begin
                            state       <= GAIN_DECIDE;
                            gain_height <= best_length == 8'd0 ? 6'd0
                                         : best_start == 8'(-H1_LAST) || best_end == 8'(H1_LAST)
                                         ? HEIGHT_FULL : best_length[5:0];
                            gain_reach  <= best_length == 8'd0 ? 6'd0 : 6'({best_far, 1'b1});
                            gain_open   <= best_length != 8'd0 && {1'b0, best_length} >= needed;
                        end else if (best_length == 8'd0 || best_start == 8'(-H1_LAST) || best_end == 8'(H1_LAST)
                            || {1'b0, best_length} < needed) begin
                            state       <= FAILED;
                            cause       <= CAUSE_WINDOW;
                            cause_index <= 3'd4;
                        end else
                            state <= H1_RANGE;
                    end

                    // One code up while the reach stays within the limit, and
                    // back one once it passes. Code 0 past the limit and code 7
                    // within it both stay, so the code never leaves 0 to 7.
                    // The reach is the window's length plus twice its centre's
                    // distance from zero, 2 max(end, -start) + 1, because the
                    // DAC must cover |h1| and half the eye. A window at an end
                    // of the sweep reads 63 for both. The reach is odd, so an
                    // even limit acts as the odd one below it. When the search
                    // would end with no open code but this code's window has
                    // its centre beyond a slicer's codes, the DAC's range is
                    // what closed the codes below, and cause 2 names it.
                    GAIN_DECIDE: begin
                        gain_heights[gain_code] <= gain_height;
                        gain_tried              <= gain_tried + 4'd1;
                        gain_opened[gain_code]  <= gain_open;
                        position                <= 8'(-H1_LAST);
                        span_length             <= 8'd0;
                        best_span_length        <= 8'd0;
                        best_span_after         <= 16'hFFFF;
                        last_errors             <= 16'hFFFF;
                        gain_restart            <= 1'b1;
                        state                   <= H1_SEARCH;
                        if (gain_reach == HEIGHT_FULL || {2'b00, gain_reach} > gain_limit) begin
                            gauging <= 1'b0;
                            if (gain_code != 3'd0) begin
                                gain_code  <= gain_code - 3'd1;
                                gain_steps <= gain_steps + 4'd1;
                                if (!gain_opened[gain_code - 3'd1]) begin
                                    state       <= FAILED;
                                    cause       <= range_cut ? CAUSE_RANGE : CAUSE_GAIN;
                                    cause_index <= range_cut ? range_index : gain_code - 3'd1;
                                end
                            end
                        end else if (gain_code == 3'd7) begin
                            gauging <= 1'b0;
                            if (!gain_open) begin
                                state       <= FAILED;
                                cause       <= range_cut ? CAUSE_RANGE : CAUSE_GAIN;
                                cause_index <= range_cut ? range_index : 3'd7;
                            end
                        end else begin
                            gain_code  <= gain_code + 3'd1;
                            gain_steps <= gain_steps + 4'd1;
                        end
                    end

                    H1_RANGE:
                        if (!h1_fits) begin
                            state       <= FAILED;
                            cause       <= CAUSE_RANGE;
                            cause_index <= range_index;
                        end else begin
                            if (refine)
                                state <= APPLY;
                            else
                                state <= FINE;
                            h1        <= h1_pick;
                            fine_base <= coarse_centre - 6'(FINE_HALF);
                        end

                    // Phase sweep at the trained thresholds
                    FINE:
                        if (!measuring) begin
                            code          <= fine_base + position[5:0];
                            dac           <= shifted_dac;
                            measure_start <= 1'b1;
                            measuring     <= 1'b1;
                        end else if (evaluate) begin
                            measuring   <= 1'b0;
                            run_start   <= run_start_next;
                            run_length  <= run_length_next;
                            best_start  <= best_start_next;
                            best_length <= best_length_next;
                            position    <= position + 8'sd1;
                            if (position == 8'(FINE_LAST)) begin
                                if ({1'b0, best_length_next} < needed) begin
                                    state       <= FAILED;
                                    cause       <= CAUSE_WINDOW;
                                    cause_index <= 3'd5;
                                end else begin
                                    state <= CENTRE;
                                    code  <= fine_pick;
                                end
                            end
                        end

                    CENTRE:
                        if (pi_settled) begin
                            state            <= H1_SEARCH;
                            refine           <= 1'b1;
                            position         <= 8'(-H1_LAST);
                            run_length       <= 8'd0;
                            best_length      <= 8'd0;
                            span_length      <= 8'd0;
                            best_span_length <= 8'd0;
                            best_span_after  <= 16'hFFFF;
                            last_errors      <= 16'hFFFF;
                        end

                    // Thresholds at the final h1. Done waits for the settle
                    // time, so no error of the sweep is still in the checker.
                    APPLY: begin
                        dac      <= shifted_dac;
                        position <= position + 8'sd1;
                        if (position == 8'(SETTLE - 1))
                            state <= TRAINED;
                    end

                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Registered controls and flags
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            last_step <= 3'd0;
            gain_sel  <= 8'd1 << GAIN_MIDDLE;
            prescale  <= 9'd0;
            timer     <= 18'd0;
            cal_short <= 1'b0;
            force_up  <= 1'b0;
            force_dn  <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            last_step <= step;
            prescale  <= step != last_step || gain_restart ? 9'd0 : prescale + 9'd1;
            if (step != last_step || gain_restart)
                timer <= 18'd0;
            else if (tick)
                timer <= timer + 18'd1;
            cal_short <= state == CALIBRATE;
            force_up  <= state == CALIBRATE && !branch;
            force_dn  <= state == CALIBRATE && branch;
            done      <= state == TRAINED;
            fail      <= state == FAILED;
            gain_sel  <= 8'd1 << gain_code;
        end
    end

endmodule
