# Spidr datasheet

Spidr is a second-order, 1-bit, switched-capacitor delta-sigma modulator in
SKY130 for the precision A/D channel of a mixed-signal chip. It samples a
1.2 Vpp differential input at 2.048 MHz with an oversampling ratio of 128 and
delivers a bitstream. A sinc3 decimate-by-128 filter in SystemVerilog turns the
bitstream into 16-bit codes at 16 kS/s. Both integrators use fully
differential folded-cascode OTAs without a Miller capacitor and with
switched-capacitor common-mode feedback. The first integrator (int1), the
second integrator (int2) and the quantizer (quant) are drawn by
`layout/int1.tcl`, `layout/int2.tcl` and `layout/quant.tcl` and pass KLayout
and Magic DRC and LVS in their own configurations. Every figure below that
involves them gives the netlist it was simulated on: the extracted blocks
(Magic's extraction, capacitance only, with each group of parallel fingers
written as one device) or their schematics. The clock generator and the bias
block are not drawn yet and run as schematics.

| Block | Drawn by | Area (um2) | Devices, LVS | Configuration |
|---|---|---|---|---|
| int1: OTA1, CMFB1, switches, 24 capacitor units and 24 dummies, 4 load units | `layout/int1.tcl` | 48,795 | 180 fingers, 45 merged | `signoff/int1.toml` |
| int2: OTA2, CMFB2, switches, 6 capacitor units and 14 dummies | `layout/int2.tcl` | 24,378 | 108 fingers, 45 merged | `signoff/int2.toml` |
| quant: StrongARM, SR latch, DFF clock delay, DFF, BS buffer | `layout/quant.tcl` | 4,597 | 100 fingers, 70 merged | `signoff/quant.toml` |

![int1 layout](img/int1_layout.png)

*int1 as drawn by `layout/int1.tcl` (`make layout`), picture by
`layout/png.py`: OTA1 with its L = 8 um sink row at the bottom, CMFB1 with its
switches, the four units of the 1.5 pF output load below them, and the
common-centroid array of 24 capacitor units in a ring of 24 dummies.*

![int2 layout](img/int2_layout.png)

*int2 as drawn by `layout/int2.tcl`: OTA2, CMFB2 with the switches, and the
array of Cs2 and Cint2 units (i s i a side, P over N) in a ring of dummies.*

![quant layout](img/quant_layout.png)

*quant as drawn by `layout/quant.tcl`: from the top, the StrongARM with its
pairs in common centroid, the SR latch, output buffers and DFF clock delay,
then the DFF and the BS buffer.*

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| INP, INN | in | AVDD | differential input, common mode at VCM, 1 kOhm source each; maximum input -1 dBFS (1.07 Vpp differential), the highest level at which the model holds 78 dB at every corner (input range, below) |
| VREFP, VREFN | in | AVDD | DAC references, 1.2 V and 0.6 V, full scale 0.6 V differential |
| VCM | in | AVDD | 0.9 V common mode for the input and the CMFB |
| IBIAS | in | AVDD | 10 uA reference current sunk by the IP |
| CLK | in | DVDD | 2.048 MHz, 50% duty |
| RSTN | in | DVDD | active low, clears both integrators and holds Y low; must stay low, with CLK running, for at least 20 us after AVDD and DVDD reach their final value |
| BS | out | DVDD | bitstream, 1 for positive full scale; it changes after CLK rises and is taken on the falling CLK edge, as `sinc3` takes it |
| AVDD, AVSS | supply | | OTAs, CMFB and bias |
| DVDD, DVSS | supply | | clock generator, switch drivers and quantizer |

The decimator `sinc3` (`rtl/sinc3.sv`) has the ports below. It takes BS on the
falling CLK edge.

| Port | Direction | Function |
|---|---|---|
| clk | in | the modulator's CLK |
| rst_n | in | synchronous, active low |
| bs | in | the modulator's BS |
| code[15:0] | out | two's complement, +32767 at positive full scale, saturated |
| valid | out | high for one clock with each new code, every 128 clocks |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD, DVDD | 1.7 | 1.8 | 1.9 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock | | 2.048 | | MHz |
| Input, differential | -0.6 | | 0.6 | V |
| Input common mode | | 0.9 | | V |
| IBIAS | | 10 | | uA |
| Reset after the supplies are up, CLK running | 20 | | | us |

## Performance

Corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, RC high), ss_hot (1.7 V,
85 C, RC high) and ff_hot (1.9 V, 85 C, RC low). The table holds every row of
the specification and every row the project added, with the limit, the
netlist, the figure at each corner and the run that made it (A, B or C, named
under the table). A blank cell is a corner at which the row is not judged:
supply rejection runs at tt over 30 mismatch samples, and the power and the
transistor SNDR rows hold at tt. Each line is the worst figure at its corner.
The sinc3 rows have no analog corner. The table is written by `doc/table.py`
(`make datasheet`) from the run folders named in `doc/runs.toml`.

<!-- performance table: made by doc/table.py from the runs it names; do not edit by hand -->
| Figure | Limit | Netlist | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|---|
| SNDR, -6 dBFS, 8 kHz band (dB) | at least 78 | model, extracted blocks | 81.0 | 80.8 | 80.9 | 80.9 | A |
| | | model, schematic blocks | 80.9 | 82.0 | 81.3 | 80.5 | B |
| SNDR, stretch goal (dB) | at least 84 (stretch) | model, extracted blocks | 81.0 | 80.8 | 80.9 | 80.9 | A |
| | | model, schematic blocks | 80.9 | 82.0 | 81.3 | 80.5 | B |
| SNDR, -6 dBFS, the loop filter's design target (dB) | at least 80 | model, extracted blocks | 81.0 | 80.8 | 80.9 | 80.9 | A |
| | | model, schematic blocks | 80.9 | 82.0 | 81.3 | 80.5 | B |
| SNDR, -6 dBFS, at typical, aim of the OTA1 faults (dB) | at least 78, tt | model, extracted blocks | 81.0 |  |  |  | A |
| | | model, schematic blocks | 80.9 |  |  |  | B |
| SNDR, -6 dBFS, 4096 cycles, transistors (dB) | at least 78, tt | transistors, extracted blocks | 88.46 (0 wrong decisions) | | | | C |
| +0.25 FS DC, weighted-mean error (% FS) | at most 1 | transistors, extracted blocks | 0.0099 | 0.0099 | 0.0099 | 0.0099 | A |
| | | transistors, schematic blocks | 0.0099 | 0.0099 | 0.0099 | 0.0099 | B |
| +0.25 FS DC at typical, weighted-mean error (% FS) | at most 1, tt | transistors, extracted blocks | 0.0099 |  |  |  | A |
| | | transistors, schematic blocks | 0.0099 |  |  |  | B |
| Wrong decisions in the +0.25 FS DC run | at most 0 | transistors, extracted blocks | 0 | 0 | 0 | 0 | A |
| | | transistors, schematic blocks | 0 | 0 | 0 | 0 | B |
| +0.25 FS after 32 cycles at +1.0 FS, weighted-mean error (% FS) | at most 1, tt and ss_hot | transistors, extracted blocks | 0.0099 |  | 0.0099 |  | A |
| Wrong decisions in the overload run | at most 0, tt and ss_hot | transistors, extracted blocks | 0 |  | 0 |  | A |
| Model against transistors, worst of -0.5, 0, +0.5 FS (% FS) | at most 0.2 | transistors and model, extracted blocks | 0.0198 | 0.0396 | 0.0396 | 0.0396 | A |
| | | transistors and model, schematic blocks | 0.0198 | 0.0198 | 0.0198 | 0.0198 | B |
| Analog supply power (mW) | at most 1.5, tt | transistors, extracted blocks | 0.519 |  |  |  | A |
| | | transistors, schematic blocks | 0.519 |  |  |  | B |
| int1 output common mode from VCM, power-up, 10 cycles after RSTN rises (mV) | at least -25, at most 25 | transistors, extracted blocks | -2.109 | -5.297 | -0.1384 | -0.9044 | A |
| | | transistors, schematic blocks | -1.15 | -3.322 | 1.692 | 0.2865 | B |
| int2 output common mode from VCM, power-up, 10 cycles after RSTN rises (mV) | at least -25, at most 25 | transistors, extracted blocks | 4.252 | 6.589 | 1.456 | 3.398 | A |
| | | transistors, schematic blocks | 1.871 | 4.012 | -0.09605 | 1.856 | B |
| int1 output common mode from VCM, power-up, 50 cycles after RSTN rises (mV) | at least -25, at most 25 | transistors, extracted blocks | -1.906 | -5.232 | -0.01273 | -0.7405 | A |
| | | transistors, schematic blocks | -0.9887 | -3.395 | 1.972 | 0.5474 | B |
| int2 output common mode from VCM, power-up, 50 cycles after RSTN rises (mV) | at least -25, at most 25 | transistors, extracted blocks | 4.438 | 6.637 | 1.499 | 3.617 | A |
| | | transistors, schematic blocks | 1.863 | 3.96 | -0.0257 | 1.958 | B |
| int1 output common mode from VCM under mismatch, worst of 30 (mV) | at least -25, at most 25 | transistors, extracted blocks | -18.51 |  |  |  | A |
| int2 output common mode from VCM under mismatch, worst of 30 (mV) | at least -25, at most 25 | transistors, extracted blocks | 17.74 |  |  |  | A |
| OTA1 DC gain (dB) | at least 60 | extracted int1 | 74.7 | 75.8 | 74.8 | 72.8 | A |
| | | schematic int1 | 74.7 | 75.8 | 74.8 | 72.8 | B |
| OTA2 DC gain in int2, gates static (dB) | at least 54 | extracted int2 | 68.2 | 69.8 | 68.6 | 65.7 | A |
| | | schematic int2 | 68.2 | 69.8 | 68.6 | 65.7 | B |
| OTA1 least gain over int1's range at -6 dBFS (dB) | at least 60 | model, extracted blocks | 71.2 | 73.1 | 65.1 | 67.9 | A |
| | | model, schematic blocks | 71.3 | 73.0 | 65.1 | 68.0 | B |
| OTA2 least gain over int2's range at -6 dBFS (dB) | at least 60 | model, extracted blocks | 66.8 | 68.6 | 65.7 | 64.1 | A |
| | | model, schematic blocks | 66.9 | 68.6 | 65.7 | 64.2 | B |
| Integrator 1 settling to 0.1% (ns) | at most 220 | transistors, extracted blocks | 140.6 | 137.5 | 176.0 | 135.0 | A |
| | | transistors, schematic blocks | 130.4 | 130.0 | 164.5 | 123.0 | B |
| OTA1 supply rejection, DC to 100 kHz, worst of 30 (dB) | at least 50 | extracted int1 | 64.9 |  |  |  | A |
| | | schematic int1 | 75.7 |  |  |  | B |
| OTA1 supply rejection at 1 MHz, worst of 30 (dB) | at least 40 (stretch) | extracted int1 | 56.8 |  |  |  | A |
| | | schematic int1 | 59.4 |  |  |  | B |
| Integrator 1 phase margin (deg) | at least 60 | schematic copies of the integrators' cells | 76.5 | 78.9 | 78.7 | 74.7 | A |
| CMFB 1 phase margin (deg) | at least 45 | schematic copies of the integrators' cells | 84.8 | 84.7 | 84.8 | 85.6 | A |
| Integrator 2 phase margin (deg) | at least 60 | schematic copies of the integrators' cells | 70.2 | 71.3 | 71.9 | 69.1 | A |
| CMFB 2 phase margin (deg) | at least 45 | schematic copies of the integrators' cells | 73.1 | 71.2 | 72.7 | 74.1 | A |
| Bias start-up after a 10 us ramp (us) | at most 20 | schematic | 9.15 | 9.76 | 9 | 9.09 | A |
| int1 gate, worst Ron over 0.5 to 1.3 V (Ohm) | at most 1000 | schematic | 379 | 836 | 560 | 285 | A |
| Non-overlap gap (ns) | at least 3, at most 10 | schematic | 4.77 | 6.88 | 6.89 | 3.59 | A |
| Least lag of P1D, P2D (ns) | at least 2 | schematic | 3.02 | 4.4 | 4.48 | 2.27 | A |
| Largest lag of P1D, P2D (ns) | at most 5 | schematic | 3.06 | 4.41 | 4.51 | 2.33 | A |
| Cycles with both DAC gates of one side on | at most 0 | schematic | 0 | 0 | 0 | 0 | A |
| Y settled ahead of P2D (ns) | at least 100 | extracted quant | 216.3 | 211.4 | 204.0 | 219.3 | A |
| | | schematic quant | 221.6 | 218.2 | 211.6 | 223.8 | B |
| Decision at 1 mV, quant's own configuration (ns) | at most 5 | extracted quant | 1.57 | 2.56 | 1.99 | 1.23 | A |
| | | schematic quant | 0.438 | 0.728 | 0.597 | 0.34 | B |
| Wrong decisions at +-1 mV | at most 0 | extracted quant | 0 | 0 | 0 | 0 | A |
| | | schematic quant | 0 | 0 | 0 | 0 | B |
| sinc3 codes that differ from the model's | at most 0 | RTL, Icarus | 0, no corner | | | | A |
| sinc3 unknown outputs after reset | at most 0 | RTL, Icarus | 0, no corner | | | | A |
| sinc3 routing violations, sky130_fd_sc_hd | at most 0 | routed, OpenROAD | 0, no corner | | | | A |
| sinc3 worst setup slack, slow and fast, 5% derate (ns) | at least 0 | routed, OpenROAD | 144.8, no corner | | | | A |
| sinc3 worst hold slack, slow and fast, 5% derate (ns) | at least 0 | routed, OpenROAD | 0.2067, no corner | | | | A |

Schreier figure of merit at the corner of least SNDR (ss_cold, run A): 152.7 dB, from 80.84 dB in 8 kHz at 0.519 mW, the analog supply power at tt.

A: the CI run of commit 33ac890 (`CI=true bash .ci/run` on a fresh clone with an empty HOME, 2026-12-25): signoff/spidr.toml, signoff/int2.toml and signoff/quant.toml with int1, int2 and quant extracted (capacitance only, parallel fingers merged) and the clock generator and bias block as schematics.

B: `make schematic` on the circuits of commit 14092cf (2026-12-25): `signoff sim --schematic` of agree, mod_dc, powerup, model, int1_step, ota1_ac and quant_tran in signoff/spidr.toml at the four corners, int2_gain in signoff/int2.toml at the four corners and ota1_psrr at tt over 30 samples, with every block as its schematic; then quant_tran in signoff/quant.toml at the four corners on commit 33ac890, which moved the quantizer's rows there.

C: `make spectrum` on the circuits of commit 14092cf, which the commit of run A keeps (2026-12-25): mod_sine at tt with int1, int2 and quant extracted, one core, 131 minutes with CI beside it for part of the run.
<!-- end of performance table -->

Drawn against schematic. Drawing int1 adds about 120 fF to its virtual
ground (451 to 493 fF against 331 to 373 fF in the model's capacitor
readout), which costs 11 to 12 ns of settling; OTA1's gain moves by 0.05 dB
or less and its least gain in range by 0.1 dB or less. The worst of 30 supply
rejections at tt falls from 75.7 to 64.9 dB (DC to 100 kHz) and from 59.4 to
56.8 dB (1 MHz); the cause of that fall has not been traced to a net. OTA2's
DC gain in int2 is the same on both netlists, and its least gain over
integrator 2's range moves by 0.15 dB or less. The drawn quant decides a
1 mV input in 1.2 to 2.6 ns against 0.34 to 0.73 ns on the schematic, and
has about 0.35 mV of systematic offset from its wiring (the model reads -268
to -414 uV at OUT2). Every row that ran holds on both netlists, at every
corner. The phase margins are read on loops rebuilt from the integrators'
leaf cells on the schematic, because the loops cannot be broken inside the
drawn blocks, so they have one line.

The model. Its SNDR is an estimate. ngspice devices are silent in transient,
so the model adds the noise that `.noise` and kT/C give, with parameters from
block simulations of the drawn blocks and the undrawn ones at each corner
(table below, for the extracted blocks). On the extracted blocks it reads
80.8 to 81.0 dB, which meets the specification's 78 dB and the loop filter's
80 dB design target (project row `sndr_aim`) at every corner; on the
schematic it reads 80.5 to 82.0 dB. The 84 dB stretch row is not reached:
with its noise terms off the model reads 84.7 to 85.2 dB, the quantization
limit of this loop at -6 dBFS, so the stretch row is lost to the
input-referred noise. The in-band input noise reads 11.9 to 16.3 uV, of
which OTA1 gives 10.0 to 13.6 uV; the model prints it by device group at
every corner. OTA1's folding and CMFB sinks at L = 8 um, its cascode branch
at 25 uA and its 1.5 pF differential load took the noise at ff_hot from
22.1 to 16.3 uV (design notes, loop filter at 80 dB).

Output common mode and power-up. The SC-CMFB holds each integrator's output
common mode at VCM plus the difference between its control voltage and VBN,
and the sinks now copy a VBN reference of their own length, so that
difference is a few mV at every corner. `powerup` ramps AVDD and DVDD from
0 V in 10 us with RSTN low, CLK running and nothing preset on the CMFB, the
control voltages or the outputs, and releases RSTN 20 us after the ramp, the
minimum reset time in the port table. In run A both integrators' common mode
read within 7 mV of VCM ten and fifty cycles after the release at every
corner (table above). Under the kit's mismatch, `cm_mismatch` reads each
integrator's settled common mode at 30 samples at tt from the DC balance of
its CMFB, with the switched CMFB's own charge injection: the worst samples
read -18.5 mV on int1 and +17.7 mV on int2. `mod_dc` and `agree` start from a DC point with the
supplies up and print each integrator's common mode at the release;
`int1_step` presets the control voltages at 0.69 V and the model's step
fixture at VBN (0.689 to 0.762 V over the corners in run A), and both print
the preset.

The transistor SNDR row. `mod_sine` runs 4165 clock cycles of the whole
transistor modulator, with the drawn blocks extracted, at tt. It is out of
reach in `signoff run`, because with the solver settings that keep every
decision right it takes 73 to 131 minutes on one core; `make spectrum` runs
it, and the row stands in `signoff/pending` with this figure. In run C it read
88.46 dB with no wrong decision in 4160, against 81.35 dB for the ideal loop
on the same stimulus, at 409 time points a cycle in 131 minutes of wall time
on one core. ngspice devices are silent in transient, so this figure holds
quantization and distortion alone. Its 4096-cycle record has 16 bins in
band, so one record's figure moves by a few dB with the noise pattern; the
model's spectrum on the same tone and record is plotted beside it (curves,
below).

The comparator offset is measured through quant's ports on a slow ramp. On
the drawn quant it reads -268 to -414 uV, referred to OUT2; on the schematic
it reads 2.5 uV at every corner, which is the grid of the ramp and not a
resolved figure (its fine step is about 10 uV).

## Model parameters

The model's command (`python3 -m model`, bench `model`) prints these at each
corner in run A. Noise figures are estimates from `.noise` and kT/C. The
supply rejection is int1's with the kit's 3-sigma mismatch of the input pair,
the PMOS loads and the folding sinks applied as one deterministic imbalance,
and the model takes the plan's assumed ripple on AVDD through it: a 2 mV peak
tone at fs + 3 kHz and 1 mV rms of broadband noise. The three SNDR lines use
the same noise seed; differences of a few tenths of a dB between them are
within the spread of one record (see the ripple curve).

<!-- model table: made by doc/table.py from the runs it names; do not edit by hand -->
| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| SNDR, -6 dBFS (dB) | 81.0 | 80.8 | 80.9 | 80.9 |
| SNDR without the supply ripple (dB) | 81.2 | 82.5 | 81.8 | 80.7 |
| SNDR without the noise terms (dB) | 85.2 | 84.7 | 84.7 | 84.8 |
| OTA1 gain at zero output (dB) | 74.7 | 75.8 | 74.8 | 72.8 |
| OTA1 least gain over int1's state at -6 dBFS (dB) | 71.2 | 73.1 | 65.1 | 67.9 |
| int1 state at -6 dBFS, least (V) | -0.8174 | -0.8164 | -0.8173 | -0.815 |
| int1 state at -6 dBFS, greatest (V) | 0.8105 | 0.8183 | 0.8169 | 0.8155 |
| OTA2 gain at zero output (dB) | 68.2 | 69.8 | 68.6 | 65.7 |
| OTA2 least gain over int2's state at -6 dBFS (dB) | 66.8 | 68.6 | 65.7 | 64.1 |
| int2 state at -6 dBFS, least (V) | -0.6269 | -0.6257 | -0.6253 | -0.6166 |
| int2 state at -6 dBFS, greatest (V) | 0.6165 | 0.6257 | 0.6271 | 0.6216 |
| int1 output common mode at the end of the step fixture (V) | 0.9014 | 0.8999 | 0.8999 | 0.9049 |
| int1 pole | 0.99991 | 0.99992 | 0.99991 | 0.99989 |
| int1 settling time constant (ns) | 13.8 | 11.6 | 17.8 | 14.2 |
| int1 slew rate, differential (V/us) | 15.6 | 14.1 | 13.7 | 17.5 |
| int1 output swing, differential (V) | 1.532 | 1.512 | 1.423 | 1.482 |
| Cs1 (pF) | 2.149 | 2.41 | 2.41 | 1.903 |
| Cint1 (pF) | 4.277 | 4.799 | 4.799 | 3.786 |
| int1 virtual-ground parasitic (fF) | 477.4 | 451.7 | 485.8 | 493.0 |
| Cs1/Cint1 error, seed 1 (ppm) | -83.7 | -83.7 | -83.7 | -83.7 |
| int1 supply rejection to 100 kHz, 3-sigma imbalance (dB) | 63.6 | 63.4 | 63.0 | 62.4 |
| int1 supply rejection at fs + 3 kHz, 3-sigma imbalance (dB) | 51.6 | 50.0 | 51.6 | 55.5 |
| OTA1 in-band noise, input-referred, estimate (uV) | 11.9 | 10.0 | 12.1 | 13.6 |
| In-band input noise with kT/C and supply, estimate (uV) | 14.2 | 11.9 | 14.5 | 16.3 |
| Comparator offset (uV) | -351.7 | -268.3 | -351.7 | -414.2 |
<!-- end of model table -->

## Input range

The input range is read from the model's SNDR against input level at each
corner, so it is an estimate like every model figure. The model bench runs
the row's record (a 969 Hz tone, 65,536 counted cycles, 8 kHz band) at 20
levels from -80 to 0 dBFS, in 10 dB steps up to -20 dBFS, 2 dB steps up to
-6 dBFS and 1 dB steps above, with its corner's parameters and noise seed.
It saves the curve in `level_sweep.json` in its run folder and prints the
figures below. The dynamic range runs from the level at which the SNDR would
be 0 dB, extrapolated along a straight line fitted to the points at -40 dBFS
and below, up to the level of the peak SNDR. The maximum input is the last
level, going up from the peak, before the SNDR first falls below 78 dB.
Levels between the steps are not resolved.

<!-- input range table: made by doc/table.py from the runs it names; do not edit by hand -->
| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Peak SNDR (dB) | 82.9 | 83.9 | 83.2 | 82.9 |
| Level of the peak (dBFS) | -4 | -4 | -2 | -2 |
| Level of 0 dB SNDR, extrapolated (dBFS) | -88.4 | -90.3 | -88.8 | -88.3 |
| Dynamic range (dB) | 84.4 | 86.3 | 86.8 | 86.3 |
| Maximum input, highest level holding 78 dB (dBFS) | -1 | -1 | -1 | -1 |

Maximum input at every corner: -1 dBFS.

Run: the CI run of commit 33ac890 (`CI=true bash .ci/run` on a fresh clone with an empty HOME, 2026-12-25): signoff/spidr.toml, signoff/int2.toml and signoff/quant.toml with int1, int2 and quant extracted (capacitance only, parallel fingers merged) and the clock generator and bias block as schematics.
<!-- end of input range table -->

The peak lies at -4 to -2 dBFS at every corner. Above it the loop itself
overloads: the ideal loop on the same record reads 82.8 dB at -2 dBFS,
78.9 dB at -1 dBFS and 44.3 dB at 0 dBFS, and the model follows it within
about 2 dB at -1 dBFS and reads about 50 dB at 0 dBFS, where integrator 2's
state sits at its swing. At -1 dBFS the model holds 78 dB with 0.14 to
2.6 dB to spare (run A), which is within the spread of one record, so the
maximum input has no margin of its own.

Recovery from an overload is shown on the transistors by `overload`, a
copy of `mod_dc` whose input is held at +1.0 FS (0.6 V differential)
through the reset release and the first 52 cycles and then stepped to
+0.25 FS with a 10 ns edge. Its triangular-weighted mean of the 200 cycles
from cycle 116 (64 cycles after the first cycle at the new level) read
0.2501, an error of 0.0099% FS, with no wrong decision, at tt and ss_hot
(run A, with int1, int2 and quant extracted). The project rows hold it
within 1% FS at those two corners only, because every further corner costs
CI about 8 core-minutes, and ss_hot has the least output swing.

## Curves

The curves are drawn by `doc/plots.py` (`make datasheet`) from the run folders
that `doc/runs.toml` names. Model curves take their parameters from the model
bench's `measured.json` in run A, that is, from the extracted blocks.

![bitstream spectrum](img/spectrum.png)

*Bitstream spectrum at tt. Above: the transistor modulator (run C) and the
model on the same 0.5 FS tone at 1 kHz and the same 4096-cycle record. Below:
the model on the row's record, 65,536 cycles of a -6 dBFS tone at 969 Hz.
Hann window; the dashed line is the 8 kHz band edge.*

![SNDR against input level](img/sndr_level.png)

*SNDR in 8 kHz against the input level, model at each corner (the level
sweep of the input range table) and the ideal loop, on the row's record. The
dashed line is the 78 dB limit.*

![SNDR against supply ripple](img/sndr_ripple.png)

*Model SNDR at -6 dBFS against the amplitude of the supply ripple at each
corner, the tone and the broadband noise scaled together. The dotted line is
the plan's ripple, which the specification states as an assumption and not a
limit. Steps of up to about 0.5 dB where the ripple is too small to matter
are the spread of one noise record: each point draws the same seed, but the
broadband term changes the noise's size.*

![supply rejection](img/psrr.png)

*int1's differential supply rejection against frequency, extracted, with the
3-sigma imbalance, at each corner (model bench, run A), and on the schematic
int1 at tt (dashed, run B). The dotted line is
the plan's supply tone at fs + 3 kHz, which folds to 3 kHz; the grey dashed line
is 50 dB.*

![OTA1 gain against output](img/gain_output.png)

*OTA1's DC gain against its differential output, from a DC sweep of the
extracted int1 with its switches static (model bench, run A), and of the
schematic int1 at tt (dashed, run B). The bars below
the curves span integrator 1's state at -6 dBFS in the model at each corner;
the least gain inside them is in the model table.*

![decimated codes](img/decimated.png)

*The model's bitstream at tt through the model's sinc3 (`model/sinc3.py`,
which the RTL matches code for code), 262,144 cycles, and the sinc3 response
with its passband droop.*

## Decimator

The sinc3 filter runs three integrators at 2.048 MHz and three combs at
16 kHz in 23-bit two's complement with wrap-around, maps BS to +1 and -1, and
scales the comb output by 1/64 to 16 bits with saturation. Its Icarus
testbench (`benches/sinc3_tb.py`) compares every code with the model's own
sinc3 (`model/sinc3.py`) on bitstreams of the ideal loop, including BS held at
1 and at 0 for 640 cycles, and counts unknown outputs after reset. The
OpenROAD flow (`benches/sinc3_flow.py`) places and routes it on
sky130_fd_sc_hd and reads timing at the slow and fast corners with a 5%
derate, at a 488 ns clock. In run A the flow script read no route violation,
144.8 ns of setup slack (slow corner) and 0.21 ns of hold slack (fast corner),
and the testbench found no differing code and no unknown output.

On the model's bitstream at tt (curves, above), 262,144 cycles of the -6 dBFS
tone, the codes read 83.5 dB in 8 kHz against 81.2 dB for the bitstream, and
the sinc3 response is 11.8 dB down at 8 kHz. The plan expected the codes to
read lower, from the shaped noise that aliases into band. That they read
higher fits the droop weighing down the model's mostly white input noise in
the upper part of the band, which the bitstream figure counts flat; the two
terms were not computed apart. This is a model figure; no transistor
bitstream long enough to decimate has been run.
