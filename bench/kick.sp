* kicked internal modes of the cells and the driver, no drive
.include fixture.sp
.include drive.sp
ven enable 0 {vdd}

* KLU runs these transients about a quarter faster than the default solver
.options klu

* kick sources, each pair switched on by its own run
ip_cell_output 0 xdut.o1p pulse(0 0 1n 1p 1p 3p 1)
in_cell_output xdut.o1n 0 pulse(0 0 1n 1p 1p 3p 1)
ip_cell_input 0 xdut.in2p pulse(0 0 1n 1p 1p 3p 1)
in_cell_input 0 xdut.in2n pulse(0 0 1n 1p 1p 3p 1)
ip_driver_output 0 xdut.drive_p pulse(0 0 1n 1p 1p 3p 1)
in_driver_output xdut.drive_n 0 pulse(0 0 1n 1p 1p 3p 1)
ip_driver_input 0 xdut.base_p pulse(0 0 1n 1p 1p 3p 1)
in_driver_input 0 xdut.base_n pulse(0 0 1n 1p 1p 3p 1)

* The quiet run switches on a pair that cancels in a resistor off the circuit, so that it keeps
* the breakpoints of the kicked runs and its drift can be taken off theirs.
ip_quiet 0 quiet pulse(0 0 1n 1p 1p 3p 1)
in_quiet quiet 0 pulse(0 0 1n 1p 1p 3p 1)
rquiet quiet 0 1k

* Each kick has a transient of its own from the operating point, so that a slow mode left by one
* kick can't fall into the window of the next and every record belongs to one kick. linearize
* puts all runs on one 1 ps grid for the subtraction. The runs go 0.1 ns past the window, because
* the last point of a run can be off by a nanovolt.
.control
set num_threads=1
set filetype=ascii
foreach kick quiet cell_output cell_input driver_output driver_input
  reset
  save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.o4p) v(xdut.o4n)
  save v(xdut.in1p) v(xdut.in1n) v(xdut.in2p) v(xdut.in2n) v(xdut.in3p) v(xdut.in3n) v(xdut.in4p) v(xdut.in4n)
  save v(xdut.drive_p) v(xdut.drive_n) v(xdut.base_p) v(xdut.base_n)
  alter @ip_{$kick}[pulse] = [ 0 1m 1n 1p 1p 3p 1 ]
  alter @in_{$kick}[pulse] = [ 0 1m 1n 1p 1p 3p 1 ]
  tran 1p 11.1n 0 1p
  linearize
  let o1_dm = v(xdut.o1p) - v(xdut.o1n)
  let o1_cm = (v(xdut.o1p) + v(xdut.o1n)) / 2
  let o2_dm = v(xdut.o2p) - v(xdut.o2n)
  let o2_cm = (v(xdut.o2p) + v(xdut.o2n)) / 2
  let o3_dm = v(xdut.o3p) - v(xdut.o3n)
  let o3_cm = (v(xdut.o3p) + v(xdut.o3n)) / 2
  let o4_dm = v(xdut.o4p) - v(xdut.o4n)
  let o4_cm = (v(xdut.o4p) + v(xdut.o4n)) / 2
  let in1_dm = v(xdut.in1p) - v(xdut.in1n)
  let in1_cm = (v(xdut.in1p) + v(xdut.in1n)) / 2
  let in2_dm = v(xdut.in2p) - v(xdut.in2n)
  let in2_cm = (v(xdut.in2p) + v(xdut.in2n)) / 2
  let in3_dm = v(xdut.in3p) - v(xdut.in3n)
  let in3_cm = (v(xdut.in3p) + v(xdut.in3n)) / 2
  let in4_dm = v(xdut.in4p) - v(xdut.in4n)
  let in4_cm = (v(xdut.in4p) + v(xdut.in4n)) / 2
  let drive_dm = v(xdut.drive_p) - v(xdut.drive_n)
  let drive_cm = (v(xdut.drive_p) + v(xdut.drive_n)) / 2
  let base_dm = v(xdut.base_p) - v(xdut.base_n)
  let base_cm = (v(xdut.base_p) + v(xdut.base_n)) / 2
  set file = kick_$kick
  write {$file}.raw o1_dm o1_cm o2_dm o2_cm o3_dm o3_cm o4_dm o4_cm in1_dm in1_cm in2_dm in2_cm in3_dm in3_cm in4_dm in4_cm drive_dm drive_cm base_dm base_cm
end
.endc
.end
