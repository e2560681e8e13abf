* supply current with enable low
.include fixture.sp
.include drive.sp
ven enable 0 0

.control
set num_threads=1
tran 0.1n 100n
meas tran ipd avg i(vcc) from=60n to=100n
meas tran iref_pin avg v(iref) from=60n to=100n
let ipd_drawn_ua = -ipd*1e6
* magnitude, so that a current out of the vcc pin is judged too
let ipd_ua = abs(ipd)*1e6
let iref_pin_mv = iref_pin*1000
print ipd_drawn_ua ipd_ua iref_pin_mv
.endc
.end
