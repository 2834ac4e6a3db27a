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
match in its own configuration (48,795, 24,378 and 4,597 um2), and the
pictures are in `doc/img/`. Every configuration simulates each drawn block on
its merged netlist: Magic's extraction (capacitance only) with each group of
parallel fingers written as one device of the summed width. The clock
generator and the bias block are not drawn yet and run as schematics with
junction areas and estimated wire loads. The figures below come from
`CI=true bash .ci/run` on a fresh clone of commit 33ac890 (2026-12-25).
`signoff/int1.toml`, `signoff/int2.toml` and `signoff/quant.toml` ended in
SIGNOFF PASS, and `signoff/spidr.toml` in SIGNOFF OPEN, with every row met
but the transistor SNDR row, which is out of reach in `signoff run` (below),
and with the listed miss of one planted fault. signoff's own table labels
every row of `signoff/spidr.toml` "on the schematic", because the clock
generator and the bias block have no layout yet; the netlist column below is
the one each bench ran. Rows with 30 samples run at tt only. The phase
margins are read on loops rebuilt from the leaf cells on the schematic,
because the loops cannot be broken inside the drawn integrators. Model
figures are estimates: the model's parameters come from block simulations of
the drawn blocks and the schematic leaves at each corner.

| Figure | Limit | Netlist | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| SNDR, -6 dBFS, 8 kHz (dB) | at least 78; 80, project row | model | 81.0 | 80.8 | 80.9 | 80.9 | `model` |
| Least OTA1 gain over integrator 1's range at -6 dBFS (dB) | at least 60 (project row) | model on extracted int1 | 71.2 | 73.1 | 65.1 | 67.9 | `model` |
| Least OTA2 gain over integrator 2's range at -6 dBFS (dB) | at least 60 (project row) | model on extracted int2 | 66.8 | 68.6 | 65.7 | 64.1 | `model` |
| Model against transistors, worst of -0.5, 0, +0.5 FS (% FS) | at most 0.2 | extracted blocks and model | 0.0198 | 0.0396 | 0.0396 | 0.0396 | `agree` |
| OTA1 DC gain (dB) | at least 60 | extracted int1 | 74.7 | 75.8 | 74.8 | 72.8 | `ota1_ac` |
| OTA2 DC gain in int2, gates static (dB) | at least 54 | extracted int2 | 68.2 | 69.8 | 68.6 | 65.7 | `int2_gain` |
| Integrator 1 settling to 0.1% (ns) | at most 220 | extracted blocks | 140.3 | 137.3 | 176.1 | 134.7 | `int1_step` |
| OTA1 supply rejection, DC to 100 kHz, worst of 30 (dB) | at least 50 | extracted int1 | 64.9 |  |  |  | `ota1_psrr` |
| OTA1 supply rejection at 1 MHz, worst of 30 (dB) | at least 40 (stretch) | extracted int1 | 56.8 |  |  |  | `ota1_psrr` |
| DC input +0.25 FS, weighted-mean error (% FS) | at most 1 | extracted blocks | 0.0099 | 0.0099 | 0.0099 | 0.0099 | `mod_dc` |
| Wrong decisions in `mod_dc` | 0 (project row) | extracted blocks | 0 | 0 | 0 | 0 | `mod_dc` |
| +0.25 FS after +1.0 FS, weighted-mean error (% FS) | at most 1, tt and ss_hot (project row) | extracted blocks | 0.0099 |  | 0.0099 |  | `overload` |
| Wrong decisions in `overload` | 0, tt and ss_hot (project row) | extracted blocks | 0 |  | 0 |  | `overload` |
| Analog supply power (mW) | at most 1.5, tt | extracted blocks | 0.519 |  |  |  | `mod_dc` |
| int1 output common mode from VCM, 10 cycles after RSTN rises at power-up (mV) | within 25 (project row) | extracted blocks | -2.11 | -5.30 | -0.14 | -0.90 | `powerup` |
| int2 output common mode from VCM, 10 cycles after RSTN rises at power-up (mV) | within 25 (project row) | extracted blocks | 4.25 | 6.59 | 1.46 | 3.40 | `powerup` |
| int1 output common mode from VCM, settled, 50 cycles after (mV) | within 25 (project row) | extracted blocks | -1.91 | -5.23 | -0.01 | -0.74 | `powerup` |
| int2 output common mode from VCM, settled, 50 cycles after (mV) | within 25 (project row) | extracted blocks | 4.44 | 6.64 | 1.50 | 3.62 | `powerup` |
| int1 output common mode from VCM under mismatch, worst of 30 (mV) | within 25 (project row) | extracted blocks | -18.51 |  |  |  | `cm_mismatch` |
| int2 output common mode from VCM under mismatch, worst of 30 (mV) | within 25 (project row) | extracted blocks | 17.74 |  |  |  | `cm_mismatch` |
| Integrator 1 phase margin (deg) | at least 60 | schematic copies | 76.5 | 78.9 | 78.7 | 74.7 | `ota1_ac` |
| CMFB 1 phase margin (deg) | at least 45 | schematic copies | 84.8 | 84.7 | 84.8 | 85.6 | `ota1_ac` |
| Integrator 2 phase margin (deg) | at least 60 | schematic copies | 70.2 | 71.3 | 71.9 | 69.1 | `ota2_ac` |
| CMFB 2 phase margin (deg) | at least 45 | schematic copies | 73.1 | 71.2 | 72.7 | 74.1 | `ota2_ac` |
| Bias start-up after a 10 us ramp (us) | at most 20 | schematic | 9.15 | 9.76 | 9.00 | 9.09 | `bias_start` |
| int1 gate, worst Ron over 0.5 to 1.3 V (Ohm) | at most 1000 (project row) | schematic | 379 | 836 | 560 | 285 | `switch_ron` |
| Non-overlap gap (ns) | 3 to 10 (project row) | schematic | 4.77 | 6.88 | 6.89 | 3.59 | `clkgen_tran` |
| Y settled ahead of P2D (ns) | at least 100 (project row) | extracted quant | 216.3 | 211.4 | 204.0 | 219.3 | `quant_tran` |
| Decision at 1 mV (ns) | at most 5 | extracted quant | 1.57 | 2.56 | 1.99 | 1.23 | `quant_tran` |

The model's SNDR holds the 80 dB design target at every corner (project row
`sndr_aim`), with 0.84 dB to spare at its least, ss_cold. Its in-band input
noise reads 14.2, 11.9, 14.5 and 16.3 uV at tt, ss_cold, ss_hot and ff_hot
(OTA1 10.0 to 13.6 uV of it), against 22.1 uV at ff_hot before this design,
and the Schreier figure of merit at the corner of least SNDR is 152.7 dB
(80.84 dB in 8 kHz at the 0.519 mW of AVDD power at tt). The folding and CMFB
sinks of OTA1 went from L = 4 to 8 um, which cuts their 1/f noise to a third;
the cascode branch carries a quarter of the tail, 25 uA, which cuts the
loads' and sinks' share of the noise and 0.08 mW of power; and a 1.5 pF
differential load narrows OTA1's noise bandwidth. Integrator 1 settles in
134.7 to 176.1 ns, the least OTA1 gain over its range reads 65.1 dB or more,
and the drawn int1 grew to 48,795 um2 (design notes, loop filter at 80 dB).
OTA1 is not chopped. The 84 dB stretch row is not reached: with its noise
terms off the model reads 84.7 to 85.2 dB, the quantization limit of this
loop at -6 dBFS.

Each integrator's settled output common mode holds 25 mV under the kit's
mismatch at each of 30 samples at tt (`cm_mismatch`: the DC balance of each
CMFB with an ideal loop on its control, then 16 cycles of the switched CMFB
from there, so each sample carries its own charge injection). The worst
samples read -18.5 mV on int1 and +17.7 mV on int2. OTA2's CMFB share now
carries a third of its sink current (it carried a fifth, and one sample read
27.7 mV), and OTA1's carries 23 of 80 uA at L = 8 um. The CMFB's correction
per cycle is Cr/(Cr + Cc), 31% on int1 and 27% on int2, whatever the gate
load on the control (3.6 pF on OTA1, 0.61 pF on OTA2; design notes, output
common mode under mismatch).

The input range is read from the model's SNDR against input level at every
corner (datasheet, input range). The peak reads 82.9 to 83.9 dB at -4 to
-2 dBFS, the dynamic range 84.4 to 86.8 dB, and the maximum input, the
highest level that still holds 78 dB, is -1 dBFS at every corner. Above it
the loop itself overloads, as the ideal loop does. The transistor bench
`overload` holds the input at +1.0 FS from the operating point through the
reset release to cycle 52 and then steps it to +0.25 FS: the weighted mean
from 64 cycles after the step reads 0.0099% FS from 0.25 at tt and ss_hot,
with no wrong decision. Its two project rows hold tt and ss_hot only, for
CI's budget.

The transistor SNDR row (`mod_sine`) is out of reach in `signoff run`: with
the solver settings that keep every decision right it is one transient of
73 to 131 minutes on one core, and three recorded attempts found nothing
cheaper, so the row stands in `signoff/pending` with its best figure. `make
spectrum` runs it on the final circuit of each landing that changes a block
of the loop. On the circuits of commit 14092cf, which the commit of the CI
run keeps (int1, int2 and quant extracted, tt, 2026-12-25), it read
88.46 dB against 81.35 dB for the ideal loop on the same stimulus,
with no wrong decision in 4160, in 131 minutes of wall time on
one core of this machine while CI ran beside it. The datasheet plots its
spectrum beside the model's.

The last CI run recorded here, of commit 70ab760 (`CI=true bash .ci/run` on
a fresh clone with the lock beside it, 8 cores, nothing else of the session
running), exited 0 after 44 min 23 s of wall time and 256.9 core-minutes of
CPU time: `make setup` and `make test` 60 s, `make layout` 17 s,
`signoff/int1.toml` 47 s, `signoff/int2.toml` 9 s, `signoff/quant.toml`
149 s and `signoff/spidr.toml` 2381 s (spec stage 1969 s, fault stage 412 s).
The lock compared equal in all four configurations. That run misses CI's
budget of 200 core-minutes, and on a 2-core machine its core-minutes give
about 128 minutes, past the hard limit of 120. The run of 00b1abf, with the
same circuits and benches on a fresh clone with an empty HOME but no lock
beside it (so the lock check was not applicable), took 35 min 44 s and 197.5
core-minutes (set-up and tests 52 s, layout 15 s, int1 44 s, int2 8 s, quant
132 s, spidr 1892 s). The two runs wrote byte-equal `values.csv` files in all
four configurations, and every bench of `signoff/spidr.toml` took longer in
the second (the benches' times sum to 5729 s against 4231 s). `powerup` at tt
run alone afterwards took 180 s, against 167 s and 206 s inside the two runs,
so the difference points to the machine's speed, not to the work. Commits since
70ab760 change documents only. `doc/table.py`, given the folders of the run
of 00b1abf as run A, wrote every line of run A, the model table and the input
range table as the datasheet holds them; run A is the run of 33ac890, whose
commit the tables name and which changes no circuit since. The run of d59e134
took 35 min 32 s and 191.3 core-minutes. The run of 33ac890 took 45 min
32 s and 242.5 core-minutes with `make spectrum` on one core beside it for
its first 27 minutes, and a first run of 76ff163 took 47 min 53 s and 272.0
core-minutes on the same shared machine. Since that first run the two OTA1
faults aim at the SNDR row at typical (one model run each, not four), and
`quant_tran` runs once, in quant's own configuration, which holds its rows.
This machine is slower than the one of the earlier landings: `mod_dc` at tt
on the circuits before this work took 7 min 18 s here alone, against 5.0 to
5.7 minutes a corner inside their CI runs, and the new design costs 10% more
a transient. The planted noise slip took the model to 74.2 dB at tt and was
caught (73.2 to 75.1 dB at the four corners in the first run); the DAC swap
and the 21-bit decimator were caught; the open Cint1 unit and the
quantizer's latch finger on the wrong gate failed LVS in their blocks'
configurations; the load slip read 81.2 dB at tt and stays a listed miss.
Every other open item is listed with its reason in `signoff/pending`, which
CI prints.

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
`make modulator` runs `mod_dc` and the model at typical (about 9 minutes on
two cores). `make spectrum` runs `mod_sine`, 4165 clock cycles with the drawn
blocks extracted, and prints its SNDR, decision errors and run time (73 to 131 minutes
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
