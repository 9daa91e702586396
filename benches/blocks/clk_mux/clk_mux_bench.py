#!/usr/bin/env python3
"""Block bench for tx_clkbuf and tx_mux4to1 (schematic, one corner per call).

Four 750 MHz bench phases (PULSE, 50 ps edges, phase k delayed by k UI) go through
sky130_fd_sc_hd__clkinv_4 into four tx_clkbuf; their y outputs clock a tx_mux4to1 (the device
under test) and a second tx_mux4to1 (the post mux of the lane, as clock load). a0..a3 come from
PWL sources through sky130_fd_sc_hd__inv_2, each changing in the middle of the window two windows
before its own. A PRBS7 stream (x^7 + x^6 + 1) is split over the four streams. Loads:
  mux y : inverter of kit devices (wn 2.4, wp 5.6, about 10 fF of gate, the tx_predrv input) plus
          a 10 fF MIM wire load; mux yb: 5 fF MIM.
  clkbuf y and yb: the lane's own neighbours. Phase 0 clocks tx_mux16to4 (ck = c0, ckb = c0b;
          d0..d15 held static, its ld/ldb from tx_div4) and tx_div4 (ck/ckb, power-up state set by
          the .ic lines of its file), and every clock net carries the route capacitor and the
          dummy gate loads (tx_clkdummy) that circuits/tx_lane.spice places on it: those cards are
          read from tx_lane.spice itself (lane_clock_loads), so that the bench loads each phase as
          the lane does.
Bench sources (standard cells, load inverter, second mux, tx_mux16to4, tx_div4, the dummies) have
their own supplies; Vck feeds the four clkbufs and Vmx the mux under test, which is the energy
counted.

Window figures: tie_window<i>_ps, the mean time-interval error of the crossings that start window i;
dcd_window<i>_ps, that of its rising bits less that of its falling ones; c0_lag_ps, phase 0's
rising vdd/2 crossings against the mean of the other three phases' (each less its k UI; positive:
phase 0 late); c<k>_high_ps, each phase's high time.

usage: clk_mux_bench.py CORNER [--bits N] [--workdir DIR] [--header FILE]
Prints `name = value` figures; exits non-zero when the simulation or a check fails.
"""
import argparse, json, os, subprocess, sys, tempfile
from pathlib import Path
import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from txlane.lanetop import clock_load_cards  # noqa: E402
from benches.blocks import kitpaths  # noqa: E402  (the kit's standard cells under $PDK_ROOT)
from benches.blocks.gridtimes import ps  # noqa: E402  (source times on the one grid, in full)
VDD = {'tt': 1.8, 'ss': 1.71, 'ff': 1.89}
UI = 1000.0 / 3          # ps
T = 4 * UI
TD0 = 300.0              # first falling edge of the phase-0 pulse (clkinv_4 output rises)
DCLK = {'tt': 200.0, 'ss': 260.0, 'ff': 160.0}   # approx. pulse -> clkbuf y delay (data timing only)
PH = ['c0', 'c90', 'c180', 'c270']


def prbs7(n, seed=0x7F):
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        out.append(b)
        s = ((s << 1) | b) & 0x7F
    return out


def mim(name, node, ff):
    side = (ff / 2.0) ** 0.5          # 2 fF/um2 nominal
    return f'{name} {node} 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}'


def lane_clock_loads(supply='vdd_ld'):
    """The cards of the lane top that load its clock nets (route capacitors and tx_clkdummy,
    txlane.lanetop), with the lane's supplies renamed for the bench (vss -> 0, vdds -> supply)."""
    return [' '.join([words[0] + 'L'] + words[1:])
            for _, words in clock_load_cards(rename={'vss': '0', 'vdds': supply})]


def make_deck(corner, header, bits, datfile):
    c_rise0 = TD0 + DCLK[corner]
    nb = len(bits)
    tstop = c_rise0 + (nb // 4 + 1) * T
    L = [f'* tx_clkbuf + tx_mux4to1 block bench, corner {corner}',
         f'.include {header}', f'.include {kitpaths.stdcells()}',
         f'.include {ROOT / "circuits" / "tx_clkbuf.spice"}',
         f'.include {ROOT / "circuits" / "tx_mux4to1.spice"}',
         f'.include {ROOT / "circuits" / "tx_mux16to4.spice"}',
         f'.include {ROOT / "circuits" / "tx_div4.spice"}',
         f'.include {ROOT / "circuits" / "tx_clkdummy.spice"}',
         'Vck vdd_ck 0 {vdd}', 'Vmx vdd_mx 0 {vdd}', 'Vld vdd_ld 0 {vdd}', 'Vb vb 0 {vdd}']
    PW = T / 2 - 50
    for k in range(4):
        L.append(f'Vp{k} p{k} 0 PULSE({{vdd}} 0 {ps(TD0 + k * UI)} {ps(50)} {ps(50)} {ps(PW)} {ps(T)})')
        L.append(f'Xs{k} p{k} 0 0 vb vb ca{k} sky130_fd_sc_hd__clkinv_4')
        L.append(f'Xcb{k} ca{k} {PH[k]} {PH[k]}b vdd_ck 0 tx_clkbuf')
    # phase 0's real neighbours, and the lane's route and dummy loads on every clock net
    L.append('Xdiv c0 c0b ld ldb vdd_ld 0 tx_div4')
    L.append('.ic v(xdiv.q1)={vdd} v(xdiv.q1n)=0 v(xdiv.q2)=0 v(xdiv.q2n)={vdd}')
    L.append('.ic v(xdiv.m1)={vdd} v(xdiv.m1n)=0 v(xdiv.m2)={vdd} v(xdiv.m2n)=0')
    L.append('Xm16 ' + ' '.join(['0', 'vb'] * 8) + ' ld ldb c0 c0b q0 q1 q2 q3 r0 r1 r2 r3 vdd_ld 0 tx_mux16to4')
    L += lane_clock_loads()
    for i in range(4):                       # bit 4k+i: ai changes at c_rise0 + kT + (i - 1.5) UI
        pts, prev = [], None
        for k in range(nb // 4):
            lvl = '0' if bits[4 * k + i] else '{vdd}'      # inverted: inv_2 restores the bit
            t = c_rise0 + k * T + (i - 1.5) * UI
            if prev is None:
                pts.append(f'0 {lvl}')
            elif lvl != prev:
                pts.append(f'{ps(t - 25)} {prev} {ps(t + 25)} {lvl}')
            prev = lvl
        L.append(f'Vd{i} dn{i} 0 PWL({" ".join(pts)})')
        L.append(f'Xd{i} dn{i} 0 0 vb vb a{i} sky130_fd_sc_hd__inv_2')
    L.append('Xdut a0 a1 a2 a3 c0 c90 c180 c270 y yb vdd_mx 0 tx_mux4to1')
    L.append('Xmx2 a1 a2 a3 a0 c0 c90 c180 c270 y2 yb2 vdd_ld 0 tx_mux4to1')
    L.append('XLn yl y 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38')
    L.append('XLp yl y vdd_ld vdd_ld sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78')
    L.append(mim('XCw', 'y', 10.0))
    L.append(mim('XCwb', 'yb', 5.0))
    L.append(mim('XCy2', 'y2', 20.0))
    L += [f'.tran 1p {ps(tstop)}', '.control', 'set num_threads=1', 'option maxstep=2p', 'run',
          f'wrdata {datfile} v(y) v(yb) v(c0) v(c90) v(c180) v(c270) i(Vck) i(Vmx) v(c0b)',
          '.endc', '.end']
    return '\n'.join(L) + '\n'


def cross(t, x, lvl, kind):
    s = x - lvl
    if kind == 'r':
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def analyse(datfile, bits, V):
    raw = np.loadtxt(datfile)
    if raw.ndim != 2 or raw.shape[1] != 18:
        raise ValueError(f'{datfile}: unexpected shape {raw.shape}')
    t = raw[:, 0]
    names = ['y', 'yb', 'c0', 'c90', 'c180', 'c270', 'ick', 'imx', 'c0b']
    S = {n: raw[:, 2 * k + 1] for k, n in enumerate(names)}
    ui = UI * 1e-12
    h = V / 2
    cr = {c: cross(t, S[c], h, 'r') for c in PH}
    cf = {c: cross(t, S[c], h, 'f') for c in PH}
    boundary = lambda n: cr[PH[n % 4]][n // 4]     # rising edge of c(i) starts bit n = 4k+i

    def end_edge(n):                               # falling c(i-2) edge that ends window i-1
        c = PH[(n - 2) % 4]
        return cf[c][np.argmin(abs(cf[c] - boundary(n)))]
    N0 = 8
    N1 = N0 + ((len(bits) - 16) // 4) * 4
    if N1 - N0 < 16 or t[-1] < boundary(N1 - 1) + ui:
        raise ValueError('waveform too short')
    yr, yf = cross(t, S['y'], h, 'r'), cross(t, S['y'], h, 'f')
    rec = []
    for n in range(N0, N1):
        if bits[n] != bits[n - 1]:
            b = boundary(n)
            if bits[n]:
                tc = yr[np.argmin(abs(yr - b - 0.15e-9))]; rec.append((n, 'r', tc, b))
            else:
                tc = yf[np.argmin(abs(yf - b - 0.15e-9))]; rec.append((n, 'f', tc, end_edge(n)))
    n_arr = np.array([r[0] for r in rec]); kinds = np.array([r[1] for r in rec])
    tcx = np.array([r[2] for r in rec]); tclk = np.array([r[3] for r in rec])
    d = tcx - tclk
    off = np.mean(tcx - n_arr * ui)
    tie = tcx - n_arr * ui - off
    errors = sum(((np.interp(off + (n + 0.5) * ui, t, S['y']) > h) != bool(bits[n])) for n in range(N0, N1))
    dip = bump = 0.0
    for n in range(N0, N1):
        if bits[n] == bits[n - 1]:
            b = off + n * ui
            m = (t > b - 0.4 * ui) & (t < b + 0.4 * ui)
            if bits[n]:
                dip = max(dip, (V - S['y'][m].min()) / V * 100)
            else:
                bump = max(bump, S['y'][m].max() / V * 100)

    def pair(a, bb):
        j = np.searchsorted(bb, a); ok = j < len(bb)
        return (bb[j[ok]] - a[ok])
    tr = pair(cross(t, S['y'], 0.2 * V, 'r'), cross(t, S['y'], 0.8 * V, 'r')); tr = tr[tr < ui]
    tf = pair(cross(t, S['y'], 0.8 * V, 'f'), cross(t, S['y'], 0.2 * V, 'f')); tf = tf[tf < ui]
    ybr, ybf = cross(t, S['yb'], h, 'r'), cross(t, S['yb'], h, 'f')
    sk = [ybf[np.argmin(abs(ybf - x))] - x for x in yr] + [ybr[np.argmin(abs(ybr - x))] - x for x in yf]
    t0, t1 = boundary(N0), boundary(N1)
    m = (t >= t0) & (t <= t1)
    e_ck = -np.trapezoid(S['ick'][m], t[m]) * V / (N1 - N0)
    e_mx = -np.trapezoid(S['imx'][m], t[m]) * V / (N1 - N0)
    duty = [np.mean([(cf[c][cf[c] > r][0] - r) / (4 * ui) for r in cr[c][2:-2]]) * 100 for c in PH]
    c0br, c0bf = cross(t, S['c0b'], h, 'r'), cross(t, S['c0b'], h, 'f')
    cksk = [c0bf[np.argmin(abs(c0bf - x))] - x for x in cr['c0'][2:-2]] + \
           [c0br[np.argmin(abs(c0br - x))] - x for x in cf['c0'][2:-2]]
    ps = 1e12
    F = dict(bits_checked=N1 - N0, bit_errors=int(errors), transitions=len(rec),
             clk_to_out_rise_ps=d[kinds == 'r'].mean() * ps, clk_to_out_fall_ps=d[kinds == 'f'].mean() * ps,
             clk_to_out_max_ps=d.max() * ps, clk_to_out_min_ps=d.min() * ps,
             jitter_pp_ps=np.ptp(tie) * ps, jitter_rms_ps=np.std(tie) * ps,
             duty_distortion_ps=(tie[kinds == 'r'].mean() - tie[kinds == 'f'].mean()) * ps,
             rise_20_80_ps=np.mean(tr) * ps, fall_20_80_ps=np.mean(tf) * ps,
             glitch_dip_11_pct=dip, glitch_bump_00_pct=bump,
             y_yb_skew_min_ps=min(sk) * ps, y_yb_skew_max_ps=max(sk) * ps,
             energy_clkbuf4_pj_per_bit=e_ck * 1e12, energy_mux_pj_per_bit=e_mx * 1e12,
             energy_total_pj_per_bit=(e_ck + e_mx) * 1e12,
             clk_duty_min_pct=min(duty), clk_duty_max_pct=max(duty),
             c0_c0b_skew_min_ps=min(cksk) * ps, c0_c0b_skew_max_ps=max(cksk) * ps)
    for w in range(4):
        sel = (n_arr % 4) == w
        F[f'tie_window{w}_ps'] = tie[sel].mean() * ps if sel.any() else float('nan')
    for w in range(4):                             # rising minus falling bits of window w
        r, f = ((n_arr % 4) == w) & (kinds == 'r'), ((n_arr % 4) == w) & (kinds == 'f')
        F[f'dcd_window{w}_ps'] = (tie[r].mean() - tie[f].mean()) * ps if r.any() and f.any() else float('nan')
    # phase 0 against the other three: mean rising vdd/2 crossing of each phase less k UI
    # (positive: phase 0 late), and each phase's high time
    T4 = 4 * ui
    off = [np.mean((cr[c][2:-2] - k * ui - cr['c0'][0] + T4 / 2) % T4 - T4 / 2) for k, c in enumerate(PH)]
    F['c0_lag_ps'] = (off[0] - np.mean(off[1:])) * ps
    for k, c in enumerate(PH):
        F[f'{c}_high_ps'] = np.mean([cf[c][cf[c] > r][0] - r for r in cr[c][2:-2]]) * ps
    return F


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('corner', choices=sorted(VDD))
    ap.add_argument('--bits', type=int, default=8 + 254 + 8)
    ap.add_argument('--workdir', default=None)
    ap.add_argument('--header', default=None)
    a = ap.parse_args()
    header = a.header or str(ROOT / 'build' / 'hdr' / f'{a.corner}.spice')
    wd = Path(a.workdir or tempfile.mkdtemp(prefix='clk_mux_'))
    wd.mkdir(parents=True, exist_ok=True)
    (wd / '.spiceinit').write_text('set ngbehavior=hsa\nset ng_nomodcheck\n')
    bits = ([1, 0, 1, 0, 1, 1, 0, 0] + prbs7(254) + prbs7(8))[:a.bits]
    deck = wd / f'clk_mux_{a.corner}.sp'
    dat = f'clk_mux_{a.corner}.dat'
    deck.write_text(make_deck(a.corner, header, bits, dat))
    r = subprocess.run(['ngspice', '-b', deck.name], cwd=wd, capture_output=True, text=True)
    (wd / f'clk_mux_{a.corner}.log').write_text(r.stdout + r.stderr)
    if r.returncode != 0 or 'Error' in r.stdout + r.stderr or not (wd / dat).exists():
        print('simulation failed, see', wd / f'clk_mux_{a.corner}.log', file=sys.stderr)
        return 1
    F = analyse(wd / dat, bits, VDD[a.corner])
    print(f'corner = {a.corner}')
    for k, v in F.items():
        print(f'{k} = {v:.3f}' if isinstance(v, float) else f'{k} = {v}')
    json.dump(F, open(wd / f'clk_mux_{a.corner}.json', 'w'), indent=1)
    return 0 if F['bit_errors'] == 0 else 2


if __name__ == '__main__':
    sys.exit(main())
