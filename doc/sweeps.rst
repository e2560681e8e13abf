Sweeps
======

Two make targets keep the records that CI leaves out: ``make saturation`` drives the transistors
(with the extracted array) to saturation at 45 GHz, and ``make model-sweeps`` fits the behavioural
model at a corner and sweeps it from 40 to 50 GHz. Their CSV files and logs land in build/sweeps,
and doc/plots.tcl draws doc/pout_pae.png and doc/model_sweeps.png from them.

Transistors driven to saturation
--------------------------------

``bench/saturation.tcl`` runs the drives of ``large`` (each a 10 ns record from an estimated
thermal start, run again for 20 ns where it is refused) on a finer grid at 45 GHz: 1 dB steps from
3 dB under to 3 dB over the drive that the small-signal gain puts at 11 dBm, and 2 dB steps on to
13 dB over. OP1dB is taken where the gain falls 1 dB under the AC gain at 45 GHz, Psat and the
peak PAE are the highest of the drives, and the gain expansion is the largest rise of the gain over
the AC gain below 11 dBm out, the 11 dBm point included. The figures below were made by the
former version of the bench (commits 99511ca and ca1d9f2): thirteen drives of 20 ns from the
quiescent thermal state, the lowest 20 dB under the 11 dBm input as the small-signal reference. The
present version has not been run to its end.

.. list-table::
   :header-rows: 1

   * - Figure, extracted
     - tt
     - slow_hot
   * - Small-signal gain (lowest drive)
     - 22.14 dB
     - 13.60 dB
   * - OP1dB
     - 17.20 dBm
     - 14.24 dBm
   * - Psat (highest output)
     - 17.58 dBm
     - 14.34 dBm
   * - Peak PAE
     - 19.77%
     - 12.84%
   * - Largest gain expansion below 11 dBm out
     - 1.15 dB
     - 1.54 dB
   * - PAE at 11 dBm out
     - 10.77%
     - 9.20%
   * - Drives refused
     - 1 of 13
     - 0 of 13
   * - CPU of the sweep
     - 159.5 min
     - 135.5 min
   * - Run
     - commit 99511ca
     - commit ca1d9f2

At tt the drive 7 dB over the 11 dBm drive (-4.22 dBm in) was refused, because its output still
moved 0.055 dB between the windows 5 ns apart (the limit is 0.05 dB), so the target failed there
and the tt figures come from the other twelve drives. The drives on either side of it (2 and
4 dB lower) passed. The tt drives shared the 8 cores with the runs of CI, so their CPU times are
longer than on a quiet machine. Each drive's CPU time is in build/sweeps/saturation_CORNER.log.

In both corners the gain first rises with drive (class AB) and peaks 1.7 to 2.6 dB of output
under OP1dB before it falls, and Psat lies only 0.1 to 0.4 dB over OP1dB. The highest drives (11
and 13 dB over) give slightly less output than the one under them.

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
successor hold the same circuits and benches). The table of gains below is of the earlier fits and
was not rewritten from these runs; the figures above and build/sweeps/model_curve_CORNER.csv are
the present ones.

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
     - 16.11
     - 20.66
     - 16.93
     - 14.75
   * - 41
     - 22.85
     - 24.20
     - 17.11
     - 20.69
     - 16.95
     - 14.82
   * - 42
     - 23.68
     - 24.31
     - 17.21
     - 20.71
     - 16.96
     - 14.83
   * - 43
     - 23.81
     - 23.47
     - 16.41
     - 20.71
     - 16.94
     - 14.77
   * - 44
     - 23.24
     - 22.14
     - 15.12
     - 20.70
     - 16.91
     - 14.66
   * - 45
     - 22.21
     - 20.70
     - 13.73
     - 20.68
     - 16.86
     - 14.51
   * - 46
     - 21.02
     - 19.34
     - 12.40
     - 20.64
     - 16.80
     - 14.31
   * - 47
     - 19.84
     - 18.11
     - 11.19
     - 20.59
     - 16.73
     - 14.07
   * - 48
     - 18.72
     - 17.01
     - 10.11
     - 20.53
     - 16.64
     - 13.79
   * - 49
     - 17.70
     - 16.02
     - 9.13
     - 20.45
     - 16.54
     - 13.47
   * - 50
     - 16.76
     - 15.14
     - 8.25
     - 20.37
     - 16.43
     - 13.11

Against the transistors driven to saturation at 45 GHz, the model gives OP1dB of 17.47 dBm at tt
(17.20 dBm) and 14.11 dBm at slow_hot (14.24 dBm), and Psat of 18.13 dBm (17.58 dBm) and
14.75 dBm (14.34 dBm). Its Rapp limit keeps rising slowly past the transistors' saturation, where
the transistors' output falls slightly, so its Psat reads 0.4 to 0.6 dB high. With the former supply law its peak PAE read
2.6 points high at tt (22.34% against 19.77%) and 1.7 points high at slow_hot (14.51% against
12.84%); with the present law it reads 0.9 points high at tt (20.68%). The PAE rests on the
model's supply law (doc/failures.rst, Supply law of the model).

The model limits its output after its band-pass, so its OP1dB and Psat are the same at every
frequency, and only the drive that reaches them follows the gain. The transistors' compression
was simulated at 45 GHz alone. The model's gain follows the transistors' small-signal gain from 40
to 50 GHz within the band error of its fit (0.56 to 0.84 dB), and the transistors' gain falls
under 11 dB above about 47 GHz at slow_hot.
