* Return-loss test deck: its wrdata output rl_pads.txt is the good case of tests/test_rl.py, read
* and turned into Z as the rl bench does (two AC runs of current injection, one into each pad).
* Run in this folder: ngspice -b rl_pads.cir
* The pad pair: txp 45 ohm || 200 fF to ground, txn 55 ohm || 300 fF to ground, 1 kohm between
* them: unequal halves, so that mode conversion and a swapped port would show. Two copies of it:
* copy 1 (p1, n1) with 1 A AC pushed into its txp, copy 2 (p2, n2) with 1 A AC into its txn.
rp1 p1 0 45
cp1 p1 0 200f
rn1 n1 0 55
cn1 n1 0 300f
rc1 p1 n1 1k
i1 0 p1 dc 0 ac 1
rp2 p2 0 45
cp2 p2 0 200f
rn2 n2 0 55
cn2 n2 0 300f
rc2 p2 n2 1k
i2 0 n2 dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
ac dec 20 10meg 1.5g
wrdata rl_pads.txt v(p1) v(n1) v(p2) v(n2)
.endc
.end
