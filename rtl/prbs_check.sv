// ============================================================================
// prbs_check.sv   self-synchronising PRBS-7 checker, 16 bits a cycle
// ============================================================================

module prbs_check (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [15:0] data,
    input  logic        clear,
    output logic [4:0]  errors,
    output logic [4:0]  bit_errors,
    output logic [15:0] count
);

    logic [15:0] data_q;
    logic [6:0]  history;
    logic [22:0] stream;
    logic [15:0] mismatch;
    logic [15:0] zeros;
    logic [15:0] mismatch_q;
    logic [15:0] zeros_q;
    logic [5:0]  mismatch_history;
    logic [21:0] mismatch_span;
    logic [6:0]  wrong_history;
    logic [22:0] wrong;
    logic [4:0]  flag_sum;
    logic [4:0]  wrong_sum;
    logic [16:0] count_sum;

    // Bit n must equal b(n-6) xor b(n-7). Seven zeros in a row also count,
    // because the recursion predicts zeros from zeros and would pass a dead
    // input or a threshold above the eye.
    assign stream = {data_q, history};

    always_comb begin
        for (int i = 0; i < 16; i++) begin
            mismatch[i] = stream[i + 7] != (stream[i + 1] ^ stream[i]);
            zeros[i]    = stream[i + 7 -: 7] == 7'd0;
        end
    end

    // One wrong bit flags itself and the two bits that use it. Sent as a
    // zero, the lone one between six and five zeros also flags the six runs
    // of seven zeros that it leaves, eight in all. bit_errors counts each
    // wrong bit once: a mismatch that a wrong bit six or seven bits earlier
    // explains is not counted again, and a run of zeros only where no
    // mismatch lies within its seven bits.
    assign mismatch_span = {mismatch_q, mismatch_history};

    always_comb begin
        wrong = {16'd0, wrong_history};
        for (int i = 0; i < 16; i++)
            wrong[i + 7] = (mismatch_q[i] && !wrong[i + 1] && !wrong[i])
                        || (zeros_q[i] && mismatch_span[i + 6 -: 7] == 7'd0);
    end

    always_comb begin
        flag_sum  = 5'd0;
        wrong_sum = 5'd0;
        for (int i = 0; i < 16; i++) begin
            flag_sum  = flag_sum + {4'd0, mismatch_q[i] || zeros_q[i]};
            wrong_sum = wrong_sum + {4'd0, wrong[i + 7]};
        end
    end

    assign count_sum = {1'b0, count} + {12'd0, errors};

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            data_q           <= 16'd0;
            history          <= 7'd0;
            mismatch_q       <= 16'd0;
            zeros_q          <= 16'd0;
            mismatch_history <= 6'd0;
            wrong_history    <= 7'd0;
            errors           <= 5'd0;
            bit_errors       <= 5'd0;
            count            <= 16'd0;
        end else begin
            data_q           <= data;
            history          <= data_q[15:9];
            mismatch_q       <= mismatch;
            zeros_q          <= zeros;
            mismatch_history <= mismatch_q[15:10];
            wrong_history    <= wrong[22:16];
            errors           <= flag_sum;
            bit_errors       <= wrong_sum;
            if (clear)
                count <= 16'd0;
            else if (count_sum[16])
                count <= 16'hFFFF;
            else
                count <= count_sum[15:0];
        end
    end

endmodule
