* chan_term: 100 ohm differential far-end termination of the lane's channels (hand-written,
* bench model, not a circuit of the IP).
* Topology: 50 ohm from outp and from outn to a centre node, 10 pF from the centre to ground.
* Differential mode: 100 ohm (the centre is a virtual ground for it, the capacitor carries no
* differential current). Common mode: 25 ohm in series with 10 pF (10.6 ohm at 1.5 GHz), so a
* common-mode step is absorbed too; at DC the termination draws no common-mode current, so the
* driver sets the common-mode level. The far-end 200 fF pad capacitors are in the channel
* subcircuits (benches/channels/short.spice, long.spice), not here.
* Ports: outp outn; ground is node 0.
.subckt chan_term outp outn
RTP outp tcm 50
RTN outn tcm 50
CTCM tcm 0 10p
.ends chan_term
