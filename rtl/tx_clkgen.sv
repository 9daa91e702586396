`timescale 1ns/1ps
// tx_clkgen: the 93.75 MHz word clock, made from the 187.5 MHz load clock ld by a divide-by-two,
// and the word-clock domain's synchronous reset.
//
// - div_q toggles on every rising ld edge; wclk = div_q rises on every other rising ld edge.
// - seen_q records that rst has been sampled high at least once. Until then div_q is cleared,
//   so the first ld edge of a reset gives the divider a known phase; the divider then keeps
//   running through the reset, so that every word-clock register is reset synchronously while
//   rst is held. (In silicon the divider may start in either phase; both are equally good.)
// - wrst is rst re-timed at the ld edges where wclk falls, so it is stable for a whole ld period
//   around each rising wclk edge (no race between the two domains).
// rst must be held for at least 4 ld periods (2 word clocks) to reset the word-clock domain.
module tx_clkgen (
    input  logic ld,     // 187.5 MHz load clock
    input  logic rst,    // synchronous reset, active high, in the ld domain
    output logic div_q,  // divider state (1 in the first ld period of a word clock)
    output logic wclk,   // 93.75 MHz word clock
    output logic wrst    // synchronous reset of the word-clock domain
);
    logic seen_q;
    logic wrst_q;

    always_ff @(posedge ld) begin
        seen_q <= seen_q | rst;
        if (seen_q) div_q <= ~div_q;
        else        div_q <= 1'b0;
        if (div_q) wrst_q <= rst;
    end

    assign wclk = div_q;
    assign wrst = wrst_q;
endmodule
