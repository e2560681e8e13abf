.subckt cell_bias VBB VCB ENA ENB VCC GND
* ena is not used here, every bias block takes both enables

* reference, 1:16 against one side of the cell
* the base resistor is 16 cell ballasts plus 4.6 kohm. It makes up for the ballast drop and for the base current that the cells draw from the line.
xqref VBB base GND GND npn13G2 Nx=1
xrbase VBB base GND rppd w=0.5u l=24.4u
* bypass of 2 pf, because the line charges from 750 ua and wake-up grows with its capacitance
xbypass VBB GND cap_cmim w=36.5u l=36.5u

* cascode base switch
* 140 ohm on at slow_hot, so the cascode bases hold under the base current of full drive and
* settle with their 8 pf in about 1 ns
xswitch VCB ENB VCC VCC sg13_hv_pmos w=100u l=0.4u ng=10 ad=19p as=22p pd=103.8u ps=124.4u

* power-down clamps
xclampb VBB ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampc VCB ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
xwvbb VBB GND cparasitic c=5f
xwvcb VCB GND cparasitic c=5f
.ends
