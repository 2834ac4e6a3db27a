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

Figures from the `signoff run signoff/spidr.toml` of `CI=true bash .ci/run`
on a fresh clone of commit 0271c5e (2026-12-23), on the
schematic (transistor level, with junction areas and estimated wire loads), with
nominal devices unless a sample count is given. The supply rejection medians
were read from that run's per-sample values, and the rows of `mod_sine` and
`ota1_psrr` run at tt only. The modulator rows are from the whole circuit running in
ngspice. The mean, settling time and SNDR are computed from the simulated
waveforms by the code in `spidr/`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| DC input +0.25 FS, weighted-mean error (% FS) | at most 1 | 0.0099 | 0.0297 | 0.0099 | 0.0099 | `mod_dc` |
| Analog supply power (mW) | at most 1.5, tt | 0.574 | 0.539 | 0.543 | 0.610 | `mod_dc` |
| SNDR, -6 dBFS, 8 kHz band, 4096 cycles (dB) | at least 78, tt | 84.5 | | | | `mod_sine` |
| Ideal loop, same stimulus (dB) | printed | 81.4 | | | | `mod_sine` |
| OTA1 DC gain (dB) | at least 60 | 69.8 | 70.7 | 69.7 | 68.5 | `ota1_ac` |
| Integrator 1 phase margin, worst of P1 and P2 (deg) | at least 60 | 83.0 | 90.5 | 86.4 | 81.3 | `ota1_ac` |
| CMFB 1 phase margin, worst of P1 and P2 (deg) | at least 45 | 82.2 | 82.6 | 83.9 | 81.1 | `ota1_ac` |
| Integrator 2 phase margin (deg) | at least 60 | 76.3 | 77.3 | 77.3 | 75.9 | `ota2_ac` |
| CMFB 2 phase margin (deg) | at least 45 | 74.5 | 75.2 | 74.8 | 73.7 | `ota2_ac` |
| Least Vds - Vdsat over the OTA1 devices, integrating phase (mV) | printed | 81.9 | 69.7 | 93.3 | 87.2 | `ota1_ac` |
| Integrator 1 settling to 0.1% of a full-scale step (ns) | at most 220 | 73.0 | 72.2 | 88.2 | 70.9 | `int1_step` |
| OTA1 supply rejection, DC to 100 kHz, worst of 30 samples (dB) | at least 50, tt | 62.1 (median 71.3) | | | | `ota1_psrr` |
| OTA1 supply rejection at 1 MHz, worst of 30 samples (dB) | at least 40 (stretch), tt | 48.3 (median 58.5) | | | | `ota1_psrr` |
| OTA1 supply rejection at 2.051 MHz, worst of 30 samples (dB) | printed | 46.5 (median 56.3) | | | | `ota1_psrr` |
| Bias start-up after a 10 us supply ramp (us) | at most 20 | 9.03 | 9.68 | 9.05 | 9.11 | `bias_start` |

Rows not built yet (the behavioural model and its SNDR and agreement rows, the
sinc3 decimator, the drawn first integrator) are listed with their reasons in
`signoff/pending`, which CI prints.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| INP, INN | in | AVDD | differential input, common mode at VCM, 1 kOhm source each |
| VREFP, VREFN | in | AVDD | DAC references, 1.2 V and 0.6 V, full scale 0.6 V differential |
| VCM | in | AVDD | 0.9 V common mode for the input and the CMFB |
| IBIAS | in | AVDD | 10 uA reference current sunk by the IP |
| CLK | in | DVDD | 2.048 MHz, 50% duty |
| RSTN | in | DVDD | active low, clears both integrators and holds Y low |
| BS | out | DVDD | bitstream, 1 for positive full scale |
| AVDD, AVSS | supply | | 1.7 to 1.9 V, OTAs, CMFB and bias |
| DVDD, DVSS | supply | | 1.7 to 1.9 V, clock generator, switch drivers and quantizer |

## Running it

The project needs `signoff`, the sign-off command of this design flow, with
ngspice and the sky130A PDK under `$PDK_ROOT`, GNU make, and Python 3. The
Makefile installs the Python packages (numpy, scipy, pytest, matplotlib) into
`build/venv`. On a fresh machine:

```
make modulator    # the modulator at typical: bitstream mean, power, then SNDR
make test         # the measurement code against signals with known answers
```

`make modulator` runs `mod_dc` (about 3 minutes) and `mod_sine` (4096 clock
cycles, about 50 minutes on one core). `make bench BENCH=ota1_ac` runs one
bench at typical, and `make signoff` runs the whole sign-off, which is what CI
does through `.ci/run`.

Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the open list in `signoff/pending`.

## Contents

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a file, hand-written SPICE, `spidr.sp` the top level |
| `benches/` | ngspice testbenches and their post-processing scripts |
| `spidr/` | measurement code: weighted mean, settling time, SNDR, ideal loop |
| `tests/` | pytest cases of the measurement code and planted faults |
| `signoff/` | sign-off configuration, locked limits and the open list |
| `doc/` | design review table and design notes |
