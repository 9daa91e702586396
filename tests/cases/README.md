# Waveform reader test inputs

Written by this project for tests/test_wave.py.

- `rc_divider.cir`: a tiny ngspice deck (1 V step into a 1 kohm / 1 kohm divider with 1 pF on the
  mid node) that writes its waveform with `set wr_singlescale`, `set wr_vecnames`, `set numdgt=15`
  and `wrdata rc_divider.txt v(a) v(b)`.
- `rc_divider.txt`: the good case, the unedited output of `ngspice -b rc_divider.cir` (ngspice-45),
  66 rows from 0 to 2 ns.

The bad cases were cut or edited from rows of `rc_divider.txt`; each must make the reader
raise WaveformError:

| file | fault |
|---|---|
| `empty.txt` | no bytes |
| `no_header.txt` | rows only, as written without `wr_vecnames` |
| `one_row.txt` | the header and a single row |
| `truncated_line.txt` | the last row stops after two of its three fields, with no end of line |
| `truncated_number.txt` | the last row stops inside its third number, with no end of line |
| `short_row.txt` | a row in the middle lacks its third field |
| `garbled.txt` | a field with a stray character (`4.5559952#7734465e-02`) |
| `garbled_nan.txt` | a field `nan` |
| `time_backwards.txt` | two rows swapped, so time steps back |
| `time_repeated.txt` | a row with the time of the row before it |

## Output impedance test inputs

Written by this project for tests/test_measure.py.

- `zout_divider.cir`: a tiny ngspice deck of two resistive drivers (57.5 ohm pull-up driving high,
  45 ohm pull-down driving low), each into the replica bench's load (50 ohm to a source at vdd/2,
  `rload pad term 50`, `vterm term 0 0.9`); it writes `v(vdd) v(padh) i(vtermh) v(padl) i(vterml)`.
- `zout_divider.txt`: the unedited output of `ngspice -b zout_divider.cir` (ngspice-45), 59 rows
  from 0 to 100 ps. The tests cut it in their own temporary folder to make truncated copies.
- `zout_op.cir`: the same two drivers, written after an operating point (`op`) instead of a
  transient.
- `zout_op.txt`: the unedited output of `ngspice -b zout_op.cir` (ngspice-45): the header (the op
  plot's scale, `vdd`, then the vectors) and one row. The tests edit it in their own temporary
  folder to make bad copies.

## Return-loss test inputs

Written by this project for tests/test_rl.py and tests/test_wave.py.

- `rl_pads.cir`: a tiny ngspice deck of a pad pair with unequal halves (txp 45 ohm || 200 fF,
  txn 55 ohm || 300 fF, 1 kohm between them), twice: once with 1 A AC pushed into its txp, once
  into its txn; an AC sweep `dec 20 10meg 1.5g` written with `wrdata` (each complex vector as
  two columns, real and imaginary, under its name given twice).
- `rl_pads.txt`: the unedited output of `ngspice -b rl_pads.cir` (ngspice-45), 44 rows from
  10 MHz to 1.499999999999994 GHz. The tests cut or edit it in their own temporary folder.
- `rl_ports.cir`: the same pad pair, each pad through 50 ohm to its port's source (0.9 V DC),
  twice: once with 1 V AC on the txp port's source, once on the txn port's; a linear AC sweep
  `lin 150 10meg 1.5g` (10 MHz steps) written as above.
- `rl_ports.txt`: the unedited output of `ngspice -b rl_ports.cir` (ngspice-45), 150 rows from
  10 MHz to 1.5 GHz.
