`timescale 1ns/1ps
// tx_clkgen: the 93.75 MHz word clock, made from the 187.5 MHz load clock ld by a divide-by-two,
// and the word-clock domain's synchronous reset.
//
// - div_q toggles on every rising ld edge; wclk rises on every other rising ld edge. wclk comes
//   from wclk_q, a second register that toggles with div_q (the two are always equal once the
//   divider has been cleared) and drives only the AND gate wclk = wclk_q & seen_q: div_q's data
//   loads (the 2:1 stage's select, the reset re-timing) then do not slow the word clock's edge.
//   The AND gate is the word clock's root: the timing constraints put the generated clock on
//   the gate's output, not on a register's own output (a generated clock there stops the clock
//   tree builder). Since wclk_q is held at 0 until seen_q is set, the gate does not change wclk.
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
    logic wclk_q;

    always_ff @(posedge ld) begin
        seen_q <= seen_q | rst;
        if (seen_q) begin
            div_q  <= ~div_q;
            wclk_q <= ~wclk_q;
        end else begin
            div_q  <= 1'b0;
            wclk_q <= 1'b0;
        end
        if (div_q) wrst_q <= rst;
    end

    assign wclk = wclk_q & seen_q;
    assign wrst = wrst_q;
endmodule
