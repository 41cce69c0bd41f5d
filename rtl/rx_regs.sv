// ============================================================================
// rx_regs.sv   register block of rx_logic
// ============================================================================

module rx_regs (
    input  logic              clk_word,
    input  logic              rst_n,
    input  logic [5:0]        reg_addr,
    input  logic [7:0]        reg_wdata,
    input  logic              reg_we,
    output logic [7:0]        reg_rdata,

    input  logic              done,
    input  logic              fail,
    input  logic              busy,
    input  logic              scan_busy,
    input  logic              scan_saturated,
    input  logic [2:0]        cause,
    input  logic [2:0]        cause_index,
    input  logic [2:0]        step,
    input  logic [3:0][5:0]   pi_code,
    input  logic [7:0][5:0]   trim,
    input  logic [7:0][5:0]   dac,
    input  logic [7:0]        h1,
    input  logic [15:0]       scan_errors,
    input  logic [15:0]       prbs_errors,
    input  logic [3:0][5:0]   base_pi,
    input  logic [7:0][5:0]   base_dac,
    input  logic [2:0]        gain_code,
    input  logic [3:0]        gain_steps,
    input  logic [3:0]        gain_tried,
    input  logic [7:0][5:0]   gain_heights,

    output logic              hold,
    output logic              restart,
    output logic              scan_start,
    output logic              prbs_clear,
    output logic [7:0]        min_width,
    output logic [7:0]        words_log2,
    output logic [7:0]        timeout,
    output logic [5:0]        scan_code,
    output logic [7:0]        scan_thresh,
    output logic [3:0][5:0]   manual_pi,
    output logic [7:0][5:0]   manual_dac,
    output logic              gain_hold,
    output logic [2:0]        gain_held_code,
    output logic [7:0]        gain_limit
);

    // ------------------------------------------------------------------------
    // Addresses
    // ------------------------------------------------------------------------

    localparam logic [5:0] CTRL        = 6'h00;
    localparam logic [5:0] STATUS      = 6'h01;
    localparam logic [5:0] CAUSE       = 6'h02;
    localparam logic [5:0] STEP        = 6'h03;
    localparam logic [5:0] H1          = 6'h18;
    localparam logic [5:0] MIN_WIDTH   = 6'h19;
    localparam logic [5:0] WORDS_LOG2  = 6'h1A;
    localparam logic [5:0] TIMEOUT     = 6'h1B;
    localparam logic [5:0] GAIN_CTRL   = 6'h1C;
    localparam logic [5:0] GAIN_LIMIT  = 6'h1D;
    localparam logic [5:0] GAIN_CODE   = 6'h1E;
    localparam logic [5:0] GAIN_STEPS  = 6'h1F;
    localparam logic [5:0] SCAN_CODE   = 6'h20;
    localparam logic [5:0] SCAN_THRESH = 6'h21;
    localparam logic [5:0] SCAN_CTRL   = 6'h22;
    localparam logic [5:0] SCAN_ERR_LO = 6'h23;
    localparam logic [5:0] SCAN_ERR_HI = 6'h24;
    localparam logic [5:0] PRBS_ERR_LO = 6'h25;
    localparam logic [5:0] PRBS_ERR_HI = 6'h26;
    localparam logic [5:0] PRBS_CTRL   = 6'h27;

    // The gain search compares the odd reach 2 max(hi, -lo) + 1 with the
    // limit, so 24 keeps a window's far edge within 11 steps of zero, 36.3 mV
    // at the largest DAC step of 3.3 mV. The h1 window reads the eye 7 to 34
    // mV short of its noise-free height, so the noise-free eye can lie
    // further out (make logic-gain-sweep, model).
    localparam logic [7:0] LIMIT_RESET = 8'd24;

    // code registers by group
    logic [3:0] quad_address;
    logic [2:0] octet_address;
    logic [1:0] interpolator;
    logic [2:0] slicer;

    assign quad_address  = reg_addr[5:2];
    assign octet_address = reg_addr[5:3];
    assign interpolator  = reg_addr[1:0];
    assign slicer        = reg_addr[2:0];

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    // Outside hold the manual codes follow the applied ones, so setting
    // hold moves nothing until a code is written.
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            hold        <= 1'b0;
            restart     <= 1'b0;
            scan_start  <= 1'b0;
            prbs_clear  <= 1'b0;
            min_width   <= 8'd6;
            words_log2  <= 8'd6;
            timeout     <= 8'd64;
            scan_code   <= 6'd0;
            scan_thresh <= 8'd0;
            manual_pi   <= '0;
            manual_dac  <= {8{6'd32}};
            gain_hold      <= 1'b0;
            gain_held_code <= 3'd3;
            gain_limit     <= LIMIT_RESET;
        end else begin
            restart    <= reg_we && reg_addr == CTRL && reg_wdata[0];
            scan_start <= reg_we && reg_addr == SCAN_CTRL && reg_wdata[0];
            prbs_clear <= reg_we && reg_addr == PRBS_CTRL && reg_wdata[0];

            if (!hold) begin
                manual_pi  <= base_pi;
                manual_dac <= base_dac;
            end

            if (reg_we)
                case (reg_addr)
                    CTRL:        hold        <= reg_wdata[1];
                    MIN_WIDTH:   min_width   <= reg_wdata;
                    WORDS_LOG2:  words_log2  <= reg_wdata;
                    TIMEOUT:     timeout     <= reg_wdata;
                    SCAN_CODE:   scan_code   <= reg_wdata[5:0];
                    SCAN_THRESH: scan_thresh <= reg_wdata;
                    GAIN_CTRL: begin
                        gain_held_code <= reg_wdata[2:0];
                        gain_hold      <= reg_wdata[3];
                    end
                    GAIN_LIMIT:  gain_limit  <= reg_wdata;
                    default:
                        if (hold) begin
                            if (quad_address == 4'b0001)
                                manual_pi[interpolator] <= reg_wdata[5:0];
                            else if (octet_address == 3'b010)
                                manual_dac[slicer] <= reg_wdata[5:0];
                        end
                endcase
        end
    end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------

    always_comb begin
        reg_rdata = 8'd0;
        case (reg_addr)
            CTRL:        reg_rdata = {6'd0, hold, 1'b0};
            STATUS:      reg_rdata = {3'd0, scan_saturated, scan_busy, busy, fail, done};
            CAUSE:       reg_rdata = {1'b0, cause_index, 1'b0, cause};
            STEP:        reg_rdata = {5'd0, step};
            H1:          reg_rdata = h1;
            MIN_WIDTH:   reg_rdata = min_width;
            WORDS_LOG2:  reg_rdata = words_log2;
            TIMEOUT:     reg_rdata = timeout;
            GAIN_CTRL:   reg_rdata = {4'd0, gain_hold, gain_held_code};
            GAIN_LIMIT:  reg_rdata = gain_limit;
            GAIN_CODE:   reg_rdata = {5'd0, gain_code};
            GAIN_STEPS:  reg_rdata = {gain_tried, gain_steps};
            SCAN_CODE:   reg_rdata = {2'd0, scan_code};
            SCAN_THRESH: reg_rdata = scan_thresh;
            SCAN_ERR_LO: reg_rdata = 8'(scan_errors);
            SCAN_ERR_HI: reg_rdata = 8'(scan_errors >> 8);
            PRBS_ERR_LO: reg_rdata = 8'(prbs_errors);
            PRBS_ERR_HI: reg_rdata = 8'(prbs_errors >> 8);
            default:
                if (quad_address == 4'b0001)
                    reg_rdata = {2'd0, pi_code[interpolator]};
                else if (octet_address == 3'b001)
                    reg_rdata = {2'd0, trim[slicer]};
                else if (octet_address == 3'b010)
                    reg_rdata = {2'd0, dac[slicer]};
                else if (octet_address == 3'b101)
                    reg_rdata = {2'd0, gain_heights[slicer]};
        endcase
    end

endmodule
