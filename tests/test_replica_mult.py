"""circuits/tx_replica.spice: every kit FET instance of several devices carries mult = m, so that
the kit's mismatch (divided by sqrt(l w mult)) spreads as that many devices' (the leg subcircuit
tx_replica_leg, the driver's leg's copy, writes its trim units so too)."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def _device_lines(text):
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(w.startswith("sky130_fd_pr__") and "fet" in w
                                                 for w in words):
            yield line


def test_every_multi_device_fet_carries_mult_equal_to_m():
    text = (ROOT / "circuits" / "tx_replica.spice").read_text()
    lines = list(_device_lines(text))
    multi = [ln for ln in lines if re.search(r"(?<![\w])m=(\d+)", ln)]
    assert len(multi) >= 15                       # the pair, tail, switches, select and isolation gates
    for line in multi:
        m = re.search(r"(?<![\w])m=(\d+)", line).group(1)
        mult = re.search(r"\bmult=(\d+)", line)
        assert mult and mult.group(1) == m, f"m={m} without mult={m}: {line}"
    assert not [ln for ln in lines if re.search(r"\bmult=", ln) and not re.search(r"(?<![\w])m=", ln)]
