.subckt array_feeds S1P S1N S2P S2N S3P S3N S4P S4N I1P I1N I2P I2N I3P I3N I4P I4N
+ O1P O1N O2P O2N O3P O3N O4P O4N P1P P1N P2P P2N P3P P3N P4P P4N

* signal wiring of the drawn array, which extraction leaves without inductance and resistance
* Inductance is 0.45 ph/um over the ground plane, with a third of a run that the devices tap
* along its length. Resistance is the kit's sheet and via resistance, and the output lines take
* Q = 15 at 45 GHz as the transformers do.
* base feed a side: 2.4 um TopMetal1 over the spine, two TopVia1 cuts into each of two Metal5
* tracks (1 um by 52 um, fed from one end, eight bases each), and a via stack of two to four
* cuts a level at every base. It sits ahead of the DC blocks here, which is the same series path
* at 45 GHz.
.param lbase=9p
.param rbase=2.0
* output line a side: 2 um TopMetal2 from the cascode row to the pin, 72.65 um on the p side and
* 67 um on the n side
.param loutp=32.7p
.param loutn=30.2p
.param routp={6.2831853*45g*loutp/15}
.param routn={6.2831853*45g*loutn/15}

* cell 1
lb1p S1P feed1p {lbase}
rb1p feed1p I1P {rbase}
lb1n S1N feed1n {lbase}
rb1n feed1n I1N {rbase}
lo1p O1P line1p {loutp}
ro1p line1p P1P {routp}
lo1n O1N line1n {loutn}
ro1n line1n P1N {routn}

* cell 2
lb2p S2P feed2p {lbase}
rb2p feed2p I2P {rbase}
lb2n S2N feed2n {lbase}
rb2n feed2n I2N {rbase}
lo2p O2P line2p {loutp}
ro2p line2p P2P {routp}
lo2n O2N line2n {loutn}
ro2n line2n P2N {routn}

* cell 3
lb3p S3P feed3p {lbase}
rb3p feed3p I3P {rbase}
lb3n S3N feed3n {lbase}
rb3n feed3n I3N {rbase}
lo3p O3P line3p {loutp}
ro3p line3p P3P {routp}
lo3n O3N line3n {loutn}
ro3n line3n P3N {routn}

* cell 4
lb4p S4P feed4p {lbase}
rb4p feed4p I4P {rbase}
lb4n S4N feed4n {lbase}
rb4n feed4n I4N {rbase}
lo4p O4P line4p {loutp}
ro4p line4p P4P {routp}
lo4n O4N line4n {loutn}
ro4n line4n P4N {routn}
.ends
