.subckt bias_generator IREF IBC IBD ENA ENB VCC GND

* input diode and sink, 8:15
xqin1 IREF IREF GND GND npn13G2 Nx=2
xqin2 IREF IREF GND GND npn13G2 Nx=2
xqin3 IREF IREF GND GND npn13G2 Nx=2
xqin4 IREF IREF GND GND npn13G2 Nx=2
xqsink1 gate IREF GND GND npn13G2 Nx=3
xqsink2 gate IREF GND GND npn13G2 Nx=3
xqsink3 gate IREF GND GND npn13G2 Nx=3
xqsink4 gate IREF GND GND npn13G2 Nx=3
xqsink5 gate IREF GND GND npn13G2 Nx=3

* pmos diode and outputs, one 187.5 ua unit each
* wide units keep vsg near threshold, so the sink still has 0.3 v across it at slow_cold
xmdiode gate gate VCC VCC sg13_hv_pmos w=80u l=1u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u
xmbc1 IBC gate VCC VCC sg13_hv_pmos w=80u l=1u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u
xmbc2 IBC gate VCC VCC sg13_hv_pmos w=80u l=1u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u
xmbc3 IBC gate VCC VCC sg13_hv_pmos w=80u l=1u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u
xmbc4 IBC gate VCC VCC sg13_hv_pmos w=80u l=1u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u
xmbd IBD gate VCC VCC sg13_hv_pmos w=80u l=1u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u

* power-down, gate line to vcc and iref shunted to gnd
xpullup gate ENA VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshunt IREF ENB GND GND sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* wire loads
xwgate gate GND cparasitic c=20f
xwiref IREF GND cparasitic c=10f
.ends
