`timescale 1ns/1ps
// tx_regs: the register file (word-clock domain): the host's write port, the read-back and the
// status.
//
// The host launches the port from the rising edge of wclk, which tx_logic gives it as an output
// pin; the port is sampled at the FALLING wclk edge in the middle of that word clock (we_s,
// addr_s, wdata_s), and the write takes effect at the next rising edge, one word clock after the
// host launched it. The falling-edge sample leaves the host half a word clock of hold time
// whatever the word clock's insertion delay inside tx_logic (the wclk pin leaves the clock's root,
// the registers sit at the tree's leaves). A write is made once per rising edge of reg_we as
// sampled (we_q holds the sample of the word clock before): a level held for n word clocks makes
// one write, at the first sample that sees it, with the address and data of that sample. The
// host drops reg_we for at least one word clock between writes.
//
// Register map (reg_addr, reg_wdata bits; reset value):
//   0 CTRL        [0] enable (1): 1 powers the lane and starts the bring-up, 0 leaves the
//                     outputs high-impedance and the replica off
//                 [1] cal_start (write 1): restart the bring-up sequence from the start codes
//                 [2] watch_en (1): the drift watchdog checks the held codes
//                 [3] clear (write 1): clear reg_refused and cal_stuck
//                 [4] reseed (write 1): reload both PRBS registers with all ones
//   1 DATA_SEL    [1:0] 0 PRBS7 (reset), 1 PRBS31, 2 user word; 3 is refused
//   2 POST_SEL    [1:0] 0 off, 1 short preset, 2 long preset (reset), 3 direct setting
//   3 PRESET_SHORT  setting 0..15 (reset PRESET_SHORT)
//   4 PRESET_LONG   setting 0..15 (reset PRESET_LONG)
//   5 POST_DIRECT   setting 0..15 (reset 0)
//   6 LINK        [0] send (0): 0 electrical idle, 1 the selected data; [1] gen1 (0): 1.5 Gb/s,
//                 each bit of the word source twice; [2] invert (0): data and bursts inverted
//   7 OOB         write [0] = 1: a COMRESET (= COMINIT) sequence; [1] = 1: a COMWAKE sequence.
//                 Accepted only while oob_free (the lane is ready and no sequence is running or
//                 starting); otherwise, or with both bits set, the write is refused.
//                 Reads [0] 1 while COMRESET is sent, [1] 1 while COMWAKE is sent.
//   8 PRESET_GEN1   setting 0..15 (reset PRESET_GEN1): post at 1.5 Gb/s and in the bursts
//   9 STATUS      read only: [0] cal_done [1] cal_timeout [2] cal_unreachable [3] cal_stuck
//                 [4] reg_refused [5] oob_busy [6] idle [7] 0
//   10..15        no register: writes are ignored, reads give 0
// A refused write leaves every register as it was and raises reg_refused, which stays high
// until reset or a CTRL clear: a setting above 15 (any of bits 7..4 set) to 3, 4, 5 or 8,
// DATA_SEL 3, and an OOB request that cannot start. Write-1 bits read 0.
// reg_rdata is registered: at each rising wclk edge it takes the register at the reg_addr
// sampled at the falling edge before, and holds it until the next rising edge (a host that
// launches an address at rising edge k reads it at rising edge k+2).
module tx_regs #(
    parameter int unsigned PRESET_SHORT = 5,
    parameter int unsigned PRESET_LONG  = 11,
    parameter int unsigned PRESET_GEN1  = 10
) (
    input  logic        clk,          // word clock
    input  logic        rst,          // asynchronous reset
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    // status
    input  logic        cal_done,
    input  logic        cal_timeout,
    input  logic        cal_unreachable,
    input  logic        cal_stuck,
    input  logic        oob_busy,
    input  logic        oob_kind,
    input  logic        idle,
    input  logic        oob_free,
    // controls
    output logic        enable,
    output logic        cal_start,    // one word clock pulse
    output logic        watch_en,
    output logic        reseed,       // one word clock pulse
    output logic        clear,        // one word clock pulse
    output logic [1:0]  data_sel,
    output logic [3:0]  set_data,     // the setting POST_SEL selects
    output logic [3:0]  set_gen1,
    output logic        send,
    output logic        gen1,
    output logic        invert,
    output logic        oob_go,       // one word clock pulse: start the sequence
    output logic        oob_wake,     // the sequence requested: 1 COMWAKE, 0 COMRESET
    output logic        reg_refused,
    output logic [7:0]  rdata
);
    localparam int unsigned MAX_SETTING = 15;

    initial begin
        if (PRESET_SHORT > MAX_SETTING || PRESET_LONG > MAX_SETTING || PRESET_GEN1 > MAX_SETTING)
            $error("tx_regs: preset reset values must be 0..15");
    end

    typedef enum logic [1:0] {POST_OFF = 2'd0, POST_SHORT = 2'd1, POST_LONG = 2'd2,
                              POST_DIRECT = 2'd3} post_sel_t;

    logic       we_s, we_q, wr;      // we_s, addr_s, wdata_s: the port's falling-edge samples
    logic [3:0] addr_s;
    logic [7:0] wdata_s;
    logic       enable_q, watch_q, start_q, reseed_q, clear_q, refused_q;
    logic [1:0] data_sel_q;
    post_sel_t  post_sel_q;
    logic [3:0] short_q, long_q, direct_q, gen1_set_q;
    logic       send_q, gen1_q, invert_q;
    logic       go_q, wake_q;
    logic [7:0] rdata_q, rmux;

    logic legal;        // the written value is a legal setting (0..15)
    assign legal = (wdata_s[7:4] == 4'd0);
    assign wr    = we_s && !we_q;

    always_ff @(negedge clk or posedge rst) begin
        if (rst) begin
            we_s    <= 1'b0;
            addr_s  <= 4'd0;
            wdata_s <= 8'd0;
        end else begin
            we_s    <= we;
            addr_s  <= addr;
            wdata_s <= wdata;
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            we_q       <= 1'b0;
            enable_q   <= 1'b1;
            watch_q    <= 1'b1;
            start_q    <= 1'b0;
            reseed_q   <= 1'b0;
            clear_q    <= 1'b0;
            refused_q  <= 1'b0;
            data_sel_q <= 2'd0;
            post_sel_q <= POST_LONG;
            short_q    <= 4'(PRESET_SHORT);
            long_q     <= 4'(PRESET_LONG);
            direct_q   <= 4'd0;
            gen1_set_q <= 4'(PRESET_GEN1);
            send_q     <= 1'b0;
            gen1_q     <= 1'b0;
            invert_q   <= 1'b0;
            go_q       <= 1'b0;
            wake_q     <= 1'b0;
            rdata_q    <= 8'd0;
        end else begin
            we_q     <= we_s;
            start_q  <= 1'b0;
            reseed_q <= 1'b0;
            clear_q  <= 1'b0;
            go_q     <= 1'b0;
            if (wr) begin
                case (addr_s)
                    4'd0: begin
                        enable_q <= wdata_s[0];
                        start_q  <= wdata_s[1];
                        watch_q  <= wdata_s[2];
                        clear_q  <= wdata_s[3];
                        reseed_q <= wdata_s[4];
                        if (wdata_s[3]) refused_q <= 1'b0;
                    end
                    4'd1: if (wdata_s[1:0] != 2'd3) data_sel_q <= wdata_s[1:0]; else refused_q <= 1'b1;
                    4'd2: post_sel_q <= post_sel_t'(wdata_s[1:0]);
                    4'd3: if (legal) short_q    <= wdata_s[3:0]; else refused_q <= 1'b1;
                    4'd4: if (legal) long_q     <= wdata_s[3:0]; else refused_q <= 1'b1;
                    4'd5: if (legal) direct_q   <= wdata_s[3:0]; else refused_q <= 1'b1;
                    4'd6: begin
                        send_q   <= wdata_s[0];
                        gen1_q   <= wdata_s[1];
                        invert_q <= wdata_s[2];
                    end
                    4'd7: begin
                        if (wdata_s[1:0] == 2'd3 || (wdata_s[1:0] != 2'd0 && (!oob_free || go_q)))
                            refused_q <= 1'b1;
                        else if (wdata_s[1:0] != 2'd0) begin
                            go_q   <= 1'b1;
                            wake_q <= wdata_s[1];
                        end
                    end
                    4'd8: if (legal) gen1_set_q <= wdata_s[3:0]; else refused_q <= 1'b1;
                    default: ;
                endcase
            end
            rdata_q <= rmux;
            // DATA_SEL's unused value 3 (never written) returns to its reset value.
            if (data_sel_q == 2'd3 && !(wr && addr_s == 4'd1)) data_sel_q <= 2'd0;
        end
    end

    always_comb begin
        case (post_sel_q)
            POST_SHORT:  set_data = short_q;
            POST_LONG:   set_data = long_q;
            POST_DIRECT: set_data = direct_q;
            default:     set_data = 4'd0;
        endcase
    end

    always_comb begin
        case (addr_s)
            4'd0:    rmux = {5'd0, watch_q, 1'b0, enable_q};
            4'd1:    rmux = {6'd0, data_sel_q};
            4'd2:    rmux = {6'd0, post_sel_q};
            4'd3:    rmux = {4'd0, short_q};
            4'd4:    rmux = {4'd0, long_q};
            4'd5:    rmux = {4'd0, direct_q};
            4'd6:    rmux = {5'd0, invert_q, gen1_q, send_q};
            4'd7:    rmux = {6'd0, oob_busy && oob_kind, oob_busy && !oob_kind};
            4'd8:    rmux = {4'd0, gen1_set_q};
            4'd9:    rmux = {1'b0, idle, oob_busy, refused_q, cal_stuck, cal_unreachable,
                             cal_timeout, cal_done};
            default: rmux = 8'd0;
        endcase
    end

    assign enable      = enable_q;
    assign cal_start   = start_q;
    assign watch_en    = watch_q;
    assign reseed      = reseed_q;
    assign clear       = clear_q;
    assign data_sel    = data_sel_q;
    assign set_gen1    = gen1_set_q;
    assign send        = send_q;
    assign gen1        = gen1_q;
    assign invert      = invert_q;
    assign oob_go      = go_q;
    assign oob_wake    = wake_q;
    assign reg_refused = refused_q;
    assign rdata       = rdata_q;
endmodule
