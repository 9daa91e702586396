* Replica bench deck: tx_replica with its external resistor and the kit-cell sources of its static
* inputs and of cmp_clk. benches/replica/comparator.py fills in the two include paths, loads the
* deck once into one ngspice session (pipe mode) and, for each decision that tx_logic asks for,
* sets the sources with `alter` and runs one transient: every static input steps from the
* previous decision's level to this one's at the change time, and cmp_clk rises as much later as
* the logic raised it. The circuit is parsed once, so every decision of a mismatch sample sees the
* same random draw from the header's .option seed. No seed is set here.
* The driver section (between the markers) is kept only in the deck of the driver's operating
* points (benches/replica/replica.py), after everything else, so that the replica's devices draw
* the same mismatch there as in the search, and the driver the numbers after them.
.include @HEADER@
.include @NETLIST@

* tx_replica supply, and a separate bench supply for the kit standard cells that act as sources.
vvdd vdd 0 {vdd}
vvss vss 0 0
vbench vddb 0 {vdd}

* The replica, first of all devices: ngspice draws each device's mismatch as it expands the deck,
* in order, so the replica's draw does not depend on the sources after it. rext: the external
* precision resistor (422 ohm, 0.1 %) with 1 pF of pin and board.
xrep pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 cal_pd cmp_clk rext cmp_out en vdd vss tx_replica
rrext rext 0 422
crext rext 0 1p

* Static levels through kit buffers. Each source is a PULSE from the previous level (v1) to this
* decision's level (v2), both 0 or vdd, at the change time; comparator.py alters all seven fields.
* Six code bits a side (txlane/codes.py): pu0 / pd0 the half unit, pu5 / pd5 the MSB.
vpu0 s_pu0 0 pulse(0 0 1n 50p 50p 1 2)
vpu1 s_pu1 0 pulse(0 0 1n 50p 50p 1 2)
vpu2 s_pu2 0 pulse(0 0 1n 50p 50p 1 2)
vpu3 s_pu3 0 pulse(0 0 1n 50p 50p 1 2)
vpu4 s_pu4 0 pulse(0 0 1n 50p 50p 1 2)
vpu5 s_pu5 0 pulse(0 0 1n 50p 50p 1 2)
vpd0 s_pd0 0 pulse(0 0 1n 50p 50p 1 2)
vpd1 s_pd1 0 pulse(0 0 1n 50p 50p 1 2)
vpd2 s_pd2 0 pulse(0 0 1n 50p 50p 1 2)
vpd3 s_pd3 0 pulse(0 0 1n 50p 50p 1 2)
vpd4 s_pd4 0 pulse(0 0 1n 50p 50p 1 2)
vpd5 s_pd5 0 pulse(0 0 1n 50p 50p 1 2)
vcal s_cal 0 pulse(0 0 1n 50p 50p 1 2)
ven s_en 0 pulse(0 0 1n 50p 50p 1 2)
xbpu0 s_pu0 0 0 vddb vddb pu0 sky130_fd_sc_hd__buf_2
xbpu1 s_pu1 0 0 vddb vddb pu1 sky130_fd_sc_hd__buf_2
xbpu2 s_pu2 0 0 vddb vddb pu2 sky130_fd_sc_hd__buf_2
xbpu3 s_pu3 0 0 vddb vddb pu3 sky130_fd_sc_hd__buf_2
xbpu4 s_pu4 0 0 vddb vddb pu4 sky130_fd_sc_hd__buf_2
xbpu5 s_pu5 0 0 vddb vddb pu5 sky130_fd_sc_hd__buf_2
xbpd0 s_pd0 0 0 vddb vddb pd0 sky130_fd_sc_hd__buf_2
xbpd1 s_pd1 0 0 vddb vddb pd1 sky130_fd_sc_hd__buf_2
xbpd2 s_pd2 0 0 vddb vddb pd2 sky130_fd_sc_hd__buf_2
xbpd3 s_pd3 0 0 vddb vddb pd3 sky130_fd_sc_hd__buf_2
xbpd4 s_pd4 0 0 vddb vddb pd4 sky130_fd_sc_hd__buf_2
xbpd5 s_pd5 0 0 vddb vddb pd5 sky130_fd_sc_hd__buf_2
xbcal s_cal 0 0 vddb vddb cal_pd sky130_fd_sc_hd__buf_2
xben s_en 0 0 vddb vddb en sky130_fd_sc_hd__buf_2

* Comparator clock through a kit buffer: low at the start of each transient, a 50 ps rising edge
* at the time the logic raised it, then high for the rest of the run (comparator.py alters it).
vclk s_clk 0 pulse(0 0 1n 50p 50p 1 2)
xbclk s_clk 0 0 vddb vddb cmp_clk sky130_fd_sc_hd__buf_2

* cmp_out drives a logic input (a kit inverter as its load).
xlcmp cmp_out 0 0 vddb vddb cmp_load sky130_fd_sc_hd__inv_2

* @DRIVER_BEGIN@ (only in the deck of the driver's operating points; the search has no driver)
* The driver's data (m = p) and post inputs through kit buffers of their own; the replica's
* decisions need neither, so they are here, after the replica, with the driver.
vdat s_dat 0 pulse(0 0 1n 50p 50p 1 2)
vpost s_post 0 0
xbdat s_dat 0 0 vddb vddb dat sky130_fd_sc_hd__buf_2
xbpost s_post 0 0 vddb vddb postlo sky130_fd_sc_hd__buf_2
* The driver half at the same codes: all post = 0, en = 1, m = p = data level, into 50 ohm to
* vdd/2 (the operating point of the impedance rows).
xdrv dat dat pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ postlo postlo postlo postlo postlo postlo postlo postlo postlo postlo postlo postlo postlo postlo
+ postlo postlo postlo postlo postlo postlo postlo postlo postlo postlo postlo postlo postlo postlo
+ postlo postlo postlo postlo en pad vdd vss tx_sst_half
rload pad term 50
vterm term 0 {vdd/2}
* @DRIVER_END@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
.endc
.end
