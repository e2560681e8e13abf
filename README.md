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
simulations. The `model` and `model_wakeup` benches fit its band-pass gain, AM-AM law with gain
expansion, supply current and wake-up to the extracted amplifier at each corner, and the `model`
bench compares its output power with the transistors' at the drive that gives 11 dBm.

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
| Small-signal gain at 45 GHz | at least 11 dB | 22.21 dB | 13.73 dB (slow_hot) | A |
| The same, thirty mismatch seeds | at least 11 dB | | 13.14 dB (slow_hot) | A |
| OP1dB | at least 11 dBm | above 15.57 dBm | above 14.08 dBm (slow_cold) | A |
| OP1dB, driven to saturation | at least 11 dBm | 17.20 dBm | 14.24 dBm (slow_hot) | D |
| Compression at 11 dBm out | at most 1 dB | -1.15 dB | -0.41 dB (slow_cold) | A |
| PAE at 11 dBm out | at least 10% (tt) | 10.77% | | A |
| Quiescent supply power | at most 130 mW (tt) | 52.3 mW | | A |
| Spread of the port resistances | at most 8% | 0.59% | 1.07% (fast_cold) | A |
| The same, thirty mismatch seeds | at most 8% | | 7.22% (slow_hot) | A |
| Supply current, powered down | at most 20 uA | 0.15 nA | 12.1 nA (fast_hot) | A |
| Wake-up, every cell current within 3% | at most 100 ns | 34.72 ns | 36.99 ns (slow_hot) | A |
| Least mu, differential, 1 to 100 GHz | above 1 | 1.0303 | 1.0273 (fast_cold) | A |
| Least mu, common mode (project) | above 1 | 1.0082 | 1.0074 (slow_hot) | A |
| Decay of kicked internal modes (project) | at least 40 dB | 70.3 dB | 69.3 dB (fast_cold) | A |
| Model against transistors at the 11 dBm drive | at most 1 dB | 0.013 dB | 0.091 dB (slow_hot) | A |
| Model Psat (stretch) | at least 17 dBm (tt) | 18.02 dBm | | A |
| Model peak PAE (stretch) | at least 18% (tt) | 22.34% | | A |
| Model wake-up (project) | at most 100 ns | 34.71 ns | 36.97 ns (slow_hot) | A |

The sources are the runs of the datasheet: A is `.ci/run` on a clean clone of commit 7e0e624
(101 min 53 s of wall time on 8 cores, 740 min of CPU); D is `make saturation`. The `model` figures
of run A agree to the printed digit with the `model` runs by hand that the datasheet's parameter
table comes from.
The circuits and the drawing have not changed since commit 320e9fb.

In run A the tcltest cases passed (134 of 134), and signoff/pa_array.toml and signoff/slokara.toml
both ended in SIGNOFF PASS, with every planted fault caught (one in the layout, three entries in
the circuits).

The cells are biased deep in class AB, so the gain rises with drive before it compresses (by
1.7 dB at tt and slow_hot, `make saturation`), and the compression at 11 dBm is negative. The `large` bench stops 3 dB over the drive that its
small-signal gain puts at 11 dBm, where the gain at every corner is still within 1 dB of its
small-signal value, so its OP1dB is a lower bound (it prints op1db_lower_bound = 1). Driven to
saturation (`make saturation`, doc/sweeps.rst), the extracted amplifier reaches OP1dB of
17.20 dBm at tt and 14.24 dBm at slow_hot.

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

`.ci/run` on commit 7e0e624 took 101 min 53 s of wall time on 8 cores and 740 min of CPU; the
run on commit 0a8a5ca, before the model, took 64 min 55 s and 500 min. Nearly all of it is `large`, whose eight drives a corner run as
parallel one-thread ngspice runs: 56 min of CPU and 11 min of wall time at tt on a quiet machine
(`signoff sim` on commit f792384), the top drive near 18 min. The `model` bench adds four drives a
corner, 39 min of CPU at tt (`signoff sim` by hand before commit 77166c8, on a loaded machine), the
deepest near 20 min. With both at every corner CI misses its 30 min aim by far. `kick` takes 4.5 min a corner, and every other bench
seconds. `make saturation` took 135.5 min of CPU at slow_hot and 159.5 min at tt (shared with CI),
and the model sweep itself about one minute a corner.
