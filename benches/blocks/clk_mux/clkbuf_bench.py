#!/usr/bin/env python3
"""Standalone bench for tx_clkbuf (schematic, one corner per call).

One 750 MHz phase (PULSE, 50 ps edges, 50 % duty) drives sky130_fd_sc_hd__clkinv_4 (own supply)
into tx_clkbuf a; y and yb are loaded with MIM capacitors (--cy, --cyb in fF). A 0 V source in
series with a gives the charge drawn by a over one rising edge (clock load, fF = Q / vdd).
Prints `name = value`: delays a->y, y/yb skew on both edges, duty of y and of a, 20-80 % edges of
y, input capacitance of a, mean supply power.

usage: clkbuf_bench.py CORNER [--cy 150] [--cyb 150] [--workdir DIR] [--header FILE]
"""
import argparse, re, subprocess, sys, tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from benches.blocks import kitpaths  # noqa: E402  (the kit's standard cells under $PDK_ROOT)
from benches.blocks.gridtimes import ps  # noqa: E402  (source times on the one grid, in full)
VDD = {'tt': 1.8, 'ss': 1.71, 'ff': 1.89}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('corner', choices=sorted(VDD))
    ap.add_argument('--cy', type=float, default=150.0)
    ap.add_argument('--cyb', type=float, default=150.0)
    ap.add_argument('--workdir', default=None)
    ap.add_argument('--header', default=None)
    a = ap.parse_args()
    V = VDD[a.corner]; h = V / 2
    T = 4000.0 / 3; PW = T / 2 - 50
    header = a.header or str(ROOT / 'build' / 'hdr' / f'{a.corner}.spice')
    wd = Path(a.workdir or tempfile.mkdtemp(prefix='clkbuf_'))
    wd.mkdir(parents=True, exist_ok=True)
    (wd / '.spiceinit').write_text('set ngbehavior=hsa\nset ng_nomodcheck\n')
    sy, syb = (a.cy / 2) ** 0.5, (a.cyb / 2) ** 0.5
    meas = [('tar', 'a', h, 'rise=4'), ('taf', 'a', h, 'fall=4'), ('tar2', 'a', h, 'rise=5'),
            ('tyr', 'y', h, 'rise=4'), ('tyf', 'y', h, 'fall=4'), ('tyr2', 'y', h, 'rise=5'),
            ('tbf', 'yb', h, 'fall=4'), ('tbr', 'yb', h, 'rise=4'),
            ('y20', 'y', 0.2 * V, 'rise=4'), ('y80', 'y', 0.8 * V, 'rise=4'),
            ('y80f', 'y', 0.8 * V, 'fall=4'), ('y20f', 'y', 0.2 * V, 'fall=4')]
    deck = [f'* tx_clkbuf standalone bench, corner {a.corner}', f'.include {header}',
            f'.include {kitpaths.stdcells()}', f'.include {ROOT / "circuits" / "tx_clkbuf.spice"}',
            'Vdd vdd 0 {vdd}', 'Vb vb 0 {vdd}',
            f'Vp p 0 PULSE({{vdd}} 0 {ps(200)} {ps(50)} {ps(50)} {ps(PW)} {ps(T)})',
            'Xsrc p 0 0 vb vb ai sky130_fd_sc_hd__clkinv_4', 'Vmeas ai a 0',
            'Xdut a y yb vdd 0 tx_clkbuf',
            f'XCy y 0 sky130_fd_pr__cap_mim_m3_1 w={sy:.3f} l={sy:.3f}',
            f'XCyb yb 0 sky130_fd_pr__cap_mim_m3_1 w={syb:.3f} l={syb:.3f}',
            '.tran 1p 7n', '.control', 'set num_threads=1', 'run']
    deck += [f'meas tran {n} when v({v})={lv:.4f} {e}' for n, v, lv, e in meas]
    deck += ['meas tran qa integ i(Vmeas) from=tar-150p to=tar+300p',
             'meas tran idd avg i(Vdd) from=tar to=tar2', '.endc', '.end']
    f = wd / f'clkbuf_{a.corner}.sp'
    f.write_text('\n'.join(deck) + '\n')
    r = subprocess.run(['ngspice', '-b', f.name], cwd=wd, capture_output=True, text=True)
    v = {k: float(x) for k, x in re.findall(r'^(\w+)\s+=\s+([-\d.e+]+)', r.stdout, re.M)}
    need = [m[0] for m in meas] + ['qa', 'idd']
    if r.returncode != 0 or any(k not in v for k in need):
        print(r.stdout[-2000:], r.stderr[-2000:], file=sys.stderr)
        return 1
    ps = 1e12
    F = dict(delay_a_y_rise_ps=(v['tyr'] - v['tar']) * ps, delay_a_y_fall_ps=(v['tyf'] - v['taf']) * ps,
             skew_yb_fall_y_rise_ps=(v['tbf'] - v['tyr']) * ps, skew_yb_rise_y_fall_ps=(v['tbr'] - v['tyf']) * ps,
             duty_y_pct=(v['tyf'] - v['tyr']) / (v['tyr2'] - v['tyr']) * 100,
             duty_a_pct=(v['taf'] - v['tar']) / (v['tar2'] - v['tar']) * 100,
             y_rise_20_80_ps=(v['y80'] - v['y20']) * ps, y_fall_20_80_ps=(v['y20f'] - v['y80f']) * ps,
             cin_a_ff=v['qa'] / V * 1e15, power_mw=-v['idd'] * V * 1e3)
    print(f'corner = {a.corner}\ncy_ff = {a.cy}\ncyb_ff = {a.cyb}')
    for k, x in F.items():
        print(f'{k} = {x:.3f}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
