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

### Whole amplifier, schematic

Figures from the `signoff run` of `.ci/run` on a clean clone of commit CICOMMIT, in which
signoff/slokara.toml simulates the schematic of every block, the drawn array included (see below
for why). The worst corner is the worst of tt, slow_cold, slow_hot, fast_hot and fast_cold, and the
mismatch rows take the worst of thirty fixed seeds at each corner.

CITABLE

The cells are biased deep in class AB, so the gain rises by up to 2 dB before it compresses and
the compression at 11 dBm is negative. At every corner the gain was still within 1 dB of its
small-signal value at the highest drive of the bench, so the OP1dB figures are lower bounds (the
bench prints op1db_lower_bound = 1).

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
then runs its eight drives as separate one-thread ngspice runs, all eight at once. The environment
variable LARGE_RUNS sets fewer on a shared machine (`LARGE_RUNS=2 make`).

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every bench, with the PDK's OSDI models |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models for ngspice |
| Tcl 8.6 with tcllib | measurement scripts and their tcltest cases |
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

The CI run on commit dd0250d took 31 min 32 s of wall time on 8 cores and 136 min of CPU, just over
the 30 min aim. Nearly all of it was the `large` bench, which then ran eight transients of the whole
amplifier at each corner on one core: 26.3 min at tt, 22.1 min at slow_cold, 27.6 min at slow_hot,
31.3 min at fast_hot and 27.9 min at fast_cold. The drives near saturation take 4 to 6 min each,
because the relative tolerance must stay at 1e-4 (doc/failures.rst). Each other bench takes 2 to
4 s at tt (`sparam` 2 s, `quiescent` 3 s, `ports` 2 s, `powerdown` 4 s, `wakeup` 4 s, from one
`signoff sim` each).

Its drives now run in parallel. With two runs at a time on a shared machine,
`signoff sim` of `large` took 16.1 min of wall time and 29.1 min of CPU at tt, against 28.2 min for
the former one-session bench on the same machine, and 23.7 min of wall time and 47 min of CPU at
fast_hot.
