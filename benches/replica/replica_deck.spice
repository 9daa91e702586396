* Replica bench deck: one decision of the calibration search, and the driver's pad at the same
* codes, in one deck so that one mismatch sample covers the replica, the comparator and the driver.
* replica.py fills in the two include paths, loads the deck once into one ngspice session (pipe
* mode) and, for each step of the search, sets the static levels with `alter` (code bits, cal_pd,
* driver data: 0 V or vdd) and runs a transient. The circuit is parsed once, so every run of a
* mismatch sample sees the same random draw from the header's .option seed. No seed is set here.
.include @HEADER@
.include @NETLIST@

* tx_ supply, and a separate bench supply for the kit standard cells that act as sources.
vvdd vdd 0 {vdd}
vvss vss 0 0
vbench vddb 0 {vdd}

* Static levels through kit buffers. replica.py sets each of vpu*, vpd*, vcal, vdat to 0 or vdd.
vpu0 s_pu0 0 0
vpu1 s_pu1 0 0
vpu2 s_pu2 0 0
vpu3 s_pu3 0 0
vpu4 s_pu4 0 0
vpd0 s_pd0 0 0
vpd1 s_pd1 0 0
vpd2 s_pd2 0 0
vpd3 s_pd3 0 0
vpd4 s_pd4 0 0
vcal s_cal 0 0
vdat s_dat 0 0
ven s_en 0 {vdd}
vpost s_post 0 0
xbpu0 s_pu0 0 0 vddb vddb pu0 sky130_fd_sc_hd__buf_2
xbpu1 s_pu1 0 0 vddb vddb pu1 sky130_fd_sc_hd__buf_2
xbpu2 s_pu2 0 0 vddb vddb pu2 sky130_fd_sc_hd__buf_2
xbpu3 s_pu3 0 0 vddb vddb pu3 sky130_fd_sc_hd__buf_2
xbpu4 s_pu4 0 0 vddb vddb pu4 sky130_fd_sc_hd__buf_2
xbpd0 s_pd0 0 0 vddb vddb pd0 sky130_fd_sc_hd__buf_2
xbpd1 s_pd1 0 0 vddb vddb pd1 sky130_fd_sc_hd__buf_2
xbpd2 s_pd2 0 0 vddb vddb pd2 sky130_fd_sc_hd__buf_2
xbpd3 s_pd3 0 0 vddb vddb pd3 sky130_fd_sc_hd__buf_2
xbpd4 s_pd4 0 0 vddb vddb pd4 sky130_fd_sc_hd__buf_2
xbcal s_cal 0 0 vddb vddb cal_pd sky130_fd_sc_hd__buf_2
xbdat s_dat 0 0 vddb vddb dat sky130_fd_sc_hd__buf_2
xben s_en 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbpost s_post 0 0 vddb vddb postlo sky130_fd_sc_hd__buf_2

* Comparator clock: 3.2 ns period (1.6 ns high), 50 ps edges, through a kit buffer. One rising edge
* at 0.3 ns per run; replica.py reads cmp_out at 3.45 ns, at the end of that period (the NAND
* latch is static, so a slower clock from the logic only holds it longer).
vclk s_clk 0 PULSE(0 {vdd} 0.3n 50p 50p 1.55n 3.2n)
xbclk s_clk 0 0 vddb vddb cmp_clk sky130_fd_sc_hd__buf_2

* The replica. rext: the external precision resistor (422 ohm, 0.1 %) with 1 pF of pin and board.
xrep pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 cal_pd cmp_clk rext cmp_out en vdd vss tx_replica
rrext rext 0 422
crext rext 0 1p
* cmp_out drives a logic input (a kit inverter as its load).
xlcmp cmp_out 0 0 vddb vddb cmp_load sky130_fd_sc_hd__inv_2

* @DRIVER_BEGIN@ (calibrate() leaves out the lines from here to DRIVER_END: the search needs no driver)
* The driver half at the same codes: all post = 0, en = 1, m = p = data level, into 50 ohm to vdd/2.
xdrv dat dat pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4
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
option numdgt=9
.endc
.end
