#!/usr/bin/env python3
"""Replica bench: the impedance calibration search on transistors, then the driver's impedance.

The script runs the search that the calibration logic runs, with every decision taken by the
tx_replica comparator in a transient simulation:

1. pull-up search (cal_pd = 0): successive approximation on pu4..pu0, MSB first. Each trial sets
   its bit; cmp_out = 1 means the rext level is above vdd/2, the pull-up is too strong, and the
   bit is cleared.
2. pull-down search (cal_pd = 1) against the calibrated pull-up: cmp_out = 1 means the pull-down
   node is still above vdd/2, the pull-down is too weak, and the bit is kept.

Then tx_sst_half (all post = 0, en = 1, m = p) at the codes found drives a 50 ohm load to vdd/2,
high and then low, and the single-ended output impedance is taken at that operating point.

Every run uses the same deck text (replica_deck.spice) except for the 0/1 values of the code
bits, cal_pd and the driver's data level, so the header's `.option seed` gives every run of one
mismatch sample the same random draw; the script checks this by repeating its first run.

Inputs (environment): SIGNOFF_HEADER (models, .temp, .param vdd, seed), SIGNOFF_NETLIST (the
cells' subcircuits: tx_replica, tx_sst_half and the kit standard cells the deck uses),
SIGNOFF_DIR (work folder). Output: four `name = value` lines on stdout and
$SIGNOFF_DIR/replica_result.json with the codes and every decision. Exits non-zero when a
simulation fails or an output can't be parsed.
"""
import json
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
TEMPLATE = os.path.join(HERE, "replica_deck.spice")
NBITS = 5
# Cells the deck instantiates; the netlist must define them.
NEEDED_CELLS = ("tx_replica", "tx_sst_half", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2")
# Timing of the deck's cmp_clk (must match replica_deck.spice).
CLK_RISES = (0.3e-9,)       # rising edge of cmp_clk at the source (one decision per run)
READ_TIMES = (3.45e-9,)      # cmp_out is read at the end of that 3.2 ns period
T_STOP = 3.5e-9
COLUMNS = ("time", "v(cmp_clk)", "v(cmp_out)", "v(rext)", "v(xrep.pdn)", "v(xrep.ref)",
           "v(xrep.inp)", "v(xrep.outm)", "v(xrep.outp)", "v(pad)", "i(vterm)", "v(vdd)")
DRIVER_COLUMNS = ("v(pad)", "i(vterm)")   # vectors of the driver section, absent without it


class BenchError(RuntimeError):
    """A simulation failed or its output could not be used."""


def output_impedance(vdd, v_pad, i_pad, driving_high):
    """Single-ended output impedance of the driver at its operating point (ohm).

    vdd: supply (V); v_pad: pad voltage (V); i_pad: magnitude of the pad current (A), which
    flows out of the pad into the load when driving high and into the pad when driving low.
    Driving high the pull-up carries it across vdd - v_pad; driving low the pull-down across v_pad.
    """
    if not i_pad > 0.0:
        raise ValueError(f"pad current must be positive, got {i_pad!r}")
    drop = (vdd - v_pad) if driving_high else v_pad
    if not drop > 0.0:
        raise ValueError(f"voltage across the conducting side must be positive, got {drop!r}")
    return drop / i_pad


def env_path(name, must_exist=True):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"environment variable {name} is not set (the sign-off tool sets it)")
    if must_exist and not os.path.exists(value):
        raise BenchError(f"{name} = {value} does not exist")
    return value


def check_netlist(path):
    text = open(path).read().lower()
    missing = [c for c in NEEDED_CELLS
               if not re.search(r"^\s*\.subckt\s+" + re.escape(c.lower()) + r"\s", text, re.M)]
    if missing:
        raise BenchError(f"netlist {path} does not define: {', '.join(missing)}")


def bits(code):
    return [(code >> k) & 1 for k in range(NBITS)]


def header_vdd(header):
    """The supply that the header sets (.param vdd=...); the deck's sources use it."""
    m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", open(header).read(), re.M | re.I)
    if not m:
        raise BenchError(f"header {header} sets no .param vdd")
    return float(m.group(1))


class Bench:
    """One ngspice session (pipe mode) holding the whole deck; each run alters the static levels."""

    SOURCES_PU = [f"vpu{k}" for k in range(NBITS)]
    SOURCES_PD = [f"vpd{k}" for k in range(NBITS)]

    def __init__(self, header, netlist, workdir, timeout_s=900, driver=True):
        self.workdir = workdir
        self.driver = driver
        self.vdd = header_vdd(header)
        self.timeout_s = timeout_s
        self.nrun = 0
        text = open(TEMPLATE).read().replace("@HEADER@", header).replace("@NETLIST@", netlist)
        begin, end = "* @DRIVER_BEGIN@", "* @DRIVER_END@"
        if text.count(begin) != 1 or text.count(end) != 1:
            raise BenchError("deck template lacks its driver section markers")
        if not driver:
            text = text[:text.index(begin)] + text[text.index(end) + len(end):]
        else:
            text = text.replace(begin, "* driver section:").replace(end, "* end of driver section")
        if "@" in re.sub(r"^\*.*$", "", text, flags=re.M):
            raise BenchError("deck template has an unfilled @...@ field")
        self.deck = os.path.join(workdir, "replica_deck.spice")
        with open(self.deck, "w") as f:
            f.write(text)
        self.logpath = os.path.join(workdir, "replica_ngspice.log")
        self.logfile = open(self.logpath, "w")
        self.proc = subprocess.Popen(["ngspice", "-p", self.deck], stdin=subprocess.PIPE,
                                     stdout=self.logfile, stderr=subprocess.STDOUT, text=True,
                                     cwd=workdir)
        self.command([], "load")

    def command(self, lines, tag):
        """Send commands, then wait until ngspice has done them (it touches a marker file)."""
        marker = os.path.join(self.workdir, f"replica_{tag}.done")
        if os.path.exists(marker):
            os.remove(marker)
        try:
            self.proc.stdin.write("\n".join(lines + [f"shell touch {marker}"]) + "\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice exited (see {self.logpath})")
        t0 = time.time()
        while not os.path.exists(marker):
            if self.proc.poll() is not None:
                raise BenchError(f"ngspice exited with code {self.proc.returncode} during "
                                 f"'{tag}' (see {self.logpath})")
            if time.time() - t0 > self.timeout_s:
                raise BenchError(f"ngspice did not finish '{tag}' in {self.timeout_s} s")
            time.sleep(0.05)

    def run(self, pu, pd, cal_pd, data, tag):
        """Set the levels, run one transient; return the waveform columns."""
        self.nrun += 1
        tag = f"{self.nrun:02d}_{tag}"
        wave = f"replica_{tag}.dat"
        path = os.path.join(self.workdir, wave)
        if os.path.exists(path):
            os.remove(path)
        levels = dict(zip(self.SOURCES_PU, bits(pu)))
        levels.update(zip(self.SOURCES_PD, bits(pd)))
        levels.update({"vcal": cal_pd, "vdat": data})
        lines = [f"alter {src} dc = {self.vdd * b:.6g}" for src, b in levels.items()]
        columns = COLUMNS if self.driver else tuple(c for c in COLUMNS if c not in DRIVER_COLUMNS)
        lines += [f"tran 10p {T_STOP:.6g} 0 20p",
                  f"wrdata {wave} " + " ".join(columns[1:]),
                  "destroy all"]
        self.command(lines, tag)
        return read_wave(path, columns)

    def close(self):
        """Quit ngspice and check its whole log for failures."""
        if self.logfile.closed:
            return
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
        self.logfile.close()
        log = open(self.logpath).read().lower()
        for bad in ("timestep too small", "singular matrix", "simulation(s) aborted",
                    "no such vector", "error", "unknown subckt", "could not find"):
            if bad in log:
                raise BenchError(f"ngspice reported '{bad}' (see {self.logpath})")


def read_wave(path, columns=COLUMNS):
    """Parse an ngspice wrdata file (single scale, vector names). Fails on anything odd."""
    if not os.path.exists(path):
        raise BenchError(f"no waveform file {path}")
    with open(path) as f:
        head = f.readline().split()
        rows = [line.split() for line in f if line.strip()]
    if tuple(head) != tuple(columns):
        raise BenchError(f"{path}: unexpected columns {head}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as exc:
        raise BenchError(f"{path}: unparsable number ({exc})")
    if data.ndim != 2 or data.shape[1] != len(columns) or data.shape[0] < 100:
        raise BenchError(f"{path}: truncated waveform ({data.shape})")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite values")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0) or t[-1] < T_STOP * 0.999:
        raise BenchError(f"{path}: time axis ends at {t[-1]:.4g} s, before {T_STOP:.4g} s")
    return {name: data[:, i] for i, name in enumerate(columns)}


def value_at(w, name, t):
    return float(np.interp(t, w["time"], w[name]))


def crossing(t, y, level, t_from, rising):
    """First time after t_from at which y crosses level in the given direction (linear interp)."""
    idx = np.nonzero(t >= t_from)[0]
    for i in idx[:-1]:
        a, b = y[i] - level, y[i + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return float(t[i] + (t[i + 1] - t[i]) * a / (a - b))
    return None


def decide(w):
    """The comparator's decisions (one per cmp_clk period) and its resolution time."""
    vdd = value_at(w, "v(vdd)", 0.0)
    out = []
    for rise, read in zip(CLK_RISES, READ_TIMES):
        v = value_at(w, "v(cmp_out)", read)
        if v > 0.8 * vdd:
            bit = 1
        elif v < 0.2 * vdd:
            bit = 0
        else:
            raise BenchError(f"cmp_out = {v:.3f} V at {read:.4g} s is not a logic level")
        t_clk = crossing(w["time"], w["v(cmp_clk)"], vdd / 2, rise, True)
        diff = np.abs(w["v(xrep.outm)"] - w["v(xrep.outp)"])
        t_res = crossing(w["time"], diff, vdd / 2, t_clk if t_clk else rise, True)
        out.append({"cmp_out": bit, "cmp_out_v": v,
                    "t_resolve_ps": None if (t_clk is None or t_res is None)
                    else (t_res - t_clk) * 1e12})
    return out[-1]["cmp_out"], out


def levels(w):
    return {k: value_at(w, f"v({k})", 0.5e-9) for k in ("rext", "xrep.pdn", "xrep.ref")}


def main():
    header = env_path("SIGNOFF_HEADER")
    netlist = env_path("SIGNOFF_NETLIST")
    workdir = env_path("SIGNOFF_DIR")
    check_netlist(netlist)
    bench = Bench(header, netlist, workdir)
    try:
        result = search_and_measure(bench, header, netlist, workdir)
    finally:
        bench.close()   # also checks the whole ngspice log
    print(f"pu_code = {result['pu_code']}")
    print(f"pd_code = {result['pd_code']}")
    print(f"zout_pu_ohm = {result['zout_pu_ohm']:.4f}")
    print(f"zout_pd_ohm = {result['zout_pd_ohm']:.4f}")
    return 0


def calibrate(header, netlist, workdir):
    """The calibration search alone, in its own ngspice session in workdir (the lane bench's first
    half runs it at its own corner: benches share no results). Returns the codes and decisions."""
    os.makedirs(workdir, exist_ok=True)
    check_netlist(netlist)
    bench = Bench(header, netlist, workdir, driver=False)
    try:
        log = search(bench, header, netlist)
    finally:
        bench.close()   # also checks the whole ngspice log
    with open(os.path.join(workdir, "calibration_result.json"), "w") as f:
        json.dump(log, f, indent=1)
    return log


def search(bench, header, netlist):
    """Pull-up search against rext, then pull-down search against the calibrated pull-up, each
    MSB first and decided by cmp_out; then a repeat of the first run (same mismatch draw)."""
    log = {"header": header, "netlist": netlist, "vdd": bench.vdd, "decisions": []}

    def step(phase, pu, pd, cal_pd):
        w = bench.run(pu, pd, cal_pd, 1, f"{phase}_pu{pu}_pd{pd}")
        bit, per_period = decide(w)
        lv = levels(w)
        log["decisions"].append({"phase": phase, "pu_code": pu, "pd_code": pd, "cal_pd": cal_pd,
                                 "cmp_out": bit, "periods": per_period, "levels_v": lv})
        print(f"replica: {phase} pu={pu:2d} pd={pd:2d} cmp_out={bit} "
              f"rext={lv['rext']:.4f} pdn={lv['xrep.pdn']:.4f} ref={lv['xrep.ref']:.4f}",
              file=sys.stderr)
        return bit, lv

    # Pull-up search against rext (pd code 0 meanwhile).
    pu = 0
    first = None
    for k in reversed(range(NBITS)):
        trial = pu | (1 << k)
        bit, lv = step("pu", trial, 0, 0)
        if first is None:
            first = (trial, lv)
        if bit == 0:          # level below vdd/2: pull-up not too strong, keep the bit
            pu = trial
    # Pull-down search against the calibrated pull-up.
    pd = 0
    for k in reversed(range(NBITS)):
        trial = pd | (1 << k)
        bit, lv = step("pd", pu, trial, 1)
        if bit == 1:          # node above vdd/2: pull-down too weak, keep the bit
            pd = trial

    # Same deck text and code -> the same mismatch draw: repeat the first run and compare.
    _, lv_again = step("repeat", first[0], 0, 0)
    same = all(abs(lv_again[k] - first[1][k]) <= 1e-7 for k in lv_again)
    log["repeat_check"] = {"first": first[1], "again": lv_again, "same": same}
    if not same:
        raise BenchError("repeating a run gave other node voltages: mismatch differs between runs")
    log.update({"pu_code": pu, "pd_code": pd})
    return log


def search_and_measure(bench, header, netlist, workdir):
    log = search(bench, header, netlist)
    pu, pd = log["pu_code"], log["pd_code"]

    # Driver impedance at the codes found.
    zs = {}
    for data, name in ((1, "pu"), (0, "pd")):
        w = bench.run(pu, pd, 0, data, f"drv_{name}")
        vdd = value_at(w, "v(vdd)", T_STOP)
        v_pad = value_at(w, "v(pad)", T_STOP)
        i_term = value_at(w, "i(vterm)", T_STOP)   # > 0: current from the pad into the load
        i_pad = i_term if data == 1 else -i_term
        zs[name] = output_impedance(vdd, v_pad, i_pad, driving_high=(data == 1))
        log[f"driver_{name}"] = {"vdd": vdd, "v_pad": v_pad, "i_pad": i_pad, "zout_ohm": zs[name]}

    t_res = [p["t_resolve_ps"] for d in log["decisions"] for p in d["periods"]
             if p["t_resolve_ps"] is not None]
    log.update({"pu_code": pu, "pd_code": pd, "zout_pu_ohm": zs["pu"], "zout_pd_ohm": zs["pd"],
                "comparator_resolve_ps_max": max(t_res) if t_res else None,
                "runs": bench.nrun})
    with open(os.path.join(workdir, "replica_result.json"), "w") as f:
        json.dump(log, f, indent=1)
    return log


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as exc:
        print(f"replica: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
