`timescale 1ns/1ps
// tx_clkgen: the reset of both domains and the 93.75 MHz word clock, made from the 187.5 MHz load
// clock ld by a divide-by-two.
//
// Reset. rst is a raw pin with no timing relation to ld.
// - rs_q[2:0] is the ld domain's reset synchroniser: rst sets all three flops asynchronously (any
//   pulse longer than the flops' minimum set pulse is caught, whatever the phase of ld), and
//   zeros shift in at the rising ld edges once rst is low, so that arst = rs_q[2] falls at the
//   third rising ld edge after rst falls (rs_q[0] may resolve late at the first one; rs_q[1] and
//   rs_q[2] keep the release clean). arst resets every ld-domain register asynchronously: it
//   rises with rst and falls synchronously to ld.
// - wr_q[1:0] is the word-clock domain's reset synchroniser: set asynchronously by arst, released
//   at the second rising wclk edge after arst falls. wrst = wr_q[1] resets every word-clock
//   register asynchronously, so the word-clock domain is in reset from the moment rst rises until
//   two word clocks after the divider starts: every register of tx_logic sees the reset, however
//   short the pulse at rst (the documented minimum, RST_MIN_NS in the design notes of the logic,
//   comes from the flops' minimum set pulse).
// Divider. wclk_q toggles on every rising ld edge; div_q takes ~wclk_q, the value that wclk_q
// takes at the same edge, so div_q equals wclk_q from the first ld edge after any upset of either
// register (an upset of wclk_q moves the word clock by one ld period, and div_q, the 2:1 stage's
// select, follows it at once; an upset of div_q lasts one ld period): the halves of each word
// keep their order without a reset. arst clears wclk_q and sets div_q, so the divider always
// starts in the same phase: wclk_q leaves 0 at the first rising ld edge after arst falls, where
// wclk rises for the first time, and div_q (= ~wclk_q from that edge on) is 1 there too. wclk is
// low while arst is high. div_q is set, not cleared, by arst: a flop with the same data and the
// same reset as wclk_q holds wclk_q's value at every edge, and synthesis merges the two into one
// (it did: the stock flow found no wclk_q), which would hang div_q's loads on the word clock's
// root. The reset value only picks which half of the reset word (all zero) h_q takes at the first
// ld edge after the release.
// - wclk comes from wclk_q, a register that drives only the inverter of its own feedback (whose
//   output also feeds div_q) and the AND gate wclk = wclk_q & seen_q: div_q's data loads (the 2:1
//   stage's select) then do not slow the word clock's edge. The AND gate is the word clock's root: the timing constraints put the generated
//   clock on the gate's output, not on a register's own output (a generated clock there stops the
//   clock tree builder). seen_q is set at the first ld edge of the first reset and then held at
//   1; it makes no edge of wclk.
// - wclk is also the output pin of the same name: the host's clock for the register port.
module tx_clkgen (
    input  logic ld,     // 187.5 MHz load clock
    input  logic rst,    // raw reset pin, active high, asynchronous
    output logic arst,   // ld-domain reset: asynchronous assertion, released at a rising ld edge
    output logic div_q,  // divider state (1 in the first ld period of a word clock)
    output logic wclk,   // 93.75 MHz word clock
    output logic wrst    // word-clock domain reset: asynchronous assertion, released at a rising wclk edge
);
    logic [2:0] rs_q;
    logic [1:0] wr_q;
    logic       wclk_q, seen_q;

    always_ff @(posedge ld or posedge rst) begin
        if (rst) rs_q <= 3'b111;
        else     rs_q <= {rs_q[1:0], 1'b0};
    end
    assign arst = rs_q[2];

    always_ff @(posedge ld or posedge arst) begin
        if (arst) wclk_q <= 1'b0;
        else      wclk_q <= ~wclk_q;
    end

    always_ff @(posedge ld or posedge arst) begin
        if (arst) div_q <= 1'b1;
        else      div_q <= ~wclk_q;
    end

    always_ff @(posedge ld) begin
        seen_q <= seen_q | arst;
    end

    assign wclk  = wclk_q & seen_q;

    always_ff @(posedge wclk or posedge arst) begin
        if (arst) wr_q <= 2'b11;
        else      wr_q <= {wr_q[0], 1'b0};
    end
    assign wrst = wr_q[1];
endmodule
