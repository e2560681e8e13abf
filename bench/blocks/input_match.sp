* input match characterisation, 100 ohm differential source to the driver bases
.include ../../circuit/input_match.sp

xinput_match inp inn outp outn vbd 0 input_match

* source, 50 ohm each side
vsp sp 0 dc 0 ac 0.5 0
vsn sn 0 dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50

* The driver input is taken as 266 ohm in parallel with 62.6 fF differential, which is
* 11.5 - j54.1 ohm at 45 GHz. The load returns to vbd so that no bias current flows.
vbd vbd 0 dc 0.85
rdriverp outp vbd 133
cdriverp outp vbd 125f
rdrivern outn vbd 133
cdrivern outn vbd 125f

.control
set num_threads=1
ac lin 7 42e9 48e9

let ip = (v(sp) - v(inp)) / 50
let in = (v(sn) - v(inn)) / 50
let zin = (v(inp) - v(inn)) / ((ip - in) / 2)
let s11 = (zin - 100) / (zin + 100)
let s11_db = db(s11)
let s11_42_db = s11_db[0]
let s11_45_db = s11_db[3]
let s11_48_db = s11_db[6]
let s11_worst_db = vecmax(s11_db)

let pin = real(v(inp) * conj(ip) + v(inn) * conj(in)) / 2
let pload = (mag(v(outp))^2 + mag(v(outn))^2) / (2 * 133)
let pavailable = mag(v(sp) - v(sn))^2 / 800
let loss = -10 * log10(pload / pin)
let transducer = -10 * log10(pload / pavailable)
let loss_db = loss[3]
let transducer_loss_db = transducer[3]

print s11_42_db s11_45_db s11_48_db s11_worst_db loss_db transducer_loss_db
.endc

.end
