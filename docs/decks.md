# The run folder's model file and netlist

Every command bench reads its corner through `txlane.spice.corner_from_env()`, which gives the
bench copies of the sign-off header and netlist written in the run's own folder by
txlane/kitmodels.py (`prepare`), not the files that the sign-off tool wrote. Nothing is shared
between runs: each run writes its own copies, in `$SIGNOFF_DIR/kitmodels/`, and every deck names
them by whole path, so decks in a bench's subfolders find them too.

## What is in the folder
- `NN_models_fet.spice`: the kit's FET model file (the file that the corner's section of the
  combined library includes, continuous/models_fet.spice), reduced. For each kit FET subcircuit
  that a device of the run uses, it keeps only the `.model NAME.N` bins whose closed ranges
  (within 1 nm) hold the device's l and either its w or its w/nf. Every other line is the
  kit's: the subcircuits' parameters and their mismatch, the unused subcircuits (whole; they
  cost nothing per instance) and the file's other cards. The first line says which bins were
  kept, for example `sky130_fd_pr__nfet_01v8 11 of 48`.
- `header.spice`: the sign-off header, each line unchanged except the `.include` of the model
  file, which names the reduced copy.
- `cells.spice`: the sign-off netlist, with the parallel fingers of each kit standard cell merged
  into one instance with `m = mult =` the number of fingers (layout/merge_parallel.py's merge,
  the one that merges an extraction's fingers, without junction areas since the kit cells give
  none). A cell with no parallel fingers (dfxtp_1) is copied unchanged.

## Why
- ngspice copies every `.model` card of a subcircuit into each instance of it: an instance of
  the kit's nfet_01v8 (48 bins) holds about 0.78 MB, against about 0.05 MB with only the bins that
  the netlist's sizes reach.
- An X line's m= reaches only the devices directly inside its subcircuit. A kit FET is a
  subcircuit with its M card directly inside, so `m = N` on the FET is N fingers; `mult = N`
  makes the kit draw its mismatch as for N fingers (it divides by sqrt(l w mult)).

## Which bins a device reaches
ngspice 45 picks a bin by l and by w / nf when `ngbehavior=hsa` is set (the sign-off tool's
start-up file sets it), and by w when it is not. Checked (tests/test_kitmodels.py): `pfet_01v8 w=6 nf=2 l=0.15`
with only the bins that hold w = 3 um runs under hsa and stops without it with `could not find a
valid modelname`. Both rules' bins are kept, so a deck run under either setting sees the kit's choice.
The sizes read are those of every kit FET line of the netlist (and the files it includes), of
circuits/*.spice, of the drawn blocks' merged extractions in build/layout/ where they are made,
of the kit standard cells that signoff/*.toml name (from the kit's cell library), and of any deck
lines that a bench passes (`corner_from_env(devices=[...])`). So every bench of a corner gets the
same reduced file whichever cells its netlist holds, and the model stage's decks are the same
circuit, with the same models, in every bench. Numbers take SPICE
suffixes (a kit cell's `w=650000u` is 0.65) and the kit's `.option scale=1.0u`.

A device whose size no kept bin covers stops ngspice with `could not find a valid modelname`
(exit code 0 when the analysis is a plain card): `txlane.spice.run()` raises BenchError on that
line, so the bench fails. A size that is no number (a parameter or an expression) keeps its
subcircuit whole, with a note on stderr: the run is then the kit's own, only larger. A kit FET
that no included file defines, a missing file or a bin whose limits are no numbers is an error.

## Checks and figures
- tests/test_kitmodels.py: a deck with one instance of each of the distinct device sizes of
  circuits/*.spice and the kit cells that signoff/tx.toml's benches list gives byte-identical
  operating points and 200 ps transients (wrdata) through the reduced file and through the kit's,
  at tt, ss and ff and in the tt mismatch section with seed 1; a size outside the kept bins is an
  ngspice error that run() raises; inv_2 driving clkinv_4 merged gives the same six delays to the
  seven printed digits as the kit's cells (dfxtp_1 has no parallel fingers and is unchanged).
- The model stage's driver transient, part 0 (model/drivertran.py deck at tt, codes 18 / 16,
  both tx_predrv and tx_sst_half, the clock buffers and 4:1 muxes extracted, the lane's netlist
  from `signoff sim signoff/tx.toml lane --corner tt`), run three times at commit a437b61 with
  `/usr/bin/time -v ngspice -b tran.sp`, each holding a driver-transient slot, on a shared machine
  (extracted layouts, capacitance only):

  | header, netlist | resident | analysis | output |
  |---|---|---|---|
  | the kit's model file, the sign-off netlist | 1.42 GB | 211.8 s | |
  | the reduced file, the sign-off netlist | 0.34 GB | 211.1 s | byte-identical |
  | the reduced file, kit cells merged | 0.33 GB | 203.0 s | every saved node within 0.17 uV, far-end crossings within 1.1e-5 ps |

  Analysis time is the same within the machine's noise: the model bins cost memory and set-up,
  not Newton iterations.
