# Channel fit: wrapped phase, a slow fit and a wrong pulse check

1. Seen: the fitted ladder had a negative delay. Cause: the phase error used a wrapped angle.
   Fix: the phase is unwrapped, and the ladder delay is bounded to 20-300 ps.
2. Seen: the fit ran 110 s and stopped at its evaluation limit. Cause: the ladder was evaluated
   section by section, its parameters were degenerate and the S11 weight was too high for the
   pads' own reflection. Fix: a closed form for ten identical sections (Chebyshev powers of the
   section matrix), an S11 weight of 1 and a lower bound on the plain L; about 3 s a channel.
3. Seen: the check of the FFT-based pulse failed on a known low-pass. Cause: the check compared a
   Gaussian-filtered pulse with the unfiltered one. Fix: it compares with the pulse smoothed by
   the same Gaussian.
