.subckt cell_bias VBB VCB ENA ENB VCC GND
* ena is not used here, every bias block takes both enables

* references, four separate nx=1, each 1:16 against one cell side
* Four instances a cell, sixteen on the shared line, keep the common area error of the line near
* 2.5%, which sets the current of every cell. Each carries 187.5 ua, the density of a cell device.
* The base resistor is 16 cell ballasts plus 1.15 kohm. It makes up for the ballast drop and for
* the base current that the cells draw from the line (2% of its current).
xqref1 VBB base1 GND GND npn13G2 Nx=1
xqref2 VBB base2 GND GND npn13G2 Nx=1
xqref3 VBB base3 GND GND npn13G2 Nx=1
xqref4 VBB base4 GND GND npn13G2 Nx=1
xrbase1 VBB base1 GND rppd w=0.5u l=17.7u
xrbase2 VBB base2 GND rppd w=0.5u l=17.7u
xrbase3 VBB base3 GND rppd w=0.5u l=17.7u
xrbase4 VBB base4 GND rppd w=0.5u l=17.7u

* bypass of 2 pf in two pieces, the generator's largest mim being 30 um square
xbypass1 VBB GND cap_cmim w=25.8u l=25.8u
xbypass2 VBB GND cap_cmim w=25.8u l=25.8u

* cascode base switch
* 140 ohm on at slow_hot, so the cascode bases hold under the base current of full drive and
* settle with their 8 pf in about 1 ns
xswitch VCB ENB VCC VCC sg13_hv_pmos w=100u l=0.4u ng=10 ad=19p as=22p pd=103.8u ps=124.4u

* power-down clamps
xclampb VBB ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampc VCB ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends
