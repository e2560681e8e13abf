* 100 ohm differential source and load
.param amp=0
vsp sp 0 dc 0 sin(0 {amp} 45e9 0 0 0) ac 1
vsn sn 0 dc 0 sin(0 {amp} 45e9 0 0 180) ac 1 180
rsp sp inp 50
rsn sn inn 50
rlp outp 0 50
rln outn 0 50
