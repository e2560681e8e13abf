* mixed-mode s-parameters from four 50 ohm ports
.include fixture.sp
ven enable 0 {vdd}

vport1 inp 0 dc 0 ac 1 portnum 1 z0 50
vport2 inn 0 dc 0 ac 1 portnum 2 z0 50
vport3 outp 0 dc 0 ac 1 portnum 3 z0 50
vport4 outn 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
sp lin 199 1e9 100e9
set filetype=ascii
write sparam.raw s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
