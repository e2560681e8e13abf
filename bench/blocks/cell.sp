* pa_cell with its cell_bias, tuned 70 ohm load, 45 GHz
.include ../../circuit/pa_cell.sp
.include ../../circuit/cell_bias.sp

.param ltank=200p rload=36.5 ctune=20f rsource=8 lsource=100p

* supply and controls
vcc vcc 0 {vdd}
vload load 0 {vdd}
vena ena 0 {vdd}
venb enb 0 0
ibias vcc vbb 750u

xbias vbb vcb ena enb vcc 0 cell_bias
xcell inp inn outp outn vbb vcb 0 0 0 0 0 pa_cell

* source, matched to the cell input once zin is known
vsp sp 0 dc 0 ac 0.5 sin(0 1m 45e9)
vsn sn 0 dc 0 ac -0.5 sin(0 -1m 45e9)
rsp sp spl {rsource}
lsp spl inp {lsource}
rsn sn snl {rsource}
lsn snl inn {lsource}

* tuned load, inductor series resistance for q = 15
lp load lpr {ltank}
rlp lpr outp {2*3.14159265*45e9*ltank/15}
ln load lnr {ltank}
rln lnr outn {2*3.14159265*45e9*ltank/15}
rp outp load {rload}
rn outn load {rload}
ctp outp 0 {ctune}
ctn outn 0 {ctune}

* output test current
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0

* s-parameter ports, joined only for the stability run
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
vport3 port3 0 dc {vdd} ac 1 portnum 3 z0 50
vport4 port4 0 dc {vdd} ac 1 portnum 4 z0 50
rjoin1 port1 inp 1e12
rjoin2 port2 inn 1e12
rjoin3 port3 outp 1e12
rjoin4 port4 outn 1e12

.options reltol=1e-4

.control
set num_threads=1
set ltank = 200e-12

* quiescent collector current
op
let iq = -i(vload)*1e3
let vbb_op = v(vbb)
let vbase_op = v(xcell.basep)
set vbase_op = "$&vbase_op"
set vbb_op = "$&vbb_op"
echo iq_ma = $&iq
echo vbb_v = $&vbb_op

* output capacitance, load and tuning removed
alter rp = 1e12
alter rn = 1e12
alter ctp = 1e-18
alter ctn = 1e-18
alter lp = 1
alter ln = 1
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @iop[acmag] = 0.5
alter @ion[acmag] = 0.5
alter @ion[acphase] = 180
ac lin 1 45e9 45e9
let ydiff = 0.5/(v(outp)-v(outn))
let cout = imag(ydiff)/(2*pi*45e9)*1e15
let rout = 1/real(ydiff)
echo cout_ff = $&cout
echo rout_ohm = $&rout

* tune the load to the cell output
let ctank = 1/((2*pi*45e9)^2*$ltank*(1+1/15^2))
let ctune = ctank - 2*cout*1e-15
let rpar = 2*pi*45e9*$ltank/15*(1+15^2)
let rload = 1/(1/35 - 1/rpar)
set ctune = "$&ctune"
set rload = "$&rload"
alter ctp = $ctune
alter ctn = $ctune
alter rp = $rload
alter rn = $rload
alter lp = $ltank
alter ln = $ltank
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter @vsn[acphase] = 180
let ctune_ff = ctune*1e15
echo ctune_ff = $&ctune_ff

* input impedance, then a conjugate-matched source
ac lin 1 45e9 45e9
let zin = (v(inp)-v(inn))/(-i(vsp))
let zin_re = real(zin)
let zin_im = imag(zin)
echo zin_re = $&zin_re
echo zin_im = $&zin_im
let rsource = zin_re/2
let lsource = -zin_im/2/(2*pi*45e9)
alter rsp = $&rsource
alter rsn = $&rsource
alter lsp = $&lsource
alter lsn = $&lsource
set rsource = "$&rsource"

* small-signal transducer gain
ac lin 1 45e9 45e9
let vout = v(outp)-v(outn)
let pout = mag(vout)^2/(2*70)
let pavail = 1/(8*2*$rsource)
let gain = 10*log10(pout/pavail)
echo gain_db = $&gain

* stability, source removed, ports joined
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter rsp = 1e12
alter rsn = 1e12
alter rjoin1 = 1m
alter rjoin2 = 1m
alter rjoin3 = 1m
alter rjoin4 = 1m
sp lin 100 1e9 100e9
let d11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let d12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
let d21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let d22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
let delta = d11*d22 - d12*d21
let mu = (1 - mag(d11)^2)/(mag(d22 - delta*conj(d11)) + mag(d12*d21))
let mu_min = vecmin(mu)
let f_mu = real(frequency[sortorder(mu)[0]])/1e9
let c11 = (s_1_1 + s_1_2 + s_2_1 + s_2_2)/2
let c12 = (s_1_3 + s_1_4 + s_2_3 + s_2_4)/2
let c21 = (s_3_1 + s_3_2 + s_4_1 + s_4_2)/2
let c22 = (s_3_3 + s_3_4 + s_4_3 + s_4_4)/2
let delta = c11*c22 - c12*c21
let mu_cm = (1 - mag(c11)^2)/(mag(c22 - delta*conj(c11)) + mag(c12*c21))
let mu_cm_min = vecmin(mu_cm)
echo mu_min = $&mu_min
echo mu_min_ghz = $&f_mu
echo mu_cm_min = $&mu_cm_min

* the same without the load resistors, tank only
alter rp = 1e12
alter rn = 1e12
sp lin 100 1e9 100e9
let d11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let d12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
let d21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let d22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
let delta = d11*d22 - d12*d21
let mu = (1 - mag(d11)^2)/(mag(d22 - delta*conj(d11)) + mag(d12*d21))
let mu_min = vecmin(mu)
let f_mu = real(frequency[sortorder(mu)[0]])/1e9
let c11 = (s_1_1 + s_1_2 + s_2_1 + s_2_2)/2
let c12 = (s_1_3 + s_1_4 + s_2_3 + s_2_4)/2
let c21 = (s_3_1 + s_3_2 + s_4_1 + s_4_2)/2
let c22 = (s_3_3 + s_3_4 + s_4_3 + s_4_4)/2
let delta = c11*c22 - c12*c21
let mu_cm = (1 - mag(c11)^2)/(mag(c22 - delta*conj(c11)) + mag(c12*c21))
let mu_cm_min = vecmin(mu_cm)
echo mu_tank_min = $&mu_min
echo mu_tank_min_ghz = $&f_mu
echo mu_tank_cm_min = $&mu_cm_min

* back to the matched source and the full load
alter rjoin1 = 1e12
alter rjoin2 = 1e12
alter rjoin3 = 1e12
alter rjoin4 = 1e12
alter rsp = $rsource
alter rsn = $rsource
alter rp = $rload
alter rn = $rload

* compression, 16 ns a drive so self-heating settles, dft over the last 1 ns
set gain0 = 0
set pout_prev = 0
set gain_prev = 0
set op1db = -999
set drive = 0
set pin = -20
while $drive < 16
  let amp = sqrt(8*2*$rsource*1e-3*10^($pin/10))/2
  let ampn = -amp
  alter @vsp[sin] = [ 0 $&amp 45e9 ]
  alter @vsn[sin] = [ 0 $&ampn 45e9 ]
  tran 0.5p 16n 0 0.5p
  linearize v(outp) v(outn) i(vload) v(xcell.basep) v(vbb)
  let vout = v(outp)-v(outn)
  let window = time ge 15n
  let phase = 2*pi*45e9*time
  let re = 2*mean(window*vout*cos(phase))/mean(window)
  let im = 2*mean(window*vout*sin(phase))/mean(window)
  let pout = 10*log10((re^2+im^2)/(2*70)/1e-3)
  let gain = pout - $pin
  let idc = -mean(window*i(vload))/mean(window)*1e3
  let vbase_shift = ($vbase_op - mean(window*v(xcell.basep))/mean(window))*1e3
  let vbb_shift = ($vbb_op - mean(window*v(vbb))/mean(window))*1e3
  echo sweep pin $pin pout $&pout gain $&gain idc_ma $&idc base_drop_mv $&vbase_shift line_drop_mv $&vbb_shift
  if $drive = 0
    set gain0 = "$&gain"
    let pnext = 3 - gain
    set pin = "$&pnext"
  else
    let drop = $gain0 - gain
    if drop > 1
      let prev_drop = $gain0 - $gain_prev
      let x = $pout_prev + (pout - $pout_prev)*(1 - prev_drop)/(drop - prev_drop)
      set op1db = "$&x"
      break
    end
    let pnext = $pin + 1
    set pin = "$&pnext"
  end
  set pout_prev = "$&pout"
  set gain_prev = "$&gain"
  let next = $drive + 1
  set drive = "$&next"
end
echo gain_tran_db = $gain0
if $op1db < -900
  echo op1db not reached within 16 drives
else
  echo op1db_dbm = $op1db
end
.endc

.end
