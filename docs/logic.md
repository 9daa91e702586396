# The logic: tx_logic

Synthesisable SystemVerilog in rtl/, one module a file, top `tx_logic` (rtl/tx_logic.sv). It makes
the 16-bit words of the lane, the de-emphasis thermometer and the impedance calibration codes
(one pair for the driver, one for the replica), and runs the bring-up sequence. This page gives
the design, the timing it relies on, and what was simulated.

## Block diagram

```
          +-- tx_clkgen ----------------------------------------------------------+
 ld ----->|  div_q: divide-by-two on rising ld -> wclk (93.75 MHz)                |
 rst ---->|  wrst: rst re-timed where wclk falls (the word-clock domain's reset)  |
          +----------+------------------------------------------------------------+
                     | wclk, wrst
        +------------+-------------+------------------------------+
        v                          v                              v
 +-- tx_regs --------+   +-- tx_word --------------+   +-- tx_cal ---------------------------+
 | register file     |   | tx_prbs PRBS7 (x^7+x^6+1)|   | sequencer: en, replica wait,       |
 | reg_we/addr/wdata |   | tx_prbs PRBS31           |   |   pull-up search, pull-down search |
 | presets, selects  |   |   (x^31+x^28+1)          |   | stepping search, one code a        |
 | post thermometer -+-->| user word register       |   |   decision; pin and time-out flags |
 |   post[31:0]      |   | select -> word[31:0]     |   | drift watchdog with a dead band    |
 +---------+---------+   +------------+-------------+   | cmp_out -> 2-flop synchronizer     |
           |  enable, cal_start,      |                 +--+--------------------------------+
           |  watch_en, reseed        v                    | pu, pd   (driver: held codes)
           +--------------------> tx_ser2 (ld domain)      | rpu, rpd (replica: search and
                                  h_q takes the next half   |   probe codes, else held codes)
                                  at each rising ld edge;   | cal_pd, en, cmp_clk, cal_done,
                                  d_q launches d[15:0] on   | cal_timeout, cal_unreachable,
                                  the FALLING ld edge (low  | cal_probe, cal_search
                                  half first)               v
                                      pu, pd to the two tx_sst_half; rpu, rpd, cal_pd, en,
                                      cmp_clk to tx_replica
```

## Clocks and reset

- `ld` (187.5 MHz, from tx_div4) clocks tx_clkgen and tx_ser2. The divider `div_q` toggles on
  every rising ld edge; `wclk` rises on every other rising ld edge (93.75 MHz, period 10.667 ns).
  wclk is `wclk_q & seen_q`, where wclk_q is a second register that toggles with div_q (equal to
  it once the divider is cleared) and drives nothing but that AND gate: the gate is the word
  clock's root in the netlist (the flow's generated clock sits on it), and div_q's data loads do
  not slow the word clock's edge (see "The stock OpenROAD flow" below). Every other register
  (registers, PRBS, user word, calibration) is on wclk.
- `rst` is synchronous to ld and active high; hold it for at least 4 ld periods. tx_clkgen
  clears the divider at the first ld edge that sees rst (a flag, `seen_q`, records that rst has
  been seen; until then the divider is held at 0, and an uninitialised flag in simulation takes
  that branch) and then lets it run through the reset, so the word-clock registers are reset
  synchronously while rst is still high. In silicon the divider may start in either phase; both
  are equally good. `wrst` is rst taken at the ld edges where wclk falls, so it is stable for a
  whole ld period around each rising wclk edge.
- The register write port (reg_we, reg_addr, reg_wdata) and user_word are sampled at the rising
  wclk edge (word-clock domain). wclk is not a pin of tx_logic; a chip that drives the register
  port needs it (or a synchronizer) from inside the logic.

## Word path and the 2:1 stage

- tx_prbs is a Fibonacci register of ORDER bits, s[0] the newest, reset and reseed value all
  ones; each bit is b[k] = b[k-ORDER] XOR b[k-TAP] (PRBS7: 7, 6; PRBS31: 31, 28), the definition
  of txlane/prbs.py. The 32 bits of a word are the recurrence unrolled (word bit 0 first in time);
  the register then takes the word's last ORDER bits. The logic bench checks the words on d
  against txlane/prbs.py (below).
- tx_word selects PRBS7 (0), PRBS31 (1), the user word (2, a register loaded at each rising wclk
  edge, so both halves on d come from one word) or idle (3, all zero).
- tx_ser2: `h_q` (rising ld) takes the low half (word bits 0..15) at the ld edge one ld period
  after the word changed (div_q = 1), and the high half (16..31) at the next one (div_q = 0, the
  word is still the same; it changes just after that edge). `d_q` takes h_q on the FALLING ld edge
  and drives d[15:0]: d[0] is the first bit in time, the low half goes out first. The word to h_q
  path has one ld period (5.333 ns, two for the high half); h_q to d_q half an ld period with no
  logic between.

### The launch window of d (hand estimate, not timed)

tx_mux16to4 loads d at the first rising ck edge after ld rises: t_cap after the rising ld edge at
its pins, about 1.12 ns at the slow corner (one 1.333 ns ck period less tx_div4's clock-to-out).
At the fast corner t_cap is not measured here; it is taken as 1.2 ns (a faster tx_div4: tt gives
152 to 199 ps of ld clock-to-out in benches/blocks/mux16/README.md). With d launched on the
falling ld edge (2.667 ns before the rising edge that starts the load), d changes at
-2.667 ns + t_launch and again at +2.667 ns + t_launch, where t_launch is the delay from the
falling ld edge at the logic's ld pin (the same net as tx_mux16to4's) through the clock tree and
the flop to d. Then

    setup margin = t_cap + 2.667 ns - t_launch(max)     (less the input register's setup time)
    hold margin  = 2.667 ns + t_launch(min) - t_cap     (less its hold time)

yosys (`synth`, then `dfflibmap` and `abc` on the typical Liberty) maps the falling-edge flops to
sky130_fd_sc_hd__dfxtp_1 with an inverter on the clock, so t_launch = tree + inverter + CLK->Q.
Table values read from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib (del_1_7_7 tables, input
transition x load; the index points named are the table's own, no interpolation):

| item | slow: sky130_fd_sc_hd__ss_100C_1v60 | fast: sky130_fd_sc_hd__ff_n40C_1v95 |
|---|---|---|
| clock tree, one sky130_fd_sc_hd__clkbuf_4 A->X cell_fall | min 0.2472 ns (0.0794 ns, 6.54 fF) | min 0.0969 ns (0.0531 ns, 5.53 fF) |
| clock tree, two levels, each clkbuf_4 cell_fall | max 2 x 0.3712 ns (0.2236 ns, 23.6 fF) | max 2 x 0.1451 ns (0.1225 ns, 18.4 fF) |
| clock inverter sky130_fd_sc_hd__clkinv_4 A->Y cell_rise | 0.0739 (0.0794 ns, 7.22 fF) to 0.1873 ns (0.2236 ns, 27.4 fF) | 0.0362 (0.0531 ns, 6.35 fF) to 0.0809 ns (0.1225 ns, 22.6 fF) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | min 0.5918 (cell_fall, 0.0794 ns, 4.42 fF), max 0.8064 ns (cell_rise, 0.2236 ns, 13.2 fF) | min 0.1943 (cell_fall, 0.0531 ns, 3.78 fF), max 0.2458 ns (cell_rise, 0.1225 ns, 10.4 fF) |
| t_launch min / max | 0.913 / 1.736 ns | 0.327 / 0.617 ns |
| t_cap | 1.12 ns | 1.2 ns (estimate) |
| setup margin | 2.05 ns | 3.25 ns |
| hold margin | 2.46 ns | 1.79 ns |

(With sky130_fd_sc_hd__dfrtn_1, the kit's falling-edge flop, CLK_N->Q at the slow corner is
0.6943 ns cell_fall at 0.0794 ns and 4.54 fF to 0.9551 ns cell_rise at 0.2236 ns and 13.7 fF, and
no inverter: the margins move by less than 0.05 ns.) The capture edge sits near the middle of a
5.3 ns window at both corners. The logic launches d on the falling ld edge only. The reason: a
flop clocked by the same edge that starts tx_mux16to4's load would change d 0.84 to 1.55 ns after
that edge at the slow corner (tree plus CLK->Q, same tables), across t_cap = 1.12 ns. These are hand estimates from the Liberty tables, with
the input register's setup and hold times not subtracted (they come from the capture bench of
tx_mux16to4); the stock flow times the path on the routed design ("The stock OpenROAD flow",
below).

## Register map (word-clock domain)

| addr | name | bits | reset |
|---|---|---|---|
| 0 | CTRL | [0] enable: 1 powers the lane (en) and starts the bring-up; 0 leaves the outputs high-impedance and the replica off. [1] cal_start (write 1): restart the bring-up from the start codes. [2] watch_en: the drift watchdog runs. [3] clear (write 1): clear reg_refused. [4] reseed (write 1): both PRBS registers back to all ones | enable 1, watch_en 1 |
| 1 | DATA_SEL | [1:0] 0 PRBS7, 1 PRBS31, 2 user word, 3 idle (all zero) | 0 (PRBS7) |
| 2 | POST_SEL | [1:0] 0 off, 1 short preset, 2 long preset, 3 direct setting | 2 (long) |
| 3 | PRESET_SHORT | setting 0..15 | parameter PRESET_SHORT = 5 |
| 4 | PRESET_LONG | setting 0..15 | parameter PRESET_LONG = 11 |
| 5 | POST_DIRECT | setting 0..15 | 0 |
| 6, 7 | none | writes ignored | |

A write of a value above 15 (any of reg_wdata[7:4] set) to 3, 4 or 5 is refused: the register
keeps its value and the status output reg_refused rises and stays high until reset or a CTRL
clear. It never wraps. The selected setting k gives post[i] = 1 for i < k, registered, one word
clock after the write (post[31:16] are always 0). The preset reset values are the two parameters
of tx_logic (PRESET_LONG, PRESET_SHORT), each in that one place; elaboration stops with an error
when one is above 15.

## Calibration

### Driver codes and replica codes

tx_logic has two sets of impedance codes:

| pins | goes to | carries |
|---|---|---|
| pu[4:0], pd[4:0] | the two tx_sst_half (the driver) | the held codes only |
| rpu[4:0], rpd[4:0] | tx_replica | the search codes and the watchdog's probe codes; the held codes otherwise |

The reason: the watchdog probes each held code with decisions at one step on either side of it,
and a restart search steps through codes. On shared pins every probe and every search code sat on
the driver for 5 word clocks (about 4 % of the time in drive), so the driver's code span over a
run was 2 even while the held code never moved. A probe must not move the driver. With separate
replica codes the driver sees only settled codes:

- After reset pu and pd are START_CODE (16) until the bring-up settles each side.
- A side's driver code changes only at the word-clock edge where that side's search settles (or
  ends by its time-out), to the code it settled at. A watchdog restart search, a cal_start write
  and an enable rising all keep the old driver code until the new search settles.
- The pull-up's driver code changes where the pull-up search settles, the edge where the
  pull-down search against it starts; the pull-down's driver code changes one search later.
- The pull-down search runs against the held pull-up on rpu (the pull-down is calibrated against
  the calibrated pull-up); in a bring-up it starts from rpd = START_CODE, after a watchdog
  restart from its held code.

cal_pd, en and cmp_clk and the comparator's handshake are as before, referred to changes of rpu,
rpd, cal_pd and en: a change of pu or pd does not reach the comparator. The lane top needs the
replica's code ports (rpu0..rpu4, rpd0..rpd4) wired to tx_replica and pu0..pu4, pd0..pd4 to the
two tx_sst_half only.

### Decision and handshake

For the side under test, the normalised decision s = 1 means "this code is too strong":
pull-up (cal_pd = 0) s = cmp_out (the rext level is above vdd/2); pull-down (cal_pd = 1)
s = NOT cmp_out (cmp_out = 1: the pull-down node is above vdd/2, the pull-down is too weak). A
larger code is a stronger side, so s is monotonic in the code. The settled code h is the last code
on the weak side: s(h) = 0, s(h+1) = 1.

One decision takes 5 word clocks (E = the rising wclk edge that applies the replica codes):

```
 wclk edge      E        E+1      E+2      E+3      E+4      E+5
 rpu/rpd/cal_pd X new codes ..................................... X next codes
 cmp_clk        ________________/~~~~~~~~~~~~~~~~~~~~~~~~~~\________
 cmp_out                         (answer ~1 ns after E+2)
 sync1/sync2                             cmp_out  -> sync2          decision used at E+5
```

cmp_clk rises two word clocks (21.3 ns) after the replica codes change and stays high three;
cmp_out is taken through two word-clock flops while cmp_clk is high and used at E+5, where cmp_clk
falls and the next codes are applied. pu, pd, rpu, rpd, cal_pd, en and cmp_clk are registers and
change only on word-clock edges.

### Search (one code a decision, on the replica's codes)

A fresh search decides at its code c and takes its direction from the answer. Going up: s = 0
moves to c+1, s = 1 settles at c-1. Going down: s = 1 moves to c-1, s = 0 settles at c. A search
that asks to go beyond 0 or 31 stays at the rail ("pinned"). From the start code 16 a search
settles in at most 17 decisions.

### Bring-up sequencer and time-outs

Reset (or CTRL enable rising, or cal_start): replica codes at START_CODE = 16, en = 1, then
REPLICA_WAIT = 64 word clocks (683 ns) for the replica and its divider to settle before the first
decision (the replica's header gives about 1 ns for its input after a code change; the divider's
1.9 pF bypass is the slower node), then the pull-up search against rext (cal_pd = 0), then the
pull-down search against the calibrated pull-up (cal_pd = 1), then drive with the watchdog;
cal_done rises there. The driver's codes are START_CODE after reset and otherwise keep their
values until each search settles (above). Each search has PHASE_TIMEOUT = 256 word clocks
(51 decisions, three times the longest search); a search still running at its end raises
cal_timeout (sticky) and holds the code it has reached (the driver takes it), and the sequence
goes on. PIN_DECISIONS = 4 decisions in a row at a rail that ask to go beyond it raise
cal_unreachable (sticky): a reference outside the code range. A pinned search never settles, so
it also ends by the time-out; the lane then drives with the rail code. cal_done means "the
bring-up has finished" (after about 100 to 250 word clocks on the nominal model); cal_timeout and
cal_unreachable say whether its codes are to be trusted. A restart clears the three flags. CTRL
enable = 0 stops the sequencer, en = 0 (the outputs high-impedance, the replica off); enable = 1
restarts it. Every output is known (0 or 1) at the end of the reset.

### Drift watchdog, hysteresis, rate and margin

Every WATCH_PERIOD = 512 word clocks (5.46 us) in drive, the watchdog probes each held code h on
the replica with one decision at h-1 and one at h+1, the pull-up first, then the pull-down (a
probe beyond 0 or 31 is skipped and counts as passed); the driver keeps h throughout. A side is
held while s(h-1) = 0 and s(h+1) = 1: its threshold stays within [h-1, h+1) in code units, a dead
band of one step on the strong side of the settled band [h, h+1). A failed probe restarts that
side's search afresh from h on the replica (so a single noisy probe decision does not move the
code by itself: the search decides again at h and at its neighbour). A pull-up search is always
followed by a fresh pull-down search, because the pull-down is calibrated against the pull-up.

- Hysteresis: a threshold that sits on a code boundary (a decision there is a coin toss) can move
  the held code once, by one step; afterwards the boundary is one step inside the new dead band,
  and decisions at h-1 and h+1 have a margin of a whole step, so noise of a fraction of a step
  never moves it again (no alternation). With the nominal replica a step of the rext level is
  45 mV at code 0, 10.5 mV at 10, 6.0 mV at 16 and 2.5 mV at 30 (model/replica.py, 1.8 V, 27 C,
  422 ohm); the model's stated comparator noise is 0.5 mV rms.
- Rate. The nominal replica model (model/replica.py `ReplicaModel.nominal().settled_codes` at
  422 ohm, evaluated here) moves the settled pull-down from 6 to 14 and the pull-up from 9 to 12
  between 0 and 100 C (over a 1 ms ramp, one pull-down code in about 12,000 word clocks), and a
  5 % supply step moves the pull-up by 2 and the pull-down by 1 at once (10/8 at 1.8 V, 8/7 at
  1.89 V, 12/9 at 1.71 V). A check every 512 word clocks sees a small fraction of a step of ramp
  drift between checks, and after a supply step the codes are restored in about one period plus
  the searches: at most 512 + 20 (the probes) + about 25 (a 2-code pull-up search) + about 25 (the
  pull-down search) word clocks, under 600, against the specification's 2,000; a noisy first check
  adds one period. The probes and searches cost the driver nothing: they run on the replica.
- Status: cal_probe is 1 while the replica side that cal_pd selects carries a probe code,
  cal_search while it carries a search code; otherwise (and always for the other side) rpu and rpd
  carry the held codes, which are the driver's pu and pd. The harness records both in its trace.

### Dead-band orientation and its consequence at the fast corner

Both sides have the same orientation in code: a larger code is a stronger side (more legs on,
lower impedance), the settled code is the last code on the weak side, and the dead band lies on
the strong side.

- Pull-up (cal_pd = 0, against rext): the held code is the pull-up's fresh settled code or one
  step stronger. The fresh settled code puts the pull-up at or up to one step above its target
  impedance; the held code adds up to one step below it. A drift that makes the held code too weak
  (the threshold above h+1) fails the h+1 probe at the next check; a drift that makes it too strong
  by less than a step is held.
- Pull-down (cal_pd = 1, against the held pull-up): the held code is the pull-down search's
  settled code against the pull-up held at that moment, or one step stronger. Its target follows
  the held pull-up: when the pull-up is held one step strong, the pull-down's settled code is
  about one step stronger too, and its own dead band can add one more, so the pull-down can sit
  about two steps on the strong side of the pair that a fresh calibration of both sides gives.
- Consequence: the dead band never holds a code weaker than the settled code, so it adds nothing
  on the high-impedance side, where the settled codes have the least margin (the pull-down at the
  fast corner: 54.48 ohm against the 55 ohm bound, replica bench, schematic, in the project
  README's Results, "The lane and the calibration at each corner"). It widens the low side: at the
  fast corner the codes fall near the bottom of the range (3/2 there), where one step is about
  2.7 ohm, so the held pull-up can be up to about 2.7 ohm below its settled-code impedance and the
  held pull-down up to about 5.4 ohm below the fresh pair's. In the worst alignment (both settled
  codes just at 50 ohm and both dead bands used) that is about 50 - 2 x 2.7 = 44.6 ohm for the
  pull-down, just below the 45 ohm bound of 50 ohm +-10 %. This is a hand estimate from the step
  size at ff; nothing at ff has been run in the loop (the logic bench uses the nominal typical
  model, where a step near the codes held is 1.0 ohm for the pull-up at 10 and 1.7 ohm for the
  pull-down at 8, model/replica.py `zout` at 1.8 V, 27 C). The same estimate on the weak side is
  what the settled codes already give (up to one step above 50 ohm on each side).

### Reading of the drift rows

The specification's temperature row counts word clocks in which "either code is more than one
step from the code that calibration settles at for the present temperature". The bench (and this
design) reads it as follows, on the DRIVER's codes (pu, pd: the pins the driver sees):

- pull-up: the code that a fresh pull-up search settles at at that temperature (the nominal
  model's settled pull-up code, model/replica.py `settled_codes`);
- pull-down: the code that the pull-down search settles at against the pull-up code held at that
  moment (the pull-down is calibrated against the calibrated pull-up), from the nominal model's
  levels (benches/logic/logic.py `pd_given`).

Against the model's settled pair instead (both sides fresh), the pull-down is out by two steps for
long stretches while the pull-up sits inside its dead band: in the temp_ramp case 13,813 word
clocks on the way down (the bench's printed line), where the driver holds (11, 11) against the
model's pair (10, 9) from about 48 C to 34 C, with the impedance 49.4 to 49.9 ohm (pull-up) and
48.4 to 49.9 ohm (pull-down) in the nominal model (model/replica.py `zout`; the same run's trace
evaluated once with the bench's functions on a 50 word-clock grid, outside the bench). That
reading would fail the row by design of the dead band, not by drift. The supply row's "within one step of its final value" is read on the
driver's codes too.

### Parameters of tx_logic

PRESET_LONG = 11, PRESET_SHORT = 5 (the model's choice, docs/presets.md; equal to txlane/presets.py,
which tests/test_presets.py checks), START_CODE = 16, REPLICA_WAIT = 64, PHASE_TIMEOUT = 256,
WATCH_PERIOD = 512, PIN_DECISIONS = 4. The bench and the harness use these defaults; the harness
can build other values (scenario key `parameters`) in a separate build folder.

## Synthesis

`yosys -p "read_slang rtl/*.sv --top tx_logic; synth -top tx_logic; stat; check"` (yosys 0.69,
with the driver's and the replica's codes as separate outputs): no latch cell, no problem
reported, 195 flops (38 PRBS, 32 in the 2:1 stage, 32 user word, the post thermometer, about 50 in
the calibration and the rest registers; the driver's codes are the held-code registers, so the
separate replica codes add no flop). Mapped on the typical Liberty
(`read_liberty -lib`, then `dfflibmap`, `abc`, `stat -liberty` with
sky130_fd_sc_hd__tt_025C_1v80): 994 cells, 194 of them sky130_fd_sc_hd__dfxtp_1, no latch cell,
8,522 um2 (yosys estimate, no placement). That count was made before the word clock got its own
register (wclk_q); the placed and routed figures are in the next section.

## The stock OpenROAD flow (flow/, bench `flow`)

`flow/run_flow.sh [WORK_HOME]` runs the kit's stock OpenROAD-flow-scripts (`make -C $FLOW_HOME ...
finish`, platform sky130hd) with flow/config.mk, in WORK_HOME (default build/flow; never under
$FLOW_HOME). Settings:

- rtl/*.sv, top tx_logic, SYNTH_HDL_FRONTEND = slang; CORE_UTILIZATION 40 %, PLACE_DENSITY 0.60,
  NUM_CORES = 2.
- CORNERS = slow fast. SLOW_LIB_FILES sky130_fd_sc_hd__ss_100C_1v60 (the lane's slow corner is
  1.71 V, 100 C; the nearest ss file at 100 C has a lower supply, so it is slower than the
  corner); FAST_LIB_FILES sky130_fd_sc_hd__ff_n40C_1v95 (the lane's fast corner is 1.89 V, 0 C;
  the nearest ff supply, and colder, so faster than the corner, the side that binds hold).
- HOLD_SLACK_MARGIN 0.05 ns, SETUP_SLACK_MARGIN 0. SKIP_CTS_REPAIR_TIMING = 1; POST_CTS_TCL
  (flow/post_cts.tcl) sets ::clock_tree_built, reads the SDC again (port delays then count from
  the registers' mean clock arrival, /opt/signoff/sdc.tcl), runs repair_timing_helper and
  detailed_placement. PRE_CTS_TCL (flow/pre_cts.tcl) and POST_CTS_TCL also shape the word
  clock's root (below).
- SDC flow/tx_logic.sdc: ld 5.333 ns on port ld; wclk a generated clock (-divide_by 2 of ld) on
  the output of tx_clkgen's AND gate after wclk_q (found from the register by flow/wclk_root.tcl,
  since synthesis names the gate after other things), with the gate's seen_q input a disabled
  arc (seen_q is set once at the first reset and then held); set_timing_derate 0.95 early and
  1.05 late on cell and net delays; inputs driven by sky130_fd_sc_hd__buf_2, 10 fF on every
  output. rst: 1.333 ns (a quarter of ld) against ld; the register port, user_word and cmp_out
  (strobed by cmp_clk, read through a two-flop synchronizer): 3.2 ns (30 % of wclk) against
  wclk; the codes, post, en, cal_pd, cmp_clk and the flags (word-clock registers toward the analog
  blocks and the status pins): 3.2 ns output delay against wclk; all -min 0.
- The crossing of d into tx_mux16to4: set_output_delay on d[15:0] against ld at the port (the
  same ld net as tx_mux16to4's, so the capture edge carries none of this block's tree): -max is
  minus the start of the window in which d must hold still, -min minus its end, from
  tx_mux16to4's capture bench (schematic): ss 1.01 to 1.18 ns, ff 1.18 to 1.26 ns after ld rises.
  The bench times the slow corner against the ss window and the fast corner against the ff
  window (Tcl variable ::tx_corner); the flow, which repairs both corners in one session, uses
  the envelope, 1.01 to 1.26 ns.
- The word clock's root: wclk's edge at a word-clock register is the divider's clock-to-output,
  the gate and wclk's tree on top of ld's, and the word into tx_ser2's h_q has one ld period.
  flow/pre_cts.tcl gives wclk_q and the gate the kit's strongest variants (dfxtp_4, and2_4; repair
  leaves a clock network's cells alone), and flow/post_cts.tcl clocks wclk_q from the ld port's
  net ahead of ld's tree (wclk_q loads only its own feedback and the gate). Without these the
  slow corner failed by -0.7 ns (design failure note "The word clock's insertion delay broke
  the word's path into the 2:1 stage").

The bench (`signoff sim signoff/tx.toml flow`, flow/flow_bench.py) runs the flow in a fresh
folder, then times 6_final.odb with the flow's 6_final.spef in openroad (flow/sta_corner.tcl), one
Liberty corner loaded at a time, clocks propagated through the tree the flow built; the periods
come from the timer's clocks and the derate from the SDC the timer writes back (write_sdc). The
run of the present files (`signoff sim signoff/tx.toml flow`, the routed layout with extracted
parasitics, 5.9 minutes for the flow) printed:

| figure | slow (ss_100C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| worst setup slack | 0.130 ns (rst to the 2:1 stage's d register) | 0.923 ns |
| worst hold slack | 0.500 ns (user_word into its register) | 0.167 ns (the same) |
| d into tx_mux16to4, setup slack | 1.720 ns | 3.148 ns |
| d into tx_mux16to4, hold slack | 3.086 ns | 1.984 ns |

route_violations = 0, load_period_ns = 5.333, word_period_ns = 10.666, derate_pct = 5. The word
into h_q (wclk to ld) had 0.19 ns of setup slack at the slow corner in the same layout (a
report_checks from wclk to ld after the bench). Size (6_report.json): 1,646 instances (313 tap
cells, 196 registers, 799 multi-input gates, 255 repair buffers, 22 clock buffers, 61 inverters)
and 12,919 um2 of cells; 1,959 fill cells besides. The flow's own final report, with both corners
in one session, gives a worst hold slack of -0.565 ns (6_report.json), which the bench, one
corner at a time, does not see: with several corners loaded, the divided clock takes the slow
corner's latency up to its divider at the fast one too.

## The closed-loop harness (model/calloop.py, model/calloop_tb.py)

`run(workdir, comparator, scenario)` builds tx_logic once per work folder and parameter set
(iverilog -g2012 through `cocotb_tools.runner.get_runner("icarus")`, reused while the RTL is
unchanged), runs the cocotb test model/calloop_tb.py with ld from a cocotb clock in the
simulator's own driver (5333 ps, 2667 ps high), calls the comparator object's decide() at each
rising cmp_clk edge and drives cmp_out 1 ns later, and returns the result dict of the interface
(written to workdir as JSON); the module docstring lists the scenario keys and the result.

What the keys mean with the two sets of codes:

| key | meaning |
|---|---|
| decide(pu, pd, cal_pd, en, t_ns, t_change_ns) | pu, pd are the REPLICA's codes (rpu, rpd; the signature keeps its names); t_change_ns is the last change of rpu, rpd, cal_pd or en |
| trace[i]["pu"], ["pd"] | the DRIVER's codes (the held codes) |
| trace[i]["rpu"], ["rpd"] | the REPLICA's codes (search and probe codes, else the held codes) |
| trace[i]["probe"], ["search"] | cal_probe, cal_search: the replica side that cal_pd selects carries a probe or a search code |
| trace | one record at the release and one at each change of pu, pd, rpu, rpd, cal_pd, en, probe or search |
| decisions[i]["pu"], ["pd"] | decide()'s arguments: the REPLICA's codes ("rpu", "rpd" repeat them) |
| final["pu"], ["pd"]; final["rpu"], ["rpd"] | the driver's codes; the replica's, at the end of the run |
| samples[i]["pu"], ["pd"]; ["rpu"], ["rpd"] | as in the trace |

A count of "the code" that the driver sees (drift, span) reads the trace's "pu" and "pd"
directly; the probe and search fields are no longer needed for it. Python
runs only at cmp_clk edges, code changes, flag edges, register writes, samples and captured words.
Every failure raises (CalloopError). cocotb's assertion rewriting is limited to the test module
(by default it rewrites every imported file, which tripled scipy's import time in the simulator).

Speed, measured in the logic bench's temp_ramp case (209,500 word clocks, 1,640 decisions, one
core): 13.4 s and 10.1 s in the two runs of `signoff sim signoff/tx.toml logic` with the separate
replica codes (9.2 s and 14.0 s before them), 15,600 to 23,000 word clocks a second on this shared
machine, plus about 1 s of start-up a run (the comparator's import of numpy and scipy).

## The logic bench (benches/logic/logic.py, bench `logic`)

`signoff sim signoff/tx.toml logic` (or `.venv/bin/python benches/logic/logic.py --workdir DIR`;
`--only CASE ...` while designing). Around model/replica.py's nominal_comparator (the nominal
typical-corner replica, offset 0, the stated noise 0.5 mV rms, fixed seeds), which answers for
the replica's codes (rpu, rpd). The drift, span and no-dither checks judge the DRIVER's codes
(pu, pd: the pins the driver sees).

Every run of the bench is checked for the driver's codes: a side's driver code changes only at
the record where that side's search ends, to the code the replica settled at (a probe code or a
search step on the driver fails); no watchdog probe stretch changes a driver code; and the
driver's codes equal the held codes read from the replica's codes and the status (no run of the
bench restarts the calibration). 14 self-checking cases:

- powerup_low, powerup_mid, powerup_high: bring-up at rext 640, 380 and 340 ohm (pull-up settled
  codes 0, 16 and 29 of the model): codes as the model, the handshake spacing, one step a
  decision on the replica, the pull-up first; the driver at START_CODE until each side settles,
  then the settled code, and no other value.
- supply_step_up, supply_step_down: 1.8 -> 1.89 V and 1.8 -> 1.71 V (restored within 2,000 word
  clocks as the specification's notes define it, then each driver code's span at most one step,
  a pull-down search after each pull-up move).
- temp_ramp: 0 -> 100 C in 1 ms, 10,000 word clocks, 100 -> 0 C in 1 ms, 10,000 word clocks (the
  longest run with a driver code more than one step from the code that calibration settles at for
  the present temperature, as read above, or the impedance outside 50 ohm +-10 %, at most 2,000;
  the driver's spans in the holds at most one step).
- unreachable: rext 250 and 800 ohm (pinned at 31 and 0, flagged after 4 decisions at the rail).
- timeout: a dead comparator (cmp_out stuck at 0, then at 1: cal_timeout at the phase time-out,
  bring-up finished, the driver at the codes reached).
- prbs7, prbs31: d against txlane/prbs.py (after a reseed the sequence from its seed,
  word-aligned).
- user_word: the user word's halves across a change (low half first).
- presets: long after reset, short, long, direct, off, refused writes, the clear bit.
- no_dither: noise of 0.3 step with the pull-up's and then the pull-down's threshold exactly on a
  code boundary over 20,000 word clocks (the driver's code never alternates: at most one move).
- reset: output bits X or Z at the end of the reset and one ld period later, every input driven
  from time 0, every output counted (rpu and rpd among them), and the harness's output list
  against tx_logic's ports.

It prints one line a case, the number of watchdog probes seen and how many moved a driver code,
then `cases`, `failures`, `unreachable_flagged`, `unknown_outputs_after_reset`, and exits
non-zero when a run cannot be made.

Last run: `signoff sim signoff/tx.toml logic` (RTL in Icarus 13 around the model's nominal
replica, driver and replica codes separate; two runs, 48 s and 38 s of bench time on one core):
cases = 14, failures = 0, unreachable_flagged = 1, unknown_outputs_after_reset = 0; 519 watchdog
probes in all runs, none moved a driver code. From that run's printed lines:

| case | figure |
|---|---|
| powerup_low / mid / high | driver (0, 0), (16, 13), (29, 21) as the model; cal_done at word clock 234, 94, 174; the replica's pull-up searched over 0..16, 16..17, 16..30 while the driver's stayed at 16 |
| supply_step_up | driver (10, 8) -> (8, 7), restored after 272 word clocks, driver span (0, 1), the replica's (2, 2), 18 probes |
| supply_step_down | driver (10, 8) -> (12, 10), restored after 297 word clocks, driver span (0, 1), the replica's (2, 3), 18 probes |
| temp_ramp | driver (9, 6) -> (12, 14) -> (10, 8), 22 driver-code changes, 393 probes, longest run out of step 449 word clocks, driver span in the holds (0, 0), the replica's (2, 2) |
| no_dither | pull-up on a boundary: driver (11, 9) -> (12, 9) -> (12, 10), then span (0, 0), the replica's (2, 2); pull-down on a boundary: driver (10, 7) throughout |

The replica's span of 2 in the holds is the probes at h-1 and h+1; with shared pins the driver
had that span too.

### Planted faults (applied to a copy of the project outside the repository)

- tests/faults/logic_deadband.patch (the watchdog's weaker probe at h instead of h-1, no dead
  band): failures = 3: no_dither (the driver's pull-up alternates 11, 12, 11, 12, ...),
  supply_step_down (a driver code span of 2 after the restoration), powerup_high (the driver's
  pull-down takes 16, 20, 21 within the run).
- tests/faults/logic_shared_codes.patch (the driver's pins fed from the replica's codes, as with
  shared pins): failures = 13 of 14. The 11 cases with watchdog checks report that every probe
  changed the driver's codes (478 of 478 probes in all); user_word and presets, whose runs end
  before the first check, report the bring-up's search steps on the driver ("pu moved 16 -> 15
  with no pu search ending"); only reset passes.

Both were run with `.venv/bin/python benches/logic/logic.py --workdir DIR` on a copy of rtl/,
model/, benches/logic/, txlane/ and tests/ outside the repository, after `patch -p1`.

## Open points and what was not done

- The pull-down is calibrated against the pull-up that is held, so it can sit two steps from the
  pair that a fresh calibration of both sides would give (see "Reading of the drift rows"); a
  count against the model's settled pair (model/replica.py settled_codes) would exceed 2,000 word
  clocks. At the fast corner the two dead bands together can take the pull-down about two steps
  (about 5.4 ohm) below the fresh pair, near the 45 ohm bound (hand estimate above; not run).
- The lane top (circuits/tx_lane.spice) and the interface table of the project overview still
  have one set of codes: the replica's code ports rpu0..rpu4, rpd0..rpd4 are to be added there.
- Not simulated: the synthesised netlist (gate level; the flow times it but no gate-level
  simulation was run), the transistor comparator in the loop (only the
  model's nominal comparator and the stand-in of tests/logic_standin.py), other corners' tables
  in the loop, reset held for fewer than 16 ld periods, register writes during a search (a
  cal_start restart with the driver keeping its codes is run on the stand-in only, in
  tests/test_logic.py).
