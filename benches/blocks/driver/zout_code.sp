* tx_sst_half block bench (1): static output impedance versus trim code.
* One half, all 32 legs on the main tap (post0..31 = 0), m = p = static input,
* pad into 50 ohm to vdd/2 (the operating point of the impedance rows):
*   zout_pu = (vdd - v_pad) / i_pad driving high, zout_pd = v_pad / i_pad driving low.
* pu = pd = code, code 0..63 (six bits pu0..pu5, bit 0 the half unit; txlane/codes.py). A second, separate leg (tx_sst_half_leg) measures the
* replica condition: the leg alone driving high (low) into 1600 ohm to vss (vdd), i.e. about vdd/2
* across the leg, against the pad condition (1600 ohm to vdd/2, about vdd/4 across the leg).
* print columns: codes, zpu, zpd (half, ohm), zlpu/zlpd (leg, pad condition), zrpu/zrpd (leg, replica
* condition), lin_pu/lin_pd in %.
* zl_* are single-leg impedances (ohm, 1/32 of the half); lin_pu/lin_pd = (zl_rep/zl_pad - 1) in %.
* Swap the corner header on the next line (tt, ss, ff). Run from a run folder outside the repository
* (relative includes resolve against this folder; see README.md): ngspice -b PATH/zout_code.sp
.include ../../../build/hdr/tt.spice
.include ../../../circuits/tx_sst_half.spice

vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 {vdd}
ven en 0 {vdd}
vlo lo 0 0
vpu0 pu0 0 0
vpu1 pu1 0 0
vpu2 pu2 0 0
vpu3 pu3 0 0
vpu4 pu4 0 0
vpu5 pu5 0 0
vhalf mid 0 {vdd/2}
xdut in in pu0 pu1 pu2 pu3 pu4 pu5 pu0 pu1 pu2 pu3 pu4 pu5
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ en pad vdd vss tx_sst_half
rload pad mid 50
* trim gate nets of the half reused by the single legs (the gates are static)
xlpad in in lo xdut.ptb xdut.pt0 xdut.pt1 xdut.pt2 xdut.pt3 xdut.pt4 xdut.pt5
+ xdut.ntb xdut.nt0 xdut.nt1 xdut.nt2 xdut.nt3 xdut.nt4 xdut.nt5 opad vdd vss tx_sst_half_leg
rlpad opad mid 1600
xlrep in in lo xdut.ptb xdut.pt0 xdut.pt1 xdut.pt2 xdut.pt3 xdut.pt4 xdut.pt5
+ xdut.ntb xdut.nt0 xdut.nt1 xdut.nt2 xdut.nt3 xdut.nt4 xdut.nt5 orep vdd vss tx_sst_half_leg
vrt rt 0 0
rlrep orep rt 1600

.option num_threads=1
.control
set num_threads=1
let vd = 0
let codes = vector(64)
let zpu = vector(64)
let zpd = vector(64)
let zlpu = vector(64)
let zlpd = vector(64)
let zrpu = vector(64)
let zrpd = vector(64)
let k = 0
op
let vd = v(vdd)
while k < 64
  let b0 = k % 2
  let b1 = floor(k / 2) % 2
  let b2 = floor(k / 4) % 2
  let b3 = floor(k / 8) % 2
  let b4 = floor(k / 16) % 2
  let b5 = floor(k / 32) % 2
  alter vpu0 dc = $&b0 * $&vd
  alter vpu1 dc = $&b1 * $&vd
  alter vpu2 dc = $&b2 * $&vd
  alter vpu3 dc = $&b3 * $&vd
  alter vpu4 dc = $&b4 * $&vd
  alter vpu5 dc = $&b5 * $&vd
  * drive high (replica: 1600 ohm to vss)
  alter vin dc = $&vd
  alter vrt dc = 0
  op
  let ip = (v(pad) - v(mid)) / 50
  let zpu[k] = (v(vdd) - v(pad)) / ip
  let zlpu[k] = (v(vdd) - v(opad)) / ((v(opad) - v(mid)) / 1600)
  let zrpu[k] = (v(vdd) - v(orep)) / (v(orep) / 1600)
  * drive low (replica: 1600 ohm to vdd)
  alter vin dc = 0
  alter vrt dc = $&vd
  op
  let ip = (v(mid) - v(pad)) / 50
  let zpd[k] = v(pad) / ip
  let zlpd[k] = v(opad) / ((v(mid) - v(opad)) / 1600)
  let zrpd[k] = v(orep) / ((v(vdd) - v(orep)) / 1600)
  let codes[k] = k
  let k = k + 1
end
let lin_pu = (zrpu / zlpu - 1) * 100
let lin_pd = (zrpd / zlpd - 1) * 100
set width=200
print codes zpu zpd zlpu zrpu lin_pu zlpd zrpd lin_pd
.endc
.end
