"""Known-answer tests of the logic bench's plain-SystemVerilog runs (benches/logic/runs.py) and
of the power-up and mode checks' helpers (benches/logic/modes.py, txlane/pipeline.py)."""
import numpy as np
import pytest

from benches.logic import modes, runs
from txlane import pipeline, prbs


def entry(ld, w, wclk, d=0, post=0xFFFF, pu=16, pd=16, rpu=16, rpd=16, flags="10000000000",
          rdata=0, we=0):
    return (f"R {ld} {w} {wclk} {d:04x} {post:08x} {pu:02x} {pd:02x} {rpu:02x} {rpd:02x} "
            f"{flags} {rdata:02x} {we}")


def write_record(tmp_path, lines, name="r.rec"):
    p = tmp_path / name
    p.write_text("\n".join(lines) + "\n")
    return p


def good_lines(halves, w0=1):
    lines, ld = ["P xxxx xxxxxxxx xx xx xx xx x"], 1
    for i, h in enumerate(halves):
        lines.append(entry(ld, w0 + i // 2, 1 - i % 2, d=h))
        ld += 1
    lines.append(f"E {ld - 1} {w0 + (len(halves) - 1) // 2}")
    return lines


def test_record_reads_fields(tmp_path):
    rec = runs.read_record(write_record(tmp_path, good_lines([0x1234, 0xABCD, 0, 7])))
    assert rec.n == 4
    assert list(rec.d) == [0x1234, 0xABCD, 0, 7]
    assert list(rec.w) == [1, 1, 2, 2] and list(rec.wclk) == [1, 0, 1, 0]
    assert list(rec.en) == [1, 1, 1, 1] and list(rec.cal_done) == [0, 0, 0, 0]
    assert list(rec.post) == [0xFFFF] * 4


def test_record_refuses_unknown_bits_truncation_and_garble(tmp_path):
    lines = good_lines([1, 2, 3, 4])
    x = list(lines)
    x[2] = x[2].replace(" 0002 ", " 00x2 ")
    with pytest.raises(runs.RunError, match="unknown"):
        runs.read_record(write_record(tmp_path, x))
    with pytest.raises(runs.RunError, match="truncated"):
        runs.read_record(write_record(tmp_path, lines[:-1]))
    g = list(lines)
    g[2] = g[2][:-4]
    with pytest.raises(runs.RunError, match="garbled"):
        runs.read_record(write_record(tmp_path, g))
    with pytest.raises(runs.RunError, match="script's end"):
        runs.read_record(write_record(tmp_path, lines), end_wclk=9)
    skip = [lines[0], lines[1], lines[3], lines[4], lines[5]]
    with pytest.raises(runs.RunError, match="ld counts"):
        runs.read_record(write_record(tmp_path, skip))
    with pytest.raises(runs.RunError, match="no record"):
        runs.read_record(tmp_path / "missing.rec")
    with pytest.raises(runs.RunError, match="no power-up line"):
        runs.read_record(write_record(tmp_path, lines[1:]))
    with pytest.raises(runs.RunError, match="second power-up line"):
        runs.read_record(write_record(tmp_path, lines[:1] + lines))


def test_halves_to_bits_low_bit_first():
    assert list(runs.halves_to_bits([0x0001, 0x8000])) == [1] + [0] * 15 + [0] * 15 + [1]
    bits = prbs.prbs7(64)
    assert np.array_equal(runs.halves_to_bits(prbs.words16(bits)), bits)


def test_script_memh_and_refusals():
    s = runs.Script().write(5, 6, 1).user(7, 0xDEADBEEF).cmp(8, 0).reset(9, 5333).end(20)
    lines = s.memh().split()
    assert lines[0] == "0100000500010601"          # op 1, word clock 5, hold 1, addr 6, data 1
    assert lines[1] == "02000007deadbeef"
    assert lines[-1] == "0" * 16 and s.end_wclk == 20
    with pytest.raises(ValueError, match="overlaps"):
        runs.Script().write(5, 6, 1).write(6, 6, 0)   # reg_we must drop for a word clock between writes
    runs.Script().write(5, 6, 1).write(7, 6, 0)
    with pytest.raises(ValueError):
        runs.Script().write(5, 16, 1)
    with pytest.raises(ValueError, match="no end"):
        runs.Script().write(5, 6, 1).memh()
    with pytest.raises(ValueError, match="follow the end"):
        runs.Script().end(5).write(6, 6, 1)


def test_comparator_table_settles_where_the_model_does():
    t = runs.comparator_table(modes.MODEL, modes.REXT, modes.VDD, modes.TEMP)
    pu_h, pd_h = modes.MODEL.settled_codes(modes.VDD, modes.TEMP, modes.REXT)
    # index {cal_pd, rpu[5:0], rpd[5:0]}: 8192 answers
    assert len(t) == runs.TABLE_SIZE == 8192
    up = [t[(0 << 12) | (c << 6)] for c in range(64)]       # cmp_out = 1: the pull-up too strong
    assert up[pu_h] == 0 and up[pu_h + 1] == 1 and up == sorted(up)
    down = [t[(1 << 12) | (pu_h << 6) | c] for c in range(64)]   # cmp_out = 0: strong enough
    assert down[pd_h] == 1 and down[pd_h + 1] == 0


def _rec_from(halves, tmp_path, name):
    return runs.read_record(write_record(tmp_path, good_lines(halves), name))


def test_compare_runs_finds_a_swapped_half(tmp_path):
    words = prbs.words16(prbs.prbs7(16 * 40))
    ref = _rec_from(words, tmp_path, "a.rec")
    assert modes.compare_runs(ref, _rec_from(words, tmp_path, "b.rec"), 20) is None
    swapped = list(words)
    swapped[10], swapped[11] = swapped[11], swapped[10]   # word clock 6's halves
    assert modes.compare_runs(ref, _rec_from(swapped, tmp_path, "c.rec"), 20) == (6, "d", words[10], words[11])
    assert modes.compare_runs(ref, _rec_from(words[:20], tmp_path, "d.rec"), 20)[1] == "entry"


def test_prbs_check_and_doubling(tmp_path):
    bits = prbs.prbs7(16 * 20)
    rec = _rec_from(prbs.words16(bits), tmp_path, "p.rec")
    assert modes.prbs_from_seed_check(rec, 0, rec.n, prbs.prbs7, "t") == len(bits)
    with pytest.raises(modes.CaseFailure, match="differ"):
        modes.prbs_from_seed_check(rec, 2, rec.n, prbs.prbs7, "t")
    dbl = np.repeat(bits[:160], 2)
    rec2 = _rec_from(prbs.words16(dbl), tmp_path, "q.rec")
    assert modes.prbs_from_seed_check(rec2, 0, rec2.n, prbs.prbs7, "t", doubled=True) == 160
    with pytest.raises(modes.CaseFailure, match="twice"):
        modes.prbs_from_seed_check(rec, 0, rec.n, prbs.prbs7, "t", doubled=True)
    inv = _rec_from(prbs.words16(1 - bits), tmp_path, "r.rec")
    modes.prbs_from_seed_check(inv, 0, inv.n, prbs.prbs7, "t", inverted=True)


def test_state_registers_read_from_the_source(tmp_path):
    (tmp_path / "tx_logic.sv").write_text("""
module tx_logic (input logic clk);
    tx_fsm #(.W(2)) u_fsm (.clk(clk));
    tx_leaf u_leaf (.clk(clk));
endmodule
""")
    (tmp_path / "tx_fsm.sv").write_text("""
module tx_fsm #(parameter int W = 1) (input logic clk);
    typedef enum logic [2:0] {A, B, C = 3'd5, D} st_t;   // A=0 B=1 C=5 D=6
    typedef enum logic [1:0] {X = 2'b01, Y} m_t;
    (* fsm_encoding = "none" *) st_t st_q;
    st_t st_d;
    m_t  m_q;
    always_ff @(posedge clk) begin st_q <= st_d; m_q <= Y; end
    always @(*) st_d = A;
    // st_t comment_q; (a comment is not a register)
endmodule
""")
    (tmp_path / "tx_leaf.sv").write_text("module tx_leaf (input logic clk);\nendmodule\n")
    regs = modes.state_registers(tmp_path)
    assert regs == [("u_fsm.st_q", 3, {0, 1, 5, 6}), ("u_fsm.m_q", 2, {1, 2})]
    inc = modes.deposit_include(regs)
    assert "0: dut.u_fsm.st_q = 3'(dep_val);" in inc and "1: dut.u_fsm.m_q = 2'(dep_val);" in inc


def test_rst_min_read_from_the_notes(tmp_path):
    doc = tmp_path / "logic.md"
    doc.write_text("The reset pin: RST_MIN_NS = 5.333 (one ld period).\n")
    assert modes.rst_min_ps(doc) == 5333
    doc.write_text("RST_MIN_NS = 5.333 and later RST_MIN_NS = 10\n")
    with pytest.raises(RuntimeError, match="differently"):
        modes.rst_min_ps(doc)
    doc.write_text("no figure\n")
    with pytest.raises(RuntimeError, match="no RST_MIN_NS"):
        modes.rst_min_ps(doc)


def test_post_lag_whole_ld_periods_only():
    assert pipeline.post_after_d_ld(48, 16) == 2
    assert pipeline.post_after_d_ld(0, 16) == -1
    with pytest.raises(ValueError, match="whole number"):
        pipeline.post_after_d_ld(40, 16)
    assert pipeline.POST_AFTER_D_LD == pipeline.post_after_d_ld()


def test_register_table_covers_every_register_of_the_rtl(monkeypatch):
    # The table of the real RTL holds every register the RTL assigns; one left out fails.
    regs = modes.register_table()
    paths = {p for p, *_ in regs}
    assert {"u_cal.st_q", "u_cal.mode_q", "u_cal.fcnt_q", "u_mode.cnt_q"} <= paths
    mode = next(r for r in regs if r[0] == "u_cal.mode_q")
    assert mode[3] == [3]                      # the search mode's unused code is tried
    data = {k: dict(v) for k, v in modes.DATA_REGISTERS.items()}
    del data["tx_cal"]["stuck_q"]
    monkeypatch.setattr(modes, "DATA_REGISTERS", data)
    with pytest.raises(modes.CaseFailure, match="u_cal.stuck_q"):
        modes.register_table()
