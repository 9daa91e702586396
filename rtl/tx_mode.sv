`timescale 1ns/1ps
// tx_mode: the link's modes at the word clock and the word register in front of the 2:1 stage.
//
// States (st_q):
//   S_IDLE   electrical idle: every word constant (all zero, all one while invert = 1), post
//            setting 16 (16 of 32 legs on the post tap: each pad at the common mode behind its
//            calibrated impedance)
//   S_DATA   the data source: tx_word's word, or at 1.5 Gb/s (gen1) its bits 0..15, each sent
//            twice; every bit inverted while invert = 1; post setting gen1 ? set_gen1 : set_data
//   S_BURST  an out-of-band burst: ALIGN at 1.5 Gb/s (tx_align's five-word cycle, each bit twice,
//            inverted with invert), post setting 0 (no de-emphasis: a burst is judged by its
//            amplitude, and every one of its 32 legs drives the main tap); 10 word clocks (320 UI)
//   S_GAP    the idle between bursts: as S_IDLE (inverted with invert too: the post tap carries
//            the last burst bit's complement into the gap's first UI, which cancels the main
//            tap's constant only when the gap's constant is that bit, ALIGN's last bit inverted as
//            the burst is); 30 word clocks (COMRESET, also sent as COMINIT) or 10 (COMWAKE)
// After reset the state is S_IDLE. Data is sent while send = 1 and the lane is ready: ready_q is
// set by cal_done (the first bring-up has finished) and cleared by enable = 0, so a later
// cal_start restart does not stop the data (the driver keeps its codes during a restart); tx_cal
// clears cal_done when enable falls, so that after enable rises again no data goes out before the
// new bring-up ends. An accepted request (oob_go, from tx_regs, which accepts it only while
// oob_free) starts six bursts and six gaps from the next word clock; a request taken while data
// is sent (S_DATA) starts with one gap of its kind instead (lead_q), so that the first burst
// follows electrical idle as the others do. After the sixth gap the state is S_DATA (send = 1,
// ready) or S_IDLE. enable = 0 ends any sequence (S_IDLE).
// Unused codes: a counter beyond its last value (cnt_q > 29, nb_q > 5, aidx_q > 4) or beyond it
// in a state (cnt_q > 9 in S_BURST, beyond the gap in S_GAP), or lead_q outside the first gap,
// returns the machine to its reset state (S_IDLE, counters 0).
//
// Every change of state, LINK bit and setting takes effect at a word-clock edge, for a whole
// word: word_q, wset_q, busy_q and idle_q are registered together, from the present state. gen1
// and invert are taken into gen1_q and inv_q at the same edges as st_q takes send's effect, and
// the word is formed from these, so that one LINK write that changes send together with gen1 or
// invert changes the words at one word boundary (formed from st_q with the live gen1, the last
// data word after a write of send = 0, gen1 = 0 would go out undoubled). The generators advance
// by gen1_q (gen1_w, to tx_word), with the words that use their bits. So
// oob_busy rises at the edge where the first burst word (or the lead gap's first word) enters
// word_q and falls at the edge where the first word after the last gap does; idle is 1 for the
// words of S_IDLE and S_GAP.
// prbs_seed holds both PRBS generators at their seed while the state is not S_DATA: the first
// word of S_DATA is the generator's first word (after reset, after idle, after a sequence).
module tx_mode (
    input  logic        clk,          // word clock
    input  logic        rst,          // asynchronous reset
    input  logic        enable,       // CTRL enable
    input  logic        cal_done,
    input  logic        send,         // LINK[0]
    input  logic        gen1,         // LINK[1]
    input  logic        invert,       // LINK[2]
    input  logic        oob_go,       // one word clock: start a sequence
    input  logic        oob_wake,     // with oob_go: 1 COMWAKE, 0 COMRESET
    input  logic [31:0] src,          // tx_word's source word, bit 0 first
    input  logic [3:0]  set_data,     // post setting for data at 3 Gb/s (POST_SEL's choice)
    input  logic [3:0]  set_gen1,     // post setting at 1.5 Gb/s (PRESET_GEN1)
    input  logic [15:0] align_src,    // tx_align's word for align_idx
    output logic [2:0]  align_idx,
    output logic        prbs_seed,    // hold the generators at their seed
    output logic [31:0] word,         // registered: the word for the 2:1 stage
    output logic [4:0]  wset,         // registered: its post setting, 0..16
    output logic        oob_busy,     // registered with word
    output logic        oob_kind,     // the sequence being sent: 1 COMWAKE, 0 COMRESET
    output logic        idle,         // registered with word: an electrical idle word
    output logic        oob_free,     // a request can start now
    output logic        gen1_w        // gen1 as the words use it (the generators' advance)
);
    typedef enum logic [1:0] {S_IDLE = 2'd0, S_DATA = 2'd1, S_BURST = 2'd2, S_GAP = 2'd3} st_t;
    localparam logic [4:0] BURST_LAST = 5'd9;       // 10 word clocks
    localparam logic [4:0] GAP_LAST_RESET = 5'd29;  // 30 word clocks
    localparam logic [4:0] GAP_LAST_WAKE = 5'd9;    // 10 word clocks
    localparam logic [2:0] BURSTS_LAST = 3'd5;      // six bursts
    localparam logic [2:0] ALIGN_LAST = 3'd4;       // five words a cycle
    localparam logic [4:0] SET_IDLE = 5'd16;

    // fsm_encoding "none": synthesis keeps this encoding, for which the unused codes are defined.
    (* fsm_encoding = "none" *) st_t st_q;
    st_t        st_d;
    logic [4:0] cnt_q, cnt_d;         // word clocks in the present burst or gap
    logic [2:0] nb_q, nb_d;           // burst number 0..5
    logic [2:0] aidx_q, aidx_d;       // ALIGN word index 0..4
    logic       wake_q, wake_d;       // the sequence is COMWAKE
    logic       lead_q, lead_d;       // the present gap is the lead gap before the first burst
    logic       ready_q;
    logic       gen1_q, inv_q;        // gen1 and invert, registered with st_q
    logic       data_ok, legal;
    logic [4:0] gap_last;

    assign gap_last = wake_q ? GAP_LAST_WAKE : GAP_LAST_RESET;
    assign data_ok  = send && ready_q;
    assign legal = (nb_q <= BURSTS_LAST) && (aidx_q <= ALIGN_LAST) && (cnt_q <= GAP_LAST_RESET) &&
                   !(st_q == S_BURST && cnt_q > BURST_LAST) &&
                   !(st_q == S_GAP && cnt_q > gap_last) &&
                   !(lead_q && (st_q != S_GAP || nb_q != 3'd0));

    always_comb begin
        st_d   = st_q;
        cnt_d  = cnt_q;
        nb_d   = nb_q;
        aidx_d = aidx_q;
        wake_d = wake_q;
        lead_d = lead_q;
        if (!legal || !enable) begin
            st_d   = S_IDLE;
            cnt_d  = '0;
            nb_d   = '0;
            aidx_d = '0;
            wake_d = 1'b0;
            lead_d = 1'b0;
        end else if (oob_go) begin
            // From data: a lead gap first (electrical idle before the first burst).
            if (st_q == S_DATA) st_d = S_GAP; else st_d = S_BURST;
            lead_d = (st_q == S_DATA);
            cnt_d  = '0;
            nb_d   = '0;
            aidx_d = '0;
            wake_d = oob_wake;
        end else begin
            case (st_q)
                S_IDLE: if (data_ok) st_d = S_DATA;
                S_DATA: if (!data_ok) st_d = S_IDLE;
                S_BURST: begin
                    aidx_d = (aidx_q == ALIGN_LAST) ? 3'd0 : aidx_q + 3'd1;
                    if (cnt_q == BURST_LAST) begin
                        st_d  = S_GAP;
                        cnt_d = '0;
                    end else begin
                        cnt_d = cnt_q + 5'd1;
                    end
                end
                default: begin    // S_GAP
                    if (cnt_q == gap_last) begin
                        cnt_d  = '0;
                        aidx_d = '0;
                        lead_d = 1'b0;
                        if (lead_q) begin
                            st_d  = S_BURST;         // the lead gap ends: the first burst
                        end else if (nb_q == BURSTS_LAST) begin
                            nb_d  = '0;
                            if (data_ok) st_d = S_DATA; else st_d = S_IDLE;
                        end else begin
                            nb_d  = nb_q + 3'd1;
                            st_d  = S_BURST;
                        end
                    end else begin
                        cnt_d = cnt_q + 5'd1;
                    end
                end
            endcase
        end
    end

    // The word and its post setting, from the present state.
    function automatic logic [31:0] twice(input logic [15:0] x);
        for (int i = 0; i < 16; i++) begin
            twice[2*i]   = x[i];
            twice[2*i+1] = x[i];
        end
    endfunction

    logic [31:0] w;
    logic [4:0]  s;
    always_comb begin
        case (st_q)
            S_DATA: begin
                w = (gen1_q ? twice(src[15:0]) : src) ^ {32{inv_q}};
                s = gen1_q ? {1'b0, set_gen1} : {1'b0, set_data};
            end
            S_BURST: begin
                w = twice(align_src) ^ {32{inv_q}};
                s = 5'd0;
            end
            default: begin
                w = {32{inv_q}};
                s = SET_IDLE;
            end
        endcase
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            st_q     <= S_IDLE;
            cnt_q    <= '0;
            nb_q     <= '0;
            aidx_q   <= '0;
            wake_q   <= 1'b0;
            lead_q   <= 1'b0;
            ready_q  <= 1'b0;
            gen1_q   <= 1'b0;
            inv_q    <= 1'b0;
            word     <= '0;
            wset     <= SET_IDLE;
            oob_busy <= 1'b0;
            idle     <= 1'b1;
        end else begin
            st_q     <= st_d;
            cnt_q    <= cnt_d;
            nb_q     <= nb_d;
            aidx_q   <= aidx_d;
            wake_q   <= wake_d;
            lead_q   <= lead_d;
            ready_q  <= enable && (ready_q || cal_done);
            gen1_q   <= gen1;
            inv_q    <= invert;
            word     <= w;
            wset     <= s;
            oob_busy <= (st_q == S_BURST || st_q == S_GAP);
            idle     <= (st_q == S_IDLE || st_q == S_GAP);
        end
    end

    assign align_idx = aidx_q;
    assign prbs_seed = (st_q != S_DATA);
    assign oob_kind  = wake_q;
    assign oob_free  = ready_q && (st_q == S_IDLE || st_q == S_DATA);
    assign gen1_w    = gen1_q;
endmodule
