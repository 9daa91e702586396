`timescale 1ns/1ps
// tx_cal: the bring-up sequencer, the impedance calibration state machine and its drift
// watchdog (word-clock domain).
//
// Two sets of codes. pu, pd are the HELD codes, the targets of the driver's codes (tx_slew moves
// the driver's codes toward them one step at a time). rpu, rpd are the REPLICA's codes (to
// tx_replica): the search and probe codes, and the held codes otherwise. The held codes are
// START_CODE after reset, and a side's held code changes only at the word-clock edge where that
// side's search settles (or, in the bring-up, ends by its time-out): a probe code or a search
// code never reaches the driver, and a restart (a failed probe, cal_start, enable rising) keeps
// the old held code until the new search settles.
//
// Normalised decision. For the side under test, s = 1 means "this code is too strong":
//   pull-up   (cal_pd = 0): s = cmp_out      (rext level above vdd/2: the pull-up is too strong)
//   pull-down (cal_pd = 1): s = NOT cmp_out  (pull-down node below vdd/2: the pull-down is strong
//                                             enough; above it, too weak)
// s is monotonic in the code (a larger code is a stronger side). The settled code h of a side is
// the last code on the weak side of the threshold: s(h) = 0 and s(h+1) = 1.
//
// Stepping (one code a decision, on the replica's codes): a fresh search decides at its code c and
// takes its direction from the answer. Going up: s = 0 moves to c+1, s = 1 settles at c-1. Going
// down: s = 1 moves to c-1, s = 0 settles at c. A search that asks to move beyond code 0 or 63
// stays there ("pinned"); PIN_DECISIONS such decisions in a row at 0 or 63 raise
// cal_unreachable (sticky), and the search keeps deciding until it settles or its phase times
// out (PHASE_TIMEOUT word clocks). In the bring-up a time-out raises cal_timeout (sticky) and
// the code reached is held.
// After the bring-up (a watchdog search, boot_q = 0) the search is bounded to WATCH_SPAN steps
// either side of its held code h: it stays at h - WATCH_SPAN or h + WATCH_SPAN as at a rail (a
// pin there does not count toward cal_unreachable, which is about the code range), so a watchdog
// search settles at most WATCH_SPAN steps from h. A watchdog search that does not settle within
// PHASE_TIMEOUT puts back the anchor codes (below) as the held codes of both sides and on the
// replica, raises cal_stuck and returns to drive with the watchdog stopped: a comparator that
// stops answering after the bring-up leaves the driver where it was.
//
// A comparator that answers at random. Every check of a working comparator passes unless its
// threshold has drifted past a dead band since the last one: the specification's drift (a 5 %
// supply step once, a ramp of 100 C in 1 ms, 0.55 C a check) moves a threshold by a fraction of a
// step a check, so that a failed check (one whose probe fails and starts a search) is followed by
// one that passes. A comparator that answers at random fails a check with a probability of
// 1 - 1/256 (the h-1 probe passes only on HOLD_DECISIONS weak answers, 1/16 a side). The anchor
// codes (apu_q, apd_q) are the held codes at the end of the bring-up and at the end of each check
// that passed; fcnt_q counts the checks that failed since. STUCK_CHECKS failed checks in a row put
// the anchor codes back as the held codes (the driver steps back to them), raise cal_stuck and
// stop the watchdog: such a comparator moves the held codes for STUCK_CHECKS - 1 checks at most
// (each search within WATCH_SPAN), and the driver ends at the codes of the last passed check. The
// bound needs a threshold that moves past a dead band at STUCK_CHECKS checks in a row, one step
// every WATCH_PERIOD word clocks (5.5 us) for 22 us, to trip on a working comparator.
// cal_stuck is sticky until CTRL clear or reset (a restart keeps it); while it is 1 the watchdog
// makes no check (the held codes stay), and a CTRL clear starts the checks again.
//
// Codes are six bits, 0..63 (bit 0 the half unit of the driver's legs, txlane/codes.py), so one
// step is half a unit. Step counts on the half step:
//   START_CODE = 32, the middle: a bring-up search settles in at most 33 decisions (165 word
//     clocks) a side, and pins at a rail after 32; PHASE_TIMEOUT = 256 word clocks is 51
//     decisions, 18 beyond the longest search that settles.
//   WATCH_SPAN = 12 steps: a search settles at c only after deciding at c + 1, so a span of W
//     moves the held code by at most W - 1 steps up (W down). A 5 % supply step at ss moved the
//     pull-up's threshold by 4 of the old whole steps (8 half steps) and a span of 4 whole steps
//     could not follow it (cal_stuck); 12 half steps (6 whole, the same reach in ohm as the fix
//     proposed on the whole step) follow 11 half steps, 3 beyond that move. A wider span does not
//     let a dead comparator move the driver: a search that does not settle keeps the held codes.
//   The dead band stays one step (probes at h-1 and h+1): half as wide in ohm as on the whole
//     step, and still a whole step of margin for each probe once the threshold has moved.
//
// Bring-up: enable (or a restart) -> en = 1, replica codes at START_CODE, REPLICA_WAIT word clocks
// for the replica to settle -> pull-up search against rext -> pull-down search against the
// calibrated pull-up (rpu = the held pull-up) -> drive with the watchdog; cal_done rises when the
// driver's codes have reached the held codes (drv_at from tx_slew).
//
// Sleep between checks: rep_en, the replica's enable (its legs and its divider; the lane's en keeps
// the driver on), is 1 only in the bring-up (from its start, with en) and in each watchdog check,
// and 0 in drive between the checks, in ST_OFF and after reset, so that the replica draws no
// static current while nothing is decided. A check wakes the replica WAKE_WAIT word clocks before
// its first probe code (ST_WAKE), at the word clock where a replica that never slept would have
// been probed, so the checks come at the same times as before; rep_en falls at the edge where the
// check ends. WAKE_WAIT = 40 word clocks (427 ns), the first decision's cmp_clk edge 2 word
// clocks after the probe code (42 word clocks, 448 ns, from rep_en rising): on transistors the
// comparator's input difference comes within 0.02 mV of its operating point 334 / 343 / 364 ns
// after rep_en rises at ff / tt / ss (the divider's 10 kohm into its 1.9 pF bypass and the 1 pF
// hold capacitor, a time constant of about 33 ns, is the slowest part), and is within 2 uV at the
// first decision (the logic's design notes, "Replica sleep", give the runs).
// The bring-up waits REPLICA_WAIT (64) word clocks from en and rep_en rising, more than WAKE_WAIT.
//
// Watchdog (hysteresis): every WATCH_PERIOD word clocks in drive it probes each held code h on the
// replica at h-1 and at h+1 (pull-up first, then pull-down; a probe beyond the code range is
// skipped and counts as passed). A side is held while s(h-1) = 0 and s(h+1) = 1, i.e. while its
// threshold stays within [h-1, h+1) in code units: a dead band of one step below the settled band
// [h, h+1), on the strong side. Probe rule: a weak answer (s = 0) is confirmed at the same code,
// a strong one (s = 1) is taken at once. The h-1 probe passes only on HOLD_DECISIONS weak answers
// in a row and fails at its first strong answer; the h+1 probe passes at its first strong answer
// and fails only on MOVE_DECISIONS weak answers in a row. The reason: the dead band's strong edge
// h-1 is also where the code becomes two steps strong of the settled code (the drift rows' "one
// step"); with a threshold just below h-1 one decision there is a coin toss, and a code could be
// held two steps strong for several checks. Under the rule each check passes there with a
// probability below 2^-HOLD_DECISIONS (a decision at a code on the strong side of the threshold
// answers weak with a probability below 1/2), whatever the threshold's distance. On the weak side
// the row has a whole step beyond h+1, where MOVE_DECISIONS weak answers come at once; a threshold
// just inside h+1 moves a settled code late (a late one-step move of the pull-up moves the
// pull-down's search by up to two) only with a probability below 2^-MOVE_DECISIONS a check. The
// searches take one decision a code (the bring-up's time is unchanged). A check of two held sides
// takes 2 x (HOLD_DECISIONS + 1) decisions (50 word clocks), at most 2 x (HOLD_DECISIONS +
// MOVE_DECISIONS) (120). A failed probe restarts that side's search afresh from its held code h
// (the search decides again at h and then steps one code a decision), so that a single noisy
// probe decision does not move the code by itself. A pull-up
// search that settles at a new code is followed by a fresh pull-down search from its held code,
// because the pull-down is calibrated against the pull-up; one that settles at the pull-up's held
// code (a noisy probe) goes on to the pull-down's own probes of this check, since the pull-down's
// reference has not changed and a fresh search would bypass the pull-down's dead band. Status: cal_probe is 1 while a probe code is on
// rpu or rpd, cal_search while a search code is (for the side that cal_pd selects; the other
// side's replica code is its held code).
//
// Comparator handshake (each decision, word clocks after the edge E that applied the replica
// codes): E+2 cmp_clk rises; E+3 and E+4 the two-flop synchronizer takes cmp_out; E+5 the
// decision is used, cmp_clk falls and the next codes are applied (5 word clocks a decision).
// pu, pd, rpu, rpd, cal_pd, en and rep_en are registers and change only on word-clock edges.
//
// Unused codes: a state code beyond ST_WAKE, the unused search mode, a decision count beyond the
// last, a confirmation count beyond its probe's last or a failed-check count beyond STUCK_LAST
// are left for ST_OFF, the reset state, whatever else the registers hold; from there the bring-up
// restarts (the held codes kept until the new searches settle).
module tx_cal #(
    parameter int unsigned START_CODE    = 32,   // the middle of the codes 0..63
    parameter int unsigned REPLICA_WAIT  = 64,   // word clocks from en rising to the first decision
    parameter int unsigned WAKE_WAIT     = 40,   // word clocks from rep_en rising to a check's first probe code
    parameter int unsigned PHASE_TIMEOUT = 256,  // word clocks a search may take
    parameter int unsigned WATCH_PERIOD  = 512,  // word clocks between watchdog checks
    parameter int unsigned PIN_DECISIONS = 4,    // decisions at a rail that flag cal_unreachable
    parameter int unsigned WATCH_SPAN    = 12,   // a watchdog search's bound, steps either side of h
    parameter int unsigned HOLD_DECISIONS = 4,   // weak answers at h-1 in a row that pass the h-1 probe
    parameter int unsigned MOVE_DECISIONS = 8,   // weak answers at h+1 in a row that fail the h+1 probe
    parameter int unsigned STUCK_CHECKS   = 4    // failed watchdog checks in a row that raise cal_stuck
) (
    input  logic       clk,        // word clock
    input  logic       rst,        // asynchronous reset
    input  logic       enable,
    input  logic       start,      // restart pulse
    input  logic       watch_en,
    input  logic       clear,      // CTRL clear: cal_stuck to 0
    input  logic       drv_at,     // the driver's codes equal the held codes (tx_slew)
    input  logic       cmp_out,    // asynchronous: through the synchronizer
    output logic [5:0] pu,         // the held codes (the driver's targets)
    output logic [5:0] pd,
    output logic [5:0] rpu,        // replica: search and probe codes, else the held codes
    output logic [5:0] rpd,
    output logic       cal_pd,
    output logic       en,
    output logic       rep_en,     // the replica's enable: 1 in the bring-up and in each check only
    output logic       cmp_clk,
    output logic       cal_done,
    output logic       cal_timeout,
    output logic       cal_unreachable,
    output logic       cal_stuck,
    output logic       cal_probe,
    output logic       cal_search
);
    localparam int TW = 10;            // timer width
    localparam logic [5:0] CODE_MAX = 6'd63;
    localparam logic [5:0] CODE_START = 6'(START_CODE);
    localparam logic SIDE_PU = 1'b0;
    localparam logic SIDE_PD = 1'b1;
    localparam logic [2:0] DEC_LAST = 3'd4;  // dcnt value of the word clock before a decision
    localparam logic [2:0] HOLD_LAST = 3'(HOLD_DECISIONS - 1);  // ccnt at the h-1 probe's last decision
    localparam logic [2:0] MOVE_LAST = 3'(MOVE_DECISIONS - 1);  // ccnt at the h+1 probe's last decision
    localparam logic [2:0] STUCK_LAST = 3'(STUCK_CHECKS - 1);   // fcnt at the last failed check allowed

    initial begin
        if (WATCH_PERIOD > (1 << TW) || PHASE_TIMEOUT > (1 << TW) - 8 ||
            REPLICA_WAIT > (1 << TW) || START_CODE > 63 || PIN_DECISIONS > 7 ||
            WAKE_WAIT < 1 || WAKE_WAIT >= WATCH_PERIOD || WAKE_WAIT > REPLICA_WAIT ||
            PIN_DECISIONS < 1 || WATCH_PERIOD < 1 || REPLICA_WAIT < 1 || WATCH_SPAN < 1 ||
            WATCH_SPAN > 31 || HOLD_DECISIONS < 1 || HOLD_DECISIONS > 8 || MOVE_DECISIONS < 1 ||
            MOVE_DECISIONS > 8 || STUCK_CHECKS < 1 || STUCK_CHECKS > 8)
            $error("tx_cal: parameter out of range");
    end

    typedef enum logic [2:0] {ST_OFF, ST_WAIT, ST_STEP, ST_PROBE, ST_HOLD, ST_WAKE} state_t;
    typedef enum logic [1:0] {M_FRESH, M_UP, M_DOWN} mode_t;   // the code 3 is unused

    // fsm_encoding "none": synthesis keeps the encodings above, for which the unused codes are
    // defined (a re-encoding, such as yosys's one-hot, would add unused codes with no way out).
    (* fsm_encoding = "none" *) state_t st_q;
    state_t     st_d;
    (* fsm_encoding = "none" *) mode_t mode_q;
    mode_t      mode_d;
    logic       side_q, side_d;       // side under test; drives cal_pd
    logic       boot_q, boot_d;       // the bring-up sequence is running
    logic       arr_q, arr_d;         // the bring-up's searches ended: waiting for the driver's codes
    logic [5:0] rpu_q, rpu_d, rpd_q, rpd_d;  // replica codes (rpu, rpd)
    logic [5:0] puh_q, puh_d, pdh_q, pdh_d;  // held codes (pu, pd: the driver's targets)
    logic       en_q, en_d, cmpclk_q, cmpclk_d;
    logic       repen_q, repen_d;      // the replica's enable (rep_en)
    logic [2:0] dcnt_q, dcnt_d;        // word clocks since the codes of this decision were applied
    logic [TW-1:0] tmr_q, tmr_d;
    logic [2:0] pin_q, pin_d;
    logic [2:0] ccnt_q, ccnt_d;        // weak answers so far at the present probe code
    logic [1:0] pidx_q, pidx_d;        // probe: 0 pull-up h-1, 1 pull-up h+1, 2 pull-down h-1, 3 pull-down h+1
    logic       done_q, done_d, tout_q, tout_d, unr_q, unr_d, stuck_q, stuck_d;
    logic       sync1_q, sync2_q;
    logic [5:0] apu_q, apu_d, apd_q, apd_d;  // anchor codes: held at the bring-up's end or the last passed check
    logic [2:0] fcnt_q, fcnt_d;        // watchdog checks failed in a row since the anchor
    logic       fail_q, fail_d;        // a probe of the present check has failed
    logic       hold_q;                // st_q was ST_HOLD at the edge before
    logic       entry;                 // the first word clock in ST_HOLD: a bring-up or a check has ended
    assign entry = (st_q == ST_HOLD) && !hold_q;

    // Decision, step and probe helpers (combinational).
    logic       dec_ready;             // this word clock ends a decision
    logic       s;                     // normalised decision: 1 = too strong
    logic [5:0] cur;                   // replica code of the side under test
    logic       up;                    // the step goes up
    logic       settle;                // the step settles
    logic       pinned;                // the step asks beyond the search's bound
    logic       at_rail;               // ... and the bound is the code range's end
    logic [5:0] h_cur;                 // held code of the side under test
    logic [5:0] lo, hi;                // the search's bounds
    logic       legal;                 // the state registers hold used codes
    logic [5:0] next_code;             // code after the step (the settled code when settle)
    logic       moved;                 // next_code != puh_q (for a pull-up search)
    logic [2:0] pin_next;
    logic       probe_pass;
    logic [3:0] pvalid;                // probe k exists (its code is in range)
    logic       probe_hi;              // the present probe is at h+1
    assign probe_hi = pidx_q[0];

    assign dec_ready = (st_q == ST_STEP || st_q == ST_PROBE) && dcnt_q == DEC_LAST;
    assign s   = side_q ? ~sync2_q : sync2_q;
    assign cur = side_q ? rpd_q : rpu_q;
    assign pvalid = {pdh_q != CODE_MAX, pdh_q != 6'd0, puh_q != CODE_MAX, puh_q != 6'd0};
    assign h_cur  = side_q ? pdh_q : puh_q;
    assign lo = (boot_q || h_cur <= 6'(WATCH_SPAN)) ? 6'd0 : h_cur - 6'(WATCH_SPAN);
    assign hi = (boot_q || h_cur >= CODE_MAX - 6'(WATCH_SPAN)) ? CODE_MAX : h_cur + 6'(WATCH_SPAN);

    // The step rule's arithmetic, registered one word clock ahead of the decision. The bounds lo
    // and hi (a 6-bit subtraction or addition from the held code, then a comparison with cur),
    // the codes cur - 1 and cur + 1, the rail tests and the comparisons of the settled code with
    // the held pull-up stood in front of the step rule, the settle, the probe choice and the
    // finish on the path from cal_pd to rpu and rpd (longer than the word clock at the slow
    // corner). They depend only on side_q, boot_q, cur (rpu_q, rpd_q) and the held codes, which
    // change only at an edge that starts a decision's five word clocks (dcnt_d = 0) or leaves
    // ST_STEP: a search's decision edge (dcnt_q = DEC_LAST) always follows four word clocks in
    // ST_STEP in which none of them changes, so each of these registers, loaded at every edge
    // from the present registers, holds at the decision edge exactly what the combinational
    // terms would give there. The logic's behaviour (every register's value at every word
    // clock) is the same; only the path is shorter. They are used nowhere else.
    logic       pin_up_q, pin_dn_q;    // cur >= hi, cur <= lo: a step up / down would be pinned
    logic       rail_up_q, rail_dn_q;  // cur == CODE_MAX, cur == 0
    logic [5:0] cur_p1_q, cur_m1_q;    // cur + 1, cur - 1
    logic       ne_cur_q, ne_m1_q;     // cur != puh_q, cur - 1 != puh_q (the pull-up moved)
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            pin_up_q  <= 1'b0;
            pin_dn_q  <= 1'b0;
            rail_up_q <= 1'b0;
            rail_dn_q <= 1'b0;
            cur_p1_q  <= CODE_START + 6'd1;
            cur_m1_q  <= CODE_START - 6'd1;
            ne_cur_q  <= 1'b0;
            ne_m1_q   <= 1'b1;
        end else begin
            pin_up_q  <= (cur >= hi);
            pin_dn_q  <= (cur <= lo);
            rail_up_q <= (cur == CODE_MAX);
            rail_dn_q <= (cur == 6'd0);
            cur_p1_q  <= cur + 6'd1;
            cur_m1_q  <= cur - 6'd1;
            ne_cur_q  <= (cur != puh_q);
            ne_m1_q   <= (cur - 6'd1 != puh_q);
        end
    end
    assign legal = (st_q == ST_OFF || st_q == ST_WAIT || st_q == ST_STEP || st_q == ST_PROBE ||
                    st_q == ST_HOLD || st_q == ST_WAKE) && (mode_q == M_FRESH || mode_q == M_UP || mode_q == M_DOWN) && (dcnt_q <= DEC_LAST) &&
                   (ccnt_q <= (probe_hi ? MOVE_LAST : HOLD_LAST)) && (fcnt_q <= STUCK_LAST);

    always_comb begin
        // The step rule of a search (ST_STEP).
        up = (mode_q == M_UP) || (mode_q == M_FRESH && !s);
        settle = 1'b0;
        pinned = 1'b0;
        at_rail = 1'b0;
        next_code = cur;
        moved = ne_cur_q;
        // The same rule as on cur, lo and hi, from the registers above (valid at the decision).
        if (up) begin
            if (s)               begin settle = 1'b1; next_code = cur_m1_q; moved = ne_m1_q; end
            else if (pin_up_q)   begin pinned = 1'b1; at_rail = rail_up_q; end
            else                 next_code = cur_p1_q;
        end else begin
            if (!s)              settle = 1'b1;
            else if (pin_dn_q)   begin pinned = 1'b1; at_rail = rail_dn_q; end
            else                 next_code = cur_m1_q;
        end
        pin_next = at_rail ? ((pin_q == 3'd7) ? pin_q : pin_q + 3'd1) : 3'd0;
        probe_pass = probe_hi ? s : !s;
    end

    // First probe at or after index k; 3'd4 when there is none.
    function automatic logic [2:0] first_probe(input logic [2:0] k, input logic [3:0] valid);
        first_probe = 3'd4;
        for (int i = 3; i >= 0; i--)
            if (i >= k && valid[i]) first_probe = 3'(i);
    endfunction

    logic [2:0] pnext;                  // probe after the present one
    logic [2:0] pfirst;                 // first probe of a check
    assign pnext  = first_probe({1'b0, pidx_q} + 3'd1, pvalid);
    assign pfirst = first_probe(3'd0, pvalid);
    logic [2:0] pd_first;               // first pull-down probe of a check (3'd4: none)
    assign pd_first = first_probe(3'd2, pvalid);
    logic [1:0] pnext_k, pfirst_k;
    assign pnext_k  = pnext[1:0];
    assign pfirst_k = pfirst[1:0];

    // Actions that several states share, applied at the end of the next-state logic.
    logic       do_probe;              // apply probe probe_k
    logic [1:0] probe_k;
    logic       do_finish;             // the side under test has settled (or timed out) at finish_code
    logic [5:0] finish_code;
    logic       finish_moved;          // finish_code != puh_q
    logic       probe_side;
    assign probe_side = probe_k[1];

    always_comb begin
        st_d     = st_q;
        mode_d   = mode_q;
        side_d   = side_q;
        boot_d   = boot_q;
        arr_d    = arr_q;
        rpu_d    = rpu_q;
        rpd_d    = rpd_q;
        puh_d    = puh_q;
        pdh_d    = pdh_q;
        en_d     = en_q;
        cmpclk_d = 1'b0;
        dcnt_d   = dcnt_q;
        tmr_d    = tmr_q;
        pin_d    = pin_q;
        ccnt_d   = ccnt_q;
        pidx_d   = pidx_q;
        done_d   = done_q;
        tout_d   = tout_q;
        unr_d    = unr_q;
        stuck_d  = clear ? 1'b0 : stuck_q;
        apu_d    = apu_q;
        apd_d    = apd_q;
        fcnt_d   = fcnt_q;
        fail_d   = fail_q;
        do_probe    = 1'b0;
        probe_k     = 2'd0;
        do_finish   = 1'b0;
        finish_code = cur;
        finish_moved = ne_cur_q;

        if (!enable) begin
            // Off: the lane is not calibrated any more (a new bring-up follows enable).
            st_d   = ST_OFF;
            en_d   = 1'b0;
            boot_d = 1'b0;
            arr_d  = 1'b0;
            done_d = 1'b0;
        end else if (!legal) begin
            // An unused code: back to the reset state (the held codes kept), restart from there.
            st_d   = ST_OFF;
            mode_d = M_FRESH;
            side_d = SIDE_PU;
            dcnt_d = 3'd0;
            ccnt_d = 3'd0;
            fcnt_d = 3'd0;
            boot_d = 1'b0;
            arr_d  = 1'b0;
        end else if (start || st_q == ST_OFF) begin
            // (Re)start the bring-up: the replica from the start codes. The driver keeps its
            // codes (START_CODE after reset) until each side's new search settles.
            st_d   = ST_WAIT;
            en_d   = 1'b1;
            boot_d = 1'b1;
            arr_d  = 1'b0;
            side_d = SIDE_PU;
            mode_d = M_FRESH;
            rpu_d  = CODE_START;
            rpd_d  = CODE_START;
            tmr_d  = '0;
            dcnt_d = 3'd0;
            ccnt_d = 3'd0;
            pin_d  = 3'd0;
            done_d = 1'b0;
            tout_d = 1'b0;
            unr_d  = 1'b0;
            fcnt_d = 3'd0;
            fail_d = 1'b0;
        end else begin
            case (st_q)
                ST_WAIT: begin
                    tmr_d = tmr_q + 1'b1;
                    if (tmr_q == TW'(REPLICA_WAIT - 1)) begin
                        st_d   = ST_STEP;
                        side_d = SIDE_PU;
                        mode_d = M_FRESH;
                        tmr_d  = '0;
                        dcnt_d = 3'd0;
                        ccnt_d = 3'd0;
                        pin_d  = 3'd0;
                    end
                end

                ST_STEP: begin
                    if (tmr_q != {TW{1'b1}}) tmr_d = tmr_q + 1'b1;
                    if (!dec_ready) begin
                        dcnt_d   = dcnt_q + 3'd1;
                        cmpclk_d = (dcnt_q >= 3'd1);
                    end else begin
                        pin_d = pin_next;
                        if (pin_next == 3'(PIN_DECISIONS)) unr_d = 1'b1;
                        if (settle) begin
                            do_finish    = 1'b1;
                            finish_code  = next_code;
                            finish_moved = moved;
                        end else if (tmr_q >= TW'(PHASE_TIMEOUT) && boot_q) begin
                            tout_d       = 1'b1;
                            do_finish    = 1'b1;
                            finish_code  = cur;
                            finish_moved = ne_cur_q;
                        end else if (tmr_q >= TW'(PHASE_TIMEOUT)) begin
                            // A watchdog search that did not settle: the anchor codes back as
                            // the held codes and on the replica, flag it, back to drive with
                            // the watchdog stopped.
                            stuck_d = 1'b1;
                            puh_d   = apu_q;
                            pdh_d   = apd_q;
                            rpu_d   = apu_q;
                            rpd_d   = apd_q;
                            fcnt_d  = 3'd0;
                            fail_d  = 1'b0;   // the anchor is already back (ST_HOLD's entry below)
                            dcnt_d  = 3'd0;
                            tmr_d   = '0;
                            pin_d   = 3'd0;
                            mode_d  = M_FRESH;
                            st_d    = ST_HOLD;
                        end else begin
                            if (up) mode_d = M_UP; else mode_d = M_DOWN;
                            if (side_q == SIDE_PU) rpu_d = next_code;
                            else                   rpd_d = next_code;
                            dcnt_d = 3'd0;
                        end
                    end
                end

                ST_PROBE: begin
                    if (!dec_ready) begin
                        dcnt_d   = dcnt_q + 3'd1;
                        cmpclk_d = (dcnt_q >= 3'd1);
                    end else if (!s && ccnt_q != (probe_hi ? MOVE_LAST : HOLD_LAST)) begin
                        // A weak answer (s = 0) is confirmed: decide again at the same probe code
                        // (the codes stay; the next handshake starts at this edge). The h-1 probe
                        // passes only on HOLD_DECISIONS weak answers in a row, the h+1 probe fails
                        // only on MOVE_DECISIONS; one strong answer (s = 1) ends either probe.
                        ccnt_d = ccnt_q + 3'd1;
                        dcnt_d = 3'd0;
                    end else if (probe_pass) begin
                        ccnt_d = 3'd0;
                        if (pnext == 3'd4) begin
                            rpu_d  = puh_q;
                            rpd_d  = pdh_q;
                            tmr_d = '0;
                            st_d  = ST_HOLD;
                        end else begin
                            do_probe = 1'b1;
                            probe_k  = pnext_k;
                        end
                    end else begin
                        // Restart this side's search afresh from its held code: the search
                        // decides again at h, so that one noisy probe decision does not move the
                        // code by itself. The driver keeps h until the search settles.
                        fail_d = 1'b1;
                        st_d   = ST_STEP;
                        mode_d = M_FRESH;
                        tmr_d  = '0;
                        dcnt_d = 3'd0;
                        ccnt_d = 3'd0;
                        pin_d  = 3'd0;
                        if (side_q == SIDE_PU) rpu_d = puh_q;
                        else                   rpd_d = pdh_q;
                    end
                end

                ST_HOLD: begin
                    if (tmr_q != {TW{1'b1}}) tmr_d = tmr_q + 1'b1;
                    // The first word clock here ends the bring-up or a watchdog check (fail_q:
                    // a probe of it failed; the bring-up and a timed-out search leave fail_q 0).
                    // The codes of a bring-up or of a check that passed become the anchor; a
                    // failed check counts, and the STUCK_CHECKS-th in a row puts the anchor back
                    // (the driver steps back to it), raises cal_stuck and stops the watchdog.
                    // Taken from registers alone, one word clock after the check's last edge,
                    // so that this choice does not lengthen the search's paths.
                    if (entry) begin
                        fail_d = 1'b0;
                        if (!fail_q) begin
                            apu_d  = puh_q;
                            apd_d  = pdh_q;
                            fcnt_d = 3'd0;
                        end else if (fcnt_q == STUCK_LAST) begin
                            stuck_d = 1'b1;
                            puh_d   = apu_q;
                            pdh_d   = apd_q;
                            rpu_d   = apu_q;
                            rpd_d   = apd_q;
                            fcnt_d  = 3'd0;
                        end else begin
                            fcnt_d = fcnt_q + 3'd1;
                        end
                    end else if (watch_en && !stuck_q && tmr_q >= TW'(WATCH_PERIOD - WAKE_WAIT - 1) &&
                                 pfirst != 3'd4) begin
                        // A check is due: wake the replica (rep_en rises at this edge) WAKE_WAIT
                        // word clocks before its first probe code, which comes at the same word
                        // clock as with a replica that never sleeps.
                        st_d   = ST_WAKE;
                        tmr_d  = '0;
                        fail_d = 1'b0;
                    end
                end

                ST_WAKE: begin
                    // The replica wakes: its divider settles into its bypass and the legs into
                    // rext before the comparator's first decision (WAKE_WAIT, tx_logic's notes).
                    // The held codes do not change here, so the first probe is the one chosen at
                    // this check's start; a check once woken always runs (as one in ST_PROBE).
                    tmr_d = tmr_q + 1'b1;
                    if (tmr_q >= TW'(WAKE_WAIT - 1)) begin
                        do_probe = 1'b1;
                        probe_k  = pfirst_k;
                    end
                end

                default: st_d = ST_OFF;  // ST_OFF is left through the restart branch above
            endcase
            // The bring-up's searches have ended: cal_done once the driver's codes are there.
            if (arr_q && drv_at) begin
                done_d = 1'b1;
                arr_d  = 1'b0;
            end
        end

        // A side has settled (or timed out): hold its code, apply it to the driver (at this
        // word-clock edge) and go on.
        if (do_finish) begin
            dcnt_d = 3'd0;
            ccnt_d = 3'd0;
            tmr_d  = '0;
            pin_d  = 3'd0;
            if (side_q == SIDE_PU) begin
                puh_d  = finish_code;
                rpu_d  = finish_code;
                if (boot_q || finish_moved) begin
                    // The pull-down is searched again against this pull-up, from its replica
                    // code: START_CODE in a bring-up, the held code after a watchdog restart
                    // (rpd_q is pdh_q whenever the pull-down is held).
                    side_d = SIDE_PD;
                    mode_d = M_FRESH;
                    st_d   = ST_STEP;
                end else if (pd_first != 3'd4) begin
                    // A watchdog search that settled at the pull-up's held code: the pull-down's
                    // reference has not changed, so its own probes of this check go on (a fresh
                    // pull-down search would bypass the pull-down's dead band).
                    do_probe = 1'b1;
                    probe_k  = pd_first[1:0];
                end else begin
                    rpd_d = pdh_q;
                    st_d  = ST_HOLD;
                end
            end else begin
                pdh_d  = finish_code;
                rpd_d  = finish_code;
                st_d  = ST_HOLD;
                if (boot_q) begin
                    arr_d  = 1'b1;
                    boot_d = 1'b0;
                end
            end
        end

        // Probe k: its side's replica code takes h-1 or h+1, the other side's its held code.
        // The driver's codes (the held codes) do not change.
        if (do_probe) begin
            st_d   = ST_PROBE;
            pidx_d = probe_k;
            side_d = probe_side;
            dcnt_d = 3'd0;
            ccnt_d = 3'd0;
            rpu_d  = puh_q;
            rpd_d  = pdh_q;
            case (probe_k)
                2'd0:    rpu_d = puh_q - 6'd1;
                2'd1:    rpu_d = puh_q + 6'd1;
                2'd2:    rpd_d = pdh_q - 6'd1;
                default: rpd_d = pdh_q + 6'd1;
            endcase
        end

        // The replica is awake in every state that decides or waits for a decision (the bring-up's
        // wait, a check's wake-up, the searches and the probes) and asleep in ST_OFF and ST_HOLD:
        // its legs and divider draw no current between the checks.
        repen_d = (st_d == ST_WAIT || st_d == ST_WAKE || st_d == ST_STEP || st_d == ST_PROBE);
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            st_q      <= ST_OFF;
            mode_q    <= M_FRESH;
            side_q    <= SIDE_PU;
            boot_q    <= 1'b0;
            arr_q     <= 1'b0;
            rpu_q     <= CODE_START;
            rpd_q     <= CODE_START;
            puh_q     <= CODE_START;
            pdh_q     <= CODE_START;
            en_q      <= 1'b0;
            repen_q   <= 1'b0;
            cmpclk_q  <= 1'b0;
            dcnt_q    <= 3'd0;
            tmr_q     <= '0;
            pin_q     <= 3'd0;
            ccnt_q    <= 3'd0;
            pidx_q    <= 2'd0;
            done_q    <= 1'b0;
            tout_q    <= 1'b0;
            unr_q     <= 1'b0;
            stuck_q   <= 1'b0;
            sync1_q   <= 1'b0;
            sync2_q   <= 1'b0;
            apu_q     <= CODE_START;
            apd_q     <= CODE_START;
            fcnt_q    <= 3'd0;
            fail_q    <= 1'b0;
            hold_q    <= 1'b0;
        end else begin
            st_q      <= st_d;
            mode_q    <= mode_d;
            side_q    <= side_d;
            boot_q    <= boot_d;
            arr_q     <= arr_d;
            rpu_q     <= rpu_d;
            rpd_q     <= rpd_d;
            puh_q     <= puh_d;
            pdh_q     <= pdh_d;
            en_q      <= en_d;
            repen_q   <= repen_d;
            cmpclk_q  <= cmpclk_d;
            dcnt_q    <= dcnt_d;
            tmr_q     <= tmr_d;
            pin_q     <= pin_d;
            ccnt_q    <= ccnt_d;
            pidx_q    <= pidx_d;
            done_q    <= done_d;
            tout_q    <= tout_d;
            unr_q     <= unr_d;
            stuck_q   <= stuck_d;
            sync1_q   <= cmp_out;
            sync2_q   <= sync1_q;
            apu_q     <= apu_d;
            apd_q     <= apd_d;
            fcnt_q    <= fcnt_d;
            fail_q    <= fail_d;
            hold_q    <= (st_q == ST_HOLD);
        end
    end

    assign pu              = puh_q;
    assign pd              = pdh_q;
    assign rpu             = rpu_q;
    assign rpd             = rpd_q;
    assign cal_pd          = side_q;
    assign en              = en_q;
    assign rep_en          = repen_q;
    assign cmp_clk         = cmpclk_q;
    assign cal_done        = done_q;
    assign cal_timeout     = tout_q;
    assign cal_unreachable = unr_q;
    assign cal_stuck       = stuck_q;
    assign cal_probe       = (st_q == ST_PROBE);
    assign cal_search      = (st_q == ST_STEP);
endmodule
