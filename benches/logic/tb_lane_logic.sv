`timescale 1ns/1ps
// tb_lane_logic: a plain SystemVerilog bench around tx_logic for the logic bench's power-up,
// mode and repair cases (benches/logic/runs.py builds and runs it). The same file runs in Icarus
// (every register starts at X) and in Verilator (every register starts at a seeded random
// value: --x-initial unique, +verilator+rand+reset+2 +verilator+seed+N).
//
// What it does:
// - ld: 187.5 MHz from time 0 (5.333 ns, 2.667 ns high, as model/calloop.py), rising first at
//   2.666 ns.
// - rst: low from time 0, high at +pre_ps= for exactly +rst_ps= picoseconds, then low (a raw
//   pin: the two times are not tied to ld). Later pulses come from the command list.
// - The host: counts the rising edges of tx_logic's word clock output wclk after the reset pin
//   falls (word clock 1 is the first); it launches its register writes and user words 1 ns after
//   the rising wclk edge that starts the word clock named by the command (tx_logic samples them
//   at the falling edge in its middle). A write holds reg_we high for the number of word clocks
//   the command gives (1 for an ordinary write), then low.
// - The comparator: a table of the model's nominal replica with no noise (+table= , 8192 hex
//   digits 0/1, index {cal_pd, rpu, rpd}), answered 1 ns after each rising cmp_clk edge; the
//   command list can hold cmp_out stuck at 0 or 1 from a word clock on, or make it answer at
//   random (a xorshift32 generator seeded by the command, one draw a decision, its bit 16).
// - The record (+out=): one line a rising ld edge from the first one after the reset pin falls,
//   taken 0.5 ns before that edge (so that no record races a register): the ld count, the word
//   clock count, wclk, d, post, pu, pd, rpu, rpd, the flags, reg_rdata and reg_we (see FIELDS in
//   benches/logic/runs.py). An unknown bit prints as x, which the reader refuses. One line before
//   them ("P ...") gives d, post, pu, pd, rpu, rpd and wclk 0.1 ns after power-up (time 0).
//
// Commands (+cmds=, $readmemh, 64 bits an entry, the list ends at an entry with op 0):
//   [63:56] op  [55:32] word clock  [31:0] argument
//   op 1 register write: arg[11:8] addr, arg[7:0] data, arg[23:16] word clocks reg_we stays high
//   op 2 user word: arg
//   op 3 comparator: arg 0 or 1 = cmp_out stuck at that value from this word clock, 2 = the table,
//        3 | (seed << 8) = random answers from the generator seeded with seed (1..2^24-1)
//   op 4 a reset pulse of arg picoseconds, starting +rst_ofs_ps= after the command's launch
//   op 5 the end of the run (the last entry before op 0)
module tb_lane_logic;
    logic        ld, rst, reg_we, cmp_out;
    logic [3:0]  reg_addr;
    logic [7:0]  reg_wdata;
    logic [31:0] user_word;
    logic [15:0] d;
    logic [31:0] post;
    logic [5:0]  pu, pd, rpu, rpd;
    logic        en, rep_en, cal_pd, cmp_clk, cal_done, cal_timeout, cal_unreachable, cal_probe,
                 cal_search, reg_refused, cal_stuck, oob_busy, wclk;
    logic [7:0]  reg_rdata;

    tx_logic dut (.ld(ld), .rst(rst), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
                  .user_word(user_word), .cmp_out(cmp_out), .d(d), .post(post), .pu(pu), .pd(pd),
                  .rpu(rpu), .rpd(rpd), .en(en), .rep_en(rep_en), .cal_pd(cal_pd), .cmp_clk(cmp_clk),
                  .cal_done(cal_done), .cal_timeout(cal_timeout),
                  .cal_unreachable(cal_unreachable), .cal_probe(cal_probe),
                  .cal_search(cal_search), .reg_refused(reg_refused), .wclk(wclk),
                  .reg_rdata(reg_rdata), .cal_stuck(cal_stuck), .oob_busy(oob_busy));

    localparam real LD_LOW_NS  = 2.666;
    localparam real LD_HIGH_NS = 2.667;
    localparam int NCMD = 4096;

    logic [63:0] cmds [NCMD];
    logic        tab [8192];   // {cal_pd, rpu[5:0], rpd[5:0]}
    integer      fd, pre_ps, rst_ps, rst_ofs_ps, nld, nw, stuck, released, end_w;
    logic [31:0] rng;
    string       cmds_file, tab_file, out_file;

    // Everything of the bench is set here, at time 0 (Verilator's random initialisation gives
    // the bench's own variables random values too; only tx_logic's must stay random).
    initial begin
        ld = 1'b0; rst = 1'b0; reg_we = 1'b0; reg_addr = 4'd0; reg_wdata = 8'd0; user_word = 32'd0;
        cmp_out = 1'b0; nld = 0; nw = 0; stuck = 2; released = 0; end_w = 0; fd = 0; rng = 32'd1;
        if (!$value$plusargs("cmds=%s", cmds_file)) $fatal(1, "tb: no +cmds=");
        if (!$value$plusargs("table=%s", tab_file)) $fatal(1, "tb: no +table=");
        if (!$value$plusargs("out=%s", out_file)) $fatal(1, "tb: no +out=");
        if (!$value$plusargs("pre_ps=%d", pre_ps)) $fatal(1, "tb: no +pre_ps=");
        if (!$value$plusargs("rst_ps=%d", rst_ps)) $fatal(1, "tb: no +rst_ps=");
        if (!$value$plusargs("rst_ofs_ps=%d", rst_ofs_ps)) rst_ofs_ps = 1000;
        for (int i = 0; i < NCMD; i++) cmds[i] = 64'd0;
        $readmemh(cmds_file, cmds);
        $readmemh(tab_file, tab);
        fd = $fopen(out_file, "w");
        if (fd == 0) $fatal(1, "tb: cannot open %s", out_file);
    end

    // ld, and the record 0.5 ns before each rising edge.
    initial begin
        #(LD_LOW_NS - 0.5);
        forever begin
            if (released) begin
                nld = nld + 1;
                $fwrite(fd, "R %0d %0d %b %h %h %h %h %h %h %b%b%b%b%b%b%b%b%b%b%b %h %b\n",
                        nld, nw, wclk, d, post, pu, pd, rpu, rpd,
                        en, cal_pd, cmp_clk, cal_done, cal_timeout, cal_unreachable, cal_probe,
                        cal_search, reg_refused, cal_stuck, oob_busy, reg_rdata, reg_we);
            end
            #0.5 ld = 1'b1;
            #(LD_HIGH_NS) ld = 1'b0;
            #(LD_LOW_NS - 0.5);
        end
    end

    // The first reset pulse.
    initial begin
        #0.1;
        // The outputs 0.1 ns after power-up, before the first ld edge: the power-up state as the
        // pins show it (x from X).
        $fwrite(fd, "P %h %h %h %h %h %h %b\n", d, post, pu, pd, rpu, rpd, wclk);
        #(pre_ps / 1000.0 - 0.1);
        rst = 1'b1;
        #(rst_ps / 1000.0);
        rst = 1'b0;
        released = 1;
    end

    // Word clocks counted from the release.
    always @(posedge wclk) if (released) nw = nw + 1;

    // The comparator: the table, stuck, or at random.
    always @(posedge cmp_clk) begin
        #1;
        if (stuck == 0 || stuck == 1) cmp_out = stuck[0];
        else if (stuck == 3) begin
            rng = rng ^ (rng << 13);
            rng = rng ^ (rng >> 17);
            rng = rng ^ (rng << 5);
            cmp_out = rng[16];
        end
        else cmp_out = tab[{cal_pd, rpu, rpd}];
    end

    // The host: the commands in order, each launched 1 ns after the rising wclk edge that starts
    // its word clock (tx_logic samples its host port at the falling wclk edge in the middle of
    // that word clock). The count has changed by then.
    task automatic at_wclk(input integer n);
        do begin @(posedge wclk); #1; end while (nw < n);
    endtask

    initial begin : host
        integer k, op, w, hold;
        logic [31:0] arg;
        #1;
        wait (released == 1);
        k = 0;
        forever begin
            op = cmds[k][63:56];
            w = cmds[k][55:32];
            arg = cmds[k][31:0];
            if (op == 0) $fatal(1, "tb: the command list has no end (op 5)");
            at_wclk(w);
            case (op)
                1: begin
                    hold = arg[23:16];
                    if (hold < 1) hold = 1;
                    reg_addr = arg[11:8]; reg_wdata = arg[7:0]; reg_we = 1'b1;
                    repeat (hold) @(posedge wclk);
                    #1 reg_we = 1'b0;
                end
                2: user_word = arg;
                3: begin
                    stuck = {24'd0, arg[7:0]};
                    if (arg[7:0] == 8'd3) begin
                        if (arg[31:8] == 24'd0) $fatal(1, "tb: a random comparator needs a seed of at least 1");
                        rng = {8'd0, arg[31:8]};
                    end
                end
                4: begin
                    #(rst_ofs_ps / 1000.0);
                    rst = 1'b1;
                    #(arg / 1000.0);
                    rst = 1'b0;
                end
                5: begin
                    $fwrite(fd, "E %0d %0d\n", nld, nw);
                    $fclose(fd);
                    $finish;
                end
                default: $fatal(1, "tb: unknown command op %0d", op);
            endcase
            k = k + 1;
        end
    end

`ifdef TB_DEPOSIT
    // Generated by benches/logic/runs.py: unused values deposited into the state registers.
    `include "tb_deposit.svh"
`endif
endmodule
