* wake-up from the enable edge, no drive
.include fixture.sp
.include drive.sp
ven enable 0 pwl(0 0 20n 0 20.1n {vdd})

.control
set num_threads=1
save v(en) v(vcc) l.xdut.xcombiner.lfeed1#branch l.xdut.xcombiner.lfeed2#branch l.xdut.xcombiner.lfeed3#branch l.xdut.xcombiner.lfeed4#branch
tran 50p 400n 0 0.5n
let ic1 = i(l.xdut.xcombiner.lfeed1)
let ic2 = i(l.xdut.xcombiner.lfeed2)
let ic3 = i(l.xdut.xcombiner.lfeed3)
let ic4 = i(l.xdut.xcombiner.lfeed4)
set filetype=ascii
write wakeup.raw en vcc ic1 ic2 ic3 ic4
.endc
.end
