Corner crossings
================

The five corners of CI pair slow devices with the low supply and fast devices with the high one,
and move resistors, capacitors and transistors together. The ranges of the specification allow
four other pairings, which are run once outside CI before the corners count as closed. Each one
runs the block decks and the short benches of the whole amplifier, with the array extracted.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - HBT
     - Resistors
     - Capacitors
     - VCC
     - Temperature
   * - slow_cold_high_supply
     - ss
     - wcs
     - wcs
     - wcs
     - 1.575 V
     - -40 C
   * - fast_hot_low_supply
     - ff
     - bcs
     - bcs
     - bcs
     - 1.425 V
     - 85 C
   * - slow_devices_fast_passives
     - ss
     - wcs
     - bcs
     - bcs
     - 1.425 V
     - 85 C
   * - fast_devices_slow_passives
     - ff
     - bcs
     - wcs
     - wcs
     - 1.575 V
     - -40 C

Running them
------------

``make crossings`` runs one ``signoff sim`` for each bench at each crossing, one after another on
one core, and writes what each prints to ``build/crossings/CROSSING.BENCH.log``. The variable
CROSSINGS selects corners (``make crossings CROSSINGS=tt`` runs the same benches at tt). The benches
are the five block decks (``block_input_match``, ``block_interstage``, ``block_combiner``,
``block_cell``, ``block_bias``) and ``sparam``, ``ports``, ``quiescent``, ``powerdown``,
``wakeup`` and ``kick``. The ``large`` bench is left out because it takes more than an hour of
CPU a corner. The target passes ``--samples 0``, so the mismatch rows of ``sparam`` and ``ports``
are not run. It exits non-zero when any row misses.

The crossings are defined in ``bench/crossings.toml``, which includes ``signoff/slokara.toml`` and
adds the four corners. It lies outside ``signoff/``, so ``make check`` and CI, which run
``signoff run`` on the configurations in ``signoff/``, never read it. ``signoff validate`` accepts
it. It is meant for ``signoff sim`` alone, because a ``signoff run`` of it would run every row,
``large`` and the mismatch seeds included, at nine corners.

Each crossing took 8.5 to 11 min on one core with five at once, except fast_hot_low_supply, whose
``kick`` shared the cores with a CI run and took it to 49 min.

Results
-------

The figures are from ``make crossings`` on commit 320e9fb, one clone a crossing, with pa_array
extracted (capacitance only) and the strap returns, base feeds and output lines of
circuit/array_returns and circuit/array_feeds beside it. The tt column is ``make crossings
CROSSINGS=tt`` on the same commit. The rows are those of the specification and, where marked, the
project's own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold_high_supply
     - fast_hot_low_supply
     - slow_devices_fast_passives
     - fast_devices_slow_passives
   * - gain (``sparam.gain_db``)
     - at least 11 dB
     - 22.21
     - 21.47
     - 22.93
     - 15.30
     - 29.25
   * - stability (``sparam.mu_min``)
     - at least 1
     - 1.0303
     - 1.0305
     - 1.0300
     - 1.0412
     - 1.0251
   * - stability_common_mode (``sparam.mu_cm_min``, project)
     - at least 1
     - 1.0082
     - 1.0076
     - 1.0090
     - 1.0090
     - 1.0076
   * - port_balance (``ports.re_spread_pct``)
     - at most 8%
     - 0.588
     - 0.462
     - 1.060
     - 1.026
     - 0.385
   * - quiescent_power (``quiescent.pdc_mw``, a row at tt alone)
     - at most 130 mW
     - 52.28
     - 54.50
     - 50.03
     - 48.50
     - 55.24
   * - powerdown_current (``powerdown.ipd_ua``)
     - at most 20 uA
     - 0.00015
     - 0.000095
     - 0.012
     - 0.0019
     - 0.000097
   * - wakeup (``wakeup.twake_ns``)
     - at most 100 ns
     - 34.72
     - 36.84
     - 33.96
     - 34.95
     - 35.63
   * - kick_decay (``kick.decay_db``, project)
     - at least 40 dB
     - 70.3
     - 70.5
     - 69.9
     - 71.1
     - 69.2
   * - input reflection (``sparam.s11_db``, no row)
     - 
     - -36.5
     - -16.8
     - -13.3
     - -15.3
     - -13.2

Every row is met at every crossing. The gain is lowest with slow devices and fast passives,
15.30 dB, against 13.73 dB at slow_hot, the worst of the CI corners.

The block decks have no rows of their own. Their main figures follow, against tt.

.. list-table::
   :header-rows: 1

   * - Block and figure
     - tt
     - slow_cold_high_supply
     - fast_hot_low_supply
     - slow_devices_fast_passives
     - fast_devices_slow_passives
   * - input match, S11 at 45 GHz (dB)
     - -30.6
     - -35.4
     - -27.6
     - -27.6
     - -35.4
   * - input match, worst S11 from 42 to 48 GHz (dB)
     - -11.6
     - -12.0
     - -11.3
     - -11.3
     - -12.0
   * - input match, loss (dB)
     - 1.43
     - 1.44
     - 1.43
     - 1.43
     - 1.44
   * - interstage, impedance at the driver (ohm)
     - 77.8 - j6.7
     - 75.6 - j14.1
     - 78.5 + j1.1
     - 78.5 + j1.1
     - 75.6 - j14.1
   * - interstage, loss (dB)
     - 1.13
     - 1.13
     - 1.13
     - 1.13
     - 1.13
   * - combiner, port resistances (ohm)
     - 65.7 to 67.2
     - 57.3 to 58.9
     - 74.3 to 75.6
     - 74.3 to 75.6
     - 57.3 to 58.9
   * - combiner, efficiency (%)
     - 84.2
     - 82.6
     - 85.1
     - 85.1
     - 82.6
   * - cell, quiescent current (mA)
     - 5.92
     - 5.91
     - 5.94
     - 5.85
     - 5.92
   * - cell, gain into its tuned load (dB)
     - 13.85
     - 14.36
     - 13.68
     - 10.32
     - 17.97
   * - cell, OP1dB alone (dBm)
     - 11.16
     - 10.46
     - 11.70
     - 8.97
     - 12.02
   * - cell, least mu with its tank (GHz)
     - 0.995 (64)
     - 0.997 (61)
     - 0.991 (68)
     - 1.036 (65)
     - 0.959 (63)
   * - cell, least common-mode mu with its tank
     - 0.729
     - 0.745
     - 0.716
     - 0.877
     - 0.575
   * - cell, output resistance at 45 GHz (ohm)
     - -8277
     - -14177
     - -6659
     - 42781
     - -4735
   * - bias, cell line current IBC (uA)
     - 3004
     - 2989
     - 3018
     - 2952
     - 3030
   * - bias, driver current IBD (uA)
     - 1502
     - 1494
     - 1509
     - 1476
     - 1515
   * - bias, sink collector-emitter voltage (V)
     - 0.466
     - 0.458
     - 0.477
     - 0.360
     - 0.579
   * - bias, wake-up of the bias line (ns)
     - 29.4
     - 30.9
     - 28.2
     - 29.7
     - 29.1

Every block keeps working at every crossing. The passive blocks depend only on the resistor and
capacitor corner and the temperature, so pairs of crossings give the same figures. The block deck
of the cell loads it with an ideal 200 pH tank and grounds its emitter and bypass returns directly,
which the array does not, and there the cell is only conditionally stable at every corner but
slow_devices_fast_passives (least mu 0.959 to 0.997, common-mode mu 0.575 to 0.877). In the
amplifier the same cells hold mu and mu_cm above 1 and decay by 69 dB or more after a kick. The
cell alone gives 8.97 dBm at its 1 dB point with slow devices and fast passives, but the output
power of the whole amplifier at the crossings is not known, because ``large`` was not run.
