Design failures
===============

Each failure met while the design was built, with its cause, the fix and the figure after the fix.
Figures are from the schematic unless the entry says otherwise, and each names the bench and
corner that made it.

Input match and interstage sized for a wrong cell impedance
-----------------------------------------------------------

The first transformers were sized for a cell input of 7.8 - j29.5 ohm differential, taken from an
early probe of a prototype cell. The finished cell measures 13.96 - j55.76 ohm at tt
(``bench/blocks/cell.sp``), and the driver, which has no DC blocks, 11.5 - j54.1 ohm. With the
first values ``sparam`` at tt gave S11 of -3.5 dB, and the gain peaked at 49 to 50 GHz while it
fell by 1.2 dB per GHz at 45 GHz.

The block decks now load each transformer with the measured impedances. The input match was resized
for S11 (primary 2 x 80 pH, secondary 2 x 100 pH, 2 um MIM) and the interstage for about 70 ohm
real at the driver with the least loss (primary 2 x 42 pH, secondary 2 x 16 pH, 5.3 um MIM). A
first retune of the interstage for the most small-signal gain was dropped, because it showed the
driver 53 + j82 ohm. After the fix ``sparam`` at tt gives 24.8 dB of gain and S11 of -34.5 dB, and
``block_interstage`` at tt shows the driver 72.0 - j1.5 ohm at 1.19 dB of loss.

Large-signal bench stopped by a failed operating point
------------------------------------------------------

The ``large`` bench first ran its eight drives one after another in one ngspice session. The
operating point of the third drive started from the end state of the second and returned nan, and
ngspice then stopped with a memory fault. Each drive then began with ``reset``, which also drops the
save list, so the list was given again after it. The drives now run in parallel, each as an ngspice
run of its own, so every drive starts from its own operating point.

Tolerance of the large-signal transients
----------------------------------------

At the default relative tolerance of 1e-3 the output fundamental of a drive near compression read
0.16 to 0.24 dB high and the supply current up to 5% high against a run at 1e-5, which would bias
compression and trip the 1% settling test. The runs compared a 4 ns transient of the tt drive
1 dB above the 11 dBm input: 2.1252 V at reltol 1e-5 (gear, 0.25 ps), 2.1393 V at 1e-4
(trapezoidal), 2.1457 V at 1e-4 (gear) and 2.1855 V at 1e-3 (gear). The project runs at reltol
1e-4 with the trapezoidal method, which is also about 30% faster than gear. A 1 ps time step cap
gave the same answer as 0.5 ps and no speed-up, because the tolerance sets the step.

Twin secondaries wound the same way
-----------------------------------

This slip was to be the planted fault of row port_balance: winding B laid under the primaries in
the same order as winding A, with its parasitic capacitances moved to match. In the lumped model
the port resistances then spread by 3.1% at tt and 5.2% at slow_hot (``ports``, all five corners,
largest 5.166%), under the 8% row, so the row can't catch it. The coupling capacitances at the
section ends are only about 2 fF each, and the magnetic coupling, which carries the power, is the
same in both windings. The design was not changed to make the slip visible. The planted fault is
another slip of the same winding, a section of winding B wound backwards (its crossover left out),
which takes port 2 to 4.3 ohm and the spread to 91% at slow_hot.

Small-signal drive of the large-signal bench at fast_cold
----------------------------------------------------------

The plan put the small-signal reference of ``large`` at -20 dBm of available input. ``sparam``
gives 34.7 dB of gain at fast_cold, where -20 dBm would give about 15 dBm out, well above the
11 dBm point and inside the gain expansion, so the reference would not be small-signal and the
grid would lie below it. The reference drive now sits 20 dB under the input that the corner's own
small-signal gain puts at 11 dBm (about -9 dBm out at every corner).

Gain expansion puts OP1dB beyond the grid
-----------------------------------------

The cells are biased deep in class AB (3 mA a side against peaks above 20 mA), and the gain rises
before it compresses. ``large`` at tt gave 24.9 dB small-signal gain, 26.2 dB at 11.4 dBm out and
26.9 dB at 16.0 dBm out (the highest drive, 3 dB above the 11 dBm input), so the gain never falls
1 dB under its small-signal value on the seven-drive grid. Each high drive costs 5 to 6 min of
CPU, so following the curve to compression would take the bench well past the CI budget. The
measurement script now prints the highest output on the grid as op1db_dbm with
op1db_lower_bound = 1 when the gain has not fallen 1 dB there, which still decides the row
(OP1dB is above that figure), and says so in a sentence. The datasheet gives such a figure as a
lower bound. The full curve to saturation belongs to the model sweeps.

Slow settling of the cascode bases at slow_hot
----------------------------------------------

At slow_hot every drive of ``large`` above the small-signal one was refused, because the output
fundamental still fell by 0.06 to 0.12 dB between the windows 5 ns apart. A 40 ns run of the drive
1 dB above the 11 dBm input fell from 4.43 dB (re 1 V) at 10 ns to 4.16 dB at 40 ns, with a time
constant near 9 ns, and a scratch copy with self-heating turned off drifted the same way, so the
cause was electrical. The HV PMOS switch that feeds the cascode bases (10 um wide) has 1.36 kohm on
at slow_hot, and with the 8 pF base bypass it makes an 11 ns pole that the rectified base current
of the cascode devices pulls down under drive. The switch in cell_bias and in the driver is now
100 um wide in ten fingers, 139 ohm at slow_hot. Wake-up at slow_cold moved from 46.8 to 47.6 ns
(``wakeup``), and power-down current at fast_hot from 2 nA to 8 nA (``powerdown``).

Self-heating at the highest drives at slow_hot
----------------------------------------------

With the cascode bases mended, ``large`` at slow_hot still refused its highest drive (3 dB above
the grid centre, 135 mA of supply current): the output fundamental moved 0.065 dB between the
windows 5 ns apart at 16 ns, settling with a time constant near 5 ns, which is the devices' own
thermal time constant. The three drives above the grid centre now run 20 ns and keep their last
7 ns. In the CI run of commit 6583783 every record at every corner passed the 0.05 dB and 1% test.

Power cell stable only with its load
------------------------------------

``block_cell`` at fast_cold prints mu_tank_min = 0.968 at 63 GHz: with the load resistors of its
tuned test load removed, the cell alone is potentially unstable, and its output resistance at
45 GHz is negative (rout_ohm = -7163). With the resistive load the same run gives mu_min = 1.148.
In scratch runs a series resistor between the two cascode bases lowered mu further (0.80 with
2.3 ohm a side), so the bases share one node, and a differential rppd of about 1.4 kohm across the
cell output raised the unloaded figure to 1.044 at a cost of about 5% of output power. That
resistor is held back, because the combiner loads each cell from 43 to 100 GHz and ``sparam`` in
the CI run of commit 6583783 gives mu of 1.045 or more from 1 to 100 GHz at every corner, the
least at 1 GHz. The margin is to be checked again on the extracted array.

Gain spread of the bias chain under mismatch
--------------------------------------------

Thirty fixed mismatch seeds at slow_hot (``sparam``, commit cc14ffc) gave a gain of 10.96 to
16.96 dB (sigma 1.54 dB), one seed under the 11 dB of the specification. With the kit's area error
switched off outside the power cells the sigma stayed at 1.51 dB, so the spread was the common
error of the bias chain: the IREF diode of four npn13G2 instances and the sink of five (a 6.7% ratio
error), the four tied cell references (5%) and the driver's single reference (10%), which every cell
or the whole driver shares and which no port row sees.

The input mirror is now a pair of HV NMOS (40 um and 309 um by 2 um), whose gate areas match to
about 0.6%, and the PMOS outputs are single wide devices. Each cell_bias holds four separate Nx=1
references, sixteen on the shared line, and the driver eight, at 187.5 uA each as before, so IBC
is 3 mA and IBD 1.5 mA. At commit 6d746e9 the same run gave 14.24 to 15.58 dB (sigma 0.30 dB), and
at commit eabedb4, after the cell changes below, 14.04 to 15.16 dB. Quiescent power at tt rose from
45.4 to 52.2 mW (``quiescent``).

Port spread under mismatch
--------------------------

Thirty fixed seeds (``ports``, commit cc14ffc) put the spread of the port resistances at 1.11 to
8.84% at tt and 2.04 to 15.0% at slow_hot, against 8%. Each attempt below was judged on the same
thirty seeds, schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Commit
     - Change
     - Worst of thirty seeds
   * - 6d746e9
     - new bias chain only
     - 15.88% at slow_hot (11 seeds out), 10.68% at tt (4 out)
   * - scratch
     - primary MIMs removed, secondary retuned (14 pH to 10 pH a half section, output MIM 10 um)
     - 14.05% at slow_hot; the outer ports then sat 5.6 to 10% under the inner ones
   * - scratch
     - primaries of 2 x 50 pH with no tuning, secondary 2 x 14 pH with an 8.2 um output MIM, a
       2.9 um MIM on the two outer primaries only (spread 0.5 to 0.8% on nominal parts)
     - 12.39% at slow_hot, 9.81% at tt, 8.11% at fast_cold
   * - scratch
     - as above, each common-emitter side split into sixteen Nx=1 instances
     - 9.20% at slow_hot (1 out)
   * - scratch
     - as above, cascode devices four Nx=4 a side instead of two Nx=8
     - 12.43% at slow_hot, dropped
   * - eabedb4
     - cascode devices two Nx=4 a side
     - 8.21% tt, 8.84% slow_cold, 8.52% slow_hot, 7.80% fast_hot, 7.85% fast_cold, each from
       seed 27 alone
   * - scratch
     - on eabedb4, primaries of 2 x 40 pH, or the secondary detuned either way, or isolation
       resistors of 10 and 30 ohm between the cell inputs
     - no change beyond 0.3%

A regression over the 120 cells of the thirty seeds at slow_hot shows where the spread comes from.
A port's resistance moves by 1.46 times the relative error of its cell's mean common-emitter area
(1.82 with the cascode devices at Nx=8), and by 0.1 times that of its cascode devices. Injecting 2%
more current at one cell's output, in phase, moves that port's resistance by 2.2%, and the same in
quadrature by nothing, so with the tuning off the primaries the phase errors no longer matter and
the floor is the amplitude error itself. A common-emitter side's current follows its area at a
fixed base voltage, and a series-fed or resonant input only moves the dependence to the input
resistance, which scales with the area too. Seed 27 draws cell 2 with a mean area 6.6% above the
others (16 of its 32 devices above 1.1), which gives 8.2 to 8.8% at three corners on the
schematic. On the extracted array (second drawing, interstage retuned) the worst seeds are 26 and
17, so the same seeds draw other areas on the extracted netlist, and they give 7.23% at slow_hot,
6.99% at slow_cold, 5.61% at tt, 4.66% at fast_hot and 4.70% at fast_cold, under the 8% row but
above the 5% aim. Fewer cascode emitters (two Nx=3 or Nx=2 a side) brought the
regression slope to 1.35 and 1.22 but cost 0.4 and 1.3 dB of gain at slow_hot, and would put an estimated 4 to 6 mA
on each cascode emitter at the peaks of the 11 dBm drive (24 mA a side), past the card's 3 mA.

Coupling in the first drawing of the array
------------------------------------------

The first drawing of pa_array ran each cell side's tracks side by side at 0.6 to 0.8 um, with the
cascode outputs in the channel next to the upper row's collectors. It was DRC clean and matched in
LVS, but on the extracted array ``sparam`` at tt gave 16.3 dB of gain and mu_cm_min = 0.24, where
the same benches on the schematic (wire loads removed, the same strap returns) give 24.0 dB and
1.008. Removing groups of coupling capacitors from a scratch copy of the extracted netlist showed
the causes: about 12 fF from each output to its own cascode emitter node set the common-mode
figure, and 12 fF between the two sides' base tracks cost 2 dB.

The two sides' base and collector tracks now stand 3 um apart, and the cascode rows are turned so
that their bases face the common-emitter rows and the emitter risers cross no output. ``sparam`` on
the extracted array then gives 18.5 dB (23.8 dB on the schematic) and mu_cm_min = 1.008 at tt, but
9.7 dB at slow_hot, under the 11 dB row, and mu_cm_min = 0.68 at fast_cold (the schematic gives
15.6 dB and 1.009 there).

Most of the remaining gain loss is the capacitance of each base node, 42 fF to ground against 6 fF
in the old wire-load estimate (the DC-block bottom plates, the base tracks and their stubs), with
the input match and interstage still tuned to the schematic cell. The common-mode figure at
fast_cold still comes from about 4 fF from each output to its cascode emitter node, near the
cascode devices themselves.

Warnings while the operating point iterates
-------------------------------------------

Every bench with active devices logs "The temperature limiting function received NaN" once. At tt
``powerdown``, ``wakeup`` and ``block_bias``, whose enable is low at the start, also log that the
current density of a cascode-base resistor (``xdamp``, rsil, in the driver and in ``block_bias``
also in the cells) is above jmax, and at fast_hot every drive of ``large`` logs the same for the
cells' ``xdamp``, with vmax warnings on their rppd resistors. The logs of ``signoff sim`` at tt and
slow_cold, and of ``large`` at fast_hot, show that each of these operating points was then found by
dynamic gmin stepping ("Dynamic gmin stepping completed"), and that none fell back to an operating
point from a transient.

Both warnings come from the first Newton iteration, which ngspice starts with every node at 0 V.
Every MOS device is then off, so the nodes that only MOS devices hold (IREF, the enable lines, the
mirror's gate line, the bias line and the cascode-base lines behind their PMOS switches) see little
more than gmin. The 100 uA host current and the base currents that the npn13G2 devices draw at
their starting junction voltage put very large voltages on those nodes, and the next evaluation
overflows. The self-heating limiter of the npn13G2 reports the NaN, and with the enable low the same
step drives a large current through ``xdamp``. Scratch copies of the ``quiescent`` and
``powerdown`` decks at tt, with gmin and source stepping turned off, printed the message with an
iteration limit of one, and the plain iteration never recovered, even with 1000 iterations. With a
node set of ENB alone, ``powerdown`` put IREF at 8.4e8 V after its first iteration, because the IREF
shunt is still off then. In ``quiescent`` a node set of ENB at its logic level was enough for the
plain iteration to converge without either warning, to the point that gmin stepping finds (IREF
0.9192 V, IBC 0.8113 V, driver cascode base 1.4991 V). The benches were left without node sets,
because gmin stepping already reaches that point.

By default ngspice falls back, after gmin and source stepping, to the state at the end of a 10 us
transient, and says so only in the log ("Transient op started"). Such a point can leave a slow bias
line or a latch wherever the transient ended. The configuration now starts ngspice with
``optran 1 1 1 0 10u 0``, which deselects the fallback, so a failed operating point is an ngspice
error and voids the run. A scratch deck whose operating point could only come from a transient
passed ``signoff sim`` without the line and was refused with it. The large-signal bench also
refuses any run whose log says "Transient op started".

Coupling in the second drawing of the array
-------------------------------------------

The array was redrawn for sixteen Nx=1 devices a side, two Nx=4 cascode devices a side and DC
blocks with their top plates on the bases. Each cell has four common-emitter rows in two pairs,
each pair facing one channel of Metal5 base tracks, and a Metal5 spine at the row end joins each
side's tracks to its DC blocks. On the extracted array ``sparam`` gives 29.1 dB and
mu_cm_min = 1.009 at fast_cold, 11.8 dB at slow_hot and 20.4 dB at tt, where the schematic with the
same strap returns gives 31.1 dB, 15.5 dB and 23.9 dB.

The first cut of this drawing gave mu_cm_min = 1.0002 at fast_cold. Removing groups of capacitors
from a scratch copy of the extracted netlist traced it to 8.4 fF from the lowest p collector track
of each cell into the bias line, which every cell shares and which feeds the bases through the
ballasts. The bias line now runs on Metal4 and a ground band keeps that track 1.5 um from any other
Metal2, which gives the schematic's 1.009.

Each base node carries 33 fF, 5 fF of it to its own input pin, which does not load the base. Magic
gives each DC-block top plate 5.65 aF/um2 to the substrate through its own bottom plate, 3.6 fF a
piece and 7.2 fF a base, although the bottom plate shields it. About 3 fF is the npn13G2 PCell's
own base wiring next to its emitter, and the tracks, spine and stubs make up about 17 fF. Each
input pin carries 22 fF, 16 fF of it the substrate capacitance of its two bottom plates. In the
scratch netlist at slow_hot, removing the base capacitances gains 1.6 dB and removing the input
pins' capacitances 1.1 dB, while the interstage is still tuned to the schematic cell.

Common-mode oscillation of the cascodes
---------------------------------------

With the ground straps of the cascode-base bypass in the circuit (circuit/array_returns, 3 to
5.3 pH a side), ``kick`` at fast_cold gave a decay of -93.6 dB on the schematic (commit 2e51be1):
the common mode of every cell's collectors grew at about 100 GHz until it swung near 0.8 V. The
same bench on commit cc14ffc, before the straps, decayed. Each side's three bypass pieces (4 pF)
resonate with their strap at 46 GHz, so above it the cascode bases see an inductance in common mode,
which makes a negative resistance at the collectors. The differential path does not pass through
the bypass, because both sides share the base node, and ``sparam`` kept mu_cm_min at 1.009 while the
cells oscillated, because the mode barely reaches the pins.

A resistor in series with each side's bypass pieces damps it without touching the differential
path. 1.6 ohm gave 74.7 dB at fast_cold on the schematic. On the extracted array 1.6 ohm left
mu_cm_min at 0.63 near 100 GHz with fast devices and slow passives at -40 C, and 5.3 ohm cleared
that crossing but not fast_cold itself, where the undriven, unkicked transient still grew to 0.87 V
of common mode at 94.5 GHz within 11 ns. With 16 ohm (rsil 1 um by 1 um, as the cascode-base feed)
the same 4 ns transient stays under 0.1 nV peak to peak at fast_cold and at both of those crossings.

Interstage tuned to the drawn cells
-----------------------------------

The interstage was sized to the cell of the first schematic. On the extracted array each cell input
shows 12.1 - j41.7 ohm at tt against 13.96 - j55.76 ohm, mostly from about 34 fF on each base and
22 fF on each input pin, and the driver then saw 35 ohm. ``sparam`` gave 11.76 dB at slow_hot, 0.76
dB over the row. The interstage secondary was cut from 2 x 16 pH to 2 x 11 pH and the primary raised
from 2 x 42 pH to 2 x 50 pH, which shows the driver 80 ohm in parallel with its own capacitance and
gives 15.29 dB at slow_hot on the extracted array (thirty seeds: 14.74 to 15.78 dB).

Kit PCells built in parallel
----------------------------

Two ``make layout`` runs started at once in two clones stopped with "No such file or directory:
'/tmp/ptap1_code_pre.py'". The kit's PCell library writes and removes that fixed file when it loads,
so two processes that load it at the same time race. The layout is built once in ``make check``, and
its PCells one after another, so only parallel builds by hand are affected.

Drives near the grid centre still settling at fast_hot and fast_cold
--------------------------------------------------------------------

The CI run of commit 00c1052 refused the drive 1 dB under the grid centre and the centre drive at
fast_hot, and the centre drive at fast_cold: after 16 ns their output still moved 0.054 to
0.056 dB between the windows 5 ns apart, against 0.05 dB. The five drives from 1 dB under the centre up now run 20 ns. Run again by hand on commit f039a45,
the whole bench passes at both corners (OP1dB above 17.57 and 14.68 dBm, compression -1.40 and
-0.21 dB).

Difference modes of the primaries on the extracted array
--------------------------------------------------------

On the extracted array ``kick`` at fast_cold decayed by only 26.7 dB (commit 606900f), against the
project's 40 dB. An AC scan of the same extracted netlist with a current into cell 1's output
found the ringing at 72.6 GHz with Q near 740: cells 1 and 4 swing against each other and cells 2
and 3 against each other at a fifth of that, so the four primary voltages sum to zero and the series
secondary carries no current. Two more such patterns stood at 85.3 GHz (Q near 115) and 94.8 GHz
(Q near 50).

Scans of the scratch netlist with resistors between the cells' outputs gave these figures for the
72.6 GHz mode:

.. list-table::
   :header-rows: 1

   * - Resistors
     - Q at 72.6 GHz
   * - none
     - 741
   * - 2 kohm from cell 1 to cell 4, each side
     - 43
   * - 2 kohm between neighbours, each side
     - 104
   * - 1 kohm between neighbours, each side
     - 58

The resistor between the outer cells leaves a pattern symmetric about the centre undamped, so the
combiner now carries 1 kohm of rppd between like ends of neighbouring primaries, which brings every
mode of the scan under Q 30 apart from the 72.6 GHz one. In the wanted mode the cells' voltages
differ by about 3%, and the gain at 45 GHz moved by 0.0001 dB. With it ``kick`` at fast_cold on
the extracted array decays by 69.2 dB (commit 854509c).

Difference modes pumped by the carrier
--------------------------------------

The 1 kohm between neighbouring primaries damps the difference modes at bias, but not under
drive. Transients of the whole amplifier with the extracted array, run by hand from the thermal
starts of ``large`` (netlists of commit eda286c, the combiner edited in place, 0.25 ps step, every
cell's nodes kept), showed two forms of it:

* fast_cold, the drive that the small-signal gain puts at 11 dBm: the outer cells' outputs carry
  64.5 GHz at -15.6 dBc and the inner cells' at -27.6 dBc, together with 25.5 GHz in the cells'
  collectors and 19.5 and 70.5 GHz in their common mode. Each is 25.5 GHz mixed with a harmonic of
  the carrier, so it is one parametric mode, a pattern of the cells that sums to zero (the outer
  against the inner cells). It grows within 3 ns and reaches the pins only through its own
  products (96 GHz at -41.5 dBc).
* fast_hot, 8 dB over that drive: the cells and the supply current carry a 2.5 GHz tone, and the
  pins carry the carrier's sidebands at 42.5 and 47.5 GHz at -28.6 and -34.1 dBc, the output beat
  by 0.1 dB that refused the record of that drive in CI even after 20 ns.

The same runs with other resistors between like ends of neighbours, 7 or 10 ns each:

.. list-table::
   :header-rows: 1

   * - Resistor
     - fast_cold, 11 dBm drive: largest spur, cell 1
     - fast_hot, +8 dB: at the pins
     - fast_cold, +8 dB: swing of cells 1 and 2
   * - 1 kohm (before)
     - -15.6 dBc at 64.5 GHz
     - -28.6 dBc at 42.5 GHz
     - not run with the cells kept
   * - 600 ohm
     - -56.3 dBc at 64.3 GHz
     - -75.4 dBc
     - not run
   * - 330 ohm
     - under -98 dBc
     - -80.2 dBc
     - 2.46 and 1.51 V: the outer and inner cells split
   * - 150 ohm
     - under -100 dBc
     - -85.9 dBc
     - 2.08 and 2.04 V

With 330 ohm the fast_cold top drive wandered for 5 ns and then settled with the outer cells at
2.46 V and the inner ones at 1.51 V of swing, a static form of the same pattern. The combiner now
carries 150 ohm of rppd (2 um by 0.9 um) between like ends of neighbouring primaries. In the wanted
mode the resistors carry only the cells' difference current. ``large`` now keeps cell 1's output
beside the pins in every record and prints the largest tone that is not a harmonic of 45 GHz
against the carrier at each (rows spur_cell and spur_pins, at most -50 and -60 dBc).

Two threads in every ngspice run
--------------------------------

The block decks set ``num_threads=1``, but the amplifier benches ran with ngspice's default of two
OpenMP threads. The second thread doubled the CPU time and shortened a run by about a tenth. A 1.5
ns transient of the extracted amplifier at tt took 59 s of wall time and 117 s of CPU with two
threads, and 67 s of wall time and CPU with one, while the schematic took 47 s with one. The figure
of 103.5 CPU-min for ``large`` on the extracted array was measured with two threads in each of six
drives at once. Every bench now sets one thread. ``quiescent`` and ``powerdown`` took their
measurements in the netlist, and a batch run that has a control section then runs the analysis a
second time, in which the parameter measures fail, so both benches now measure in their control
sections.
Base feed and output lines outside the extraction
-------------------------------------------------

The extraction of pa_array holds capacitance only, so two parts of the drawn signal path were in
no bench. Each cell side's base feed ran from its DC blocks through one TopVia1 cut, a 1 um Metal5
spine and two 1 um Metal5 tracks, and each base dropped to its track through one cut a via level
(9 ohm a cut in the kit's extraction rules). By hand that is about 6 ohm a side in series with the
bases. Each output line runs 72.65 um (p side) and 67 um (n side) of 2 um TopMetal2 from the
cascode row to its pin, about 33 pH a side. A scratch run of the extracted array at slow_hot with
2.74 ohm and 13 pH in series with every side's bases gave 1.32 dB less gain.

The base feed now runs on TopMetal1 over the spine and drops into each track through two TopVia1
cuts, and every base has two to four cuts a level, which brings the feed to about 2.0 ohm and
9 pH a side. circuit/array_feeds puts that ahead of every cell input, where it is in the same
series path at 45 GHz, and the output lines between the array and the combiner. With both,
``sparam`` on the extracted array gives 13.94 dB at slow_hot (15.20 dB before, of which 0.26 dB
went to the capacitance of the new feed) and the cells see 62.7 + j44.2 ohm at tt in ``ports``
(62.6 + j26.6 ohm without the lines). The combiner was left as it is, because smaller primaries
lower the real part with the reactance: 2 x 40 pH gave 49.3 ohm at tt and 0.8 dB less gain.

Magic's resistance extraction (``parasitics = "rc"``) can't stand in for these estimates. It puts
every base of a side at one point, the end of the side's ballast resistor, and so places the
ballast's single-cut via stack (44 ohm) in series with all sixteen bases. On the drawing before
this change ``sparam`` then gave 6.9 dB at slow_hot against 15.2 dB, and shorting the base nets'
resistors in a scratch copy of that netlist gave back 7.4 dB of the 8.3 dB. The new drawing still
shows 42 ohm there.

Port spread with the output lines
---------------------------------

With the drawn output lines in the benches, ``ports`` over thirty seeds at slow_hot on the
extracted array gave 8.60% (seed 15), against 7.44% before, and the lines alone gave 8.51%. They
add about 9 ohm of reactance a side ahead of every primary, so each port's own impedance is more
inductive and phase errors of the cell currents turn into resistance (design review, T2). Each
attempt below was run over the same thirty seeds at slow_hot, and ``large`` at tt where it says.

.. list-table::
   :header-rows: 1

   * - Combiner
     - Worst port spread
     - Gain at slow_hot
     - PAE at tt
   * - primaries 2 x 50 pH
     - 8.60%
     - 13.94 dB
     - 11.14%
   * - 2 x 47 pH
     - 7.75%
     - 13.83 dB
     -
   * - 2 x 45 pH
     - 7.22%
     - 13.73 dB
     - 10.77%
   * - 2 x 42 pH
     - 6.48%
     - 13.57 dB
     - 10.51%
   * - 2 x 40 pH
     - 6.01%
     - 13.44 dB
     -
   * - 50 pH, 3 um MIMs on primaries 2 and 3, 4.1 um on 1 and 4
     - 8.48%
     - 12.93 dB
     -
   * - 50 pH, 3.5 um MIMs on primaries 1 and 4
     - 13.65%
     - 13.73 dB
     -

Smaller primaries lower the real part of the load along with its reactance (64.1 ohm at slow_hot
with 50 pH, 53.7 ohm with 42 pH), which costs PAE. The primaries are now 2 x 45 pH, which leaves
about the same margin to both rows: 7.22% worst at slow_hot and 7.15% worst over tt, slow_cold,
fast_hot and fast_cold against 8%, and 10.77% of PAE at tt against 10%.

Model run stopped far over the Rapp limit
-----------------------------------------

The first ``model`` run at slow_cold (``make model-sweeps``, commit 77166c8) fitted its drives and
then stopped in the ngspice run of the model with exit status 1. The make target wrote both corners
into one output folder, so the slow_cold log was gone when the slow_hot run began, and the ngspice
message was not read. The fit then let p run up to e^10, and the model sweep goes 15 dB over the
11 dBm drive, where (xe/vsat)^(2p) overflows for a large p, which is the likely cause. The law
is now evaluated as sqrt(r) (1 + r^-p)^(1/(2p)) for r = (xe/vsat)^2 over 1, in the Verilog-A
model and in the fit alike, p is held between 0.5 and 20, each corner of the make targets has its
own output folder, and a failed model run prints the error lines of its log. The rerun at slow_cold
(commit 33138b9) fitted p = 20 and met model_agreement with 0.0717 dB.

Band-pass fit weighted to the skirts
------------------------------------

The band-pass was first fitted by linear least squares on 1/G^2, which weights the skirts where
the gain is low. At tt (a ``model`` run by hand before commit 77166c8) that gave f0 = 42.73 GHz and
q = 6.96 with errors of 0.56 dB at the gain peak, and the model's gain was then scaled to meet the
transistors at 45 GHz, which raised the largest error over 40 to 50 GHz to 0.69 dB. The fit now
starts from that solution and minimises the error in dB with the gain at 45 GHz held exactly:
0.56 dB largest over 40 to 50 GHz at tt. The rest is the shape of the transistors' response, which
peaks near 42.6 GHz and falls faster above it than a second-order band-pass can.

Supply law of the model
-----------------------

The model's supply current follows the linear drive x, as Iq + kcc (sqrt(x^2 + ecc^2) - ecc). At
slow_hot the cells' current stops rising once the output saturates (135.3 mA at 14.12 dBm out and
143.2 mA at 14.33 dBm, 5 dB more drive), while a law in x keeps rising, so the fit
(``make model-sweeps``, commit 33138b9) missed the currents by 26.2% rms and set iq to 52.4 mA
against 34.2 mA measured. The same law in the output y instead, which is the class-B relation of DC
current to output current, was fitted by hand to the drive records of the same runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Law in x, rms error
     - Law in y, rms error
   * - tt
     - 5.53%
     - 2.67%
   * - slow_cold
     - 9.85%
     - 0.48%
   * - slow_hot
     - 26.18%
     - 2.22%
   * - fast_hot
     - 4.47%
     - 4.27%
   * - fast_cold
     - 1.68%
     - 8.12%

At fast_cold the current keeps rising after the output saturates (181.3 mA at 16.70 dBm out, where
the gain has fallen 3.5 dB), which a law in y can't follow. Neither law holds at every corner.

The law now takes both terms, iq + kcc (sqrt(x^2 + ecc^2) - ecc) + kout (sqrt(y^2 + ecc^2) - ecc),
with y the output of the model's own AM-AM law. Given ecc it is linear in iq, kcc and kout, and it is
fitted on the relative error with neither slope negative. In run A of the README it fits the quiescent current and the four drives of ``large`` within
0.11 to 2.47% rms over the five corners; at slow_hot the fit puts kcc at zero and at tt both terms
carry current.

CI run past the time-out of large
---------------------------------

The first ``.ci/run`` with the model (clean clone of commit 1d51e47) was stopped by hand after
63 min, because its ``large`` runs could not end within their 90 min. CI starts the eight drives
of ``large`` at all five corners together, and here the four drives of ``model`` at each corner and
two sweeps outside CI shared the 8 cores with them, so each top drive had used only 7.7 min of CPU
after 63 min of wall time, where it needs 14 to 19 min. ``large`` and ``model`` now have 150 min
each, and the sweeps are not run beside CI.

Small-signal reference of the large-signal bench
------------------------------------------------

At slow_hot the AC gain at 45 GHz is 13.73 dB, while the drive 20 dB under the 11 dBm input of
``large`` gave 13.60 dB (commit 859c4f7). Transients of the extracted amplifier at slow_hot with a
0.5 ps step limit (by hand, 10 ns each) gave 13.583 dB 20 dB under, 13.619 dB 30 dB under and
13.623 dB 40 dB under, so the difference does not vanish with the drive, and reltol 1e-5 moved the
drive 30 dB under by 0.005 dB only. With a step limit of 0.25 ps that drive gave 13.707 dB, and with
0.1 ps 13.731 dB: the error of the trapezoidal integration falls with the square of the step, and
the transients tend to the AC gain, which is right. The small drives run at the step limit, while the
drives near the 11 dBm point take shorter steps of their own, so the old reference read about
0.12 dB low and the drives near 11 dBm about 0.02 to 0.05 dB low (at tt the grid centre gave
12.2407 dBm out at 0.5 ps and 12.2631 dBm at 0.25 ps). ``large`` now takes the AC gain as its
reference and runs every drive with a 0.25 ps step limit, which also took the rejected time points
of the grid centre from 3512 in 11001 to none, and the run from 138 to 123 s of CPU for 2.5 ns.

Cost of the large-signal runs
-----------------------------

A ``.ci/run`` of commit 859c4f7 was still running after 130 min, past CI's 120 min, because
``large`` (eight drives a corner, 16 to 20 ns each) and ``model`` (four more, 20 ns each) ran the
same 0 dB and +3 dB drives twice, and about fifty ngspice runs shared the 8 cores. The records
were long because each drive started from the quiescent thermal state, and self-heating settles
with a time constant near 5 ns.

The old benches were run again by hand on the same circuits (``signoff sim`` on commit 859c4f7,
two drives at a time in each of four benches run side by side, with other runs on the machine, so
about twelve to twenty ngspice runs shared the 8 cores):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - OP1dB (lower bound)
     - Compression at 11 dBm
     - PAE at 11 dBm
     - Model agreement
     - CPU
   * - ``large``, tt
     - 15.570 dBm
     - -1.150 dB
     - 10.773%
     -
     - 164.6 min
   * - ``model``, tt
     -
     -
     -
     - 0.0130 dB
     - 118.7 min
   * - ``large``, slow_hot
     - 14.118 dBm
     - -1.542 dB
     - 9.199%
     -
     - 175.4 min
   * - ``model``, slow_hot
     -
     -
     -
     - 0.0907 dB
     - 107.7 min

Attempt 1 (commit 6c51dc5). One set of four drives (-2, 0, +3 and +8 dB about the grid centre)
serves the rows and the model fit, and the AC gain is the reference (Small-signal reference of the
large-signal bench, above). Each drive first runs 3 ns at reltol 1e-3, whose thermal nodes give
each device's starting rise T + tau dT/dt, and then a 9 ns record at a 0.25 ps step limit with KLU,
judged by the same settling test. The block decks, which gate no row and took 33 min of CPU over
the five corners, moved to bench/blocks.toml outside CI. At tt (four drives at once, about twenty
runs on the 8 cores): OP1dB above 15.573 dBm, compression -1.080 dB, PAE 10.880%, model agreement
0.0122 dB, 39.1 min of CPU, and the largest movement between the windows 0.014 dB. At slow_hot the
centre drive was refused: its output still fell 0.051 dB between the windows, with a time constant
near 1.3 ns from the cascode bases, after 33.9 min of CPU.

Attempt 2 (commit 960e08b, with the mend of commit 3e5d2e3). Records of 10 ns, windows at 4 to 5
and 9 to 10 ns, and thermal runs of 2 ns, by when the supply current is within a few percent of its
end. The first run stopped in every thermal run, because the option line of KLU had been split
into a line ``klu``, which ngspice read as a coupling element; commit 3e5d2e3 mends it. At slow_hot
(four drives at once, about fourteen runs on the 8 cores): OP1dB above 14.074 dBm, compression
-1.398 dB, PAE 9.240%, model agreement 0.1061 dB, supply fit 2.47% rms, 37.6 min of CPU, and the
largest movement between the windows 0.022 dB.

Against the old benches, OP1dB moved by 0.003 (tt) and 0.044 dB (slow_hot), PAE by 0.107 and
0.041 points, and model agreement by 0.001 and 0.015 dB. Compression moved by 0.070 dB at tt and
by 0.144 dB at slow_hot, past the 0.1 dB that a cheaper bench is held to. Of the 0.144 dB, 0.131 dB
is the reference, whose old value was the integration error shown above; against the old
reference the new drives give -1.529 dB, 0.013 dB from the old bench.

Attempt 3 (commit 3a10025). A ``.ci/run`` on a clean clone with the 10 ns records refused the
+8 dB drive at fast_hot and fast_cold: its output jumped by 0.1 to 0.5 dB between 1 ns windows
(16.84, 16.87, 16.35, 16.57, 16.68 dBm at fast_cold), the cells' parametric mode (design review,
W1) building up and locking to the carrier. A refused record now runs again for 20 ns from the same
start; a 20 ns run of the fast_cold drive by hand moved 0.009 dB between windows at 14 to 15 and
19 to 20 ns. With one run at a time that put 75 min in the chain of each fast corner, and the run
stopped ``large`` there at its 60 min time-out, after 62 min of wall time and 236 min of CPU with the
two fast corners unfinished, so the whole run would have passed 240 min.

Attempt 4 (commit a099a7d). ``large`` has 150 min and two runs at a time in CI. In its ``.ci/run`` the top drive at fast_hot was refused again after 20 ns: its output beat by about 0.1 dB between 1 ns windows (18.32, 18.34, 18.25, 18.37, 18.25, 18.36, 18.27 dBm from 14 to 20 ns), 0.072 dB between the settling windows, so ``large`` failed there and the run was not green. Commit eaf080f leaves a top drive whose 20 ns record is refused too out of the model fit and says so (unsettled_drives); the rows need only the other three drives. The fit on three drives at fast_hot, by hand on the records of that run, gave model agreement 0.0026 dB. A whole ``.ci/run`` of commit eaf080f was not run. The 240 min of CPU is missed after four recorded attempts: about 300 min, most of the excess the reruns of the top drive at the fast corners, which mending W1 should remove.

Attempt 5 (commits 7fb42d1 and 3a57d07). With the difference modes damped (Difference modes pumped
by the carrier, above), the top drive settles at every corner, and ``large`` no longer runs a
refused record again: a refused record fails its drive. Each record now runs 7 ns, windows at 1 to
2 and 6 to 7 ns, from a start that a coarse run of the same drive gives for the thermal nodes and
for every npn13G2's base net. Two forms were run by hand with ``signoff sim`` on the same circuit:

* B: a 2 ns coarse run, thermal start T + 5 ns dT/dt as before. The three lower drives still rose
  by 0.018 to 0.025 dB between the windows at tt. Kept thermal nodes showed why: the cells' devices
  warm with an effective time constant near 12 ns and the driver's near 6 ns, because the current
  of a device rises with its temperature, so the 5 ns estimate started the cells 0.6 to 0.8 K
  short of their final rise (3.5 K at the centre drive).
* C: a 4 ns coarse run whose last 1.5 ns give each thermal node's final rise through the means of
  three 0.5 ns windows (F - A exp(-t / tau), tau found per node). At tt it gave 3.54 K for a cell
  device and 2.96 K for a driver device, where the records' own trends point to about 3.5 and
  2.95 K. The three lower drives now move 0.005 to 0.007 dB. The top drive still moves 0.029 dB
  (tt) and 0.038 dB (slow_hot, also the drive 3 dB over), because the coarse run rectifies less:
  its cells' base level at 4 ns is 0.761 V at the top drive at tt, 0.750 V with a 0.25 ps step
  and 0.739 V at reltol 1e-4, where the record settles to 0.735 V. C is the bench now.

.. list-table::
   :header-rows: 1

   * - Run
     - OP1dB
     - Compression
     - PAE
     - Model agreement
     - CPU
   * - Old bench, tt (10 ns records, two runs at a time)
     - 15.571 dBm
     - -1.0785 dB
     - 10.880%
     - 0.0122 dB
     - 26.5 min
   * - B, tt (four runs at a time)
     - 15.566 dBm
     - -1.0729 dB
     - 10.882%
     - 0.0124 dB
     - 22.7 min
   * - C, tt (eight runs at once on the 8 cores)
     - 15.582 dBm
     - -1.0934 dB
     - 10.874%
     - 0.0119 dB
     - 29.3 min
   * - B, slow_hot
     - 14.076 dBm
     - -1.3939 dB
     - 9.244%
     - 0.1057 dB
     - 21.6 min
   * - C, slow_hot
     - 14.079 dBm
     - -1.4053 dB
     - 9.242%
     - 0.1059 dB
     - 25.9 min

C at fast_cold and fast_hot (three runs at a time each, beside each other) took 30.1 and 28.9 min,
with every drive settled (at most 0.014 dB and 0.66%) and the spurs at -75 to -81 dBc. The CPU of
a run depends on how many others share the machine's cache, so these figures compare only runs made
side by side. With a few runs beside them, the coarse run cost about 18 s and a record about 39 s per ns
of simulated time, so C spends about 77 + 300 s a drive against 36 + 420 s for the old bench.

Load line of the cells
----------------------

PAE at 11 dBm at tt stood at 10.87% against the specification's 10% (CI run of commit 3a57d07),
the thinnest margin of the amplifier. ``make loadpull`` (commit 9ca2554, doc/sweeps.rst) shows
that the cells want a higher load line: at slow_hot the same drives deliver 0.7 to 1.0 dB more into
100 + j35 ohm than into 100 ohm, at 2 to 3 points more PAE, and +j71 ohm gives more again. Each
cell's parallel load was 67 ohm (bench/blocks/combiner.sp); +j35 ohm at the pins lifts it to
86 ohm, and +j71 ohm to 115 ohm. A series inductance at the pins is outside the macro, so the
combiner's output line and secondary MIM were retuned to present about the +j35 case from a plain
100 ohm. Attempts, ``large`` at tt on the extracted array, each beside the other runs of the
machine:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Output line a conductor, secondary MIM
     - Parallel load, combiner efficiency
     - PAE at 11 dBm, tt
     - Gain, tt
   * - before
     - 27 pH, 8.2 um
     - 67 ohm, 84.2%
     - 10.87%
     - 22.22 dB
   * - A
     - 80 pH, 8.0 um
     - 85 ohm, 82.6%
     - 11.73%
     - 23.12 dB
   * - B
     - 50 pH, 7.7 um
     - 81 ohm, 84.3%
     - 11.42%
     - 22.81 dB
   * - C
     - 80 pH, 8.2 um
     - 82 ohm, 82.3%
     - 11.65%
     - 23.02 dB
   * - D
     - 50 pH, 7.4 um
     - 86 ohm, 84.4%
     - 11.14%
     - 22.55 dB
   * - E (commits ca690ac to d494f6a, returned in 4d4be05)
     - 80 pH, 7.8 um, the line's capacitance scaled to its length (4.9 fF an end)
     - 86 ohm, 82.9%
     - 11.61%
     - 23.01 dB

A series line adds the reactance that the cells want; a smaller secondary MIM alone raises the
parallel load as far but leaves the cells an inductive load (B and D), which costs more than the
line's loss. A kept the line's capacitance of 80 um, which a line three times as long does not
have, so E scales it and retunes the MIM to the same parallel load. The loss of the longer line
(Q 15) takes about 1.3 points of combiner efficiency, which is why E falls short of what a
lossless +j35 ohm at the pins gives. E also lowers the sensitivity of a port's resistance to its
own cell's current from -0.80 to about -0.62 (current-driven cells, a scratch deck on the combiner at
tt with 5.4 fF an end), but raises the nominal spread of the four ports from 0.53 to 0.91% at slow_hot. ``ports``
over 300 seeds at slow_hot: before, 15 seeds over 6% and 1 over 8% (8.06%, seed 91); with E, 12
over 6% and 1 over 8% (8.22%, seed 91), and the thirty seeds that the row takes reach 7.17%
(6.79% before). A larger line for the +j71 case was not tried: its 115 ohm would clip earlier, and
its line twice as long would lose about 2.5 points of combiner efficiency.

E failed CI. ``.ci/run`` on a clean clone of commit 1b4d3d2 (38 min 9 s wall, 14419 s of user
CPU, beside other runs for its first half) passed pa_array and every row but five of slokara,
which had no value at fast_hot: the gain there rose so far with drive that the -2 dB drive of
``large`` already gave 11.13 dBm (11.13, 13.53, 16.43 and 18.44 dBm for the four drives), so no
two drives bracket 11 dBm and the bench stops. ``make saturation`` at slow_hot on E had given
OP1dB of 15.13 dBm (14.16 before) and PAE at 11 dBm of 10.84% (9.22%). The combiner returned to
27 pH and 8.2 um in commit 4d4be05. Landing E needs ``large`` to bracket 11 dBm where the gain
expands more than 2 dB, for example a lower first drive, held against the present bench on the
same commit; that is open in signoff/pending.

Cells beating against one another under drive
---------------------------------------------

With 150 ohm between like ends of neighbouring primaries, and 3 dB over the drive that the
small-signal gain puts at 11 dBm into 100 ohm, the cells' swings beat against one another while
the delivered power barely moves in three loads: into 100 + j100 ohm at tt, into 2 x (30 + j40) ohm (3:1) at
slow_cold, and, after 15 ns, into 2 x 150 ohm at fast_cold. Scratch transients of the whole
amplifier with the extracted array (netlists of commit a1a1796, thermal start of ``large``, 12 ns
records at a 0.25 ps step, every cell's output and bias nodes kept, the envelope taken over
windows of nine carrier periods) show one pattern in both of the first two cases. Cell 1 and
cell 4 swing in opposite phase (1.70 to 2.24 V at slow_cold, 1.72 to 2.69 V at tt) and cells 2
and 3 follow at about half that depth, with a period near 2.2 ns. The output moves 2% at
slow_cold and 6% at tt. Each cell's cascode base follows its swing by about 5 mV, low when the
swing is high, while the cell's base level moves about 1 mV and the shared bias line and the
primaries' centre taps hold.

The pattern sums to zero, so the series secondary does not load it, and only the resistors
between the primaries damp it. Under drive into these loads the cells give it negative damping,
and each cell's cascode base network (16 ohm and the switch into 8 pF, about 1.2 ns) holds its
slow state. The same record with the changes below (slow_cold, 2 x (30 + j40) ohm, +3 dB, spread of each envelope over the last 5 ns):

.. list-table::
   :header-rows: 1

   * - Change
     - Cells 1 and 4
     - Cells 2 and 3
     - Output
   * - none (150 ohm)
     - 27.8 and 27.9%
     - 11.0 and 11.4%
     - 2.1%
   * - the four cascode base nets tied by 1 ohm links
     - 0.3%, but held apart at 2.12 and 1.83 V
     - 0.2%
     - 0.1%
   * - 100 ohm between primaries
     - 10.6 and 10.3%
     - 4.3 and 3.8%
     - 0.4%
   * - 75 ohm between primaries
     - 0.0%, all four cells within 1.98 to 1.99 V
     - 0.0%
     - 0.0%

Tying the cascode bases stops the beat but leaves the cells split by 0.3 V, so the cascode bases
carry the beat without causing it, and the cause is the weak damping of the pattern itself. 75 ohm also held
100 + j100 ohm at tt (every envelope within 0.3%, against 44% before; 100 ohm left 30%) and
2 x 150 ohm at fast_cold for 20 ns (no beat). The resistors are now 50 ohm (rppd, 6 um by
0.9 um), which adds margin at no cost: ``large`` at tt (scratch runs of the present bench on the
same circuit otherwise) gave PAE at 11 dBm of 10.873% with 75 ohm and 10.872% with 50 ohm against
10.874% with 150 ohm, compression -1.096 and -1.097 dB against -1.093 dB, and spurs of at most
-75.5 dBc in cell 1 and -82.6 dBc at the pins with 50 ohm. ``ports`` over thirty seeds at
slow_hot fell from 6.79% to 6.19% (75 ohm) and 5.62% (50 ohm), because the resistors also share
a cell's current error with its neighbours.

With 50 ohm the same 12 ns records at slow_cold into 2 x (30 + j40) ohm and at tt into
100 + j100 ohm, and a 20 ns record at fast_cold into 2 x 150 ohm, hold every cell's envelope
within 0.05% over their last 5 ns. The ``envelope`` bench, which kicks cell 1 once the drive has
settled and fits the decay of the cells' envelope, reads -1.07 dB/ns (growing) in the slow_cold
case with 150 ohm and 10.4 dB/ns with 50 ohm. Its first version ran both records at the default
tolerances, and at fast_cold their steps parted after the kick and left about 1 mV of solver
error over a perturbation of about 1 uV, which read as -2.0 dB/ns into 100 ohm. Both records now
take every step at the 0.25 ps limit with reltol 1e-6, so they agree exactly up to the kick.
