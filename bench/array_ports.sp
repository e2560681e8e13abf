* active impedance of the four combiner ports, drawn array driven in phase through the interstage
.include ../circuit/pa_array.sp
.include ../circuit/interstage.sp
.include ../circuit/combiner.sp
.include ../circuit/array_returns.sp
.include ../circuit/array_feeds.sp

* driver output a side, from block_cell at tt (cout_ff = 19.85, rout_ohm = -26086, both
* differential), with the driver's own 4 fF output wire load
.param rdrive=-13043
.param cdrive=43.7f

vcc vcc 0 {vdd}
vena ena 0 {vdd}
venb enb 0 0
ibc vcc ibc 3m

idp vcc drive_p dc 0 ac 1
idn vcc drive_n dc 0 ac 1 180
rdp drive_p vcc {rdrive}
rdn drive_n vcc {rdrive}
cdp drive_p vcc {cdrive}
cdn drive_n vcc {cdrive}

xinterstage drive_p drive_n sec1p sec1n sec2p sec2n sec3p sec3n sec4p sec4n vcc 0 interstage
xarray in1p in1n in2p in2n in3p in3n in4p in4n o1p o1n o2p o2n o3p o3n o4p o4n ibc ena enb vcc
+ e1p e1n b1p b1n e2p e2n b2p b2n e3p e3n b3p b3n e4p e4n b4p b4n 0 pa_array
xfeeds sec1p sec1n sec2p sec2n sec3p sec3n sec4p sec4n in1p in1n in2p in2n in3p in3n in4p in4n
+ o1p o1n o2p o2n o3p o3n o4p o4n pr1p pr1n pr2p pr2n pr3p pr3n pr4p pr4n array_feeds
xreturns e1p e1n b1p b1n e2p e2n b2p b2n e3p e3n b3p b3n e4p e4n b4p b4n 0 array_returns
xcombiner pr1p pr1n pr2p pr2n pr3p pr3n pr4p pr4n outp outn vcc 0 combiner
rlp outp 0 50
rln outn 0 50

.control
set num_threads=1
ac lin 1 45e9 45e9
let vd1 = v(o1p) - v(o1n)
let vd2 = v(o2p) - v(o2n)
let vd3 = v(o3p) - v(o3n)
let vd4 = v(o4p) - v(o4n)
let id1 = (i(l.xcombiner.llead1p) - i(l.xcombiner.llead1n))/2
let id2 = (i(l.xcombiner.llead2p) - i(l.xcombiner.llead2n))/2
let id3 = (i(l.xcombiner.llead3p) - i(l.xcombiner.llead3n))/2
let id4 = (i(l.xcombiner.llead4p) - i(l.xcombiner.llead4n))/2
set filetype=ascii
write ports.raw vd1 vd2 vd3 vd4 id1 id2 id3 id4
.endc
.end
