`timescale 1ns/1ps
// tx_logic: the digital part of the transmitter lane.
//
//   ld (187.5 MHz) --> tx_clkgen --wclk (93.75 MHz)--+--> tx_regs  --> post[31:0], controls
//                                                     +--> tx_word  --word[31:0]--> tx_ser2 --> d[15:0]
//                                                     |    (PRBS7, PRBS31, user, idle)  (ld, falling-edge launch)
//                                                     +--> tx_cal   --> pu, pd (driver), rpu, rpd (replica),
//                                                              ^-- cmp_out    cal_pd, en, cmp_clk, flags
//
// The 32-bit word path, the registers and the calibration run on the word clock; the 2:1 stage
// runs on ld and launches d on the falling ld edge, low half (word bits 0..15) first.
// After reset with no register write: data PRBS7, post = the long preset, and the calibration
// starts by itself. rst is synchronous (ld) and must be held for at least 4 ld periods.
// pu, pd go to the driver (the two tx_sst_half) and carry only the held codes; rpu, rpd go to
// tx_replica and carry the calibration's search and watchdog probe codes (the held codes
// otherwise), so that no probe or search code reaches the driver.
// The design notes of the logic give the register map, the state machines and the timing.
module tx_logic #(
    // De-emphasis preset reset values (settings 0..15 of 32 legs on the post tap).
    parameter int unsigned PRESET_LONG   = 11,
    parameter int unsigned PRESET_SHORT  = 5,
    // Calibration (word clocks, decisions, codes).
    parameter int unsigned START_CODE    = 16,
    parameter int unsigned REPLICA_WAIT  = 64,
    parameter int unsigned PHASE_TIMEOUT = 256,
    parameter int unsigned WATCH_PERIOD  = 512,
    parameter int unsigned PIN_DECISIONS = 4
) (
    input  logic        ld,
    input  logic        rst,
    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic [31:0] user_word,
    input  logic        cmp_out,
    output logic [15:0] d,
    output logic [31:0] post,
    output logic [4:0]  pu,            // driver codes (the held codes)
    output logic [4:0]  pd,
    output logic [4:0]  rpu,           // replica codes (search and probe codes, else the held codes)
    output logic [4:0]  rpd,
    output logic        en,
    output logic        cal_pd,
    output logic        cmp_clk,
    output logic        cal_done,
    output logic        cal_timeout,
    output logic        cal_unreachable,
    // Status outputs beyond the lane's pins.
    output logic        cal_probe,     // a watchdog probe code is on rpu or rpd (the side cal_pd selects)
    output logic        cal_search,    // a search code is on rpu or rpd (the side cal_pd selects)
    output logic        reg_refused    // a setting above 15 was written and refused
);
    logic        div_q, wclk, wrst;
    logic        enable, cal_start, watch_en, reseed;
    logic [1:0]  data_sel;
    logic [31:0] word;

    tx_clkgen u_clkgen (.ld(ld), .rst(rst), .div_q(div_q), .wclk(wclk), .wrst(wrst));

    tx_regs #(.PRESET_SHORT(PRESET_SHORT), .PRESET_LONG(PRESET_LONG)) u_regs (
        .clk(wclk), .rst(wrst), .we(reg_we), .addr(reg_addr), .wdata(reg_wdata),
        .enable(enable), .cal_start(cal_start), .watch_en(watch_en), .reseed(reseed),
        .data_sel(data_sel), .post(post), .reg_refused(reg_refused));

    tx_word u_word (.clk(wclk), .rst(wrst), .reseed(reseed), .data_sel(data_sel),
                    .user_word(user_word), .word(word));

    tx_ser2 u_ser2 (.ld(ld), .rst(rst), .div_q(div_q), .word(word), .d(d));

    tx_cal #(.START_CODE(START_CODE), .REPLICA_WAIT(REPLICA_WAIT), .PHASE_TIMEOUT(PHASE_TIMEOUT),
             .WATCH_PERIOD(WATCH_PERIOD), .PIN_DECISIONS(PIN_DECISIONS)) u_cal (
        .clk(wclk), .rst(wrst), .enable(enable), .start(cal_start), .watch_en(watch_en),
        .cmp_out(cmp_out), .pu(pu), .pd(pd), .rpu(rpu), .rpd(rpd), .cal_pd(cal_pd), .en(en), .cmp_clk(cmp_clk),
        .cal_done(cal_done), .cal_timeout(cal_timeout), .cal_unreachable(cal_unreachable),
        .cal_probe(cal_probe), .cal_search(cal_search));
endmodule
