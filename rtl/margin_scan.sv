// ============================================================================
// margin_scan.sv   one scan point of phase and threshold
// ============================================================================

module margin_scan (
    input  logic              clk_word,
    input  logic              rst_n,
    input  logic              start,
    input  logic              allowed,
    input  logic              abort,
    input  logic [5:0]        scan_code,
    input  logic [7:0]        scan_thresh,
    input  logic [7:0][5:0]   base_dac,
    input  logic              pi_settled,
    input  logic [3:0]        words_log2,
    input  logic [4:0]        errors,
    output logic              active,
    output logic              busy,
    output logic [5:0]        code,
    output logic [7:0][5:0]   dac,
    output logic [15:0]       error_count,
    output logic              saturated
);

    typedef enum logic [1:0] {
        IDLE,
        MEASURE,
        RESTORE
    } state_t;

    state_t          state;
    logic            window_start;
    /* verilator lint_off UNUSEDSIGNAL */
    logic            counting;
    /* verilator lint_on UNUSEDSIGNAL */
    logic            finished;
    logic [15:0]     error_total;
    logic [7:0][5:0] point_dac;
    logic            point_saturated;

    window_count #(.SETTLE(8)) window (
        .clk_word    (clk_word),
        .rst_n       (rst_n),
        .start       (window_start),
        .abort       (abort),
        .ready       (pi_settled),
        .words_log2  (words_log2),
        .errors      (errors),
        .counting    (counting),
        .finished    (finished),
        .error_total (error_total)
    );

    // Thresholds of the point, clamped to the DAC's range. Codes 0 and 63
    // are in range, and only a point beyond them is saturated.
    always_comb begin
        point_saturated = 1'b0;
        for (int i = 0; i < 8; i++) begin
            logic signed [8:0] value;
            value = $signed({3'b000, base_dac[i]}) + $signed(scan_thresh);
            if (value < 9'sd0) begin
                point_dac[i]    = 6'd0;
                point_saturated = 1'b1;
            end else if (value > 9'sd63) begin
                point_dac[i]    = 6'd63;
                point_saturated = 1'b1;
            end else
                point_dac[i] = 6'(value);
        end
    end

    assign active = state == MEASURE;
    assign busy   = state != IDLE;

    // The codes go back when active drops, and busy holds until the
    // interpolators have stepped back. A refused start or a point cut short
    // by a restart reads full-scale errors and saturated, so a host never
    // takes it for an open eye.
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            window_start <= 1'b0;
            code         <= 6'd0;
            dac          <= {8{6'd32}};
            error_count  <= 16'd0;
            saturated    <= 1'b0;
        end else begin
            window_start <= 1'b0;
            case (state)
                IDLE:
                    if (start && allowed && !abort) begin
                        state        <= MEASURE;
                        code         <= scan_code;
                        dac          <= point_dac;
                        saturated    <= point_saturated;
                        window_start <= 1'b1;
                    end else if (start) begin
                        error_count <= 16'hFFFF;
                        saturated   <= 1'b1;
                    end
                MEASURE:
                    if (abort) begin
                        state       <= IDLE;
                        error_count <= 16'hFFFF;
                        saturated   <= 1'b1;
                    end else if (finished) begin
                        state       <= RESTORE;
                        error_count <= error_total;
                    end
                RESTORE:
                    if (pi_settled || abort)
                        state <= IDLE;
                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule
