.subckt array_returns E1P E1N B1P B1N E2P E2N B2P B2N E3P E3N B3P B3N E4P E4N B4P B4N GND

* ground straps of the drawn array, which extraction leaves without inductance
* Each value is the strap's drawn length times 0.45 ph/um over the ground plane, taken at a
* third of the length because the devices tap the strap along its run. Resistance is the
* strap's squares at the kit's sheet resistance. Both are the strap's inductor model, as in the
* transformers, because the kit has none.
* emitter: three 2 um TopMetal2 straps in parallel, each 7.3 um to its first device and 40.6 um
* along the devices (a third); the middle strap holds the port, the outer two add 18.8 and 19 um
* of the 2 um TopMetal2 join
.param lemitter=4.6p
.param remitter=0.056
* bypass: a row's 31 um Metal5 plate both ways from its damping resistor (a third, high for a
* plate), then 2.7 um through the 1 um wide resistor to the port, 1.3 um of it metal. The n
* row's resistor is central (47 um both ways, 4.7 ph), and the p row's sits 15.75 um off centre
* (31.25 and 62.75 um, each way weighted by the square of its share of the current, 5.9 ph). Both
* rows return the common mode of one base node in parallel, so both take the mean.
.param lbypass=5.3p
.param rbypass=0.037

* cell 1
le1p E1P strap_e1p {lemitter}
re1p strap_e1p GND {remitter}
le1n E1N strap_e1n {lemitter}
re1n strap_e1n GND {remitter}
lb1p B1P strap_b1p {lbypass}
rb1p strap_b1p GND {rbypass}
lb1n B1N strap_b1n {lbypass}
rb1n strap_b1n GND {rbypass}

* cell 2
le2p E2P strap_e2p {lemitter}
re2p strap_e2p GND {remitter}
le2n E2N strap_e2n {lemitter}
re2n strap_e2n GND {remitter}
lb2p B2P strap_b2p {lbypass}
rb2p strap_b2p GND {rbypass}
lb2n B2N strap_b2n {lbypass}
rb2n strap_b2n GND {rbypass}

* cell 3
le3p E3P strap_e3p {lemitter}
re3p strap_e3p GND {remitter}
le3n E3N strap_e3n {lemitter}
re3n strap_e3n GND {remitter}
lb3p B3P strap_b3p {lbypass}
rb3p strap_b3p GND {rbypass}
lb3n B3N strap_b3n {lbypass}
rb3n strap_b3n GND {rbypass}

* cell 4
le4p E4P strap_e4p {lemitter}
re4p strap_e4p GND {remitter}
le4n E4N strap_e4n {lemitter}
re4n strap_e4n GND {remitter}
lb4p B4P strap_b4p {lbypass}
rb4p strap_b4p GND {rbypass}
lb4n B4N strap_b4n {lbypass}
rb4n strap_b4n GND {rbypass}
.ends
