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
ngspice then stopped with a memory fault. Each drive now begins with ``reset``, which also drops the
save list, so the list is given again after it.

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
