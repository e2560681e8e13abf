# Slokara

Slokara is a 45 GHz differential power amplifier hard macro on IHP SG13G2 (npn13G2 HBTs, HV MOS
switches) for the transmitter of a short-range multi-gigabit link. It delivers at least 11 dBm at
its output 1 dB compression point into 100 ohm differential from a 1.425 to 1.575 V supply over
-40 to 85 C, and pin EN powers it down between bursts.

An input transformer feeds a class-AB cascode driver, whose interstage transformer splits the
signal to four pseudo-differential class-AB cascode power cells. A fully symmetrical 8-way
transformer combiner adds the four cell outputs in series, with twin secondaries wound in opposite
directions and a floating dummy of the output line, so that every cell sees the same load of
about 70 ohm differential. The cells share one bias line made by sixteen reference devices, four
beside each cell, and a current-mirror generator copies the host's 100 uA on IREF into it through an
HV NMOS input mirror. Each side of a cell is sixteen separate single-emitter devices, because the
kit gives every npn13G2 instance its own 10% area error and a cell's current error reaches its
combiner port about 1.5 times over.

The array of four cells with their bias line is drawn (layout/pa_array.tcl, doc/pa_array.png) and
passes DRC and LVS in its own configuration. Each cell side's emitter and cascode-bypass returns are
pins of the array, and circuit/array_returns puts the inductance and resistance of the drawn straps
in them.

A Verilog-A model (model/slokara_pa.va, for OpenVAF) stands in for the amplifier in transmitter
simulations. The `large` bench fits its band-pass gain, AM-AM law with gain expansion and supply
current to the extracted amplifier's own drives at each corner and compares its output power with
the transistors' at the drive that gives 11 dBm, and the `model_wakeup` bench fits its wake-up.

```
            +-------+   +--------+   +------------+   +-----------+   +----------+
 INP/INN -->| input |-->| driver |-->| interstage |==>| pa_array  |==>| combiner |--> OUTP/OUTN
 100 ohm    | match |   | class  |   | transformer|   | 4 cells + |   | 8-way,   |    100 ohm
            +-------+   | AB     |   +------------+   | bias line |   | series   |
                        +--------+                    +-----------+   +----------+
 IREF --> bias_generator --> IBC (cells), IBD (driver)     EN --> power_down --> ENA, ENB
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | in | RF input, 100 ohm differential, 0 V DC |
| OUTP, OUTN | out | RF output, 100 ohm differential, 0 V DC |
| VCC | supply | 1.425 to 1.575 V |
| GND | supply | ground and substrate |
| EN | in | VCC runs, 0 V powers down |
| IREF | in | 100 uA sourced into the pin; about 0.92 V when running at tt, shunted to GND in power-down. The wake-up figures are for a source with no added capacitance. |

## Results

The datasheet (doc/datasheet.rst) gives every characteristic with its minimum, typical and maximum
value, its source and its run, the curves, the behavioural model and the integration notes. The
sweeps outside CI are recorded in doc/sweeps.rst.

The table below gives the main figures with pa_array extracted (capacitance only) and the drawn
strap, feed and output-line inductances beside it in every bench. Worst is the worst of tt,
slow_cold, slow_hot, fast_hot and fast_cold, and for the mismatch rows of thirty fixed seeds at each
of them. Rows marked project are the project's own, and the model rows come from the Verilog-A
model fitted at each corner.

| Figure | Limit | tt | Worst | Source |
|---|---|---|---|---|
| Small-signal gain at 45 GHz | at least 11 dB | 22.21 dB | 13.72 dB (slow_hot) | A |
| The same, thirty mismatch seeds | at least 11 dB | | 13.13 dB (slow_hot) | A |
| OP1dB | at least 11 dBm | above 15.59 dBm | above 14.07 dBm (slow_hot) | A |
| OP1dB, driven to saturation | at least 11 dBm | 17.51 dBm | 14.16 dBm (slow_hot) | D |
| Compression at 11 dBm out | at most 1 dB | -1.10 dB | -0.31 dB (slow_cold) | A |
| PAE at 11 dBm out | at least 10% (tt) | 10.87% | | A |
| Quiescent supply power | at most 130 mW (tt) | 52.3 mW | | A |
| Spread of the port resistances | at most 8% | 0.74% | 1.24% (fast_hot) | A |
| The same, thirty mismatch seeds | at most 8% | | 6.42% (fast_hot) | A |
| Supply current, powered down | at most 20 uA | 0.15 nA | 12.1 nA (fast_hot) | A |
| Wake-up, every cell current within 3%, ideal source on IREF | at most 100 ns | 34.73 ns | 36.99 ns (slow_hot) | A |
| Least mu, differential, 1 to 100 GHz | above 1 | 1.0297 | 1.0275 (fast_cold) | A |
| Least mu, common mode (project) | above 1 | 1.0082 | 1.0074 (slow_hot) | A |
| Decay of kicked internal modes (project) | at least 40 dB | 70.3 dB | 69.1 dB (fast_cold) | A |
| Largest spur under drive, cell 1 (project) | at most -50 dBc | -75.5 dBc | -71.2 dBc (slow_hot) | A |
| Largest spur under drive, at the pins (project) | at most -60 dBc | -82.6 dBc | -76.3 dBc (slow_cold) | A |
| Peak VCE at the drives that bracket 11 dBm (project) | at most 2.0 V | 1.444 V | 1.725 V (fast_cold) | A |
| Decay of the cells' envelope after a kick under drive, +3 dB (project, tt and fast_cold) | at least 0.5 dB/ns | 4.72 dB/ns | 1.01 dB/ns (fast_cold) | A |
| Model against transistors at the 11 dBm drive | at most 1 dB | 0.012 dB | 0.107 dB (slow_hot) | A |
| Model Psat (stretch) | at least 17 dBm (tt) | 18.02 dBm | | A |
| Model peak PAE (stretch) | at least 18% (tt) | 20.65% | | A |

The sources are the runs of the datasheet: A is `.ci/run` on a clean clone of commit b70a547
(green, both configurations SIGNOFF PASS, 50 ohm between the combiner's primaries; the run of
commits 1403949 and badfa47, on the same circuits, gave every figure alike); D is `make
saturation` of commit 91f1674, with 150 ohm between the primaries (doc/sweeps.rst), not run again
since.

The cells are biased deep in class AB, so the gain rises with drive before it compresses (by
1.1 to 1.4 dB at tt and slow_hot, `make saturation`), and the compression at 11 dBm is negative. The
`large` bench drives the amplifier up to 8 dB over the input that its small-signal gain puts at
11 dBm, and the 1 dB point lies between its two highest drives, 5 dB apart, so its OP1dB is the
output of the drive 3 dB over, a lower bound (it prints op1db_lower_bound = 1). Driven to
saturation (`make saturation`, doc/sweeps.rst), the extracted amplifier reaches OP1dB of
17.51 dBm at tt and 14.16 dBm at slow_hot.

## Commands

`make` runs every bench of the amplifier at the typical corner, one `signoff sim` a bench, and
prints each row's figure. `make check` runs the tcltest cases of the measurement scripts and
`signoff run` on each configuration in signoff/, then prints the open items. CI (`.ci/run`) installs
what it needs and runs `make check`.

Other targets: `make blocks` runs the block characterisation decks in bench/blocks at the typical
corner (configuration bench/blocks.toml, outside CI, because they gate no row), `make test` runs
the tcltest cases alone, and `make layout` draws the four-cell array into build/gds/pa_array.gds
from layout/pa_array.tcl. `make crossings` runs the block decks and
the short benches at the four crossings of the ranges, which CI leaves out, and writes their
output to build/crossings (doc/corner_crossings.rst).

The `large` bench (bench/large.tcl) first runs a small-signal analysis, whose gain at 45 GHz is
the reference of compression and sets the drives: 2 dB under, at, 3 dB over and 8 dB over the
input that this gain puts at 11 dBm. Each drive is a 7 ns transient that starts from the thermal
rise of every device and the level of every base net that a 4 ns coarse run of the same drive
settles to, and each record must pass the settling test (output fundamental within 0.05 dB and
supply current within 1% between windows 5 ns apart); a refused record fails the bench. Each
record keeps cell 1's output beside the pins, and the bench prints the largest tone that is not a
harmonic of 45 GHz at each against its carrier. It also keeps every npn13G2 terminal net and
prints the peak collector-to-emitter, collector-to-base and base-to-emitter voltage of each device
group (cell common-emitter and cascode, driver common-emitter and cascode, references) over the
settled record. Where the gain expands so far that the lowest drive already gives 11 dBm, it runs
a drive 2 dB under the lowest, up to three times, so that two drives always bracket 11 dBm. The
bench then fits the behavioural model on the same records, runs it, and prints both sets of
figures and its CPU time.

The `envelope` bench runs the drive 3 dB over the 11 dBm drive twice from the same start, once
quiet and once with a 5 mA, 4 ps kick into cell 1's output at 3 ns, each 9.1 ns long at a fixed
0.25 ps step. The difference of the two records is the kick's response; its 45 GHz envelope in
each cell is fitted 1 to 6 ns after the kick, and the least decay rate over the cells, in dB/ns,
is its figure. The cells' beat against one another sums to zero at the pins, so no other bench
sees it. The environment variable
LARGE_RUNS sets how many of its ngspice runs go at once: one by default, two in `make check` and so
in CI, where the five corners run side by side, and four in `make` and the sweep targets.

Seven targets make the records that CI leaves out, because they take long or gate nothing:

| Target | Runs | Writes |
|---|---|---|
| `make model-sweeps` | the `large` bench at tt, slow_cold and slow_hot, then the model fitted there from 40 to 50 GHz in 1 GHz steps (bench/model_sweeps.tcl) | build/sweeps/model_sweep_CORNER.csv and model_curve_CORNER.csv, with logs |
| `make saturation` | the extracted transistors at tt and slow_hot, twelve drives at 45 GHz from 3 dB under to 13 dB over the 11 dBm drive (bench/saturation.tcl, configuration bench/sweeps.toml) | build/sweeps/saturation_CORNER.csv, with logs |
| `make loadpull` | the extracted transistors at tt and slow_hot into seven loads around 100 ohm (100, 100 + j35, + j71, + j100, 100 - j71, 200 and 50 ohm), the four drives of `large` each (bench/loads.tcl) | build/sweeps/loads_pull.log and the table of each corner |
| `make stability` | the 11 dBm drive and the top drive of `large`, 20 ns each, into 100 ohm and 2:1 at four phases at tt and fast_cold, and into 100 ohm at the other corners, with the largest tone off the carrier's harmonics | build/sweeps/loads_vswr.log and loads_match.log |
| `make load-stress` | the 11 dBm drive of `large` into 100 ohm and 2:1 and 3:1 at four phases, 7 ns each, at fast_cold, with the cascodes' peak VCE (bench/loads.tcl, about 26 min of CPU) | build/sweeps/loads_stress.log and the table |
| `make envelope` | the `envelope` bench's kicked pair into 100 ohm, 2:1 at four phases (200, 80 + j60, 50, 80 - j60 ohm), 3:1 at four phases (300, 60 + j80, 33.3, 60 - j80 ohm) and 100 + j100 ohm, at the +3 dB drive at every corner and at the 0 and +5 dB drives as well at ENVELOPE_CORNER (fast_cold), 70 pairs of about 8 min of CPU each (bench/envelope.tcl) | build/sweeps/envelope.log and the table of each corner |
| `make plots` | `sparam` and `wakeup` at tt, then doc/plots.tcl on those runs and build/sweeps | the PNG plots of the datasheet in doc/ |

SWEEP_CORNERS, SATURATION_CORNERS, LOADPULL_CORNERS, VSWR_CORNERS, MATCH_CORNERS, STRESS_CORNERS and
ENVELOPE_CORNERS select the
corners. Each sweep prints the CPU time of its
runs, and a refused or failed drive is printed as such and makes the target fail. The results are
recorded in doc/sweeps.rst.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every bench, with the PDK's OSDI models |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models for ngspice |
| Tcl 8.6 with tcllib | measurement scripts, the model fit and their tcltest cases |
| GNU time | the CPU time of each ngspice run of `large` and the sweeps |
| OpenVAF | compiles the Verilog-A model for ngspice (`large` and `model_wakeup` compile it in their run folders) |
| gnuplot with the pngcairo terminal | the datasheet plots (`make plots` only; Debian's gnuplot-nox) |
| signoff | the project's sign-off: runs the benches at every corner and holds each figure to its row |
| Magic 8.3 and the PDK's device generators | the array layout, and extraction for LVS |
| KLayout 0.30 and its Python module | the PDK's npn13G2 PCells, DRC, doc/pa_array.png |
| Netgen | LVS |
| GNU make | the two commands above |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the open list below.

## Open items

signoff/pending lists every row of the specification that is not met yet and every part that is not
built yet, each with its reason. Rows keyed `slokara:spec:ROW` are read by signoff, which still runs
and prints them. Keys with no colon are the project's own list of cells, faults and runs still to
come. No release is cut while a row stands there.

## Run times

A `.ci/run` on a clean clone of commit b70a547 (../shared beside it, empty HOME, 8 cores, alone
on the machine, `/usr/bin/time -v`) passed in 18 min 52 s of wall time and used 7804 s, 130 min,
of CPU (7745 s user, 60 s system). The runs of commits badfa47 and 1403949 passed in 22 min 40 s
and 28 min 59 s with 123 and 120 min of CPU, beside runs of `make envelope`. The run of commit
a1a1796 took 20 min 31 s and 141 min of CPU; that of commit 4d4be05 took 28 min 10 s and 195 min.
The run of commit 108555f, which changed only documents, passed the same way on another machine
of the same kind (8 cores, nothing else run beside it) in 21 min 24 s and 8914 s, 149 min, of CPU
(8845 s user, 69 s system); its `large` printed 16.5 to 19.0 min a corner and its `envelope`
10.9 and 11.0 min, so every bench ran slower, and the cause has not been traced.
CPU of the two large-signal benches a corner in the run of commit b70a547, as the benches print
it (cpu_min, two runs at a time, five corners side by side):

| Corner | tt | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| `large` | 15.0 min | 15.2 min | 13.7 min | 15.6 min | 16.5 min |
| `envelope` | 10.1 min | | | | 9.9 min |

`large` printed 25 to 31 min a corner in the run of commit 3a57d07, for the same drives and
record lengths; the difference has not been traced. The device stress adds 69 kept nets to each record (about 45 MB of ASCII raw file a
drive, 10 s to read). The rest of the CPU is `kick` (about 7 min a corner), 155 runs each of
`sparam` and `ports`, the short benches, the tests and the array's DRC, LVS and extraction.

`large` with the device stress and the bracket of 11 dBm was held against the former bench on the
circuit of commit a1a1796 at tt, with `signoff sim` outside CI: OP1dB above 15.5824 dBm,
compression -1.0934 dB, PAE 10.8737% and model agreement 0.0119 dB, the former bench's figures
to every printed digit, because the drives are the same and only the kept nets differ. No extra
drive ran at any corner of the CI run, because every grid already brackets 11 dBm (the lowest
drive at fast_hot gives 10.88 dBm). The bracket itself is shown by the tests of tests/large.test
on a fake simulator whose lowest drives give more than 11 dBm.

The cheaper `large` was held against the former bench on the same circuit at tt: OP1dB above
15.582 against 15.571 dBm, compression -1.093 against -1.079 dB, PAE 10.874 against 10.880%,
model agreement 0.0119 against 0.0122 dB (doc/failures.rst, Cost of the large-signal runs,
attempt 5). At slow_hot the former bench was run on the former circuit only (CI run of commit
3a10025: 14.074 dBm, -1.398 dB, 9.240%, 0.1061 dB), against 14.079 dBm, -1.405 dB, 9.242% and
0.1059 dB now.
