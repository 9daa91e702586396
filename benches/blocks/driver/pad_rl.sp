* tx_sst_half block bench (4): the pad's small-signal admittance and single-ended return loss of
* one half, with its trim and base gate nets as drawn and with them held (1 nF each).
* Two halves on separate supplies, en = 1, codes cpu / cpd, all legs on the main tap, m = p static
* high (driving high), then low; each pad biased at its operating point through 50 ohm to vdd/2 with an ac
* source of 1 V in series, and 200 fF of pad (as the channel models carry) on the pad.
* Half 2 has a 1 nF bench capacitor from each of its trim and base gate nets (ptb, pt0..5, ntb,
* nt0..5) to ground: a diagnostic reference in which those nets cannot move, not a circuit.
* Prints, from 10 MHz to 1.5 GHz (10 points a decade): c_pad = Im(Y)/(2 pi f) of the driver alone
* (the 200 fF pad taken out), r_pad = 1/Re(Y), and rl = -20 log10 |(Z - 50)/(Z + 50)| in dB with
* the pad, Z the impedance seen from the 50 ohm source, for both halves (suffix 2: nets held).
* Codes cpu / cpd: integers 0..63 (six bits, bit 0 the half unit), else the deck stops with an
* error. Swap the corner header and the codes on the next lines (the sign-off run's five-bit codes
* tt 10/8, ss 25/25, ff 3/2, doubled: tt 20/16, ss 50/50, ff 6/4; old code k is about new code
* 2k). Run from a run folder outside the repository (relative includes resolve against this
* folder; see README.md): ngspice -b PATH/pad_rl.sp
.include ../../../build/hdr/ss.spice
.include ../../../circuits/tx_sst_half.spice
.param cpu=50 cpd=50
.csparam cpu_chk={cpu}
.csparam cpd_chk={cpd}

vlo lo 0 0
vc0 c0 0 {vdd*(floor(cpu/1)-2*floor(cpu/2))}
vc1 c1 0 {vdd*(floor(cpu/2)-2*floor(cpu/4))}
vc2 c2 0 {vdd*(floor(cpu/4)-2*floor(cpu/8))}
vc3 c3 0 {vdd*(floor(cpu/8)-2*floor(cpu/16))}
vc4 c4 0 {vdd*(floor(cpu/16)-2*floor(cpu/32))}
vc5 c5 0 {vdd*(floor(cpu/32)-2*floor(cpu/64))}
vd0 d0 0 {vdd*(floor(cpd/1)-2*floor(cpd/2))}
vd1 d1 0 {vdd*(floor(cpd/2)-2*floor(cpd/4))}
vd2 d2 0 {vdd*(floor(cpd/4)-2*floor(cpd/8))}
vd3 d3 0 {vdd*(floor(cpd/8)-2*floor(cpd/16))}
vd4 d4 0 {vdd*(floor(cpd/16)-2*floor(cpd/32))}
vd5 d5 0 {vdd*(floor(cpd/32)-2*floor(cpd/64))}
vin in 0 {vdd}
ven en 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
xdut1 in in c0 c1 c2 c3 c4 c5 d0 d1 d2 d3 d4 d5
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ en pad1 vdd1 0 tx_sst_half
xdut2 in in c0 c1 c2 c3 c4 c5 d0 d1 d2 d3 d4 d5
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ en pad2 vdd2 0 tx_sst_half
ch1 xdut2.ptb 0 1n
ch2 xdut2.pt0 0 1n
ch3 xdut2.pt1 0 1n
ch4 xdut2.pt2 0 1n
ch5 xdut2.pt3 0 1n
ch6 xdut2.pt4 0 1n
ch6b xdut2.pt5 0 1n
ch7 xdut2.ntb 0 1n
ch8 xdut2.nt0 0 1n
ch9 xdut2.nt1 0 1n
ch10 xdut2.nt2 0 1n
ch11 xdut2.nt3 0 1n
ch12 xdut2.nt4 0 1n
ch12b xdut2.nt5 0 1n
cpad1 pad1 0 200f
cpad2 pad2 0 200f
vtt1 vtt1 0 dc {vdd/2} ac 1
rtt1 vtt1 pad1 50
vtt2 vtt2 0 dc {vdd/2} ac 1
rtt2 vtt2 pad2 50
.option num_threads=1
.control
set num_threads=1
* the codes must be integers 0..63 (six bits): anything else stops the deck with an error
if cpu_chk < 0 or cpu_chk > 63 or cpu_chk ne floor(cpu_chk) or cpd_chk < 0 or cpd_chk > 63 or cpd_chk ne floor(cpd_chk)
  echo "ERROR: the codes cpu, cpd must be integers 0..63 (six bits); cpu = $&cpu_chk, cpd = $&cpd_chk"
  quit 1
end
set width=220
op
let vdv = v(vdd1)
set vdn = "$&vdv"
foreach vin_v 1 0
alter vin dc = $vin_v * $vdn
echo "RL in=$vin_v (1 = driving high)"
ac dec 10 10e6 1.5e9
let freq = real(frequency)
let w = 2 * pi * freq
* admittance into the pad node (driver and pad), then the driver alone (200 fF taken out)
let y1 = ((v(vtt1) - v(pad1)) / 50) / v(pad1)
let y2 = ((v(vtt2) - v(pad2)) / 50) / v(pad2)
let c_pad1 = imag(y1) / w - 200e-15
let c_pad2 = imag(y2) / w - 200e-15
let r_pad1 = 1 / real(y1)
let r_pad2 = 1 / real(y2)
let z1 = 1 / y1
let z2 = 1 / y2
let rl1 = -20 * log10(abs((z1 - 50) / (z1 + 50)))
let rl2 = -20 * log10(abs((z2 - 50) / (z2 + 50)))
print freq c_pad1 c_pad2 r_pad1 r_pad2 rl1 rl2
end
.endc
.end
