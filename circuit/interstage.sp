.subckt interstage INP INN O1P O1N O2P O2N O3P O3N O4P O4N VCC GND

* transformer, per half winding
* lph and lsh come from the coupled-inductor model, not from a field solver
* sized on the extracted array, whose cells show 12.1 - j41.7 ohm each at tt, so that the driver
* with its own output capacitance sees about 80 ohm in parallel and the most gain at slow_hot
.param lph=50p
.param lsh=11p
.param kps=0.75
.param fcenter=45g
.param quality=15
.param rph={6.2831853*fcenter*lph/quality}
.param rsh={6.2831853*fcenter*lsh/quality}

* supply feed
.param lfeed=50p
.param rfeed={6.2831853*fcenter*lfeed/quality}
.param cbw=30u

* four lines of 60 um (3 um width and spacing), loop inductance split per conductor
.param lline=20p
.param rline={6.2831853*fcenter*lline/quality}
.param cline=1.5f

* primary tuning
.param cpw=5.3u

* TopMetal2 primary over a TopMetal1 secondary, 8 fF of overlap in all, half at each end
.param cwind=4f
.param cpin=2f

* primary
lpa INP pa {lph}
rpa pa ctp {rph}
lpb ctp pb {lph}
rpb pb INN {rph}
lfeed VCC feed {lfeed}
rfeed feed ctp {rfeed}
xbypass ctp GND cap_cmim w={cbw} l={cbw}
xtune INP INN cap_cmim w={cpw} l={cpw}
xpinp INP GND cparasitic c={cpin}
xpinn INN GND cparasitic c={cpin}

* secondary, centre tap grounded
lsa secp sa {lsh}
rsa sa GND {rsh}
lsb GND sb {lsh}
rsb sb secn {rsh}
ka lpa lsa {kps}
kb lpb lsb {kps}
xwindp INP secp cparasitic c={cwind}
xwindn INN secn cparasitic c={cwind}

* lines to the cells, equal length
l1p secp line1p {lline}
r1p line1p O1P {rline}
l1n secn line1n {lline}
r1n line1n O1N {rline}
l2p secp line2p {lline}
r2p line2p O2P {rline}
l2n secn line2n {lline}
r2n line2n O2N {rline}
l3p secp line3p {lline}
r3p line3p O3P {rline}
l3n secn line3n {lline}
r3n line3n O3N {rline}
l4p secp line4p {lline}
r4p line4p O4P {rline}
l4n secn line4n {lline}
r4n line4n O4N {rline}

* line wire loads
xs1p secp GND cparasitic c={cline}
xs1n secn GND cparasitic c={cline}
xs2p secp GND cparasitic c={cline}
xs2n secn GND cparasitic c={cline}
xs3p secp GND cparasitic c={cline}
xs3n secn GND cparasitic c={cline}
xs4p secp GND cparasitic c={cline}
xs4n secn GND cparasitic c={cline}
xe1p O1P GND cparasitic c={cline}
xe1n O1N GND cparasitic c={cline}
xe2p O2P GND cparasitic c={cline}
xe2n O2N GND cparasitic c={cline}
xe3p O3P GND cparasitic c={cline}
xe3n O3N GND cparasitic c={cline}
xe4p O4P GND cparasitic c={cline}
xe4n O4N GND cparasitic c={cline}

.ends interstage
