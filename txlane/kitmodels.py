"""Each run's own kit model file, reduced to the model bins that the run's devices reach, and the
kit standard cells' parallel fingers merged at device level.

Why: ngspice copies every .model card of a kit FET subcircuit into each instance of it, so an
instance of sky130_fd_pr__nfet_01v8 (48 bins) holds 0.78 MB, against 0.05 MB when only the bins
that the netlist's sizes reach are defined: a lane deck held 2.29 GB with the kit's file and
0.48 GB with such a reduced one, with byte-identical output ('Known here', Cost of the
simulations), and the model stage's driver transient 1.42 GB against 0.34 GB, also byte-identical
(docs/decks.md). And an X line's m= reaches only the devices directly inside its subcircuit: a kit
FET is a subcircuit with its M card directly inside, so the parallel fingers of a kit standard
cell become one instance with m = mult = the number of fingers (the kit scales a device's
mismatch by 1/sqrt(l*w*mult), so mult=N draws the spread of N fingers).

API (stable; txlane.spice.corner_from_env(env, devices=()) calls prepare for every bench):

    prepare(header, netlist, folder, devices=()) -> (header_copy, netlist_copy)

header, netlist: the sign-off tool's $SIGNOFF_HEADER and $SIGNOFF_NETLIST; folder: the run's own
folder ($SIGNOFF_DIR). devices: more text (str) or files (Path) whose kit FET lines a bench's own
decks hold. The files go to FOLDER/kitmodels/ (whole paths, so decks in any subfolder find them):
  header.spice        the header, every line unchanged but the .include of each model file that
                      was reduced, which names the reduced copy;
  NN_NAME             a reduced copy of each included model file that holds a binned FET
                      subcircuit that a device uses (for sky130: continuous/models_fet.spice);
  cells.spice         the netlist, with each kit standard cell's parallel fingers merged
                      (layout/merge_parallel.py's merge, with mult; junction areas merged as an
                      extraction's where the cell's lines carry them).
Every file is written whole to a temporary name and then renamed, so that two processes of one
bench that prepare the same folder never read half a file. A header that is already such a copy
(its first line says so) is returned as it is, with the cells.spice beside it.

The devices whose sizes are read: every kit FET line (an X line whose subcircuit is named
sky130_fd_pr__...fet...) of the netlist and of the files it includes, of circuits/*.spice (the levels
above the cells, which the benches include), of build/layout/*.extracted.spice where made (some
benches include an extraction directly), of the kit standard cells that signoff/*.toml name (read
from the kit's cell library, so that every bench of a corner gets the same reduced file whichever
cells its netlist holds) and of `devices`. Continuation lines, inline comments
and .control blocks are read as ngspice reads them; numbers take SPICE suffixes (650000u = 0.65),
and the header's `.option scale` (sky130: 1.0u) turns instance sizes into metres, as the bins'
lmin/lmax/wmin/wmax are written.

Which bins are kept, for each FET subcircuit that a device uses and whose M card takes l={l},
w={w} (and nf={nf}) from the instance: every .model NAME.N card whose closed range holds, within
TOL_M, the device's l and either w or w/nf. ngspice 45 bins by w/nf under ngbehavior=hsa (which
sign-off's start-up file sets) and by w otherwise: both are kept, so that the choice among the kept
cards is ngspice's own among the kit's cards, and a deck run under either setting sees the same
bins. Kept cards stay in their order. Subcircuits that no device uses stay whole (they cost
nothing per instance); so does a used subcircuit whose devices give a size that is no number (a
parameter or an expression), or whose M card does not take the instance's l and w: a note on
stderr says which and why. A device whose size no card covers is left for ngspice, which then stops
with 'could not find a valid modelname' (txlane.spice.run raises BenchError on it).

Errors (KitModelError, a BenchError): a missing header, netlist or included file, a kit FET that
no included model file defines, a bin whose limits are no numbers, a kit cell that cannot be merged.
"""
import importlib.util
import os
import re
import sys
from pathlib import Path

from txlane.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]


def _merge_module():
    """layout/merge_parallel.py (the extraction's finger merge), loaded by its path."""
    if "merge_parallel" not in sys.modules:
        spec = importlib.util.spec_from_file_location("merge_parallel",
                                                      ROOT / "layout" / "merge_parallel.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        sys.modules["merge_parallel"] = module
    return sys.modules["merge_parallel"]


merge_parallel = _merge_module()

# The project's files whose kit FET lines are read besides the netlist: (folder, pattern) under
# the project's root. The levels above the cells, and the drawn blocks' merged extractions (made by
# make extract; some benches include one directly).
PROJECT_FILES = (("circuits", "*.spice"), ("build/layout", "*.extracted.spice"))
# The project's configurations: the kit standard cells that any of them names are read from the
# kit's cell library too, so that the kept bins are the same for every bench whose netlist holds
# only some of them (the model stage's decks then have the same models in every bench).
CONFIGS = ("signoff", "*.toml")
FOLDER_NAME = "kitmodels"
MARK = "* kitmodels: reduced copy of "
TOL_M = 1.01e-9                     # a bin edge within 1 nm counts as reached (closed ranges)
KIT_FET = re.compile(r"sky130_fd_pr__\w*fet\w*$", re.I)
KIT_CELL = re.compile(r"sky130_fd_sc_\w+$", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                     re.I)


class KitModelError(BenchError):
    """An input that the reduction cannot read: the bench must exit non-zero."""


def number(text):
    """A SPICE number ('650000u', '1e+06u', '0.15', '2meg') as a float; None for anything else
    (a parameter, an expression in braces or quotes)."""
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def cards(text):
    """The cards of a SPICE text as ngspice joins them: (first line number, joined text) for each,
    continuation lines (+) added to the card before them, comment and blank lines skipped, an
    inline comment ($ or ; after a blank) cut off. .control blocks are left out."""
    out, control = [], False
    for number_, line in enumerate(text.splitlines()):
        stripped = line.strip()
        if not stripped or stripped[0] in "*#$;":
            continue
        stripped = re.split(r"\s[$;]", stripped, maxsplit=1)[0]
        if stripped.startswith("+"):
            if out and not control:
                out[-1] = (out[-1][0], out[-1][1] + " " + stripped[1:])
            continue
        first = stripped.split()[0].lower()
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif not control:
            out.append((number_, stripped))
    return out


def split_instance(card):
    """(name, positional fields, {key: value}) of an instance card, with 'k = v' read as 'k=v'."""
    fields = re.sub(r"\s*=\s*", "=", card).split()
    positional, params = [], {}
    for field in fields:
        if "=" in field:
            key, _, value = field.partition("=")
            params[key.lower()] = value
        elif field.lower() != "params:" and not params:
            positional.append(field)
    return positional[0], positional[1:], params


def include_paths(text, base):
    """The files that a text's .include and .inc lines name, as whole paths from base."""
    found = []
    for _, card in cards(text):
        words = card.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            path = Path(words[1].strip("\"'"))
            found.append(path if path.is_absolute() else base / path)
    return found


def scale_of(paths):
    """The last `.option(s) ... scale=` of the files (1 when none sets it)."""
    scale = 1.0
    for path in paths:
        for _, card in cards(path.read_text(errors="replace")):
            if card.split()[0].lower() in (".option", ".options", ".opt"):
                match = re.search(r"(?i)\bscale\s*=\s*(\S+)", card)
                if match:
                    value = number(match.group(1))
                    if value is None:
                        raise KitModelError(f"{path}: scale {match.group(1)!r} is not a number")
                    scale = value
    return scale


# ---------------------------------------------------------------- the model file's FET subcircuits
class Bin:
    def __init__(self, name, line, limits):
        self.name, self.line = name, line
        self.lmin, self.lmax, self.wmin, self.wmax = limits

    def holds(self, l_m, w_m):
        return (self.lmin - TOL_M <= l_m <= self.lmax + TOL_M
                and self.wmin - TOL_M <= w_m <= self.wmax + TOL_M)


class FetSubckt:
    """A subcircuit of a model file that holds binned .model cards (NAME.N)."""

    def __init__(self, name, defaults, bins, passes_size):
        self.name, self.defaults, self.bins, self.passes_size = name, defaults, bins, passes_size


def fet_subckts(path, text):
    """{lower-case name: FetSubckt} of the binned subcircuits of a model file."""
    found, inside, params, bins, mcards = {}, None, {}, [], []
    for line_no, card in cards(text):
        words = card.split()
        first = words[0].lower()
        if first == ".subckt":
            inside, params, bins, mcards = words[1], {}, [], []
            params.update(split_instance(card)[2])
        elif inside is None:
            continue
        elif first == ".param":
            params.update(split_instance("p " + card[len(words[0]):])[2])
        elif first == ".model":
            name = words[1]
            if re.fullmatch(r".+\.\d+", name):
                values = {}
                for key in ("lmin", "lmax", "wmin", "wmax"):
                    match = re.search(rf"(?i)\b{key}\s*=\s*(\S+)", card)
                    values[key] = number(match.group(1)) if match else None
                if None in values.values():
                    raise KitModelError(f"{path} line {line_no + 1}: bin {name} has limits that are "
                                        f"no numbers: {values}")
                bins.append(Bin(name.lower(), line_no, tuple(values.values())))
        elif first[0] == "m":
            mcards.append(re.sub(r"\s*=\s*", "=", card).lower())
        elif first == ".ends":
            if bins:
                passes = bool(mcards) and all(
                    "l={l}" in m.split() and "w={w}" in m.split()
                    and ("nf={nf}" in m.split() or " nf=" not in m) for m in mcards)
                defaults = {key: params.get(key) for key in ("l", "w", "nf")}
                found[inside.lower()] = FetSubckt(inside, defaults, bins, passes)
            inside = None
    return found


def defined_subckts(paths, seen=None):
    """Lower-case names of every subcircuit that the files and the files they include define."""
    seen = set() if seen is None else seen
    names = set()
    for path in paths:
        path = Path(os.path.normpath(path))
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise KitModelError(f"{path} is included by the model files and does not exist")
        text = path.read_text(errors="replace")
        names.update(m.lower() for m in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text))
        names |= defined_subckts(include_paths(text, path.parent), seen)
    return names


# ---------------------------------------------------------------- the devices
class Device:
    def __init__(self, where, model, params):
        self.where, self.model, self.params = where, model.lower(), params


def devices_of(text, where, base=None, seen=None):
    """The kit FET instances of a SPICE text, with those of the files it includes (from base)."""
    found = []
    for line_no, card in cards(text):
        if card[0] in "xX":
            _, fields, params = split_instance(card)
            if fields and KIT_FET.match(fields[-1]):
                found.append(Device(f"{where} line {line_no + 1}", fields[-1], params))
    if base is not None:
        seen = set() if seen is None else seen
        for path in include_paths(text, base):
            path = Path(os.path.normpath(path))
            if path in seen:
                continue
            seen.add(path)
            if not path.is_file():
                raise KitModelError(f"{where} includes {path}, which does not exist")
            found += devices_of(path.read_text(errors="replace"), str(path), path.parent, seen)
    return found


def project_devices(netlist, devices=()):
    """The devices of the netlist (and its includes), circuits/*.spice, the drawn blocks' merged
    extractions where made, and the bench's own `devices` (texts or paths)."""
    netlist = Path(netlist)
    found = devices_of(netlist.read_text(errors="replace"), str(netlist), netlist.parent)
    files = [path for folder, pattern in PROJECT_FILES for path in sorted((ROOT / folder).glob(pattern))]
    found += devices_of(listed_kit_cells(), "the kit cells that the configurations name")
    for item in devices:
        if isinstance(item, Path):
            if not item.is_file():
                raise KitModelError(f"{item} (a bench's device file) does not exist")
            files.append(item)
        else:
            found += devices_of(str(item), "a bench's deck lines")
    for path in files:
        found += devices_of(path.read_text(errors="replace"), str(path), path.parent)
    return found


def listed_kit_cells():
    """The subcircuits, from the kit's cell libraries ($PDK_ROOT/sky130A/libs.ref/LIB/spice/
    LIB.spice), of every kit standard cell that a file of CONFIGS names."""
    if not CONFIGS:
        return ""
    names = set()
    for path in sorted((ROOT / CONFIGS[0]).glob(CONFIGS[1])):
        names.update(re.findall(r"\b(sky130_fd_sc_\w+?__\w+)\b", path.read_text(errors="replace")))
    if not names:
        return ""
    if not os.environ.get("PDK_ROOT"):
        raise KitModelError(f"PDK_ROOT is unset: the kit cells {', '.join(sorted(names))} that the "
                            "configurations name cannot be read")
    texts, libraries = [], {}
    for name in sorted(names):
        library = name.split("__")[0]
        if library not in libraries:
            path = Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", library, "spice", f"{library}.spice")
            if not path.is_file():
                raise KitModelError(f"{path} (the library of {name}) does not exist")
            libraries[library] = path.read_text(errors="replace")
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", libraries[library],
                          re.S | re.M | re.I)
        if not match:
            raise KitModelError(f"{name}, named in {CONFIGS[0]}/, is not in the kit's {library}")
        texts.append(match.group(0))
    return "\n".join(texts) + "\n"


def sizes(device, subckt, scale):
    """(l, w, nf) in metres (nf a count) of a device, its subckt's defaults filling what it lacks;
    None when one of them is no number."""
    values = []
    for key in ("l", "w", "nf"):
        raw = device.params.get(key, subckt.defaults.get(key))
        if raw is None and key == "nf":
            raw = "1"
        value = None if raw is None else number(raw)
        if value is None:
            return None
        values.append(value)
    l_um, w_um, nf = values
    if nf <= 0 or l_um <= 0 or w_um <= 0:
        return None
    return l_um * scale, w_um * scale, nf


# ---------------------------------------------------------------- reducing
def kept_bins(subckts, devices, scale, notes):
    """{subckt name: set of kept bin names, or None for 'keep whole'} for the used subckts."""
    kept = {}
    for device in devices:
        subckt = subckts.get(device.model)
        if subckt is None:
            continue
        if kept.get(device.model, set()) is None:
            continue
        if not subckt.passes_size:
            notes.append(f"{subckt.name} kept whole: its M card does not take l={{l}} w={{w}} "
                         "from the instance")
            kept[device.model] = None
            continue
        size = sizes(device, subckt, scale)
        if size is None:
            notes.append(f"{subckt.name} kept whole: {device.where} gives l, w or nf that is no "
                         f"positive number ({ {k: device.params.get(k) for k in ('l', 'w', 'nf')} })")
            kept[device.model] = None
            continue
        l_m, w_m, nf = size
        names = kept.setdefault(device.model, set())
        names.update(b.name for b in subckt.bins if b.holds(l_m, w_m) or b.holds(l_m, w_m / nf))
    return kept


def reduce_text(text, subckts, kept):
    """The model file's text with the unkept bins of the used subckts left out (each dropped card
    with its continuation lines and the comments among them)."""
    out, inside, dropping = [], None, False
    for line in text.splitlines():
        stripped = line.strip()
        if dropping:
            if not stripped or stripped[0] in "+*":
                continue
            dropping = False
        words = stripped.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            inside = words[1].lower()
        elif first == ".ends":
            inside = None
        elif first == ".model" and len(words) > 1 and inside in kept and kept[inside] is not None:
            if words[1].lower() in {b.name for b in subckts[inside].bins} \
                    and words[1].lower() not in kept[inside]:
                dropping = True
                continue
        out.append(line)
    return "\n".join(out) + "\n"


def _write(path, text):
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def _is_fet(line, junction=False):
    return merge_parallel.parse_mos(line, junction=junction) is not None


_JUNCTION_KEY = re.compile(r"\s(ad|as|pd|ps)\s*=", re.I)


def _has_junctions(block):
    """Whether a kit cell's device lines carry junction areas (a kit cell extracted from its
    layout, as the drawn blocks' own configurations simulate them, does; the kit's cell library
    does not)."""
    return any(_JUNCTION_KEY.search(line) for line in block if not line.lstrip().startswith("*"))


def merge_kit_cells(text):
    """The netlist with each kit standard cell's parallel fingers as one instance (m = mult =
    fingers), through merge_parallel.merge; nets, fingers and widths checked as it checks them."""
    lines, out, block, name = text.splitlines(), [], None, None
    merged_cells = []
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if block is None and first == ".subckt" and len(words) > 1 and KIT_CELL.match(words[1]):
            block, name = [line], words[1]
            continue
        if block is not None:
            block.append(line)
            if first == ".ends":
                if any(l.strip().startswith("+") for l in block):
                    raise KitModelError(f"{name}: continuation lines in a kit cell")
                # Junction areas, where the cell's lines carry them, are merged as an
                # extraction's are: each merged instance takes its fingers' mean, m times which
                # is their sum (layout/merge_parallel.py).
                junction = _has_junctions(block)
                try:
                    new = merge_parallel.merge(block, junction=junction, mult=True)
                    if merge_parallel.summary(new, junction)[:3] != merge_parallel.summary(block, junction)[:3]:
                        raise merge_parallel.MergeError("nets, fingers or widths changed")
                except (merge_parallel.MergeError, ValueError) as error:
                    raise KitModelError(f"kit cell {name} cannot be merged: {error}") from None
                fets = lambda lines: sum(bool(_is_fet(line, junction)) for line in lines)  # noqa: E731
                if fets(new) < fets(block):
                    out += new
                    merged_cells.append(name)
                else:
                    out += block
                block = None
            continue
        out.append(line)
    if block is not None:
        raise KitModelError(f"kit cell {name} has no .ends")
    return "\n".join(out) + "\n", merged_cells


def prepare(header, netlist, folder, devices=()):
    """Write FOLDER/kitmodels/{header.spice, the reduced model files, cells.spice}; return the
    (header, netlist) copies' whole paths. See the module's docstring."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise KitModelError(f"{path} does not exist")
    header_text = header.read_text(errors="replace")
    if header_text.startswith(MARK):
        sibling = header.parent / "cells.spice"
        return header, (sibling if sibling.is_file() else netlist)
    out_dir = Path(folder).resolve() / FOLDER_NAME
    out_dir.mkdir(parents=True, exist_ok=True)

    includes = include_paths(header_text, header.parent)
    for path in includes:
        if not path.is_file():
            raise KitModelError(f"{header} includes {path}, which does not exist")
    scale = scale_of(includes)
    found = project_devices(netlist, devices)
    known = defined_subckts(includes) | {m.lower() for m in re.findall(
        r"(?im)^\s*\.subckt\s+(\S+)", netlist.read_text(errors="replace"))}
    unknown = sorted({d.model for d in found if d.model not in known})
    if unknown:
        where = next(d.where for d in found if d.model == unknown[0])
        raise KitModelError(f"no model file of {header} defines {', '.join(unknown)} "
                            f"(used at {where})")

    notes, replaced, report = [], {}, []
    for index, path in enumerate(includes):
        text = path.read_text(errors="replace")
        subckts = fet_subckts(path, text)
        used = {name for name in subckts if any(d.model == name for d in found)}
        if not used:
            continue
        kept = kept_bins(subckts, found, scale, notes)
        if all(kept.get(name) is None for name in used):
            continue
        reduced = reduce_text(text, subckts, kept)
        if include_paths(reduced, path.parent):
            reduced = re.sub(r"(?im)^(\s*\.inc(?:lude)?\s+)[\"']?([^\s\"']+)[\"']?",
                             lambda m: m.group(1) + str(path.parent / m.group(2))
                             if not Path(m.group(2)).is_absolute() else m.group(0), reduced)
        counts = ", ".join(f"{subckts[n].name} {len(kept[n])} of {len(subckts[n].bins)}"
                           if kept[n] is not None else f"{subckts[n].name} whole"
                           for n in sorted(used))
        target = out_dir / f"{index:02d}_{path.name}"
        _write(target, f"* generated by txlane/kitmodels.py from {path}: bins kept ({counts})\n"
               + reduced)
        replaced[path] = target
        report.append(counts)

    lines = []
    for line in header_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() in (".include", ".inc"):
            path = Path(words[1].strip("\"'"))
            path = path if path.is_absolute() else header.parent / path
            if path in replaced:
                line = f".include {replaced[path]}"
        lines.append(line)
    _write(out_dir / "header.spice", f"{MARK}{header}\n" + "\n".join(lines) + "\n")

    cells_text, merged = merge_kit_cells(netlist.read_text(errors="replace"))
    _write(out_dir / "cells.spice", f"* kitmodels: {netlist} with the parallel fingers of "
           f"{', '.join(merged) or 'no kit cell'} merged (m = mult = fingers)\n" + cells_text)
    for note in dict.fromkeys(notes):
        print(f"kitmodels: {note}", file=sys.stderr)
    return out_dir / "header.spice", out_dir / "cells.spice"
