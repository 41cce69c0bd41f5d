// ============================================================================
// rx_logic.sv   bring-up logic of the receiver lane
// ============================================================================

module rx_logic (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [15:0] data,
    input  logic [5:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic        cal_short,
    output logic        force_up,
    output logic        force_dn,
    output logic [15:0] pi_en0,
    output logic [15:0] pi_en1,
    output logic [15:0] pi_en2,
    output logic [15:0] pi_en3,
    output logic [3:0]  pi_qi,
    output logic [3:0]  pi_qq,
    output logic [5:0]  dac_up0,
    output logic [5:0]  dac_up1,
    output logic [5:0]  dac_up2,
    output logic [5:0]  dac_up3,
    output logic [5:0]  dac_dn0,
    output logic [5:0]  dac_dn1,
    output logic [5:0]  dac_dn2,
    output logic [5:0]  dac_dn3,
    output logic [7:0]  gain_sel,
    output logic [31:0] word,
    output logic        word_clk,
    output logic        done,
    output logic        fail
);

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    // register controls
    logic             hold;
    logic             restart;
    logic             scan_start;
    logic             prbs_clear;
    logic [7:0]       min_width;
    logic [7:0]       words_log2;
    logic [7:0]       timeout;
    logic [5:0]       scan_code;
    logic [7:0]       scan_thresh;
    logic [3:0][5:0]  manual_pi;
    logic [7:0][5:0]  manual_dac;
    logic [3:0]       words_log2_used;
    logic             gain_hold;
    logic [2:0]       gain_held_code;
    logic [7:0]       gain_limit;

    // checker
    logic [4:0]       errors;
    logic [4:0]       bit_errors;
    logic [15:0]      prbs_count;

    // sequencer
    logic [5:0]       seq_code;
    logic [7:0][5:0]  seq_dac;
    logic [7:0][5:0]  trim;
    logic [7:0]       h1;
    logic [2:0]       gain_code;
    logic [3:0]       gain_steps;
    logic [3:0]       gain_tried;
    logic [7:0][5:0]  gain_heights;
    logic [2:0]       step;
    logic [2:0]       cause;
    logic [2:0]       cause_index;
    logic             busy;

    // scan
    logic             scan_active;
    logic             scan_busy;
    logic [5:0]       scan_point_code;
    logic [7:0][5:0]  scan_dac;
    logic [15:0]      scan_errors;
    logic             scan_saturated;

    // codes
    logic [3:0][5:0]  base_pi;
    logic [7:0][5:0]  base_dac;
    logic [3:0][5:0]  pi_target;
    logic [3:0][5:0]  pi_code;
    logic [3:0]       pi_settled;
    logic [3:0][15:0] pi_en;
    logic [7:0][5:0]  dac;

    // WORDS_LOG2 above 15 counts 2^15 words
    assign words_log2_used = words_log2 > 8'd15 ? 4'd15 : words_log2[3:0];

    // ------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------

    rx_regs registers (
        .clk_word       (clk_word),
        .rst_n          (rst_n),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_we         (reg_we),
        .reg_rdata      (reg_rdata),
        .done           (done),
        .fail           (fail),
        .busy           (busy),
        .scan_busy      (scan_busy || scan_start),
        .scan_saturated (scan_saturated),
        .cause          (cause),
        .cause_index    (cause_index),
        .step           (step),
        .pi_code        (pi_code),
        .trim           (trim),
        .dac            (dac),
        .h1             (h1),
        .scan_errors    (scan_errors),
        .prbs_errors    (prbs_count),
        .base_pi        (base_pi),
        .base_dac       (base_dac),
        .gain_code      (gain_code),
        .gain_steps     (gain_steps),
        .gain_tried     (gain_tried),
        .gain_heights   (gain_heights),
        .hold           (hold),
        .restart        (restart),
        .scan_start     (scan_start),
        .prbs_clear     (prbs_clear),
        .min_width      (min_width),
        .words_log2     (words_log2),
        .timeout        (timeout),
        .scan_code      (scan_code),
        .scan_thresh    (scan_thresh),
        .manual_pi      (manual_pi),
        .manual_dac     (manual_dac),
        .gain_hold      (gain_hold),
        .gain_held_code (gain_held_code),
        .gain_limit     (gain_limit)
    );

    prbs_check prbs (
        .clk_word   (clk_word),
        .rst_n      (rst_n),
        .data       (data),
        .clear      (prbs_clear),
        .errors     (errors),
        .bit_errors (bit_errors),
        .count      (prbs_count)
    );

    bringup_seq sequencer (
        .clk_word      (clk_word),
        .rst_n         (rst_n),
        .restart       (restart),
        .hold          (hold),
        .min_width     (min_width),
        .words_log2    (words_log2_used),
        .timeout       (timeout),
        .pi_settled    (&pi_settled),
        .data          (data),
        .errors        (errors),
        .bit_errors    (bit_errors),
        .gain_hold     (gain_hold),
        .gain_held_code(gain_held_code),
        .gain_limit    (gain_limit),
        .code          (seq_code),
        .dac           (seq_dac),
        .trim          (trim),
        .h1            (h1),
        .gain_code     (gain_code),
        .gain_sel      (gain_sel),
        .gain_steps    (gain_steps),
        .gain_tried    (gain_tried),
        .gain_heights  (gain_heights),
        .cal_short     (cal_short),
        .force_up      (force_up),
        .force_dn      (force_dn),
        .step          (step),
        .cause         (cause),
        .cause_index   (cause_index),
        .busy          (busy),
        .done          (done),
        .fail          (fail)
    );

    // done lags a restart by a cycle, so a start also needs training idle
    margin_scan scan (
        .clk_word    (clk_word),
        .rst_n       (rst_n),
        .start       (scan_start),
        .allowed     (hold || (done && !busy)),
        .abort       (restart && !hold),
        .scan_code   (scan_code),
        .scan_thresh (scan_thresh),
        .base_dac    (base_dac),
        .pi_settled  (&pi_settled),
        .words_log2  (words_log2_used),
        .errors      (errors),
        .active      (scan_active),
        .busy        (scan_busy),
        .code        (scan_point_code),
        .dac         (scan_dac),
        .error_count (scan_errors),
        .saturated   (scan_saturated)
    );

    rx_word assembler (
        .clk_word (clk_word),
        .rst_n    (rst_n),
        .data     (data),
        .word     (word),
        .word_clk (word_clk)
    );

    // ------------------------------------------------------------------------
    // Code selection
    // ------------------------------------------------------------------------

    // target priority: scan point, hold codes, sequencer
    always_comb begin
        for (int k = 0; k < 4; k++) begin
            base_pi[k]   = hold ? manual_pi[k] : seq_code + 6'(16 * k);
            pi_target[k] = scan_active ? scan_point_code + 6'(16 * k) : base_pi[k];
        end
        base_dac = hold ? manual_dac : seq_dac;
    end

    for (genvar k = 0; k < 4; k++) begin : interpolator
        pi_drive #(.RESET_CODE(6'(16 * k))) drive (
            .clk_word (clk_word),
            .rst_n    (rst_n),
            .target   (pi_target[k]),
            .en       (pi_en[k]),
            .qi       (pi_qi[k]),
            .qq       (pi_qq[k]),
            .code     (pi_code[k]),
            .settled  (pi_settled[k])
        );
    end

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n)
            dac <= {8{6'd32}};
        else
            dac <= scan_active ? scan_dac : base_dac;
    end

    // ------------------------------------------------------------------------
    // Lane pins
    // ------------------------------------------------------------------------

    assign pi_en0  = pi_en[0];
    assign pi_en1  = pi_en[1];
    assign pi_en2  = pi_en[2];
    assign pi_en3  = pi_en[3];
    assign dac_up0 = dac[0];
    assign dac_dn0 = dac[1];
    assign dac_up1 = dac[2];
    assign dac_dn1 = dac[3];
    assign dac_up2 = dac[4];
    assign dac_dn2 = dac[5];
    assign dac_up3 = dac[6];
    assign dac_dn3 = dac[7];

endmodule
