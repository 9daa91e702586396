"""txlane/kitmodels.py: the run's own kit FET model file, reduced to the bins that the devices
reach, and the kit standard cells' parallel fingers merged.

Unit tests of the reading (numbers, scale, nf, continuation lines, a missing include, an unknown
model, a size that is no number), and ngspice tests: a deck with every device model and size of
circuits/*.spice and the kit standard cells that signoff/tx.toml's benches list gives the same
output, to the last printed digit, through the reduced file as through the kit's at tt, ss and ff
(operating point and a short transient); a device that no kept bin covers is an ngspice error that
txlane.spice.run raises; the merged kit cells' delays equal the unmerged ones'."""
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from txlane import kitmodels as km
from txlane import spice

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
COMBINED = PDK / "sky130A" / "libs.tech" / "combined"
CELL_FILE = PDK / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
# The kit's ngspice set-up as the sign-off tool writes it into each run's start-up file.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

needs_kit = pytest.mark.skipif(not (COMBINED / "sky130.lib.spice").is_file() or not shutil.which("ngspice"),
                               reason="needs ngspice and the sky130A kit under $PDK_ROOT")

# A made-up model file: one binned FET subcircuit (bins in m; instance sizes in um by scale).
FAKE_MODELS = """* a made-up kit
.option scale=1.0u
.subckt sky130_fd_pr__nfet_fake d g s b mult=1
.param l = 1 w = 1 nf = 1
Mdev d g s b fake_model l = {l} w = {w} nf = {nf}
.model fake_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7
* a comment among the continuation lines
+ wmin = 1E-6 wmax = 3E-6
.model fake_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 3E-6 wmax = 7E-6
.model fake_model.3 nmos
+ level = 54 lmin = 5E-7 lmax = 2E-5 wmin = 1E-6 wmax = 7E-6
.ends sky130_fd_pr__nfet_fake
.subckt sky130_fd_pr__pfet_unused d g s b
.param l = 1 w = 1
Mdev d g s b pfake_model l = {l} w = {w}
.model pfake_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 2E-5 wmin = 1E-6 wmax = 7E-6
.ends sky130_fd_pr__pfet_unused
"""


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A header that includes the made-up model file; the project's own files left out."""
    monkeypatch.setattr(km, "PROJECT_FILES", ())
    monkeypatch.setattr(km, "CONFIGS", ())
    models = tmp_path / "kit" / "models_fake.spice"
    models.parent.mkdir()
    models.write_text(FAKE_MODELS)
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.param vdd=1.8\n.include {models}\n.temp 27\n")
    return header, models


def write_netlist(path, text):
    path.write_text(text)
    return path


# ---------------------------------------------------------------- reading
def test_spice_numbers_take_their_suffixes():
    assert km.number("650000u") == pytest.approx(0.65)
    assert km.number("1e+06u") == pytest.approx(1.0)
    assert km.number("0.15") == 0.15
    assert km.number("2meg") == 2e6 and km.number("3m") == pytest.approx(3e-3)
    assert km.number("1.5um") == pytest.approx(1.5e-6)
    assert km.number("{wn}") is None and km.number("'2*w'") is None and km.number("wn") is None


def test_cards_join_continuations_and_leave_out_comments_and_control():
    text = ("* title\nx1 d g s b sky130_fd_pr__nfet_01v8\n* a comment\n+ w = 2 l=0.15 $ note\n"
            ".control\nx9 a b c d sky130_fd_pr__nfet_01v8 w=9 l=9\n.endc\n")
    joined = [card for _, card in km.cards(text)]
    assert joined == ["x1 d g s b sky130_fd_pr__nfet_01v8  w = 2 l=0.15"]
    name, nodes, params = km.split_instance(joined[0])
    assert name == "x1" and nodes[-1] == "sky130_fd_pr__nfet_01v8"
    assert params == {"w": "2", "l": "0.15"}


def test_reduced_file_keeps_the_bins_that_w_or_w_over_nf_reach(fake_kit, tmp_path):
    header, _ = fake_kit
    # w=8 nf=4: w/nf = 2 um reaches bin 1 (ngspice with hsa), w = 8 um none; w=4 nf=1: bin 2.
    netlist = write_netlist(tmp_path / "cells.spice",
                            ".subckt a d g vss\nx1 d g vss vss sky130_fd_pr__nfet_fake w=8 nf=4 l=0.15\n"
                            "x2 d g vss vss sky130_fd_pr__nfet_fake\n+ w=4 l=150000u\n.ends\n")
    new_header, new_netlist = km.prepare(header, netlist, tmp_path / "run")
    assert new_header == (tmp_path / "run" / "kitmodels" / "header.spice").resolve()
    text = new_header.read_text()
    reduced = Path(re.search(r"^\.include (\S+)", text, re.M).group(1))
    assert reduced.parent == new_header.parent
    body = reduced.read_text()
    assert ".model fake_model.1 " in body and ".model fake_model.2 " in body and ".model fake_model.3 " not in body
    assert "wmin = 1E-6 wmax = 3E-6" in body               # bin 1's continuation kept
    assert "lmin = 5E-7 lmax = 2E-5 wmin = 1E-6" not in body.split("pfake_model")[0]
    assert "pfake_model.1 pmos" in body                     # an unused subcircuit stays whole
    # every other header line is unchanged, in its order
    others = [line for line in text.splitlines()[1:] if not line.startswith(".include")]
    assert others == ["* tt", ".param vdd=1.8", ".temp 27"]
    assert new_netlist.read_text().splitlines()[1:] == netlist.read_text().splitlines()


def test_scale_and_default_sizes(fake_kit, tmp_path):
    header, _ = fake_kit
    # no l or w: the subcircuit's defaults, l = 1 um, w = 1 um -> bin 3 (l from 0.5 to 20 um)
    netlist = write_netlist(tmp_path / "cells.spice", "x1 d g 0 0 sky130_fd_pr__nfet_fake\n")
    reduced = km.prepare(header, netlist, tmp_path / "run")[0].parent / "00_models_fake.spice"
    body = reduced.read_text()
    assert ".model fake_model.3 " in body and ".model fake_model.1 " not in body and ".model fake_model.2 " not in body


def test_a_size_that_is_no_number_keeps_the_model_whole(fake_kit, tmp_path, capsys):
    header, models = fake_kit
    netlist = write_netlist(tmp_path / "cells.spice",
                            "x1 d g 0 0 sky130_fd_pr__nfet_fake w={wn} l=0.15\n")
    new_header, _ = km.prepare(header, netlist, tmp_path / "run")
    assert f".include {models}" in new_header.read_text()  # no reduced copy: the kit's file
    assert "sky130_fd_pr__nfet_fake kept whole" in capsys.readouterr().err


def test_a_missing_include_or_file_is_an_error(fake_kit, tmp_path):
    header, models = fake_kit
    netlist = write_netlist(tmp_path / "cells.spice", "x1 d g 0 0 sky130_fd_pr__nfet_fake w=2 l=0.15\n")
    bad = tmp_path / "bad_header.spice"
    bad.write_text(f".include {tmp_path / 'nokit' / 'models.spice'}\n")
    with pytest.raises(km.KitModelError, match="does not exist"):
        km.prepare(bad, netlist, tmp_path / "run")
    with pytest.raises(km.KitModelError, match="does not exist"):
        km.prepare(header, tmp_path / "missing.spice", tmp_path / "run")
    inc = write_netlist(tmp_path / "inc.spice", f".include {tmp_path / 'gone.spice'}\n")
    with pytest.raises(km.KitModelError, match="does not exist"):
        km.prepare(header, inc, tmp_path / "run")
    with pytest.raises(spice.BenchError):
        km.prepare(header, netlist, tmp_path / "run", devices=[tmp_path / "no_deck.spice"])


def test_an_unknown_kit_model_is_an_error(fake_kit, tmp_path):
    header, _ = fake_kit
    netlist = write_netlist(tmp_path / "cells.spice",
                            "x1 d g 0 0 sky130_fd_pr__nfet_nokit w=2 l=0.15\n")
    with pytest.raises(km.KitModelError, match="sky130_fd_pr__nfet_nokit"):
        km.prepare(header, netlist, tmp_path / "run")


def test_bench_deck_lines_add_their_bins(fake_kit, tmp_path):
    header, _ = fake_kit
    netlist = write_netlist(tmp_path / "cells.spice", "x1 d g 0 0 sky130_fd_pr__nfet_fake w=2 l=0.15\n")
    reduced = km.prepare(header, netlist, tmp_path / "run",
                         devices=["xb d g 0 0 sky130_fd_pr__nfet_fake w=5 l=0.15"])[0]
    body = (reduced.parent / "00_models_fake.spice").read_text()
    assert ".model fake_model.1 " in body and ".model fake_model.2 " in body and ".model fake_model.3 " not in body


def test_bins_whose_limits_are_no_numbers_are_refused(fake_kit, tmp_path):
    header, models = fake_kit
    models.write_text(FAKE_MODELS.replace("lmax = 5E-7\n* a comment", "lmax = {lx}\n* a comment"))
    netlist = write_netlist(tmp_path / "cells.spice", "x1 d g 0 0 sky130_fd_pr__nfet_fake w=2 l=0.15\n")
    with pytest.raises(km.KitModelError, match="bin fake_model.1 "):
        km.prepare(header, netlist, tmp_path / "run")


def test_a_copy_is_not_reduced_again(fake_kit, tmp_path):
    header, _ = fake_kit
    netlist = write_netlist(tmp_path / "cells.spice", "x1 d g 0 0 sky130_fd_pr__nfet_fake w=2 l=0.15\n")
    first = km.prepare(header, netlist, tmp_path / "run")
    assert km.prepare(first[0], first[1], tmp_path / "other") == first
    assert not (tmp_path / "other").exists()


def test_corner_from_env_gives_the_run_folders_copies(fake_kit, tmp_path):
    header, _ = fake_kit
    netlist = write_netlist(tmp_path / "cells.spice", "x1 d g 0 0 sky130_fd_pr__nfet_fake w=2 l=0.15\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
           "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_TEMP": "27"}
    corner = spice.corner_from_env(env)
    assert corner.header == (tmp_path / "run" / "kitmodels" / "header.spice").resolve()
    assert corner.netlist == (tmp_path / "run" / "kitmodels" / "cells.spice").resolve()
    assert (corner.folder, corner.name, corner.vdd, corner.temp) == (tmp_path / "run", "tt", 1.8, 27.0)


KIT_CELL_TEXT = """* sky130_fd_sc_hd__clkinv_2
.subckt sky130_fd_sc_hd__clkinv_2 A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt own a y
X0 y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_kit_cell_fingers_merge_with_mult_and_other_cells_stay():
    text, merged = km.merge_kit_cells(KIT_CELL_TEXT)
    assert merged == ["sky130_fd_sc_hd__clkinv_2"]
    lines = text.splitlines()
    devices = [line for line in lines[:7] if line.startswith("XM")]
    assert len(devices) == 2
    assert all(line.endswith(" m=2 mult=2") for line in devices)
    assert "X1 y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15" in lines   # not a kit cell: unchanged


def test_merge_refuses_keys_it_would_drop():
    mp = km.merge_parallel
    with pytest.raises(mp.MergeError, match="nf"):
        mp.merge(["X0 a g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2"], junction=False)
    with pytest.raises(mp.MergeError, match="ad"):
        mp.merge(["X0 a g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.1"], junction=False)
    line = "X0 a g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 mult=3"
    assert mp.merge([line, line], junction=False, mult=True)[0].endswith(" m=6 mult=6")
    with pytest.raises(mp.MergeError, match="mult"):
        mp.merge([line, line], junction=False)


# ---------------------------------------------------------------- ngspice
def kit_header(process, temp, vdd):
    """The sign-off header of a corner as the sign-off tool writes it: the kit's section of the
    combined library, its includes with whole paths, then the options, temperature and supply."""
    text = (COMBINED / "sky130.lib.spice").read_text()
    body = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", text, re.S | re.M).group(1)
    lines = []
    for line in body.split("\n"):
        words = line.split()
        if line.startswith(".include "):
            lines.append(f".include {COMBINED / words[1].strip(chr(34))}")
        elif line.startswith(".lib "):
            raise AssertionError(f"section {process} calls another section: {line}")
        elif line.startswith("."):
            lines.append(line)
    lines += [".option seed=1 reltol=1e-3", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def listed_kit_cells():
    config = tomllib.loads((ROOT / "signoff" / "tx.toml").read_text())
    return sorted({cell for bench in config["bench"] for cell in bench.get("cell", [])
                   if cell.startswith("sky130_fd_sc_")})


def kit_cell_text(names):
    text = CELL_FILE.read_text()
    parts = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M | re.I)
        assert match, f"{name} is not in the kit's cell file"
        parts.append(match.group(0))
    return "\n".join(parts) + "\n"


def corners():
    config = tomllib.loads((ROOT / "signoff" / "tx.limits.toml").read_text())
    return {c["name"]: c for c in config["corner"] if c["name"] in ("tt", "ss", "ff")}


def every_size_deck(devices, header):
    """One instance of each distinct (model, l, w, nf), its drain through 10 kohm to the rail
    that it pulls from, its gate on a ramp; the operating point and a 200 ps transient."""
    seen, lines, nodes = {}, [], []
    for device in devices:
        key = (device.model, *(km.number(device.params.get(k, "1")) for k in ("l", "w", "nf")))
        if key in seen:
            continue
        seen[key] = n = len(seen)
        model, l_um, w_um, nf = key
        nf_text = f" nf={nf:g}" if "nf" in device.params else ""
        if "pfet" in model:
            lines += [f"x{n} d{n} gp vdd vdd {model} l={l_um:g} w={w_um:g}{nf_text}",
                      f"r{n} d{n} 0 10k"]
        else:
            lines += [f"x{n} d{n} gn 0 0 {model} l={l_um:g} w={w_um:g}{nf_text}",
                      f"r{n} d{n} vdd 10k"]
        nodes.append(f"v(d{n})")
    return "\n".join([
        "* every device size of the netlist", f".include {header}",
        "vdd vdd 0 {vdd}", "vgn gn 0 pwl(0 0.6 100p 1.2 200p 1.8)",
        "vgp gp 0 pwl(0 1.2 100p 0.6 200p 0)", *lines,
        ".control", "op", f"wrdata op.txt {' '.join(nodes)}", "tran 2p 200p",
        f"wrdata tran.txt {' '.join(nodes)}", ".endc", ".end"]) + "\n", len(seen)


def run_in(folder, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    log = spice.run(deck, folder)
    return (folder / "op.txt").read_bytes(), (folder / "tran.txt").read_bytes(), log


@needs_kit
@pytest.mark.parametrize("name, section", [("tt", "tt"), ("ss", "ss"), ("ff", "ff"), ("tt", "tt_mm")])
def test_every_device_size_gives_identical_output_through_the_reduced_file(tmp_path, monkeypatch,
                                                                           name, section):
    """tt_mm: the mismatch section with seed 1 (the kit draws mismatch in the subcircuits'
    parameters, never in the bins, so a sample is the same sample through the reduced file)."""
    monkeypatch.setattr(km, "PROJECT_FILES", (("circuits", "*.spice"),))
    corner = corners()[name]
    header = tmp_path / "header.spice"
    header.write_text(kit_header(section, corner["temp"], corner["vdd"]))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* the project's cells and the listed kit cells\n"
                       + "".join(p.read_text() for p in sorted((ROOT / "circuits").glob("*.spice")))
                       + kit_cell_text(listed_kit_cells()))
    reduced_header, _ = km.prepare(header, netlist, tmp_path / "run")
    assert "models_fet.spice" in reduced_header.read_text().split("kitmodels/")[-1]
    devices = km.project_devices(netlist)
    deck, count = every_size_deck(devices, header)
    assert count > 20
    full = run_in(tmp_path / "full", deck)
    reduced = run_in(tmp_path / "reduced", deck.replace(f".include {header}", f".include {reduced_header}"))
    assert full[0] == reduced[0] and full[1] == reduced[1]
    assert len(full[1].splitlines()) > 50
    if section.endswith("_mm"):                  # the sample does move the devices
        header.write_text(kit_header(corner["process"], corner["temp"], corner["vdd"]))
        assert run_in(tmp_path / "nominal", deck)[1] != full[1]


@needs_kit
def test_a_device_that_no_kept_bin_covers_is_an_ngspice_error(tmp_path, monkeypatch):
    monkeypatch.setattr(km, "PROJECT_FILES", ())
    monkeypatch.setattr(km, "CONFIGS", ())
    header = tmp_path / "header.spice"
    header.write_text(kit_header("tt", 27, 1.8))
    netlist = write_netlist(tmp_path / "cells.spice",
                            "x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n")
    reduced_header, _ = km.prepare(header, netlist, tmp_path / "run")
    # With a .control block ngspice exits 1; with a plain .op card it exits 0, and only the
    # log's lines tell: run() must raise on both.
    for kind, analysis in (("control", ".control\nop\nwrdata op.txt v(d)\n.endc"), ("card", ".op")):
        folder = tmp_path / kind
        deck = (f"* outside the kept bins\n.include {reduced_header}\nvd d 0 0.9\nvg g 0 1.8\n"
                f"x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=7 l=10\n{analysis}\n.end\n")
        with pytest.raises(spice.BenchError):
            run_in(folder, deck)
        log = (folder / "deck.log").read_text()
        assert "could not find a valid modelname" in log
        assert spice._FATAL.search(log), kind


@needs_kit
def test_every_bench_of_a_corner_gets_the_same_reduced_file(tmp_path):
    """The kit cells that the configurations name count whichever of them a netlist holds."""
    assert "sky130_fd_sc_hd__dfxtp_1" in km.listed_kit_cells()
    header = tmp_path / "header.spice"
    header.write_text(kit_header("tt", 27, 1.8))
    files = []
    for name, cells in (("a", ["sky130_fd_sc_hd__inv_2"]), ("b", ["sky130_fd_sc_hd__dfxtp_1"])):
        netlist = write_netlist(tmp_path / f"{name}.spice", kit_cell_text(cells))
        reduced = km.prepare(header, netlist, tmp_path / name)[0].parent / "04_models_fet.spice"
        files.append(reduced.read_text())
    assert files[0] == files[1]


@needs_kit
def test_ngspice_bins_by_w_over_nf_under_hsa_and_by_w_without(tmp_path, monkeypatch):
    """Bins kept for w = 3 um alone: a w=6 nf=2 device runs under ngbehavior=hsa (w/nf = 3) and
    is refused without it (w = 6): so the reduction keeps the bins of both rules."""
    monkeypatch.setattr(km, "PROJECT_FILES", ())
    header = tmp_path / "header.spice"
    header.write_text(kit_header("tt", 27, 1.8))
    text = (COMBINED / "continuous" / "models_fet.spice").read_text()
    subckts = km.fet_subckts("models_fet.spice", text)
    only_w3 = km.devices_of("x1 d g 0 0 sky130_fd_pr__pfet_01v8 w=3 l=0.15", "w3")
    kept = km.kept_bins(subckts, only_w3, 1e-6, [])
    assert not any(b.holds(0.15e-6, 6e-6) for b in subckts["sky130_fd_pr__pfet_01v8"].bins
                   if b.name in kept["sky130_fd_pr__pfet_01v8"])
    reduced = tmp_path / "models_fet_w3.spice"
    reduced.write_text(km.reduce_text(text, subckts, kept))
    w3_header = tmp_path / "header_w3.spice"
    w3_header.write_text(header.read_text().replace(str(COMBINED / "continuous" / "models_fet.spice"),
                                                    str(reduced)))
    deck = (f"* w/nf binning\n.include {w3_header}\nvd d 0 -0.9\nvg g 0 -1.8\n"
            "x1 d g 0 0 sky130_fd_pr__pfet_01v8 w=6 nf=2 l=0.15\n"
            ".control\nop\nwrdata op.txt i(vd)\n.endc\n.end\n")
    for name, spiceinit in (("hsa", SPICEINIT), ("plain", "set num_threads=1\nset ng_nomodcheck\n")):
        folder = tmp_path / name
        folder.mkdir()
        (folder / ".spiceinit").write_text(spiceinit)
        (folder / "deck.sp").write_text(deck)
        if name == "hsa":
            spice.run(folder / "deck.sp", folder)                 # runs
            assert (folder / "op.txt").read_text().split()
        else:
            with pytest.raises(spice.BenchError):
                spice.run(folder / "deck.sp", folder)
            assert "could not find a valid modelname" in (folder / "deck.log").read_text()


@needs_kit
def test_merged_kit_cells_keep_their_delays(tmp_path):
    """inv_2 drives clkinv_4 into 20 fF; dfxtp_1 takes D on CLK: every edge's delay through the
    merged cells against the kit's own, at tt."""
    names = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__dfxtp_1"]
    plain = kit_cell_text(names)
    merged, which = km.merge_kit_cells(plain)
    assert "sky130_fd_sc_hd__clkinv_4" in which and "sky130_fd_sc_hd__inv_2" in which
    header = tmp_path / "header.spice"
    header.write_text(kit_header("tt", 27, 1.8))
    measures = []
    for edge, (rise, fall) in {"r": ("fall=1", "rise=1"), "f": ("rise=1", "fall=1")}.items():
        measures += [f".meas tran inv_{edge} trig v(a) val=0.9 {rise} targ v(b) val=0.9 {fall}",
                     f".meas tran ck_{edge} trig v(b) val=0.9 {fall} targ v(y) val=0.9 {rise}"]
    # the flop's Q starts unknown: its edges are taken after the clock edges that set them
    measures += [".meas tran q_r trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 td=1.2n rise=1",
                 ".meas tran q_f trig v(clk) val=0.9 rise=4 targ v(q) val=0.9 td=3.2n fall=1"]
    results = []
    for label, cells in (("plain", plain), ("merged", merged)):
        folder = tmp_path / label
        folder.mkdir()
        (folder / "cells.spice").write_text(cells)
        deck = "\n".join([
            "* kit cells' delays", f".include {header}", f".include {folder / 'cells.spice'}",
            "vdd vdd 0 {vdd}", "va a 0 pulse(0 1.8 100p 30p 30p 470p 1n)",
            "xi a 0 0 vdd vdd b sky130_fd_sc_hd__inv_2",
            "xc b 0 0 vdd vdd y sky130_fd_sc_hd__clkinv_4", "cy y 0 20f",
            "vclk clk 0 pulse(0 1.8 200p 30p 30p 470p 1n)", "vd d 0 pulse(0 1.8 900p 30p 30p 1.97n 4n)",
            "xf clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1", "cq q 0 5f",
            *measures, ".tran 1p 4.5n", ".end"]) + "\n"
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(deck)
        log = spice.run(folder / "deck.sp", folder)
        values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M))
        results.append({k: float(values[k]) for k in ("inv_r", "inv_f", "ck_r", "ck_f", "q_r", "q_f")})
    for key, plain_s in results[0].items():
        assert 5e-12 < plain_s < 1e-9, (key, plain_s)
        assert results[1][key] == pytest.approx(plain_s, abs=0.01e-12), key


def test_extracted_kit_cell_with_junction_areas_is_merged_with_them():
    """A kit cell extracted from its layout (the drawn blocks' own configurations simulate their
    kit cells so) carries ad/as/pd/ps: its parallel fingers merge with the mean of their junction
    areas, m times which is their sum, as an extraction's fingers do."""
    text = "\n".join([
        ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y",
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.1 ps=0.96 w=0.65 l=0.15",
        "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.96 as=0.17 ps=1.82 w=0.65 l=0.15",
        "X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.14 ps=1.28 w=1 l=0.15",
        "X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.26 ps=2.52 w=1 l=0.15",
        ".ends", ""])
    merged, cells = km.merge_kit_cells(text)
    assert cells == ["sky130_fd_sc_hd__inv_2"]
    fets = [line for line in merged.splitlines() if line.startswith("X")]
    assert len(fets) == 2
    for line in fets:
        assert "m=2" in line and "mult=2" in line
        assert re.search(r"\bad=", line) and re.search(r"\bps=", line)
