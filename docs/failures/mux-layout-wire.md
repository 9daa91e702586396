# tx_mux4to1 layout: the first floorplan's wire on y moved the window figure by -20 ps at ss

**Seen.** The first drawn tx_mux4to1 (y on one metal2 track in the channel between the NMOS and
PMOS rows, reached by a metal1 line from every NAND4 stack and every NAND4 PMOS; a vss shield
on both sides of every clock track; the gates of the NAND3 contacted at both ends of the
channel on long metal1 risers) passed drc and lvs, but its extraction put 19.2 fF of wire on y,
12.1 fF on each n_i and 13.1 fF on each phase. With NAND3 3 / 2.5 um and NAND4 2 / 7 um (near
sizes that met the row on the schematic: with the NAND4 PMOS at 7.5 um, -6.3 ps at ss and -0.2
ps at ff) the extracted block gave -28.0 ps at ss and -5.1 ps at ff (the bench's deck on a
scratch copy of the netlists, not kept).

**Cause.** y's eight lines crossed the whole channel under every track; the risers of
neighbouring NAND3 columns ran side by side over 8.5 um (1.5 fF between a phase and its
neighbours, 1.4 fF between a phase and an a_i); the interior shields added to the phases'
ground capacitance. The extra load on y and n_i slows the falling path (the NAND3's PMOS into
n_i and the four-high stack into y) more than the rising one at ss.

**Fix.** y runs on two metal2 tracks over the device rows (one over the NMOS row at the stacks'
drains, one over the PMOS row at the PMOS drains), joined once at the right end; the four
clock tracks lie side by side between two shields (neighbours that are still when a phase
switches: the phases that switch together, c0 with c180 and c90 with c270, are not
neighbours), with the NAND3 gates contacted under them on short risers. Extracted: y 15.5 fF,
each n_i 11.2 fF, each phase 8.7 to 8.8 fF; the sizes were then set on the extracted layout.
