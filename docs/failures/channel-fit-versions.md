# The channel netlists no longer matched a fresh fit

**Seen.** `benches/channels/fit.py --check` (run by `make build` and by tests/test_channels.py)
failed in a new virtual environment: the fresh fit wrote other ladder values (for example a skin
pair of 0.29731 ohm where the committed long channel had 0.27265), with the same fitted losses
(13.98 dB at 1.5 GHz long, 4.02 dB short) and the same reflection bound.

**Cause.** The Makefile installed numpy and scipy unpinned, and the least-squares fit of the skin
and dielectric branches has several equally good optima; another scipy landed on another one. The
check compares the netlists text for text, so it refused them.

**Fix.** The Makefile and pyproject.toml pin the Python packages (numpy 2.4.6, scipy 1.17.1,
scikit-rf 2.3.0, matplotlib 3.11.2, pytest 9.2.0, cocotb 2.1.0), and the channel netlists were
regenerated with them. Every lane figure after this change was simulated on the regenerated
channels.

**Seen again, with the pinned packages.** On a machine whose processor has AVX-512, `make build`
failed the same check: OpenBLAS picks other kernels there (and its Haswell kernels, forced, gave a
third set of values), the fit ended on another optimum (0.27265 ohm for that skin pair against the
committed 0.29731), with the same losses to 0.001 dB.

**Cause.** Which optimum the fit ends on depends on the last bits of the arithmetic, so pinning
the packages is not enough: the processor's kernels count too.

**Fix.** The check no longer compares element values. It reads each committed netlist back,
requires the generator to write that netlist again from its own element values (so a hand edit
is refused), and compares its response with the fresh fit's: insertion loss within 0.05 dB at
every point from 10 MHz to 6 GHz, worst S11 within 1 dB, group delay at 1.5 GHz within 2 ps
(benches/channels/fit.py, same_fit; tests/test_channels.py). The committed netlists are
unchanged, so no lane figure moved.
