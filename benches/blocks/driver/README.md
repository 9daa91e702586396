# Block benches: tx_sst_half and tx_predrv (plain ngspice decks)

Three decks against circuits/tx_sst_half.spice (ports m p pu0..pu4 pd0..pd4 post0..post31 en pad
vdd vss), circuits/tx_predrv.spice (tran_driver.sp only) and the design-time header
build/hdr/tt.spice (written by scripts/dev_headers.sh). The circuit includes are relative to this
folder, which ngspice resolves against the deck's own folder, so run each deck from a run folder
outside the repository (ngspice writes its side files, such as bsim4v5.out, into the current
folder). The header line is a path relative to the deck (`.include ../../../build/hdr/tt.spice`, written by `make headers`); for ss or
ff, change the corner on that line before the run and back afterwards.

    REPO=$(pwd)   # from the repository root
    mkdir -p /tmp/gosteady-driver_tt && cd /tmp/gosteady-driver_tt
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit
    ngspice -b "$REPO"/benches/blocks/driver/zout_code.sp   > zout_code.log
    ngspice -b "$REPO"/benches/blocks/driver/tran_driver.sp > tran_driver.log
    ngspice -b "$REPO"/benches/blocks/driver/leak_cpad.sp   > leak_cpad.log

The .spiceinit is the one the Python block benches write (clk_mux/).

- `zout_code.sp` (operating points, about 30 s): one half, all legs on the main tap, pad into 50 ohm
  to vdd/2, pu = pd = code 0..31. Prints a table: codes, zpu and zpd of the half (ohm), and of one
  separate leg zlpu / zlpd (pad condition, 1600 ohm to vdd/2), zrpu / zrpd (replica condition,
  1600 ohm to vss or vdd) and lin_pu / lin_pd = (z_replica / z_pad - 1) in %.
- `tran_driver.sp` (transient of 10.7 ns, about 10 min): two tx_predrv and two tx_sst_half wired
  as in the lane, 100 ohm differential load, 3 Gb/s PWL data through kit inverters, cpu = 10,
  cpd = 9, npost = 0. Prints `RESULT` lines: pad levels, pad 20-80 % edges (isolated and
  alternating), delay a -> differential zero crossing, main predriver y/yb skew and edges, leg
  gate (xhp.xleg0.g) edges, static power, energy per transition and per bit.
- `leak_cpad.sp` (operating points and AC, about 15 s): part A, en = 0 with all trim inputs high,
  m = p high then low, pad forced to 0, vdd/2 and vdd: `LEAK` lines with ipad (positive from the
  pad into the forcing source) and isup (drawn from vdd). Part B, en = 1, cpu = 10, cpd = 9, pad
  through 50 ohm to vdd/2: tables of c_pad = Im(Y)/(2 pi f) and r_pad = 1/Re(Y) at 0.5 to 2.5 GHz,
  driving high (in2 = 1) and low (in2 = 0).

These are design decks: no pass/fail check, no pytest cases, not part of a signoff configuration.

## Last run

Schematic simulations at tt only (ngspice-45, build/hdr/tt.spice), 2026-12-18, with the commands
above in /work/runs/blocks/driver_tt, one ngspice at a time; each exited 0. Not run at ss or ff.

`zout_code.sp` (ohm for z, % for lin; leg figures are one leg of 32):

| code | zpu | zpd | zlpu | zrpu | lin_pu | zlpd | zrpd | lin_pd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 75.69 | 83.59 | 2422.0 | 2957.7 | 22.12 | 2674.9 | 3246.8 | 21.38 |
| 8 | 52.44 | 51.78 | 1678.1 | 1803.3 | 7.47 | 1657.1 | 1757.5 | 6.06 |
| 9 | 51.20 | 50.29 | 1638.4 | 1750.8 | 6.86 | 1609.2 | 1697.3 | 5.48 |
| 10 | 50.11 | 48.99 | 1603.5 | 1705.3 | 6.35 | 1567.5 | 1645.6 | 4.98 |
| 11 | 49.14 | 47.84 | 1572.6 | 1665.5 | 5.91 | 1531.0 | 1600.9 | 4.56 |
| 16 | 45.60 | 43.76 | 1459.3 | 1523.6 | 4.41 | 1400.2 | 1444.5 | 3.17 |
| 31 | 40.65 | 38.28 | 1300.8 | 1335.2 | 2.65 | 1224.9 | 1244.8 | 1.62 |

50 ohm falls between codes 10 and 11 for the pull-up and between 9 and 10 for the pull-down.
The full 32-row table is in the run's zout_code.log.

`tran_driver.sp` (cpu = 10, cpd = 9, npost = 0), rerun on 2026-12-19 after the legs' AOI22 was
doubled and tx_predrv scaled up (the first run, on 2026-12-18, had the first-cut cells: leg gate
edges 186 / 172 ps, pad edges 49 / 45 ps, delay 398 / 434 ps, 7.525 pJ a bit):

| figure | value |
| --- | --- |
| txp high / txn low in the static window | 1.34989 / 0.450466 V |
| pad 20-80 % rise / fall, isolated | 31.25 / 26.30 ps |
| pad 20-80 % rise / fall, alternating | 30.63 / 26.39 ps |
| delay a -> differential zero crossing, rise / fall | 320.3 / 324.7 ps |
| main predriver y/yb skew, rise / fall | 16.12 / -3.44 ps |
| main predriver y 20-80 % rise / fall | 49.33 / 46.07 ps |
| leg 0 gate (AOI22 output) 20-80 % rise / fall | 108.7 / 101.6 ps |
| static power (vdd, both halves and predrivers) | 16.26 mW |
| energy per transition (both streams, both halves) | 7.238 pJ |
| energy per bit: static / dynamic / total | 5.420 / 3.619 / 9.039 pJ |

The zout_code.sp and leak_cpad.sp figures above and below were the same in the rerun (the AOI22
carries no static current).

`leak_cpad.sp` part A (en = 0, A):

| m = p | pad | ipad | isup |
| --- | --- | --- | --- |
| high | 0 | 2.146e-07 | 2.276e-07 |
| high | vdd/2 | 1.423e-07 | 1.554e-07 |
| high | vdd | -3.01e-10 | 1.299e-08 |
| low | 0 | 2.483e-08 | 2.740e-08 |
| low | vdd/2 | 2.26e-09 | 6.20e-09 |
| low | vdd | -2.27e-09 | 2.57e-09 |

Part B (en = 1, cpu = 10, cpd = 9):

| f (GHz) | c_pad high (fF) | r_pad high (ohm) | c_pad low (fF) | r_pad low (ohm) |
| --- | --- | --- | --- | --- |
| 0.5 | 284.5 | 51.54 | 305.5 | 51.35 |
| 1.0 | 251.2 | 50.79 | 282.2 | 50.83 |
| 1.5 | 226.9 | 49.93 | 269.8 | 50.14 |
| 2.0 | 206.4 | 49.11 | 259.1 | 49.34 |
| 2.5 | 189.7 | 48.37 | 249.1 | 48.45 |

c_pad falls with frequency (about 285 to 190 fF driving high), so the pad side is not a single
capacitor: the leg resistors sit between the pad and the devices' capacitance.
