// ============================================================================
// rx_word.sv   32-bit word assembly and half-rate word clock
// ============================================================================

module rx_word (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [15:0] data,
    output logic [31:0] word,
    output logic        word_clk
);

    logic [15:0] older;

    // word changes as word_clk falls, so it is steady around each rise
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            older    <= 16'd0;
            word     <= 32'd0;
            word_clk <= 1'b0;
        end else begin
            word_clk <= !word_clk;
            if (word_clk)
                word <= {data, older};
            else
                older <= data;
        end
    end

endmodule
