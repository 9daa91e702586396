# The logic: tx_logic

Synthesisable SystemVerilog in rtl/, one module a file, top `tx_logic` (rtl/tx_logic.sv). It makes
the 16-bit words of the lane and the de-emphasis thermometer, runs the link's modes (electrical
idle, data at 3 Gb/s or 1.5 Gb/s, the out-of-band bursts), the impedance calibration with its
codes for the driver and for the replica, the bring-up sequence and the host's register port.
This page gives the design, the timing it relies on, and what was simulated.

## Block diagram

```
          +-- tx_clkgen -------------------------------------------------------------+
 rst ---->|  rs_q: 3-flop reset synchroniser, set asynchronously by rst -> arst (ld)  |
 ld ----->|  wclk_q: divide-by-two (div_q = its copy), reset by arst -> wclk ------+--> wclk pin
          |  wr_q: 2-flop synchroniser on wclk, set by arst -> wrst (word clock)     |
          +----------+----------------------------------------------------------------+
                     | wclk, wrst (word-clock domain)               arst, div_q (ld domain)
   +-----------------+---------------------+------------------------+          |
   v                                       v                        v          |
 +-- tx_regs ---------------+  +-- tx_word ------------+  +-- tx_cal ---------+  |
 | port sampled at falling  |  | PRBS7, PRBS31 (32 or  |  | bring-up, search, |  |
 | wclk; one write a rising |  |  16 bits a word clock)|  | watchdog; held    |  |
 | reg_we; reg_rdata        |  | user word (falling    |  | codes, rpu, rpd,  |  |
 | presets, LINK, OOB       |  |  wclk register)       |  | flags, cal_stuck  |  |
 +-----+--------------------+  +----------+------------+  +--+------------+---+  |
       | controls, settings               | src              | held codes |     |
       v                                  v                  v            |     |
 +-- tx_mode (idle / data / burst / gap) -----------+   +-- tx_slew --+   |     |
 | tx_align: ALIGN from its 8b/10b codes            |   | one step a  |   |     |
 | gen1: each source bit twice; invert              |   | CODE_STEP_  |   |     |
 | word register (32 bits) + post setting (0..16) --+-+ | WCLK       -+-> pu, pd (driver)
 +--------------------------------------------------+ | +-------------+   +--> rpu, rpd, cal_pd,
                                                      v                        en, cmp_clk
                         +-- tx_ser2 (ld) ---------------------------------+    (replica)
                         | h_q: next half at each rising ld (low first)    |
                         | d_q: launched on the FALLING ld edge -> d[15:0] |
                         | setting: IDLE_POST_DELAY_LD falling-edge stages,|
                         | thermometer on the falling ld edge -> post[31:0]|
                         +--------------------------------------------------+
```

## Ports

| port | dir | meaning |
|---|---|---|
| ld | in | 187.5 MHz load clock from tx_div4 |
| rst | in | raw reset pin, active high, no timing relation to ld; minimum pulse RST_MIN_NS (below) |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | the host's register port (below) |
| user_word[31:0] | in | the user word, bit 0 first in time (at 1.5 Gb/s bits 0..15) |
| cmp_out | in | the replica comparator's decision |
| wclk | out | the 93.75 MHz word clock, for the host |
| d[15:0] | out | the next 16 bits to tx_mux16to4, d[0] first in time |
| post[31:0] | out | the de-emphasis thermometer: post[i] = 1 puts leg i on the post tap |
| pu[5:0], pd[5:0] | out | the driver's impedance codes (the two tx_sst_half): 0..63, bit 0 the half unit, bits 1..5 the units of weight 1 to 16 (txlane/codes.py) |
| rpu[5:0], rpd[5:0], cal_pd, en, cmp_clk | out | the replica's codes (six bits, as pu, pd), its side select, the lane's enable (the driver halves; the replica's in the bring-up through rep_en), the comparator strobe |
| rep_en | out | the replica's enable (tx_replica en: its legs and divider): 1 in the bring-up and in each watchdog check only ("Replica sleep") |
| cal_done, cal_timeout, cal_unreachable, cal_stuck | out | calibration flags (below) |
| cal_probe, cal_search | out | a watchdog probe or a search code is on the replica side cal_pd selects |
| reg_refused | out | a write was refused (sticky until CTRL clear or reset) |
| oob_busy | out | a COMRESET/COMINIT or COMWAKE sequence is being sent |
| reg_rdata[7:0] | out | read-back of the register at reg_addr, registered |

## Clocks and reset

- `ld` (187.5 MHz, from tx_div4) clocks tx_clkgen's divider and reset synchroniser and tx_ser2.
  wclk_q toggles on every rising ld edge and div_q takes ~wclk_q, the value wclk_q takes at the
  same edge, so the two are equal from the first ld edge after an upset of either (below);
  `wclk` = wclk_q & seen_q rises on every other rising ld edge (93.75 MHz, period 10.667 ns).
  wclk_q drives nothing but the inverter of its own feedback (whose output also feeds div_q's
  data input) and that AND gate: the gate is the word clock's root in the netlist (the flow's
  generated clock sits on it), and div_q's data loads do not slow the word clock's edge (see "The
  stock OpenROAD flow" below).
- Re-alignment. The 2:1 stage's select div_q is 1 in the first ld period of each word clock. An
  upset of div_q (one flop flipped, by whatever cause) lasts one ld period: at the next rising ld
  edge div_q takes ~wclk_q again. An upset of wclk_q moves the word clock by one ld period (a short
  word clock) and div_q follows it at the same edge. Either way the halves of every later word
  leave d in their order, low half first, without a reset (the logic bench's fix_divider_upset).
  Before this, div_q and wclk_q toggled independently, and one upset of either swapped every
  word's halves until the next reset. seen_q is set at the first ld edge of the first reset and then held at 1. Every other
  register (registers, PRBS, user word, modes, calibration, code moves) is on wclk.
- `rst` is a raw pin. It sets the three flops of the reset synchroniser rs_q asynchronously;
  zeros shift in at the rising ld edges once it is low, so the ld domain's reset `arst` = rs_q[2]
  rises with rst and falls at the third rising ld edge after rst falls. arst resets every ld
  register asynchronously (the 2:1 stage, the post thermometer and its delay line), clears
  wclk_q and sets div_q, so the divider stops with wclk low and starts in the same phase after
  every reset: the first rising wclk edge is one ld period after arst falls, and div_q is 1 there,
  as it is in the first ld period of every word clock. No power-up state of the pair survives a
  reset, nor (since div_q takes ~wclk_q) an upset. div_q is set rather than cleared so that
  synthesis does not merge it with wclk_q: with the same data and the same reset the two flops
  hold the same value at every edge, and yosys kept one (the stock flow found no wclk_q and its
  word clock's root constraint failed); the set value only picks which half of the all-zero
  reset word h_q takes at the first edge after the release. The word-clock domain's reset `wrst` comes from wr_q, two flops on wclk set
  asynchronously by arst: every word-clock register is in reset from the moment rst rises until
  the second rising wclk edge after the divider starts.
- RST_MIN_NS = 1.0 ns (nominal): the shortest rst pulse that the logic is specified to catch.
  Any pulse that sets rs_q resets every register of both domains, whatever its phase against ld,
  and the reset then lasts for the times above. The figure covers the kit's minimum set pulse of
  the synchroniser's flop (sky130_fd_sc_hd__dfstp: SET_B min_pulse_width 0.344 ns at
  sky130_fd_sc_hd__ss_100C_1v60, read from the Liberty file) with margin for the input buffer and
  the pin's wire (the flow bounds the pin's path to the synchroniser at 2 ns). In RTL simulation
  a pulse of any width is caught.
- After the release of rst (at time T): arst falls at the third rising ld edge, wclk rises first
  one ld period later, wrst falls at the second rising wclk edge (word clock 2 counted from T in
  word periods); from there the register port takes writes. Outputs during the reset: d = 0,
  post = 16 legs (electrical idle), en = 0, codes START_CODE, flags 0, wclk low; every output is
  known (0 or 1) from the moment rst rises.
- The host's port: reg_we, reg_addr, reg_wdata and user_word are launched by the host from the
  rising edge of the wclk pin and sampled at the FALLING wclk edge half a word clock later (the
  wclk pin leaves the clock's root, while the sampling registers sit at the leaves of the tree; the
  falling-edge sample gives the host half a word clock of hold time whatever the tree's delay).
  A write launched at rising edge k takes effect at rising edge k+1. reg_rdata and the status
  outputs change just after a rising wclk edge and are captured by the host at the next one.

## Word path, modes and the 2:1 stage

- tx_prbs is a Fibonacci register of ORDER bits, s[0] the newest, reset and seed value all ones;
  each bit is b[k] = b[k-ORDER] XOR b[k-TAP] (PRBS7: 7, 6; PRBS31: 31, 28), the definition of
  txlane/prbs.py. The 32 bits of a word are the recurrence unrolled (word bit 0 first in time);
  the register then takes the last ORDER bits of the 32, or of the first 16 at 1.5 Gb/s (the
  generator advances 16 bits a word clock). The all-zero state, which the recurrence never leaves,
  loads the seed.
- tx_word selects PRBS7 (0), PRBS31 (1) or the user word (2, a register loaded at each falling
  wclk edge, so both halves on d come from one word). Both generators are held at their seed
  while tx_mode sends no data, and a CTRL reseed write reloads them: the first data word after
  reset, after electrical idle or after an out-of-band sequence is the generator's first word.
- tx_align gives the burst's source bits: the ALIGN primitive, K28.5 D10.2 D10.2 D27.3 from
  running disparity negative, encoded in the RTL from the 8b/10b sub-block tables and disparity
  rules (A. X. Widmer and P. A. Franaszek, "A DC-Balanced, Partitioned-Block, 8B/10B Transmission
  Code", IBM Journal of Research and Development, 1983), bit a first: 0011111010 0101010101
  0101010101 0010011100. Its 40 bits repeat; 16 of them a word clock make a five-word cycle.
- tx_mode holds the link's state (S_IDLE, S_DATA, S_BURST, S_GAP, "Modes" below) and registers,
  at each rising wclk edge, the 32-bit word for the 2:1 stage and its post setting (0..16 legs of
  32 on the post tap), with oob_busy and the idle flag of the same word. The word register sits
  between all the mode logic and the 2:1 stage, so that the path into the 2:1 stage is one
  register and a 2:1 select.
- tx_ser2: `h_q` (rising ld) takes the low half (word bits 0..15) at the ld edge one ld period
  after the word changed (div_q = 1), and the high half (16..31) at the next one (div_q = 0, the
  word is still the same; it changes just after that edge). `d_q` takes h_q on the FALLING ld edge
  and drives d[15:0]: d[0] is the first bit in time, the low half goes out first. The word to h_q
  path has one ld period (5.333 ns, two for the high half); h_q to d_q half an ld period with no
  logic between.
- post: each half carries its word's setting (hset_q, with h_q). The setting passes
  IDLE_POST_DELAY_LD falling-edge registers, then the thermometer post[i] = (i < setting) is
  registered on the falling ld edge. So every change of post (into and out of electrical idle,
  into and out of a burst, a preset write) reaches the pin IDLE_POST_DELAY_LD ld periods after the
  falling ld edge that launches the first half of its word at d; with IDLE_POST_DELAY_LD = 0 both
  change at the same falling edge. d goes through tx_mux16to4, tx_mux4to1 and tx_predrv to the
  legs, post goes to the legs directly: IDLE_POST_DELAY_LD is the smallest whole number of ld
  periods that never puts a post change on the legs before the first bit of its word.
  IDLE_POST_DELAY_LD = 1, from the delay from d to the legs measured on the transistor lane
  ("Modes", electrical idle, below). post[31:16] are always 0 (ties).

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

The table below takes a falling-edge flop made of sky130_fd_sc_hd__dfxtp_1 with an inverter on
its clock, t_launch = tree + inverter + CLK->Q; d_q, which has an asynchronous reset, maps to
sky130_fd_sc_hd__dfrtn_1, the kit's falling-edge flop (see the note after the table). Table values read from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib (del_1_7_7 tables, input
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

(With sky130_fd_sc_hd__dfrtn_1, the flop d_q maps to, CLK_N->Q at the slow corner is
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
| 0 | CTRL | [0] enable: 1 powers the lane (en) and starts the bring-up; 0 leaves the outputs high-impedance and the replica off. [1] cal_start (write 1): restart the bring-up from the start codes. [2] watch_en: the drift watchdog runs. [3] clear (write 1): clear reg_refused and cal_stuck (the watchdog's checks start again). [4] reseed (write 1): both PRBS registers back to all ones | enable 1, watch_en 1 |
| 1 | DATA_SEL | [1:0] 0 PRBS7, 1 PRBS31, 2 user word; a write of 3 is refused | 0 (PRBS7) |
| 2 | POST_SEL | [1:0] 0 off, 1 short preset, 2 long preset, 3 direct setting (post while sending data at 3 Gb/s) | 2 (long) |
| 3 | PRESET_SHORT | setting 0..15 | parameter PRESET_SHORT = 5 |
| 4 | PRESET_LONG | setting 0..15 | parameter PRESET_LONG = 11 |
| 5 | POST_DIRECT | setting 0..15 | 0 |
| 6 | LINK | [0] send: 0 electrical idle, 1 the selected data. [1] gen1: 1.5 Gb/s, each bit of the word source twice. [2] invert: data and burst bits inverted | 0 |
| 7 | OOB | write [0] = 1: a COMRESET (= COMINIT) sequence; [1] = 1: a COMWAKE sequence. Reads [0] 1 while COMRESET is sent, [1] 1 while COMWAKE is sent | 0 |
| 8 | PRESET_GEN1 | setting 0..15: post at 1.5 Gb/s (data; the out-of-band bursts have no de-emphasis, post 0) | parameter PRESET_GEN1 = 10 |
| 9 | STATUS | read only: [0] cal_done [1] cal_timeout [2] cal_unreachable [3] cal_stuck [4] reg_refused [5] oob_busy [6] idle (the word register holds an electrical idle word) [7] 0 | |
| 10..15 | none | writes ignored, reads 0 | |

Refused writes leave every register as it was and raise reg_refused, which stays high until
reset or a CTRL clear: a value above 15 (any of reg_wdata[7:4] set) to 3, 4, 5 or 8; DATA_SEL 3;
an OOB write with both bits set, or while a sequence is running or starting, or before the lane is
ready (below). A setting never wraps. Write-1 bits read 0. The preset reset values are the
parameters of tx_logic (PRESET_LONG, PRESET_SHORT, PRESET_GEN1), each in that one place;
elaboration stops with an error when one is above 15. PRESET_GEN1 = 10 is the 1.5 Gb/s preset
chosen on the model (docs/presets.md, section "1.5 Gb/s (Gen1)": the largest height times width
of the far-end PRBS31 eye at 1.5 Gb/s on the long channel at ss, over every setting 0..15).

reg_rdata is registered: at each rising wclk edge it takes the register at the reg_addr sampled
at the falling edge before; a host that launches an address at rising edge k reads it at k+2.
cal_timeout and cal_unreachable describe the bring-up's codes and are cleared by a restart
(cal_start, enable rising), not by clear; cal_stuck is cleared by clear or reset only. cal_done
is cleared by a restart and when enable falls: after enable rises again no data goes out before
the new bring-up ends (before this, cal_done kept its old 1 and data went out for about 220 word
clocks before the new calibration ended).

## Modes

tx_mode's state, at the word clock; every change takes effect at a word boundary (a rising wclk
edge), for whole words.

- After reset: S_IDLE. The calibration runs (as "Calibration" below) and the lane sends electrical
  idle until the host writes LINK.send = 1. The lane is "ready" from the first cal_done after
  reset or after enable rises (cal_done falls with enable, so "ready" waits for the new
  bring-up's cal_done); enable = 0 makes it not ready and sends idle. Data is sent while
  send = 1 and the lane is ready: a send written during the bring-up starts the data when cal_done
  rises; a later cal_start restart does not stop the data (the driver keeps its codes during it).
- Electrical idle (S_IDLE, S_GAP): every word constant, all zero (all one with LINK.invert = 1),
  and post = 16 of 32 (post[15:0] = 1, post[31:16] = 0): 16 legs drive the main tap's constant
  and 16 the post tap's complement of the bit before, each pad at the common mode behind its
  calibrated impedance. Polarity takes the idle words too: the post tap carries the complement of
  the last bit before the idle into the idle's first UI, which cancels the main tap only when the
  idle's constant equals that bit. A burst ends with ALIGN's last bit (0, inverted 1), so a gap
  of zero words after an inverted burst started with one UI at full swing (all 32 legs at 0);
  with the gaps inverted with the bursts, every gap starts at the common mode (the logic bench's
  fix_gap_polarity). The idle after data starts after a data bit of either value, so its first UI
  is at full swing half the time, inverted or not (the data's own last bit).
- The post change's delay, IDLE_POST_DELAY_LD = 1. The post thermometer goes from tx_logic's pins
  to the legs directly, the data through tx_mux16to4, tx_mux4to1 and tx_predrv, so a word's post
  setting must leave later than its data. The idle bench measures both latencies on the
  transistor lane in its own run at each corner, before its record (benches/idle/latency.py, the
  whole lane with the post pins launched by kit flops like d; txlane/pipeline.py holds the rule
  and the arithmetic, no figure): the data's latency from the falling ld edge that launches a half
  to that half's first bit at the legs is a little more than one ld period (5.333 ns), so a post
  change launched one ld period after its half reaches a post leg's gate just after the first
  constant bit reaches a main leg's gate (1.05 UI after it at tt in the idle bench's run at
  d44ceab). The bench fails when the RTL's IDLE_POST_DELAY_LD (read from rtl/) would put the
  post change on the legs before the first constant bit at its corner (txlane/pipeline.py
  check_rule), or when the data's bit does not start in the UI that the logic bench counts by
  construction (txlane/pipeline.py POST_AFTER_D_LD's derivation). The residue beyond the first
  constant bit's UI means that bit, and the start of the next, go out with the previous word's
  post setting (into idle: the data's setting; out of idle: 16). The reason: the logic launches
  post on ld edges only, in whole ld periods of 16 UI, so the residue is what the lane's d-to-legs
  latency leaves over a whole ld period; at 0 ld periods the post change would reach the legs
  about 15 UI before the first constant bit, while the bits of the word before are still going
  out. A post register retimed on the quarter-rate clock at the mux (steps of 4 UI) would close
  the residue; it is not built.
- Data (S_DATA): the word source (DATA_SEL) at 3 Gb/s with post from POST_SEL, or with gen1 = 1
  its bits 0..15 each sent twice (the PRBS generators advance 16 bits a word clock; the user
  word's bits 0..15 are its bits) with post = PRESET_GEN1. With invert = 1 every bit is inverted,
  from a word boundary. Leaving idle for data restarts the PRBS generators from their seed.
  tx_mode takes gen1 and invert into registers at the same edges as its state takes send's
  effect, and forms the words from these (the generators advance by the registered gen1): one
  LINK write therefore changes the words at one word boundary, whichever bits it changes (send
  = 0 with gen1 or invert going to 0 in the same write sends every data word doubled or inverted
  up to the first idle word). A write launched at rising edge k changes LINK at edge k+1, and the
  first word formed after the change enters the word register at edge k+3.
- COMRESET (= COMINIT) and COMWAKE (S_BURST, S_GAP), on an OOB write while the lane is ready and
  no sequence runs: from the next word clock, six bursts, each 10 word clocks (320 UI: 160 bits of
  ALIGN at 1.5 Gb/s, four ALIGNs, each starting at bit a of K28.5), each followed by idle of 30
  word clocks (960 UI, COMRESET) or 10 (320 UI, COMWAKE); then S_DATA (send = 1, ready) or S_IDLE.
  A request taken while data is sent (S_DATA) starts with one gap of its kind (lead_q: 960 or
  320 UI of electrical idle) before the first burst, so that the first burst follows idle as the
  others do; before this the first burst followed the data directly. A request from S_IDLE
  starts the first burst at the next word clock (the idle before it is what the host held).
  During the bursts post = 0: no de-emphasis, every leg on the main tap (the bursts are judged by
  their amplitude; before this they carried the 1.5 Gb/s preset, 10 of 32 legs on the post tap,
  which put 208 of each burst's 320 UI at 12/32 of full swing); during the gaps idle (post 16,
  constant words). Burst bits and gap words are inverted with invert = 1. oob_busy (registered
  with the word) rises at the edge where the sequence's first word (a burst word, or the lead
  gap's) enters the word register and falls at the edge where the first word after the last gap
  does; the words reach d 1.5 ld periods after that edge, post
  IDLE_POST_DELAY_LD ld periods later still. A request during a sequence is refused (not queued).
  enable = 0 ends a sequence.
- Power-down is en = 0 (CTRL enable = 0), the low-power state.

## Calibration

### Driver codes and replica codes

tx_logic has two sets of impedance codes:

| pins | goes to | carries |
|---|---|---|
| pu[5:0], pd[5:0] | the two tx_sst_half (the driver) | the driver's codes: they follow the held codes one step at a time (tx_slew) |
| rpu[5:0], rpd[5:0] | tx_replica | the search codes and the watchdog's probe codes; the held codes otherwise |

The reason: the watchdog probes each held code with decisions at one step on either side of it,
and a restart search steps through codes; on shared pins every probe and every search code would
sit on the driver for 5 word clocks. With separate replica codes the driver sees only settled
codes, reached one step at a time:

- After reset the held codes and pu, pd are START_CODE (32, the middle of 0..63).
- A side's held code changes only at the word-clock edge where that side's search settles (or, in
  the bring-up, ends by its time-out), to the code it settled at. A watchdog restart search, a
  cal_start write and an enable rising all keep the old held code until the new search settles.
- The pull-up's held code changes where the pull-up search settles, the edge where the pull-down
  search against it starts; the pull-down's held code changes one search later.
- The pull-down search runs against the held pull-up on rpu (the pull-down is calibrated against
  the calibrated pull-up); in a bring-up it starts from rpd = START_CODE, after a watchdog
  restart from its held code.

cal_pd, en and cmp_clk and the comparator's handshake are referred to changes of rpu, rpd, cal_pd
and en: a change of pu or pd does not reach the comparator.

### Driver code moves

tx_slew moves each driver code toward its held code by one step every CODE_STEP_WCLK = 4 word
clocks (a free-running count: at each fourth word clock each code that differs from its held code
moves one step toward it). A move of n steps takes at most n x 4 word clocks, and at least
(n - 1) x 4 + 1; the worst move, 63 steps (0 to 63), at most 252 word clocks (2.69 us). The
bring-up's moves from the start code are at most 32 steps on the pull-up and 32 on the pull-down
(at most 128 word clocks each, the pull-down's after the pull-up's has started); a 5 % supply step
moves a code by 1 to 4 steps at tt and up to 8 at ss (the six-bit model stage's drift runs,
scratch, docs/model.md; 4 to 32 word clocks). A 5-code change of the held code thus reaches the driver as five single
steps 4 word clocks apart (42.7 ns), never in one edge. One step is now half a unit (about 0.45 to
0.85 ohm near 50 ohm at tt), so CODE_STEP_WCLK stays 4: the driver's ramp is finer, and the
longest ramps above still end far inside the specification's 2,000 word clocks.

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
that asks to go beyond its bound stays there ("pinned"). In the bring-up the bound is the code
range, 0 and 63; from the start code 32 a search settles in at most 33 decisions (165 word
clocks). After the bring-up (a watchdog search) the bound is WATCH_SPAN = 12 steps either side of
the held code h: [h - 12, h + 12] (clipped to 0..63). A search settles at c only after deciding at
c + 1, so a watchdog search moves the held code by at most 11 steps up and 12 down. The span is
chosen for the largest move between two checks, a 5 % supply step at ss: on the five-bit trim it
moved the pull-up's threshold by 4 whole steps (8 of today's half steps), where a span of 4 whole
steps raised cal_stuck (docs/failures/logic-watch-span-supply-step.md, whose fix proposed 6 whole
steps). 12 half steps are those 6 whole steps, the same reach in ohm: 11 steps up cover the 8 with
3 to spare (the six-bit model stage at ss, a scratch run, docs/model.md: the -5 % step moved the
pull-up 48 -> 56 with no cal_stuck), and the 1 to 4 steps of a 5 % supply step at tt and the drift
of one watchdog period
(under a tenth of a step, "Drift watchdog" below) with a wide margin. A wider span costs nothing
when the comparator dies: a search that does not settle keeps the held codes (below). A larger
change between two checks is not followed (the search pins, times out and raises cal_stuck) and
asks for a cal_start.

The step rule's arithmetic is registered one word clock ahead of the decision, for the word
clock's setup at the slow corner (docs/attempts/flow_setup_slow.md): the bounds' comparisons
(cur >= hi, cur <= lo, with lo and hi a 6-bit subtraction and addition from the held code), the
rail tests (cur = 63, cur = 0), the codes cur + 1 and cur - 1, and whether the settled code
differs from the held pull-up (cur, cur - 1 against pu) are eight registers of tx_cal (pin_up_q,
pin_dn_q, rail_up_q, rail_dn_q, cur_p1_q, cur_m1_q, ne_cur_q, ne_m1_q), loaded at every
word-clock edge from the present registers. Their inputs (cal_pd, the bring-up flag, the replica
and held codes) change only at an edge that starts a decision's five word clocks or leaves the
search, and a search's decision comes after four word clocks of the search in which none of them
changes, so at every decision these registers hold what the combinational terms would give: the
behaviour (every register at every word clock) is that of the rule above, with the arithmetic off
the path from cal_pd to rpu and rpd.

### Bring-up sequencer and time-outs

Reset (or CTRL enable rising, or cal_start): replica codes at START_CODE = 32, en = 1, then
REPLICA_WAIT = 64 word clocks (683 ns) for the replica and its divider to settle before the first
decision (the replica's header gives about 1 ns for its input after a code change; the divider's
1.9 pF bypass is the slower node), then the pull-up search against rext (cal_pd = 0), then the
pull-down search against the calibrated pull-up (cal_pd = 1), then drive with the watchdog. The
held codes are START_CODE after reset and otherwise keep their values until each search settles
(above). cal_done rises at the word-clock edge after the driver's codes have reached the held
codes (tx_slew), so cal_done means "the bring-up has finished and the driver is at its codes".
Each search has PHASE_TIMEOUT = 256 word clocks (51 decisions, 18 more than the longest bring-up
search that settles, 33 decisions from the start code to a rail; a search is monotonic, so
comparator noise can only end it sooner; a watchdog search settles within 13);
a bring-up search still running at its end raises cal_timeout (sticky) and holds the code it has
reached (the driver then moves there), and the sequence goes on. PIN_DECISIONS = 4 decisions in a
row at a rail (0 or 63) that ask to go beyond it raise cal_unreachable (sticky): a reference
outside the code range. A pinned search never settles, so it also ends by the time-out; the lane
then drives with the rail code. cal_timeout and cal_unreachable say whether the bring-up's codes
are to be trusted. A restart clears cal_done, cal_timeout and cal_unreachable. CTRL enable = 0
stops the sequencer, en = 0 and rep_en = 0 (the outputs high-impedance, the replica off);
enable = 1 restarts it. The longest bring-up, both searches timing out and both codes moving 32 steps, ends within
64 + 2 x (256 + 5) + 128 + 1, under 720 word clocks of the first wclk edge; the longest that
settles (both codes 32 steps from the start code) within 64 + 2 x 165 + 128 + 1 = 523.

### Replica sleep (rep_en)

The replica (tx_replica: four legs into rext, the pull-down pair, the res_high_po divider) draws
about 2.2 mA whenever its enable is 1 (its header), 1.31 pJ/bit of the lane's energy when it was
on the lane's en (lane bench at tt, main at e130a86), though after the bring-up it decides only in
the watchdog's checks: 10 decisions (50 word clocks) every WATCH_PERIOD = 512 word clocks when a
check passes. tx_cal therefore drives the replica's enable on its own pin, rep_en, separate from
en because en also enables the two driver halves, which must stay on while the replica sleeps:

- rep_en is a register, 0 after reset, in ST_OFF and in ST_HOLD (drive between checks, and after
  cal_stuck, which stops the checks), 1 in ST_WAIT (the bring-up's REPLICA_WAIT, rising with en),
  ST_STEP and ST_PROBE, and in ST_WAKE, a state of WAKE_WAIT word clocks that each check starts
  with. It falls at the edge where the bring-up's pull-down search settles or a check ends.
- A check is due WATCH_PERIOD word clocks after the last one ended, as before; ST_HOLD leaves for
  ST_WAKE WAKE_WAIT word clocks earlier, so the first probe code still comes at that word clock
  (the checks' times, and the drift figures' timing, are those of a replica that never sleeps).
  A woken check always runs to its end (a watchdog check once started is not cut, as in ST_PROBE).
  A passing check keeps the replica awake WAKE_WAIT + 50 = 90 word clocks of every 562 (16 %).
- WAKE_WAIT = 40 word clocks (427 ns; the first decision's cmp_clk edge 2 word clocks after the
  probe code, 42 word clocks = 448 ns after rep_en rises). Measured on transistors (schematic of
  tx_replica, benches/replica/wake.py settling(): the replica bench's deck, the codes held at the
  corner's calibrated codes, cmp_clk low, en stepped from its sleeping operating point; the
  comparator's input difference v(inp) - v(inn) against its operating point awake):

  | corner (codes pu/pd) | within 1 mV | within 0.1 mV | within 0.02 mV | error at 42 word clocks |
  |---|---|---|---|---|
  | tt (20/17) | 218 ns | 291 ns | 343 ns | -0.8 uV (cal_pd 0), -1.1 uV (1) |
  | ss (50/51) | 232 ns | 309 ns | 364 ns | -1.6 uV |
  | ff (7/6)   | 212 ns | 284 ns | 335 ns | -0.8 uV |

  The same within 0.2 ns for cal_pd 0 and 1. The slow part is the reference: the divider's two
  20.4 kohm arms (10.2 kohm) into its 1.9 pF bypass and, through the always-on select copy, the
  1 pF hold capacitor at inn, a time constant of 32 ns at tt and 34 ns at ss (the error's ratio
  from one word clock to the next, 0.717 / 0.729, over word clocks 10 to 40); the legs into rext
  settle within a few ns. The wait puts the first decision 2.4 time constants (8 word clocks at
  ss) beyond the 0.02 mV point, a tenth of the 0.2 mV that a decision's own settling leaves
  (replica_ref_shift) and a twenty-fifth of the comparator's stated 0.5 mV noise. The transient
  starts from the operating point with en = 0, the state after a long sleep, in which the
  floating reference has leaked to near vdd: after the 5.5 us between two checks the reference
  is still near its level (1.9 pF), so a check's wake-up settles sooner than this. Runs
  (scratch, schematic of tx_replica, the worktree of e868629 before its commit; the tt header and
  netlist of the run folder of `signoff sim signoff/tx.toml replica --corner tt --samples 10` at
  fa34657, and for ss and ff copies of that header with the kit's ss / ff files, high / low
  passives, 100 / 0 C and 1.71 / 1.89 V, as signoff/tx.limits.toml's corners; mult, which came
  after, changes nothing at a corner): `.venv/bin/python benches/replica/wake.py --header H
  --netlist N --workdir W --pu P --pd D` (with a .spiceinit of the kit's set-up in W's parent,
  SPICE_USERINIT_DIR), 26 to 29 CPU s a corner.
- The bring-up's REPLICA_WAIT (64 word clocks, 683 ns) is longer than the wake-up's 42.
- The model's comparator (model/replica.py) takes the wake-up into account: the harness tells it
  each change of rep_en, and a decision's input carries the wake-up error, fitted at ss
  (WAKE_ERROR_V, WAKE_TAU_NS), so that a wait too short for the replica shows in the model's
  drift runs.
- The drift rows with the sleeping replica (model bench, `signoff sim signoff/tx.toml model
  --corner tt --out build/signoff/model-tt` at cf3cf38, the model's comparator on the corner's
  DC tables with the wake-up error; schematic blocks, tx_sst_half extracted; 1 048 s wall,
  1 460 CPU s on a loaded machine): supply_restore_clocks 498, supply_code_span 1,
  temp_restore_clocks 26, temp_code_span 1 (limits 2 000, 1, 2 000, 1), the same as the tt run
  before the sleep (498, README); each drift run's trace holds the replica's wakes (18 in a
  supply run, 183 and 185 in the two temperature runs). The same at ff and ss (`--corner ff`,
  `--corner ss`, same commit): ff 634, 1, 24, 0 (859 s wall, 1 145 CPU s; README's ff figure
  before the sleep 634); ss 630, 1, 16, 0 (583 s wall, 1 130 CPU s), as an ss run of the model
  bench on main before the sleep read here (630 / 1 / 16 / 0, its run folder's output).
- The logic bench's replica_sleep and replica_sleep_stuck cases check it (below).

### After the bring-up: a comparator that stops answering or answers at random (cal_stuck)

The anchor codes (apu_q, apd_q in tx_cal) are the held codes at the end of the bring-up and at
the end of each watchdog check that passed (no probe failed). cal_stuck rises, the anchor codes
become the held codes again (on the replica at once, on the driver one step at a time) and the
watchdog stops, in two cases:

- a watchdog search (below) that does not settle within PHASE_TIMEOUT: a comparator stuck at 0 or
  1 fails a probe at the first check, and the search pins at h - 12 or h + 12 and times out;
- STUCK_CHECKS = 4 failed checks in a row (fcnt_q counts them; a check that passes resets it): a
  comparator that answers at random fails a check with a probability of 1 - 1/256 (the h-1 probe
  holds only on four weak answers in a row, 1/16 a side), and its searches settle near h, so
  without this bound the held codes walked the code range (on commit e130a86's RTL the six
  seeds of fix_random_comparator, 30 000 word clocks each, ended at (0, 0) five times and at
  (6, 11) once, from the bring-up's (20, 17), with cal_done 1 and no cal_stuck: the run named in
  "The logic bench" below). With it, the held codes move for three checks at most, each search within WATCH_SPAN,
  and then return to the anchor: the six seeds of fix_random_comparator end at the bring-up's
  codes (figures below).

cal_stuck is sticky until CTRL clear or reset (a restart keeps it); while it is 1 the watchdog
makes no check and the held codes stay where they are; cal_done stays 1 and data goes on. A CTRL
clear starts the checks again (a comparator still bad raises cal_stuck again within four checks).
A pin at a rail during a watchdog search still counts toward cal_unreachable; a pin at the
search's own bound does not.

Why four checks do not trip on the specification's drift. A working comparator fails a check only
when its threshold has moved past a dead band since the last one; the search that follows settles
the threshold inside the new band, so the next check fails again only if the threshold moves
another step within one watchdog period (5.46 us). The specification's fastest drift, the ramp of
100 C in 1 ms, moves the threshold 0.55 C a period: a tenth of a pull-down step at tt (5.6 C a
step, "Rate" below), about a quarter at ss, whose codes are about 2.5 times tt's (the six-bit
model stage at ss, docs/model.md, codes 48 / 51 against 19 / 17; a hand estimate from the code
ratio). A supply step is one event: one failed check, and at most one more where the pull-down's
fresh search settles at a dead band's edge. The logic bench counts the failed checks of every
drift run (on the nominal model, RTL simulation; `signoff sim signoff/tx.toml logic --corner tt`,
the figures below): at most 1 in a row after the 5 % supply steps, 2 in the temperature ramp,
1 after 10 % supply steps (drift_wide_step: the codes move about as far as a 5 % step moves them
at ss), and 2 and 3 in the ramp run 4 and 8 times faster (drift_fast_ramp). The model stage's
drift runs at tt, ss and ff (model/bench.py, tx_logic on the corner's DC tables) run this RTL
too, but were not rerun for this change, and that bench does not check cal_stuck (it checks
cal_timeout and cal_unreachable): a false trip there would show only as a drift row that fails
because the codes stopped following.

### Drift watchdog, hysteresis, rate and margin

Every WATCH_PERIOD = 512 word clocks (5.46 us) in drive, the watchdog probes each held code h on
the replica at h-1 and at h+1, the pull-up first, then the pull-down (a probe beyond 0 or 63 is
skipped and counts as passed); the driver keeps h throughout. A side is held while s(h-1) = 0 and
s(h+1) = 1: its threshold stays within [h-1, h+1) in code units, a dead band of one step on the
strong side of the settled band [h, h+1). Each probe follows the probe rule below (a weak answer
is confirmed at the same code, a strong one is taken at once). A failed probe restarts that
side's search afresh from h on the replica (so a single noisy probe decision does not move the
code by itself: the search decides again at h and at its neighbour), bounded to h - 12 .. h + 12
(above). A pull-up search that settles at a new code is followed by a fresh pull-down search,
because the pull-down is calibrated against the pull-up; one that settles at the pull-up's held
code (a noisy probe) goes on to the pull-down's own probes of the same check, because the
pull-down's reference has not changed and a fresh search would bypass the pull-down's dead band
(docs/failures/logic-pulldown-research-noisy-probe.md); one that does not settle raises cal_stuck
and goes back to drive (above).

- Hysteresis: a threshold that sits on a code boundary (a decision there is a coin toss) can move
  the held code once, by one step; afterwards the boundary is one step inside the new dead band,
  and decisions at h-1 and h+1 have a margin of a whole step, so noise of a fraction of a step
  never moves it again (no alternation). The dead band is one step on the six-bit codes too, so
  it is half as wide in ohm as on the five-bit trim, and the margin of each probe is one half-unit
  step of the comparator's level. With the nominal replica (model/replica.py, six-bit codes,
  1.8 V, 27 C, 422 ohm) a step of the rext level is 24.7 mV at code 0, 10.4 mV at 10, 5.6 mV at
  20 (the pull-up's settled code), 3.2 mV at 32 and 1.3 mV at 60, and a step of pdn 8.4 mV at the
  pull-down's settled 17 (pull-up 20): 11 and 17 times the model's stated comparator noise of
  0.5 mV rms at the typical codes. At the top of the range (codes near 60, where the slow corner's
  codes fall) the step is about 1.3 mV, 2.6 times the noise: a false probe there only restarts a
  search from h, which moves the code only if a second decision is wrong too, and the move is one
  step into a dead band that holds it. The logic bench's no_dither case runs the threshold on a
  code boundary with noise of 0.3 step, for each side (results below).
- Rate. With the codes held, the driver's impedance drifts as follows (the six-bit tx_sst_half's
  DC half deck of model/dctables.py at tt and its drift conditions, schematic, a scratch run of
  2026-12-20 on the kit's typical header with the kit's ngspice settings; the codes held are those
  that put each side at or just above 50 ohm at 1.8 V, 27 C: pull-up 20 at 50.11 ohm, pull-down 18
  at 50.29 ohm):

  | condition | zout_pu at code 20 | zout_pd at code 18 | code that would be held (pu, pd) |
  |---|---|---|---|
  | 1.8 V, 27 C | 50.11 ohm | 50.29 ohm | 20, 18 |
  | 1.8 V, 0 C | 49.14 ohm | 47.46 ohm | 18, 14 |
  | 1.8 V, 100 C | 52.71 ohm | 58.63 ohm | 25, 31 |
  | 1.71 V, 27 C | 51.66 ohm | 51.54 ohm | 23, 20 |
  | 1.89 V, 27 C | 48.95 ohm | 49.26 ohm | 17, 16 |

  So the pull-down held from 27 to 100 C rises by 8.3 ohm (13 steps, 5.6 C a step; the pull-up
  5 steps, 14.6 C a step), and a 5 % supply step moves the pull-up by 3 steps (about 30 mV a
  step) and the pull-down by 2 (about 45 mV a step). The nominal replica (model/replica.py
  `ReplicaModel.nominal().settled_codes` at 422 ohm) gives the settled codes (18, 13) at 0 C,
  (20, 17) at 27 C and (24, 29) at 100 C, and (24, 20) at 1.71 V, (17, 15) at 1.89 V. The fastest
  drift the specification defines is the 1 ms ramp from 0 to 100 C, 0.1 C/us: 0.55 C a watchdog
  period (5.46 us), a tenth of a pull-down step, one pull-down step in about 10 periods (about
  5,200 word clocks); a supply step is a step, 2 or 3 steps at once at tt, about 8 at ss. After a
  supply step the codes are restored in about one period plus the searches: at most 512 + 120 (the
  probes under the probe rule, below) + about 25 (a 3-code pull-up search) + about 20 (the
  pull-down search) + 12 (three driver steps of 4 word clocks) word clocks, under 700, against the
  specification's 2,000; a noisy first check adds one period. The probes and searches cost the driver nothing: they run on the replica.
- Status: cal_probe is 1 while the replica side that cal_pd selects carries a probe code,
  cal_search while it carries a search code; otherwise (and always for the other side) rpu and rpd
  carry the held codes, which are the driver's pu and pd. The harness records both in its trace.

#### The probe rule (a weak answer confirmed)

A probe's strong answer (s = 1) is taken at once; a weak answer (s = 0) is confirmed by further
decisions at the same code:

- h-1: the code is held only on HOLD_DECISIONS = 4 weak answers in a row; the first strong answer
  fails the probe (a search from h follows).
- h+1: the first strong answer passes the probe; it fails (a search from h follows) only on
  MOVE_DECISIONS = 8 weak answers in a row.

A check of two held sides thus takes 2 x (4 + 1) decisions (50 word clocks), at most
2 x (4 + 8) (120 word clocks). The searches (bring-up and watchdog) take one decision a code as
before, so the bring-up's time and codes are unchanged (the logic bench's power-up cases give the
same codes and cal_done word clocks as before the rule).

Why. On the half step the comparator's level moves 5 to 11 times the stated noise (0.5 mV rms,
model/replica.py NOISE_RMS_V) per step, so thresholds lie within a sigma of a code boundary more
often than on the five-bit trim. The dead band's strong edge, h-1, is also where the code becomes
two steps strong of the noise-free settled code (the drift rows' "more than one step"): with the
threshold just below h-1 (settled code h-2) one decision at h-1 is a coin toss, and with one
decision a probe the code stayed two steps strong for 2,520 word clocks in the logic bench's
temp_ramp at 0 C (docs/failures/logic-restore-boundary-noise.md). A majority of N decisions does
not help there: it narrows the ambiguous zone but is still a coin toss at the edge itself. The
rule instead bounds every point of the out-of-step zone: there the threshold is below h-1, so one
decision at h-1 answers weak with a probability below 1/2, and a check passes with a probability
below 2^-4 = 1/16, whatever the threshold's distance from the edge. On the weak side the drift
rows allow a whole step beyond h+1 (the code one step weak of the settled code), where the h+1
probe's margin is a whole step, 4.5 sigma or more at every code the corners use (one step is
2.3 mV or more, the six-bit model stage at ss, scratch run, docs/model.md), so eight weak answers
come at once; and a threshold just inside h+1 (a settled code's late move, which the supply row's
"within one step of its final value" counts, since one late pull-up step moved the pull-down's
search two steps at ss) fails the probe only with a probability below 2^-8 a check. The rule is
the same as probing each side with a small margin: in effect h-1 and h+1 are probed about
1.0 sigma (h-1) and 1.4 sigma (h+1) on the weak side of their codes (where a check holds half the
time), so the dead band moves about a sigma into the rows' allowed zone.

The figures (`.venv/bin/python model/probe_rule.py` at commit 085773a; model/replica.py's
stated noise and the nominal replica; a calculation, no simulation):

| level at the probe code minus ref | one decision says strong | h-1 holds, one decision | h-1 holds, rule | h+1 fails, one decision | h+1 fails, rule |
|---|---|---|---|---|---|
| -1.0 mV (-2 sigma) | 0.023 | 0.977 | 0.912 | 0.977 | 0.832 |
| -0.5 mV (-1 sigma) | 0.159 | 0.841 | 0.501 | 0.841 | 0.251 |
| 0 (on the edge) | 0.500 | 0.500 | 0.0625 | 0.500 | 0.0039 |
| +0.19 mV (the temp_ramp case at 0 C) | 0.648 | 0.352 | 0.0153 | 0.352 | 2.4e-4 |
| +0.5 mV (+1 sigma) | 0.841 | 0.159 | 6.3e-4 | 0.159 | 4.0e-7 |
| +1.0 mV (+2 sigma) | 0.977 | 0.023 | 2.7e-7 | 0.023 | 7.2e-14 |

- The longest run the temperature row can see. A run out of step on the strong side starts when
  the threshold falls below h-1, at worst just after a check; if k checks in a row pass wrongly it
  ends by (k + 1) x 512 + 182 word clocks (the failing check's probes, at most 120 word clocks,
  the two searches of a 3-step move and the driver's steps). So a run beyond the specification's
  2,000 word clocks needs 3 wrong passes in a row: a probability below (1/16)^3 = 2.4e-4 each time
  a threshold enters the zone, against (1/2)^3 = 0.125 with one decision a probe; at the
  temp_ramp case's 0.19 mV, 3.6e-6 against 0.044. A ramp that keeps the threshold moving makes
  each later check surer still. The weak side cannot reach the zone: there a check fails
  (a search follows) with 0.99998 or more (ss, 2.3 mV a step) at the first check.
- The supply row's late moves. A settled code with its threshold just inside h+1 is moved a step
  late when the h+1 probe fails and the search from h then answers weak at h+1 once more: on the
  edge a probability of 2^-9 = 2.0e-3 a check with the rule against 0.25 with one decision; at the
  ss supply step's pull-up 43 (its level 0.25 mV above ref, the failure note) 2.5e-5 against
  0.095; over the model stage's 15 checks after a step, 0.029 against 0.99 on the edge and 4e-4
  against 0.78 at 0.25 mV. This bounds the late moves in probability, not to zero: a move that
  does happen moves the pull-up one step and the pull-down's fresh search up to two (an open
  point below).
- No dither. The hysteresis is unchanged in code (the dead band), and a held code whose threshold
  sits a whole step inside the band fails a probe falsely only with a probability of 4 x
  Phi(-step / sigma) a check: below 1e-20 at tt's 5.6 mV step, 8.5e-6 at ss's 2.3 mV. The logic
  bench's no_dither case (noise 0.3 step) made no move at all on either side.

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
  on the high-impedance side, where the settled codes have the least margin. It widens the low
  side: at the fast corner the codes fall near the bottom of the range (five-bit 3/2 there, about
  6/4 on six bits), where one six-bit step is about half of the five-bit trim's 2.0 to 3.2 ohm
  (the specification's additions, section 5), about 1.0 to 1.6 ohm, so the held pull-up can be up
  to about 1.6 ohm below its settled-code impedance and the held pull-down up to about 3.2 ohm
  below the fresh pair's. In the worst alignment (both settled codes just at 50 ohm and both dead
  bands used) that is about 50 - 2 x 1.6 = 46.8 ohm for the pull-down: inside 50 ohm +-10 %, but
  below the 47.5 ohm of the +-5 % calibration target of the additions, section 5 (which the
  bring-up's own codes, fresh and so outside any dead band, are held to). This is a hand estimate
  from the step size at ff; nothing at ff has been run in the loop (the logic bench uses the
  nominal typical model, where a step near the codes held is 0.51 ohm for the pull-up at 20 and
  0.72 ohm for the pull-down at 17, model/replica.py `zout` at 1.8 V, 27 C). The same estimate on
  the weak side is what the settled codes already give (up to one step above 50 ohm on each
  side).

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
long stretches while the pull-up sits inside its dead band (on the five-bit nominal model the
driver held (11, 11) against the model's pair (10, 9) from about 48 C to 34 C on the way down,
with the impedance 49.4 to 49.9 ohm on the pull-up and 48.4 to 49.9 ohm on the pull-down,
model/replica.py `zout`; the six-bit figures are the temp_ramp case's, below). That reading would fail the row by design of the dead band, not by drift. The supply
row's "within one step of its final value" is read on the driver's codes too; the driver's
one-step moves (4 word clocks a step) add at most 12 word clocks to a restoration of 3 steps.

### State machines and unused codes

Every state machine returns to its reset state from any code it does not use:

- tx_cal: a state code beyond ST_WAKE (the 3-bit state has six states), the search mode's
  unused code 3 (not a member of its enum), a decision count beyond 4, a confirmation count
  beyond its probe's last or a failed-check count beyond STUCK_CHECKS - 1 send it to ST_OFF at the
  next edge, and from there the bring-up restarts (the held codes, which are data rather than
  state, are kept until the new searches settle; the flags are those of a restart). The step
  rule's eight registers ("Search" above) are codes or bits whose every value is used; each is
  reloaded at every edge from the present registers.
- tx_mode: a burst or gap counter above 29 or beyond its end in its state, a burst number above 5,
  an ALIGN index above 4 or the lead-gap flag outside the first gap send it to S_IDLE with its
  counters 0 (its four states use every code of its 2-bit state).
- tx_prbs: the all-zero register loads the seed.
- tx_slew: its count is as wide as CODE_STEP_WCLK needs (2 bits for 4: every value used); a count
  at or above CODE_STEP_WCLK (for a value that is not a power of two) returns to 0.
- tx_regs: DATA_SEL's unused 3 (a write of 3 is refused) returns to 0; every value of its other
  registers is used.
- The post settings (tx_mode's wset, tx_ser2's hset_q and delay line, 0..16 on 5 bits) are
  reloaded at every edge: a value above 16 gives 16 legs for one period.

The logic bench's fix_illegal_states deposits every unused value of every register that has one
(benches/logic/modes.py register_table: the enum registers read from the RTL, and a list of the
counters and settings with their bounds, checked against every register the RTL assigns, so that
a register added without a place in it fails the case): 66 values in 13 registers, each left
within 4 word clocks and the lane recalibrated to its codes (figures below).

The state registers of tx_cal (st_q, mode_q) and tx_mode (st_q) carry the attribute
(* fsm_encoding = "none" *), so that synthesis keeps the encodings these rules are written for:
without it yosys recodes the three to one-hot (5, 3 and 4 flops, as its log of the stock flow's
synthesis showed), which adds unused codes that the RTL never names.

### Parameters of tx_logic

| parameter | value | meaning |
|---|---|---|
| PRESET_LONG, PRESET_SHORT | 11, 5 | the model's choice, docs/presets.md; equal to txlane/presets.py, which tests/test_presets.py checks |
| PRESET_GEN1 | 10 | the 1.5 Gb/s preset (data only; the bursts have none), the model's choice at ss, docs/presets.md section "1.5 Gb/s (Gen1)" |
| START_CODE | 32 | the codes after reset and the bring-up's first decision (the middle of 0..63) |
| REPLICA_WAIT | 64 | word clocks from en rising to the first decision |
| WAKE_WAIT | 40 | word clocks that a check wakes the replica (rep_en) before its first probe code: the replica's wake-up settling, within 0.02 mV by 364 ns at ss, with 8 word clocks of margin ("Replica sleep"); 1 to REPLICA_WAIT, below WATCH_PERIOD |
| PHASE_TIMEOUT | 256 | word clocks a search may take |
| WATCH_PERIOD | 512 | word clocks between watchdog checks |
| PIN_DECISIONS | 4 | decisions at a rail that raise cal_unreachable |
| WATCH_SPAN | 12 | a watchdog search's bound, steps (half units) either side of the held code: 6 whole units, the reach a 5 % supply step at ss needs with 3 steps to spare |
| HOLD_DECISIONS | 4 | weak answers in a row at h-1 that hold a code (the first strong answer fails the probe): "The probe rule" |
| MOVE_DECISIONS | 8 | weak answers in a row at h+1 that fail the probe (the first strong answer passes it) |
| STUCK_CHECKS | 4 | failed watchdog checks in a row that put the anchor codes back and raise cal_stuck ("After the bring-up") |
| CODE_STEP_WCLK | 4 | word clocks a driver code step |
| IDLE_POST_DELAY_LD | 1 | ld periods from a word's first half at d to its post setting at post: the smallest whole number never early at the legs, checked against the d-to-legs latency that the idle bench measures in its own run at each corner ("Modes", electrical idle; txlane/pipeline.py reads it from rtl/) |

Documented figures beside the parameters: RST_MIN_NS = 1.0 ns (nominal, "Clocks and reset").
The benches and the harness use these defaults; the harness can build other values (scenario
key `parameters`) in a separate build folder.

## Synthesis

`yosys -p "read_slang rtl/*.sv --top tx_logic; synth -top tx_logic; stat; check"` (yosys 0.69,
at commit b8db5f7): no latch cell, no problem reported, 1,947 generic cells. Mapped on the typical
Liberty in the same session (`read_liberty -lib`, then `dfflibmap`, `abc`, `stat -liberty` with
sky130_fd_sc_hd__tt_025C_1v80): 1,832 cells, 16,341 um2 (yosys estimate, no placement), no latch,
`check` clean; 309 flops: 165 sky130_fd_sc_hd__dfrtp_1 and 78 dfstp_1 (rising edge, asynchronous
reset or set), 65 dfrtn_1 (falling edge: d, post, the setting's delay line, the user word and
the port's samples), 1 dfxtp_1 (seen_q, the one register without a reset). The placed and routed
figures are in the next section.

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
  arc (seen_q is set once at the first reset and then held); wclk_host, a generated clock
  (-divide_by 1 of wclk) on the wclk output port, the host's clock; set_timing_derate 0.95 early
  and 1.05 late on cell and net delays; inputs driven by sky130_fd_sc_hd__buf_2, 10 fF on every
  output.
- Port budgets: rst, a raw asynchronous pin into the reset synchroniser's set inputs, has a bound
  of 2 ns (set_max_delay -ignore_clock_latency) and no hold check (set_false_path -hold); the
  internal resets (arst, wrst) are register outputs and their recovery and removal checks are
  timed. The register port and user_word: 3.2 ns (30 % of wclk) input delay against wclk_host,
  -min 0, captured at the falling wclk edge. reg_rdata and the flags (cal_done, cal_timeout,
  cal_unreachable, cal_stuck, cal_probe, cal_search, reg_refused, oob_busy): 3.2 ns output delay
  against wclk_host, -min 0. cmp_out (strobed by cmp_clk, read through a two-flop synchronizer):
  3.2 ns against wclk at the registers' mean arrival; the codes, en, cal_pd and cmp_clk
  (word-clock registers toward the analog blocks): 3.2 ns output delay against wclk at the mean
  arrival, -min 0. post[31:0], launched on the falling ld edge with d: output delay 0 against
  ld (-max and -min), i.e. it settles within the half ld period before the next rising ld edge
  at the port.
- The crossing of d into tx_mux16to4: set_output_delay on d[15:0] against ld at the port (the
  same ld net as tx_mux16to4's, so the capture edge carries none of this block's tree): -max is
  minus the start of the window in which d must hold still, -min minus its end, from
  tx_mux16to4's capture bench (schematic): ss 1.01 to 1.18 ns, ff 1.18 to 1.26 ns after ld rises.
  The bench times the slow corner against the ss window and the fast corner against the ff
  window (Tcl variable ::tx_corner); the flow, which repairs both corners in one session, uses
  the envelope, 1.01 to 1.26 ns.
- The word clock's root: wclk's edge at a word-clock register is the divider's clock-to-output,
  the gate and wclk's tree on top of ld's, and the word into tx_ser2's h_q has one ld period.
  flow/pre_cts.tcl gives wclk_q and the gate the kit's strongest variants of their cells
  (sky130_fd_sc_hd__dfrtp_4, and2_4; repair leaves a clock network's cells alone), and
  flow/post_cts.tcl clocks wclk_q from the ld port's net ahead of ld's tree (wclk_q loads only
  its own feedback and the gate). The word register in tx_mode leaves only the 2:1 select between
  a register and h_q.

The bench (`signoff sim signoff/tx.toml flow`, flow/flow_bench.py) runs the flow in a fresh
folder, then times 6_final.odb with the flow's 6_final.spef in openroad (flow/sta_corner.tcl), one
Liberty corner loaded at a time, clocks propagated through the tree the flow built; the periods
come from the timer's clocks and the derate from the SDC the timer writes back (write_sdc).
Runs of 2026-12-21 (`signoff sim signoff/tx.toml flow`, the routed layout with extracted
parasitics, NUM_CORES 2 on a shared machine):

- at commit d570196 (the repairs of 2026-12-21 before the check-end repair; 42.5 minutes):
  route_violations = 0; setup slack -0.1501 ns slow (a word-clock path in tx_cal, u_cal.cal_pd to
  u_cal.rpu[4], 10.5 ns of logic: docs/failures/logic-check-end-setup-path.md) and 1.8078 ns
  fast; hold slack 0.2705 / 0.0851 ns; d into tx_mux16to4 setup 1.6108 / 3.1076 ns, hold 3.1734 /
  1.9979 ns; load_period_ns 5.333, word_period_ns 10.666, derate_pct 5; 2,926 cells, 23,734 um2.
  flow_setup_slow missed there.
- at commit b9e78bd (the check-end repair, docs/failures/logic-check-end-setup-path.md): the run
  was stopped in detailed routing after 36 minutes (iteration 11, 19 met3 spacing markers left;
  the run before had cleared its 18 such markers only after about 35 minutes of detailed routing)
  for want of time in this round. The slack of this RTL is not measured: flow_setup_slow stays
  open until a run of the flow bench on it.

- at commit e868629 (the replica's sleep: rep_en, ST_WAKE; rep_en added to the SDC's word-clock
  outputs beside en; the RTL and flow files unchanged since; 50.4 minutes on a loaded machine,
  `signoff sim signoff/tx.toml flow --out build/signoff/flow`): route_violations = 0; setup slack
  -0.1806 ns slow (u_cal.cal_pd to u_cal.rpd[5], the search's path of
  docs/failures/logic-check-end-setup-path.md) and 1.8364 ns fast; hold slack 0.3059 / 0.0865 ns;
  d into tx_mux16to4 setup 1.6222 / 3.1104 ns, hold 3.1986 / 2.0092 ns; load_period_ns 5.333,
  word_period_ns 10.666, derate_pct 5; 2,904 cells, 23,948 um2. flow_setup_slow missed
  (docs/attempts/flow_setup_slow.md). The same path was -0.150 ns at d570196, and the RTL of
  fa34657 (before the sleep) has no flow run of its own; a scratch comparison of the two RTLs
  synthesised alike (yosys read_slang, synth -flatten, dfflibmap and abc on the ss_100C_1v60
  Liberty, OpenSTA with ideal clocks of 10.667 ns on every register, no placement or wires):
  worst word-clock setup slack -1.99 ns for fa34657 and -1.02 ns for e868629, i.e. the sleep's
  logic does not lengthen that path (abc's mapping differs from run to run by more than that).
- at commit 5e97bb8 (the step rule's terms registered one word clock ahead of the decision,
  "Search" above and docs/attempts/flow_setup_slow.md; 19.5 minutes for the flow,
  `signoff sim signoff/tx.toml flow --out build/signoff/flow`): route_violations = 0; setup slack
  0.0901 ns slow and 1.817 ns fast; hold slack 0.3187 / 0.0647 ns; d into tx_mux16to4 setup
  1.5824 / 3.0932 ns, hold 3.2161 / 2.0151 ns; load_period_ns 5.333, word_period_ns 10.666,
  derate_pct 5; 2,874 cells, 23,535 um2. flow_setup_slow is met there, and every other row of the
  bench. The slow corner's worst path is now the reset's recovery check from u_clkgen.rs_q[2] into
  the set input of u_ser2.post[6] on ld's falling edge (0.0901 ns); the word clock's worst setup
  path is u_regs.wdata_s[6] to u_regs.long_q[2] (0.8539 ns), so tx_cal's search path has more
  than that. The logic bench on this RTL (`.venv/bin/python benches/logic/logic.py --workdir
  $PWD/build/logic-full`, RTL simulation): cases = 36, failures = 0, unreachable_flagged = 1,
  unknown_outputs_after_reset = 0, powerup_states = 64, powerup_wrong = 0, oob_errors = 0,
  mode_cases = 5; 694 watchdog probes, none of which moved a driver code (the figures of
  e868629); 136 CPU s on a loaded machine.

Earlier, the five-bit RTL: the run of those RTL and flow files (`signoff sim signoff/tx.toml flow` at commit b8db5f7,
pinned to one processor with `taskset -c 5`; the later commits change comments and documents
only; the routed layout with extracted parasitics; 25.2 minutes for the flow) printed:

| figure | slow (ss_100C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| worst setup slack | 0.270 ns (post[3] out, against ld) | 1.854 ns (the same) |
| worst hold slack | 0.273 ns (cmp_out into its synchronizer) | 0.085 ns (the same) |
| d into tx_mux16to4, setup slack | 1.660 ns | 3.124 ns |
| d into tx_mux16to4, hold slack | 3.176 ns | 2.000 ns |

route_violations = 0, load_period_ns = 5.333, word_period_ns = 10.666, derate_pct = 5. Size
(6_report.json): 2,506 instances (539 tap cells, 309 registers, 1,250 multi-input gates, 221
repair buffers, 55 clock buffers, 36 clock inverters, 96 inverters) and 20,750 um2 of cells;
3,771 fill cells besides. The synthesised netlist keeps the state registers' encodings (tx_cal's
st_q 3 bits, mode_q 2 bits, tx_mode's st_q 2 bits; 1_2_yosys.v). The next worst setup paths in
the bench's reports (flow/sta_slow.rpt, sta_fast.rpt of the run): arst's release into d_q (a
recovery check against the falling ld edge) 1.065 / 2.106 ns, rst into the synchroniser
1.689 / 1.861 ns, slow / fast.

Path groups in the layout of the run at commit 1eab7a1 (the RTL then had IDLE_POST_DELAY_LD = 2,
PRESET_GEN1 = 5 and gen1, invert used live by tx_mode; its worst slacks were setup 0.221 / 1.837
ns and hold 0.308 / 0.099 ns), from a scratch openroad session that loads that bench's
6_final.odb and 6_final.spef one corner at a time with flow/tx_logic.sdc as flow/sta_corner.tcl
does, then `find_timing_paths` from and to the named pins (slack in ns, slow / fast; not repeated
on the layout of b8db5f7):

| paths | setup | hold |
|---|---|---|
| the word register into h_q (wclk to ld, one ld period) | 1.505 / 4.129 | 2.723 / 0.884 |
| the host's inputs (against wclk_host) into the falling-edge samples | 1.715 / 2.069 | 4.864 / 5.127 |
| reg_rdata and the flags out to the host (against wclk_host) | 1.884 / 5.542 | 3.574 / 1.257 |
| post out (against ld) | 0.246 / 1.846 | 4.470 / 3.307 |
| arst into wr_q's set inputs (recovery, removal) | 1.256 / 3.889 | 0.636 / 0.204 |
| rst into the synchroniser (the 2 ns bound) | 1.664 / 1.852 | no check |

The flow's own final report, with both corners in one session, differs from these one-corner
figures: with several corners loaded, the divided clock takes the slow corner's latency up to
its divider at the fast one too (the flow's repair after the tree, which runs that way, inserted
hold buffers on paths that meet hold by more than a nanosecond one corner at a time).
## The closed-loop harness (model/calloop.py, model/calloop_tb.py)

`run(workdir, comparator, scenario)` builds tx_logic once per work folder and parameter set
(iverilog -g2012 through `cocotb_tools.runner.get_runner("icarus")`, reused while the RTL is
unchanged), runs the cocotb test model/calloop_tb.py with ld from a cocotb clock in the
simulator's own driver (5333 ps, 2667 ps high), calls the comparator object's decide() at each
rising cmp_clk edge and drives cmp_out 1 ns later, and returns the result dict (written to
workdir as JSON); the module docstring lists the scenario keys and the result.

- Register writes ([addr, value] from word clock 2, or [addr, value, wclk]) and user-word changes
  are launched as a host launches them, 1 ns after the rising wclk edge in that word clock, with
  reg_we high for one word clock and low for at least the next; a write takes effect at the rising
  edge in the next word clock. A timed write before word clock 2 is refused (the port is still in
  reset).
- capture_words records d and, at the same instants, post (result "posts"). capture_from is
  "cal_done", a word clock, or "send": from the first data word after the write of LINK with
  send = 1 (the scenario must make one), found from tx_mode's registered idle flag (u_mode.idle)
  and the word register's fixed latency to d (1.5 ld periods).
- cmp_stuck_after {"wclk": N, "value": 0 or 1}: from word clock N on, cmp_out answers value and
  decide() is not called.
- flags (first rise): cal_done, cal_timeout, cal_unreachable, cal_stuck, oob_busy; final and
  samples add cal_stuck, oob_busy and reg_rdata; the reset check counts every output (wclk,
  reg_rdata, cal_stuck and oob_busy among them).

What the keys mean with the two sets of codes:

| key | meaning |
|---|---|
| decide(pu, pd, cal_pd, en, t_ns, t_change_ns) | pu, pd are the REPLICA's codes (rpu, rpd; the signature keeps its names), en is the replica's enable rep_en; t_change_ns is the last change of rpu, rpd, cal_pd or rep_en |
| replica_enable(t_ns, rep_en) | called at each change of rep_en on a comparator that has it (the model's, for its wake-up) |
| trace[i]["pu"], ["pd"] | the DRIVER's codes (moving one step at a time to the held codes) |
| trace[i]["rpu"], ["rpd"] | the REPLICA's codes (search and probe codes, else the held codes) |
| trace[i]["probe"], ["search"] | cal_probe, cal_search: the replica side that cal_pd selects carries a probe or a search code |
| trace | one record at the release and one at each change of pu, pd, rpu, rpd, cal_pd, en, rep_en, probe or search ("en" the lane's enable, "rep_en" the replica's) |
| decisions[i]["pu"], ["pd"] | decide()'s arguments: the REPLICA's codes ("rpu", "rpd" repeat them) |
| final["pu"], ["pd"]; final["rpu"], ["rpd"] | the driver's codes; the replica's, at the end of the run |
| samples[i]["pu"], ["pd"]; ["rpu"], ["rpd"] | as in the trace |

A count of "the code" that the driver sees (drift, span) reads the trace's "pu" and "pd"
directly. Python runs only at cmp_clk edges, code changes, flag edges, register writes, samples
and captured words. Every failure raises (CalloopError). cocotb's assertion rewriting is limited
to the test module (by default it rewrites every imported file, which tripled scipy's import time
in the simulator).

The model stage (model/bench.py, codes_on_model) runs its power-up calibration with LINK.send
written at word clock 1000 (after cal_done) and captures its 200 PRBS7 words from "send": the
captured words start at the generator's first bit. Run on the five-bit RTL (not rerun on six bits) on the DC tables of two earlier model
stages at tt (1.8 V, 27 C) and ss (1.71 V, 100 C), read from their run folders (a scratch script
calling calloop.run with model/bench.py's scenario and the comparator those stages used): the
same 29 decisions, bit for bit, as those stages' own power-up runs, the same held codes (9, 8) at
tt and (24, 25) at ss, cal_done at word clock 183 and 207, no flag, and 200 words equal to PRBS7
from its first bit. The four drift runs of the tt stage, rerun the same way (model/bench.py's
supply_run and temp_run on that stage's drift tables): the same decisions, bit for bit, and the
same final codes in each; supply_restore_clocks 314 (the stage's own run: 307) and
supply_code_span 1 (1); temp_restore_clocks 636 (629) and temp_code_span 0 (0), the worst of the
two directions each. The 7 word clocks more are the driver's one-step moves.

## The logic bench (benches/logic/logic.py, bench `logic`)

### The repairs of 2026-12-21 (this RTL)

`.venv/bin/python benches/logic/logic.py --workdir DIR` (the bench's own command, as `signoff sim
signoff/tx.toml logic` runs it) at commit 79914cd (RTL simulation, Icarus and Verilator, around
the nominal model; 149 s): cases = 34, failures = 0, unreachable_flagged = 1,
unknown_outputs_after_reset = 0, powerup_states = 64, powerup_wrong = 0, oob_errors = 0,
mode_cases = 5; 681 watchdog probes in all runs, none of which moved a driver code. Each figure is set after the checks it stands for:
powerup_states counts the states equal to a right run from X (0 when that run is wrong),
powerup_wrong the rest, mode_cases the mode cases that passed, oob_errors the sequences requested
less those that passed every check of their case (mode_comreset, mode_comwake,
fix_comreset_from_data, fix_gap_polarity), unreachable_flagged 1 only when both references are
flagged and checked, unknown_outputs_after_reset every output bit when the harness's output list
is not tx_logic's. cases is the cases run, as the rows define it; failures those that failed.
The new and changed cases of that run:

| case | result |
|---|---|
| fix_random_comparator | six seeds of 30 000 word clocks, random from word clock 400: cal_stuck at word clock 2416 / 2451 / 2431 / 2451 / 2421 / 2436, the driver at most 2 / 3 / 3 / 4 / 4 / 9 steps from the bring-up's (20, 17) and back there at the end, no move in the runs' second halves |
| fix_dead_comparator | cmp_out stuck at 0 then 1: driver held at (20, 17) over 5,120 word clocks, cal_stuck from word clock 1044 |
| fix_divider_upset | 1 deposited into div_q, and (another run) into wclk_q, at word clock 600: PRBS7's recurrence holds from 4 word clocks after it to the end |
| fix_enable_restart | enable 0 at 600, 1 at 620: cal_done 0 from word clock 604, up again at 832; idle until the first data half at 835, PRBS7 from its seed |
| fix_comreset_from_data | COMRESET at 600 during PRBS7: 960 UI of idle after the data, then six bursts of 320 UI at post 0 and gaps of 960 UI |
| fix_gap_polarity | inverted COMWAKE: six bursts of 320 UI, gaps of 320 UI, every idle UI equal to the bit before (no UI at full swing) |
| mode_comreset, mode_comwake | post 0 in every burst (COMWAKE after a PRESET_GEN1 write of 7) |
| mode_polarity | inverted from data bit 3200 (a word boundary); idle after it all ones |
| fix_illegal_states | 66 unused values of 13 registers (u_cal st_q 5..7, mode_q 3, dcnt_q 5..7, fcnt_q 4..7; u_mode cnt_q 30, 31, nb_q 6, 7, aidx_q 5..7, wset 17..31; u_regs data_sel_q 3; both PRBS registers 0; u_ser2 hset_q and line_q[0] 17..31) each left within 4 word clocks, the lane recalibrated to (20, 17) each time; every value used in post_sel_q, u_mode st_q, ccnt_q, pin_q, pidx_q, tmr_q, tick_q |
| supply_step_up / down | restored after 454 / 522 word clocks; 1 / 2 of 17 checks failed, at most 1 in a row; no cal_stuck |
| temp_ramp | longest run out of step 16 word clocks; 28 of 370 checks failed, at most 2 in a row; no cal_stuck |
| drift_fast_ramp | x4: 25 of 99 checks failed, at most 2 in a row; x8: 21 of 58, at most 3 in a row; codes (19, 14) at the end of each; no cal_stuck |
| drift_wide_step | 1.8 -> 1.62 V: (20, 17) -> (27, 21), restored after 554 word clocks; 1.8 -> 1.98 V: -> (15, 14), after 470; 1 of 17 checks failed each; no cal_stuck |

Each repair's case on commit e130a86's RTL (the run that shows it fails there): a copy of the
project at commit c10bb39 (and again at 79914cd for the six cases named below) in /tmp with rtl/ replaced by `git show e130a86:rtl/...` and the
bench's register lists (modes.py counter_table, DATA_REGISTERS) cut to that RTL's registers (no
fcnt_q, apu_q, apd_q, fail_q, lead_q; tick_q 6 bits; the search mode's code 3 taken as unused),
`.venv/bin/python benches/logic/logic.py --workdir DIR --only ...` (RTL simulation):

| case | on e130a86's RTL |
|---|---|
| fix_random_comparator | fails: in each of the six seeds "cal_stuck never rose", the driver ended at (0, 0) (seeds 1 to 5) and (6, 11) (seed 6) from the bring-up's (20, 17); cal_timeout or cal_unreachable rose in seeds 5 and 6 |
| fix_enable_restart | fails: "cal_done did not fall with enable" |
| fix_divider_upset | fails (c10bb39's and 79914cd's bench alike): after an upset of div_q, and after one of wclk_q, "2098 of 9465 bits after it break PRBS7's recurrence" (every word's halves swapped) |
| fix_comreset_from_data | fails: "5 bursts, not 6" after the first idle (the first burst follows the data), and every burst at post 0x3ff |
| fix_gap_polarity | fails (79914cd's bench): "6 UI of idle whose bit differs from the one before (full swing), at UI [432, 1072, 1712, 2352, 2992, 3632]", the first UI of each gap; and the idle words not inverted |
| mode_comreset, mode_comwake | fail: "post 0x000003ff" (COMRESET) and "post 0x0000007f" (COMWAKE, PRESET_GEN1 7) in each burst, not 0 |
| mode_polarity | fails: "no idle (inverted) after send = 0" |
| fix_illegal_states | fails: "3 of 122 deposits not left": u_mode.cnt_q 30 and 31, u_regs.data_sel_q 3 (the search mode's code 3 and the slew counter's 4..63 are left there) |
| supply_step_up, supply_step_down, temp_ramp, reset | pass (no repair of theirs; run to see that the new no-cal_stuck check and streak count do not depend on the new RTL) |

The drift cases and false trips. cal_stuck's bound, STUCK_CHECKS = 4 failed checks in a row, must
not trip on a working comparator. The cases report each run's failed checks (the table above): at most 1 in a row after the 5 % and 10 % supply steps, 2 in the specification's ramp, 2 and 3 in the ramps four and eight times faster. The
ramp four and eight times faster than the specification's stands in for the corner with the most
steps a degree (ss, codes about 2.5 times tt's: a hand estimate), the 10 % supply step for the
size of a 5 % step at ss (pull-up 20 -> 27 on the nominal model, 8 steps at ss in the model stage).
These run on the nominal (tt) model: the model stage's own drift runs at tt, ss and ff
(model/bench.py on each corner's DC tables) run this RTL but were not rerun for this change.

Planted faults on this RTL (tests/faults/logic_*.patch, refreshed here; `git apply --check`
passes on commit 79914cd for all three). Each was run on a copy of the project (`cp` of the tracked
files to /tmp, `patch -p1`), the whole bench at commit 2e90420 (its tx_cal and tx_clkgen differ from
this RTL only in the two timing repairs: the check's end from registers, div_q set by arst):
logic_deadband failures = 5 (no_dither, temp_ramp and drift_fast_ramp raise cal_stuck, a dithering
watchdog fails check after check; drift_wide_step's code span (1, 2); one random seed ends off the
bring-up's codes), logic_shared_codes failures = 17 (every calibration run: "N of N watchdog probes
changed the driver's codes"), logic_powerup_slip failures = 15, powerup_states = 0,
powerup_wrong = 64 (the run from X itself sends swapped halves, so the comparison is void). On
commit 79914cd, the patches as committed, the cases that catch them (`--only`, not the whole
bench): logic_deadband's no_dither and temp_ramp fail ("cal_stuck rose (at 2366)", "(at 20027)");
logic_shared_codes' powerup_mid and supply_step_up fail ("2 of 2" and "17 of 17 watchdog probes
changed the driver's codes"); logic_powerup_slip's powerup_states and fix_halves fail
(powerup_states = 0, powerup_wrong = 64; "797 of 3577 bits break PRBS7's recurrence" in the run
from X). The sign-off's faults check runs the whole bench on each.

`signoff sim signoff/tx.toml logic` (or `.venv/bin/python benches/logic/logic.py --workdir DIR`;
`--only CASE ...` while designing) runs self-checking cases around model/replica.py's
nominal_comparator (the nominal typical-corner replica, offset 0, the stated noise 0.5 mV rms,
fixed seeds), which answers for the replica's codes (rpu, rpd); its module docstring lists the
cases (benches/logic/modes.py those of the power-up states and the modes). On the RTL of commit eee4f1e (six-bit
codes, START_CODE 32, WATCH_SPAN 12, the probe rule with HOLD_DECISIONS 4 and MOVE_DECISIONS 8),
`signoff sim signoff/tx.toml logic --corner tt` at commit eee4f1e (RTL simulation around the
nominal model) gave cases = 27, failures = 0, unreachable_flagged = 1,
unknown_outputs_after_reset = 0, powerup_states = 64, powerup_wrong = 0, oob_errors = 0,
mode_cases = 5; 490 watchdog probes in all runs, none of which moved a driver code (the same
figures at commit 085773a, whose RTL differs only in comments). temp_ramp, which failed before
the probe rule (2,520 word clocks with the pull-up two steps from the noise-free settled code at
0 C, docs/failures/logic-restore-boundary-noise.md), passes with the same seed: its longest run
out of step is 16 word clocks. Figures of that run:

| case | result |
|---|---|
| powerup_low / mid / high | rext 640 / 380 / 340 ohm: codes (0, 1) / (32, 26) / (58, 41), the model's; cal_done at word clock 515 / 135 / 311 |
| supply_step_up | 1.8 -> 1.89 V: driver (20, 17) -> (17, 15), the model's settled codes; restored after 454 word clocks; driver span (0, 1) after; zout 50.5 / 51.5 ohm |
| supply_step_down | 1.8 -> 1.71 V: driver (20, 17) -> (24, 20); restored after 522 word clocks; driver span (1, 1); zout 49.7 / 50.2 ohm |
| temp_ramp | 0 -> 100 -> 0 C: codes (18, 13) -> (24, 29) -> (19, 14), 75 driver-code changes, 3,975 decisions; longest run out of step or impedance 16 word clocks; driver span (0, 0) at 100 C and at 0 C; the pull-down up to 2 steps from the model's settled pair (both sides fresh), for 6,523 word clocks at most ("Reading of the drift rows") |
| unreachable | rext 250 ohm: pull-up pinned at 63, cal_unreachable at word clock 242; rext 800 ohm: pinned at 0, at 247; time-outs at 327 |
| timeout | cmp_out stuck at 0 / 1: cal_timeout at word clock 327, cal_done at 715 / 711, codes (63, 0) / (0, 63) |
| no_dither | pull-up threshold on a code boundary (rext 407.20 ohm, noise 1.36 mV rms, 0.3 step): driver (23, 20) throughout, no move (398 decisions); pull-down threshold on a boundary (422 ohm, 7.117 C, noise 1.75 mV rms): (19, 14) throughout, no move (413 decisions) |
| fix_dead_comparator | driver held at (20, 17) over 5,120 word clocks of a dead comparator; cal_stuck from word clock 1044 |

The power-up states are Verilator's own random initialisation of every register
(`--x-initial unique --x-initial-edge`, +verilator+rand+reset+2, seeds 1 to 64), each with one
reset pulse of RST_MIN_NS, compared word clock by word clock with the Icarus run from X (d halves,
post, driver and replica codes, every flag, reg_rdata). The comparator of those runs is a
noise-free table of the model's nominal replica (threshold answers at 1.8 V, 27 C, 422 ohm).
Each of the seven repair cases fails on the RTL before the repairs (its docstring in
benches/logic/modes.py says how), and passes here.

### The replica's sleep (rep_en), on this RTL

`.venv/bin/python benches/logic/logic.py --workdir DIR` at e868629 (RTL
simulation, Icarus and Verilator, around the nominal model, whose comparator now carries the
replica's wake-up error): cases = 36, failures = 0, unreachable_flagged = 1,
unknown_outputs_after_reset = 0, powerup_states = 64, powerup_wrong = 0, oob_errors = 0,
mode_cases = 5; 694 watchdog probes, none of which moved a driver code; 225 s wall on a loaded
machine, 118 CPU s (the bench's CPU line). The two new cases:

| case | result |
|---|---|
| replica_sleep | bring-up awake over word clocks 3..212 (rising with en); 10 whole checks in 6 000 word clocks, each awake 90 word clocks (the wait of 40 and ten decisions), the first probe code 40 word clocks after the wake, each wake 472 word clocks (WATCH_PERIOD - WAKE_WAIT) after the last check ended; awake 900 of 5 788 word clocks of drive (15.5 %); every decision awake; en 1 throughout |
| replica_sleep_stuck | a comparator stuck at 0 from word clock 700: cal_stuck at 1044, the last wake 684..1044, asleep after; CTRL enable 0 at word clock 1500: rep_en and en 0 from 1502 to the end, no decision |

Both fail on the logic before this change with the replica on the lane's en (a scratch copy of
the RTL of fa34657 with rep_en = en added to tx_logic, the harness pointed at it):
replica_sleep "the replica woke 1 times in 6000 word clocks", replica_sleep_stuck "the replica
awake at word clock 4000 after cal_stuck at 1044"; on the RTL of fa34657 itself, which has no
rep_en, the harness cannot run at all. The drift cases on this RTL (the sleeping replica and
the model's wake-up): supply_step_up / down restored after 454 / 522 word clocks, temp_ramp's
longest run out of step 16 word clocks, drift_fast_ramp at most 3 failed checks in a row, no
cal_stuck.

### What was simulated on the RTL of commit eee4f1e (before the repairs of 2026-12-21)

- tests/test_logic_probe.py (`.venv/bin/python -m pytest -q tests/test_logic_probe.py` at commit
  085773a, 4 tests, all passed), the probe rule around the stand-in comparator: a check of two
  held sides asks h-1 four times and h+1 once a side, the pull-up first; a threshold stepped a
  step and a half weak fails the h+1 probe after eight weak answers and the search settles at its
  floor; one stepped strong fails the h-1 probe at its first answer; the bring-up takes one
  decision a code.
- tests/test_logic.py (`.venv/bin/python -m pytest -q tests/test_logic.py`, 25 tests: at commit
  085773a 24 passed and one failed, the replica's codes read at the run's end, which now fell
  inside a check's longer probes; from commit eee4f1e that test judges the replica's codes
  outside the probes, and it passed), around the stand-in comparator of tests/logic_standin.py, thresholds in
  six-bit code units: settled codes on both sides, the handshake spacing, electrical idle after
  the bring-up until LINK.send and PRBS7 from its first word after it (post idle, then the long
  preset IDLE_POST_DELAY_LD halves later), PRBS7 and PRBS31 against txlane/prbs.py from the first
  word, 1.5 Gb/s (each bit twice, the PRBS advancing 16 bits a word clock) and polarity inversion
  from a word boundary, a LINK write of 0 after 1.5 Gb/s and after inverted data (every data word
  doubled or inverted, with its post, up to the first idle word), COMRESET and COMWAKE (six
  bursts of 20 halves, gaps of 60 and 20 halves, burst bits equal to the doubled ALIGN typed from
  the 8b/10b tables, post PRESET_GEN1 in bursts and 16 in gaps, idle after), a refused request
  while busy and the STATUS read-back, the driver's codes moving one step every 4 word clocks
  (32 -> 19 and 32 -> 42, cal_done one edge after the last step), the watchdog following a
  threshold step, a comparator stuck at 0 and at 1 after the bring-up (driver kept at (19, 42),
  cal_stuck, cal_done kept, replica codes within 12 steps and reaching the span's bound), a
  cal_start restart, and the harness's refusals.
- The same file's plain SystemVerilog benches: random power-up states (Verilator 5.046,
  --x-initial unique, +verilator+rand+reset+2, seeds 1 to 6) with one 1 ns reset pulse at three
  phases against ld (100.3, 101.5 and 102.9 ns), each run equal, line for line, to the Icarus run
  that starts from X (cal_done's time, the codes, the flags, 300 words of d and post from the
  first data word); and every state machine put into each unused code after the bring-up (tx_cal
  to ST_OFF and recalibrated to the same codes, tx_mode to S_IDLE, the PRBS registers from zero
  to the seed, tx_slew's count to 0).
- Lint and synthesis of the six-bit RTL with the probe rule at commit 335a0ab (the RTL of
  eee4f1e): `verilator --lint-only -Wall rtl/*.sv --top-module tx_logic` gives the two warnings of
  the five-bit RTL (tx_cal's unused `pinned`, arst both synchronous and asynchronous in
  tx_clkgen's seen_q) and no other; `yosys -p "read_slang rtl/*.sv --top tx_logic; synth -top
  tx_logic; stat; check"`: 2,115 generic cells (2,089 before the probe rule), no latch, no problem
  reported. The stock flow (bench `flow`) has not been run on the six-bit
  RTL; its figures in "The stock OpenROAD flow" above are of the five-bit RTL.
- On the five-bit RTL, not rerun on six bits: the model stage's power-up and drift runs ("The
  closed-loop harness", above) and the replica bench, `signoff sim signoff/tx.toml replica
  --corner tt` (tx_logic's search, each decision answered by the transistor replica, schematic;
  at commit 9643c81): codes 10 / 8, zout_pu 50.11 ohm, zout_pd 51.78 ohm; over its 10 mismatch
  samples zout_pu 50.01 to 51.28 ohm and zout_pd 51.67 to 51.94 ohm.

Not simulated: the synthesised netlist (gate level), the replica bench and the model stage on
six-bit codes (they need the six-bit tx_replica), the drift runs on the corners' tables.

### Planted faults (applied to a copy of the project outside the repository)

tests/faults/logic_deadband.patch (the watchdog's weaker probe at h instead of h-1, no dead band,
and each probe one decision, the probe rule's confirmation left out: no hysteresis at all) and
tests/faults/logic_shared_codes.patch (tx_cal's held-code outputs pu, pd, tx_slew's targets, fed
from the replica's codes) apply to rtl/tx_cal.sv at commit eee4f1e (`git apply --check`; both
regenerated there). The deadband patch as it was before (the probe at h alone) is no longer
caught: with the probe rule a code held at the boundary's weak side fails its h+1 probe only on
eight weak answers, so no_dither saw one move and none after (a copy of commit eee4f1e's parent
with that patch); the rule's confirmation is part of the hysteresis, and the regenerated fault
takes out both.
With the one-step moves the second makes the driver follow every search and probe code one step
at a time, stepping off the held code while it stays, which the logic bench's every-run check of
the driver's codes (each step toward the held code, no probe changing them) reports. Each was run
on a copy of commit eee4f1e with the patch applied (`benches/logic/logic.py --only ...`, the cases
named, not the whole bench): the deadband copy's no_dither fails ("driver pu codes [23, 24, 23,
24, 23, 24, 23, 24, 23, 24, 23]"), the shared-codes copy's powerup_mid and supply_step_up fail
("2 of 2" and "17 of 17 watchdog probes changed the driver's codes"); the sign-off's faults check
runs the whole bench on each. tests/faults/logic_powerup_slip.patch (the word clock's register
left out of the reset, the slip of the first repair; it touches tx_clkgen only and still applies)
was caught by powerup_wrong on the five-bit RTL (28 of 64 states wrong on such a copy), not rerun
on six bits.

## Open points and what was not done

- The stock flow's last run is that of commit 5e97bb8 ("The stock OpenROAD flow"): every row of
  the flow bench met, flow_setup_slow by 0.0901 ns at the slow corner, on the reset's recovery
  path into tx_ser2's post register rather than in tx_cal. The runs before it missed
  flow_setup_slow on tx_cal's search path (-0.150 ns at d570196, -0.1806 ns at e868629).
- The model stage's drift runs at tt, ss and ff (tx_logic on each corner's DC tables) were not
  rerun with cal_stuck's new bound; the logic bench's stand-ins for the corners (drift_fast_ramp,
  drift_wide_step) run on the nominal model. model/bench.py checks cal_timeout and
  cal_unreachable but not cal_stuck after its drift runs.
- The idle bench (transistors, a COMWAKE captured from tx_logic) was not rerun: with the bursts at
  post 0 its burst_diff, entry and cm_step figures change.
- A sequence asked for from S_IDLE starts its first burst at the next word clock, whatever idle
  came before (a host that drops LINK.send and asks in the next word clock gets one idle word
  before the first burst); only a request taken during data gets the lead gap.

- The post change into and out of electrical idle and the bursts reaches the legs 1.21 / 1.66 UI
  after the first constant bit at tt / ss, in the second UI, and 0.97 UI after it at ff ("Modes",
  electrical idle): whole ld periods allow no closer launch that is never early. A post register
  retimed on the quarter-rate clock at the mux would close the residue; it is not built.
- The pull-down is calibrated against the pull-up that is held, so it can sit two steps from the
  pair that a fresh calibration of both sides would give (see "Reading of the drift rows"). At
  the fast corner the two dead bands together can take the pull-down about two steps (about
  5.4 ohm) below the fresh pair, near the 45 ohm bound (hand estimate above; not run).
- A watchdog search that needs more than WATCH_SPAN = 12 steps (a change of the reference larger
  than that between two checks) is not followed: it raises cal_stuck, and a cal_start restart
  recalibrates from the start codes.
- The probe rule bounds the drift rows' runs in probability, not to zero (Gaussian noise can pass
  any number of checks wrongly): below 2.4e-4 a threshold's entry into the out-of-step zone for a
  temperature run beyond 2,000 word clocks, and below 2.0e-3 a check for a late one-step move of a
  settled code whose threshold sits on its h+1 edge. Such a late pull-up move is followed by a
  fresh pull-down search, which can move the pull-down two steps (the supply row counts that);
  following a one-step pull-up move with the pull-down's probes (its dead band kept) instead would
  narrow that further and is not built.
