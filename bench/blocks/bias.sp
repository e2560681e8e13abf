* bias_generator, power_down, pa_array and driver bias, enable and power-down
.include ../../circuit/bias_generator.sp
.include ../../circuit/power_down.sp
.include ../../circuit/cell_bias.sp
.include ../../circuit/pa_cell.sp
.include ../../circuit/pa_array.sp
.include ../../circuit/driver.sp

* supply, host reference and enable
vcc vcc 0 {vdd}
vhost host 0 1.5
iref host iref 100u
ven enpin 0 dc 0 pulse(0 {vdd} 20n 100p 100p 1 2)
ren enpin en 1k

xpower en ena enb vcc 0 power_down
xgen iref ibc_out ibd_out ena enb vcc 0 bias_generator
vibc ibc_out ibc 0
vibd ibd_out ibd 0

* cells with their inputs on the grounded transformer taps and collectors fed through the sense sources
xarray i1 i1 i2 i2 i3 i3 i4 i4 o1p o1n o2p o2n o3p o3n o4p o4n ibc ena enb vcc
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pa_array
rin1 i1 0 1
rin2 i2 0 1
rin3 i3 0 1
rin4 i4 0 1
vsense1 vcc c1 0
vsense2 vcc c2 0
vsense3 vcc c3 0
vsense4 vcc c4 0
l1p c1 o1p 200p
l1n c1 o1n 200p
l2p c2 o2p 200p
l2n c2 o2n 200p
l3p c3 o3p 200p
l3n c3 o3n 200p
l4p c4 o4p 200p
l4n c4 o4n 200p

* driver with its bases on the centre tap
xdriver dinp dinn doutp doutn ibd vbd ena enb vcc 0 driver
ldp vbd dinp 200p
ldn vbd dinn 200p
vsensed vcc cd 0
lop cd doutp 200p
lon cd doutn 200p

.options method=gear reltol=1e-4

.control
set num_threads=1

* power-down, enable held low
alter @ven[pulse] = [ 0 0 20n 100p 100p 1 2 ]
tran 0.1n 100n 0 0.2n
let window = time ge 80n
let ipd = -mean(window*i(vcc))/mean(window)*1e6
let viref = mean(window*v(iref))/mean(window)*1e3
let vbb_pd = mean(window*v(ibc))/mean(window)*1e3
echo ipd_ua = $&ipd
echo iref_pd_mv = $&viref
echo vbb_pd_mv = $&vbb_pd
let vhigh = v(vcc)[0]

* wake-up, enable edge at 20 ns
alter @ven[pulse] = [ 0 $&vhigh 20n 100p 100p 1 2 ]
tran 0.1n 400n 0 0.2n
let n = length(time) - 1
let vbb_final = v(ibc)[n]
let ibc_final = i(vibc)[n]*1e6
let ibd_final = i(vibd)[n]*1e6
let vbd_final = v(vbd)[n]
echo ibc_ua = $&ibc_final
echo ibd_ua = $&ibd_final
echo vbb_v = $&vbb_final
echo vbd_v = $&vbd_final
let icc = -i(vcc)[n]*1e3
echo icc_on_ma = $&icc
let ibc_vsd = v(vcc)[n] - v(ibc)[n]
let sink_vce = v(xgen.gate)[n]
echo ibc_vsd_v = $&ibc_vsd
echo sink_vce_v = $&sink_vce

let after = time gt 20n
let enb_low = after*(v(enb) lt v(vcc)/2)
let ena_high = after*(v(ena) gt v(vcc)/2)
let enb_delay = (vecmin(enb_low*time + (1 - enb_low)) - 20n)*1e9
let ena_delay = (vecmin(ena_high*time + (1 - ena_high)) - 20n)*1e9
echo enb_delay_ns = $&enb_delay
echo ena_delay_ns = $&ena_delay

let outside = abs(v(ibc) - vbb_final) gt 0.01*vbb_final
let last = vecmax(outside*time)
let twake = (last - 20n)*1e9
echo twake_ns = $&twake

* collector current of every cell and of the driver, 3% band
let tcell = 0
foreach sense vsense1 vsense2 vsense3 vsense4 vsensed
  let icol = i($sense)
  let icol_final = icol[n]
  let outside = abs(icol - icol_final) gt 0.03*abs(icol_final)
  let last = vecmax(outside*time)
  let tcol = (last - 20n)*1e9
  if tcol > tcell
    let tcell = tcol
  end
  let icol_ma = icol_final*1e3
  echo collector $sense ma $&icol_ma settles_ns $&tcol
end
echo twake_collector_ns = $&tcell

* output headroom, ibc output held at 0.97 v with the line unchanged
let vhigh = v(vcc)[n]
let lift = 0.97 - vbb_final
set ibc_final = "$&ibc_final"
alter @ven[dc] = $&vhigh
alter vibc dc = $&lift
op
let ibc_high = i(vibc)*1e6
let ibc_ratio = ibc_high/$ibc_final
echo ibc_097_ua = $&ibc_high
echo ibc_097_ratio = $&ibc_ratio
.endc

.end
