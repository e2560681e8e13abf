.subckt pa_cell INP INN OUTP OUTN VBB VCB GND

* input dc blocks, 2 pf
xblockp INP basep cap_cmim w=36u l=36u
xblockn INN basen cap_cmim w=36u l=36u

* base ballast, 500 ohm
* kept low so the rectified base current at full drive moves the base by a few mv
xballastp VBB basep GND rppd w=1u l=1.67u
xballastn VBB basen GND rppd w=1u l=1.67u

* common-emitter devices
* separate instances so the area error of each device averages out
xq1p emitp basep GND GND npn13G2 Nx=2
xq2p emitp basep GND GND npn13G2 Nx=2
xq3p emitp basep GND GND npn13G2 Nx=2
xq4p emitp basep GND GND npn13G2 Nx=2
xq5p emitp basep GND GND npn13G2 Nx=2
xq6p emitp basep GND GND npn13G2 Nx=2
xq7p emitp basep GND GND npn13G2 Nx=2
xq8p emitp basep GND GND npn13G2 Nx=2
xq1n emitn basen GND GND npn13G2 Nx=2
xq2n emitn basen GND GND npn13G2 Nx=2
xq3n emitn basen GND GND npn13G2 Nx=2
xq4n emitn basen GND GND npn13G2 Nx=2
xq5n emitn basen GND GND npn13G2 Nx=2
xq6n emitn basen GND GND npn13G2 Nx=2
xq7n emitn basen GND GND npn13G2 Nx=2
xq8n emitn basen GND GND npn13G2 Nx=2

* common-base devices
* both sides share one base node with no resistor in between because any series base resistance lowers mu
xq9p OUTP cascode emitp GND npn13G2 Nx=8
xq10p OUTP cascode emitp GND npn13G2 Nx=8
xq9n OUTN cascode emitn GND npn13G2 Nx=8
xq10n OUTN cascode emitn GND npn13G2 Nx=8

* cascode base feed and bypass, 16 ohm and 8 pf
xdamp VCB cascode GND rsil w=1u l=1u
xbypass cascode GND cap_cmim w=73u l=73u

* wire loads
xwbasep basep GND cparasitic c=6f
xwbasen basen GND cparasitic c=6f
xwemitp emitp GND cparasitic c=5f
xwemitn emitn GND cparasitic c=5f
xwoutp OUTP GND cparasitic c=4f
xwoutn OUTN GND cparasitic c=4f
xwcascode cascode GND cparasitic c=8f
.ends
