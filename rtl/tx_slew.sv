`timescale 1ns/1ps
// tx_slew: the driver's impedance codes, moved toward the held codes one step at a time.
//
// The calibration (tx_cal) decides the held codes; a search can move a held code by several
// steps at once (the bring-up from START_CODE, or a watchdog search after a supply step). The
// driver's codes pu, pd follow their targets (the held codes) by one step every CODE_STEP_WCLK
// word clocks: at each tick (every CODE_STEP_WCLK-th word clock, a free-running count) each code
// that differs from its target moves one step toward it. A move of n steps thus takes at most
// n * CODE_STEP_WCLK word clocks; the longest, 63 steps, at most 63 * CODE_STEP_WCLK. One step
// of either code changes about half a unit's worth of the driver's strength (six-bit codes, bit 0
// the half unit, txlane/codes.py): a move is a ramp of small impedance steps on the line, never a
// jump of several codes in one edge. CODE_STEP_WCLK stays 4 on the half step: the bring-up's
// longest move (32 steps from START_CODE) takes 128 word clocks, a 5 % supply step's (about 8
// steps at ss) 32.
// at = 1 while both codes equal their targets.
// tick_q is as wide as CODE_STEP_WCLK needs (2 bits for 4, every value used); an unused count (at
// or above CODE_STEP_WCLK, for a value that is not a power of two) returns to 0, the reset state.
module tx_slew #(
    parameter int unsigned START_CODE     = 32,
    parameter int unsigned CODE_STEP_WCLK = 4
) (
    input  logic       clk,       // word clock
    input  logic       rst,       // asynchronous reset
    input  logic [5:0] tgt_pu,    // targets: the held codes
    input  logic [5:0] tgt_pd,
    output logic [5:0] pu,        // the driver's codes
    output logic [5:0] pd,
    output logic       at         // both codes at their targets
);
    localparam int TW = (CODE_STEP_WCLK > 2) ? $clog2(CODE_STEP_WCLK) : 1;
    initial begin
        if (CODE_STEP_WCLK < 1 || CODE_STEP_WCLK > 64 || START_CODE > 63)
            $error("tx_slew: parameter out of range");
    end

    logic [TW-1:0] tick_q;
    logic          tick;
    logic [5:0]    pu_q, pd_q;

    assign tick = (tick_q == TW'(CODE_STEP_WCLK - 1));

    function automatic logic [5:0] toward(input logic [5:0] c, input logic [5:0] t);
        if (c < t)      toward = c + 6'd1;
        else if (c > t) toward = c - 6'd1;
        else            toward = c;
    endfunction

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            tick_q <= '0;
            pu_q   <= 6'(START_CODE);
            pd_q   <= 6'(START_CODE);
        end else begin
            tick_q <= (tick || 32'(tick_q) >= CODE_STEP_WCLK) ? '0 : tick_q + 1'b1;
            if (tick) begin
                pu_q <= toward(pu_q, tgt_pu);
                pd_q <= toward(pd_q, tgt_pd);
            end
        end
    end

    assign pu = pu_q;
    assign pd = pd_q;
    assign at = (pu_q == tgt_pu) && (pd_q == tgt_pd);
endmodule
