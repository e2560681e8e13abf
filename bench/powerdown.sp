* supply current with enable low
.include fixture.sp
.include drive.sp
ven enable 0 0

.tran 0.1n 100n
.meas tran ipd avg i(vcc) from=60n to=100n
.meas tran ipd_ua param='-ipd*1e6'
.meas tran iref_pin avg v(iref) from=60n to=100n
.meas tran iref_pin_mv param='iref_pin*1000'
.end
