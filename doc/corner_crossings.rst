Corner crossings
================

The five corners of CI pair slow devices with the low supply and fast devices with the high one,
and move resistors, capacitors and transistors together. The ranges of the specification allow
four other pairings, which are run once outside CI before the corners count as closed. Each one
runs the block decks and the short benches of the whole amplifier, on the schematic.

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
one core, and writes what each prints to ``build/crossings/CROSSING.BENCH.log``. The benches are
the five block decks (``block_input_match``, ``block_interstage``, ``block_combiner``,
``block_cell``, ``block_bias``) and ``sparam``, ``ports``, ``quiescent``, ``powerdown``,
``wakeup`` and ``kick``. The ``large`` bench is left out because it takes 20 to 30 min of CPU a
corner. The target passes ``--samples 0``, so the mismatch rows of ``sparam`` and ``ports`` are
not run. It exits non-zero when any row misses.

The crossings are defined in ``bench/crossings.toml``, which includes ``signoff/slokara.toml`` and
adds the four corners. It lies outside ``signoff/``, so ``make check`` and CI, which run
``signoff run`` on the configurations in ``signoff/``, never read it. ``signoff validate`` accepts
it. It is meant for ``signoff sim`` alone, because a ``signoff run`` of it would run every row,
``large`` and the mismatch seeds included, at nine corners.

The run below took 1830 s of one core. The ``kick`` bench took 97 to 121 s at three crossings and
462 s at fast_devices_slow_passives, where the cells oscillate, and ``block_cell`` took 213 to
301 s.

Results
-------

The figures are from the schematic (no layout is drawn yet), taken from ``make crossings`` on
commit 2e51be1. The tt column comes from single ``signoff sim`` runs of the same benches on the same
circuits. The rows are those of the specification and, where marked, the project's own.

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
     - 24.21
     - 23.13
     - 24.87
     - 16.50
     - 32.10
   * - stability (``sparam.mu_min``)
     - at least 1
     - 1.0446
     - 1.0446
     - 1.0446
     - 1.0446
     - 1.0446
   * - stability_common_mode (``sparam.mu_cm_min``, project)
     - at least 1
     - 1.0082
     - 1.0076
     - 1.0090
     - 1.0090
     - 1.0076
   * - port_balance (``ports.re_spread_pct``)
     - at most 8%
     - 0.554
     - 0.995
     - 0.261
     - 0.296
     - 0.885
   * - quiescent_power (``quiescent.pdc_mw``, a row at tt alone)
     - at most 130 mW
     - 52.30
     - 54.50
     - 50.06
     - 48.51
     - 55.25
   * - powerdown_current (``powerdown.ipd_ua``)
     - at most 20 uA
     - 0.00015
     - 0.000095
     - 0.012
     - 0.0019
     - 0.000097
   * - wakeup (``wakeup.twake_ns``)
     - at most 100 ns
     - 34.49
     - 36.59
     - 33.52
     - 34.62
     - 35.32
   * - kick_decay (``kick.decay_db``, project)
     - at least 40 dB
     - 60.4
     - 75.0
     - 61.1
     - 61.2
     - -107.4, missed
   * - input reflection (``sparam.s11_db``, no row)
     -
     - -36.5
     - -16.7
     - -13.3
     - -15.2
     - -13.3

Every row is met at three crossings. At fast_devices_slow_passives the ``kick_decay`` row misses,
because the common mode of every cell's collectors oscillates near 100 GHz. The quiet run of the
bench starts it from numerical noise (148 uV of collector common mode by 11 ns), and after a kick it grows
to about 0.8 V peak within 2 ns and stays there. The least decay is that of ``o4_cm`` after the
kick into cell 1's output. The same oscillation makes the row miss at fast_cold (-93.6 dB), one of
the five CI corners. The ports do not see it, because the mode stays inside the cells, so
``mu_cm_min`` holds above 1 at every corner run here, fast_cold included. The ``kick`` figures near 60 dB belong to voltages
that a kick moves by only a little more than 0.1 uV and that then decay into the 0.1 nV floor of
the bench, so they are lower bounds.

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
     - 72.0 - j1.5
     - 70.9 - j8.1
     - 71.9 + j5.3
     - 71.9 + j5.3
     - 70.9 - j8.1
   * - interstage, loss (dB)
     - 1.19
     - 1.20
     - 1.19
     - 1.19
     - 1.20
   * - combiner, port resistances (ohm)
     - 69.5 to 70.6
     - 64.1 to 65.4
     - 74.8 to 75.7
     - 74.8 to 75.7
     - 64.1 to 65.4
   * - combiner, efficiency (%)
     - 85.6
     - 85.9
     - 84.9
     - 84.9
     - 85.9
   * - cell, quiescent current (mA)
     - 5.94
     - 5.93
     - 5.96
     - 5.87
     - 5.95
   * - cell, gain into its tuned load (dB)
     - 14.02
     - 14.81
     - 13.70
     - 10.45
     - 18.18
   * - cell, OP1dB alone (dBm)
     - 13.03
     - 12.56
     - 13.34
     - 11.25
     - 13.85
   * - cell, least mu with its tank (GHz)
     - 1.013 (63)
     - 1.011 (58)
     - 1.008 (69)
     - 1.072 (64)
     - 0.964 (62), below 1
   * - cell, least common-mode mu with its tank
     - 1.031
     - 1.033
     - 1.023
     - 1.090
     - 0.981, below 1
   * - cell, output resistance at 45 GHz (ohm)
     - -56759
     - 34122
     - -17965
     - 5623
     - -6913
   * - bias, cell line current IBC (uA)
     - 3004
     - 2989
     - 3018
     - 2953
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
     - 29.5
     - 30.9
     - 28.1
     - 29.7
     - 29.3

Every block keeps working at every crossing. The passive blocks depend only on the resistor and
capacitor corner and the temperature, so pairs of crossings give the same figures. At
fast_devices_slow_passives the cell with its tuned tank is only conditionally stable (least mu
0.964 at 62 GHz, common-mode mu 0.981), while tt and the other three crossings keep it above 1. slow_devices_fast_passives is the weakest crossing for
gain, with 16.5 dB for the amplifier and 10.45 dB and 11.25 dBm for the cell alone. The output
power of the whole amplifier at the crossings is not known, because ``large`` was not run.
