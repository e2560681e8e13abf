Sweeps
======

Two make targets keep the records that CI leaves out: ``make saturation`` drives the transistors
(with the extracted array) to saturation at 45 GHz, and ``make model-sweeps`` fits the behavioural
model at a corner and sweeps it from 40 to 50 GHz. Their CSV files and logs land in build/sweeps,
and doc/plots.tcl draws doc/pout_pae.png and doc/model_sweeps.png from them.

Transistors driven to saturation
--------------------------------

``bench/saturation.tcl`` runs thirteen single-drive transients at 45 GHz: one 20 dB under the
drive that the small-signal gain puts at 11 dBm, then 1 dB steps from 3 dB under to 3 dB over it,
and 2 dB steps on to 13 dB over. OP1dB is taken where the gain falls 1 dB under the small-signal
gain of the lowest drive, Psat and the peak PAE are the highest of the drives, and the gain
expansion is the largest rise of the gain over its small-signal value below 11 dBm out, the 11 dBm
point included.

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

``make model-sweeps`` runs the ``model`` bench at the corner, which fits the model to the
transistors, and then ``bench/model_sweeps.tcl`` drives the fitted model at every whole GHz from
40 to 50 GHz, in 1 dB steps from 10 dB under to 20 dB over the drive that its own gain puts at
11 dBm, with a small-signal reference 30 dB under. OP1dB is taken against that reference, Psat is
the highest output of the sweep and the PAE the highest PAE.

@MODEL@

The model limits its output after its band-pass, so its OP1dB and Psat are the same at every
frequency, and only the drive that reaches them follows the gain. The transistors' compression
was simulated at 45 GHz alone. The model's gain follows the transistors' small-signal gain from 40
to 50 GHz within the band error of its fit (0.56 to 0.84 dB), and the transistors' gain falls
under 11 dB above about 47 GHz at slow_hot.
