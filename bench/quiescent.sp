* quiescent supply power, enabled, no drive
.include fixture.sp
.include drive.sp
ven enable 0 {vdd}

.control
set num_threads=1
tran 0.1n 60n
meas tran icc avg i(vcc) from=40n to=60n
meas tran vsupply avg v(vcc) from=40n to=60n
let pdc_mw = -icc*vsupply*1000
print pdc_mw
.endc
.end
