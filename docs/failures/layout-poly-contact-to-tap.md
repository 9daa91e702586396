# Layout: comb poly contacts too near the tap under the supply line

Seen: Magic (full rules): 704 of 'poly contact spacing to P-diffusion < 0.235um (licon.9 +
psdm.5a)', at every trim comb's contact. The KLayout deck did not flag it.
Cause: in a trim strip the comb's licon sat 0.195 um from the tap under the strip's supply line;
Magic counts the p-tap (and the n-tap in the PMOS strips) as diffusion of the opposite implant
and wants 0.235 um.
Fix: the tap and its line moved 0.05 um further out (the tap now 0.245 um from the licon), and
the strips' x positions with them so that B and C still share their tap.
