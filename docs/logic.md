# The logic: tx_logic

Synthesisable SystemVerilog in rtl/, one module a file, top `tx_logic` (rtl/tx_logic.sv). It makes
the 16-bit words of the lane, the de-emphasis thermometer and the impedance calibration codes,
and runs the bring-up sequence. This page gives the design, the timing it relies on, and what was
simulated.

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
           |  watch_en, reseed        v                    | pu, pd, cal_pd, en, cmp_clk,
           +--------------------> tx_ser2 (ld domain)      | cal_done, cal_timeout,
                                  h_q: next half on rising  | cal_unreachable, cal_probe,
                                  ld, d_q on FALLING ld     | cal_search
                                  -> d[15:0] (low half      v
                                  first)                 to tx_replica / tx_sst_half
```

## Clocks and reset

- `ld` (187.5 MHz, from tx_div4) clocks tx_clkgen and tx_ser2. `wclk = div_q` toggles on every
  rising ld edge: it rises on every other rising ld edge (93.75 MHz, period 10.667 ns). Every
  other register (registers, PRBS, user word, calibration) is on wclk.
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
5.3 ns window at both corners. A launch on the RISING ld edge would change d at 0.84 to 1.55 ns
after that edge at the slow corner (tree plus CLK->Q, same tables), across t_cap = 1.12 ns: that
is why d is launched on the falling edge. These are hand estimates from the Liberty tables, with
the input register's setup and hold times not subtracted (they come from the capture bench of
tx_mux16to4); the flow will time the path.

## Register map (word-clock domain)

| addr | name | bits | reset |
|---|---|---|---|
| 0 | CTRL | [0] enable: 1 powers the lane (en) and starts the bring-up; 0 leaves the outputs high-impedance and the replica off. [1] cal_start (write 1): restart the bring-up from the start codes. [2] watch_en: the drift watchdog runs. [3] clear (write 1): clear reg_refused. [4] reseed (write 1): both PRBS registers back to all ones | enable 1, watch_en 1 |
| 1 | DATA_SEL | [1:0] 0 PRBS7, 1 PRBS31, 2 user word, 3 idle (all zero) | 0 (PRBS7) |
| 2 | POST_SEL | [1:0] 0 off, 1 short preset, 2 long preset, 3 direct setting | 2 (long) |
| 3 | PRESET_SHORT | setting 0..15 | parameter PRESET_SHORT = 2 |
| 4 | PRESET_LONG | setting 0..15 | parameter PRESET_LONG = 8 |
| 5 | POST_DIRECT | setting 0..15 | 0 |
| 6, 7 | none | writes ignored | |

A write of a value above 15 (any of reg_wdata[7:4] set) to 3, 4 or 5 is refused: the register
keeps its value and the status output reg_refused rises and stays high until reset or a CTRL
clear. It never wraps. The selected setting k gives post[i] = 1 for i < k, registered, one word
clock after the write (post[31:16] are always 0). The preset reset values are the two parameters
of tx_logic (PRESET_LONG, PRESET_SHORT), each in that one place; elaboration stops with an error
when one is above 15.

## Calibration

### Decision and handshake

For the side under test, the normalised decision s = 1 means "this code is too strong":
pull-up (cal_pd = 0) s = cmp_out (the rext level is above vdd/2); pull-down (cal_pd = 1)
s = NOT cmp_out (cmp_out = 1: the pull-down node is above vdd/2, the pull-down is too weak). A
larger code is a stronger side, so s is monotonic in the code. The settled code h is the last code
on the weak side: s(h) = 0, s(h+1) = 1.

One decision takes 5 word clocks (E = the rising wclk edge that applies the codes):

```
 wclk edge   E        E+1      E+2      E+3      E+4      E+5
 pu/pd/cal_pd X new codes ..................................... X next codes
 cmp_clk     ________________/~~~~~~~~~~~~~~~~~~~~~~~~~~\________
 cmp_out                      (answer ~1 ns after E+2)
 sync1/sync2                          cmp_out  -> sync2          decision used at E+5
```

cmp_clk rises two word clocks (21.3 ns) after the codes change and stays high three; cmp_out is
taken through two word-clock flops while cmp_clk is high and used at E+5, where cmp_clk falls and
the next codes are applied. pu, pd, cal_pd, en and cmp_clk are registers and change only on
word-clock edges.

### Search (one code a decision)

A fresh search decides at its code c and takes its direction from the answer. Going up: s = 0
moves to c+1, s = 1 settles at c-1. Going down: s = 1 moves to c-1, s = 0 settles at c. A search
that asks to go beyond 0 or 31 stays at the rail ("pinned"). From the start code 16 a search
settles in at most 17 decisions.

### Bring-up sequencer and time-outs

Reset (or CTRL enable rising, or cal_start): codes at START_CODE = 16, en = 1, then
REPLICA_WAIT = 64 word clocks (683 ns) for the replica and its divider to settle before the first
decision (the replica's header gives about 1 ns for its input after a code change; the divider's
1.9 pF bypass is the slower node), then the pull-up search against rext (cal_pd = 0), then the
pull-down search against the calibrated pull-up (cal_pd = 1), then drive with the watchdog;
cal_done rises there. Each search has PHASE_TIMEOUT = 256 word clocks (51 decisions, three times
the longest search); a search still running at its end raises cal_timeout (sticky) and holds the
code it has reached, and the sequence goes on. PIN_DECISIONS = 4 decisions in a row at a rail
that ask to go beyond it raise cal_unreachable (sticky): a reference outside the code range. A
pinned search never settles, so it also ends by the time-out; the lane then drives with the rail
code. cal_done means "the bring-up has finished" (after about 100 to 250 word clocks on the
nominal model); cal_timeout and cal_unreachable say whether its codes are to be trusted. A restart
clears the three flags. CTRL enable = 0 stops the sequencer, en = 0 (the outputs high-impedance,
the replica off); enable = 1 restarts it. Every output is known (0 or 1) at the end of the reset.

### Drift watchdog, hysteresis, rate and margin

Every WATCH_PERIOD = 512 word clocks (5.46 us) in drive, the watchdog probes each held code h with
one decision at h-1 and one at h+1, the pull-up first, then the pull-down (a probe beyond 0 or 31
is skipped and counts as passed). A side is held while s(h-1) = 0 and s(h+1) = 1: its threshold
stays within [h-1, h+1) in code units, a dead band of one step on the strong side of the settled
band [h, h+1). A failed probe restarts that side's search afresh from h (so a single noisy probe
decision does not move the code by itself: the search decides again at h and at its neighbour).
A pull-up search is always followed by a fresh pull-down search, because the pull-down is
calibrated against the pull-up.

- Hysteresis: a threshold that sits on a code boundary (a decision there is a coin toss) can move
  the held code once, by one step; afterwards the boundary is one step inside the new dead band,
  and decisions at h-1 and h+1 have a margin of a whole step, so noise of a fraction of a step
  never moves it again (no alternation). With the nominal replica a step of the rext level is
  45 mV at code 0, 10.5 mV at 10, 6.0 mV at 16 and 2.5 mV at 30 (model/replica.py, 1.8 V, 27 C,
  422 ohm); the model's stated comparator noise is 0.5 mV rms.
- Where the dead band sits: a drift to the weak side (a threshold above h+1) restarts at the next
  check; a drift to the strong side is held for one step. The held code is thus the settled code
  or one step stronger, and the impedance stays between one step below and one step above 50 ohm
  on each side (the settled code alone is up to one step above 50 ohm).
- Rate. The nominal replica model (model/replica.py `ReplicaModel.nominal().settled_codes` at
  422 ohm, evaluated here) moves the settled pull-down from 6 to 14 and the pull-up from 9 to 12
  between 0 and 100 C (over a 1 ms ramp, one pull-down code in about 12,000 word clocks), and a
  5 % supply step moves the pull-up by 2 and the pull-down by 1 at once (10/8 at 1.8 V, 8/7 at
  1.89 V, 12/9 at 1.71 V). A check every 512 word clocks sees a small fraction of a step of ramp
  drift between checks, and after a supply step the codes are restored in about one period plus
  the searches: at most 512 + 20 (the probes) + about 25 (a 2-code pull-up search) + about 25 (the
  pull-down search) word clocks, under 600, against the specification's 2,000; a noisy first check
  adds one period. The cost: about 20 word clocks of probe codes (one step from the held code) on
  the driver's pins per 512 (4 %).
- Status: cal_probe is 1 while the side that cal_pd selects carries a probe code, cal_search
  while it carries a search code; otherwise (and always for the other side) the pins carry the
  held codes. The harness records both in its trace, so that held codes can be told from the
  probe and search codes that the driver also sees for 5 word clocks at a time.

### Parameters of tx_logic

PRESET_LONG = 8, PRESET_SHORT = 2, START_CODE = 16, REPLICA_WAIT = 64, PHASE_TIMEOUT = 256,
WATCH_PERIOD = 512, PIN_DECISIONS = 4. The bench and the harness use these defaults; the harness
can build other values (scenario key `parameters`) in a separate build folder.

## Synthesis

`yosys -p "read_slang rtl/*.sv --top tx_logic; synth -top tx_logic; stat; check"`: no latch, no
problem reported, 195 flops (38 PRBS, 32 in the 2:1 stage, 32 user word, the post thermometer,
about 50 in the calibration and the rest registers). Mapped on the typical Liberty (`dfflibmap`, `abc`): 974 cells,
8,496 um2 (yosys estimate, no placement). The OpenROAD flow has not been run on it.

## The closed-loop harness (model/calloop.py, model/calloop_tb.py)

`run(workdir, comparator, scenario)` builds tx_logic once per work folder and parameter set
(iverilog -g2012 through `cocotb_tools.runner.get_runner("icarus")`, reused while the RTL is
unchanged), runs the cocotb test model/calloop_tb.py with ld from a cocotb clock in the
simulator's own driver (5333 ps, 2667 ps high), calls the comparator object's decide() at each
rising cmp_clk edge and drives cmp_out 1 ns later, and returns the result dict of the interface
(written to workdir as JSON); the module docstring lists the scenario keys and the result. Python
runs only at cmp_clk edges, code changes, flag edges, register writes, samples and captured words.
Every failure raises (CalloopError). cocotb's assertion rewriting is limited to the test module
(by default it rewrites every imported file, which tripled scipy's import time in the simulator).

Speed, measured in the logic bench's temp_ramp case (209,500 word clocks, about 1,640 decisions,
one core): 9.2 s and 14.0 s in two runs on this shared machine, 15,000 to 23,000 word clocks a
second, plus about 1 s of start-up a run (the comparator's import of numpy and scipy).

## The logic bench (benches/logic/logic.py, bench `logic`)

`signoff sim signoff/tx.toml logic` (or `.venv/bin/python benches/logic/logic.py --workdir DIR`;
`--only CASE ...` while designing). Around model/replica.py's nominal_comparator (the nominal
typical-corner replica, offset 0, the stated noise 0.5 mV rms, fixed seeds), 14 self-checking
cases: bring-up at rext 640, 380 and 340 ohm (pull-up settled codes 0, 16 and 29 of the model:
codes as the model, the handshake spacing, one step a decision, the pull-up first); supply steps
1.8 -> 1.89 V and 1.8 -> 1.71 V (restored within 2,000 word clocks as the specification's notes
define it, then each code's span at most one step, a pull-down search after each pull-up move);
a temperature ramp 0 -> 100 C in 1 ms, 10,000 word clocks, 100 -> 0 C in 1 ms, 10,000 word clocks
(the longest run with the pull-up more than one step from its settled code, or the pull-down more
than one step from the code it settles at against the held pull-up, or the impedance outside
50 ohm +-10 %, at most 2,000; the spans in the holds at most one step); unreachable references
(rext 250 and 800 ohm: pinned at 31 and 0, flagged after 4 decisions at the rail); a dead
comparator (cmp_out stuck at 0, then at 1: cal_timeout at the phase time-out, bring-up finished);
PRBS7 and PRBS31 on d against txlane/prbs.py (after a reseed the sequence from its seed,
word-aligned); the user word's halves across a change (low half first); the presets (long after
reset, short, long, direct, off, refused writes, the clear bit); noise of 0.3 step with the
pull-up's and then the pull-down's threshold exactly on a code boundary over 20,000 word clocks
(the held code never alternates); the reset test (output bits X or Z at the end of the reset and
one ld period later, every input driven from time 0, and the harness's output list against
tx_logic's ports). It prints `cases`, `failures`, `unreachable_flagged`,
`unknown_outputs_after_reset`, and exits non-zero when a run cannot be made.

Last run: `signoff sim signoff/tx.toml logic` (RTL in Icarus 13 around the model's nominal
replica): cases = 14, failures = 0, unreachable_flagged = 1, unknown_outputs_after_reset = 0,
under a minute of one core (two runs: 55 s and 44 s of bench time). In that run's cases (benches/logic/logic.py printed lines): restored after 272 to 297 word
clocks after the supply steps; the longest run out of step in the temperature ramp 449 word
clocks; bring-up done after 94 to 234 word clocks.

tests/faults/logic_deadband.patch (a planted slip: the weaker probe at h instead of h-1) applied
to a copy of the project: failures = 2 (no_dither: the held pull-up alternates 11, 12, 11, ...;
supply_step_down: a code span of 2).

## Open points and what was not done

- The pull-down is calibrated against the pull-up that is held. While the pull-up is held one
  step strong (inside its dead band), the pull-down's settled code is shifted by about one step,
  and with its own dead band the pull-down can sit two steps from the pair that a fresh
  calibration of both sides would give: in the temp_ramp case the longest such run is about 13,800
  word clocks on the way down (the impedance stays in range: 48.4 to 49.4 ohm there). The bench
  judges the pull-down against the code it settles at against the held pull-up; a count against
  the model's settled pair (model/replica.py settled_codes) would exceed 2,000 word clocks.
- The watchdog's probe and search codes reach the driver too (shared pu/pd pins), for 5 word
  clocks at a time; counts of "the code" should use the held codes (trace fields probe, search).
- Not simulated: the synthesised netlist (gate level), the OpenROAD flow and its timing (the
  launch window above is a hand estimate), the transistor comparator in the loop (only the
  model's nominal comparator and the stand-in of tests/logic_standin.py), other corners' tables
  in the loop, reset held for fewer than 16 ld periods, register writes during a search.
