* Waveform reader test deck: its wrdata output rc_divider.txt is the reader's good case.
* Run in this folder: ngspice -b rc_divider.cir
* A 1 V step (100 ps edges, starting at 0.2 ns) drives a 1 kohm / 1 kohm divider with 1 pF on the
* mid node: v(b) settles to 0.5 V with tau = 500 ohm * 1 pF = 0.5 ns.
vin a 0 pulse(0 1 0.2n 0.1n 0.1n 5n 10n)
r1 a b 1k
r2 b 0 1k
c1 b 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 0.1n 2n
wrdata rc_divider.txt v(a) v(b)
.endc
.end
