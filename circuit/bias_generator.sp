.subckt bias_generator IREF IBC IBD ENA ENB VCC GND

* input mirror, 1:7.5, the sink 3% wide for its lower drain voltage
* HV NMOS rather than npn13G2, because a large gate area matches to about 0.6% where each npn
* instance carries a 10% area error and the ratio would need tens of them
xnin IREF IREF GND GND sg13_hv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xnsink gate IREF GND GND sg13_hv_nmos w=309u l=2u ng=30 ad=58.71p as=61.8p pd=320.4u ps=341u

* pmos diode and outputs, in 80 um units of 187.5 ua, each one wide device
* The diode carries four units so that the gate line, 28 units of gate, swings in about 12 ns on
* wake-up. Wide units keep vsg near threshold, which leaves the outputs headroom over VBB.
xmdiode gate gate VCC VCC sg13_hv_pmos w=320u l=1u ng=40 ad=60.8p as=70.4p pd=335.2u ps=401.6u
xmbc IBC gate VCC VCC sg13_hv_pmos w=1280u l=1u ng=160 ad=243.2p as=281.6p pd=1340.8u ps=1606.4u
xmbd IBD gate VCC VCC sg13_hv_pmos w=640u l=1u ng=80 ad=121.6p as=140.8p pd=670.4u ps=803.2u

* power-down, gate line to vcc and iref shunted to gnd
xpullup gate ENA VCC VCC sg13_hv_pmos w=8u l=0.4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xshunt IREF ENB GND GND sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* wire loads
xwgate gate GND cparasitic c=40f
xwiref IREF GND cparasitic c=10f
.ends
