* interstage characterisation at 45 GHz, driver to four cell inputs
.include ../../circuit/interstage.sp

vcc vcc 0 dc {vdd}
xinterstage inp inn o1p o1n o2p o2n o3p o3n o4p o4n vcc 0 interstage

* driver, with its output capacitance
vdp inp 0 dc {vdd} ac 0.5 0
vdn inn 0 dc {vdd} ac 0.5 180
cdriverp inp 0 44f
cdrivern inn 0 44f

* cell inputs, 155.8 ohm in parallel with 78.3 fF differential (12.08 - j41.67 ohm), the extracted array at tt
rcell1p o1p 0 77.9
ccell1p o1p 0 156.6f
rcell1n o1n 0 77.9
ccell1n o1n 0 156.6f
rcell2p o2p 0 77.9
ccell2p o2p 0 156.6f
rcell2n o2n 0 77.9
ccell2n o2n 0 156.6f
rcell3p o3p 0 77.9
ccell3p o3p 0 156.6f
rcell3n o3n 0 77.9
ccell3n o3n 0 156.6f
rcell4p o4p 0 77.9
ccell4p o4p 0 156.6f
rcell4n o4n 0 77.9
ccell4n o4n 0 156.6f

.control
set num_threads=1
ac lin 1 45e9 45e9

* impedance seen by the driver, its own capacitance included
let idiff = (i(vdn) - i(vdp)) / 2
let zin = (v(inp) - v(inn)) / idiff
let zin_re = real(zin)
let zin_im = imag(zin)

let pin = -real(v(inp) * conj(i(vdp)) + v(inn) * conj(i(vdn))) / 2
let pload = (mag(v(o1p))^2 + mag(v(o1n))^2 + mag(v(o2p))^2 + mag(v(o2n))^2 + mag(v(o3p))^2 + mag(v(o3n))^2 + mag(v(o4p))^2 + mag(v(o4n))^2) / (2 * 77.9)
let loss_db = -10 * log10(pload / pin)

* balance of the four outputs
let out1 = v(o1p) - v(o1n)
let out2 = v(o2p) - v(o2n)
let out3 = v(o3p) - v(o3n)
let out4 = v(o4p) - v(o4n)
let mag1 = db(out1)
let mag2 = db(out2)
let mag3 = db(out3)
let mag4 = db(out4)
let ph1 = 180 / pi * cph(out1)
let ph2 = 180 / pi * cph(out2)
let ph3 = 180 / pi * cph(out3)
let ph4 = 180 / pi * cph(out4)
let mag12 = (mag1 + mag2 + abs(mag1 - mag2)) / 2
let mag34 = (mag3 + mag4 + abs(mag3 - mag4)) / 2
let magmax = (mag12 + mag34 + abs(mag12 - mag34)) / 2
let mag12l = (mag1 + mag2 - abs(mag1 - mag2)) / 2
let mag34l = (mag3 + mag4 - abs(mag3 - mag4)) / 2
let magmin = (mag12l + mag34l - abs(mag12l - mag34l)) / 2
let ph12 = (ph1 + ph2 + abs(ph1 - ph2)) / 2
let ph34 = (ph3 + ph4 + abs(ph3 - ph4)) / 2
let phmax = (ph12 + ph34 + abs(ph12 - ph34)) / 2
let ph12l = (ph1 + ph2 - abs(ph1 - ph2)) / 2
let ph34l = (ph3 + ph4 - abs(ph3 - ph4)) / 2
let phmin = (ph12l + ph34l - abs(ph12l - ph34l)) / 2
let amplitude_spread_db = magmax - magmin
let phase_spread_deg = phmax - phmin
let voltage_gain_db = mag1 - db(v(inp) - v(inn))

print zin_re zin_im loss_db amplitude_spread_db phase_spread_deg voltage_gain_db
.endc

.end
