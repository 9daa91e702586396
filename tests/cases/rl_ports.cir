* Return-loss test deck, 50 ohm ports: its wrdata output rl_ports.txt is a good case of
* tests/test_rl.py, read and turned into S as a bench with 50 ohm ports does.
* Run in this folder: ngspice -b rl_ports.cir
* The pad pair of rl_pads.cir (txp 45 ohm || 200 fF, txn 55 ohm || 300 fF, 1 kohm between them),
* each pad through 50 ohm to its port's source (0.9 V DC, the bias a port may carry), twice:
* copy 1 (p1, n1) with 1 V AC on the txp port's source, copy 2 (p2, n2) on the txn port's.
rp1 p1 0 45
cp1 p1 0 200f
rn1 n1 0 55
cn1 n1 0 300f
rc1 p1 n1 1k
rsp1 p1 sp1 50
vsp1 sp1 0 dc 0.9 ac 1
rsn1 n1 sn1 50
vsn1 sn1 0 dc 0.9 ac 0
rp2 p2 0 45
cp2 p2 0 200f
rn2 n2 0 55
cn2 n2 0 300f
rc2 p2 n2 1k
rsp2 p2 sp2 50
vsp2 sp2 0 dc 0.9 ac 0
rsn2 n2 sn2 50
vsn2 sn2 0 dc 0.9 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
ac lin 150 10meg 1.5g
wrdata rl_ports.txt v(p1) v(n1) v(p2) v(n2)
.endc
.end
