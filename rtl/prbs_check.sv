// ============================================================================
// prbs_check.sv   self-synchronising PRBS-7 checker, 16 bits a cycle
// ============================================================================

module prbs_check (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [15:0] data,
    input  logic        clear,
    output logic [4:0]  errors,
    output logic [15:0] count
);

    logic [15:0] data_q;
    logic [6:0]  history;
    logic [22:0] stream;
    logic [15:0] flags;
    logic [15:0] flags_q;
    logic [4:0]  flag_sum;
    logic [16:0] count_sum;

    // Bit n must equal b(n-6) xor b(n-7). Seven zeros in a row also count,
    // because the recursion predicts zeros from zeros and would pass a dead
    // input or a threshold above the eye.
    assign stream = {data_q, history};

    always_comb begin
        for (int i = 0; i < 16; i++)
            flags[i] = (stream[i + 7] != (stream[i + 1] ^ stream[i]))
                     || (stream[i + 7 -: 7] == 7'd0);
    end

    always_comb begin
        flag_sum = 5'd0;
        for (int i = 0; i < 16; i++)
            flag_sum = flag_sum + {4'd0, flags_q[i]};
    end

    assign count_sum = {1'b0, count} + {12'd0, errors};

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            data_q  <= 16'd0;
            history <= 7'd0;
            flags_q <= 16'd0;
            errors  <= 5'd0;
            count   <= 16'd0;
        end else begin
            data_q  <= data;
            history <= data_q[15:9];
            flags_q <= flags;
            errors  <= flag_sum;
            if (clear)
                count <= 16'd0;
            else if (count_sum[16])
                count <= 16'hFFFF;
            else
                count <= count_sum[15:0];
        end
    end

endmodule
