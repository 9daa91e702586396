"""model/deckcache.py: which decks count as the same simulation, and the copy of a run's files."""
import os

import pytest

from model import deckcache

CELLS = """* The cells of bench {bench}
.subckt leaf a b
r1 a b 1k
.ends
.subckt used a b
* a comment inside
x1 a b leaf
.ends
.subckt unused a b
r1 a b {unused}
.ends
"""
DECK = """* a deck
.include {folder}/header.spice
.include {folder}/cells.spice
.include {kit}
xtop n1 0 used
v1 n1 0 1
.control
op
wrdata out.dat v(n1)
.endc
.end
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "build").mkdir(parents=True)
    kit = tmp_path / "kit" / "models.spice"       # outside the project: named by path, size, mtime
    kit.parent.mkdir()
    kit.write_text("* kit models\n")
    monkeypatch.setattr(deckcache, "ROOT", root)
    monkeypatch.setattr(deckcache, "CACHE_DIR", root / "build" / "deck-cache")
    monkeypatch.setattr(deckcache, "ngspice_version", lambda: "ngspice-test")

    def folder(name, bench="lane", unused="2k", leaf="1k", header=".temp 27", spiceinit="set x"):
        path = root / "build" / name
        path.mkdir(parents=True)
        (path / "header.spice").write_text(header + "\n")
        (path / "cells.spice").write_text(CELLS.format(bench=bench, unused=unused).replace(
            "r1 a b 1k", f"r1 a b {leaf}"))
        (path / ".spiceinit").write_text(spiceinit + "\n")
        (path / "deck.sp").write_text(DECK.format(folder=path, kit=kit))
        return path
    folder.kit = kit
    return folder


def key_of(path):
    return deckcache.key(path / "deck.sp", path)


def test_the_same_simulation_from_other_benches_has_one_key(project):
    a = project("a", bench="lane", unused="2k")
    b = project("b", bench="deemph", unused="5k")        # differs in a subcircuit never reached
    assert key_of(a) == key_of(b)


@pytest.mark.parametrize("change", [{"leaf": "2k"}, {"header": ".temp 100"}, {"spiceinit": "set y"}])
def test_what_the_deck_simulates_changes_its_key(project, change):
    assert key_of(project("a")) != key_of(project("b", **change))


def test_a_kit_file_stands_for_itself_by_path_size_and_time(project):
    a = project("a")
    before = key_of(a)
    project.kit.write_text("* kit models, changed\n")
    os.utime(project.kit, ns=(1, 1))
    assert key_of(a) != before


def test_unparsed_definitions_keep_every_line():
    lines = [".subckt a x", ".subckt b y", ".ends", ".ends", "xa 1 a"]
    assert deckcache._pruned(lines) == lines


def test_only_decks_that_write_wrdata_tables_alone_are_cached():
    assert deckcache.cacheable("op\nwrdata a.dat v(1)\nwrdata b.dat v(2)\nwrdata a.dat v(3)\n") == [
        "a.dat", "b.dat"]
    for other in ["write raw.raw", "print v(1) > x.txt", "vin 1 0 pwl file=in.txt", "op"]:
        assert deckcache.cacheable(f"{other}\n" + ("" if other == "op" else "wrdata a.dat v(1)\n")) is None


def test_a_second_bench_gets_the_first_ones_files(project):
    a, b = project("a"), project("b", bench="deemph")
    calls = []

    def simulate_in(folder):
        def simulate():
            calls.append(folder)
            (folder / "out.dat").write_text("t v\n0 1\n")
            (folder / "deck.log").write_text("ngspice log\n")
        return simulate
    assert deckcache.run(a / "deck.sp", a, simulate_in(a)) is False
    assert deckcache.run(b / "deck.sp", b, simulate_in(b)) is True
    assert calls == [a]
    assert (b / "out.dat").read_text() == "t v\n0 1\n" and (b / "deck.log").is_file()


def test_a_failed_run_leaves_no_entry(project):
    a = project("a")

    def fails():
        raise RuntimeError("ngspice failed")
    with pytest.raises(RuntimeError):
        deckcache.run(a / "deck.sp", a, fails)
    ran = []
    deckcache.run(a / "deck.sp", a, lambda: ran.append(1))
    assert ran == [1]
