.subckt pa_cell INP INN OUTP OUTN VBB VCB EMITP EMITN BYPASSP BYPASSN GND
* emitp, emitn, bypassp and bypassn are the ground returns of each side, brought out so that the
* level above can put the inductance and resistance of the drawn straps in them

* input dc blocks, 2 pf a side in two pieces
xblockp1 INP basep cap_cmim w=25.5u l=25.5u
xblockp2 INP basep cap_cmim w=25.5u l=25.5u
xblockn1 INN basen cap_cmim w=25.5u l=25.5u
xblockn2 INN basen cap_cmim w=25.5u l=25.5u

* base ballast, 500 ohm
* kept low so the rectified base current at full drive moves the base by a few mv
xballastp VBB basep GND rppd w=1u l=1.67u
xballastn VBB basen GND rppd w=1u l=1.67u

* common-emitter devices
* separate instances so the area error of each device averages out
xq1p collp basep EMITP GND npn13G2 Nx=2
xq2p collp basep EMITP GND npn13G2 Nx=2
xq3p collp basep EMITP GND npn13G2 Nx=2
xq4p collp basep EMITP GND npn13G2 Nx=2
xq5p collp basep EMITP GND npn13G2 Nx=2
xq6p collp basep EMITP GND npn13G2 Nx=2
xq7p collp basep EMITP GND npn13G2 Nx=2
xq8p collp basep EMITP GND npn13G2 Nx=2
xq1n colln basen EMITN GND npn13G2 Nx=2
xq2n colln basen EMITN GND npn13G2 Nx=2
xq3n colln basen EMITN GND npn13G2 Nx=2
xq4n colln basen EMITN GND npn13G2 Nx=2
xq5n colln basen EMITN GND npn13G2 Nx=2
xq6n colln basen EMITN GND npn13G2 Nx=2
xq7n colln basen EMITN GND npn13G2 Nx=2
xq8n colln basen EMITN GND npn13G2 Nx=2

* common-base devices
* both sides share one base node with no resistor in between because any series base resistance lowers mu
xq9p OUTP cascode collp GND npn13G2 Nx=8
xq10p OUTP cascode collp GND npn13G2 Nx=8
xq9n OUTN cascode colln GND npn13G2 Nx=8
xq10n OUTN cascode colln GND npn13G2 Nx=8

* cascode base feed, 16 ohm
xdamp VCB cascode GND rsil w=1u l=1u

* cascode base bypass, 8 pf in six pieces, three beside each side's cascode devices
xbypassp1 cascode BYPASSP cap_cmim w=29.8u l=29.8u
xbypassp2 cascode BYPASSP cap_cmim w=29.8u l=29.8u
xbypassp3 cascode BYPASSP cap_cmim w=29.8u l=29.8u
xbypassn1 cascode BYPASSN cap_cmim w=29.8u l=29.8u
xbypassn2 cascode BYPASSN cap_cmim w=29.8u l=29.8u
xbypassn3 cascode BYPASSN cap_cmim w=29.8u l=29.8u
.ends
