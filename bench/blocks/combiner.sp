* combiner characterisation at 45 GHz, four cells driven in phase
.include ../../circuit/combiner.sp

vcc vcc 0 dc {vdd}
xcombiner p1p p1n p2p p2n p3p p3n p4p p4n outp outn vcc 0 combiner

* cell drive, equal and in phase
vd1p p1p 0 dc {vdd} ac 0.5 0
vd1n p1n 0 dc {vdd} ac 0.5 180
vd2p p2p 0 dc {vdd} ac 0.5 0
vd2n p2n 0 dc {vdd} ac 0.5 180
vd3p p3p 0 dc {vdd} ac 0.5 0
vd3n p3n 0 dc {vdd} ac 0.5 180
vd4p p4p 0 dc {vdd} ac 0.5 0
vd4n p4n 0 dc {vdd} ac 0.5 180

* cell output capacitance
ccell1p p1p 0 44f
ccell1n p1n 0 44f
ccell2p p2p 0 44f
ccell2n p2n 0 44f
ccell3p p3p 0 44f
ccell3n p3n 0 44f
ccell4p p4p 0 44f
ccell4n p4n 0 44f

* load, 50 ohm each side
rloadp outp 0 50
rloadn outn 0 50

.control
set num_threads=1
ac lin 1 45e9 45e9

let i1p = i(l.xcombiner.llead1p)
let i1n = i(l.xcombiner.llead1n)
let i2p = i(l.xcombiner.llead2p)
let i2n = i(l.xcombiner.llead2n)
let i3p = i(l.xcombiner.llead3p)
let i3n = i(l.xcombiner.llead3n)
let i4p = i(l.xcombiner.llead4p)
let i4n = i(l.xcombiner.llead4n)

* differential port impedance, I taken as the mean of the two leads
let z1 = (v(p1p) - v(p1n)) / ((i1p - i1n) / 2)
let z2 = (v(p2p) - v(p2n)) / ((i2p - i2n) / 2)
let z3 = (v(p3p) - v(p3n)) / ((i3p - i3n) / 2)
let z4 = (v(p4p) - v(p4n)) / ((i4p - i4n) / 2)
let z1_re = real(z1)
let z1_im = imag(z1)
let z2_re = real(z2)
let z2_im = imag(z2)
let z3_re = real(z3)
let z3_im = imag(z3)
let z4_re = real(z4)
let z4_im = imag(z4)

* parallel resistance seen by each cell
let rp1 = 1 / real(1 / z1)
let rp2 = 1 / real(1 / z2)
let rp3 = 1 / real(1 / z3)
let rp4 = 1 / real(1 / z4)

let re_mean = (z1_re + z2_re + z3_re + z4_re) / 4
let dev1 = abs(z1_re - re_mean)
let dev2 = abs(z2_re - re_mean)
let dev3 = abs(z3_re - re_mean)
let dev4 = abs(z4_re - re_mean)
* largest of the four deviations
let dev12 = (dev1 + dev2 + abs(dev1 - dev2)) / 2
let dev34 = (dev3 + dev4 + abs(dev3 - dev4)) / 2
let devmax = (dev12 + dev34 + abs(dev12 - dev34)) / 2
let re_spread_pct = 100 * devmax / re_mean

* port power from the llead currents, load power from the two 50 ohm halves
let pin1 = real(v(p1p) * conj(i1p) + v(p1n) * conj(i1n)) / 2
let pin2 = real(v(p2p) * conj(i2p) + v(p2n) * conj(i2n)) / 2
let pin3 = real(v(p3p) * conj(i3p) + v(p3n) * conj(i3n)) / 2
let pin4 = real(v(p4p) * conj(i4p) + v(p4n) * conj(i4n)) / 2
let pload = (mag(v(outp))^2 + mag(v(outn))^2) / 100
let efficiency_pct = 100 * pload / (pin1 + pin2 + pin3 + pin4)
let loss_db = -10 * log10(efficiency_pct / 100)

print z1_re z1_im z2_re z2_im z3_re z3_im z4_re z4_im
print rp1 rp2 rp3 rp4
print re_spread_pct efficiency_pct loss_db
.endc

.end
