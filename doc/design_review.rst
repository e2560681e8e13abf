Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a case worked by hand
through the plan that fails, with the fix taken into the design and the run that now covers it.
Nothing was simulated in the review itself.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A combiner with an untuned secondary shows a cell 132 ohm at its best efficiency (76%) and
       70 ohm only at 51%, so either OP1dB at slow_cold drops to 10.6 dBm or PAE at tt to 9.7%.
     - high
     - The combiner is sized from its coupled-inductor model with both windings shunt-tuned, for
       70 ohm per cell at about 84% efficiency.
     - ``ports`` prints every port impedance; ``large`` at every corner; the combiner's own deck
       ``bench/blocks/combiner.sp`` prints its efficiency.
   * - R2
     - A class-A driver at 10 mA saturates near 4 dBm while the cells need 3.1 dBm at tt and
       6.5 dBm at slow_hot, so OP1dB falls to about 8.7 dBm; more class-A current drops PAE to 9.3%.
       A 187.5 uA mirror output would also have given the driver only 1.5 mA.
     - high
     - The driver is a class-AB replica of one power cell with its own 1:32 reference on IBD.
       Compression is budgeted for driver and cells together.
     - ``large`` at slow_hot.
   * - R3
     - The kit draws a 10% area error for every npn13G2 instance. One Nx=1 reference per cell against
       four emitter instances gives an 11% spread of cell current, port resistances then spread 10 to
       14%, and port_balance_mismatch fails in nearly every set of ten seeds.
     - high
     - The four references share one bias line, and each emitter side of a cell is eight separate
       Nx=2 instances. The budget was 3.5% under mismatch, which was wrong: the first schematic
       reached 8.84% at tt and 15.0% at slow_hot over thirty seeds (S2 below).
     - Row port_balance_mismatch (thirty seeds at every corner).
   * - R4
     - At slow_hot each active stage loses about 3.3 dB (fixed IREF, fT follows gm at 0.19 mA per
       emitter), so a 16.5 dB line-up reaches 9.9 dB there, under the 11 dB row.
     - high
     - The line-up is 18.9 dB at tt, with 12 dB in the driver, which leaves 12.3 dB at slow_hot.
       Current density is the first thing raised if it misses.
     - Row gain at slow_hot.
   * - R5
     - The cascode's collector floor rises from about 0.75 V at -40 C to 0.90 V at 85 C, so slow_hot
       leaves the least swing; a load sized at slow_cold loses about 2 dB of OP1dB at slow_hot.
     - medium
     - The cell load is sized at slow_hot for at least 0.5 V per collector.
     - Row op1db at slow_hot and the crossing runs.
   * - R6
     - The interstage secondary, the combiner secondary with a floating load and the floating dummy
       have no DC path, so every operating point is singular. There was no common-mode stability
       check.
     - medium
     - Centre taps are grounded, the combiner midpoints and dummy go to GND through 10 kohm or more,
       the load is 2 x 50 ohm to GND, and ``sparam`` uses four single-ended ports converted to
       mixed mode with both differential and common-mode mu.
     - Every bench reaching its operating point; ``sparam`` prints mu_cm_min.
   * - R7
     - Self-heating settles with a 5.4 ns time constant. Windows 0.44 ns apart pass a record that is
       still 0.6 dB low, so compression can read 1.2 dB where it is 0.6 dB.
     - medium
     - Each drive runs 16 ns before it is measured (the three highest 20 ns), and windows 5 ns
       apart must agree within 0.05 dB and 1%.
     - A tcltest case with a drifting record, which the script must refuse.
   * - R8
     - With the IREF path only opened in power-down, the bench's current source drives the pin to
       junction breakdown or into VCC, and the supply current reads -100 uA or worse.
     - medium
     - An HV NMOS shunts IREF to GND in power-down; the bench feeds IREF from a separate host rail
       and the figure is the VCC pin current alone.
     - Row powerdown_current; ``powerdown`` prints the IREF pin voltage.
   * - R9
     - Eight drives 3.7 dB apart bias OP1dB by up to 0.6 dB and compression by up to 0.4 dB through
       interpolation, the whole margin at slow_hot.
     - medium
     - A small-signal drive, then seven at 1 dB steps around the input that the corner's own
       small-signal gain puts at 11 dBm. Crossings are interpolated only between neighbouring
       drives of that grid. The small-signal drive was planned at -20 dBm and now sits 20 dB under
       the 11 dBm input, because the gain reaches 35 dB at fast_cold.
     - A tcltest case with a known compression curve on that grid, and one where 11 dBm lies
       between the small-signal drive and the grid, which must not be interpolated.

Decisions taken before the review, each from a case of the same kind, are kept: a 25 ohm cell load
(PAE under 9% at 11 dBm), a tail source under a cascode driver (1.65 V needed at -40 C), a beta
helper on the references (two VBE, 1.8 V at -40 C) and a resistive feed of the cascode bases from
VCC (a resistive path into a clamped node in power-down).

Quiescent power, cell current density, cascode stress at peak swing, the thermal loop gain,
power-down leakage, RF applied in power-down, EN toggled under drive and wake-up with each VBB
bypass under 9 pF were worked through and held.

Second round
------------

The first schematic was run at the five corners with thirty fixed mismatch seeds, and a second
reading of the plan added three cases (S4 to S6 below). A review of the revised plan followed (T1 to
T5). Each case below was worked through on the schematic, or on the extracted array where it says
so, and the run named beside it covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Over thirty seeds the gain at slow_hot spans 10.96 to 16.96 dB (sigma 1.54 dB). With the
       area error left in the cells alone the sigma is 0.10 dB, so the spread is the bias chain's
       common error, which every cell shares and no port row sees.
     - high
     - An HV NMOS input mirror (about 0.6% from its gate area), sixteen Nx=1 references on the
       cells' line (four beside each cell) and eight for the driver. Thirty seeds at slow_hot now
       give 14.04 to 15.16 dB.
     - Row gain_mismatch (thirty seeds, every corner).
   * - S2
     - Over thirty seeds the port spread reaches 8.84% at tt and 15.0% at slow_hot, although a
       cell's transconductance moves only about 2%.
     - high
     - Primaries without tuning of their own, the tuning on the secondary, a small MIM on the two
       outer primaries for balance; sixteen Nx=1 common-emitter devices a side; the cascode devices
       at two Nx=4 a side. The worst seed still reaches 7.8 to 8.8%. The floor is the amplitude
       error of a cell's current, which reaches its port resistance about 1.1 to 1.5 times over.
     - Row port_balance_mismatch; the attempts are in doc/failures.rst, and the row is listed in
       signoff/pending.
   * - S3
     - The nominal gain runs from 14.8 to 34.7 dB across the corners, with mu_min 1.045 and
       mu_cm_min 1.007, and the power cell alone is only conditionally stable, so drawn parasitics
       and strap inductance can take either margin under 1.
     - medium
     - Rows of the project's own for mu_cm_min and for the decay of kicked internal modes, both
       at every corner and on the extracted array.
     - Rows stability_common_mode and kick_decay.
   * - S4
     - The IREF diode and sink are few shared instances, so every stage's current carries their
       area error, about 14% sigma.
     - high
     - As S1.
     - Row gain_mismatch.
   * - S5
     - The emitter and cascode-bypass returns of each cell side run tens of micrometres. 5 pH in an
       emitter adds about 4 ohm to an 8.8 ohm input, and inductance in the cascode-base path can
       make a negative resistance. Capacitance-only extraction hides both.
     - high
     - Each cell side's emitter and bypass returns are pins of pa_array, and circuit/array_returns
       puts the inductance and resistance of the drawn straps in them, in the schematic and beside
       the extracted netlist. With them the bypass pieces resonate with their straps at 46 GHz, and
       at fast_cold the cascodes' common mode oscillated near 100 GHz (kick decay -93.6 dB). A
       16 ohm rsil in each side's bypass return damps it, on the extracted array too.
     - Rows gain, stability, stability_common_mode and kick_decay, with the strap values.
   * - S6
     - Two cells in opposite phase cancel in the series secondary, so the load does not damp them,
       and neither the ports nor the matched transients excite the mode. Common mode inside a cell
       is much the same.
     - medium
     - ``kick`` kicks one cell's output differentially, another cell's inputs in common mode and
       the driver both ways, and prints the decay of every cell and driver voltage over 10 ns.
     - Row kick_decay (at least 40 dB at every corner).
   * - T1
     - A row with samples and no corners runs at tt alone, so the thirty-seed rows would never
       have run at slow_hot, where S1 and S2 fail.
     - high
     - Both locked rows name all five corners.
     - Rows gain_mismatch and port_balance_mismatch at slow_hot.
   * - T2
     - Port i sees Z_t + (Z_0 - Z_t) I_mean / I_i, so a primary with a large reactance of its own
       turns the phase errors of the cell currents into resistance.
     - high
     - The primaries carry no tuning. A 2% current injected at one cell in quadrature now moves its
       port resistance by nothing, and in phase by 2.2%.
     - Row port_balance_mismatch; the injection runs in doc/failures.rst.
   * - T3
     - A Rapp limiter never exceeds its linear gain, but the transistors expand by 1.3 to 2 dB
       before 11 dBm, so the model would miss the 11 dBm point.
     - high
     - An expansion term x (1 + kexp x^2) ahead of the Rapp limit, fitted with the limit from
       four drives of the transistors at each corner through the law's describing function; the
       tcltest cases model-amam and model-amam-expansion fit known expanding laws.
     - Row model_agreement at every corner.
   * - T4
     - Fanning the bias chain out would take the amplifier past 330 npn13G2 and ``large`` past its
       time-out.
     - high
     - MOS mirrors where the devices carry DC only, and several instances for the RF references
       alone. Splitting the common-emitter sides for S2 then brought the count to 188, over the
       aim of about 150, and ``large`` runs its drives as parallel one-thread runs.
     - The CI wall time in the README.
   * - T5
     - A decoupling slip can't fail model_agreement, because the model is refitted on the patched
       circuit.
     - medium
     - Row model_wakeup of the project's own on the model's wake-up time (at most 100 ns), from
       the bench ``model_wakeup``, which fits the model's enable sections to the transistors'
       wake-up at the same corner.
     - The fault tests/faults/wakeup_decoupling.patch, with one [[fault]] entry on model_wakeup
       and one on wakeup.

Review of the revision
----------------------

The revision of this round (the HV NMOS input mirror, sixteen devices a cell side, primaries
without tuning, strap returns, the cascode bypass damping, the isolation resistors, the interstage
retune and the drawn array) was reviewed apart from its design. The review had the specification,
the plan and the revision's circuits, layout script and benches, but none of the design notes, and
worked its cases by hand and in fifteen one-thread ngspice runs of the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - ``large`` on the extracted array needs about 61 s of CPU a simulated ns at its top drive and
       148 ns a corner, so the five corners take 65 to 94 min of the 8 cores, and a drive sharing
       its core with the other corners' drives would pass the bench's 90 min.
     - high
     - Every bench now runs ngspice on one thread (the default second thread doubled the CPU and
       saved a tenth of the wall time). Timed at tt with five drives at once, ``large`` took
       77 min of CPU (the top drive 18.4 min), so CI takes about an hour and misses the 30 min
       aim. Relaxing the drives' tolerance was not taken, because it moves the output by 0.03 to
       0.2 dB.
     - The run times in the README.
   * - U2
     - Each cell side's output line (2 um TopMetal2, 72.65 um on the p side, 67 um on the n side,
       about 33 pH) is in no bench, so the cells see 62.6 + j26.6 ohm at tt in the benches and
       about 63.8 + j45.2 ohm on the drawing, and the gain at tt moves by 1.1 dB.
     - medium
     - circuit/array_feeds puts the lines (32.7 and 30.2 pH at Q 15) between the array and the
       combiner in every bench. The combiner is kept, because smaller primaries lower the real
       part of the load with its reactance.
     - ``ports`` (62.7 + j44.2 ohm at tt) and every row of the amplifier.
   * - U3
     - The base feed of each cell side (one TopVia1 cut, a 1 um Metal5 spine and tracks, one via
       cut a level at each base) is in no bench. 2.74 ohm and 13 pH in series with the bases cost
       1.32 dB of gain at slow_hot.
     - medium
     - The feed runs on TopMetal1 over the spine with two TopVia1 cuts into each track, and each
       base has two to four cuts a level, about 2.0 ohm and 9 pH a side, which
       circuit/array_feeds puts ahead of every cell input.
     - Rows gain and gain_mismatch at slow_hot (13.94 dB on the extracted array, commit 64ec984).

Worked in the review and held: mu at fast_cold with the output lines (1.0298) and with all the
wiring (1.0320; 1.0379 at slow_hot), the fast-devices, slow-passives crossing (31.55 dB, mu
1.0242), the driver's cascode base with the cells' straps and no damping (real part positive from
0.5 to 150 GHz), the bias headroom at slow_cold (0.31 V across the NMOS sink, 0.547 V across the
PMOS outputs), the emitter strap estimate (4.6 pH, 0.056 ohm), the 15.9 ohm bypass damping
resistor, the isolation resistors (Q near 40 for a cell against a quiet neighbour) and the wake-up
at slow_cold (35 to 45 ns by hand). The 40 shorted dummies cost 5% of the CPU of ``large``.

Review of the plan beyond the specification
-------------------------------------------

These cases come from the review of the plan's section on the work beyond the specification (cost,
load line, the driver drawn, modes), held against the design of commit 859c4f7, and W1 from a run
of that design after the review. Each is answered here as the design takes it up.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The rows and the model fit need the 11 dBm bracket, the +3 dB bound and the fit's -2, 0,
       +3 and +8 dB drives; two benches that share nothing run 8 or 9 drives a corner, about
       500 min of CPU, and the settling test and the bias network put a floor near 8.5 ns a
       record.
     - high
     - ``large`` runs four drives a corner (-2, 0, +3 and +8 dB), fits the model on them and
       prints its figures, against the AC gain, each record 7 ns from the thermal and bias state
       that a 4 ns coarse run of the same drive settles to (doc/failures.rst, Cost of the
       large-signal runs).
     - The run times in the README.
   * - V2
     - Magic writes one MOS device a finger, so a drawn bias generator adds about 318 devices to
       every transient.
     - high
     - The bias generator and the power-down network stay schematic.
     - Open until a drawing of the bias blocks is planned.
   * - V3
     - The planted model fault edits the bias generator's gate-line load, which a drawn bias
       generator would drop; driver_gain with a schematic array sees cell inputs 56 fF lighter.
     - high
     - The bias blocks stay schematic; driver_gain is judged with the driver and the array drawn.
     - Row driver_gain, with the driver drawn (open, signoff/pending).
   * - V4
     - A drawn driver redraws every mismatch seed, and port_balance_mismatch stands at 7.22%
       against 8%.
     - medium
     - ``ports`` over 300 seeds at slow_hot before and after each change ahead of the ports. Before
       the load-line retune (commit 9ca2554): 15 of 300 seeds over 6%, 1 over 8% (8.06%, seed
       91), median 3.19%. With it (commit ca690ac, since returned): 12 over 6%, 1 over 8% (8.22%,
       seed 91), median 2.93%, the thirty seeds of the row at 7.17%. One seed in 300 lies over 8%, under
       the one in a hundred at which margin must be won back in the design. With 50 ohm between
       primaries (commit 8a46e3f): 2 over 6%, none over 8% (6.94%, seed 91), median 2.27%, the
       thirty seeds of the row at 5.62%.
     - Open for the driver drawn; the two runs above were made with ``signoff sim`` outside CI.
   * - V5
     - The driver's feed and output lines are in no bench and cost about 1 dB at slow_hot.
     - medium
     - Feed and line estimates in every bench before the band is retuned.
     - Open, with the driver drawn.
   * - W1
     - At fast_cold under the 11 dBm drive the extracted amplifier oscillates parametrically
       (25.5 and 64.5 GHz, -17 dBc in a cell's collector voltage, -44.5 dBc at the pins), which
       no row sees.
     - high
     - The mode is the outer cells against the inner ones, pumped by the carrier, and at fast_hot
       8 dB over the same drive it beat the output at 2.5 GHz. 150 ohm between like ends of
       neighbouring primaries, in place of 1 kohm, stops both and holds the cells' swings within
       2% at the fast_cold top drive (doc/failures.rst, Difference modes pumped by the carrier).
     - Rows spur_cell and spur_pins of ``large`` (at most -50 dBc in cell 1, -60 dBc at the pins,
       every drive and corner), and ``make stability`` (20 ns records into 100 ohm at every
       corner and 2:1 at four phases at tt and fast_cold, commit 9ca2554: no tone within 71 dB of
       the carrier in cell 1 or 78 dB at the pins, doc/sweeps.rst). Not rerun on the retuned
       output of commit ca690ac, whose spurs CI's ``large`` holds into 100 ohm alone.
   * - W2
     - Into 100 + j100 ohm (2.6:1) at tt the +3 dB drive of the former output (commit 9ca2554)
       carries sidebands 0.75 to 1.25 GHz from the carrier, -18 dBc in cell 1 and -34 dBc at the
       pins, found by ``make loadpull``.
     - medium
     - The same mode as W3, and the same fix: 50 ohm between like ends of neighbouring
       primaries. A 12 ns scratch record at tt into 100 + j100 ohm at +3 dB (doc/failures.rst,
       Cells beating against one another under drive) beat by 44% in cells 1 and 4 with 150 ohm
       and holds every cell's envelope within 0.1% with 50 ohm.
     - ``make envelope`` (doc/sweeps.rst): at +3 dB into 100 + j100 ohm the kicked envelope
       decays 11.46 dB/ns at tt, 7.45 at slow_hot, 9.27 at fast_hot and 0.32 at fast_cold
       and 7.33 at slow_cold).
   * - W3
     - Into 2 x 150 ohm (3:1) at fast_cold and 2 x (30 + j40) ohm (3:1) at slow_cold, 3 dB over
       the 11 dBm drive, cell 1 beats against the others at 0.4 to 0.5 GHz while the output
       holds; no 7 ns record can see the first.
     - high
     - Cells 1 and 4 beat in opposite phase with cells 2 and 3 at half depth, a pattern that the
       series secondary does not load, held only by the resistors between primaries. Tying the
       cells' cascode bases stops the beat but leaves the cells 0.3 V apart, so those bases carry
       it without causing it. 100 ohm between primaries halves it, 75 ohm stops it in both loads
       and at 100 + j100 ohm, and 50 ohm is taken (no PAE cost at tt, port spread over thirty
       seeds 6.79 to 5.62%) (doc/failures.rst, Cells beating against one another under drive).
     - Row envelope_decay (``envelope`` at tt and fast_cold, at least 0.5 dB/ns) and ``make
       envelope`` (doc/sweeps.rst). The envelope bench read -1.07 dB/ns with 150 ohm and
       10.4 dB/ns with 50 ohm in the slow_cold case.
   * - W4
     - Under the +8 dB drive into 100 ohm the cascodes reach 2.54 V collector to emitter at
       fast_cold and 2.55 V at fast_hot, past the card's 1.6 V and its fitted 2.0 V.
     - high
     - ``large`` prints the peak VCE, VCB and VBE of every device group at every drive. The
       acceptance at 11 dBm is held within 2.0 V (X3), and the datasheet rates the input power
       and load mismatch that stay within it and marks the figures of higher drives.
     - Row stress_vce; the datasheet's ratings. In the CI run of commit 1403949 the top drive
       gives 2.58 V at fast_cold and 2.61 V at fast_hot, the +3 dB drive 2.10 and 2.01 V.
   * - X3
     - The cascodes pass 1.6 V on the nominal load, and past 2.0 V the card's figures are an
       extrapolation; a bound at the +3 dB drive would fail today's design.
     - high
     - A project row holds the peak VCE at the two drives of ``large`` that bracket 11 dBm within
       2.0 V at every corner into 100 ohm. ``make load-stress`` gives the cascodes' peak at the
       11 dBm drive into 2:1 and 3:1 at four phases, which rates the load mismatch.
     - Row stress_vce (1.23 to 1.73 V over the corners, fast_cold highest, CI run of commit
       1403949); ``make load-stress`` at fast_cold (1.73 V into 100 ohm, 2.03 V at 80 + j60 ohm,
       2.15 V at 60 + j80 ohm, doc/sweeps.rst).
   * - X4
     - A 30 ns record cannot show that an envelope mode is damped, and W2's load is on no
       four-phase grid.
     - medium
     - The ``envelope`` bench kicks cell 1 once a driven record has settled and fits the decay
       of the cells' envelope from its difference with a quiet record of the same start.
       ``make envelope`` sweeps 2:1 and 3:1 at four phases and 100 + j100 ohm at every corner.
     - Row envelope_decay (4.72 dB/ns at tt, 1.01 at fast_cold, CI run of commit b70a547);
       ``make envelope``, 70 pairs of commit 8f25fa4: every load decays at every corner, the
       slowest 0.05 dB/ns into 300 ohm at fast_cold at the 11 dBm drive, and three loads at
       fast_cold under 0.5 dB/ns stand in signoff/pending (envelope_slow_fast_cold).
   * - Y1
     - Wake-up was simulated from an ideal source on IREF; capacitance there lengthens it:
       5 pF fails 100 ns at slow_hot (extracted, a run outside CI).
     - low
     - The datasheet and README name the source and warn of it.
     - No bench.
