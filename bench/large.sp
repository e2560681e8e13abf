* single-drive transients at 45 GHz around the 11 dBm output point
.include fixture.sp
.include drive.sp
ven enable 0 {vdd}

.control

* grid from the small-signal gain of this corner
* The reference drive sits 20 dB under the 11 dBm input, not at -20 dBm, because
* at fast_cold the gain of 35 dB puts -20 dBm above the 11 dBm point.
ac lin 1 45e9 45e9
let gain_ac_db = db(2*mag(v(outp)-v(outn))/mag(v(sp)-v(sn)))
let pin_center = 11 - gain_ac_db
print gain_ac_db
setplot const
let drive_dbm = ac1.pin_center + vector(8) - 4
let drive_dbm[0] = ac1.pin_center - 20
let drive_amp = sqrt(200*exp(ln(10)*(drive_dbm - 30)/10))
print drive_dbm

* Each drive runs 16 ns so that self-heating settles, and its last 7 ns are kept.
* The three drives above the grid centre dissipate the most and run 20 ns, because
* at slow_hot the top one still moved 0.065 dB between windows 5 ns apart at 16 ns.
* Each drive starts with reset, because an operating point started from the last
* drive's end state can fail with nan. Reset drops the save list, so it is given again.
set filetype=ascii
foreach k 0 1 2 3 4 5 6 7
  reset
  save v(sp) v(sn) v(outp) v(outn) v(vcc) vcc#branch
  let amp = const.drive_amp[$k]
  alter @vsp[sin] = [ 0 $&amp 45e9 0 0 0 ]
  alter @vsn[sin] = [ 0 $&amp 45e9 0 0 180 ]
  if $k > 4
    tran 0.25p 20n 13n 0.5p
  else
    tran 0.25p 16n 9n 0.5p
  end
  linearize
  let vin = v(sp) - v(sn)
  let vout = v(outp) - v(outn)
  let icc = -i(vcc)
  set file = large_$k
  write {$file}.raw vin vout icc vcc
end
.endc
.end
