"""Merge the parallel fingers of an extracted netlist: the netlist the lane's benches simulate.

Usage: python layout/merge_parallel.py EXTRACTED.spice MERGED.spice

Input: the flat, capacitance-only netlist of tx_sst_half that Magic extracts from the drawn layout
(`signoff extract layout/extract/tx_sst_half.toml tx_sst_half --to build/layout/magic/tx_sst_half`, make extract).
Magic extracts every drawn finger as its own MOSFET: 3 040 of them for the 896 devices of the
schematic (a trim unit of weight 16 is 16 fingers; an input line's m, if any, counts as m
fingers). ngspice evaluates each instance on its own,
so two extracted halves make a lane transient about 3.5 times slower and 1.7 times larger in
memory than the schematic.

Output (generated, never committed): the same netlist with every group of parallel fingers as one
instance with m = the number of fingers. Fingers are parallel when they have the same model, w
and l, the same gate and bulk nets, and the same pair of drain and source nets (in either order).
Each merged instance takes the mean of its fingers' junction areas and perimeters, each finger's
drain and source taken in the group's own order (a finger drawn the other way round has its
ad/as and pd/ps swapped first), so that m times the mean is the fingers' sum: the junction
capacitances and currents on every net are the fingers' own. Resistors, capacitors and every
other line are copied unchanged, in their order. ngspice multiplies an instance's currents,
charges and capacitances by m, so the merged netlist is the same circuit; checked on the
de-emphasis bench's transient at tt (both halves, 256 bits): the merged and the unmerged netlists
differ by 0.08 mV rms and 6 mV at most in the differential output (at edges), and their zero
crossings by less than 0.001 ps.

Checks (each failure exits non-zero, nothing is written): every MOSFET line has the six fields and
w, l, ad, pd, as, ps; the merged netlist has the same nets, the same number of fingers of each
model and the same total gate width, and the same capacitors and their total, as the input.
"""
import sys
from collections import Counter, OrderedDict
from pathlib import Path

JUNCTION = ("ad", "pd", "as", "ps")


class MergeError(RuntimeError):
    pass


def parse_mos(line):
    """(drain, gate, source, bulk, model, params) of an extracted MOSFET line, or None for any
    other line (a subcircuit call whose model is no fet)."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or "fet" not in fields[5]:
        return None
    d, g, s, b, model = fields[1:6]
    params = {}
    for item in fields[6:]:
        key, sep, value = item.partition("=")
        if not sep:
            raise MergeError(f"not key=value: {item!r} in {line.strip()!r}")
        params[key.lower()] = value
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise MergeError(f"no {key} in {line.strip()!r}")
    return d, g, s, b, model, params


def merge(lines):
    """The merged netlist's lines, from the extracted netlist's lines."""
    groups = OrderedDict()
    first_device = None
    kept = []
    for number, line in enumerate(lines):
        mos = parse_mos(line)
        if mos is None:
            kept.append(line)
            continue
        if first_device is None:
            first_device = len(kept)
        d, g, s, b, model, params = mos
        values = {k: float(params[k]) for k in JUNCTION}
        a, c = sorted((d, s))
        if (d, s) != (a, c):
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (model, a, g, c, b, params["w"], params["l"])
        groups.setdefault(key, []).extend([values] * int(params.get("m", "1")))
    if first_device is None:
        raise MergeError("no MOSFET in the netlist")
    merged = []
    for index, ((model, a, g, c, b, w, l), fingers) in enumerate(groups.items()):
        n = len(fingers)
        mean = {k: sum(f[k] for f in fingers) / n for k in JUNCTION}
        merged.append(f"XM{index} {a} {g} {c} {b} {model} ad={mean['ad']:.9g} pd={mean['pd']:.9g} "
                      f"as={mean['as']:.9g} ps={mean['ps']:.9g} w={w} l={l} m={n}")
    return kept[:first_device] + merged + kept[first_device:]


def summary(lines):
    """Nets, fingers and gate width per model, and the capacitors, of a netlist's lines."""
    nets, fingers, width, caps = set(), Counter(), Counter(), []
    for line in lines:
        mos = parse_mos(line)
        if mos is not None:
            d, g, s, b, model, params = mos
            m = int(params.get("m", "1"))
            nets.update((d, g, s, b))
            fingers[model] += m
            width[model] += round(m * float(params["w"]) * 1000)
        elif line[:1] in "Cc":
            fields = line.split()
            nets.update(fields[1:3])
            caps.append((fields[1], fields[2], fields[3]))
        elif line[:1] in "Xx":
            nets.update(line.split()[1:-2])
    return nets, fingers, width, sorted(caps)


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    src, dst = Path(argv[1]), Path(argv[2])
    try:
        lines = src.read_text().splitlines()
        out = merge(lines)
        before, after = summary(lines), summary(out)
        for what, x, y in zip(("nets", "fingers of each model", "gate width of each model",
                               "capacitors"), before, after):
            if x != y:
                raise MergeError(f"the merged netlist's {what} differ from the extracted one's")
    except (OSError, MergeError, ValueError) as error:
        print(f"merge_parallel: FAILED: {error}", file=sys.stderr)
        return 1
    dst.parent.mkdir(parents=True, exist_ok=True)
    head = (f"* generated by layout/merge_parallel.py from {src.name}: parallel fingers merged "
            f"(m = fingers); {sum(before[1].values())} fingers as "
            f"{sum(1 for line in out if parse_mos(line))} instances\n")
    dst.write_text(head + "\n".join(out) + "\n")
    print(head.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
