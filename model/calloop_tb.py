"""cocotb test of the closed calibration loop (run by model/calloop.py, not by pytest).

It reads the scenario file named by CALLOOP_SCENARIO, drives tx_logic (ld from a cocotb clock in
the simulator's own clock driver, so that Python runs only at cmp_clk edges, at code changes, at
register writes and while words are captured), answers each rising cmp_clk edge with the
comparator object's decide() 1 ns later, and writes the result to CALLOOP_RESULT. Any exception
(in the comparator factory, in decide(), a non-0/1 answer, an X on a sampled pin) fails the test.

decide() gets the REPLICA's codes (rpu, rpd) in its pu and pd arguments: the comparator sees
tx_replica. The trace keeps the driver's codes as "pu", "pd" and the replica's as "rpu", "rpd".

The register port and user_word are driven as a host drives them: launched 1 ns (HOST_TCO_NS)
after a rising edge of tx_logic's wclk output; tx_logic samples them at the falling wclk edge half
a word clock later, and a write takes effect at the next rising edge. A write "at word clock n" is
launched at the rising wclk edge in word clock n, with reg_we high for one word clock. capture_from
"send" reads tx_mode's registered idle flag (u_mode.idle, the flag that goes with the word in its
word register): the first falling wclk edge after the LINK write where it is 0 marks a data word
in the word register since the rising wclk edge before; its low half reaches d at the falling ld
edge 1.5 ld periods after that rising edge, read at the rising ld edge after it.
"""
import importlib
import json
import os
import time

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, FallingEdge, ReadOnly, RisingEdge, Timer

# Every output of tx_logic; the reset check counts their X and Z bits.
OUTPUTS = ("wclk", "d", "post", "pu", "pd", "rpu", "rpd", "en", "rep_en", "cal_pd", "cmp_clk", "cal_done",
           "cal_timeout", "cal_unreachable", "cal_stuck", "cal_probe", "cal_search", "reg_refused",
           "oob_busy", "reg_rdata")
UNKNOWN = set("xXzZuUwW-")
LINK_ADDR = 6
# The word-clock domain leaves its reset at the second rising wclk edge after the release (in word
# clock 2); the first write the port takes is the one launched from that edge.
FIRST_WRITE_WCLK = 2
HOST_TCO_NS = 1


def _now_ps():
    return int(get_sim_time("step"))


def _int(sig, name):
    v = sig.value
    s = str(v)
    if set(s) & UNKNOWN:
        raise ValueError(f"{name} is not a known value: {s}")
    return int(v)


def make_comparator(spec):
    mod_name, func_name = spec["factory"].split(":")
    module = importlib.import_module(mod_name)
    factory = getattr(module, func_name)
    obj = factory(**spec.get("args", {}))
    if not callable(getattr(obj, "decide", None)):
        raise TypeError(f"{spec['factory']} returned an object without decide()")
    return obj


@cocotb.test()
async def calloop(dut):
    with open(os.environ["CALLOOP_SCENARIO"]) as f:
        full = json.load(f)
    sc = full["scenario"]
    ld_ps, ld_high_ps = full["ld_period_ps"], full["ld_high_ps"]
    word_ps = 2 * ld_ps
    t_factory = time.monotonic()
    comparator = make_comparator(full["comparator"])
    t_factory = time.monotonic() - t_factory

    # Inputs known from time 0.
    dut.rst.value = 1
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.user_word.value = sc.get("user_word", 0)
    dut.cmp_out.value = sc.get("cmp_out_initial", 0)
    Clock(dut.ld, ld_ps, unit="step", period_high=ld_high_ps, impl="gpi").start(start_high=False)

    def count_unknown(tag, into):
        for name in OUTPUTS:
            v = str(getattr(dut, name).value)
            n = sum(1 for c in v if c in UNKNOWN)
            if n:
                into["bits"][f"{name}@{tag}"] = v
                into["count"] += n

    reset_wclk = sc.get("reset_word_clocks", 8)
    await Timer(reset_wclk * word_ps - ld_ps // 2, unit="step")
    await FallingEdge(dut.ld)
    # At the end of the reset (every flop has seen rst) and again one ld period after its release.
    unknown = {"count": 0, "bits": {}}
    count_unknown("release", unknown)
    dut.rst.value = 0
    release_ps = _now_ps()

    def wclk_at(ps):
        return (ps - release_ps) // word_ps

    state = {"t_change_ps": release_ps}
    trace, decisions, words, posts = [], [], [], []
    flags = {"cal_done": None, "cal_timeout": None, "cal_unreachable": None, "cal_stuck": None,
             "oob_busy": None}
    stuck = sc.get("cmp_stuck_after")
    send_written = cocotb.triggers.Event()
    errors = []

    def snapshot(ps):
        # An unknown pin is recorded as None (the reset check counts it); decide() gets known pins only.
        rec = {"wclk": wclk_at(ps), "t_ns": ps / 1000.0}
        for key, sig in (("pu", dut.pu), ("pd", dut.pd), ("rpu", dut.rpu), ("rpd", dut.rpd),
                         ("cal_pd", dut.cal_pd), ("en", dut.en), ("rep_en", dut.rep_en),
                         ("probe", dut.cal_probe), ("search", dut.cal_search)):
            v = str(sig.value)
            rec[key] = None if set(v) & UNKNOWN else int(sig.value)
        return rec

    trace.append(snapshot(_now_ps()))

    async def check_after_release():
        await FallingEdge(dut.ld)
        await ReadOnly()
        count_unknown("release+1ld", unknown)

    async def watch_codes():
        sigs = (dut.pu, dut.pd, dut.rpu, dut.rpd, dut.cal_pd, dut.en, dut.rep_en, dut.cal_probe,
                dut.cal_search)
        while True:
            await First(*(s.value_change for s in sigs))
            await ReadOnly()
            ps = _now_ps()
            rec = snapshot(ps)
            last = trace[-1]
            # The comparator's handshake refers to what the replica sees (its enable is rep_en).
            if any(rec[k] != last[k] for k in ("rpu", "rpd", "cal_pd", "rep_en")):
                state["t_change_ps"] = ps
            # A comparator that models the replica's wake-up is told of each change of rep_en.
            if rec["rep_en"] != last["rep_en"] and hasattr(comparator, "replica_enable"):
                comparator.replica_enable(ps / 1000.0, rec["rep_en"])
            if any(rec[k] != last[k] for k in ("pu", "pd", "rpu", "rpd", "cal_pd", "en", "rep_en",
                                                "probe", "search")):
                trace.append(rec)

    async def answer():
        while True:
            await RisingEdge(dut.cmp_clk)
            ps = _now_ps()
            # The replica's codes go to the comparator (decide()'s pu and pd arguments).
            pu, pd = _int(dut.rpu, "rpu"), _int(dut.rpd, "rpd")
            # decide()'s en is the replica's enable, rep_en (the lane's en is the driver's).
            cal_pd, en = _int(dut.cal_pd, "cal_pd"), _int(dut.rep_en, "rep_en")
            if stuck is not None and wclk_at(ps) >= stuck["wclk"]:
                bit = stuck["value"]     # the comparator has stopped answering
            else:
                bit = comparator.decide(pu, pd, cal_pd, en, ps / 1000.0,
                                        state["t_change_ps"] / 1000.0)
            if isinstance(bit, bool) or bit not in (0, 1):
                raise ValueError(f"decide() must return 0 or 1, returned {bit!r}")
            bit = int(bit)
            decisions.append({"wclk": wclk_at(ps), "t_ns": ps / 1000.0,
                              "t_change_ns": state["t_change_ps"] / 1000.0,
                              "pu": pu, "pd": pd, "rpu": pu, "rpd": pd,
                              "cal_pd": cal_pd, "en": en, "rep_en": en, "cmp_out": bit})
            await Timer(1, unit="ns")
            dut.cmp_out.value = bit

    async def watch_flag(name):
        sig = getattr(dut, name)
        while True:
            await RisingEdge(sig)
            if flags[name] is None:
                flags[name] = wclk_at(_now_ps())

    async def at_wclk(n):
        # Wait for the falling wclk edge in the middle of word clock n (or the next one).
        target = release_ps + n * word_ps
        now = _now_ps()
        if target > now:
            await Timer(target - now, unit="step")
        await FallingEdge(dut.wclk)

    def wrote(addr, value):
        if addr == LINK_ADDR and value & 1:
            send_written.set()

    async def host_edge(n=None):
        # The rising wclk edge in word clock n (or the next one), plus the host's clock-to-out.
        if n is not None:
            target = release_ps + n * word_ps
            now = _now_ps()
            if target > now:
                await Timer(target - now, unit="step")
        await RisingEdge(dut.wclk)
        await Timer(HOST_TCO_NS, unit="ns")

    async def write_registers():
        # reg_we high for one word clock, then low for at least one: one write per rising reg_we.
        untimed = [w for w in sc.get("registers", []) if len(w) == 2]
        timed = sorted((w for w in sc.get("registers", []) if len(w) == 3), key=lambda w: w[2])
        for i, (addr, value) in enumerate(untimed):
            await host_edge(FIRST_WRITE_WCLK if i == 0 else None)
            dut.reg_we.value, dut.reg_addr.value, dut.reg_wdata.value = 1, addr, value
            await host_edge()
            dut.reg_we.value = 0
            wrote(addr, value)
        for addr, value, n in timed:
            await host_edge(n)
            dut.reg_we.value, dut.reg_addr.value, dut.reg_wdata.value = 1, addr, value
            await host_edge()
            dut.reg_we.value = 0
            wrote(addr, value)

    async def change_user_words():
        for n, value in sorted(sc.get("user_words", []), key=lambda w: w[0]):
            await host_edge(n)
            dut.user_word.value = value

    capture = {"start_wclk": None}
    samples = []
    SAMPLED = ("post", "pu", "pd", "rpu", "rpd", "en", "rep_en", "cal_pd", "cal_done", "cal_timeout",
               "cal_unreachable", "cal_stuck", "cal_probe", "cal_search", "reg_refused", "oob_busy",
               "reg_rdata")

    async def take_samples():
        for n in sorted(sc.get("samples", [])):
            await at_wclk(n)
            await ReadOnly()
            rec = {"wclk": n}
            rec.update({name: _int(getattr(dut, name), name) for name in SAMPLED})
            samples.append(rec)
            await Timer(1, unit="step")

    async def capture_words():
        m = sc.get("capture_words", 0)
        if m == 0:
            return
        cf = sc.get("capture_from", "cal_done")
        if cf == "cal_done":
            if str(dut.cal_done.value) != "1":
                await RisingEdge(dut.cal_done)
        elif cf == "send":
            await send_written.wait()
            while True:
                await FallingEdge(dut.wclk)
                await ReadOnly()
                if _int(dut.u_mode.idle, "u_mode.idle") == 0:
                    break
            # This wclk edge is the rising ld edge where h_q took the word's low half; d_q takes
            # it at the next falling ld edge, and the first read below is at the rising one after.
        else:
            await at_wclk(cf)
        for _ in range(m):
            await RisingEdge(dut.ld)
            if capture["start_wclk"] is None:
                capture["start_wclk"] = wclk_at(_now_ps())
            words.append(_int(dut.d, "d"))
            posts.append(_int(dut.post, "post"))

    def guarded(coro_fn, *args):
        async def wrapper():
            try:
                await coro_fn(*args)
            except BaseException as e:    # noqa: BLE001 - reported and re-raised below
                errors.append(f"{coro_fn.__name__}: {type(e).__name__}: {e}")
                raise
        return cocotb.start_soon(wrapper())

    tasks = [guarded(check_after_release), guarded(watch_codes), guarded(answer),
             *(guarded(watch_flag, f) for f in flags),
             guarded(write_registers), guarded(change_user_words), guarded(capture_words),
             guarded(take_samples)]

    end_ps = release_ps + sc["word_clocks"] * word_ps
    await Timer(end_ps - _now_ps(), unit="step")
    if errors:
        raise RuntimeError("; ".join(errors))
    for t in tasks:
        if t.done() and t.exception() is not None:
            raise t.exception()
    m = sc.get("capture_words", 0)
    if len(words) != m:
        raise RuntimeError(f"captured {len(words)} of {m} words within the run "
                           f"(capture_from {sc.get('capture_from', 'cal_done')!r})")

    await ReadOnly()
    final = {"pu": _int(dut.pu, "pu"), "pd": _int(dut.pd, "pd"),
             "rpu": _int(dut.rpu, "rpu"), "rpd": _int(dut.rpd, "rpd"),
             "post": _int(dut.post, "post"),
             "en": _int(dut.en, "en"), "rep_en": _int(dut.rep_en, "rep_en"), "cal_pd": _int(dut.cal_pd, "cal_pd"),
             "cal_done": _int(dut.cal_done, "cal_done"),
             "cal_timeout": _int(dut.cal_timeout, "cal_timeout"),
             "cal_unreachable": _int(dut.cal_unreachable, "cal_unreachable"),
             "cal_stuck": _int(dut.cal_stuck, "cal_stuck"),
             "reg_refused": _int(dut.reg_refused, "reg_refused"),
             "oob_busy": _int(dut.oob_busy, "oob_busy"),
             "reg_rdata": _int(dut.reg_rdata, "reg_rdata")}
    if len(samples) != len(sc.get("samples", [])):
        raise RuntimeError(f"took {len(samples)} of {len(sc.get('samples', []))} samples")
    result = {"final": final, "flags": flags, "trace": trace, "decisions": decisions,
              "words": words, "posts": posts, "samples": samples, "words_start_wclk": capture["start_wclk"],
              "unknown_after_reset": unknown,
              "ld_period_ns": ld_ps / 1000.0, "word_period_ns": word_ps / 1000.0,
              "reset_release_ns": release_ps / 1000.0, "word_clocks": sc["word_clocks"],
              "factory_wall_s": t_factory}
    tmp = os.environ["CALLOOP_RESULT"] + ".tmp"
    with open(tmp, "w") as f:
        json.dump(result, f)
    os.replace(tmp, os.environ["CALLOOP_RESULT"])
