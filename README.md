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
| IREF | in | 100 uA sourced into the pin; about 0.92 V when running at tt, shunted to GND in power-down |

## Results

### Whole amplifier, extracted array (CI)

From `.ci/run` on a clean clone of commit 0a8a5ca (64 min 55 s wall, 500 min CPU), with pa_array
extracted and circuit/array_returns and circuit/array_feeds beside it: worst over the five corners
gain 13.73 dB and 13.14 dB over thirty seeds (slow_hot), OP1dB above 14.08 dBm (15.57 dBm at tt),
compression -0.41 dB worst, PAE 10.77% at tt, quiescent power 52.3 mW, port spread 1.07% and
7.22% over thirty seeds, power-down 12.1 nA, wake-up 36.99 ns, mu 1.0273, mu_cm 1.0074, kick decay
69.3 dB. signoff/slokara.toml ends SIGNOFF OPEN with model_agreement alone open. The tables below
are older runs on the schematic and the earlier drawing.

### Whole amplifier, schematic

Figures from the `signoff run` of `.ci/run` on a clean clone of commit 00c1052, in which
signoff/slokara.toml simulates the schematic of every block, the drawn array included (see below
for why). The worst corner is the worst of tt, slow_cold, slow_hot, fast_hot and fast_cold, and the
mismatch rows take the worst of thirty fixed seeds at each corner.

| Figure | Limit | tt | Worst corner |
|---|---|---|---|
| Output 1 dB compression point | at least 11 dBm | above 15.34 dBm | above 13.81 dBm (slow_hot) |
| Small-signal gain | at least 11 dB | 25.59 dB | 18.12 dB (slow_hot) |
| The same, thirty mismatch seeds | at least 11 dB | | 17.70 dB (slow_hot) |
| Compression at 11 dBm output | at most 1 dB | -0.38 dB | 0.004 dB (slow_cold) |
| PAE at 11 dBm output | at least 10% (tt) | 10.96% | |
| Quiescent supply power | at most 130 mW (tt) | 52.3 mW | |
| Spread of the port resistances | at most 8% | 0.79% | 0.87% (slow_cold) |
| The same, thirty mismatch seeds | at most 8% | | 7.71% (slow_hot, seed 27) |
| Supply current, powered down | at most 20 uA | 0.15 nA | 12.1 nA (fast_hot) |
| Wake-up, to 3% of every collector current | at most 100 ns | 34.7 ns | 37.0 ns (slow_hot) |
| Least mu, differential, 1 to 100 GHz | above 1 | 1.026 | 1.024 (fast_cold) |
| Least mu, common mode, 1 to 100 GHz | above 1 (project) | 1.008 | 1.007 (slow_hot) |
| Decay of kicked internal modes in 10 ns | at least 40 dB (project) | 75.4 dB | 71.7 dB (slow_cold) |
| Input reflection, differential, 45 GHz | | -41.9 dB | -11.3 dB (fast_cold) |
| Model against transistors at the 11 dBm drive | at most 1 dB | not built | |

In that run `large` refused two drives at fast_hot and one at fast_cold, because their output still
moved 0.054 to 0.056 dB between the windows 5 ns apart (the limit is 0.05 dB), so the OP1dB and
compression rows had no value at those two corners and the run ended in SIGNOFF FAIL. Since then the
five highest drives of the grid run 20 ns, where the three highest did. With that change the whole
`large` bench was run again by hand at both corners (`signoff sim` of commit f039a45, schematic):
OP1dB above 17.57 dBm and compression -1.40 dB at fast_hot, above 14.68 dBm and -0.21 dB at
fast_cold, every record passing the 0.05 dB and 1% test. The whole `.ci/run` was not repeated after
the change.

The cells are biased deep in class AB, so the gain rises by up to 2 dB before it compresses and
the compression at 11 dBm is negative. At every corner the gain was still within 1 dB of its
small-signal value at the highest drive of the bench, so the OP1dB figures are lower bounds (the
bench prints op1db_lower_bound = 1).

These schematic figures are optimistic, because the schematics of the drawn blocks no longer carry
wire-load estimates (the kit's LVS refuses them) and the interstage is tuned to the extracted cells.
The gain at slow_hot, for example, is 18.1 dB here and 15.3 dB on the extracted array.

### Whole amplifier on the extracted array

On the extracted array the `large` bench needs more than twice the CPU of the schematic (103.5 min
at tt against 47.5 min, from `signoff sim` by hand), which would take a whole run past the time CI
allows, so CI simulates the schematic and these figures come from `signoff sim` runs by hand with
pa_array extracted (capacitance only) and its strap returns in place, on commit 606900f except where
a row says otherwise.

| Figure | Limit | Extracted, worst corner |
|---|---|---|
| Small-signal gain | at least 11 dB | 15.29 dB (slow_hot); 24.29 dB at tt |
| The same, thirty mismatch seeds | at least 11 dB | 14.67 dB (slow_hot) |
| Spread of the port resistances, thirty seeds | at most 8% | 7.71% (slow_hot); 6.24% at tt |
| Least mu, differential and common mode | above 1 | 1.0234 (fast_cold), 1.0074 (slow_hot) |
| Decay of kicked internal modes | at least 40 dB (project) | 26.7 dB (fast_cold), missed |
| OP1dB, compression and PAE at tt | 11 dBm, 1 dB, 10% | above 15.73 dBm, -1.24 dB, 10.46% (the drawing of commit f5827cb, before the bypass damping, with the interstage of 606900f) |
| Port spread of the array alone | at most 8% | 0.71% (slow_cold), signoff/pa_array.toml |

The kick at fast_cold leaves a difference mode of the cells at 71 GHz that decays with a time
constant of 3.3 ns, where the schematic decays by 73.4 dB. It is listed in signoff/pending with the
next step.

## Commands

`make` runs every bench of the amplifier at the typical corner, one `signoff sim` a bench, and
prints each row's figure. `make check` runs the tcltest cases of the measurement scripts and
`signoff run` on each configuration in signoff/, then prints the open items. CI (`.ci/run`) installs
what it needs and runs `make check`.

Other targets: `make blocks` runs the block characterisation decks in bench/blocks at the typical
corner, `make test` runs the tcltest cases alone, and `make layout` draws the four-cell array into
build/gds/pa_array.gds from layout/pa_array.tcl. `make crossings` runs the block decks and
the short benches at the four crossings of the ranges, which CI leaves out, and writes their
output to build/crossings (doc/corner_crossings.rst).

The `large` bench (bench/large.tcl) first runs a small-signal analysis that sets its grid, and
then runs its eight drives as separate one-thread ngspice runs, all eight at once. The `model` bench
(bench/model.tcl) runs its four drives the same way. The environment variable LARGE_RUNS sets fewer
on a shared machine (`LARGE_RUNS=2 make`).

Three targets make the records that CI leaves out, because they take an hour or more of CPU:

| Target | Runs | Writes |
|---|---|---|
| `make model-sweeps` | the `model` bench at tt, slow_cold and slow_hot, then the fitted model from 40 to 50 GHz in 1 GHz steps (bench/model_sweeps.tcl) | build/sweeps/model_sweep_CORNER.csv and model_curve_CORNER.csv, with logs |
| `make saturation` | the extracted transistors at tt and slow_hot, thirteen drives at 45 GHz from 20 dB under to 13 dB over the 11 dBm drive (bench/saturation.tcl, configuration bench/sweeps.toml) | build/sweeps/saturation_CORNER.csv, with logs |
| `make plots` | `sparam` and `wakeup` at tt, then doc/plots.tcl on those runs and build/sweeps | the PNG plots of the datasheet in doc/ |

SWEEP_CORNERS and SATURATION_CORNERS select the corners. Each sweep prints the CPU time of its
runs, and a refused or failed drive is printed as such and makes the target fail. The results are
recorded in doc/sweeps.rst.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every bench, with the PDK's OSDI models |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models for ngspice |
| Tcl 8.6 with tcllib | measurement scripts, the model fit and their tcltest cases |
| OpenVAF | compiles the Verilog-A model for ngspice (the `model` benches compile it in their run folders) |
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

The CI run on commit 00c1052 took 44 min 7 s of wall time on 8 cores and 321 min of CPU. Nearly all
of it is the `large` bench, whose eight drives a corner run as parallel one-thread ngspice runs
(about 47 min of CPU at tt on the schematic, more at fast_hot), and the `kick` bench (1.5 to 2.5 min
a corner). The 30 min aim is missed, because each cell side is now sixteen devices and the amplifier
holds 188 npn13G2. Each other bench takes seconds a corner. On the extracted array `large` took 103.5 min of CPU at tt, which is why CI simulates
the array's schematic.
