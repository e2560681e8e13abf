* active impedance of the four combiner ports, all cells driven
.include fixture.sp
.include drive.sp
ven enable 0 {vdd}

.control
set num_threads=1
ac lin 1 45e9 45e9
let vd1 = v(xdut.o1p) - v(xdut.o1n)
let vd2 = v(xdut.o2p) - v(xdut.o2n)
let vd3 = v(xdut.o3p) - v(xdut.o3n)
let vd4 = v(xdut.o4p) - v(xdut.o4n)
let id1 = (i(l.xdut.xcombiner.llead1p) - i(l.xdut.xcombiner.llead1n))/2
let id2 = (i(l.xdut.xcombiner.llead2p) - i(l.xdut.xcombiner.llead2n))/2
let id3 = (i(l.xdut.xcombiner.llead3p) - i(l.xdut.xcombiner.llead3n))/2
let id4 = (i(l.xdut.xcombiner.llead4p) - i(l.xdut.xcombiner.llead4n))/2
set filetype=ascii
write ports.raw vd1 vd2 vd3 vd4 id1 id2 id3 id4
.endc
.end
