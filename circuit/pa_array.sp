.subckt pa_array I1P I1N I2P I2N I3P I3N I4P I4N O1P O1N O2P O2N O3P O3N O4P O4N IBC ENA ENB VCC
+ E1P E1N B1P B1N E2P E2N B2P B2N E3P E3N B3P B3N E4P E4N B4P B4N GND
* e and b pins are each cell side's emitter and cascode-base bypass returns, taken to GND by array_returns

xcell1 I1P I1N O1P O1N IBC vcb1 E1P E1N B1P B1N GND pa_cell
xcell2 I2P I2N O2P O2N IBC vcb2 E2P E2N B2P B2N GND pa_cell
xcell3 I3P I3N O3P O3N IBC vcb3 E3P E3N B3P B3N GND pa_cell
xcell4 I4P I4N O4P O4N IBC vcb4 E4P E4N B4P B4N GND pa_cell

* references placed beside their cells, tied on one bias line
xref1 IBC vcb1 ENA ENB VCC GND cell_bias
xref2 IBC vcb2 ENA ENB VCC GND cell_bias
xref3 IBC vcb3 ENA ENB VCC GND cell_bias
xref4 IBC vcb4 ENA ENB VCC GND cell_bias
.ends
