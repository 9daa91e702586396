# The closed-loop harness ran too slowly for the 1 ms drift runs

**Seen.** The first model/calloop.py run of tx_logic took 17.8 s for 50,000 word clocks
(2,800 word clocks a second; a plain Verilog testbench without cocotb took 21 s), far too slow for
drift runs of about 94,000 word clocks each way. Later, every run around the model's comparator
took about 4 s even for 20 word clocks.

**Cause.** Icarus runs procedural loops slowly, and two constructs made it run them many times a
clock: the PRBS unrolled in an always_comb over a vector that the block also read (each bit
written re-triggered it), and registers written bit by bit in a loop (each bit's update re-ran
the continuous logic that read the vector). The 4 s came from cocotb's assertion rewriting,
which by default rewrites every Python file imported in the simulator, so that importing scipy
took 2.7 s instead of 0.9 s.

**Fix.** tx_prbs builds the word from continuous assignments on one net a bit, the post
thermometer is continuous logic registered as a vector; the harness sets
COCOTB_REWRITE_ASSERTION_FILES to its own test module. 50,000 word clocks now take about 3 s
(15,000 to 23,000 word clocks a second with the comparator in the loop), and a short run about 1 s.
