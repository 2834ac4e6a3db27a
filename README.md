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

The first integrator (int1) is drawn by `layout/int1.tcl` and passes KLayout
and Magic DRC with no error and an LVS match (42,747 um2). Its picture is
`doc/img/int1_layout.png`. Both configurations simulate int1 on its merged
netlist: Magic's extraction (capacitance only) with each group of parallel
fingers written as one device of the summed width, which the design notes hold
against Magic's own netlist at every corner. The figures below come from
`CI=true bash .ci/run` on a fresh clone of commit 851dc73 (2026-12-25), whose
circuits are those of cf0d439, and whose configurations ran every bench with
that int1 and the other blocks as schematics with junction areas and
estimated wire loads. `signoff/int1.toml` ended in SIGNOFF PASS, and
`signoff/spidr.toml` in SIGNOFF OPEN, with every row met but the transistor
SNDR row, which is out of reach in `signoff run` (below), and with the listed
miss of one planted fault. signoff's own table labels every row of
`signoff/spidr.toml` "on the schematic", int1's rows included; the netlist
column below is the one each bench ran. Rows of `ota1_psrr` run at tt only,
over 30 mismatch samples. The phase margins are read on loops rebuilt from
the leaf cells on the schematic, because the loops cannot be broken inside
the drawn int1. Model figures are estimates: the model's parameters come from
block simulations of the drawn int1 and the schematic leaves at each corner.

| Figure | Limit | Netlist | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| SNDR, -6 dBFS, 8 kHz (dB) | at least 78 | model | 80.2 | 80.6 | 79.3 | 79.3 | `model` |
| SNDR with the model's noise off (dB) | | model | 84.2 | 85.7 | 85.4 | 84.0 | `model` |
| Least OTA1 gain over integrator 1's range at -6 dBFS (dB) | at least 60 (project row) | model on merged int1 | 66.0 | 68.2 | 61.3 | 62.5 | `model` |
| Least OTA2 gain over integrator 2's range at -6 dBFS (dB) | at least 60 (project row) | model on schematic int2 | 67.5 | 69.5 | 66.7 | 64.8 | `model` |
| Model against transistors, worst of -0.5, 0, +0.5 FS (% FS) | at most 0.2 | merged int1 and model | 0.0396 | 0.0198 | 0.0198 | 0.0396 | `agree` |
| OTA1 DC gain (dB) | at least 60 | merged int1 | 69.6 | 71.3 | 69.9 | 67.2 | `ota1_ac` |
| Integrator 1 settling to 0.1% (ns) | at most 220 | merged int1 | 109.5 | 105.3 | 130.6 | 108.2 | `int1_step` |
| OTA1 supply rejection, DC to 100 kHz, worst of 30 (dB) | at least 50 | merged int1 | 66.6 | | | | `ota1_psrr` |
| OTA1 supply rejection at 1 MHz, worst of 30 (dB) | at least 40 (stretch) | merged int1 | 61.2 | | | | `ota1_psrr` |
| DC input +0.25 FS, weighted-mean error (% FS) | at most 1 | merged int1 | 0.0099 | 0.0099 | 0.0099 | 0.0099 | `mod_dc` |
| Wrong decisions in `mod_dc` | 0 (project row) | merged int1 | 0 | 0 | 0 | 0 | `mod_dc` |
| Analog supply power (mW) | at most 1.5, tt | merged int1 | 0.594 | | | | `mod_dc` |
| int1 output common mode from VCM, 10 cycles after RSTN rises at power-up (mV) | within 25 (project row) | merged int1 | 0.41 | 0.77 | -0.25 | -0.55 | `powerup` |
| int2 output common mode from VCM, 10 cycles after RSTN rises at power-up (mV) | within 25 (project row) | schematic int2 | -3.00 | -6.42 | -3.12 | -0.89 | `powerup` |
| int1 output common mode from VCM, settled, 50 cycles after (mV) | within 25 (project row) | merged int1 | 0.41 | 0.77 | -0.21 | -0.53 | `powerup` |
| int2 output common mode from VCM, settled, 50 cycles after (mV) | within 25 (project row) | schematic int2 | -2.92 | -6.37 | -3.10 | -0.80 | `powerup` |
| Integrator 1 phase margin (deg) | at least 60 | schematic copies | 82.7 | 85.0 | 84.0 | 81.8 | `ota1_ac` |
| CMFB 1 phase margin (deg) | at least 45 | schematic copies | 81.9 | 83.7 | 83.3 | 81.8 | `ota1_ac` |
| Integrator 2 phase margin (deg) | at least 60 | schematic | 70.2 | 71.2 | 72.0 | 69.3 | `ota2_ac` |
| CMFB 2 phase margin (deg) | at least 45 | schematic | 76.2 | 75.0 | 76.1 | 76.8 | `ota2_ac` |
| Bias start-up after a 10 us ramp (us) | at most 20 | schematic | 9.15 | 9.76 | 9.00 | 9.09 | `bias_start` |
| int1 gate, worst Ron over 0.5 to 1.3 V (Ohm) | at most 1000 (project row) | schematic | 379 | 836 | 560 | 285 | `switch_ron` |
| Non-overlap gap (ns) | 3 to 10 (project row) | schematic | 4.77 | 6.88 | 6.89 | 3.59 | `clkgen_tran` |
| Y settled ahead of P2D (ns) | at least 100 (project row) | schematic | 221.5 | 217.9 | 211.4 | 223.7 | `quant_tran` |
| Decision at 1 mV (ns) | at most 5 (project row) | schematic | 0.56 | 0.89 | 0.75 | 0.44 | `quant_tran` |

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
is 80/1 um a side (it was 80/0.5 um): the least gain in range reads 61.3 dB or
more at every corner, and both integrators' output common mode sits within
7 mV of VCM from power-up. The longer pair costs gm and adds gate
capacitance: the model's OTA1 noise at tt rose from 15.7 to 18.0 uV and
int1's virtual-ground parasitic from 268 to 464 fF, so the SNDR reads 79.3 dB
at ss_hot and ff_hot, 1.3 dB above the limit and short of the 80 dB aim
(design notes, loop-filter margins). RSTN must stay low for 20 us after the
supplies are up (ports, below), which `powerup` holds at every corner.

The transistor SNDR row (`mod_sine`) is out of reach in `signoff run`: with
the solver settings that keep every decision right it is one transient of
73 to 111 minutes on one core, and three recorded attempts found nothing
cheaper, so the row stands in `signoff/pending` with its best figure. `make
spectrum` runs it on the final circuit of each landing that changes a block
of the loop. On commit cf0d439 (the merged int1, tt, 2026-12-25) it read
84.69 dB against 81.35 dB for the ideal loop on the same stimulus, with no
wrong decision in 4160, in 73 minutes of wall time on one core beside the CI
run below. The datasheet plots its spectrum beside the model's.

The last CI run recorded here, of commit 851dc73 (`CI=true bash .ci/run` on
a fresh clone with an empty HOME), exited 0 after 24 min 16 s of wall time on
8 cores and 123.8 core-minutes of CPU time, with `make spectrum` (one core)
and a run of int1 on Magic's own netlist (two jobs at nice 19) beside it.
`make setup` and `make test` took 27 s, `make layout` 5 s,
`signoff/int1.toml` 34 s and `signoff/spidr.toml` 1390 s (spec stage 1138 s,
fault stage 252 s). Each `agree` corner took 16 to 18 minutes, each `mod_dc`
5.3 to 6.0 minutes and each `powerup` 2.1 to 2.4 minutes. On a 2-core
machine the same work is estimated at about 65 minutes, its core-minutes
shared over two cores; the machine's speed moves by 15 to 20% from run to
run. The planted noise slip took the model to 72.3 to 74.5 dB at every
corner and was caught; the DAC swap and the 21-bit decimator were caught;
the open Cint1 unit failed LVS in `signoff/int1.toml`. Every other open item
is listed with its reason in `signoff/pending`, which CI prints. The same
command on commit ac6a0e2, which changes only documents and pending reasons,
gave the same figures and verdict in 24 min 59 s and 123.6 core-minutes
(set-up and tests 30 s, layout 6 s, `signoff/int1.toml` 41 s,
`signoff/spidr.toml` 1422 s with its spec stage at 1196 s and fault stage at
226 s), with layout work at nice 19 beside it.

The datasheet, [doc/datasheet.md](doc/datasheet.md), holds every row at every
corner (int1's rows on both its extracted and its schematic netlist), the
model's parameters and the curves.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| INP, INN | in | AVDD | differential input, common mode at VCM, 1 kOhm source each |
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

`make layout` draws the first integrator into `build/layout/int1.gds` with
Magic and writes its merged netlist, `build/layout/int1_merged.spice` (Magic's
extraction with each group of parallel fingers as one device), on which both
configurations sign int1 off. Every target that simulates builds it first.
`make modulator` runs `mod_dc` and the model at typical (about 6 minutes on
two cores). `make spectrum` runs `mod_sine`, 4165 clock cycles with the merged
int1, and prints its SNDR, decision errors and run time (73 to 111 minutes
on one core). `make bench BENCH=ota1_ac` runs one bench at typical, `make
crossings` runs each block's shortest bench at the crossed corners, `make
psrr300` runs the supply rejection bench with 300 mismatch samples, `make
schematic` runs int1's rows on its schematic for comparison with the drawn
block, `make datasheet` writes the datasheet's tables and curves from the
run folders that `doc/runs.toml` names (after `make signoff`, `make
schematic` and `make spectrum`), and `make signoff` runs the sign-off of the
modulator. CI runs `.ci/run`, which
signs off `signoff/int1.toml` and then `signoff/spidr.toml`, each with every
core, and prints the time of each stage.

Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the open list in `signoff/pending`.

## Contents

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a file, hand-written SPICE, `spidr.sp` the top level |
| `layout/` | Magic script that draws int1, the finger merge of its extracted netlist with the configuration that extracts it, and the script that renders its picture |
| `benches/` | ngspice testbenches and their post-processing scripts |
| `spidr/` | measurement code: weighted mean, settling time, SNDR, ideal loop |
| `model/` | the behavioural model: loop equations, block simulations at a corner, comparator offset, reference sinc3 |
| `rtl/` | the sinc3 decimator in SystemVerilog |
| `flow/` | the OpenROAD flow settings of the decimator, run by `benches/sinc3_flow.py` |
| `tests/` | pytest cases of the measurement code and planted faults |
| `signoff/` | sign-off configuration, locked limits and the open list |
| `doc/` | datasheet, design review table, design notes, and the pictures in `doc/img/` (the layout by `layout/png.py`, the curves by `doc/plots.py`); the datasheet's tables are written by `doc/table.py` from the runs named in `doc/runs.toml` |
