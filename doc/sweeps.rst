Sweeps
======

Two make targets keep the records that CI leaves out: ``make saturation`` drives the transistors
(with the extracted array) to saturation at 45 GHz, and ``make model-sweeps`` fits the behavioural
model at a corner and sweeps it from 40 to 50 GHz. Their CSV files and logs land in build/sweeps,
and doc/plots.tcl draws doc/pout_pae.png and doc/model_sweeps.png from them.

Transistors driven to saturation
--------------------------------

``bench/saturation.tcl`` runs the drives of ``large`` (each a 7 ns record from the thermal and
bias state that a 4 ns coarse run of the same drive settles to) on a finer grid at 45 GHz: 1 dB
steps from 3 dB under to 3 dB over the drive that the small-signal gain puts at 11 dBm, and 2 dB
steps on to 13 dB over. OP1dB is taken where the gain falls 1 dB under the AC gain at 45 GHz, Psat
and the peak PAE are the highest of the drives, and the gain expansion is the largest rise of the
gain over the AC gain below 11 dBm out, the 11 dBm point included. The figures below are of
``make saturation`` of commit 91f1674 (150 ohm between the primaries), both corners side by
side, four drives at a time each. They were not run again with the 50 ohm of commit 8a46e3f,
which moved the figures of ``large`` at tt by under 0.01 dB and 0.01 points.

.. list-table::
   :header-rows: 1

   * - Figure, extracted
     - tt
     - slow_hot
   * - Small-signal gain (AC, 45 GHz)
     - 22.22 dB
     - 13.74 dB
   * - OP1dB
     - 17.51 dBm
     - 14.16 dBm
   * - Psat (highest output)
     - 17.58 dBm
     - 14.22 dBm
   * - Peak PAE
     - 20.32%
     - 12.80%
   * - Largest gain expansion below 11 dBm out
     - 1.11 dB
     - 1.44 dB
   * - PAE at 11 dBm out
     - 10.78%
     - 9.22%
   * - Drives refused
     - 0 of 12
     - 0 of 12
   * - CPU of the sweep
     - 96.9 min
     - 89.5 min
   * - Run
     - commit 91f1674
     - commit 91f1674

On the retuned output (commit 1b4d3d2, 80 pH of output line a conductor and a 7.8 um secondary
MIM, doc/failures.rst, Load line of the cells) ``make saturation`` at slow_hot gave a
small-signal gain of 15.42 dB, OP1dB of 15.13 dBm, Psat of 15.19 dBm, peak PAE of 16.75%, 1.00 dB
of expansion and PAE at 11 dBm out of 10.84%, with no drive refused: 0.97 dB more OP1dB and 3.95
points more peak PAE than before the retune. It was run beside CI and other runs; tt was not run
again on the retuned output, which was returned after it failed CI at fast_hot (doc/failures.rst,
Load line of the cells). The present design is that of the table above.

The former bench and combiner (commits 99511ca and ca1d9f2, 1 kohm between the primaries, 20 ns
records from the quiescent thermal state) gave OP1dB of 17.20 and 14.24 dBm, Psat of 17.58 and
14.34 dBm and peak PAE of 19.77 and 12.84%. The present OP1dB at tt lies 0.31 dB higher, because
the 1 dB point now sits between the drives 3 and 5 dB over, where the output is nearly flat, and
the expansion is smaller. Each drive's CPU time is in build/sweeps/saturation_CORNER.log.

In both corners the gain first rises with drive (class AB) and peaks before it falls, and Psat
lies only 0.05 to 0.07 dB over OP1dB: the output saturates hard once the 1 dB point is passed.

The CI bench ``large`` stops 3 dB over the 11 dBm drive, where the gain at these corners has not
yet fallen 1 dB, so its OP1dB is a lower bound. The expansion matters to a link with amplitude
modulation, because the gain of the amplifier then rises with the envelope by up to the figure
above before it compresses.

Model from 40 to 50 GHz
-----------------------

``make model-sweeps`` runs the ``large`` bench at the corner, which fits the model to the
transistors, and then ``bench/model_sweeps.tcl`` drives the fitted model at every whole GHz from
40 to 50 GHz, in 1 dB steps from 10 dB under to 20 dB over the drive that its own gain puts at
11 dBm, with a small-signal reference 30 dB under. OP1dB is taken against that reference, Psat is
the highest output of the sweep and the PAE the highest PAE.

.. list-table::
   :header-rows: 1

   * - Corner
     - OP1dB (dBm)
     - Psat (dBm)
     - Model card from
     - CPU of the model sweep
   * - tt
     - 17.48
     - 18.13
     - ``make model-sweeps``, commit 3a57d07 (present combiner and supply law)
     - 59.4 s
   * - slow_cold
     - 14.61
     - 15.57
     - ``make model-sweeps``, commit 3a57d07 (present combiner and supply law)
     - 58.5 s
   * - slow_hot
     - 14.01
     - 14.64
     - ``make model-sweeps``, commit 3a57d07 (present combiner and supply law)
     - 61.0 s

The three corners were run side by side, two drives at a time each (commit 3a57d07 and its
successor hold the same circuits and benches). The table below is read from those runs'
build/sweeps/model_sweep_CORNER.csv.

.. list-table::
   :header-rows: 1

   * - Frequency (GHz)
     - Gain, tt (dB)
     - Gain, slow_cold (dB)
     - Gain, slow_hot (dB)
     - Peak PAE, tt (%)
     - Peak PAE, slow_cold (%)
     - Peak PAE, slow_hot (%)
   * - 40
     - 21.59
     - 23.14
     - 16.10
     - 20.65
     - 15.28
     - 12.87
   * - 41
     - 22.84
     - 24.20
     - 17.11
     - 20.68
     - 15.31
     - 12.96
   * - 42
     - 23.67
     - 24.31
     - 17.21
     - 20.70
     - 15.31
     - 12.96
   * - 43
     - 23.81
     - 23.47
     - 16.41
     - 20.70
     - 15.29
     - 12.89
   * - 44
     - 23.24
     - 22.14
     - 15.13
     - 20.69
     - 15.24
     - 12.76
   * - 45
     - 22.21
     - 20.70
     - 13.73
     - 20.67
     - 15.17
     - 12.57
   * - 46
     - 21.03
     - 19.34
     - 12.41
     - 20.63
     - 15.09
     - 12.33
   * - 47
     - 19.84
     - 18.11
     - 11.20
     - 20.58
     - 15.00
     - 12.08
   * - 48
     - 18.72
     - 17.01
     - 10.11
     - 20.52
     - 14.89
     - 11.79
   * - 49
     - 17.70
     - 16.03
     - 9.13
     - 20.44
     - 14.76
     - 11.47
   * - 50
     - 16.77
     - 15.14
     - 8.26
     - 20.36
     - 14.62
     - 11.16

Against the transistors driven to saturation at 45 GHz (``make saturation`` of commit 91f1674),
the model gives OP1dB of 17.48 dBm at tt (17.51 dBm) and 14.01 dBm at slow_hot (14.16 dBm), and
Psat of 18.13 dBm (17.58 dBm) and 14.64 dBm (14.22 dBm). Its Rapp limit keeps rising slowly past
the transistors' saturation, where the transistors' output falls slightly, so its Psat reads 0.4
to 0.6 dB high. Its peak PAE at 45 GHz reads 0.35 points high at tt (20.67% against 20.32%) and 0.23
points low at slow_hot (12.57% against 12.80%). The PAE rests on the model's supply law
(doc/failures.rst, Supply law of the model).

The model limits its output after its band-pass, so its OP1dB and Psat are the same at every
frequency, and only the drive that reaches them follows the gain. The transistors' compression
was simulated at 45 GHz alone. The model's gain follows the transistors' small-signal gain from 40
to 50 GHz within the band error of its fit (0.56 to 0.84 dB), and the transistors' gain falls
under 11 dB above about 47 GHz at slow_hot.

Loads other than 100 ohm
------------------------

``make stability`` and ``make loadpull`` run ``bench/loads.tcl`` (configuration bench/sweeps.toml):
the drives of ``large``, each from the thermal and bias state of a coarse run, into a load of
R + jX differential at 45 GHz, made of R/2 a side behind a series inductor or capacitor. Power,
gain and PAE are those delivered to the resistors, cell_v is cell 1's differential output swing at
the carrier, and each spur is the largest tone off the carrier's harmonics against the carrier, in
cell 1's output and across the load. vce_casc, printed since commit 9f7e512, is the peak
collector-to-emitter voltage of the cell and driver cascodes over the settled record. The drives are
those of 100 ohm at every load. The runs below
are of commit 9ca2554 (the combiner of commit 7fb42d1, before the load-line retune). That version
of the bench printed its tables but no line that signoff reads, so signoff marked each corner
failed; the next commit prints the worst spurs as its figures.

Stable under drive
~~~~~~~~~~~~~~~~~~

``make stability``: the 11 dBm drive and the top drive of ``large`` (8 dB over), 20 ns each, into
100 ohm and into 2:1 (|gamma| = 1/3 against 100 ohm) at 0, 90, 180 and 270 degrees at tt and
fast_cold, and into 100 ohm at the other corners. Worst tone of the two drives, dBc:

.. list-table::
   :header-rows: 1

   * - Corner, load
     - Cell 1
     - Pins
     - Output, 11 dBm drive
     - PAE, 11 dBm drive
   * - tt, 100 ohm
     - -79.3
     - -79.9
     - 12.34 dBm
     - 12.87%
   * - tt, 200 ohm
     - -75.2
     - -79.9
     - 12.48 dBm
     - 13.62%
   * - tt, 80 + j60 ohm
     - -78.8
     - -81.0
     - 13.46 dBm
     - 17.15%
   * - tt, 50 ohm
     - -80.6
     - -80.9
     - 10.85 dBm
     - 8.88%
   * - tt, 80 - j60 ohm
     - -83.1
     - -88.3
     - 10.21 dBm
     - 7.75%
   * - fast_cold, 100 ohm
     - -80.8
     - -82.4
     - 12.24 dBm
     - 13.04%
   * - fast_cold, 200 ohm
     - -74.4
     - -78.0
     - 13.21 dBm
     - 17.63%
   * - fast_cold, 80 + j60 ohm
     - -77.0
     - -83.7
     - 12.14 dBm
     - 12.46%
   * - fast_cold, 50 ohm
     - -81.8
     - -89.0
     - 10.02 dBm
     - 7.62%
   * - fast_cold, 80 - j60 ohm
     - -84.7
     - -93.1
     - 10.93 dBm
     - 9.72%
   * - slow_cold, 100 ohm
     - -77.7
     - -82.7
     - 11.36 dBm
     - 10.67%
   * - slow_hot, 100 ohm
     - -71.0
     - -78.0
     - 12.55 dBm
     - 11.12%
   * - fast_hot, 100 ohm
     - -86.9
     - -88.8
     - 13.32 dBm
     - 14.47%

No load and corner shows a tone within 71 dB of the carrier in cell 1 or within 78 dB at the pins,
where the design of commit 859c4f7 carried 64.5 GHz at -11 to -20 dBc in cell 1 into the same kind
of loads at fast_cold (doc/failures.rst, Difference modes pumped by the carrier). The limits of
the project's rows are -50 and -60 dBc. The 11 dBm drive here is the one that the AC gain into 100 ohm
puts at 11 dBm. CPU of the sets, run beside other sets on the 8 cores, so longer than alone: 219.5 min
(tt, 25 runs), 243.6 min (fast_cold, 25 runs), 42.0, 34.9 and 44.4 min (slow_cold, slow_hot and
fast_hot, 5 runs each). A 20 ns record cost 14 to 28 min of CPU.

Load pull
~~~~~~~~~

``make loadpull``: the four drives of ``large`` (-2, 0, +3 and +8 dB against the drive that the
AC gain into 100 ohm puts at 11 dBm), 7 ns records, into seven loads at tt and slow_hot, on the
combiner before its retune (commit 9ca2554). The 11 dBm drive is -11.22 dBm available at tt and
-2.74 dBm at slow_hot. "Not crossed" means that the lowest drive already gives more than 11 dBm.

tt:

.. list-table::
   :header-rows: 1

   * - Load, ohm
     - Output, 11 dBm drive (dBm)
     - PAE, 11 dBm drive (%)
     - Cell 1 swing (V)
     - PAE at 11 dBm out (%)
     - Output, top drive (dBm)
   * - 100
     - 12.34
     - 12.87
     - 0.96
     - 10.87
     - 17.57
   * - 100 + j35
     - 13.14
     - 15.71
     - 1.21
     - 11.86
     - 17.70
   * - 100 + j71
     - 13.69
     - 18.38
     - 1.50
     - not crossed
     - 17.46
   * - 100 + j100
     - 13.86
     - 19.74
     - 1.73
     - not crossed
     - 17.02 (+3 dB drive failed)
   * - 100 - j71
     - 10.50
     - 8.34
     - 0.68
     - 8.96
     - 16.40
   * - 200
     - 12.48
     - 13.62
     - 1.17
     - 11.33
     - 15.44 (+8 dB drive refused)
   * - 50
     - 10.86
     - 8.88
     - 0.79
     - 9.08
     - 17.00

slow_hot:

.. list-table::
   :header-rows: 1

   * - Load, ohm
     - Output, 11 dBm drive (dBm)
     - PAE, 11 dBm drive (%)
     - Cell 1 swing (V)
     - PAE at 11 dBm out (%)
     - Output, top drive (dBm)
   * - 100
     - 12.55
     - 11.12
     - 0.87
     - 9.24
     - 14.21
   * - 100 + j35
     - 13.45
     - 13.91
     - 1.11
     - not crossed
     - 14.88
   * - 100 + j71
     - 13.85
     - 15.48
     - 1.35
     - not crossed
     - 15.02
   * - 100 + j100
     - 13.71
     - 15.07
     - 1.49
     - not crossed
     - 14.71
   * - 100 - j71
     - 10.19
     - 6.26
     - 0.57
     - 6.79
     - 12.06
   * - 200
     - 11.56
     - 8.79
     - 0.91
     - 8.26
     - 13.16
   * - 50
     - 12.03
     - 9.73
     - 0.84
     - 8.62
     - 13.82

At both corners a series reactance of +j35 to +j100 ohm at the pins makes the same drive deliver
0.8 to 1.5 dB more at 2.8 to 6.9 points more PAE, because each cell swings further on the same
current (cell_v), and at slow_hot, where the cells run out of current before voltage, it raises the
top drive's output as well (14.88 dBm at +j35 against 14.21). A capacitive load or 2:1 along the
real axis costs output and PAE. A retune of the combiner that presents about the +j35 case from a
plain 100 ohm raised PAE at 11 dBm at tt to 11.61%, but failed CI at fast_hot and was returned
(doc/failures.rst, Load line of the cells).

Two drives at tt gave no record, and the target failed there: into 200 ohm the top drive's supply
current moved 1.11% between its windows (the limit is 1%), and into 100 + j100 ohm (2.6:1) the
+3 dB drive carried sidebands 0.75 GHz from the carrier at -18 dBc in cell 1's output and
1.25 GHz from it at -34 dBc at the pins (read from its record by hand, 3 to 7 ns, Blackman
window), so that the spur measurement found no clean carrier and stopped. The other three drives
into the same load were clean (at most -83 dBc). That load lies outside the 2:1 of
``make stability``. CPU of the sets, beside other runs on the 8 cores: 230.1 min at tt and 196.7
min at slow_hot, 63 runs each.

On the retuned output (commit 1b4d3d2) a scratch set of ``bench/loads.tcl`` (not committed: the
+3 dB drive alone, 7 ns, at tt, 27.1 min of CPU) gave, against the drive that its own AC gain
into 100 ohm puts at 11 dBm (-12.01 dBm, so -9.02 dBm available):

.. list-table::
   :header-rows: 1

   * - Load, ohm
     - Output (dBm)
     - PAE (%)
     - Cell 1 swing (V)
     - Spur, cell 1 (dBc)
     - Spur, pins (dBc)
   * - 100
     - 15.21
     - 19.43
     - 1.60
     - -72.0
     - -78.3
   * - 100 + j71
     - 15.32
     - 21.53
     - 2.20
     - -83.0
     - -82.0
   * - 80 + j60
     - 15.08
     - 20.06
     - 2.16
     - -75.1
     - -78.2

The carrier was found clean in every record, where the former output into 100 + j100 ohm beat.
``make stability`` itself was not rerun on the retuned output, which was returned after it failed
CI at fast_hot (doc/failures.rst, Load line of the cells).

Cascode stress into mismatched loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make load-stress``: the 11 dBm drive of ``large`` (the input that the small-signal gain into
100 ohm puts at 11 dBm, -19.59 dBm available at fast_cold) into 100 ohm and into 2:1 and 3:1 at
four phases, 7 ns each, at fast_cold, where the cascodes swing furthest. vce_casc is the peak
collector-to-emitter voltage of any cascode device over the settled record. Run of commit 1669ed1
(extracted array, 50 ohm between the primaries), beside other runs, 26.4 min of CPU in 27 runs.

.. list-table::
   :header-rows: 1

   * - Load, ohm
     - Mismatch
     - Output (dBm)
     - PAE (%)
     - Cell 1 swing (V)
     - vce_casc (V)
   * - 100
     - 1:1
     - 12.24
     - 13.07
     - 1.05
     - 1.725
   * - 200
     - 2:1, 0 degrees
     - 13.20
     - 17.62
     - 1.45
     - 1.844
   * - 80 + j60
     - 2:1, 90 degrees
     - 12.18
     - 12.58
     - 1.38
     - 2.031
   * - 50
     - 2:1, 180 degrees
     - 10.02
     - 7.64
     - 0.77
     - 1.640
   * - 80 - j60
     - 2:1, 270 degrees
     - 10.91
     - 9.68
     - 0.73
     - 1.448
   * - 300
     - 3:1, 0 degrees
     - 13.35
     - 19.28
     - 1.75
     - 1.844
   * - 60 + j80
     - 3:1, 90 degrees
     - 11.52
     - 10.60
     - 1.54
     - 2.146
   * - 33.3
     - 3:1, 180 degrees
     - 8.47
     - 5.32
     - 0.68
     - 1.600
   * - 60 - j80
     - 3:1, 270 degrees
     - 9.66
     - 7.27
     - 0.60
     - 1.364

The cascodes stay within the card's fitted 2.0 V at every phase of 2:1 but the inductive one
(80 + j60 ohm, 2.03 V), and reach 2.15 V at 3:1 inductive (60 + j80 ohm). Every spur stayed under -71 dBc in cell 1 and
-77 dBc at the pins. Only fast_cold was run.

Envelope decay into mismatched loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make envelope`` runs the pair of the ``envelope`` bench (a quiet and a kicked 9.1 ns record
from the same coarse start, 5 mA for 4 ps into cell 1's output at 3 ns) into each load, at the
drive that the small-signal gain into 100 ohm puts 3 dB over 11 dBm at every corner, and at 0 and
+5 dB as well at fast_cold. The figure is the least decay rate over the four cells of the
envelope that the kick leaves, fitted 1 to 6 ns after the kick; positive decays. "At least" marks
a lower bound, where a cell's envelope falls under the floor's margin within fewer than four
windows of 0.5 ns. A cell that the kick leaves under that margin from half a ns on is printed and
not judged.

The records are those of commit 8f25fa4 (extracted array, 50 ohm between the primaries), run as
two ``signoff sim bench/sweeps.toml envelope_loads`` calls side by side (fast_cold four runs at a
time, the other four corners one run at a time each) and beside the CI runs of commits 1403949
and badfa47. The figures below were read from those records by meas/envelope.tcl of commit
b70a547, which gives the lower bounds, leaves out the unreached cells and refuses an unsettled pair; the version that made
the records failed those pairs in place of printing them, so both calls ended in failure after
writing every record. The same meas/envelope.tcl now also requires the quiet record to have
settled as ``large`` does (output within 0.05 dB and supply current within 1% between the ns
before the kick and its last ns): 71 of the 72 pairs (the two of the CI run included) pass, and
300 ohm at fast_cold +5 dB, whose output moved 0.143 dB, is refused. The 215 runs (small-signal sweeps, coarse starts and records) took 541 min
of CPU, 6.5 to 9 min a pair. Figures are in dB/ns.

.. list-table::
   :header-rows: 1

   * - Load, ohm
     - Mismatch
     - tt, +3 dB
     - slow_cold, +3 dB
     - slow_hot, +3 dB
     - fast_hot, +3 dB
     - fast_cold, +3 dB
     - fast_cold, 0 dB
     - fast_cold, +5 dB
   * - 100
     - 1:1
     - 4.72
     - at least 4.10
     - 5.11
     - 7.76
     - 1.00
     - 1.33
     - 2.41
   * - 200
     - 2:1, 0 deg
     - 5.53
     - at least 0.93
     - 5.62
     - 11.85
     - 0.89
     - 1.12
     - 7.69
   * - 80+j60
     - 2:1, 90 deg
     - 9.91
     - 4.77
     - 6.97
     - 9.17
     - 0.99
     - 1.48
     - 6.73
   * - 50
     - 2:1, 180 deg
     - 2.75
     - at least 1.53
     - 4.39
     - 3.64
     - 2.23
     - at least 0.97
     - 1.69
   * - 80-j60
     - 2:1, 270 deg
     - 2.77
     - at least 2.54
     - 3.37
     - 5.21
     - 0.13
     - at least 0.76
     - 1.87
   * - 300
     - 3:1, 0 deg
     - 8.62
     - at least 1.94
     - 6.17
     - 11.16
     - 8.03
     - 0.05
     - refused, unsettled
   * - 60+j80
     - 3:1, 90 deg
     - 10.31
     - 10.40
     - 7.48
     - 8.80
     - 3.38
     - 1.56
     - 3.79
   * - 33.3
     - 3:1, 180 deg
     - 2.80
     - at least 3.67
     - 4.06
     - 1.65
     - at least 0.75
     - at least 0.72
     - 1.41
   * - 60-j80
     - 3:1, 270 deg
     - at least 3.28
     - at least 2.30
     - 3.46
     - at least 3.43
     - at least 1.31
     - at least 0.90
     - 1.94
   * - 100+j100
     - 2.6:1
     - 11.46
     - 7.33
     - 7.45
     - 9.27
     - 0.32
     - 1.17
     - 8.40

Every load decays at every corner. The slowest decays are at fast_cold, where the
cells have the most gain: 0.05 dB/ns into 300 ohm (3:1) at the 11 dBm drive, 0.13 dB/ns into
80 - j60 ohm (2:1) and 0.32 dB/ns into 100 + j100 ohm at +3 dB, under the 0.5 dB/ns that the row
envelope_decay holds into 100 ohm. Their strongest sidebands lie within 0.06 GHz of the carrier.
The loads that beat with 150 ohm between the primaries (W2 and W3 in doc/design_review.rst) all
decay: 100 + j100 ohm at tt at 11.46 dB/ns, 60 + j80 ohm at slow_cold at 10.40 dB/ns and 300 ohm at
fast_cold at 8.03 dB/ns (+3 dB).
