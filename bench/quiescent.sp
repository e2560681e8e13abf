* quiescent supply power, enabled, no drive
.include fixture.sp
.include drive.sp
ven enable 0 {vdd}

.tran 0.1n 60n
.meas tran icc avg i(vcc) from=40n to=60n
.meas tran vsupply avg v(vcc) from=40n to=60n
.meas tran pdc_mw param='-icc*vsupply*1000'
.end
