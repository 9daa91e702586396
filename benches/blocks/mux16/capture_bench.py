#!/usr/bin/env python3
"""Capture window of tx_mux16to4's input registers, relative to the rising ld edge (ngspice).

What it builds (deck written to the run folder, one corner per call):
  * corner header (build/hdr/CORNER.spice), circuits/tx_clkbuf.spice, tx_div4.spice,
    tx_mux16to4.spice, the kit standard-cell netlist;
  * clock as in the lane: a 750 MHz PULSE (40 ps edges) through sky130_fd_sc_hd__clkinv_4 into
    tx_clkbuf; its y (c0) and yb (c0b) clock tx_div4 and tx_mux16to4; c0 also carries 60 fF of
    MIM for the clock inputs of the two tx_mux4to1 that it drives in the lane;
  * ld loads: five sky130_fd_sc_hd__dfxtp_1 clock pins (the logic) besides tx_mux16to4; each m/p
    output drives the A input of a sky130_fd_sc_hd__nand3_2 (the tx_mux4to1 input);
  * d0..d15: PWL (40 ps edges) through sky130_fd_sc_hd__inv_2 each, 10 fF of MIM wire each. In
    load cycle j the whole word is all ones or all zeros (A_j), and every bit toggles once, to
    NOT A_j, at a time x_j after the rising ld edge of cycle j; A_(j+1) = NOT A_j. x_j steps over a
    grid, one value per load cycle;
  * tx_div4's power-up state by .ic (no uic), separate supplies for the blocks and the bench.

What it measures: in each cycle the load edge is the rising edge of the register bank's local
clock (net ckl of tx_mux16to4) that captures the word, t_cap after the rising ld edge (ld and
the data at vdd/2 at the block's pins). After it, each of the 16 input registers (nets rK_I of
tx_mux16to4, K = 0..3, I = 0..3, holding bit 4K + I) holds either the new value (the toggle was
early enough) or the old one. Pass criteria, per register and per direction of the data (rising
and falling words are judged apart; the directions alternate from cycle to cycle):
  clean: rK_I crosses vdd/2 once if it changes at the load edge (register 0 may: it held the last
       bit of the word before) and not at all if it keeps its value, and it is within 20 % of vdd
       of its rail at the end of the window. The window ends 0.4 ck periods after the load edge,
       or earlier where the ck pin falls below 90 % of vdd: then the masters of the m1 and m3
       retiming flops (on the pins) open onto r0_1 and r3d's source and share charge with them
       (r0_1 dips to about 67 % of vdd at tt and recovers; not judged here). The margin to the
       rail is 20 %, not less, because r0_I settles slowly at ss: the master of its retiming flop
       (3/6 um) hangs on it through the input gate while it is transparent. While ck is high the
       register's slave is transparent too, and a toggle of d couples through the closed input
       gate into the master: rK_I moves by about 12 % of vdd at tt and recovers (not a failure);
  new: clean, the new value, and its clock-to-q (ckl at vdd/2 to rK_I at vdd/2, where it
       changes) at most 10 % above its nominal one (the median over the cycles whose toggle came
       300 ps or more before t_cap);
  old: clean and the old value.
The setup edge x_s is the latest x of the grid up to which every cycle passes 'new' on all 16
registers; the hold edge x_h the earliest x from which every cycle passes 'old'. A word must be
valid from x_s to x_h after the rising ld edge: setup time t_cap - x_s, hold time x_h - t_cap.
Two runs: a coarse grid (50 ps) that finds both edges, then for each direction a fine grid
(--step, 10 ps by default) from one step before its setup edge to one step after its hold edge.

Usage: python3 capture_bench.py CORNER [--run DIR] [--step PS] [--circuits DIR] [--reuse-coarse]
Prints `name = value` lines (times in ps), then PASS, or FAIL with the reason.
Exit status: 0 when both edges were found on the fine grid, 1 when they were not (or a register
never captured), 2 when a simulation failed.
"""
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", "..", ".."))
sys.path.insert(0, REPO)
from benches.blocks import kitpaths  # noqa: E402  (the kit's standard cells under $PDK_ROOT)
from benches.blocks.gridtimes import nearest_s, s as grid_s  # noqa: E402  (source times on the one grid)
sys.path.insert(0, HERE)
from mux16_bench import ic_lines  # noqa: E402  (the .ic lines of tx_div4's power-up state)

VDD = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
T = 4.0 / 3.0 * 1e-9       # ck period
TLD = 4 * T                # ld period
T0 = 1.0e-9                # first falling edge of the PULSE (clkinv_4 output rises)
EDGE = 40e-12
GUESS_LD = {"tt": 0.40e-9, "ss": 0.50e-9, "ff": 0.33e-9}   # PULSE edge to ld rise, first guess
GUESS_INV = 40e-12         # PWL to d at vdd/2 through inv_2, first guess
CIRCUITS = os.path.join(REPO, "circuits")   # --circuits replaces it (trials of a change)


def set_circuits(folder):
    global CIRCUITS
    CIRCUITS = os.path.abspath(folder)


REGS = [(k, i) for k in range(4) for i in range(4)]


def mim(name, node, ff):
    side = (ff / 2.0) ** 0.5   # about 2 fF/um2
    return f"X{name} {node} 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}"


def build_deck(corner, xs, off_ld, off_inv, rundir):
    """xs: toggle offsets after the rising ld edge (s), one per load cycle 1..len(xs); off_ld the
    PULSE edge to ld rise delay, off_inv[rise] the PWL to d delay for rising / falling d."""
    ncyc = len(xs) + 2
    tstop = T0 + ncyc * TLD
    L = [f"* tx_mux16to4 capture-window bench, corner {corner} (generated by capture_bench.py)",
         f".include {os.path.join(REPO, 'build', 'hdr', corner + '.spice')}",
         f".include {os.path.join(CIRCUITS, 'tx_clkbuf.spice')}",
         f".include {os.path.join(CIRCUITS, 'tx_div4.spice')}",
         f".include {os.path.join(CIRCUITS, 'tx_mux16to4.spice')}",
         f".include {kitpaths.stdcells()}",
         "Vclk vddc 0 {vdd}", "Vmux vdds 0 {vdd}", "Vbench vb 0 {vdd}",
         f"Vph ph 0 PULSE({{vdd}} 0 {grid_s(T0)} {grid_s(EDGE)} {grid_s(EDGE)} {grid_s(T / 2 - EDGE)} {grid_s(T)})",
         "Xci ph 0 0 vb vb pha sky130_fd_sc_hd__clkinv_4",
         "Xcb pha ck ckb vddc 0 tx_clkbuf",
         mim("CWmx", "ck", 60.0),
         "xdiv ck ckb ld ldb vddc 0 tx_div4",
         "xmux " + " ".join(f"d{i}" for i in range(16)) + " ld ldb ck ckb m0 m1 m2 m3 p0 p1 p2 p3 vdds 0 tx_mux16to4"]
    for n in ["m0", "m1", "m2", "m3", "p0", "p1", "p2", "p3"]:
        L.append(f"Xl{n} {n} vb vb 0 0 vb vb nl{n} sky130_fd_sc_hd__nand3_2")
    for k in range(5):
        L.append(f"Xlg{k} ld 0 0 0 vb vb qlg{k} sky130_fd_sc_hd__dfxtp_1")
    # A_0 = 0 (all zeros) up to the first toggle; cycle j (1..) toggles at ld rise j + x_j
    level = 0
    pts = [(0.0, 1 - level)]     # the PWL drives an inverter: it carries the complement
    for j, x in enumerate(xs, start=1):
        level = 1 - level
        tt_ = T0 + j * TLD + off_ld + x - off_inv[bool(level)] - EDGE / 2
        pts += [(tt_, pts[-1][1]), (tt_ + EDGE, 1 - level)]
    # the toggles sit at searched offsets (a grid of x, measured delays): each at its nearest tick
    pwl = " ".join("%s %s" % (nearest_s(t), "{vdd}" if v else "0") for t, v in pts)
    L.append(f"Vd dn 0 PWL({pwl})")
    for i in range(16):
        L.append(f"Xdi{i} dn 0 0 vb vb d{i} sky130_fd_sc_hd__inv_2")
        L.append(mim(f"Cdw{i}", f"d{i}", 10.0))
    L.extend(ic_lines("10"))
    vecs = ["v(ld)", "v(ck)", "v(xmux.ckl)"] + [f"v(d{i})" for i in range(16)] + \
           [f"v(xmux.r{k}_{i})" for k, i in REGS]
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
          "option noinit", f"tran 1p {grid_s(tstop)} 0 5p",
          f"wrdata {os.path.join(rundir, 'wave.dat')} " + " ".join(vecs), "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", vecs, tstop


def crossings(t, v, lvl, rising):
    a = v - lvl
    if rising:
        idx = np.where((a[:-1] < 0) & (a[1:] >= 0))[0]
    else:
        idx = np.where((a[:-1] > 0) & (a[1:] <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (a[idx + 1] - a[idx])


def simulate(corner, xs, off_ld, off_inv, rundir, reuse=False):
    os.makedirs(rundir, exist_ok=True)
    deck, vecs, tstop = build_deck(corner, xs, off_ld, off_inv, rundir)
    path = os.path.join(rundir, "bench.sp")
    wav = os.path.join(rundir, "wave.dat")
    if reuse:
        with open(path) as f:
            if f.read() != deck:
                raise RuntimeError(f"{path} is not the deck of this run: it cannot be reused")
    else:
        with open(path, "w") as f:
            f.write(deck)
        if os.path.exists(wav):
            os.remove(wav)
        r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=rundir)
        with open(os.path.join(rundir, "ngspice.log"), "w") as f:
            f.write(r.stdout + r.stderr)
        if r.returncode != 0 or not os.path.exists(wav):
            raise RuntimeError(f"simulation failed, see {os.path.join(rundir, 'ngspice.log')}")
    with open(wav) as f:
        head = f.readline().split()
    dat = np.loadtxt(wav, skiprows=1)
    if dat.ndim != 2 or dat.shape[1] != len(vecs) + 1 or [h.lower() for h in head[1:]] != [v.lower() for v in vecs]:
        raise RuntimeError(f"{wav}: unexpected table ({dat.shape}, header {head[:4]}...)")
    if dat[-1, 0] < tstop * 0.999:
        raise RuntimeError(f"{wav}: the run stopped at {dat[-1, 0]:.3e} s of {tstop:.3e} s")
    return dat[:, 0], {v: dat[:, k + 1] for k, v in enumerate(vecs)}


def analyse(corner, t, W, ncycles):
    """Per load cycle j = 1..ncycles: x_j, t_cap_j, and per register (new?, c2q, glitch)."""
    vdd = VDD[corner]
    h = vdd / 2
    ld_r = crossings(t, W["v(ld)"], h, True)
    ckl_r = crossings(t, W["v(xmux.ckl)"], h, True)
    rows = []
    for j in range(1, ncycles + 1):
        if j >= len(ld_r):
            raise RuntimeError(f"ld rose only {len(ld_r)} times")
        tl = ld_r[j]
        # the first ckl rising edge after ld rises is the load edge (the register bank's clock)
        cap = ckl_r[ckl_r > tl]
        if not len(cap):
            raise RuntimeError(f"no ckl edge after ld rise {j}")
        tc = cap[0]
        new = j % 2                     # A_j = j-1 toggled ... A_0 = 0; the value after cycle j's toggle
        xd = []
        for i in range(16):
            v = W[f"v(d{i})"]
            c = np.concatenate([crossings(t, v, h, True), crossings(t, v, h, False)])
            c = c[(c > tl - 0.5 * TLD) & (c < tl + 0.5 * TLD)]
            if len(c) != 1:
                raise RuntimeError(f"cycle {j}: d{i} crossed vdd/2 {len(c)} times around ld")
            xd.append(c[0] - tl)
        regs = {}
        # the window ends 0.4 T after the edge or where the ck pin falls below 90 % of vdd, if
        # that is earlier: then the masters of the m1/m3 retiming flops (on the pins) begin to
        # open onto r0_1 and r3d's source and share charge with them
        ckpin = W["v(ck)"]
        late = np.where((t > tc + 0.15 * T) & (ckpin < 0.9 * vdd))[0]
        t_ckf = t[late[0]] if len(late) else tc + 0.4 * T
        t_before, t_after = tc - 0.05 * T, min(tc + 0.4 * T, t_ckf)
        m = (t > t_before) & (t < t_after)
        for k, i in REGS:
            v = W[f"v(xmux.r{k}_{i})"]
            before = int(np.interp(t_before, t, v) > h)
            val = int(np.interp(t_after, t, v) > h)
            cr = np.concatenate([crossings(t, v, h, True), crossings(t, v, h, False)])
            cr = cr[(cr > t_before) & (cr < t_after)]
            c2q = (cr[-1] - tc) if (len(cr) == 1 and before != val) else np.nan
            # one crossing of vdd/2 for a register that changes, none for one that keeps its value;
            # either way within 20 % of vdd of its rail at the end of the window
            settled = abs(np.interp(t_after, t, v) - (vdd if val else 0.0)) <= 0.2 * vdd
            clean = settled and (len(cr) == (1 if before != val else 0))
            regs[(k, i)] = dict(new=(val == new), changed=(before != val), c2q=c2q, clean=bool(clean))
        rows.append(dict(j=j, tl=tl, tcap=tc - tl, x=np.mean(xd), xspread=np.ptp(xd), rise=bool(new),
                         regs=regs))
    return rows


def edges(rows, rise):
    """Setup edge x_s and hold edge x_h (s, after the rising ld edge) for data that rises
    (rise = True) or falls, and the nominal clock-to-q of each register for that direction."""
    rows = sorted([r for r in rows if r["rise"] == rise], key=lambda r: r["x"])
    tcap = np.median([r["tcap"] for r in rows])
    early = [r for r in rows if r["x"] <= tcap - 300e-12]
    nom = {}
    for key in REGS:
        c = [r["regs"][key]["c2q"] for r in early if r["regs"][key]["new"] and r["regs"][key]["changed"]]
        if not c or np.any(np.isnan(c)):
            raise RuntimeError(f"register r{key[0]}_{key[1]}: no clean change to the new value in the "
                               "cycles toggled 300 ps or more before the load edge")
        nom[key] = np.median(c)

    def ok_new(g, key):
        if not (g["new"] and g["clean"]):
            return False
        return (not g["changed"]) or g["c2q"] <= 1.1 * nom[key]

    def pass_new(r):
        return all(ok_new(r["regs"][k], k) for k in REGS)

    def pass_old(r):
        return all((not r["regs"][k]["new"]) and r["regs"][k]["clean"] for k in REGS)
    xs = None
    for r in rows:
        if not pass_new(r):
            break
        xs = r["x"]
    xh = None
    for r in reversed(rows):
        if not pass_old(r):
            break
        xh = r["x"]
    # the first failure after the setup edge and the last one before the hold edge
    fail_new = next((r["x"] for r in rows if not pass_new(r)), None)
    fail_old = next((r["x"] for r in reversed(rows) if not pass_old(r)), None)
    return dict(xs=xs, xh=xh, tcap=tcap, nom=nom, fail_new=fail_new, fail_old=fail_old)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", choices=sorted(VDD))
    ap.add_argument("--run", default=None)
    ap.add_argument("--circuits", default=CIRCUITS, help="folder of the cell files (default circuits/)")
    ap.add_argument("--step", type=float, default=10.0, help="fine grid step, ps")
    ap.add_argument("--reuse-coarse", action="store_true",
                    help="analyse the coarse run already in --run instead of simulating it again")
    a = ap.parse_args()
    set_circuits(a.circuits)
    run = a.run or tempfile.mkdtemp(prefix=f"capture_{a.corner}_")   # --run, else a new temporary folder
    try:
        # pass 1: a coarse grid (50 ps), from 600 ps before to 600 ps after a guessed load edge,
        # each x once (the direction alternates from cycle to cycle)
        guess_cap = T - 0.2e-9
        xs1 = list(np.arange(guess_cap - 600e-12, guess_cap + 600e-12 + 1e-15, 50e-12))
        t, W = simulate(a.corner, xs1, GUESS_LD[a.corner], {True: GUESS_INV, False: GUESS_INV},
                        os.path.join(run, "coarse"), reuse=a.reuse_coarse)
        rows1 = analyse(a.corner, t, W, len(xs1))
        c1 = {d: edges(rows1, d) for d in (True, False)}
        for d in (True, False):
            if c1[d]["xs"] is None or c1[d]["xh"] is None or c1[d]["fail_new"] is None:
                print("FAIL: the coarse grid did not find both edges for %s data" % ("rising" if d else "falling"))
                return 1
        # pass 2: for each direction a fine grid from its last passing setup x to its first
        # passing hold x of pass 1 (one step beyond each), the toggles placed with the error
        # that pass 1 measured for that direction (measured x minus planned x) taken out, and
        # two early cycles each for the nominal clock-to-q. Cycle j rises when j is odd.
        err = {d: np.mean([r["x"] - x for r, x in zip(rows1, xs1) if r["rise"] == d]) for d in (True, False)}
        step = a.step * 1e-12
        tcap1 = np.median([r["tcap"] for r in rows1])
        grids = {}
        for d in (True, False):
            lo, hi = c1[d]["xs"] - step, c1[d]["xh"] + step
            grids[d] = [tcap1 - 500e-12, tcap1 - 400e-12] + list(np.arange(lo, hi + 1e-15, step))
        n = max(len(g) for g in grids.values())
        for d in (True, False):
            grids[d] += [tcap1 - 500e-12] * (n - len(grids[d]))
        xs2 = [x for pair in zip(grids[True], grids[False]) for x in pair]
        t, W = simulate(a.corner, xs2, GUESS_LD[a.corner], {d: GUESS_INV + err[d] for d in (True, False)},
                        os.path.join(run, "fine"))
        rows2 = analyse(a.corner, t, W, len(xs2))
        c2 = {d: edges(rows2, d) for d in (True, False)}
    except RuntimeError as err_:
        print(f"capture_bench: {err_}")
        return 2
    ps = 1e12
    print(f"corner = {a.corner}")
    tcaps = [r["tcap"] for r in rows2]
    print(f"load_edge_after_ld_rise_ps_min_max = {min(tcaps) * ps:.1f} {max(tcaps) * ps:.1f}")
    print(f"d_bit_spread_max_ps = {max(r['xspread'] for r in rows2) * ps:.1f}")
    print(f"fine_grid_step_ps = {a.step:.1f}")
    for d, name in ((True, "rising"), (False, "falling")):
        g = grids[d][2:]
        print(f"{name}_fine_grid_planned_ps = {min(g) * ps:.0f}..{max(g) * ps:.0f}")
    bad = False
    for d, name in ((True, "rising"), (False, "falling")):
        e = c2[d]
        nom = e["nom"].values()
        print(f"{name}_register_c2q_nominal_ps_min_max = {min(nom) * ps:.1f} {max(nom) * ps:.1f}")
        if e["xs"] is None or e["xh"] is None:
            print(f"FAIL: the fine grid did not find both edges for {name} data")
            bad = True
            continue
        print(f"{name}_setup_edge_after_ld_rise_ps = {e['xs'] * ps:.1f}")
        print(f"{name}_hold_edge_after_ld_rise_ps = {e['xh'] * ps:.1f}")
        print(f"{name}_setup_time_ps = {(e['tcap'] - e['xs']) * ps:.1f}")
        print(f"{name}_hold_time_ps = {(e['xh'] - e['tcap']) * ps:.1f}")
    if bad:
        return 1
    x_s = min(c2[d]["xs"] for d in (True, False))
    x_h = max(c2[d]["xh"] for d in (True, False))
    print(f"setup_edge_after_ld_rise_ps = {x_s * ps:.1f}")
    print(f"hold_edge_after_ld_rise_ps = {x_h * ps:.1f}")
    print(f"window_ps = {(x_h - x_s) * ps:.1f}")
    # the word launched on the falling ld edge before (half an ld period before the rising edge)
    # must be valid by x_s; the next one, launched on the falling edge after, must not arrive before x_h
    print(f"launch_on_falling_ld_latest_arrival_ps = {(x_s + TLD / 2) * ps:.1f}")
    print(f"launch_on_falling_ld_earliest_arrival_ps = {(x_h - TLD / 2) * ps:.1f}")
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
