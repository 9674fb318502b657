* SUPPLY
VDD vdd 0 {vdd}

* GAIN CONTROL CURRENT
* the 1 GOhm shunt keeps the 1 uA setting within 0.2 % of its value
VIGS igs 0 {vdd}
IIGC igs igcs {igc}
RIGC igs igcs 1G
VIGC igcs igc 0

* TIA-LIKE SOURCE
* noiseless, so .noise refers the macro's own noise to the input
RSP tiap inp 100 noisy=0
RSN tian inn 100 noisy=0
CSP inp 0 100f
CSN inn 0 100f

* CDR INPUT LOAD
CLP outp 0 100f
CLN outn 0 100f

* MACRO
Xdut vdd 0 inp inn outp outn igc en seg0 seg1 seg2 seg3 seg4 seg5 seg6 nelcellvga
