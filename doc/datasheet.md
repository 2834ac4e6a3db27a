# Spidr datasheet

Spidr is a second-order, 1-bit, switched-capacitor delta-sigma modulator in
SKY130 for the precision A/D channel of a mixed-signal chip. It samples a
1.2 Vpp differential input at 2.048 MHz with an oversampling ratio of 128 and
delivers a bitstream. A sinc3 decimate-by-128 filter in SystemVerilog turns the
bitstream into 16-bit codes at 16 kS/s. Both integrators use fully
differential folded-cascode OTAs without a Miller capacitor and with
switched-capacitor common-mode feedback. The first integrator is drawn
(`layout/int1.tcl`) and every figure below that involves it uses its extracted
netlist (capacitance only).

![int1 layout](img/int1_layout.png)

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| INP, INN | in | AVDD | differential input, common mode at VCM, 1 kOhm source each |
| VREFP, VREFN | in | AVDD | DAC references, 1.2 V and 0.6 V, full scale 0.6 V differential |
| VCM | in | AVDD | 0.9 V common mode for the input and the CMFB |
| IBIAS | in | AVDD | 10 uA reference current sunk by the IP |
| CLK | in | DVDD | 2.048 MHz, 50% duty |
| RSTN | in | DVDD | active low, clears both integrators and holds Y low |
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

## Performance

Corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, RC high), ss_hot (1.7 V,
85 C, RC high) and ff_hot (1.9 V, 85 C, RC low). The source of each figure is
given as model, schematic or extracted. Model, extracted and schematic-leaf
figures come from the CI run of commit bd07152.

| Figure | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| SNDR, -6 dBFS, 8 kHz (dB) | at least 78 | model | 80.4 | 80.9 | 80.6 | 80.3 |
| SNDR without the supply ripple (dB) | | model | 80.5 | 81.2 | 80.6 | 80.0 |
| SNDR without the noise terms (dB) | | model | 84.7 | 82.3 | 85.0 | 85.6 |
| SNDR, -6 dBFS, 4096 cycles (dB) | at least 78, tt | transistors, schematic int1 of the first OTA1, earlier strobe | 84.5 (CI run of 0271c5e) | | | |
| +0.25 FS weighted-mean error (% FS) | at most 1 | extracted int1 | 0.0099 | 0.0297 | 0.0099 | 0.0297 |
| Model against transistors, worst of -0.5, 0, +0.5 FS (% FS) | at most 0.2 | extracted int1 and model | 0.0396 | 0.0396 | 0.0000 | 0.0396 |
| OTA1 DC gain (dB) | at least 60 | extracted | 68.9 | 70.1 | 68.2 | 67.3 |
| OTA1 gain, least over the output range (dB) | | extracted, model sweep | 48.0 | 56.2 | 34.6 | 41.7 |
| Integrator 1 settling to 0.1% (ns) | at most 220 | extracted | 95.9 | 94.7 | 115.5 | 92.7 |
| OTA1 supply rejection, DC to 100 kHz, worst of 30 (dB) | at least 50 | extracted | 67.9 | | | |
| OTA1 supply rejection at 1 MHz, worst of 30 (dB) | at least 40 (stretch) | extracted | 62.4 | | | |
| int1 supply rejection, DC to 100 kHz, 3-sigma imbalance (dB) | | extracted, model | 65.6 | 63.0 | 65.6 | 64.7 |
| int1 supply rejection at 2.051 MHz, 3-sigma imbalance (dB) | | extracted, model | 56.3 | 49.6 | 56.1 | 60.0 |
| In-band OTA1 noise, input-referred (uV) | | extracted, `.noise`, estimate | 15.7 | 13.8 | 16.1 | 17.3 |
| In-band input noise with kT/C (uV) | | extracted, estimate | 17.5 | 15.2 | 18.0 | 19.5 |
| Analog supply power (mW) | at most 1.5, tt | extracted int1 | 0.594 | 0.558 | 0.557 | 0.631 |
| Comparator offset (uV) | | schematic, model | below 10 | below 10 | below 10 | below 10 |

The comparator offset reads 2.5 uV at every corner, which is the ramp's
grid and not a resolved figure; its fine step is about 10 uV.

The model's SNDR is an estimate: ngspice devices are silent in transient, so
the noise terms come from `.noise` and kT/C. It meets the specification's
78 dB at every corner with at least 2.3 dB of margin. Its input noise is
mostly OTA1's thermal noise sampled at the end of P2 and the 1/f noise of
OTA1's NMOS folding sinks, which are 4 um long for that reason, and a 1 pF
differential load on OTA1's outputs sets the amplifier's noise bandwidth. The
84 dB stretch row is not reached. With its noise terms off the model read
82.3 to 85.6 dB in the run of the table, whose SNDR code removed the record's
mean and counted bin 1 as noise; read on the record as it is, with the noise
from bin 2, the CI run of ab19091 gives 85.0 to 85.9 dB at the four corners,
the quantization limit of this loop. The transistor SNDR
figure belongs to the first OTA1 and has not been measured again on the
redesigned one. See the design notes.

## Curves

The curves are drawn by `doc/plots.py` from the run folder of the `model`
bench at tt in the CI run of commit bd07152, so they are model figures with
parameters from the extracted int1.

![bitstream spectrum](img/spectrum.png)

![SNDR against input level](img/sndr_level.png)

![SNDR against supply ripple](img/sndr_ripple.png)

The ripple plot scales the plan's assumed ripple on AVDD (a 2 mV peak tone at
fs + 3 kHz and 1 mV rms of broadband noise) through the first integrator's
supply rejection with a 3-sigma device imbalance.

![supply rejection](img/psrr.png)

![OTA1 gain against output](img/gain_output.png)

The decimated codes see the shaped noise between 8 and 16 kHz alias into
band, and the sinc3 passband droops by 11.8 dB at 8 kHz.

![decimated codes](img/decimated.png)

## Decimator

The sinc3 filter runs three integrators at 2.048 MHz and three combs at
16 kHz in 23-bit two's complement with wrap-around, maps BS to +1 and -1, and
scales the comb output by 1/64 to 16 bits with saturation. Its Icarus
testbench (`benches/sinc3_tb.py`) compares every code with the model's own
sinc3 (`model/sinc3.py`) on bitstreams of the ideal loop, including BS held at
1 and at 0 for 640 cycles, and counts unknown outputs after reset. The
OpenROAD flow (`benches/sinc3_flow.py`) places and routes it on
sky130_fd_sc_hd and reads timing at the slow and fast corners with a 5%
derate. In the CI run of bd07152 the flow script read no route violation,
144.8 ns of setup slack and 0.21 ns of hold slack, at a 488 ns clock, and the
testbench found no differing code and no unknown output.
