.subckt combiner P1P P1N P2P P2N P3P P3N P4P P4N OUTP OUTN VCC GND

* windings, per half section
* lph and lsh come from the coupled-inductor model, not from a field solver
* The array's output lines add 30 to 33 ph ahead of each primary half. 50 ph with them took the
* port spread over thirty seeds at slow_hot to 8.6%, and 42 ph took PAE at tt to 10.5%.
.param lph=45p
.param lsh=14p
.param kps=0.75
* The twins lie 2 um apart under one slab and couple as tightly as slab to twin. Note that the
* pair then acts as one winding of Q near 26, because kab adds inductance without adding loss.
.param kab=0.75
.param fcenter=45g
.param quality=15
.param rph={6.2831853*fcenter*lph/quality}
.param rsh={6.2831853*fcenter*lsh/quality}

* leads, feeds and output line
.param llead=5p
.param rlead={6.2831853*fcenter*llead/quality}
.param lfeed=50p
.param rfeed={6.2831853*fcenter*lfeed/quality}
* loop inductance of 80 um of line (3 um width and spacing), split per conductor
.param lline=27p
.param rline={6.2831853*fcenter*lline/quality}

* tuning
* The primaries carry no tuning of their own, so each port's own impedance stays a small inductive
* one and a cell's current error moves its port resistance 1.1 to 1.5 times over, in amplitude
* only. Primaries 2 and 3 see more capacitance through the windings than 1 and 4, so only the
* outer two get a small MIM.
.param cpouter=2.9u
.param csw=8.2u
.param cbw=40u

* Slab on TopMetal2 (3.0 um), twins on TopMetal1 (2.0 um) below it with 2.8 um of oxide
* (er 4.1) between. Per um of length, from the PDK extraction rules: 115 aF from slab to each
* 5 um twin (12.97 aF/um2 area, 33 aF/um fringe per twin edge), 69 aF twin to twin at 2 um
* spacing, 65 aF from a twin to substrate, 60 aF from the slab to substrate. Each is lumped half
* at each end of a half section.
.param half_length=38u
.param cend={half_length*57.5e-12}
.param cmid={half_length*115e-12}
.param ctwin={half_length*69e-12}
.param csec={half_length*32.5e-12}
.param cprim={half_length*30e-12}
* output line on Metal5 where it passes under primary 3 beside the centre tap
.param cxpri=0.2f
.param cxsec=0.65f
.param cline=2.7f

* leads
llead1p P1P lead1p {llead}
rlead1p lead1p end1p {rlead}
llead1n P1N lead1n {llead}
rlead1n lead1n end1n {rlead}
llead2p P2P lead2p {llead}
rlead2p lead2p end2p {rlead}
llead2n P2N lead2n {llead}
rlead2n lead2n end2n {rlead}
llead3p P3P lead3p {llead}
rlead3p lead3p end3p {rlead}
llead3n P3N lead3n {llead}
rlead3n lead3n end3n {rlead}
llead4p P4P lead4p {llead}
rlead4p lead4p end4p {rlead}
llead4n P4N lead4n {llead}
rlead4n lead4n end4n {rlead}

* primary slabs
lp1p end1p q1p {lph}
rp1p q1p ct1 {rph}
lp1n ct1 q1n {lph}
rp1n q1n end1n {rph}
lp2p end2p q2p {lph}
rp2p q2p ct2 {rph}
lp2n ct2 q2n {lph}
rp2n q2n end2n {rph}
lp3p end3p q3p {lph}
rp3p q3p ct3 {rph}
lp3n ct3 q3n {lph}
rp3n q3n end3n {rph}
lp4p end4p q4p {lph}
rp4p q4p ct4 {rph}
lp4n ct4 q4n {lph}
rp4n q4n end4n {rph}

* supply feeds
lfeed1 VCC feed1 {lfeed}
rfeed1 feed1 ct1 {rfeed}
lfeed2 VCC feed2 {lfeed}
rfeed2 feed2 ct2 {rfeed}
lfeed3 VCC feed3 {lfeed}
rfeed3 feed3 ct3 {rfeed}
lfeed4 VCC feed4 {lfeed}
rfeed4 feed4 ct4 {rfeed}
xbypass1 ct1 GND cap_cmim w={cbw} l={cbw}
xbypass2 ct2 GND cap_cmim w={cbw} l={cbw}
xbypass3 ct3 GND cap_cmim w={cbw} l={cbw}
xbypass4 ct4 GND cap_cmim w={cbw} l={cbw}

* primary balance
xtune1 end1p end1n cap_cmim w={cpouter} l={cpouter}
xtune4 end4p end4n cap_cmim w={cpouter} l={cpouter}

* winding A, under primaries 1 to 4
lsa1p sp sa1p {lsh}
rsa1p sa1p a1 {rsh}
lsa1n a1 sa1n {lsh}
rsa1n sa1n a12 {rsh}
lsa2p a12 sa2p {lsh}
rsa2p sa2p a2 {rsh}
lsa2n a2 sa2n {lsh}
rsa2n sa2n a23 {rsh}
lsa3p a23 sa3p {lsh}
rsa3p sa3p a3 {rsh}
lsa3n a3 sa3n {lsh}
rsa3n sa3n a34 {rsh}
lsa4p a34 sa4p {lsh}
rsa4p sa4p a4 {rsh}
lsa4n a4 sa4n {lsh}
rsa4n sa4n sn {rsh}

* winding B, under primaries 4 to 1 with the same sense as A
lsb4p sp sb4p {lsh}
rsb4p sb4p b4 {rsh}
lsb4n b4 sb4n {lsh}
rsb4n sb4n b43 {rsh}
lsb3p b43 sb3p {lsh}
rsb3p sb3p b3 {rsh}
lsb3n b3 sb3n {lsh}
rsb3n sb3n b32 {rsh}
lsb2p b32 sb2p {lsh}
rsb2p sb2p b2 {rsh}
lsb2n b2 sb2n {lsh}
rsb2n sb2n b21 {rsh}
lsb1p b21 sb1p {lsh}
rsb1p sb1p b1 {rsh}
lsb1n b1 sb1n {lsh}
rsb1n sb1n sn {rsh}

* coupling
kpa1p lp1p lsa1p {kps}
kpb1p lp1p lsb1p {kps}
kab1p lsa1p lsb1p {kab}
kpa1n lp1n lsa1n {kps}
kpb1n lp1n lsb1n {kps}
kab1n lsa1n lsb1n {kab}
kpa2p lp2p lsa2p {kps}
kpb2p lp2p lsb2p {kps}
kab2p lsa2p lsb2p {kab}
kpa2n lp2n lsa2n {kps}
kpb2n lp2n lsb2n {kps}
kab2n lsa2n lsb2n {kab}
kpa3p lp3p lsa3p {kps}
kpb3p lp3p lsb3p {kps}
kab3p lsa3p lsb3p {kab}
kpa3n lp3n lsa3n {kps}
kpb3n lp3n lsb3n {kps}
kab3n lsa3n lsb3n {kab}
kpa4p lp4p lsa4p {kps}
kpb4p lp4p lsb4p {kps}
kab4p lsa4p lsb4p {kab}
kpa4n lp4n lsa4n {kps}
kpb4n lp4n lsb4n {kps}
kab4n lsa4n lsb4n {kab}

* isolation between neighbouring primaries
* The series secondary does not load a pattern of cell voltages that sums to zero, so those
* modes ring on the primaries alone (72.6 GHz, Q near 740, cells 1 and 4 against each other on
* the extracted array at fast_cold). A resistor between like ends of neighbours damps them and
* carries only the cells' difference current at 45 GHz. Under drive the carrier pumps them:
* 1 kohm let a parametric pair at 25.5 and 64.5 GHz grow at fast_cold, and 150 ohm, which
* stopped it, still let the cells beat against one another at 0.45 GHz, cell 1 against cell 4,
* into 3:1 at slow_cold and 100 + j100 ohm at tt 3 dB over the 11 dBm drive, while the sum
* held. 50 ohm damps that pattern too and costs no PAE at 11 dBm. The rppd is 50.6 ohm with its
* contacts at tt. Each 100 um link's wiring is lumped half at each end.
.param cisolation=2f
xiso12p P1P P2P GND rppd w=6u l=0.9u
xiso23p P2P P3P GND rppd w=6u l=0.9u
xiso34p P3P P4P GND rppd w=6u l=0.9u
xiso12n P1N P2N GND rppd w=6u l=0.9u
xiso23n P2N P3N GND rppd w=6u l=0.9u
xiso34n P3N P4N GND rppd w=6u l=0.9u
xwi1p P1P GND cparasitic c={cisolation}
xwi1n P1N GND cparasitic c={cisolation}
xwi2p P2P GND cparasitic c={2*cisolation}
xwi2n P2N GND cparasitic c={2*cisolation}
xwi3p P3P GND cparasitic c={2*cisolation}
xwi3n P3N GND cparasitic c={2*cisolation}
xwi4p P4P GND cparasitic c={cisolation}
xwi4n P4N GND cparasitic c={cisolation}

* primary to secondary
xc1pa end1p sp cparasitic c={cend}
xc1pb end1p b21 cparasitic c={cend}
xc1ma ct1 a1 cparasitic c={cmid}
xc1mb ct1 b1 cparasitic c={cmid}
xc1na end1n a12 cparasitic c={cend}
xc1nb end1n sn cparasitic c={cend}
xc2pa end2p a12 cparasitic c={cend}
xc2pb end2p b32 cparasitic c={cend}
xc2ma ct2 a2 cparasitic c={cmid}
xc2mb ct2 b2 cparasitic c={cmid}
xc2na end2n a23 cparasitic c={cend}
xc2nb end2n b21 cparasitic c={cend}
xc3pa end3p a23 cparasitic c={cend}
xc3pb end3p b43 cparasitic c={cend}
xc3ma ct3 a3 cparasitic c={cmid}
xc3mb ct3 b3 cparasitic c={cmid}
xc3na end3n a34 cparasitic c={cend}
xc3nb end3n b32 cparasitic c={cend}
xc4pa end4p a34 cparasitic c={cend}
xc4pb end4p sp cparasitic c={cend}
xc4ma ct4 a4 cparasitic c={cmid}
xc4mb ct4 b4 cparasitic c={cmid}
xc4na end4n sn cparasitic c={cend}
xc4nb end4n b43 cparasitic c={cend}

* twin to twin, 2 um apart on TopMetal1
xt1p sp b21 cparasitic c={ctwin/2}
xt1m a1 b1 cparasitic c={ctwin}
xt1n a12 sn cparasitic c={ctwin/2}
xt2p a12 b32 cparasitic c={ctwin/2}
xt2m a2 b2 cparasitic c={ctwin}
xt2n a23 b21 cparasitic c={ctwin/2}
xt3p a23 b43 cparasitic c={ctwin/2}
xt3m a3 b3 cparasitic c={ctwin}
xt3n a34 b32 cparasitic c={ctwin/2}
xt4p a34 sp cparasitic c={ctwin/2}
xt4m a4 b4 cparasitic c={ctwin}
xt4n sn b43 cparasitic c={ctwin/2}

* wire loads to substrate
xg1p end1p GND cparasitic c={cprim}
xg1n end1n GND cparasitic c={cprim}
xg2p end2p GND cparasitic c={cprim}
xg2n end2n GND cparasitic c={cprim}
xg3p end3p GND cparasitic c={cprim}
xg3n end3n GND cparasitic c={cprim}
xg4p end4p GND cparasitic c={cprim}
xg4n end4n GND cparasitic c={cprim}
xga1 a1 GND cparasitic c={2*csec}
xga12 a12 GND cparasitic c={2*csec}
xga2 a2 GND cparasitic c={2*csec}
xga23 a23 GND cparasitic c={2*csec}
xga3 a3 GND cparasitic c={2*csec}
xga34 a34 GND cparasitic c={2*csec}
xga4 a4 GND cparasitic c={2*csec}
xgb4 b4 GND cparasitic c={2*csec}
xgb43 b43 GND cparasitic c={2*csec}
xgb3 b3 GND cparasitic c={2*csec}
xgb32 b32 GND cparasitic c={2*csec}
xgb2 b2 GND cparasitic c={2*csec}
xgb21 b21 GND cparasitic c={2*csec}
xgb1 b1 GND cparasitic c={2*csec}
xgsp sp GND cparasitic c={2*csec}
xgsn sn GND cparasitic c={2*csec}

* twin midpoints, 24 um of rppd keeps 11 kohm at the low sheet-resistance corner
xmida a23 GND GND rppd w=0.5u l=24u
xmidb b32 GND GND rppd w=0.5u l=24u

* secondary tuning
xtuneout sp sn cap_cmim w={csw} l={csw}

* output line, crossing primary 3
loutp sp linep {lline}
routp linep OUTP {rline}
loutn sn linen {lline}
routn linen OUTN {rline}
xlsp sp GND cparasitic c={cline}
xlsn sn GND cparasitic c={cline}
xlop OUTP GND cparasitic c={cline}
xlon OUTN GND cparasitic c={cline}
xx3pp linep end3p cparasitic c={cxpri/2}
xx3pc linep ct3 cparasitic c={cxpri/2}
xx3nn linen end3n cparasitic c={cxpri/2}
xx3nc linen ct3 cparasitic c={cxpri/2}
xx3pa linep a3 cparasitic c={cxsec}
xx3pb linep b3 cparasitic c={cxsec}
xx3na linen a3 cparasitic c={cxsec}
xx3nb linen b3 cparasitic c={cxsec}

* floating dummy line, crossing primary 1
ldump dummyp dummyp2 {lline}
rdump dummyp2 dummyp3 {rline}
ldumn dummyn dummyn2 {lline}
rdumn dummyn2 dummyn3 {rline}
xdsp dummyp GND cparasitic c={cline}
xdsn dummyn GND cparasitic c={cline}
xdop dummyp3 GND cparasitic c={cline}
xdon dummyn3 GND cparasitic c={cline}
xx1pp dummyp2 end1p cparasitic c={cxpri/2}
xx1pc dummyp2 ct1 cparasitic c={cxpri/2}
xx1nn dummyn2 end1n cparasitic c={cxpri/2}
xx1nc dummyn2 ct1 cparasitic c={cxpri/2}
xx1pa dummyp2 a1 cparasitic c={cxsec}
xx1pb dummyp2 b1 cparasitic c={cxsec}
xx1na dummyn2 a1 cparasitic c={cxsec}
xx1nb dummyn2 b1 cparasitic c={cxsec}
xdump dummyp GND GND rppd w=0.5u l=24u
xdumn dummyn GND GND rppd w=0.5u l=24u

.ends combiner
