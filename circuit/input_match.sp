.subckt input_match INP INN OUTP OUTN VBD GND

* transformer, per half winding
* lph and lsh come from the coupled-inductor model, not from a field solver
* sized for s11 from 100 ohm into the driver bases, 11.5 - j54 ohm differential at 45 GHz
.param lph=80p
.param lsh=100p
.param kps=0.75
.param fcenter=45g
.param quality=15
.param rph={6.2831853*fcenter*lph/quality}
.param rsh={6.2831853*fcenter*lsh/quality}

* primary tuning
.param cpw=2u

* TopMetal2 primary over a TopMetal1 secondary, 8 fF of overlap in all, half at each end
.param cwind=4f
.param cpin=2f

* primary, centre tap grounded
lpa INP pa {lph}
rpa pa GND {rph}
lpb GND pb {lph}
rpb pb INN {rph}
xtune INP INN cap_cmim w={cpw} l={cpw}
xpinp INP GND cparasitic c={cpin}
xpinn INN GND cparasitic c={cpin}

* secondary, centre tap carries the base bias
lsa OUTP sa {lsh}
rsa sa VBD {rsh}
lsb VBD sb {lsh}
rsb sb OUTN {rsh}
ka lpa lsa {kps}
kb lpb lsb {kps}
xwindp INP OUTP cparasitic c={cwind}
xwindn INN OUTN cparasitic c={cwind}
xpoutp OUTP GND cparasitic c={cpin}
xpoutn OUTN GND cparasitic c={cpin}

.ends input_match
