# tx_predrv: an lvt NMOS in the rising path moved the slow corner the wrong way

Seen: in design runs for the pads' common-mode tone (docs/attempts/cm_tone.md, run v8), the i3
and i3b NMOS as nfet_01v8_lvt (4.4 um in place of 5.6 um of nfet_01v8) moved the pads' falls
against their rises by -5.0 ps at tt and -9.7 ps at ss: the slow corner, which needed its falls
later, got them earlier still (cm_tone_mv on the proxy 12.2 -> 19.9 mV at ss).
Cause: the change rested on a guess, not checked first: that the legs' lvt data NMOS gains on
their regular pull-up at ss and that an lvt device in the predriver's rising path would gain the
same way. Against the 5.6 um regular NMOS, the 4.4 um lvt one slowed the rising path more at ss
than at tt (why was not looked into further).
Fix: none kept; the drawn sizes keep nfet_01v8 throughout.
