# fieldsense-tiles

A library of laygo2 templates and grids for SkyWater SKY130 and IHP SG13G2, and with it a pulse-width readout
channel for extended-gate pH pixels and a four-pixel column, signed off in both kits.

## Set-up

The project needs Magic, Netgen, KLayout, ngspice and `signoff` on the PATH, Python 3.11 with venv, and the
process kits under `$PDK_ROOT` (sky130A and ihp-sg13g2). Two commands set it up:

```
make        # builds every netlist and layout of both kits into build/, creating .venv on first use
make test   # runs the unit tests, the guard-ring check, signoff run on both configurations, and the matching and hand checks
```

With 4 cores or more, `make test` runs the two signoff runs side by side, each on half of the cores.

`signoff run signoff/channel_sky130.toml` and `signoff run signoff/channel_sg13g2.toml` are the sign-off. Only a
last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`; `make test` accepts it and stops on `FAIL` or `ERROR`. CI runs `.ci/run`, which installs what it
uses, calls `make test` and prints `signoff/pending`.

An unset `PDK_ROOT`, a missing layout tool or a generator output that cannot be read stops the build with one
`error:` line that names the cause.

laygo2 0.6.9 declares no dependencies but imports numpy, PyYAML and matplotlib at start, so pyproject.toml installs
them beside it.

## Layout

| folder | contents |
|---|---|
| fieldsense/ | kit modules (tech/), device abstracts, the laygo2 canvas, primitives (mirror, pair, ring, resistor and capacitor arrays, transmission gate), test cells, topology, library unit sizing, checks, study post steps |
| fieldsense/channel/ | the channel's blocks, one module a block, and its hand analysis |
| netlists/ | kit-neutral SPICE of each cell, written by `make netlists` from fieldsense/cells.py |
| benches/ | ngspice decks with a title line, as signoff reads them: the channel benches' short forms, the Monte Carlo rows, the sizing tests' decks and the studies; benches/full/ holds the channel benches' full forms |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design notes, layout notes and the design review |
| tests/ | pytest; cases/ holds our own test inputs, faults/ the planted faults |

Each cell's layout and its kit netlist come from one description: the primitive that draws the layout also writes
the kit-neutral netlist, `make` refuses to build when netlists/ differs from it, and the kit netlist that LVS reads
is written from netlists/.

## Matching

Our own rows hold the 30-sample Monte Carlo of `mirror_1to20` (benches/mirror_mc.sp) and `res_ratio`
(benches/res_mc.sp) to the mismatch budget. After signoff, `make check-matching` compares each measured sigma in
its report with the hand figure of fieldsense/sizing.py, and the channel's `mc_slope` with the root sum of squares
of the mismatch budget, and prints `MATCHING FAIL` where they differ by more than a factor of 2 either way, or in
sign.

## Hand analysis

`python -m fieldsense.channel.hand_analysis --kit <kit>` prints the channel's hand analysis: ratios, the bandgap
core, every unit, the currents over temperature, the mismatch budget, the area and the cost of a conversion. The
reference module and the V-I converter take every size from it. `make check-hand` runs the `ref_dc` and `vi_dc`
benches on the schematics at tt, reads the transfer, temperature and supply benches' tt runs from the signoff run
before it, and prints `HAND FAIL` where VBG, Ims, Ios, Isen, Icp, the slope of Icp or of the transfer, or the Vc
swing differs from the hand figure by more than a factor of 2 either way, or in sign. The same holds for the shift
of Tpw at 0.8 V over temperature and for the slope's change over supply, each worked by hand from the bench's own
VBG at the point where VBG moves more: Tpw moves by -0.8/0.6 % FS per % of VBG, and the slope goes as 1/VBG. The
supply comparison is a listed miss, printed with its verdict but not failing the run, because the mirrors and the
V-I converter follow VDD as well as VBG.

## Channel benches

Six benches run on the schematic of `pwm_channel`, read by the specification's rows. `transfer` converts Vsen at
seven points from 0.5 to 1.1 V and prints the least-squares slope, the INL, the supply current and the start delay;
it prints nothing where GEOUT is high in reset or a pulse does not start within 5 us of the SW fall. `comparator`
gives the delay from Vc crossing Vr to the GEOUT fall. `supply` gives the change of the two-point slope at 2.7 and
3.6 V against 3.3 V, `temperature` the shift of the width at 0.8 V at -40 and 125 C against 27 C, `startup` the
first conversion's error after a 100 us supply ramp from Vc at 0 V and at VDD, and `mc` the two-point slope of one
mismatch sample, which signoff draws 30 times at tt. `comparator_step` is a study of the comparator alone at 1 mV
overdrive.

CI runs the short form of each bench. `transfer` and `startup` simulate each conversion only over its own window,
from the SW fall that starts the reset sequence to 10 us after the pulse, and `comparator` only the discharge that
ends a pulse. `mc` and `supply` take the two-point slope from the currents and the capacitance on VC, which the bench
holds at the middle of each conversion's swing. `temperature` takes full scale from 0.8 and 1.1 V. The full forms
in benches/full/ are the benches as they stood before, and `make characterise` runs them outside CI at every corner,
with the Monte Carlo's 30 samples; the datasheets and the design notes take their figures from that run.
tests/test_channel_benches.py runs every form on an ideal stand-in.

## Studies

The studies are [[bench]] entries of the signoff configurations that no [[spec]] row reads, so CI never runs
them. `signoff sim signoff/channel_<kit>.toml mirror_cost --corner tt --at tmax=2u` times a 4 ms transient of the
extracted mirror, and `signoff sim signoff/channel_<kit>.toml mirror_vcasc --corner ss_cold` finds its cascode bias
window. `signoff sim signoff/channel_<kit>.toml tgate_ron --corner ff_hot` gives the switch's on-resistance and
leakage. doc/design.rst gives their figures.

Three studies take the reference module alone, on its schematic, with
`signoff sim signoff/channel_<kit>.toml BENCH --schematic --corner CORNER`. `ref_dc` gives VBG, VR, the output
currents and the supply current, with VBG and Ims over -40 to 125 C and over 2.7 to 3.6 V. `ref_startup` gives the
time to settle from a 100 us supply ramp and from a 0 V start, and whether the core leaves its zero-current and
high-current states. `ref_loop` gives the loop gain, crossing and phase margin of the core loop and the response to a
supply step. tests/test_reference_benches.py runs them on ideal stand-ins.

Three more take the reference module and the V-I converter together, on their schematics, with
`signoff sim signoff/channel_<kit>.toml BENCH --schematic --corner CORNER`. `vi_dc` gives the charge current over
Vsen 0.5 to 1.1 V with its slope and INL, the forcing error and the follower's headroom. `vi_loop` gives the loop gain,
crossing and phase margin of the V-I loop at both ends of the range, and the step response of the closed loop.
`mirror_window` gives the range of output voltage over which the Ims sink and the charge mirror hold their current
to 0.1 %. A figure that a bench cannot measure is left out rather than printed as a number.
tests/test_vi_benches.py runs the three decks on ideal stand-ins whose figures are worked by hand.

