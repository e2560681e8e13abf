Slokara datasheet
=================

Slokara is a 45 GHz differential power amplifier hard macro on IHP SG13G2 for the transmitter of a
short-range multi-gigabit link. It delivers more than 11 dBm at its output 1 dB compression point
into 100 ohm differential from a 1.425 to 1.575 V supply over -40 to 85 C, and pin EN powers it
down between bursts. The macro is built from npn13G2 HBTs with HV MOS bias mirrors and switches.

An input transformer feeds a class-AB cascode driver. The interstage transformer splits the driver's
output to four pseudo-differential class-AB cascode power cells, and a fully symmetrical 8-way
transformer combiner adds the four cell outputs in series, so that each cell sees a quarter of the
load (about 70 ohm differential). The combiner has twin secondaries wound in opposite directions and
a floating dummy of the output line. The cells share one bias line set by sixteen reference devices,
four beside each cell, and a current-mirror generator copies the host's 100 uA on IREF into it.

::

               +-------+   +--------+   +------------+   +-----------+   +----------+
    INP/INN -->| input |-->| driver |-->| interstage |==>| pa_array  |==>| combiner |--> OUTP/OUTN
    100 ohm    | match |   | class  |   | transformer|   | 4 cells + |   | 8-way,   |    100 ohm
               +-------+   | AB     |   +------------+   | bias line |   | series   |
                           +--------+                    +-----------+   +----------+
    IREF --> bias_generator --> IBC (cells), IBD (driver)     EN --> power_down --> ENA, ENB

Sources of the figures
----------------------

Every figure below is marked with its source:

- extracted: the transistor-level amplifier with the drawn array (pa_array) extracted by Magic
  (capacitance only), the drawn strap, feed and output-line inductances beside it
  (circuit/array_returns, circuit/array_feeds), and the other blocks as schematics with estimated
  wire loads;
- model: the Verilog-A behavioural model (model/slokara_pa.va) with the parameters fitted at that
  corner.

No figure here comes from the schematic of the array alone. The combiner, the input and interstage
transformers are coupled lumped inductors with a Q of 15 at 45 GHz, because the kit has no inductor
model, so every figure depends on that estimate.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Type
     - Function
   * - INP, INN
     - RF in
     - 100 ohm differential input, 0 V DC
   * - OUTP, OUTN
     - RF out
     - 100 ohm differential output, 0 V DC
   * - VCC
     - supply
     - 1.425 to 1.575 V
   * - GND
     - ground
     - ground and substrate
   * - EN
     - digital in
     - VCC runs the amplifier, 0 V powers it down
   * - IREF
     - analog in
     - 100 uA sourced into the pin by the host; shunted to GND in power-down. The wake-up figures
       are for a source with no added capacitance.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VCC
     - 1.425
     - 1.5
     - 1.575
     - V
   * - Junction temperature range of the corners
     - -40
     - 27
     - 85
     - C
   * - Reference current into IREF
     -
     - 100
     -
     - uA
   * - EN high
     - VCC
     -
     -
     -
   * - EN low
     -
     -
     - 0
     - V
   * - Source and load, differential
     -
     - 100
     -
     - ohm

EN was simulated only at 0 V and at VCC, through 1 kohm, with a 0.1 ns edge. Its switching
threshold and the behaviour at intermediate levels are not characterised. IREF sits near 0.92 V
while the amplifier runs at tt.

The five corners are these:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - HBT, resistors, capacitors
     - VCC
     - Temperature
   * - tt
     - tt
     - typical
     - 1.5 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - 1.425 V
     - -40 C
   * - slow_hot
     - ss
     - wcs
     - 1.425 V
     - 85 C
   * - fast_hot
     - ff
     - bcs
     - 1.575 V
     - 85 C
   * - fast_cold
     - ff
     - bcs
     - 1.575 V
     - -40 C

Electrical characteristics
--------------------------

At 45 GHz, into 100 ohm differential from a 100 ohm differential source, over the five corners.
Min and max are the least and greatest over the corners, and over the thirty fixed mismatch seeds
at each corner where the row says so. The runs are these:

- A: ``.ci/run`` on a clean clone of commit b70a547 (green, 50 ohm between the combiner's
  primaries), figures read from its run folders, alike in the runs of commits 1403949 and badfa47;
- C: ``.ci/run`` on a clean clone of commit 3a57d07 (green, 150 ohm between the primaries), for
  the model parameters below;
- D: ``make saturation`` of commit 91f1674 (150 ohm between the primaries), twelve drives at tt
  and at slow_hot (doc/sweeps.rst).

.. list-table::
   :header-rows: 1
   :widths: 36 16 9 9 9 6 9

   * - Parameter
     - Limit
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source, run
   * - Small-signal gain |S21dd|
     - at least 11
     - 13.72
     - 22.21
     - 30.59
     - dB
     - extracted, A
   * - The same, thirty mismatch seeds a corner
     - at least 11
     - 13.13
     -
     - 31.26
     - dB
     - extracted, A
   * - Input reflection |S11dd|
     -
     - -36.5
     - -36.5
     - -12.0
     - dB
     - extracted, A
   * - Output reflection |S22dd|
     -
     - -1.75
     - -1.71
     - -1.38
     - dB
     - extracted, A
   * - OP1dB, from the four drives of ``large``
     - at least 11
     - above 14.07
     - above 15.59
     - above 18.83
     - dBm
     - extracted, A (lower bounds)
   * - OP1dB, driven to saturation (tt and slow_hot only)
     - at least 11
     - 14.16
     - 17.51
     -
     - dBm
     - extracted, D
   * - Psat, highest output (tt and slow_hot only)
     -
     - 14.22
     - 17.58
     -
     - dBm
     - extracted, D
   * - Gain compression at 11 dBm out
     - at most 1
     - -1.91
     - -1.10
     - -0.31
     - dB
     - extracted, A
   * - Largest gain expansion below 11 dBm out (tt and slow_hot only)
     -
     - 1.11
     - 1.11
     - 1.44
     - dB
     - extracted, D
   * - PAE at 11 dBm out
     - at least 10 (tt)
     - 9.23
     - 10.87
     - 11.11
     - %
     - extracted, A
   * - Peak PAE (tt and slow_hot only)
     -
     - 12.80
     - 20.32
     -
     - %
     - extracted, D
   * - Quiescent supply power
     - at most 130 (tt)
     -
     - 52.29
     -
     - mW
     - extracted, A
   * - Spread of the four port resistances, all cells driven
     - at most 8
     - 0.203
     - 0.736
     - 1.24
     - %
     - extracted, A
   * - The same, thirty mismatch seeds a corner
     - at most 8
     - 0.529
     -
     - 6.42
     - %
     - extracted, A
   * - Supply current, powered down
     - at most 20
     - 0.00009
     - 0.00015
     - 0.0121
     - uA
     - extracted, A
   * - Wake-up, every cell current within 3%, ideal source on IREF
     - at most 100
     - 32.58
     - 34.73
     - 36.99
     - ns
     - extracted, A
   * - Least mu, differential, 1 to 100 GHz
     - above 1
     - 1.0275
     - 1.0297
     - 1.0337
     -
     - extracted, A
   * - Least mu, common mode, 1 to 100 GHz
     - above 1 (project)
     - 1.0074
     - 1.0082
     - 1.0092
     -
     - extracted, A
   * - Decay of kicked internal modes in 10 ns
     - at least 40 (project)
     - 69.1
     - 70.3
     - 70.7
     - dB
     - extracted, A
   * - Decay of the cells' envelope after a kick, 3 dB over the 11 dBm drive (tt and fast_cold)
     - at least 0.5 (project)
     - 1.01
     - 4.72
     -
     - dB/ns
     - extracted, A
   * - Peak VCE at the two drives that bracket 11 dBm out
     - at most 2.0 (project)
     - 1.230
     - 1.444
     - 1.725
     - V
     - extracted, A
   * - Model output against transistors at the 11 dBm drive
     - at most 1
     - 0.0084
     - 0.0118
     - 0.1072
     - dB
     - model, A
   * - Model Psat (highest output to 15 dB over the 11 dBm drive)
     - at least 17 (tt, stretch)
     - 14.58
     - 18.02
     - 19.46
     - dBm
     - model, A
   * - Model peak PAE
     - at least 18 (tt, stretch)
     - 12.54
     - 20.65
     - 23.17
     - %
     - model, A
   * - Model wake-up
     - at most 100 (project)
     - 32.57
     - 34.71
     - 36.97
     - ns
     - model, A

The ``large`` bench drives the amplifier 2 dB under, at, 3 dB over and 8 dB over the input that
the small-signal gain puts at 11 dBm. The 1 dB point lies between the last two drives, 5 dB apart,
so ``large`` prints the output of the drive 3 dB over as a lower bound of OP1dB. The compression at
11 dBm is negative, because the gain rises with drive before it compresses. Compression is taken
against the AC gain at 45 GHz, which a transient tends to as its time step shrinks.

Device stress
-------------

The kit's npn13G2 card rates the collector-to-emitter voltage at 1.6 V and fits the model up to
2.0 V. The cascode devices of the cells swing furthest. Their bases sit on a low impedance at
every frequency (16 ohm to the switch, and 8 pF of bypass in two halves, each through 16 ohm), so holes that
avalanche multiplication makes at the collector leave through the base instead of being amplified
by the device's beta, and a cascode stands more than its open-base rating. The card's avalanche
terms put open-base breakdown near 1.85 V, and the card models no wear, so the figures past 2.0 V
are an extrapolation and no lifetime is rated there. The acceptance at 11 dBm is held within
2.0 V by a row of the project's own at every corner (stress_vce, run A).

Peak collector-to-emitter voltage of any device over the settled record of each drive of
``large``, into 100 ohm (extracted, run A). It is set by a cell cascode everywhere but at the top
drive at slow_hot, where a driver cascode sets it.

.. list-table::
   :header-rows: 1

   * - Drive against the 11 dBm input
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
     - Unit
   * - -2 dB
     - 1.261
     - 1.216
     - 1.118
     - 1.407
     - 1.503
     - V
   * - 0 dB
     - 1.444
     - 1.348
     - 1.230
     - 1.652
     - 1.725
     - V
   * - +3 dB
     - 1.690
     - 1.497
     - 1.314
     - 2.011
     - 2.096
     - V
   * - +8 dB
     - 1.973
     - 1.542
     - 1.379
     - 2.611
     - 2.582
     - V

At the drives that bracket 11 dBm the cascodes run up to 1.73 V (fast_cold), 0.13 V past the
card's 1.6 V rating and within its fitted range. Ratings within 2.0 V:

- Available input power: at most -17.4 dBm at fast_cold and -9.7 dBm at fast_hot, 3.3 and
  4.8 dB over the input that gives 11 dBm there. At tt, slow_cold and slow_hot every drive of
  ``large`` stays within 2.0 V, up to -3.2, -1.7 and +5.3 dBm.
- Load mismatch at the 11 dBm drive: up to 2:1 at fast_cold, the corner of highest stress, except
  at its inductive phase (80 + j60 ohm, 2.03 V); 3:1 reaches 2.15 V at 60 + j80 ohm (``make
  load-stress``, doc/sweeps.rst). The other corners were not run into mismatched loads.

Figures of drives past these ratings lie outside the card's fitted range: at fast_hot and
fast_cold the +3 dB and +8 dB drives of ``large``, which give its OP1dB lower bound there, and the
top drive that the model's limit is fitted to at those corners.

Curves
------

Small-signal gain and input reflection at tt (extracted, ``make plots``, which runs ``sparam`` at
tt). The gain peaks near 42.6 GHz, 1.3 dB over its value at 45 GHz. S22 at 45 GHz is -1.7 dB at
tt, because the output is sized for power, not for a match to 100 ohm.

.. image:: gain_s11.png
   :width: 80%

Output power, gain and PAE against available input power at 45 GHz, at tt and slow_hot: the
transistors (extracted, ``make saturation``, run D) as points and the fitted model (``make
model-sweeps`` of commit 3a57d07, 150 ohm between the primaries) as lines, drawn by ``make
plots`` of commit 91f1674.

.. image:: pout_pae.png
   :width: 80%

The fitted model's gain, OP1dB, Psat and peak PAE from 40 to 50 GHz at tt, slow_cold and slow_hot
(``make model-sweeps`` of commit 3a57d07, doc/sweeps.rst).

.. image:: model_sweeps.png
   :width: 80%

Wake-up at tt (extracted, ``make plots``, which runs ``wakeup`` at tt): EN rises at 20 ns and the
four cell currents settle within 3% about 35 ns later.

.. image:: wakeup.png
   :width: 80%

Behavioural model
-----------------

model/slokara_pa.va is a Verilog-A model of the macro for transmitter simulations, compiled by
OpenVAF and loaded into ngspice with ``pre_osdi``. It has the macro's pins and is continuous-time
only. Its equations are these, with u = V(INP, INN):

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - Part
     - Equation
   * - Input
     - 50 ohm from each input to GND
   * - Band-pass
     - b = B(s) u, with B(s) = (s w0/q) / (s^2 + s w0/q + w0^2) and w0 = 2 pi f0
   * - Drive
     - x = g s b, with g = 10^(gain_db/20) and s the enable state
   * - Expansion
     - xe = x (1 + kexp x^2)
   * - AM-AM
     - y = xe / (1 + (xe/vsat)^(2p))^(1/(2p))
   * - Output
     - OUTP and OUTN are +y and -y behind 50 ohm each
   * - Supply
     - I(VCC) = ipd + s iq + kcc (sqrt(x^2 + ecc^2) - ecc) + kout (sqrt(y^2 + ecc^2) - ecc)
   * - Enable
     - s is the output of eight equal first-order sections of time constant tau, driven by a
       smooth step of V(EN) at V(VCC)/2
   * - Reference
     - IREF is 9.2 kohm to GND when running and 500 ohm in power-down

y is the differential output voltage across a matched 100 ohm load, and g is the square root of the
transducer power gain at f0. The expansion term is needed because the transistors' gain rises by
1.1 to 1.7 dB before it compresses, which a Rapp limit alone cannot follow. The supply takes a term
in the drive and one in the output, because the transistors' current levels off with the output at
slow_hot and keeps rising past it at fast_cold.

The parameters are fitted at each corner from runs of the extracted amplifier at the same corner,
by the ``large`` bench (bench/large.tcl) on its own records and by the ``model_wakeup`` bench
(bench/model.tcl):

- f0 and q from the small-signal gain from 40 to 50 GHz in 0.5 GHz steps, fitted in dB, and
  gain_db so that the model's gain at 45 GHz equals the transistors';
- kexp, vsat and p from the four single-drive transients of ``large`` at 45 GHz, 2 dB under, at,
  3 dB over and 8 dB over the drive that the small-signal gain puts at 11 dBm, through the
  describing function of the AM-AM law (the fundamental of y for a sine x);
- iq, kcc, kout and ecc from the quiescent current and the supply current of the same four drives,
  on the relative error, with neither slope negative;
- tau from the transistors' wake-up time (every cell current within 3% of its final value), so
  that the model's state comes within 3% at the same time, and ipd from the supply current before
  the enable edge.

The ``large`` bench then runs the model in ngspice at the drive that gives 11 dBm from the
transistors (row model_agreement) and over a drive sweep from 10 dB under to 15 dB over it, which
gives Psat (the highest output of the sweep) and the peak PAE. The ``model_wakeup`` bench runs the
model's own wake-up, which the project's row model_wakeup holds to 100 ns.

The fitted parameters are these, from run C (tau from
``model_wakeup``). ipd is the power-down
current of the table above. The ``large`` bench prints them at every corner as a model card, ready
for a ``.model`` line.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - gain_db
     - dB
     - 23.85
     - 24.40
     - 17.29
     - n/a
     - n/a
   * - f0
     - GHz
     - 42.68
     - 41.60
     - 41.60
     - n/a
     - n/a
   * - q
     -
     - 6.38
     - 7.37
     - 7.15
     - n/a
     - n/a
   * - kexp
     - 1/V^2
     - 0.0926
     - 0.0151
     - 0.1408
     - n/a
     - n/a
   * - vsat
     - V
     - 2.845
     - 2.113
     - 1.898
     - n/a
     - n/a
   * - p
     -
     - 2.81
     - 20.00
     - 9.06
     - n/a
     - n/a
   * - iq
     - mA
     - 34.9
     - 33.6
     - 34.2
     - n/a
     - n/a
   * - kcc
     - mA/V
     - 26.7
     - 1.2
     - 0.0
     - n/a
     - n/a
   * - kout
     - mA/V
     - 69.2
     - 99.9
     - 85.8
     - n/a
     - n/a
   * - ecc
     - V
     - 1.000
     - 0.841
     - 0.422
     - n/a
     - n/a
   * - tau
     - ns
     - 2.463
     - 2.615
     - 2.624
     - 2.441
     - 2.310
   * - band error, largest over 40 to 50 GHz
     - dB
     - 0.56
     - 0.84
     - 0.79
     - n/a
     - n/a
   * - AM-AM fit error, rms
     - dB
     - 0.020
     - 0.122
     - 0.171
     - n/a
     - n/a
   * - supply fit error, rms
     - %
     - 0.11
     - 0.45
     - 2.47
     - n/a
     - n/a



The model has no AM-PM conversion, no memory beyond its band-pass and enable state, no
self-heating, and ideal 50 ohm terminations in place of the amplifier's S11 and S22. Its
second-order band-pass is symmetric, where the transistors' gain peaks near 42.6 GHz and falls
faster above 45 GHz, so the model's gain is off by up to the band error listed with the parameters.

Integration notes
-----------------

Power-down and wake-up
    With EN at 0 V every cell and driver base is clamped to GND, the cascode bases are pulled
    down, the mirror's gate line is pulled to VCC and IREF is shunted to GND. VCC then draws only
    leakage (row powerdown_current). The host's 100 uA keeps flowing into IREF and on to GND,
    and it is not part of the VCC current. When EN rises, the gate line and the bias line with the
    cells' input DC blocks charge from the mirror. The cell currents stay near zero for about
    30 ns and then rise within about 6 ns, so the amplifier is ready (every cell current within 3%
    of its final value) 33 to 37 ns after the edge over the five corners. The wake-up was
    simulated with IREF already flowing and VCC already up. IREF was fed from an ideal 100 uA
    source. The same current charges any capacitance that the host adds on IREF before the cells
    turn on, so that capacitance lengthens the wake-up, and with 5 pF on IREF the wake-up fails the
    100 ns limit at slow_hot. A burst should start no earlier than 100 ns after EN rises.

Bias reference
    IREF expects 100 uA sourced into it. The pin sits near 0.92 V while the amplifier runs at tt,
    and the host's source must hold its current there. The bias generator copies the current
    7.5 times into its PMOS mirror, so the bias of every cell and of the driver scales with it.

Supply and decoupling
    Every bench feeds VCC from an ideal source, so the macro has no supply decoupling of its own
    that the figures rely on. The collector feeds of the combiner end on VCC, and the supply
    current moves with the envelope (from about 35 mA quiescent to about 130 mA at 15.6 dBm out
    at tt), so VCC needs low impedance at 45 GHz and over the envelope bandwidth close to the
    macro. A supply network was not simulated.

Input and output
    INP/INN and OUTP/OUTN sit at 0 V DC and are meant for 100 ohm differential lines. The input
    match was tuned for S11 at tt. The output was characterised only into 100 ohm.

Layout
------

The four cells and their bias line are drawn as one block, pa_array, 400 x 196.8 um, by
layout/pa_array.tcl in Magic, with the kit's npn13G2 PCells. It passes the kit's DRC and LVS in
its own configuration (signoff/pa_array.toml), whose row array_port_balance holds the port spread
of the drawn array alone. The driver, the transformers, the combiner, the bias generator and the
power-down network are not drawn yet, so the macro has no outline or pin placement yet.

.. image:: pa_array.png
   :width: 100%

Open items
----------

signoff/pending lists what is not met or not built. It holds the driver's layout, which is not
drawn yet, so the locked row driver_gain is not run. Beside it, these limits of this datasheet
stand:

- Only the array is drawn. The transformers and the combiner are coupled lumped inductors with an
  estimated Q of 15, and the other blocks are schematics with estimated wire loads.
- OP1dB at every corner is a lower bound from ``large``. The true OP1dB, Psat and peak PAE of the
  transistors were run at tt and slow_hot only (run D).
- Spurs under drive are held at the four drives of ``large`` into 100 ohm. Into 2:1 at four
  phases (tt, fast_cold) and into 100 ohm at every corner, 20 ns at the 11 dBm and the top drive,
  the amplifier shows no tone within 71 dB of the carrier in a cell or 78 dB at the pins (``make
  stability`` of commit 9ca2554, doc/sweeps.rst); into 100 + j100 ohm (2.6:1) at tt its +3 dB
  drive beats at 0.75 to 1.25 GHz (-18 dBc in a cell, -34 dBc at the pins, ``make loadpull``).
  A drive over 8 dB above the 11 dBm input was not run.
- The EN threshold, the power-down time and a supply network were not simulated.
