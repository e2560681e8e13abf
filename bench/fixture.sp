* amplifier with its supply, enable and reference feeds
.include ../circuit/pa_array.sp
.include ../circuit/slokara_pa.sp

vcc vcc 0 {vdd}
ren enable en 1k
xdut inp inn outp outn en iref vcc 0 slokara_pa

* host bias block on a rail of its own
vhost host 0 1.5
ihost host iref 100u
