# energy_stretch: attempts at the energy per bit (open)

Row: energy_stretch, lane.energy_pj_per_bit at tt, at most 15 pJ/bit (stretch; it gates nothing).
Baseline: 15.45 pJ/bit at tt (clocks 1.23, serializer 0.60, driver 11.10, replica 2.51), lane
bench on the extracted driver in the sign-off run `signoff run signoff/tx.toml` inside CI at
49cdbbd (the datasheet, "Energy by block"; `signoff sim signoff/tx.toml lane --corner tt` runs the
bench alone). A newer lane run may move the tt figures a little; every estimate below starts from
15.45.

Decks (all three attempts): scratch decks outside the project, not kept in it. tx_replica alone
(schematic), ngspice, one thread, the sign-off tool's corner headers (tt 27 C 1.8 V, ss 100 C
1.71 V, ff 0 C 1.89 V); every input through a kit sky130_fd_sc_hd__buf_2 on a bench supply, rext
422 ohm with 1 pF, cmp_out into a kit inv_2, cmp_clk low, as in the replica bench's deck; a
nodeset on the SR latch (without it the operating point can leave the latch at its metastable
point, with 0.14 mA of crowbar current). Supply current = the replica's vdd source at the
operating point. Estimates: 15.45 - (current saved x 1.8 V / 3 Gb/s), i.e. 0.6 pJ/bit per mA.
Codes: 9 / 8 at tt (the lane's), 25 / 25 at ss, 3 / 3 at ff.

Baseline replica (`python3 a1_run.py`, schematic, tt): 4.213 mA at either cal_pd, 2.53 pJ/bit
static (the lane's vddr gives 2.51 with the comparator clocking): rext legs 2.098 mA
(0.8856 V / 422 ohm), pull-down pair 2.070 mA, divider 0.045 mA (0.027 pJ/bit).

Timing that any change must meet: tx_cal changes cal_pd and the codes at a word-clock edge E and
raises cmp_clk at E+2 (its synchronizer takes cmp_out at E+3 and E+4; the decision is used at E+5).
The comparator inputs therefore have two word clocks, 21.33 ns at 93.75 MHz, after a change of side.

## Attempt 1: gate the side that cal_pd does not select

Tried: in a scratch copy of tx_replica, no new port, the leg subcircuit untouched: the rext legs'
PMOS base and trim gates take NAND(en, NOT cal_pd) and NAND(pu_k, that enable), the pair's
pull-down legs' NMOS base and trim gates AND(en, cal_pd) and AND(pd_k, that enable) (kit devices,
the cell's own static CMOS helpers; wire loads estimated as elsewhere in the cell). The pair's
pull-up legs stay on; with its pull-down off, pdn rises to vdd and no current flows.

Figures (`python3 a1_run.py`, `python3 a1_ss.py`, `python3 a1c_more.py`; schematic):
- tt supply current: 2.143 mA at cal_pd = 0 (the lane bench's state), 2.114 mA at cal_pd = 1
  (where tx_logic sits in drive: after the pull-down probes it holds cal_pd = 1), against 4.213.
  Saved 2.070 / 2.099 mA: **estimate 14.21 / 14.19 pJ/bit**.
- Accuracy: the selected level is unchanged (tt: rext 0.885564 V, pdn 0.900362 V, inp - inn the
  same within 0.1 uV), so the calibrated codes should not move.
- Settling at ss, inp - inn at E+2 against its settled value, for a pull-up probe from drive
  (cal_pd 1 -> 0, pu 25 -> 24) and the pull-down search after the pull-up (cal_pd 0 -> 1, pu 26 ->
  25, pd 25 -> 24); one code step there is 3.89 mV (pull-up) and 5.18 mV (pull-down):

| cell | pull-up probe, error at E+2 | pull-down after pull-up, error at E+2 |
|---|---|---|
| baseline | +12.4 uV | -8.6 uV |
| gated, as first tried | -442 uV (11 % of a step) | +2027 uV (39 % of a step) |
| gated, select gates 4x | -2.9 uV | -53 uV |
| gated, select gates 4x, pair pull-down gates on tx_replica_inv4 | -3.1 uV | -8.1 uV |

  The first gated cell fails: the newly selected node starts at a rail (rext at 0, pdn at vdd),
  inp's 1 pF charge-shares with it, and the select gate, weakly on at mid-rail at ss (a 3.5 ns
  time constant in the baseline's waveform too: about 3 kohm with the 1 pF), brings inp back too
  slowly. With 4x select gates the rest came from the pair's pull-down trim gates (minimum
  inverters into 4 legs, on over 3 to 5 ns in the waveform): inp swung to 1.56 V, which kicks the
  reference through the input pair, and the reference recovers through the divider. With both
  changes the errors equal the baseline's. At tt and ff, same cases: +0.7 / -2.5 uV (baseline
  +3.1 / -0.9) and +3.3 / -8.1 uV (baseline +6.1 / -3.6). The first gated cell is settled at E+4
  (-3.0 / +0.7 uV), so a logic that waited four word clocks after a change of side would do
  instead of the wider gates.
- Switching a side costs a few pJ a change (transients at tt, -3.8 to +5.2 pJ): two changes a
  watchdog check, one check every 532 word clocks (about 17 000 bits), under 0.001 pJ/bit, an
  estimate.

Analysis: this alone meets the row by estimate, 0.79 pJ/bit under it. Costs: 19 small gates and
six select devices four times as wide; the rext pin now swings between 0 and 0.9 V at each
change of side (board coupling not simulated). The model's DC tables read the pair's pdn with
cal_pd = 0, where it would now sit at vdd: that deck must read pdn at cal_pd = 1. Not simulated:
a whole search with the comparator clocked (the kickback's build-up on the reference with the
wider select gates), mismatch samples, supply noise, the lane bench itself.

## Attempt 2: fewer legs in the pull-down pair (a higher static resistance)

Tried: the pair as 2 pull-up over 2 pull-down legs, and 1 over 1 (scratch copies, not gated);
pdn balances at the same ratio, so its nominal level does not depend on the count.

Figures (`python3 a2_run.py`; schematic, tt unless said):
- Supply current 3.178 mA (2 over 2) and 2.661 mA (1 over 1) against 4.213: **estimates 14.83
  and 14.52 pJ/bit**. pdn 0.900362 V in all three (unchanged).
- Settling at ss, pull-down after pull-up, error at E+2: -11.3 uV (2 over 2), -21.3 uV (1 over 1).
- Mismatch, ten samples (the kit's mismatch switch, seeds 1 to 10), pdn - ref at pu 9 pd 8:
  sigma 1.20 mV (4 over 4), 3.00 mV (2 over 2), 5.11 mV (1 over 1); one pull-down step at tt is
  19.0 mV at pdn, and 1 mV at pdn is about 0.22 % of the pull-down resistance (0.11 ohm).

Analysis: 1 over 1 meets the row by estimate, with 0.48 pJ/bit to spare, but multiplies the pair's
random error by about four (ten samples: a rough sigma), to about 0.6 ohm of pull-down impedance;
at ff, where the pull-down already lands at up to 54.5 ohm against 55 (the datasheet, replica
bench), that is not affordable without mismatch samples at every corner. With attempt 1 the pair
conducts only at cal_pd = 1, so this adds nothing in the lane bench's state. The divider was left
alone: its whole current is 0.027 pJ/bit, and raising it would slow the reference's recovery from
kickback.

## Attempt 3: the replica off between watchdog checks

Tried: en = 0 between checks and woken before each check (measured on the baseline cell; the
logic change was not written). Figures (`python3 a3_run.py`; schematic):
- Supply current with en = 0, tt: 35 nA.
- Wake-up (en 0 -> 1, cal_pd 0): inp - inn within 10 uV of settled after 474 ns at ss (356 ns at
  tt); at 64 word clocks (683 ns, the logic's REPLICA_WAIT) the error is 0.2 uV at ss.
- A check then keeps the replica on for about 84 of every 532 word clocks (64 to wake, 4 probes
  of 5): **estimate 13.32 pJ/bit** (time average over a watchdog period; 3.55 mA saved).

Analysis: the largest saving, but not a cell change: in the lane top en also enables both
tx_sst_half, so the replica needs an enable of its own, a new lane-top port and tx_cal output,
a wake state in tx_cal, and the model's logic loop and drift runs again (each check answers up
to 64 word clocks later; the drift rows, 307 / 342 word clocks against 2 000, not rerun). The lane
bench holds en high over its 288 compared bits, far shorter than a watchdog period; if it
followed the new enable, its figure would read one state or the other, not this average.

## Whether the row is reachable

By estimate, yes: attempt 1 gives 14.21 pJ/bit in the lane bench's state (14.19 where the logic
holds in drive), attempt 3 about 13.3, and both together less; the driver's own 11.1 pJ/bit was
not touched (predriver and clock-buffer sizing need the driver-plus-channel eye at ss, not
simulated here). To close the row with attempt 1: the gating, the 4x select gates and the stronger
pull-down gate drivers in circuits/tx_replica.spice (its header's Topology and Sizes with them);
the model's replica DC deck reading pdn at cal_pd = 1; then the replica bench (tt, ss, ff and the
ten tt samples: output impedance 45 to 55 ohm), the model stage (its drift runs too) and the lane
bench at every corner (energy, eyes, errors, model agreement), deemph, rl and short (their codes
come from the model's tables), the circuit tests, and the sign-off run. Attempt 4 below builds
attempt 1 into the cell; the row stays open at 15.45 pJ/bit until a lane run measures it.

## Attempt 4: attempt 1 built into tx_replica (with the comparator's isolation)

Built (circuits/tx_replica.spice, its header's Topology, Sizes and Energy): attempt 1's scheme
in the cell itself, on the six-bit trim: the rext legs' PMOS base and trim gates on
en AND NOT cal_pd, the pair's pull-down legs' NMOS base and trim gates on en AND cal_pd (those on
4 um / 2 um inverters), the select gates and the reference's copy four times wider (NMOS 4 x 4 um,
PMOS 4 x 8 um), as attempt 1 found necessary. In the same change the comparator's inputs are
isolated from their sources during each decision (matched transmission gates, hold capacitors on
the comparator side), which adds a series gate to both paths; the settling after a change of
side was measured with it.

Supply current of the replica at the operating point (en = 1, cmp_clk low), schematic, scratch
decks outside the project, not kept in it (operating points of the replica bench's deck with the
sign-off tool's corner headers; the five-bit cell before this change against this cell on the five-bit leg, at the codes that the replica bench
found on the five-bit trim: 10 / 8 tt, 25 / 25 ss, 3 / 2 ff):

| corner | before, cal_pd 0 / 1 | after, cal_pd 0 / 1 | saved at cal_pd 0 / 1 |
|---|---|---|---|
| tt | 4.398 / 4.261 mA | 2.308 / 2.135 mA | 2.090 / 2.126 mA |
| ss | 4.074 / 4.074 mA | 2.061 / 2.049 mA | 2.013 / 2.025 mA |
| ff | 4.330 / 4.330 mA | 2.247 / 2.139 mA | 2.083 / 2.191 mA |

On the six-bit cell the replica bench prints the same current at the codes it finds:
2.171 / 2.153 mA at tt (codes 20 / 17, cal_pd 0 / 1), 2.061 / 2.054 mA at ss (50 / 51), 2.278 /
2.241 mA at ff (7 / 6) (`signoff sim signoff/tx.toml replica --corner C --samples 0`, at
5144e58, schematic of tx_replica).

Estimate at tt: 15.45 - 2.090 mA x 1.8 V / 3 Gb/s = 15.45 - 1.25 = **14.20 pJ/bit** with
cal_pd = 0 (the lane bench's state), 14.17 pJ/bit with cal_pd = 1 (an estimate from the
operating point; the isolation's delay stage, NOR and two more clock inverters switch only with
cmp_clk, a few fF each (estimated, not simulated), at one decision every five word clocks in a
search and a few decisions a watchdog check in drive).
The lane figure itself comes from the integration run.

Settling after a change of side at ss (the replica bench's continuous transient, schematic of
this cell; `signoff sim signoff/tx.toml replica --corner ss --samples 0`, at 5144e58):
inp - inn against the operating point of the first pull-down decision, -33.2 / -6.0 / -1.1 mV at a
quarter, half and three quarters of the two word clocks after the change, -0.255 mV at the
decision's edge (21.3 ns), where the search's other decisions sit within -0.070 mV of theirs: the
change of side leaves 0.19 mV, under a tenth of a six-bit step there (1.9 mV pull-up, 2.4 mV
pull-down). Plot: docs/plots/replica_settling.png (generated by benches/replica/plot_settling.py from that
run).
At tt and ff the first decision after the change of side is at -0.192 and -0.193 mV at its edge,
the steady value of those searches (about -0.19 mV).

Measured (lane bench, `signoff run signoff/tx.toml` inside the clean-clone `bash .ci/run` at
1d1e176, the model's replica deck reading pdn with cal_pd = 1; schematic, the four drawn blocks
extracted): **15.80 pJ/bit at tt** (clocks 2.30, serializer 0.58, driver 11.62, replica 1.30),
against 16.93 in the clean-clone run at 8ab734f (replica 2.5 there); 14.23 pJ/bit at ss (15.35
before). The saving is 1.1 to 1.2 pJ/bit, as estimated; the row still misses by 0.80 pJ/bit at
tt because the baseline rose from 15.45 to 16.93 when the 3 Gb/s path was drawn (clock buffers,
dummy clock loads and routes: the clocks' share is 2.30 pJ/bit, against 1.23 in the baseline).
Attempt 3 (the replica off between watchdog checks, about 0.9 pJ/bit more by its estimate) is the
remaining step on the replica; the row stays missed (stretch; it gates nothing).

## Attempt 3: the replica asleep between the watchdog's checks

Built: tx_logic's rep_en turns the replica (legs and divider) on only for the bring-up and for
each watchdog check, WAKE_WAIT = 40 word clocks before the check's first decision (docs/logic.md,
"Replica sleep"); the lane deck runs the replica asleep and adds one check of its own check deck
at the checks' duty (90 of every 562 word clocks when a check passes).
Measured (lane bench, `signoff run signoff/tx.toml` inside the clean-clone `bash .ci/run` at
484a55a; schematic, the four drawn blocks extracted): **15.051 pJ/bit at tt** (clocks 2.268,
serializer 0.724, driver 11.849, replica 0.209: 0.0000 asleep and 3 766.7 pJ a check), against
15.841 in the clean-clone run at 93ad9a0 (replica 1.312 there). The replica's saving is 1.10
pJ/bit, as estimated; the same run's other changes took part of it back: the clocks' local
complements in tx_div4 and tx_mux16to4 (about 0.2 pJ/bit by their bench) and the larger tx_predrv
that drives the half's new buses (the driver's 11.849 against 11.665). The row misses by 0.051
pJ/bit at tt (stretch; it gates nothing). What is left on the energy: the legs' DC current
(about 7.5 pJ/bit at full swing), which the low-swing mode addresses.
