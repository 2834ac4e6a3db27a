# Spidr

Spidr is a second-order, 1-bit, discrete-time switched-capacitor delta-sigma
modulator in SKY130 (sky130A) for the precision A/D channel of a mixed-signal
chip. It samples at 2.048 MHz with an oversampling ratio of 128, so the signal
band is 8 kHz, and takes a 1.2 Vpp differential input through a 1 kOhm source.
Both integrators use fully differential folded-cascode OTAs with no Miller
capacitor and switched-capacitor common-mode feedback, so the loop filter keeps
its supply rejection up to the sampling rate. The loop uses Boser-Wooley scaling
with both integrator gains at 0.5.

```
             VREFP VREFN                VREFP VREFN
                 |   |                      |   |
 INP --1k--+  +--DAC-+--------+         +--DAC-+-------+        +-------------+
           +->| int1          |--OUT1-->| int2         |-OUT2-->| quant       |--BS-->
 INN --1k--+  | Cs 2p, Cint 4p|         | Cs .5p, Ci 1p|        | StrongARM,  |
              | ota1 + cmfb1  |         | ota2 + cmfb2 |        | SR latch,   |
              +---------------+         +--------------+        | DFF         |
                  ^      ^                  ^      ^            +------+------+
                  |      |                  |      |                   | Y, YB
 CLK ----> clkgen: P1 P1D P2 P2D, PC, DAC gating (P2D and Y) <---------+
 IBIAS --> bias: cascoded mirrors, self-biased cascode loop, start-up -> VBP VCP VCN VBN VCMI
```

The OTA input pairs are pfet_01v8_lvt devices at an input common mode VCMI of
about 0.45 V, which the bias block makes from a replica of the pair and its tail,
so that the tail keeps its headroom at 1.7 V and -40 C. Every switch that passes
a mid-rail level is an lvt transmission gate, and the switches at VCMI are NMOS.

## Results

The first integrator (int1), the second integrator (int2) and the quantizer
(quant) are drawn by `layout/int1.tcl`, `layout/int2.tcl` and
`layout/quant.tcl`, which share their drawing procedures through
`layout/cells.tcl`. Each passes KLayout and Magic DRC with no error and an LVS
match in its own configuration (42,747, 24,378 and 4,597 um2), and the
pictures are in `doc/img/`. Every configuration simulates each drawn block on
its merged netlist: Magic's extraction (capacitance only) with each group of
parallel fingers written as one device of the summed width. The clock
generator and the bias block are not drawn yet and run as schematics with
junction areas and estimated wire loads. The figures below come from
`CI=true bash .ci/run` on a fresh clone of commit 23c861e (2026-12-25).
`signoff/int1.toml`, `signoff/int2.toml` and `signoff/quant.toml` ended in
SIGNOFF PASS, and `signoff/spidr.toml` in SIGNOFF OPEN, with every row met
but the transistor SNDR row, which is out of reach in `signoff run` (below),
and with the listed miss of one planted fault. signoff's own table labels
every row of `signoff/spidr.toml` "on the schematic", the drawn blocks'
rows included; the netlist column below is the one each bench ran. Rows of
`ota1_psrr` run at tt only, over 30 mismatch samples. The phase margins are
read on loops rebuilt from the leaf cells on the schematic, because the
loops cannot be broken inside the drawn integrators. Model figures are
estimates: the model's parameters come from block simulations of the drawn
blocks and the schematic leaves at each corner.

| Figure | Limit | Netlist | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| SNDR, -6 dBFS, 8 kHz (dB) | at least 78 | model | 80.1 | 81.0 | 79.9 | 78.9 | `model` |
| SNDR with the model's noise off (dB) | | model | 84.3 | 84.6 | 84.3 | 85.3 | `model` |
| Least OTA1 gain over integrator 1's range at -6 dBFS (dB) | at least 60 (project row) | model on extracted int1 | 66.2 | 68.1 | 60.9 | 62.4 | `model` |
| Least OTA2 gain over integrator 2's range at -6 dBFS (dB) | at least 60 (project row) | model on extracted int2 | 66.8 | 68.5 | 65.8 | 64.0 | `model` |
| Model against transistors, worst of -0.5, 0, +0.5 FS (% FS) | at most 0.2 | extracted blocks and model | 0.0396 | 0.0198 | 0.0396 | 0.0396 | `agree` |
| OTA1 DC gain (dB) | at least 60 | extracted int1 | 69.6 | 71.3 | 69.9 | 67.2 | `ota1_ac` |
| OTA2 DC gain in int2, gates static (dB) | at least 54 | extracted int2 | 68.2 | 69.8 | 68.6 | 65.7 | `int2_gain` |
| Integrator 1 settling to 0.1% (ns) | at most 220 | extracted blocks | 109.6 | 105.4 | 130.7 | 108.4 | `int1_step` |
| OTA1 supply rejection, DC to 100 kHz, worst of 30 (dB) | at least 50 | extracted int1 | 66.6 | | | | `ota1_psrr` |
| OTA1 supply rejection at 1 MHz, worst of 30 (dB) | at least 40 (stretch) | extracted int1 | 61.2 | | | | `ota1_psrr` |
| DC input +0.25 FS, weighted-mean error (% FS) | at most 1 | extracted blocks | 0.0099 | 0.0099 | 0.0099 | 0.0099 | `mod_dc` |
| Wrong decisions in `mod_dc` | 0 (project row) | extracted blocks | 0 | 0 | 0 | 0 | `mod_dc` |
| Analog supply power (mW) | at most 1.5, tt | extracted blocks | 0.601 | | | | `mod_dc` |
| int1 output common mode from VCM, 10 cycles after RSTN rises at power-up (mV) | within 25 (project row) | extracted blocks | -0.46 | -0.51 | -1.56 | -1.30 | `powerup` |
| int2 output common mode from VCM, 10 cycles after RSTN rises at power-up (mV) | within 25 (project row) | extracted blocks | 3.46 | 8.93 | -0.06 | -1.79 | `powerup` |
| int1 output common mode from VCM, settled, 50 cycles after (mV) | within 25 (project row) | extracted blocks | -0.47 | -0.50 | -1.53 | -1.31 | `powerup` |
| int2 output common mode from VCM, settled, 50 cycles after (mV) | within 25 (project row) | extracted blocks | 3.58 | 8.97 | -0.06 | -1.60 | `powerup` |
| Integrator 1 phase margin (deg) | at least 60 | schematic copies | 82.7 | 85.0 | 84.0 | 81.8 | `ota1_ac` |
| CMFB 1 phase margin (deg) | at least 45 | schematic copies | 81.9 | 83.7 | 83.3 | 81.8 | `ota1_ac` |
| Integrator 2 phase margin (deg) | at least 60 | schematic copies | 70.2 | 71.3 | 71.9 | 69.1 | `ota2_ac` |
| CMFB 2 phase margin (deg) | at least 45 | schematic copies | 75.5 | 74.1 | 75.6 | 76.3 | `ota2_ac` |
| Bias start-up after a 10 us ramp (us) | at most 20 | schematic | 9.15 | 9.76 | 9.00 | 9.09 | `bias_start` |
| int1 gate, worst Ron over 0.5 to 1.3 V (Ohm) | at most 1000 (project row) | schematic | 379 | 836 | 560 | 285 | `switch_ron` |
| Non-overlap gap (ns) | 3 to 10 (project row) | schematic | 4.77 | 6.88 | 6.89 | 3.59 | `clkgen_tran` |
| Y settled ahead of P2D (ns) | at least 100 (project row) | extracted quant | 216.3 | 211.4 | 204.0 | 219.3 | `quant_tran` |
| Decision at 1 mV (ns) | at most 5 | extracted quant | 1.58 | 2.56 | 1.99 | 1.23 | `quant_tran` |

| Decimator figure | Limit | Result | Bench |
|---|---|---|---|
| codes that differ from the model's sinc3 | 0 | 0 | `sinc3_tb` (Icarus) |
| unknown outputs after reset | 0 | 0 | `sinc3_tb` |
| routing violations, sky130_fd_sc_hd | 0 | 0 | `sinc3_flow` (OpenROAD) |
| worst setup slack, slow and fast, 5% derate (ns) | at least 0 | 144.8 | `sinc3_flow` |
| worst hold slack, slow and fast, 5% derate (ns) | at least 0 | 0.21 | `sinc3_flow` |

The SNDR row is met at every corner. It took a redesign of OTA1: the first
drawn amplifier read 71 dB, held back by the 1/f noise of its NMOS folding
sinks and by a noise factor near 13, because its input pair ran in strong
inversion. The folding and CMFB sinks are 4 um long, and a 1 pF differential
load limits the noise bandwidth (design notes). A review then found OTA1's
gain down to 50.7 dB at ss_hot at the edge of the range that integrator 1's
state covers at -6 dBFS, and int1's output common mode settling 30 to 73 mV
from VCM. The sinks now copy a VBN reference of their own length (4 um), VCN
is lower and VCP higher, the NMOS cascodes are 90 um wide, and the input pair
is 80/1 um a side (it was 80/0.5 um): the least gain in range reads 60.9 dB or
more at every corner, and both integrators' output common mode sits within
9 mV of VCM from power-up. The longer pair costs gm and adds gate
capacitance: the model's OTA1 noise at tt rose from 15.7 to 18.0 uV and
int1's virtual-ground parasitic from 268 to 464 fF (design notes, loop-filter
margins). With int2 and quant drawn as well, the SNDR reads 78.9 to 81.0 dB,
its least at ff_hot, 0.9 dB above the limit and short of the 80 dB aim at
ss_hot and ff_hot. RSTN must stay low for 20 us after the supplies are up
(ports, below), which `powerup` holds at every corner.

Drawing int2 moved its output common mode 30 mV above the schematic's, until
OTA2's schematic carried its drawn finger counts and its sinks were widened
from 30 to 32.4 um. The first drawn quant had 7 mV of built-in offset from
0.5 fF of coupling onto one latch node; with dummies between every finger and
its twin nets wired alike it reads about 0.35 mV, and its decision at 1 mV
takes 1.2 to 2.6 ns against 0.34 to 0.73 ns on the schematic (design notes).

The transistor SNDR row (`mod_sine`) is out of reach in `signoff run`: with
the solver settings that keep every decision right it is one transient of
73 to 111 minutes on one core, and three recorded attempts found nothing
cheaper, so the row stands in `signoff/pending` with its best figure. `make
spectrum` runs it on the final circuit of each landing that changes a block
of the loop. On commit 35815be (int1, int2 and quant extracted, tt,
2026-12-25), whose circuits the commit of the CI run below keeps, it read
83.31 dB against 81.35 dB for the ideal loop on the same stimulus, with no
wrong decision in 4160, in 88 minutes of wall time on one core of a shared
machine. Its run on cf0d439, with int1 alone drawn, read 84.69 dB. The
datasheet plots its spectrum beside the model's.

The input range is read from the model's SNDR against input level at every
corner (datasheet, input range). The peak reads 82.3 to 82.9 dB at -3 or
-2 dBFS, the dynamic range 83.7 to 84.8 dB, and the maximum input, the
highest level that still holds 78 dB, is -1 dBFS at every corner, with
0.2 dB to spare at tt (`signoff sim` of the model at the four corners on
commit 12bb126). Above it the loop itself overloads, as the ideal loop
does. The transistor bench `overload` holds the input at +1.0 FS through
the reset release and the first 52 cycles and then steps it to +0.25 FS:
the weighted mean from 64 cycles after the step reads 0.0099% FS from 0.25
at tt and ss_hot with no wrong decision, in about 8 minutes a corner on one
core (`signoff sim` on commit 4d9de1c). Its two project rows hold tt and
ss_hot only, for CI's budget, and no CI run holds them yet.

The last CI run recorded here, of commit 23c861e (`CI=true bash .ci/run` on
a fresh clone with an empty HOME), exited 0 after 27 min 6 s of wall time on
8 cores and 139.0 core-minutes of CPU time, with `make spectrum` (one core)
and the schematic runs of the design notes (three jobs at nice 19) beside
it. `make setup` and `make test` took 30 s, `make layout` 10 s,
`signoff/int1.toml` 36 s, `signoff/int2.toml` 5 s, `signoff/quant.toml`
89 s and `signoff/spidr.toml` 1455 s (spec stage 1202 s, fault stage
253 s). Each `agree` corner took 15.6 to 17.5 minutes, each `mod_dc` 5.0 to
5.7 minutes and each `powerup` about 2 minutes. On a 2-core machine the same
work is estimated at about 70 minutes, its core-minutes shared over two
cores; the machine's speed moves by 15 to 20% from run to run. The planted
noise slip took the model to 72.5 to 74.4 dB at every corner and was caught;
the DAC swap and the 21-bit decimator were caught; the open Cint1 unit and
the quantizer's latch finger on the wrong gate failed LVS in their blocks'
configurations. Every other open item is listed with its reason in
`signoff/pending`, which CI prints. The same command on commit 667acf9, which
holds the amplifier rows' topology once in `layout/cells.tcl` (every GDS the
same shape for shape) and changes documents, gave the same figures and
verdict in 39 min 14 s and 164.0 core-minutes, with `make schematic` (seven
jobs) and `make spectrum` sharing the machine (set-up and tests 40 s, layout
17 s, `signoff/int1.toml` 58 s, `signoff/int2.toml` 12 s,
`signoff/quant.toml` 174 s, `signoff/spidr.toml` 2050 s with its spec stage
at 1781 s and fault stage at 269 s).
On commit 68f91fd, the last of this work to change anything but documents,
with nothing else running, it gave the same figures and verdict in 25 min 24 s
and 136.7 core-minutes (set-up and tests 26 s, layout 11 s,
`signoff/int1.toml` 32 s, `signoff/int2.toml` 6 s, `signoff/quant.toml` 92 s,
`signoff/spidr.toml` 1357 s).

The datasheet, [doc/datasheet.md](doc/datasheet.md), holds every row at every
corner (the drawn blocks' rows on both their extracted and their schematic
netlists), the layouts and their areas, the model's parameters and the
curves.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| INP, INN | in | AVDD | differential input, common mode at VCM, 1 kOhm source each; maximum input -1 dBFS (1.07 Vpp differential), the highest level at which the model holds 78 dB at every corner (datasheet, input range) |
| VREFP, VREFN | in | AVDD | DAC references, 1.2 V and 0.6 V, full scale 0.6 V differential |
| VCM | in | AVDD | 0.9 V common mode for the input and the CMFB |
| IBIAS | in | AVDD | 10 uA reference current sunk by the IP |
| CLK | in | DVDD | 2.048 MHz, 50% duty |
| RSTN | in | DVDD | active low, clears both integrators and holds Y low; must stay low, with CLK running, for at least 20 us after AVDD and DVDD reach their final value, while the bias and the CMFB settle |
| BS | out | DVDD | bitstream, 1 for positive full scale |
| AVDD, AVSS | supply | | 1.7 to 1.9 V, OTAs, CMFB and bias |
| DVDD, DVSS | supply | | 1.7 to 1.9 V, clock generator, switch drivers and quantizer |

## Running it

The project needs `signoff`, the sign-off command of this design flow, with
ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its
flow scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, GNU make,
and Python 3. The
Makefile installs the Python packages (numpy, scipy, pytest, matplotlib) into
`build/venv`. On a fresh machine:

```
make modulator    # the modulator at typical: bitstream mean, power, then the model's SNDR
make test         # the measurement code against signals with known answers
```

`make layout` draws int1, int2 and quant into `build/layout/` with Magic and
writes each one's merged netlist, for example `build/layout/int1_merged.spice`
(Magic's extraction with each group of parallel fingers as one device), on
which every configuration signs the block off. Every target that simulates
builds them first.
`make modulator` runs `mod_dc` and the model at typical (about 6 minutes on
two cores). `make spectrum` runs `mod_sine`, 4165 clock cycles with the drawn
blocks extracted, and prints its SNDR, decision errors and run time (73 to 111 minutes
on one core). `make bench BENCH=ota1_ac` runs one bench at typical, `make
crossings` runs each block's shortest bench at the crossed corners, `make
psrr300` runs the supply rejection bench with 300 mismatch samples, `make
schematic` runs the drawn blocks' rows on their schematics for comparison with the
drawn blocks, `make datasheet` writes the datasheet's tables and curves from the
run folders that `doc/runs.toml` names (after `make signoff`, `make
schematic` and `make spectrum`), and `make signoff` runs the sign-off of the
modulator. CI runs `.ci/run`, which
signs off `signoff/int1.toml`, `signoff/int2.toml`, `signoff/quant.toml` and
then `signoff/spidr.toml`, each with every
core, and prints the time of each stage.

Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the open list in `signoff/pending`.

## Contents

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a file, hand-written SPICE, `spidr.sp` the top level |
| `layout/` | Magic scripts that draw int1, int2 and quant with their shared procedures (`cells.tcl`), the finger merge of the extracted netlists with the configuration that extracts them, and the script that renders their pictures |
| `benches/` | ngspice testbenches and their post-processing scripts |
| `spidr/` | measurement code: weighted mean, settling time, SNDR, ideal loop |
| `model/` | the behavioural model: loop equations, block simulations at a corner, comparator offset, reference sinc3 |
| `rtl/` | the sinc3 decimator in SystemVerilog |
| `flow/` | the OpenROAD flow settings of the decimator, run by `benches/sinc3_flow.py` |
| `tests/` | pytest cases of the measurement code and planted faults |
| `signoff/` | sign-off configuration, locked limits and the open list |
| `doc/` | datasheet, design review table, design notes, and the pictures in `doc/img/` (the layout by `layout/png.py`, the curves by `doc/plots.py`); the datasheet's tables are written by `doc/table.py` from the runs named in `doc/runs.toml` |
