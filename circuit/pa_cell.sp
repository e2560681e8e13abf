.subckt pa_cell INP INN OUTP OUTN VBB VCB EMITP EMITN BYPASSP BYPASSN GND
* emitp, emitn, bypassp and bypassn are the ground returns of each side, brought out so that the
* level above can put the inductance and resistance of the drawn straps in them

* input dc blocks, 2 pf a side in two pieces
* The top plate faces the base, so the bottom plate's capacitance to substrate loads the
* interstage line, which is tuned for it, and not the base.
xblockp1 basep INP cap_cmim w=25.5u l=25.5u
xblockp2 basep INP cap_cmim w=25.5u l=25.5u
xblockn1 basen INN cap_cmim w=25.5u l=25.5u
xblockn2 basen INN cap_cmim w=25.5u l=25.5u

* base ballast, 500 ohm
* kept low so the rectified base current at full drive moves the base by a few mv
xballastp VBB basep GND rppd w=1u l=1.67u
xballastn VBB basen GND rppd w=1u l=1.67u

* common-emitter devices, sixteen separate nx=1 a side
* The kit draws a 10% area error for each instance whatever its nx, and a cell's current error
* reaches its combiner port about 1.5 times over, so the side is split into as many instances as
* its sixteen emitters allow.
xq1p collp basep EMITP GND npn13G2 Nx=1
xq2p collp basep EMITP GND npn13G2 Nx=1
xq3p collp basep EMITP GND npn13G2 Nx=1
xq4p collp basep EMITP GND npn13G2 Nx=1
xq5p collp basep EMITP GND npn13G2 Nx=1
xq6p collp basep EMITP GND npn13G2 Nx=1
xq7p collp basep EMITP GND npn13G2 Nx=1
xq8p collp basep EMITP GND npn13G2 Nx=1
xq9p collp basep EMITP GND npn13G2 Nx=1
xq10p collp basep EMITP GND npn13G2 Nx=1
xq11p collp basep EMITP GND npn13G2 Nx=1
xq12p collp basep EMITP GND npn13G2 Nx=1
xq13p collp basep EMITP GND npn13G2 Nx=1
xq14p collp basep EMITP GND npn13G2 Nx=1
xq15p collp basep EMITP GND npn13G2 Nx=1
xq16p collp basep EMITP GND npn13G2 Nx=1
xq1n colln basen EMITN GND npn13G2 Nx=1
xq2n colln basen EMITN GND npn13G2 Nx=1
xq3n colln basen EMITN GND npn13G2 Nx=1
xq4n colln basen EMITN GND npn13G2 Nx=1
xq5n colln basen EMITN GND npn13G2 Nx=1
xq6n colln basen EMITN GND npn13G2 Nx=1
xq7n colln basen EMITN GND npn13G2 Nx=1
xq8n colln basen EMITN GND npn13G2 Nx=1
xq9n colln basen EMITN GND npn13G2 Nx=1
xq10n colln basen EMITN GND npn13G2 Nx=1
xq11n colln basen EMITN GND npn13G2 Nx=1
xq12n colln basen EMITN GND npn13G2 Nx=1
xq13n colln basen EMITN GND npn13G2 Nx=1
xq14n colln basen EMITN GND npn13G2 Nx=1
xq15n colln basen EMITN GND npn13G2 Nx=1
xq16n colln basen EMITN GND npn13G2 Nx=1

* common-base devices, two nx=4 a side
* Half the emitters of the common-emitter side, so the cascode node pole sits higher and the cell's
* output capacitance is smaller. Both follow the cell current less, which roughly halves what the
* cascode adds to the port spread under mismatch. Both sides share one base node with no resistor
* in between because any series base resistance lowers mu.
xq17p OUTP cascode collp GND npn13G2 Nx=4
xq18p OUTP cascode collp GND npn13G2 Nx=4
xq17n OUTN cascode colln GND npn13G2 Nx=4
xq18n OUTN cascode colln GND npn13G2 Nx=4

* cascode base feed, 16 ohm
xdamp VCB cascode GND rsil w=1u l=1u

* cascode base bypass, 8 pf in six pieces, three beside each side's cascode devices
* Only common-mode current reaches the bypass, because the two sides share the base node. Above
* the series resonance of the pieces with their ground straps (46 GHz) the base sees an inductance,
* and at fast_cold the cascodes' common mode then oscillated near 100 GHz. 16 ohm in each side's
* return damps it and leaves the differential path alone. 1.6 ohm was enough on the schematic, but
* the extracted array still oscillated at 94.5 GHz at fast_cold with 5.3 ohm.
xbypassp1 cascode dampp cap_cmim w=29.8u l=29.8u
xbypassp2 cascode dampp cap_cmim w=29.8u l=29.8u
xbypassp3 cascode dampp cap_cmim w=29.8u l=29.8u
xbypassn1 cascode dampn cap_cmim w=29.8u l=29.8u
xbypassn2 cascode dampn cap_cmim w=29.8u l=29.8u
xbypassn3 cascode dampn cap_cmim w=29.8u l=29.8u
xdampbp dampp BYPASSP GND rsil w=1u l=1u
xdampbn dampn BYPASSN GND rsil w=1u l=1u
.ends
