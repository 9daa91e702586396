`timescale 1ns/1ps
// tx_ser2: the RTL 2:1 stage at 187.5 MHz. Each 32-bit word goes out as two 16-bit halves on
// d, the low half (word bits 0..15) first, then the high half (bits 16..31); d[0] is the first
// bit in time of each half.
//
// Timing (R = rising ld edge, F = falling ld edge; the word changes just after a rising wclk
// edge, which is a rising ld edge where div_q goes 0 -> 1):
// - h_q takes the next half at each rising ld edge: where div_q is 1 (one ld period after the
//   word changed) the low half, where div_q is 0 (the word is still the same one; it changes
//   after this edge) the high half. The word-to-h_q path thus has at least one ld period.
// - d_q takes h_q on the FALLING ld edge, half an ld period later: tx_mux16to4 loads d at the
//   first rising ck edge after ld rises (about 1.1 ns after ld at the slow corner), so a launch
//   on the falling edge puts that load edge near the middle of the d window (see the logic's
//   design notes for the margins).
module tx_ser2 (
    input  logic        ld,     // 187.5 MHz load clock
    input  logic        rst,    // synchronous reset (ld domain)
    input  logic        div_q,  // divider state from tx_clkgen
    input  logic [31:0] word,   // word-clock domain
    output logic [15:0] d
);
    logic [15:0] h_q;
    logic [15:0] d_q;

    always_ff @(posedge ld) begin
        if (rst)        h_q <= '0;
        else if (div_q) h_q <= word[15:0];
        else            h_q <= word[31:16];
    end

    always_ff @(negedge ld) begin
        if (rst) d_q <= '0;
        else     d_q <= h_q;
    end

    assign d = d_q;
endmodule
