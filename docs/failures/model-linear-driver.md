# Model: a linear driver read the slow corner's eye far too open

Seen: a linear model of the driver (each pad segment the least-squares linear function of the four
bits around it, from the ss block transient of model/drivertran.py) gave 312.1 mV and 0.688 UI for
PRBS7 through the long channel with the long preset (three idle-started segments of 96 bits, the
words tx_logic sent on the model), where the model that keeps the segments as they are gave
277.1 mV and 0.547 UI on the same bits (13 % and 26 % higher; model on the ss stage of
`signoff sim signoff/tx.toml modeldev --corner ss`, 2026-12-19). Against the transistor lane's
first ss figures (README, 248.1 mV and 0.58 UI, the whole-run lane) the linear model is 26 % and
19 % high.
Cause: at ss the legs' AOI22 gates do not finish their swing within one UI, so an edge depends on
the bits before it (its delay and its shape), and the 4:1 mux's windows move rising and falling
edges by different amounts (14 ps between the extremes at ss); a linear sum of one pulse response
cannot hold either.
Fix: the driver is modelled by its pad waveform one UI at a time, looked up by the edge and the
two bits before it, placed at the offset of the window that sends it (model/driver.py). Checked out of sample against a
separate ss block transient with post 8/32 on PRBS7: 261.0 mV / 0.672 UI (transistors) against
273.5 mV / 0.688 UI (model), docs/model.md.
