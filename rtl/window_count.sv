// ============================================================================
// window_count.sv   settle wait and error count over 2^N words
// ============================================================================

module window_count #(
    parameter int SETTLE = 8
) (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic        ready,
    input  logic [3:0]  words_log2,
    input  logic [4:0]  errors,
    output logic        counting,
    output logic        finished,
    output logic [15:0] error_total
);

    typedef enum logic [1:0] {
        IDLE,
        WAIT_READY,
        SETTLING,
        COUNTING
    } state_t;

    state_t      state;
    logic [15:0] words;
    logic [15:0] last_word;
    logic [16:0] error_sum;

    assign last_word = 16'((17'd1 << words_log2) - 17'd1);
    assign error_sum = {1'b0, error_total} + {12'd0, errors};
    assign counting  = state == COUNTING;

    // An abort drops the window, and a start in any state begins a fresh
    // one. A finish raised on the edge before an abort is still high in the
    // abort's cycle, so the owner must drop it.
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            words       <= 16'd0;
            finished    <= 1'b0;
            error_total <= 16'd0;
        end else begin
            finished <= 1'b0;
            if (abort) begin
                state <= IDLE;
                words <= 16'd0;
            end else if (start) begin
                state       <= WAIT_READY;
                words       <= 16'd0;
                error_total <= 16'd0;
            end else begin
                case (state)
                    WAIT_READY:
                        if (ready)
                            state <= SETTLING;
                    SETTLING: begin
                        words <= words + 16'd1;
                        if (words == 16'(SETTLE - 1)) begin
                            words <= 16'd0;
                            state <= COUNTING;
                        end
                    end
                    COUNTING: begin
                        words       <= words + 16'd1;
                        error_total <= error_sum[16] ? 16'hFFFF : error_sum[15:0];
                        if (words == last_word) begin
                            state    <= IDLE;
                            finished <= 1'b1;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
