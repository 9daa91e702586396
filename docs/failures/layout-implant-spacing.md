# Layout: nsdm and psdm of neighbouring devices too close

Seen: KLayout: 80 of nsdm.1 and 82 of psdm.1 (spacing 0.38 um) at the post inverter beside the
AOI22 (NMOS and PMOS), between the data PMOS's n-tap and the inverter, between the decode's
diffusions, and between a dummy res_high_po and its p-tap.
Cause: every diffusion got its own implant, 0.125 um around it; two diffusions of the same type
0.35 to 0.4 um apart then leave 0.1 to 0.15 um between their implants, below the 0.38 um that the
kit allows between two pieces that are not merged.
Fix: one implant over neighbouring diffusions of a type (inverter and AOI22, each half of the
decode row); the data PMOS's n-tap shortened to 1.0 um so that its nsdm keeps 0.45 um from the
inverter's; the dummy's p-tap 1.6 um from the resistor's centre instead of 1.4.
