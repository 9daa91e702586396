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
instance with m = the number of fingers and mult = m beside it. The kit's FET subcircuits divide
their mismatch by sqrt(l w mult) (models_fet.spice under $PDK_ROOT/sky130A/libs.tech/combined/
continuous), while m only multiplies the instance: without mult, n merged fingers would draw one
finger's mismatch for all of them, sqrt(n) times too large for the group; with mult = m the group
draws the mismatch of a device n fingers wide, as the drawn fingers (mismatch samples only: at a
corner, mult changes nothing). Fingers are parallel when they have the same model, w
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
w, l, ad, pd, as, ps, and no other key but m (which the merge would drop); the merged netlist has the same nets, the same number of fingers of each
model and the same total gate width, and the same capacitors and their total, as the input.
"""
import sys
from collections import Counter, OrderedDict
from pathlib import Path

JUNCTION = ("ad", "pd", "as", "ps")


class MergeError(RuntimeError):
    pass


def parse_mos(line, junction=True):
    """(drain, gate, source, bulk, model, params) of an extracted MOSFET line, or None for any
    other line (a subcircuit call whose model is no fet). With junction=False (a kit standard
    cell's lines, which give no junction areas) only w and l are needed and no junction key may
    stand; any key but w, l, m and the junction keys is refused either way, since merge would
    drop it."""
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
    for key in ("w", "l") + (JUNCTION if junction else ()):
        if key not in params:
            raise MergeError(f"no {key} in {line.strip()!r}")
    known = ("w", "l", "m") + JUNCTION
    other = [key for key in params if key not in known or not junction and key in JUNCTION]
    if "mult" in params and params["mult"] == params.get("m"):
        other.remove("mult")                 # a merged line's own record of its fingers
    if other:
        raise MergeError(f"{', '.join(other)} in {line.strip()!r}: merge keeps only w, l, m"
                         + (" and the junction areas" if junction else ""))
    return d, g, s, b, model, params


def merge(lines, junction=True, mult=False):
    """The merged netlist's lines, from the extracted netlist's lines. junction=False: lines with
    no junction areas (a kit standard cell), merged instances without them; mult=True: each merged
    instance also gets mult = m (the kit FET's mismatch then spreads as that many fingers')."""
    groups = OrderedDict()
    first_device = None
    kept = []
    for number, line in enumerate(lines):
        mos = parse_mos(line, junction)
        if mos is None:
            kept.append(line)
            continue
        if first_device is None:
            first_device = len(kept)
        d, g, s, b, model, params = mos
        if "mult" in params and not mult:
            raise MergeError(f"mult in {line.strip()!r}: merge it with mult=True, or it is lost")
        values = {k: float(params[k]) for k in JUNCTION} if junction else {}
        a, c = sorted((d, s))
        if junction and (d, s) != (a, c):
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (model, a, g, c, b, params["w"], params["l"])
        groups.setdefault(key, []).extend([values] * int(params.get("m", "1")))
    if first_device is None:
        raise MergeError("no MOSFET in the netlist")
    merged = []
    for index, ((model, a, g, c, b, w, l), fingers) in enumerate(groups.items()):
        n = len(fingers)
        areas = ""
        if junction:
            mean = {k: sum(f[k] for f in fingers) / n for k in JUNCTION}
            areas = (f"ad={mean['ad']:.9g} pd={mean['pd']:.9g} as={mean['as']:.9g} "
                     f"ps={mean['ps']:.9g} ")
        merged.append(f"XM{index} {a} {g} {c} {b} {model} {areas}w={w} l={l} m={n}"
                      + (f" mult={n}" if mult else ""))
    return kept[:first_device] + merged + kept[first_device:]


SUFFIX = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


def value(text):
    """A SPICE number with an optional scale suffix (a kit cell writes w=650000u, i.e. 0.65)."""
    low = text.lower()
    for suffix, factor in SUFFIX.items():
        if low.endswith(suffix):
            return float(low[:-len(suffix)]) * factor
    return float(low)


def summary(lines, junction=True):
    """Nets, fingers and gate width per model, and the capacitors, of a netlist's lines."""
    nets, fingers, width, caps = set(), Counter(), Counter(), []
    for line in lines:
        mos = parse_mos(line, junction)
        if mos is not None:
            d, g, s, b, model, params = mos
            m = int(params.get("m", "1"))
            nets.update((d, g, s, b))
            fingers[model] += m
            width[model] += round(m * value(params["w"]) * 1000)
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
        out = merge(lines, mult=True)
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
            f"(m = mult = fingers); {sum(before[1].values())} fingers as "
            f"{sum(1 for line in out if parse_mos(line))} instances\n")
    dst.write_text(head + "\n".join(out) + "\n")
    print(head.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
