// ============================================================================
// pi_drive.sv   interpolator code stepper and thermometer decoder
// ============================================================================

module pi_drive #(
    parameter logic [5:0] RESET_CODE = 6'd0
) (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [5:0]  target,
    output logic [15:0] en,
    output logic        qi,
    output logic        qq,
    output logic [5:0]  code,
    output logic        settled
);

    // half: enables already show code + 1, selects still show code
    logic       half;
    logic [5:0] distance;
    logic [5:0] next_code;
    logic       next_half;
    logic [4:0] next_up;
    logic [3:0] fraction;

    function automatic logic [15:0] enables(input logic [4:0] value);
        logic [4:0]  count;
        logic [15:0] result;
        count = value[4] ? 5'd16 - {1'b0, value[3:0]} : {1'b0, value[3:0]};
        for (int k = 0; k < 16; k++)
            result[k] = 5'(k) < count;
        return result;
    endfunction

    // Next step. A move takes the short way round the 64 codes, a tie goes
    // up, and a quadrant boundary takes two steps through half.
    always_comb begin
        distance  = target - code;
        next_code = code;
        next_half = half;
        if (half) begin
            if (distance == 6'd0 || distance > 6'd32)
                next_half = 1'b0;
            else begin
                next_code = code + 6'd1;
                next_half = 1'b0;
            end
        end else if (distance != 6'd0) begin
            if (distance <= 6'd32) begin
                if (fraction == 4'hF)
                    next_half = 1'b1;
                else
                    next_code = code + 6'd1;
            end else begin
                next_code = code - 6'd1;
                if (fraction == 4'h0)
                    next_half = 1'b1;
            end
        end
    end

    assign settled = !half && code == target;
    assign next_up = next_code[4:0] + 5'd1;
    assign fraction = code[3:0];

    // Registered pins
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            code <= RESET_CODE;
            half <= 1'b0;
            en   <= enables(RESET_CODE[4:0]);
            qi   <= RESET_CODE[5] ^ RESET_CODE[4];
            qq   <= RESET_CODE[5];
        end else begin
            code <= next_code;
            half <= next_half;
            en   <= next_half ? enables(next_up) : enables(next_code[4:0]);
            qi   <= next_code[5] ^ next_code[4];
            qq   <= next_code[5];
        end
    end

endmodule
