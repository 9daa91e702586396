`timescale 1ns/1ps
// tx_logic: the digital part of the transmitter lane.
//
//   rst, ld --> tx_clkgen --arst (ld domain), wclk (93.75 MHz, also an output pin), wrst
//      wclk: tx_regs   (host port: reg_we/addr/wdata -> controls; reg_rdata read-back)
//            tx_word   (PRBS7, PRBS31, user word)  --src--+
//            tx_align  (ALIGN from its 8b/10b codes) -----+--> tx_mode (idle, data, bursts, gaps;
//                                                               gen1, invert) --word, setting-->
//      ld:   tx_ser2   (2:1 stage, falling-edge launch, low half first) --> d[15:0]
//                      (the setting, IDLE_POST_DELAY_LD ld periods later) --> post[31:0]
//      wclk: tx_cal    (bring-up, searches, watchdog)  --held codes--> tx_slew --> pu, pd
//                       ^-- cmp_out                     rpu, rpd, cal_pd, en, rep_en, cmp_clk, flags
//
// The word path, the registers and the calibration run on the word clock; the 2:1 stage and the
// post thermometer run on ld and launch d and post on the falling ld edge, low half (word bits
// 0..15) first. rst is a raw pin: any pulse of at least RST_MIN_NS (the logic's design notes)
// resets every register, asynchronously, and the reset is released synchronously in each domain.
// After reset with no register write: the calibration runs by itself, then the lane sends
// electrical idle until the host writes LINK.send = 1 (then PRBS7 from its first word, post = the
// long preset). pu, pd go to the driver (the two tx_sst_half) and follow the held codes one step
// at a time; rpu, rpd go to tx_replica and carry the calibration's search and watchdog probe codes
// (the held codes otherwise), so that no probe or search code reaches the driver.
// The host's register port and user_word are launched by the host from the rising edge of the wclk
// output and sampled at its falling edge.
// The design notes of the logic give the register map, the modes, the state machines and the timing.
module tx_logic #(
    // De-emphasis preset reset values (settings 0..15 of 32 legs on the post tap).
    parameter int unsigned PRESET_LONG   = 11,
    parameter int unsigned PRESET_SHORT  = 5,
    // The 1.5 Gb/s preset: the model's choice on the far-end PRBS31 eye at 1.5 Gb/s, long
    // channel, slow corner (docs/presets.md, section "1.5 Gb/s (Gen1)").
    parameter int unsigned PRESET_GEN1   = 10,
    // Calibration (word clocks, decisions, codes; codes 0..63 on six bits, bit 0 the half unit).
    parameter int unsigned START_CODE    = 32,
    parameter int unsigned REPLICA_WAIT  = 64,
    // Word clocks that a watchdog check wakes the replica (rep_en) before its first probe code:
    // the replica's wake-up settling with margin (the logic's design notes, "Replica sleep").
    parameter int unsigned WAKE_WAIT     = 40,
    parameter int unsigned PHASE_TIMEOUT = 256,
    parameter int unsigned WATCH_PERIOD  = 512,
    parameter int unsigned PIN_DECISIONS = 4,
    parameter int unsigned WATCH_SPAN    = 12,
    parameter int unsigned HOLD_DECISIONS = 4,  // weak answers at h-1 that pass the watchdog's h-1 probe
    parameter int unsigned MOVE_DECISIONS = 8,  // weak answers at h+1 that fail the watchdog's h+1 probe
    parameter int unsigned STUCK_CHECKS   = 4,  // failed watchdog checks in a row that raise cal_stuck
    // Driver code moves: word clocks a step.
    parameter int unsigned CODE_STEP_WCLK = 4,
    // ld periods from a word's first half at d to its post setting at post: the smallest whole
    // number that never puts the post change on the legs before the first bit of that half, given
    // the lane's delay from d to the legs (the idle bench measures it and checks this value against
    // the rule at each corner: txlane/pipeline.py).
    parameter int unsigned IDLE_POST_DELAY_LD = 1
) (
    input  logic        ld,
    input  logic        rst,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic [31:0] user_word,
    input  logic        cmp_out,
    output logic        wclk,          // the word clock, for the host's port
    output logic [15:0] d,
    output logic [31:0] post,
    output logic [5:0]  pu,            // driver codes (moving one step at a time to the held codes)
    output logic [5:0]  pd,
    output logic [5:0]  rpu,           // replica codes (search and probe codes, else the held codes)
    output logic [5:0]  rpd,
    output logic        en,            // the driver halves' enable (and the replica's in the bring-up)
    output logic        rep_en,        // the replica's enable: 1 in the bring-up and in each check only
    output logic        cal_pd,
    output logic        cmp_clk,
    output logic        cal_done,
    output logic        cal_timeout,
    output logic        cal_unreachable,
    // Status outputs beyond the lane's pins.
    output logic        cal_stuck,     // a watchdog search did not settle; the held codes were kept
    output logic        cal_probe,     // a watchdog probe code is on rpu or rpd (the side cal_pd selects)
    output logic        cal_search,    // a search code is on rpu or rpd (the side cal_pd selects)
    output logic        reg_refused,   // a write was refused
    output logic        oob_busy,      // a COMRESET/COMINIT or COMWAKE sequence is being sent
    output logic [7:0]  reg_rdata      // read-back of the register at reg_addr (registered)
);
    logic        arst, div_q, wrst;
    logic        enable, cal_start, watch_en, reseed, clear;
    logic [1:0]  data_sel;
    logic [3:0]  set_data, set_gen1;
    logic        send, gen1, invert, oob_go, oob_wake, oob_kind, idle, oob_free, gen1_w;
    logic        prbs_seed;
    logic [31:0] src, word;
    logic [4:0]  wset;
    logic [2:0]  align_idx;
    logic [15:0] align_src;
    logic [5:0]  hpu, hpd;
    logic        drv_at;

    tx_clkgen u_clkgen (.ld(ld), .rst(rst), .arst(arst), .div_q(div_q), .wclk(wclk), .wrst(wrst));

    tx_regs #(.PRESET_SHORT(PRESET_SHORT), .PRESET_LONG(PRESET_LONG), .PRESET_GEN1(PRESET_GEN1)) u_regs (
        .clk(wclk), .rst(wrst), .we(reg_we), .addr(reg_addr), .wdata(reg_wdata),
        .cal_done(cal_done), .cal_timeout(cal_timeout), .cal_unreachable(cal_unreachable),
        .cal_stuck(cal_stuck), .oob_busy(oob_busy), .oob_kind(oob_kind), .idle(idle),
        .oob_free(oob_free),
        .enable(enable), .cal_start(cal_start), .watch_en(watch_en), .reseed(reseed), .clear(clear),
        .data_sel(data_sel), .set_data(set_data), .set_gen1(set_gen1), .send(send), .gen1(gen1),
        .invert(invert), .oob_go(oob_go), .oob_wake(oob_wake), .reg_refused(reg_refused),
        .rdata(reg_rdata));

    tx_word u_word (.clk(wclk), .rst(wrst), .seed(prbs_seed || reseed), .half(gen1_w),
                    .data_sel(data_sel), .user_word(user_word), .src(src));

    tx_align u_align (.idx(align_idx), .src(align_src));

    tx_mode u_mode (.clk(wclk), .rst(wrst), .enable(enable), .cal_done(cal_done), .send(send),
                    .gen1(gen1), .invert(invert), .oob_go(oob_go), .oob_wake(oob_wake), .src(src),
                    .set_data(set_data), .set_gen1(set_gen1), .align_src(align_src),
                    .align_idx(align_idx), .prbs_seed(prbs_seed), .word(word), .wset(wset),
                    .oob_busy(oob_busy), .oob_kind(oob_kind), .idle(idle), .oob_free(oob_free),
                    .gen1_w(gen1_w));

    tx_ser2 #(.IDLE_POST_DELAY_LD(IDLE_POST_DELAY_LD)) u_ser2 (
        .ld(ld), .arst(arst), .div_q(div_q), .word(word), .wset(wset), .d(d), .post(post));

    tx_cal #(.START_CODE(START_CODE), .REPLICA_WAIT(REPLICA_WAIT), .WAKE_WAIT(WAKE_WAIT),
             .PHASE_TIMEOUT(PHASE_TIMEOUT),
             .WATCH_PERIOD(WATCH_PERIOD), .PIN_DECISIONS(PIN_DECISIONS), .WATCH_SPAN(WATCH_SPAN),
             .HOLD_DECISIONS(HOLD_DECISIONS), .MOVE_DECISIONS(MOVE_DECISIONS),
             .STUCK_CHECKS(STUCK_CHECKS)) u_cal (
        .clk(wclk), .rst(wrst), .enable(enable), .start(cal_start), .watch_en(watch_en),
        .clear(clear), .drv_at(drv_at), .cmp_out(cmp_out), .pu(hpu), .pd(hpd), .rpu(rpu), .rpd(rpd),
        .cal_pd(cal_pd), .en(en), .rep_en(rep_en), .cmp_clk(cmp_clk), .cal_done(cal_done), .cal_timeout(cal_timeout),
        .cal_unreachable(cal_unreachable), .cal_stuck(cal_stuck), .cal_probe(cal_probe),
        .cal_search(cal_search));

    tx_slew #(.START_CODE(START_CODE), .CODE_STEP_WCLK(CODE_STEP_WCLK)) u_slew (
        .clk(wclk), .rst(wrst), .tgt_pu(hpu), .tgt_pd(hpd), .pu(pu), .pd(pd), .at(drv_at));
endmodule
