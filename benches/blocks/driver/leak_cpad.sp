* tx_sst_half block bench (3): en = 0 leakage, and the pad-side capacitance of one half.
* Part A (en = 0): pu = pd = 63 (all six trim inputs high: en must still turn every trim device off),
* m = p = high, then low; the pad forced by a source to 0, vdd/2 and vdd. Prints the pad current
* (ipad, A: ngspice i(vpad), positive from the pad into the forcing source) and the current drawn
* from vdd in each case.
* Part B (en = 1, codes cpu/cpd (integers 0..63, else the deck stops with an error), m = p static high or low, pad biased at its operating point
* through 50 ohm to vdd/2): small-signal admittance at the pad at 0.5, 1, 1.5, 2 and 2.5 GHz;
* c_pad = Im(Y)/(2 pi f), r_pad = 1/Re(Y) (the driver's own output impedance).
* Swap the corner header on the next line (tt, ss, ff). Run from a run folder outside the repository
* (relative includes resolve against this folder; see README.md): ngspice -b PATH/leak_cpad.sp
.include ../../../build/hdr/tt.spice
.include ../../../circuits/tx_sst_half.spice
* cpu / cpd: the five-bit codes 10 / 9 of the runs in README.md, doubled (old code k is about new
* code 2k)
.param cpu=20 cpd=18
.csparam cpu_chk={cpu}
.csparam cpd_chk={cpd}

vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 {vdd}
ven en 0 0
vlo lo 0 0
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}
vc5 c5 0 {vdd}
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 {vdd}
vd5 d5 0 {vdd}
xdut in in c0 c1 c2 c3 c4 c5 d0 d1 d2 d3 d4 d5
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ en pad vdd vss tx_sst_half
* part A: the pad forced by vpad
vpad pad 0 0
* part B: a second half on its own supply vdd2, en = 1, codes cpu/cpd, pad2 through 50 ohm to vdd/2 (ac source in series)
vc20 c20 0 {vdd*(floor(cpu/1)-2*floor(cpu/2))}
vc21 c21 0 {vdd*(floor(cpu/2)-2*floor(cpu/4))}
vc22 c22 0 {vdd*(floor(cpu/4)-2*floor(cpu/8))}
vc23 c23 0 {vdd*(floor(cpu/8)-2*floor(cpu/16))}
vc24 c24 0 {vdd*(floor(cpu/16)-2*floor(cpu/32))}
vc25 c25 0 {vdd*(floor(cpu/32)-2*floor(cpu/64))}
vd20 d20 0 {vdd*(floor(cpd/1)-2*floor(cpd/2))}
vd21 d21 0 {vdd*(floor(cpd/2)-2*floor(cpd/4))}
vd22 d22 0 {vdd*(floor(cpd/4)-2*floor(cpd/8))}
vd23 d23 0 {vdd*(floor(cpd/8)-2*floor(cpd/16))}
vd24 d24 0 {vdd*(floor(cpd/16)-2*floor(cpd/32))}
vd25 d25 0 {vdd*(floor(cpd/32)-2*floor(cpd/64))}
vin2 in2 0 {vdd}
ven2 en2 0 {vdd}
xdut2 in2 in2 c20 c21 c22 c23 c24 c25 d20 d21 d22 d23 d24 d25
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ en2 pad2 vdd2 vss tx_sst_half
vdd2 vdd2 0 {vdd}
vtt vtt 0 dc {vdd/2} ac 1
rtt vtt pad2 50
.option num_threads=1
.control
set num_threads=1
* the codes must be integers 0..63 (six bits): anything else stops the deck with an error
if cpu_chk < 0 or cpu_chk > 63 or cpu_chk ne floor(cpu_chk) or cpd_chk < 0 or cpd_chk > 63 or cpd_chk ne floor(cpd_chk)
  echo "ERROR: the codes cpu, cpd must be integers 0..63 (six bits); cpu = $&cpu_chk, cpd = $&cpd_chk"
  quit 1
end
set width=200
op
let vdv = v(vdd)
set vdn = "$&vdv"
echo "PART A: en = 0 leakage (ipad: from the pad into the forcing source; isup: drawn from vdd)"
foreach vin_v 1 0
  foreach vp 0 0.5 1
    alter vin dc = $vin_v * $vdn
    alter vpad dc = $vp * $vdn
    op
    let ipad = i(vpad)
    let isup = -i(vdd)
    echo "LEAK in=$vin_v vpad/vdd=$vp ipad=$&ipad isup=$&isup"
  end
end
echo "PART B: en = 1, pad admittance at the operating point"
foreach vin2_v 1 0
  alter vin2 dc = $vin2_v * $vdn
  ac lin 5 0.5e9 2.5e9
  let ipad2 = (v(vtt) - v(pad2)) / 50
  let y = ipad2 / v(pad2)
  let cpad = imag(y) / (2 * pi * real(frequency))
  let rpad = 1 / real(y)
  let freq = real(frequency)
  echo "CPAD in2=$vin2_v (1 = driving high)"
  print freq cpad rpad
end
.endc
.end
