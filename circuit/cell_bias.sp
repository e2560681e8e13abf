.subckt cell_bias VBB VCB ENA ENB VCC GND
* ena is not used here, every bias block takes both enables

* reference, 1:16 against one side of the cell
* the base resistor is 16 cell ballasts plus 4.6 kohm. It makes up for the ballast drop and for the base current that the cells draw from the line.
xqref VBB base GND GND npn13G2 Nx=1
xrbase VBB base GND rppd w=0.5u l=24.4u
xbypass VBB GND cap_cmim w=36.5u l=36.5u

* cascode base switch
xswitch VCB ENB VCC VCC sg13_hv_pmos w=10u l=0.4u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* power-down clamps
xclampb VBB ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampc VCB ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
xwvbb VBB GND cparasitic c=5f
xwvcb VCB GND cparasitic c=5f
.ends
