.subckt driver INP INN OUTP OUTN IBD VBD ENA ENB VCC GND
* ena is not used here, every bias block takes both enables

* references, eight separate nx=1, each 1:16 against one side as in a power cell
* Eight instances hold the driver's own area error near 3.5%, because its current is not shared
* with the cells. The base resistor is 16 feed-resistor halves plus 0.6 kohm for the base current
* that the driver draws (1% of IBD).
xqref1 IBD base1 GND GND npn13G2 Nx=1
xqref2 IBD base2 GND GND npn13G2 Nx=1
xqref3 IBD base3 GND GND npn13G2 Nx=1
xqref4 IBD base4 GND GND npn13G2 Nx=1
xqref5 IBD base5 GND GND npn13G2 Nx=1
xqref6 IBD base6 GND GND npn13G2 Nx=1
xqref7 IBD base7 GND GND npn13G2 Nx=1
xqref8 IBD base8 GND GND npn13G2 Nx=1
xrbase1 IBD base1 GND rppd w=0.5u l=16.6u
xrbase2 IBD base2 GND rppd w=0.5u l=16.6u
xrbase3 IBD base3 GND rppd w=0.5u l=16.6u
xrbase4 IBD base4 GND rppd w=0.5u l=16.6u
xrbase5 IBD base5 GND rppd w=0.5u l=16.6u
xrbase6 IBD base6 GND rppd w=0.5u l=16.6u
xrbase7 IBD base7 GND rppd w=0.5u l=16.6u
xrbase8 IBD base8 GND rppd w=0.5u l=16.6u
xbypass1 IBD GND cap_cmim w=25.8u l=25.8u
xbypass2 IBD GND cap_cmim w=25.8u l=25.8u

* feed to the centre tap, two cell ballasts in parallel
xfeed1 IBD VBD GND rppd w=1u l=1.67u
xfeed2 IBD VBD GND rppd w=1u l=1.67u

* common-emitter devices, bases fed through the input transformer centre tap
* Eight nx=2 a side, the power cell's first split. No port sees the driver's own area error, and
* the gain spread under mismatch stays near 0.3 dB with it, so the extra instances are not spent here.
xq1p emitp INP GND GND npn13G2 Nx=2
xq2p emitp INP GND GND npn13G2 Nx=2
xq3p emitp INP GND GND npn13G2 Nx=2
xq4p emitp INP GND GND npn13G2 Nx=2
xq5p emitp INP GND GND npn13G2 Nx=2
xq6p emitp INP GND GND npn13G2 Nx=2
xq7p emitp INP GND GND npn13G2 Nx=2
xq8p emitp INP GND GND npn13G2 Nx=2
xq1n emitn INN GND GND npn13G2 Nx=2
xq2n emitn INN GND GND npn13G2 Nx=2
xq3n emitn INN GND GND npn13G2 Nx=2
xq4n emitn INN GND GND npn13G2 Nx=2
xq5n emitn INN GND GND npn13G2 Nx=2
xq6n emitn INN GND GND npn13G2 Nx=2
xq7n emitn INN GND GND npn13G2 Nx=2
xq8n emitn INN GND GND npn13G2 Nx=2

* common-base devices on one shared base node
xq9p OUTP cascode emitp GND npn13G2 Nx=8
xq10p OUTP cascode emitp GND npn13G2 Nx=8
xq9n OUTN cascode emitn GND npn13G2 Nx=8
xq10n OUTN cascode emitn GND npn13G2 Nx=8

* cascode base feed and bypass
xdamp vcb cascode GND rsil w=1u l=1u
xbypasscb1 cascode GND cap_cmim w=29.8u l=29.8u
xbypasscb2 cascode GND cap_cmim w=29.8u l=29.8u
xbypasscb3 cascode GND cap_cmim w=29.8u l=29.8u
xbypasscb4 cascode GND cap_cmim w=29.8u l=29.8u
xbypasscb5 cascode GND cap_cmim w=29.8u l=29.8u
xbypasscb6 cascode GND cap_cmim w=29.8u l=29.8u
* switch as wide as in cell_bias, for the same reason
xswitch vcb ENB VCC VCC sg13_hv_pmos w=100u l=0.4u ng=10 ad=19p as=22p pd=103.8u ps=124.4u

* power-down clamps
xclampb VBD ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampc vcb ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
xwinp INP GND cparasitic c=6f
xwinn INN GND cparasitic c=6f
xwemitp emitp GND cparasitic c=5f
xwemitn emitn GND cparasitic c=5f
xwoutp OUTP GND cparasitic c=4f
xwoutn OUTN GND cparasitic c=4f
xwcascode cascode GND cparasitic c=8f
xwvcb vcb GND cparasitic c=5f
xwibd IBD GND cparasitic c=10f
.ends
