# Benches run outside signoff: other devices than in sign-off

Seen: the replica bench run outside signoff with a corner's header and netlist (the SIGNOFF_* variables
set in a shell, ngspice started from the run folder) gave zout_pd_ohm = 51.68 at tt; under
`signoff sim signoff/tx.toml replica --corner tt` the same codes (pu 10, pd 8) gave 51.78 ohm.
The pull-down pair's level pdn differed by 2 mV at the same codes (about half a code step at the
comparator), and loading the deck of one tx_sst_half and tx_replica took 43 s instead of 4 s.
Cause: ngspice read no start-up file. The sign-off tool gives every command bench
SPICE_USERINIT_DIR, whose .spiceinit holds `set ngbehavior=hsa` (the kit's own start-up file,
sky130A/libs.tech/ngspice/spinit, sets it so that the models read w as the total width of nf
fingers) and `set ng_nomodcheck`. Without it the devices drawn with nf = 2 or more (the legs'
data inverters, the predrivers' output stages) are other devices.
Fix: the driver and replica benches are run through `signoff sim`, or outside it only with
SPICE_USERINIT_DIR pointing at a folder whose .spiceinit holds the lines that signoff writes.
Every figure of these benches was taken again that way.
