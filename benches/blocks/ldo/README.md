# Block bench: tx_ldo (not a sign-off bench)

`ldo_bench.py` writes plain ngspice decks for circuits/tx_ldo.spice into a run folder (default
build/ldo_bench/TEST_CORNER_CODE/, with a .spiceinit holding the kit's ngspice lines) and runs them
on the design-time headers build/hdr/{tt,ss,ff}.spice (`make headers`). The loads are bench-only:
ideal resistors for the legs' DC load (100 ohm = vreg/100, the idle load; 200 ohm = vreg/200, the
PRBS load; none = legs off), an ngspice switch for the load step and a pulse current source for the
rising pads' charge (0.15 pC triangles, 100 ps wide, every 1/1.5 GHz).

    python3 benches/blocks/ldo/ldo_bench.py dc    CORNER            # codes 0..7 x three loads, en = 0
    python3 benches/blocks/ldo/ldo_bench.py loop  CORNER [--code S] # loop gain at the three loads
    python3 benches/blocks/ldo/ldo_bench.py start CORNER [--code S] # en rising, idle load, 2 % settling
    python3 benches/blocks/ldo/ldo_bench.py step  CORNER [--code S] # idle -> PRBS load + pulses, pp
    python3 benches/blocks/ldo/ldo_bench.py zout  CORNER [--code S] # output impedance, idle load
    python3 benches/blocks/ldo/ldo_bench.py psrr  CORNER [--code S] # vreg / vdd, idle load

The loop gain is measured by breaking the loop at the error amplifier's input (the gate of xi2, in a
copy of the netlist written to the run folder): 1 MH from vreg to the gate, 1 F from the gate to the
ac source, T = -v(vreg). Each run prints RESULT lines and a `BENCH: CPU` line; a failed simulation,
a missing or unparsed output, an unknown corner or code exits non-zero.

`--plot FILE` (start and step) writes vreg(t) of that run to a PNG: docs/plots/ldo_start_ss.png
and docs/plots/ldo_step_ss.png were written by
`.venv/bin/python benches/blocks/ldo/ldo_bench.py start ss --code 3 --plot docs/plots/ldo_start_ss.png`
and the same with `step` (schematic, design-time ss header).
