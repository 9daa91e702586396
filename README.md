# gosteady-sst-tx: a 3 Gb/s self-calibrating SST transmitter lane for SKY130

gosteady-sst-tx is hard IP for a SKY130 storage-controller chip: a 3 Gb/s NRZ host transmitter in the
style of SATA Gen2 (no compliance with any standard is claimed), at 1.8 V +-5 % and 0 to 100 C. It runs
at quarter rate: a CMOS 16:4 latch mux and a 4:1 mux on four 750 MHz phases feed an inverter
predriver and a source-series-terminated (SST) driver of 32 res_high_po legs per side, split between
a main and a post-cursor tap in steps of 1/32. Its output impedance calibrates itself: a replica leg
drives an external precision resistor, a StrongARM comparator with no offset trim compares that level
with a res_high_po half-supply divider, and a search trims the pull-up and then the pull-down code until
the level settles. This first release is the whole lane as first-cut transistors at the typical corner;
the logic, the model, the layout and the other benches are still to come (see the results and
signoff/pending).

## Block diagram

```
 logic (to come)                    pu0..4 pd0..4 post0..31 en cal_pd cmp_clk      cmp_out
   | d0..d15 (187.5 MHz words)              |                                      ^
   v                                        v                                      |
 tx_mux16to4 --m0..m3--> tx_mux4to1 (main) --> tx_predrv --+--> tx_sst_half (p) --> txp --\
   ^  ^      --p0..p3--> tx_mux4to1 (post) --> tx_predrv --+--> tx_sst_half (n) --> txn ---> pads, channel,
   |  ck0                     ^ c0 c90 c180 c270                                             100 ohm far end
   ld <-- tx_div4 <-- ck0   tx_clkbuf x4 <-- four 750 MHz bench phases
   (187.5 MHz, also to the logic)           tx_replica: 4 replica legs -> rext (external 422 ohm),
                                            StrongARM vs res_high_po vdd/2 -> cmp_out
```

Each cell is one hand-written SPICE file in circuits/; circuits/tx_lane.spice only wires them.
docs/design.md gives the timing and electrical contracts between the blocks.

## Results

<!-- results:begin -->
(The table is written by scripts/results_table.py from the last sign-off run.)
<!-- results:end -->

## The two commands

    make lane     # sets up the venv and runs the transistor lane at typical (signoff sim ... lane --corner tt):
                  # prints bits, errors, eye and energy, and writes docs/plots/eye_long_tt.png
    make test     # sets up and passes the tests: builds from source, runs pytest, runs
                  # `signoff run` whole on each configuration in signoff/, and prints signoff/pending

`bash .ci/run` installs what the project uses on a fresh machine and then runs `make test`.

## Tools the project needs

- `signoff`, the machine's tested sign-off command: it is the project's sign-off, and only its last line
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
  signoff/pending, which CI prints.
- ngspice (45 here), with the SKY130 kit under $PDK_ROOT (sky130A): the signoff command supplies the models.
- Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest and cocotb, installed into .venv by the
  Makefile from the package registry. Every package that the specification names was served.
- Icarus Verilog, for the logic's bench when it lands.

## Interface

| pins | meaning |
|---|---|
| d0..d15 | 16-bit word at 187.5 MHz, d0 sent first; launched by the logic on the rising edge of ld |
| ph0, ph90, ph180, ph270 | four 750 MHz phases, phase k rising k UI after phase 0 |
| pu0..pu4, pd0..pd4 | static pull-up and pull-down trim codes, binary, bit 4 the most significant, a larger code a stronger (lower-impedance) side |
| post0..post31 | thermometer of legs on the post tap: setting k gives -20 log10(1 - 2k/32) dB of de-emphasis |
| en | 1 drives; 0 leaves txp/txn high-impedance and turns the replica off |
| cal_pd, cmp_clk, cmp_out | calibration: 0 compares the pull-up replica (on rext), 1 the pull-down replica pair; cmp_clk rising edge decides; cmp_out = 1 when the selected level is above vdd/2 |
| rext | the external precision resistor, 422 ohm 0.1 % to ground (E96): the replica balances with vdd/2 across the leg, where a leg is about 5 % more resistive than at the driver's vdd/4 operating point |
| ld | the 187.5 MHz load clock, to the logic |
| txp, txn | the differential output, to the pads |

De-emphasis presets (txlane/presets.py): long channel post setting 8 of 32 (6.0 dB nominal), short
channel 2 of 32 (1.2 dB nominal).

Calibration codes in the lane: until the logic and the model exist, the lane bench runs the same
successive-approximation search that the logic will run, by the transistor comparator's decisions at
the lane's own corner, and uses the codes that it finds.

## Layout of the project

circuits/ (one cell a file), benches/ (lane, replica, channels, block benches, behavioural bring-up
models), txlane/ (measurement code: waveform reader, PRBS, eye, bit comparison, energy), tests/
(pytest; cases/ holds inputs that the project wrote), signoff/ (tx.toml, the locked tx.limits.toml,
pending), docs/ (design notes, datasheet, plots/, failures/, attempts/), Makefile, .ci/run.
