# Spidr datasheet

Spidr is a second-order, 1-bit, switched-capacitor delta-sigma modulator in
SKY130 for the precision A/D channel of a mixed-signal chip. It samples a
1.2 Vpp differential input at 2.048 MHz with an oversampling ratio of 128 and
delivers a bitstream. A sinc3 decimate-by-128 filter in SystemVerilog turns the
bitstream into 16-bit codes at 16 kS/s. Both integrators use fully
differential folded-cascode OTAs without a Miller capacitor and with
switched-capacitor common-mode feedback. The first integrator (int1) is drawn
by `layout/int1.tcl` and passes KLayout and Magic DRC and LVS in
`signoff/int1.toml`, on 42,747 um2. Every figure below that involves it gives
the netlist it was simulated on: the extracted int1 (Magic's extraction,
capacitance only, with each group of parallel fingers written as one device)
or its schematic.

![int1 layout](img/int1_layout.png)

*int1 as drawn by `layout/int1.tcl` (`make layout`), picture by
`layout/png.py`: OTA1, CMFB1 with its switches, and the common-centroid array
of 24 capacitor units in a ring of 24 dummies.*

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| INP, INN | in | AVDD | differential input, common mode at VCM, 1 kOhm source each |
| VREFP, VREFN | in | AVDD | DAC references, 1.2 V and 0.6 V, full scale 0.6 V differential |
| VCM | in | AVDD | 0.9 V common mode for the input and the CMFB |
| IBIAS | in | AVDD | 10 uA reference current sunk by the IP |
| CLK | in | DVDD | 2.048 MHz, 50% duty |
| RSTN | in | DVDD | active low, clears both integrators and holds Y low; must stay low, with CLK running, for at least 20 us after AVDD and DVDD reach their final value |
| BS | out | DVDD | bitstream, 1 for positive full scale, valid from about 40 ns after CLK rises |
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
| SNDR, -6 dBFS, 8 kHz band (dB) | at least 78 | model, extracted int1 | 80.2 | 81.5 | 80.0 | 80.3 | A |
| | | model, schematic int1 | 80.9 | refused | 80.3 | 79.9 | B |
| SNDR, stretch goal (dB) | at least 84 (stretch) | model, extracted int1 | 80.2 | 81.5 | 80.0 | 80.3 | A |
| | | model, schematic int1 | 80.9 | refused | 80.3 | 79.9 | B |
| SNDR, -6 dBFS, 4096 cycles, transistors (dB) | at least 78, tt | transistors, extracted int1 | 84.95 (0 wrong decisions) | | | | C |
| +0.25 FS DC, weighted-mean error (% FS) | at most 1 | transistors, extracted int1 | 0.0099 | 0.0099 | 0.0099 | 0.0099 | A |
| | | transistors, schematic int1 | 0.0099 | 0.0099 | 0.0099 | 0.0099 | B |
| +0.25 FS DC at typical, weighted-mean error (% FS) | at most 1, tt | transistors, extracted int1 | 0.0099 |  |  |  | A |
| | | transistors, schematic int1 | 0.0099 |  |  |  | B |
| Wrong decisions in the +0.25 FS DC run | at most 0 | transistors, extracted int1 | 0 | 0 | 0 | 0 | A |
| | | transistors, schematic int1 | 0 | 0 | 0 | 0 | B |
| Model against transistors, worst of -0.5, 0, +0.5 FS (% FS) | at most 0.2 | transistors and model, extracted int1 | 0.0396 | 0.0396 | 0.0000 | 0.0396 | A |
| | | transistors and model, schematic int1 | 0.0396 | refused | 0.0198 | 0.0396 | B |
| Analog supply power (mW) | at most 1.5, tt | transistors, extracted int1 | 0.594 |  |  |  | A |
| | | transistors, schematic int1 | 0.576 |  |  |  | B |
| OTA1 DC gain (dB) | at least 60 | extracted int1 | 68.9 | 70.1 | 68.2 | 67.3 | A |
| | | schematic int1 | 69.0 | 70.1 | 68.4 | 67.6 | B |
| Integrator 1 settling to 0.1% (ns) | at most 220 | extracted int1 | 95.9 | 94.5 | 115.3 | 92.8 | A |
| | | schematic int1 | 90.2 | 90.7 | 108.4 | 85.8 | B |
| OTA1 supply rejection, DC to 100 kHz, worst of 30 (dB) | at least 50 | extracted int1 | 66.1 |  |  |  | A |
| | | schematic int1 | 73.2 |  |  |  | B |
| OTA1 supply rejection at 1 MHz, worst of 30 (dB) | at least 40 (stretch) | extracted int1 | 60.1 |  |  |  | A |
| | | schematic int1 | 62.7 |  |  |  | B |
| Integrator 1 phase margin (deg) | at least 60 | schematic copies of int1's cells | 83.8 | 86.4 | 85.2 | 82.7 | A |
| CMFB 1 phase margin (deg) | at least 45 | schematic copies of int1's cells | 83.8 | 86.6 | 85.0 | 83.0 | A |
| Integrator 2 phase margin (deg) | at least 60 | schematic | 76.3 | 77.3 | 77.3 | 75.9 | A |
| CMFB 2 phase margin (deg) | at least 45 | schematic | 74.5 | 75.2 | 74.8 | 73.7 | A |
| Bias start-up after a 10 us ramp (us) | at most 20 | schematic | 9.03 | 9.68 | 9.05 | 9.11 | A |
| int1 gate, worst Ron over 0.5 to 1.3 V (Ohm) | at most 1000 | schematic | 379 | 836 | 560 | 285 | A |
| Non-overlap gap (ns) | at least 3, at most 10 | schematic | 4.77 | 6.88 | 6.89 | 3.59 | A |
| Least lag of P1D, P2D (ns) | at least 2 | schematic | 3.02 | 4.4 | 4.48 | 2.27 | A |
| Largest lag of P1D, P2D (ns) | at most 5 | schematic | 3.06 | 4.41 | 4.51 | 2.33 | A |
| Cycles with both DAC gates of one side on | at most 0 | schematic | 0 | 0 | 0 | 0 | A |
| Y settled ahead of P2D (ns) | at least 100 | schematic | 221.5 | 217.9 | 211.4 | 223.7 | A |
| Decision at 1 mV (ns) | at most 5 | schematic | 0.561 | 0.885 | 0.747 | 0.436 | A |
| Wrong decisions at +-1 mV | at most 0 | schematic | 0 | 0 | 0 | 0 | A |
| sinc3 codes that differ from the model's | at most 0 | RTL, Icarus | 0, no corner | | | | A |
| sinc3 unknown outputs after reset | at most 0 | RTL, Icarus | 0, no corner | | | | A |
| sinc3 routing violations, sky130_fd_sc_hd | at most 0 | routed, OpenROAD | 0, no corner | | | | A |
| sinc3 worst setup slack, slow and fast, 5% derate (ns) | at least 0 | routed, OpenROAD | 144.8, no corner | | | | A |
| sinc3 worst hold slack, slow and fast, 5% derate (ns) | at least 0 | routed, OpenROAD | 0.2067, no corner | | | | A |

A: the CI run of commit 9a5a2f0 (`CI=true bash .ci/run` on a fresh clone, 2026-12-24): signoff/spidr.toml with int1 extracted (capacitance only, parallel fingers merged) and the other blocks as schematics.

B: `make schematic` on commit d880594 (2026-12-24): `signoff sim --schematic` of agree, mod_dc, model, int1_step and ota1_ac at the four corners, with int1 and every other block as schematics; the first command exited 1 on the two refused corners below, so its second, ota1_psrr at tt over 30 samples, was run by hand with the same command line.

B, refused, model at ss_cold: the model's step fixture read int1's output common mode at 0.830 V after its 12 reset cycles, outside its 50 mV window, and the model stops there (design notes, the model's common-mode window).

B, refused, agree at ss_cold: the same refusal, in the model's part of agree.

C: `make spectrum` on commit 9a5a2f0 (2026-12-24): mod_sine at tt with int1 extracted, one core.
<!-- end of performance table -->

Drawn against schematic. Drawing int1 costs 4 to 7 ns of settling, 0.3 dB or
less of OTA1 gain and 2.6 dB of the worst supply rejection at 1 MHz over the
30 samples, and the worst DC rejection falls from 73.2 to 66.1 dB. The cause
of that fall has not been traced to a net. Every row that ran holds on both
netlists; the model and `agree` did not run on the schematic at ss_cold
(below). The phase margins are read on loops rebuilt from int1's leaf cells on the
schematic, because the loops cannot be broken inside the drawn int1, so they
have one line.

The model. Its SNDR is an estimate. ngspice devices are silent in transient,
so the model adds the noise that `.noise` and kT/C give, with parameters from
block simulations of int1 and the other blocks at each corner (table below,
for the extracted int1). On the extracted int1 it meets 78 dB at every corner
with at least 2.0 dB of margin; on the schematic it reads 79.9 to 80.9 dB at
the three corners it ran. The 84 dB stretch row is not reached: with its
noise terms off the model reads 85.0 to 85.9 dB, the quantization limit of
this loop at -6 dBFS, so the stretch row is lost to the input-referred noise.

The model refused the schematic int1 at ss_cold, and with it `agree` there.
Its step fixture resets the loop for 12 cycles before the step, and the
output common mode falls from its start-up value of about 1.55 V through
0.9 V and was still falling at 0.830 V when the fixture read it, outside its
50 mV window. On the extracted int1 the same fixture read 0.862 V at ss_cold,
12 mV inside the window, and 0.903 to 0.934 V at the other corners. The
common-mode loop settles slowly from start-up in these decks. The `int1_step`
bench resets for 8 cycles and does not read the common mode, so its settling
figures are also taken while the common mode still moves. A longer reset, or
a start from the settled common mode, in both decks is open work (design
notes).

The transistor SNDR row. `mod_sine` runs 4165 clock cycles of the whole
transistor modulator, with the extracted int1, at tt. It is not run by CI,
because with the solver settings that keep every decision right it takes
about 100 minutes on one core, twice its 45-minute target; `make spectrum`
runs it, and the row stands in `signoff/pending`. In run C it read 84.95 dB
with no wrong decision in 4160, against 81.35 dB for the ideal loop on the
same stimulus, in 111 minutes of wall time on one core. ngspice devices are
silent in transient, so this figure holds quantization and distortion alone.
Its 4096-cycle record has 16 bins in band, so one record's figure moves by a
few dB with the noise pattern; the model with its noise terms, on the same
tone and record, reads 77.2 dB, against 80.2 dB on the row's 65,536 cycles
(curves, below).

The comparator offset reads 2.5 uV at every corner, which is the grid of its
ramp and not a resolved figure; its fine step is about 10 uV.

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
| SNDR, -6 dBFS (dB) | 80.2 | 81.5 | 80.0 | 80.3 |
| SNDR without the supply ripple (dB) | 80.0 | 81.4 | 80.5 | 80.1 |
| SNDR without the noise terms (dB) | 85.1 | 85.9 | 85.3 | 85.0 |
| OTA1 gain at zero output (dB) | 68.9 | 70.1 | 68.2 | 67.4 |
| OTA1 least gain over int1's state at -6 dBFS (dB) | 62.5 | 65.9 | 50.7 | 58.2 |
| int1 state at -6 dBFS, least (V) | -0.8214 | -0.8226 | -0.8122 | -0.816 |
| int1 state at -6 dBFS, greatest (V) | 0.8109 | 0.8107 | 0.818 | 0.821 |
| OTA2 gain at zero output (dB) | 69.5 | 70.6 | 69.5 | 68.2 |
| int1 pole | 0.99982 | 0.99984 | 0.99980 | 0.99979 |
| int1 settling time constant (ns) | 10.3 | 9.446 | 12.7 | 10.3 |
| int1 slew rate, differential (V/us) | 25.0 | 22.8 | 22.0 | 27.6 |
| int1 output swing, differential (V) | 1.488 | 1.461 | 1.358 | 1.436 |
| Cs1 (pF) | 2.149 | 2.41 | 2.41 | 1.903 |
| Cint1 (pF) | 4.277 | 4.799 | 4.799 | 3.786 |
| int1 virtual-ground parasitic (fF) | 268.2 | 255.8 | 281.4 | 278.3 |
| Cs1/Cint1 error, seed 1 (ppm) | -83.7 | -83.7 | -83.7 | -83.7 |
| int1 supply rejection to 100 kHz, 3-sigma imbalance (dB) | 63.9 | 63.0 | 65.6 | 64.7 |
| int1 supply rejection at fs + 3 kHz, 3-sigma imbalance (dB) | 52.7 | 49.6 | 56.1 | 60.1 |
| OTA1 in-band noise, input-referred, estimate (uV) | 15.7 | 13.8 | 16.1 | 17.3 |
| In-band input noise with kT/C and supply, estimate (uV) | 17.5 | 15.2 | 18.0 | 19.5 |
| Comparator offset (uV) | 2.504 | 2.504 | 2.504 | 2.504 |
<!-- end of model table -->

## Curves

The curves are drawn by `doc/plots.py` (`make datasheet`) from the run folders
that `doc/runs.toml` names. Model curves take their parameters from the model
bench's `measured.json` in run A, that is, from the extracted int1.

![bitstream spectrum](img/spectrum.png)

*Bitstream spectrum at tt. Above: the transistor modulator (run C) and the
model on the same 0.5 FS tone at 1 kHz and the same 4096-cycle record. Below:
the model on the row's record, 65,536 cycles of a -6 dBFS tone at 969 Hz.
Hann window; the dashed line is the 8 kHz band edge.*

![SNDR against input level](img/sndr_level.png)

*SNDR in 8 kHz against the input level, model at tt and the ideal loop, on
the row's record. The dashed line is the 78 dB limit.*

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
tone, the codes read 82.5 dB in 8 kHz against 80.3 dB for the bitstream, and
the sinc3 response is 11.8 dB down at 8 kHz. The plan expected the codes to
read lower, from the shaped noise that aliases into band. That they read
higher fits the droop weighing down the model's mostly white input noise in
the upper part of the band, which the bitstream figure counts flat; the two
terms were not computed apart. This is a model figure; no transistor
bitstream long enough to decimate has been run.
