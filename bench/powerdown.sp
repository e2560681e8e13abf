* supply current with enable low
.include fixture.sp
.include drive.sp
ven enable 0 0

.tran 0.1n 100n
.meas tran ipd avg i(vcc) from=60n to=100n
.meas tran ipd_drawn_ua param='-ipd*1e6'
* magnitude, so that a current out of the vcc pin is judged too
.meas tran ipd_ua param='abs(ipd)*1e6'
.meas tran iref_pin avg v(iref) from=60n to=100n
.meas tran iref_pin_mv param='iref_pin*1000'
.end
