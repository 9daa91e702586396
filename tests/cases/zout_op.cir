* Output impedance test deck, operating point: its wrdata output zout_op.txt is a good case of the
* impedance tests (tests/test_measure.py) and of the operating-point reader (tests/test_wave.py).
* Run in this folder: ngspice -b zout_op.cir
* Two resistive drivers, each into the replica bench's load (rload pad term 50, vterm term 0 vdd/2),
* with the pull-up and the pull-down made unequal so that a swapped side is seen:
*   driving high: 57.5 ohm from vdd = 1.8 V: i = 0.9 / 107.5 A, pad at 0.9 + 50 i;
*   driving low:  45 ohm to ground:          i = -0.9 / 95 A,  pad at 0.9 + 50 i.
vdd vdd 0 1.8
rpu vdd padh 57.5
rloadh padh termh 50
vtermh termh 0 0.9
rpd padl 0 45
rloadl padl terml 50
vterml terml 0 0.9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
wrdata zout_op.txt v(vdd) v(padh) i(vtermh) v(padl) i(vterml)
.endc
.end
