"""model/drivertran.py: the block transient's deck holds its source times on the 1/9 ps grid at full
precision, and saves what the stage reads."""
import re

import pytest

from model import drivertran
from txlane import timegrid


def deck_text():
    bits, _, _ = drivertran.part_bits(0)
    text, tstop = drivertran.deck("header.spice", "netlist.spice", 1.8, 20, 18, bits, "tran.dat")
    return text, tstop


def source_times(text):
    """Every time of the pulse and PWL sources of the deck, as printed."""
    times = []
    for line in text.splitlines():
        pulse = re.search(r"pulse\((\S+) (\S+) (.*)\)", line)
        pwl = re.search(r"pwl\((.*)\)", line)
        if pulse:
            times += pulse.group(3).split()
        elif pwl:
            times += pwl.group(1).split()[0::2]
    return times


def test_every_source_time_is_on_the_grid_at_full_precision():
    text, tstop = deck_text()
    times = source_times(text)
    assert len(times) > 100                  # four pulses and eight streams of corners
    for printed in times:
        value = float(printed)
        assert value == timegrid.at(value)   # on the grid, and printed so that it reads back exactly
        assert printed == timegrid.fmt(value)
    tran = re.search(r"^\.tran \S+ (\S+) ", text, re.M).group(1)
    assert float(tran) == timegrid.at(tstop)


def test_stream_changes_meet_no_clock_corner():
    # the corners of the phases' pulses, in ticks, as ngspice places them (td + n per, plus tr,
    # plus tr + pw, plus tr + pw + tf), against the corners of the streams' PWL sources
    text, tstop = deck_text()
    clock, streams = set(), set()
    for line in text.splitlines():
        pulse = re.search(r"pulse\(\S+ \S+ (.*)\)", line)
        pwl = re.search(r"pwl\((.*)\)", line)
        if pulse:
            td, tr, tf, pw, per = (timegrid.ticks(float(x)) for x in pulse.group(1).split())
            n = 0
            while td + n * per < timegrid.ticks(tstop):
                base = td + n * per
                clock |= {base, base + tr, base + tr + pw, base + tr + pw + tf}
                n += 1
        elif pwl:
            streams |= {timegrid.ticks(float(x)) for x in pwl.group(1).split()[0::2]} - {0}
    assert len(clock) > 50 and len(streams) > 50
    assert not clock & streams


def test_the_deck_saves_only_what_the_stage_reads():
    text, _ = deck_text()
    saved = re.search(r"^\.save (.*)$", text, re.M).group(1).split()
    written = re.search(r"^wrdata tran\.dat (.*)$", text, re.M).group(1).split()
    assert saved == written == drivertran.COLUMNS == ["v(txp)", "v(txn)", "v(rxp)", "v(rxn)"]


def test_an_off_grid_source_time_is_refused(monkeypatch):
    monkeypatch.setattr(drivertran, "CLK_DELAY", 0.2e-9 + 0.05e-12)
    bits, _, _ = drivertran.part_bits(0)
    with pytest.raises(timegrid.OffGridError):
        drivertran.deck("header.spice", "netlist.spice", 1.8, 20, 18, bits, "tran.dat")
