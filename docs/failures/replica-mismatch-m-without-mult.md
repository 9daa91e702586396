# Replica: multi-device instances written with m and no mult drew one device's mismatch for all

**Seen.** tx_replica's comparator pair (w 4 um, l 0.5 um, m = 4 a side), its tail, the divider's
switches, the select gates, the reference's always-on copy and the isolation gates were written
with m = N alone, and so was every instance that layout/merge_parallel.py writes when it merges an
extraction's parallel fingers. The replica bench's ten mismatch samples at tt (fa34657) spread the
calibrated pull-up impedance from 49.476 to 51.170 ohm (sigma 0.447 ohm), the pull-down from
50.288 to 51.092 ohm (sigma 0.307 ohm), the pull-up code over 18..21.

**Cause.** The kit's FET subcircuits (models_fet.spice of its combined models) draw a threshold
and oxide mismatch of sw_mm / sqrt(l w mult) each; mult is a parameter of the subcircuit, m only
multiplies the instance in ngspice. With m = 4 and mult = 1 the four devices share one draw of a
single device's sigma, twice the sigma of four devices (sqrt(4)); for the comparator's pair that
is an offset sigma of 3.36 mV where the four devices a side give 1.68 mV. A merged extraction of
n fingers likewise drew one finger's mismatch for all n.

**Fix.** Every multi-device instance of tx_replica outside its leg subcircuit is written
mult = N m = N, as tx_sst_half writes its trim units, and merge_parallel.py writes mult = m on
each merged instance (its test checks it). Ten samples again at tt (`signoff sim signoff/tx.toml
replica --corner tt --samples 10 -j 2`): with mult in tx_replica only (2be211e) the pull-up spread
49.988 to 50.624 ohm (sigma 0.223), the pull-down 50.230 to 51.092 ohm (sigma 0.252); with the
merged extraction of tx_sst_half also carrying mult (make extract again), 50.026 to 50.599 ohm
(sigma 0.207) and 50.228 to 51.078 ohm (sigma 0.250), the codes over 19..20 and 17..18. The
pull-down's spread is left mostly by the legs' own mismatch (the replica's and the driver's legs
draw apart) and the comparator's offset, now 1.68 mV. The model's stated comparator offset (model/replica.py OFFSET_SIGMA_V, 3.36 mV) was
taken from the m-only pair and is now twice the pair's sigma; it is kept until the model's
figures that use it are taken again. The leg subcircuit (tx_replica_leg, the driver's leg's copy)
already wrote its trim units with mult.
