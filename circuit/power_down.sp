.subckt power_down EN ENA ENB VCC GND

* enb, drives five cascode switches, ten clamps, the iref shunt and the second inverter
xp1 ENB EN VCC VCC sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xn1 ENB EN GND GND sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ena, drives the gate-line pull-up only
xp2 ENA ENB VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn2 ENA ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
xwenb ENB GND cparasitic c=30f
xwena ENA GND cparasitic c=10f
.ends
