# Slokara

Slokara is a 45 GHz differential power amplifier hard macro on IHP SG13G2 (npn13G2 HBTs, HV MOS
switches) for the transmitter of a short-range multi-gigabit link. It delivers at least 11 dBm at
its output 1 dB compression point into 100 ohm differential from a 1.425 to 1.575 V supply over
-40 to 85 C, and pin EN powers it down between bursts.

An input transformer feeds a class-AB cascode driver, whose interstage transformer splits the
signal to four pseudo-differential class-AB cascode power cells. A fully symmetrical 8-way
transformer combiner adds the four cell outputs in series, with twin secondaries wound in opposite
directions and a floating dummy of the output line, so that every cell sees the same load of
about 70 ohm differential. The cells share one bias line made by four reference devices, one beside
each cell, and a current-mirror generator copies the host's 100 uA on IREF into it.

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
| IREF | in | 100 uA sourced into the pin; about 0.73 V when running, shunted to GND in power-down |

## Results at the typical corner

RESULTS_TABLE

## Commands

`make` runs every bench of the amplifier at the typical corner, one `signoff sim` a bench, and
prints each row's figure. `make check` runs the tcltest cases of the measurement scripts and
`signoff run` on each configuration in signoff/, then prints the open items. CI (`.ci/run`) installs
what it needs and runs `make check`.

Other targets: `make blocks` runs the block characterisation decks in bench/blocks at the typical
corner, and `make test` runs the tcltest cases alone.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every bench, with the PDK's OSDI models |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models for ngspice |
| Tcl 8.6 with tcllib | measurement scripts and their tcltest cases |
| signoff | the project's sign-off: runs the benches at every corner and holds each figure to its row |
| GNU make | the two commands above |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the open list below.

## Open items

signoff/pending lists every row of the specification that is not met yet and every part that is not
built yet, each with its reason. Rows keyed `slokara:spec:ROW` are read by signoff, which still runs
and prints them. Keys with no colon are the project's own list of cells, faults and runs still to
come. No release is cut while a row stands there.
