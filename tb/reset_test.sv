// ============================================================================
// reset_test.sv   unknown outputs of rx_logic after reset
// ============================================================================
`timescale 1ns / 1ps

module reset_test;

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

    localparam int ZERO_CYCLES = 2000;
    localparam int PRBS_CYCLES = 20000;

    logic [173:0] outputs;
    assign outputs = {reg_rdata, cal_short, force_up, force_dn, pi_en0, pi_en1, pi_en2, pi_en3,
                      pi_qi, pi_qq, dac_up0, dac_up1, dac_up2, dac_up3, dac_dn0, dac_dn1,
                      dac_dn2, dac_dn3, gain_sel, word, word_clk, done, fail};

    longint unknown_outputs = 0;
    longint gain_select_errors = 0;
    longint checked_cycles = 0;
    bit     counting = 1'b0;
    logic [6:0] history = 7'h7F;

    // Outputs are sampled just before each rising edge, and reg_addr walks
    // every address so that each read path is looked at.
    always @(negedge clk_word) begin
        #0.3;
        if (counting) begin
            for (int i = 0; i < 174; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                    unknown_outputs++;
            if (!$onehot(gain_sel))
                gain_select_errors++;
            checked_cycles++;
        end
    end

    always @(posedge clk_word) begin
        #0.1 reg_addr <= reg_addr + 6'd1;
    end

    task automatic next_prbs_word();
        logic [15:0] value;
        for (int i = 0; i < 16; i++) begin
            value[i] = history[5] ^ history[6];
            history  = {history[5:0], value[i]};
        end
        data = value;
    endtask

    initial begin
        // asserted from time zero, so the first edge already sees reset
        #0.05 counting = 1'b1;
        repeat (4) @(posedge clk_word);

        // released between edges, away from the rising edge
        @(negedge clk_word);
        rst_n = 1'b1;

        repeat (ZERO_CYCLES) @(posedge clk_word);

        // training again on the PRBS
        @(negedge clk_word);
        reg_addr  = 6'h00;
        reg_wdata = 8'h01;
        reg_we    = 1'b1;
        @(posedge clk_word);
        #0.1 reg_we = 1'b0;
        for (int cycle = 0; cycle < PRBS_CYCLES; cycle++) begin
            @(posedge clk_word);
            #0.1 next_prbs_word();
        end
        @(posedge clk_word);

        $display("checked_cycles = %0d", checked_cycles);
        $display("final_step = %0d", dut.step);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("gain_select_errors = %0d", gain_select_errors);
        if (unknown_outputs != 0)
            $fatal(1, "reset_test: unknown outputs");
        if (gain_select_errors != 0)
            $fatal(1, "reset_test: gain_sel not one-hot");
        $finish;
    end

endmodule
