`timescale 1ns/1ps
// tx_regs: the register file (word-clock domain) and the post-tap thermometer.
//
// Register map (reg_addr, reg_wdata bits; reset value):
//   0 CTRL        [0] enable (1): 1 powers the lane and starts the bring-up, 0 leaves the
//                     outputs high-impedance and the replica off
//                 [1] cal_start (write 1): restart the bring-up sequence from the start codes
//                 [2] watch_en (1): the drift watchdog checks the held codes
//                 [3] clear (write 1): clear the reg_refused status
//                 [4] reseed (write 1): reload both PRBS registers with all ones
//   1 DATA_SEL    [1:0] 0 PRBS7 (reset), 1 PRBS31, 2 user word, 3 idle (all zero)
//   2 POST_SEL    [1:0] 0 off, 1 short preset, 2 long preset (reset), 3 direct setting
//   3 PRESET_SHORT  setting 0..15 (reset PRESET_SHORT)
//   4 PRESET_LONG   setting 0..15 (reset PRESET_LONG)
//   5 POST_DIRECT   setting 0..15 (reset 0)
//   6, 7          no register: writes are ignored
// A write of a setting above 15 (any of bits 7..4 set) to 3, 4 or 5 is refused: the register
// keeps its value and reg_refused rises (it stays high until reset or a CTRL clear).
// The selected setting k gives post[i] = 1 for i < k (k legs of 32 on the post tap).
module tx_regs #(
    parameter int unsigned PRESET_SHORT = 5,
    parameter int unsigned PRESET_LONG  = 11
) (
    input  logic        clk,          // word clock
    input  logic        rst,          // synchronous reset
    input  logic        we,
    input  logic [2:0]  addr,
    input  logic [7:0]  wdata,
    output logic        enable,
    output logic        cal_start,    // one word clock pulse
    output logic        watch_en,
    output logic        reseed,       // one word clock pulse
    output logic [1:0]  data_sel,
    output logic [31:0] post,
    output logic        reg_refused
);
    localparam int unsigned MAX_SETTING = 15;
    localparam logic [31:0] THERM_RESET = (32'd1 << PRESET_LONG) - 32'd1;  // post after reset

    initial begin
        if (PRESET_SHORT > MAX_SETTING || PRESET_LONG > MAX_SETTING)
            $error("tx_regs: preset reset values must be 0..15");
    end

    typedef enum logic [1:0] {POST_OFF = 2'd0, POST_SHORT = 2'd1, POST_LONG = 2'd2,
                              POST_DIRECT = 2'd3} post_sel_t;

    logic       enable_q, watch_q, start_q, reseed_q, refused_q;
    logic [1:0] data_sel_q;
    post_sel_t  post_sel_q;
    logic [3:0] short_q, long_q, direct_q;
    logic [31:0] post_q;

    logic legal;        // the written value is a legal setting (0..15)
    logic [3:0] k;      // the selected setting

    assign legal = (wdata[7:4] == 4'd0);

    always_ff @(posedge clk) begin
        if (rst) begin
            enable_q   <= 1'b1;
            watch_q    <= 1'b1;
            start_q    <= 1'b0;
            reseed_q   <= 1'b0;
            refused_q  <= 1'b0;
            data_sel_q <= 2'd0;
            post_sel_q <= POST_LONG;
            short_q    <= 4'(PRESET_SHORT);
            long_q     <= 4'(PRESET_LONG);
            direct_q   <= 4'd0;
        end else begin
            start_q  <= 1'b0;
            reseed_q <= 1'b0;
            if (we) begin
                case (addr)
                    3'd0: begin
                        enable_q <= wdata[0];
                        start_q  <= wdata[1];
                        watch_q  <= wdata[2];
                        reseed_q <= wdata[4];
                        if (wdata[3]) refused_q <= 1'b0;
                    end
                    3'd1: data_sel_q <= wdata[1:0];
                    3'd2: post_sel_q <= post_sel_t'(wdata[1:0]);
                    3'd3: if (legal) short_q  <= wdata[3:0]; else refused_q <= 1'b1;
                    3'd4: if (legal) long_q   <= wdata[3:0]; else refused_q <= 1'b1;
                    3'd5: if (legal) direct_q <= wdata[3:0]; else refused_q <= 1'b1;
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (post_sel_q)
            POST_SHORT:  k = short_q;
            POST_LONG:   k = long_q;
            POST_DIRECT: k = direct_q;
            default:     k = 4'd0;
        endcase
    end

    // The thermometer of the selected setting (continuous, so that it is evaluated only when k
    // changes), registered so that post changes only on word-clock edges, one word clock after the
    // register write. post[31:16] are constant 0 and synthesise to ties.
    logic [31:0] therm;
    for (genvar i = 0; i < 32; i++) begin : g_therm
        assign therm[i] = (5'(i) < {1'b0, k});
    end

    always_ff @(posedge clk) begin
        if (rst) post_q <= THERM_RESET;
        else     post_q <= therm;
    end

    assign enable      = enable_q;
    assign cal_start   = start_q;
    assign watch_en    = watch_q;
    assign reseed      = reseed_q;
    assign data_sel    = data_sel_q;
    assign post        = post_q;
    assign reg_refused = refused_q;
endmodule
