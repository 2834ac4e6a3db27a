Design notes
============

These notes keep each design failure met while the modulator was built and
its blocks drawn, with its cause and the fix, and the run times that
set the length of CI. Each figure names the run that made it and says whether
the blocks were schematics or extracted layouts.

Run times
---------

``mod_dc`` (2 us of reset, 64 settling cycles and 200 counted cycles, 269
cycles in all) took 2 min 15 s at tt on one core with ``signoff sim``. Its
first version limited the time step to 0.5 ns and took 2.4 s a cycle. With
the limit at 20 ns the step control sets the step, the run takes about 0.5 s
a cycle, and the bitstream of a 40-cycle trial was the same bit for bit from
the seventh cycle on. From this, ``mod_sine`` (4165 cycles) was expected to
take about 38 minutes, and it took 35 minutes, but read 50.5 dB (see the
comparator note below). With the breakpoints that fixed it, ``mod_dc`` takes
3 min 14 s at tt and ``mod_sine`` 52 min alone on one core, so its time limit
is set to 90 minutes to leave room for a loaded machine.

The whole of ``.ci/run`` on a clean clone of commit 7ef5393, with an empty
HOME, took 53 min 10 s on the 8-core machine and ended in SIGNOFF OPEN, with
every failed item on the open list. Its ``mod_sine`` run took 49 min 29 s and
read 84.5 dB against 81.4 dB for the ideal loop on the same stimulus, and its
``mod_dc`` run at tt took 3 min 26 s. After the post scripts were moved onto
one shared reader, ``CI=true bash .ci/run`` on a fresh clone of commit 0271c5e
took 48 min 16 s, with ``mod_sine`` at 44 min 40 s and ``mod_dc`` at tt at
3 min 13 s, and gave the same figures and verdict. The figures in the README
come from that run. The planted fault (the DAC gating of the second integrator
with Y and YB swapped) was caught by ``dc_mean``, which it moves to 6.2% FS at
tt.

Testbench faults
----------------

Supply rejection deck refused under mismatch
   ``ota1_psrr`` first set ``.param mc_mm_switch=1`` itself, which signoff
   refuses because only a row's sample count may turn on the statistical
   models. The line was removed, and the row's 30 samples still run.

Quantizer bench read the wrong edge
   ``quant_tran`` counted SR latch edges from time zero and took an edge of
   an earlier cycle. Each cycle's measurement now starts in its own cycle, and
   every measured value is preset to a failing one, because a failed ngspice
   measurement keeps its old value.

Quantizer bench stop time
   ngspice's ``tran`` command in a control block does not take a brace
   expression, so the stop time is written as a number.

Stretch row on the open list
   The first open list held a row for ``sndr_stretch``. signoff's own code
   prints a stretch row as a note and fails a pending row that covers
   nothing, so that row was taken out before the CI run, and the stretch row
   is named in the description of the model entry instead.

Planted patch left behind by a script refactor
   Moving int1's drawing procedures into ``layout/cells.tcl`` replaced
   ``apply $rect`` with ``rect``, and ``tests/faults/cint1_open.patch`` no
   longer applied, so ``signoff/int1.toml`` failed its fault check. The
   patch was rewritten for the shared procedure with the same one missing
   stub (the cell name in its condition keeps int2's array whole), and after
   each later refactor every patch was applied and its GDS compared with
   the one before.

Design benches outside CI
-------------------------

``switch_ron``, ``clkgen_tran`` and ``quant_tran`` carry no row, so
``signoff run`` does not run them. They were run with ``signoff sim`` while the
blocks were designed. At tt they read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - int1 transmission gate, worst Ron over 0.5 to 1.3 V
     - 379 Ohm
   * - int2 transmission gate, worst Ron
     - 1.32 kOhm
   * - int1 NMOS switch at VCMI, worst Ron
     - 125 Ohm
   * - Non-overlap gap between P1 and P2
     - 4.72 ns
   * - Lag of P1D and P2D, least and most
     - 3.02 and 3.06 ns
   * - Quantizer decision from the strobe, 1 mV input
     - 0.60 ns

The same benches were also run at the other corners. The int1 gate reached
836 Ohm at ss_cold, within the 1 kOhm target. The non-overlap gap was 3.56 to
6.87 ns and the lag 2.27 to 4.41 ns over ss_cold and ff_hot, and the decision
took 0.96 ns at ss_cold. No decision error and no DAC gating overlap was seen.

Loop filter
-----------

OTA1 gain at first 61.7 dB
   The lvt input pair at L 0.5 loaded the folding node with 16 uS of output
   conductance. The pair was lengthened to L 1 and the NMOS cascodes to L 1.5,
   which gives 69.8 dB at tt.

OTA1 headroom 31 mV with the real bias block
   The PMOS cascodes (80/1) ran at 2.5 times the current per square of the
   VCP replica in the bias block, which pushed the PMOS loads to 0.15 V of
   source-drain voltage. Both cascode types are now sized to the replica's
   current per square (PMOS 200/1), which gives 82 mV at tt and 70 mV at
   ss_cold.

Loop-gain operating point lost at ss_cold
   The first ``ota1_ac`` switched the gates with ``alter`` between AC runs, so
   each run solved a new operating point, and source stepping lost the bias
   start-up at ss_cold (a sampling-phase loop gain of -44 dB). The deck now
   holds one copy of the loop per phase, so one operating point serves all of
   them, with more Newton iterations before gmin stepping.

Common-mode phase margin read 442 degrees
   A pole-zero doublet near 300 kHz made the phase unwrap by 360 degrees. The
   phase is now wrapped at the crossover before the margin is taken.

Outputs railed under mismatch in ``ota1_psrr``
   Holding the virtual grounds at VCMI left no differential DC feedback, so
   the OTA offset drove the outputs to the rails. A differential servo through
   1 TH now sets the DC point and is open for AC. The ``ota1_ac`` and
   ``ota2_ac`` decks still hold the virtual grounds at VCMI, which is valid
   with nominal devices only.

First settling run read 1733 ns
   The CMFB control node sits on capacitors alone, so the operating point left
   it at 0.1 V and the integrator outputs near 1.73 V. The step then came
   before the CMFB had settled. The bench now runs the clock in reset for 8
   cycles and starts the control nodes near their settled level, and reads
   73 ns at tt.

Bias generator
--------------

Start-up stuck at ss_cold
   The start-up device first ran from the VBP node to VCN and shorted them
   near 0.63 V, where the VCN stack takes no current. It now feeds VCN from
   AVDD with its gate on the IBIAS node, and turns off once the loop runs.

Slow start at ss_cold
   With a 0.42/4 start-up device, ``bias_start`` read 10.3 us at ss_cold. A
   2/0.5 device brings it to 9.7 us.

Replica tail starved
   With its gate on VCP, the tail of the VCMI replica moved from 0.1 to 0.5 V
   above saturation for small width changes. Its gate is now tied to AVSS
   (W 1.3, L 1), which holds it 0.09 to 0.12 V above saturation over the
   corners.

Ideal reference current in the supply ramp
   An ideal 10 uA source drives the IBIAS node far above the supply while the
   loop is off, and the ramp stopped with a time step too small at 0.6 us.
   ``bias_start`` models the reference as a mirror that runs out of
   compliance near AVDD. The other benches start from an operating point, in
   which the ideal source converges at every corner.

VCMI
   A replica whose tail is held at Vsdsat + 0.1 V puts the lvt gate at
   0.94 V at tt, well above the 0.45 V wanted. VCMI is taken at 0.48 of that
   gate voltage through a res_high_po divider, 0.31 to 0.57 V over the
   corners, which keeps the NMOS switches at VCMI in range and leaves the OTA
   tail at least 0.41 V above saturation at ss_cold.

Clock generator and quantizer
-----------------------------

Quantizer hysteresis
   At +-1 mV the comparator repeated the SR latch's previous state, because
   the SR latch inputs loaded the StrongARM latch nodes differently in each
   state. Both latch nodes now drive identical two-inverter buffers.

Non-overlap gap too close to the lag
   With P2 gated directly by P1D, the gap was only 0.5 ns longer than the lag,
   1.7 ns at ff. Three current-starved stages now delay only the falling edge
   of P1D and P2D, and the feedback into the other phase's gate gets a further
   1 ns on its falling edge.

P2D lag shorter than P1D lag
   P2D carries about 30 fF against 180 fF on P1D. Phase 2 now has a smaller
   driver and heavier delay loads.

Comparator decisions wrong in the simulation
   The first ``mod_sine`` read 50.5 dB against 81.4 dB for the ideal loop on
   the same tone. A fit of each integrator's update to its charge equation
   left residuals of about 0.05 mV a cycle, so both integrators were nearly
   ideal, but 7 to 9% of the quantizer decisions disagreed with the sign of
   the second integrator's output, for inputs of up to 40 mV. The StrongARM
   alone decided every such input correctly. The step control had crossed the
   latch regeneration in 0.1 to 0.2 ns steps while the strobe coincided with
   the phase switching, and at the default reltol of 1e-3 the small initial
   imbalance was lost. Tighter tolerances (reltol 3e-4, trtol 1, Gear
   integration) all removed the errors at 2 to 2.7 times the run time.
   Breakpoints every 1.5 ns from 3 to 10 ns after each clock edge removed them
   at 1.5 times, so both modulator benches carry them. ``mod_sine`` then read
   85.4 dB.

Clock generator operating point
   Dynamic gmin stepping fails at every corner and true gmin stepping then
   converges. CLK is low at time zero, so the starting state is fixed.

Drawn first integrator
----------------------

int1 is drawn by ``layout/int1.tcl`` (``make layout``) as one cell with three
subcells: the OTA, the CMFB with every switch, and the 48-unit capacitor
array (24 active units in four rows of six, ringed by 24 dummies tied to
AVSS). The blocks share one horizontal mid-line with the P side above it.
The input pair and its dummies sit in an n-well of their own tied to the
tail node, and the tail devices sit in the AVDD well with the loads and
cascodes. Every NMOS and PMOS guard ring of the switch block is tied by metal.
``signoff run signoff/int1.toml --only drc,lvs,pex`` passed on the committed
script: zero KLayout and Magic DRC errors and an LVS match, 42,747 um2.
``doc/img/int1_layout.png`` is made from the built GDS by ``layout/png.py``.

Capacitance on the virtual grounds (R12)
   With the top plates on the virtual grounds, the extracted int1
   (``signoff extract signoff/int1.toml int1``) puts 16.9 fF from VGP to
   AVSS, 12.3 fF to GP and 8.1 fF to VGN, against the 10 fF that the
   schematic carried as a wire load. The met4 straps over the bottom plates
   add 198.6 fF between VGP and OUTP and 111 fF between GP and SP, about 5%
   on Cint1 and on Cs1 alike, so the ratio Cs1/Cint1 moves by 0.6%. The
   bottom plates carry 49 fF (SP) and 59 fF (OUTP) to AVSS.

Extracted transistor count
   The extracted int1 holds 164 transistors against 46 in the schematic,
   because every finger and dummy of the OTA is a device of its own. This
   alone made ``mod_dc`` about 1.4 times slower per cycle.

Sign-off labels of the extracted runs
   In ``signoff/spidr.toml`` (kind models) the rows that hold int1 are
   printed as "met on the schematic" and ``values.csv`` names the netlist
   "schematic", although each run folder's ``cells.spice`` holds the
   extracted int1 (its nets carry Magic's names such as ``xota_foldp``) and
   the figures differ from a ``--schematic`` run (OTA1 gain 68.48 dB against
   69.80 dB at tt). ``signoff/int1.toml`` (kind analog) prints the same
   figures as extracted.

Settling read across the P2 kick
   With int1's wire loads gone, ``int1_step`` read 239.6 ns at tt, the whole
   phase. The P2 switches kick the outputs by about 9 mV through their
   overlap capacitance before the gate reaches mid-rail, and the end of the
   phase was taken at mid-rail. The phase now ends where P2 starts to fall
   (90% of DVDD), and the same run reads 66.3 ns.

Comparator strobe and DFF clock (R13)
-------------------------------------

The strobe now rises after a rising-edge delay of four slow stages in the
clock generator, and the DFF is clocked by a second such delay in the
quantizer, so Y changes early in P1. ``quant_tran`` (clock generator and
quantizer together, ``signoff sim``) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Strobe after P1 (ns)
     - Decision at 1 mV (ns)
     - Y ahead of P2D (ns)
   * - tt
     - 12.5
     - 0.56
     - 221.5
   * - ss_cold
     - 14.4
     - 0.88
     - 217.9
   * - ff_hot
     - 11.2
     - 0.44
     - 223.7

``quant_tran`` and ``clkgen_tran`` now carry rows, and signoff refused them
because neither deck used ``{vdd}``. DVDD follows AVDD at every corner, so
both decks take their supply from ``{vdd}``.

Decision errors in the transient solver (R15, R20)
--------------------------------------------------

``mod_dc`` counts the decisions that disagree with the sign of OUT2 at the
strobe while abs(OUT2) exceeds 1 mV. The new strobe was first run on a
180-cycle copy of ``mod_sine`` (decisions of cycles 5 to 174) with KLU and no
breakpoints, on the schematic int1. The attempts, each at tt, ss_cold and
ff_hot unless stated, with the run time under a loaded machine:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Wrong decisions (tt, ss_cold, ff_hot)
     - Time (s)
   * - KLU, no breakpoints
     - 34, 14, 33
     - 95
   * - eight breakpoint pulses from 13 to 25 ns after the clock edge
     - 4, (not run), 10
     - 137
   * - 21 breakpoint pulses every 0.5 ns from 13 to 23 ns
     - 0, (not run), 4
     - 190
   * - reltol 3e-4, no breakpoints
     - 4, 3, 3
     - 200
   * - reltol 1e-4, no breakpoints
     - 0, (not run), 0
     - 290
   * - trtol 1 with the eight pulses
     - 0, (not run), 0
     - 290
   * - slower comparator (tail 1.5/0.5, 25 fF on each latch node), Gear
     - 2, 1, 4
     - 200
   * - the same comparator with the eight pulses
     - 1, 8, 0
     - 150
   * - earlier strobe, 0.2 ns after P1, with the five earlier pulses (extracted int1)
     - 0, 4, 0
     - 180
   * - strobe 5 ns after P1 with eight pulses (extracted int1)
     - 12, 2, 0
     - 215
   * - reltol 3e-4 with the eight pulses
     - 0, 0, 0
     - 250

Without breakpoints the solver crossed the strobe edge and the whole latch
regeneration in one step of about 2 ns, and the Newton solution then fell on
either latch state, so even inputs of 300 mV were decided wrongly. With the
pulses the remaining errors were on inputs below about 20 mV. Only reltol
3e-4 together with the eight pulses gave no error at all three corners, and
both modulator decks now carry it. ``mod_dc`` then reads no decision error
at tt with the extracted int1 and took 495 s (1.84 s a cycle, on a loaded
machine), against 201 s and 53 wrong decisions without the two settings.

``mod_sine`` at or below 25 minutes
   Not reached. The three attempts that bear on its time are the KLU deck
   without breakpoints (0.53 s a cycle on the schematic int1, 0.75 s on the
   extracted one, but up to 20% wrong decisions), the breakpoint pulses
   alone (0.76 s a cycle on the schematic, wrong decisions remain), and
   reltol 3e-4 with the pulses (no wrong decision, 1.84 s a cycle on the
   extracted int1). At that rate the 4165 cycles of ``mod_sine`` take about
   2 h on one core, past CI's limit, so ``mod_sine`` is run by ``make
   modulator`` and not by ``signoff run``, and ``sndr_transistor`` stands in
   ``signoff/pending``. Its last figure is 84.5 dB, from the CI run of commit
   0271c5e on the schematic int1 with the earlier strobe.

Supply rejection and offset over 300 samples
--------------------------------------------

``make psrr300`` ran ``ota1_psrr`` once at tt with 300 mismatch samples on
the extracted int1 (``build/psrr300``). Every sample met 50 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Median
     - Standard deviation
   * - Rejection, DC to 100 kHz (dB)
     - 56.1
     - 69.3
     - 5.7
   * - Rejection at 1 MHz (dB)
     - 41.8
     - 57.3
     - 8.4
   * - Rejection at 2.051 MHz (dB)
     - 40.6
     - 55.7
     - 6.5
   * - OTA1 input-referred offset (mV)
     - 10.3 (magnitude)
     - mean 0.04
     - 3.3

The worst sample at 2.051 MHz lies below the 46 dB that the plan targets
for the model's supply tone. That target is not a limit, and the model will
take its rejection from its own stated imbalance.

Crossed corners
---------------

``make crossings`` ran each block's shortest bench once at the crossed
corners of ``benches/crossings.toml`` with the extracted int1 (``signoff sim``,
``build/crossings``). ss at 1.7 V, 85 C with resistors and capacitors low is
"ss, RC low", and ff at 1.9 V, 85 C with them high is "ff, RC high". Every
block kept working and met the rows that the figures bear on, except the
decision errors of ``mod_dc`` at sf (14) and at ss with RC low (1), which
belong to the open ``dc_decisions`` item.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff 1.7 V 85 C
     - ff 1.9 V -40 C
     - ss 1.9 V -40 C
     - sf 1.7 V -40 C
     - fs 1.7 V -40 C
     - ss, RC low
     - ff, RC high
   * - ``ota1_ac.gain_db``
     - 66.46
     - 67.75
     - 69.91
     - 68.87
     - 67.84
     - 68.42
     - 67.03
   * - ``ota1_ac.pm_dm_deg``
     - 83.26
     - 81.65
     - 82.4
     - 84.84
     - 85.8
     - 83.95
     - 83.09
   * - ``ota1_ac.pm_cm_deg``
     - 81.98
     - 80.31
     - 81.93
     - 81.19
     - 81.71
     - 82.93
     - 81.98
   * - ``ota1_ac.headroom_mv``
     - 86.55
     - 68.44
     - 70.5
     - 78.69
     - 58.57
     - 93.3
     - 87.25
   * - ``ota2_ac.pm_dm_deg``
     - 76.86
     - 76
     - 75.11
     - 75.47
     - 76.85
     - 75.71
     - 77.31
   * - ``ota2_ac.pm_cm_deg``
     - 73.77
     - 73.97
     - 75.33
     - 73.97
     - 75.64
     - 75.17
     - 73.37
   * - ``ota2_ac.headroom_mv``
     - 85.76
     - 67.63
     - 69.78
     - 78.06
     - 57.69
     - 92.62
     - 86.46
   * - ``int1_step.settle_ns``
     - 81.8
     - 66.2
     - 64.4
     - 64
     - 69.6
     - 72
     - 88.9
   * - ``bias_start.start_us``
     - 9.018
     - 9.022
     - 9.214
     - 9.417
     - 9.684
     - 9.268
     - 8.738
   * - ``switch_ron.ron_tg1_max_ohm``
     - 357.5
     - 250.9
     - 441.4
     - 623.5
     - 430.5
     - 559.7
     - 285.1
   * - ``clkgen_tran.nonoverlap_ns``
     - 4.192
     - 3.43
     - 5.337
     - 5.865
     - 5.352
     - 6.889
     - 3.588
   * - ``clkgen_tran.lag_ns``
     - 2.647
     - 2.136
     - 3.408
     - 3.623
     - 3.446
     - 4.482
     - 2.271
   * - ``clkgen_tran.lag_max_ns``
     - 2.711
     - 2.184
     - 3.426
     - 3.653
     - 3.476
     - 4.515
     - 2.332
   * - ``quant_tran.strobe_ns``
     - 13.74
     - 8.36
     - 10.5
     - 13.4
     - 12.11
     - 18.05
     - 11.23
   * - ``quant_tran.decision_ns``
     - 0.491
     - 0.424
     - 0.724
     - 0.651
     - 0.755
     - 0.747
     - 0.436
   * - ``quant_tran.y_ahead_ns``
     - 219.2
     - 229
     - 225
     - 219.7
     - 222.2
     - 211.4
     - 223.7
   * - ``quant_tran.errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``mod_dc.mean_error_pct``
     - 0.0297
     - 0.0099
     - 0.0099
     - 0.0495
     - 0.0297
     - 0.0099
     - 0.0099
   * - ``mod_dc.avdd_mw``
     - 0.5595
     - 0.6302
     - 0.6266
     - 0.557
     - 0.5616
     - 0.5572
     - 0.6271
   * - ``mod_dc.decision_errors``
     - 0
     - 0
     - 0
     - 14
     - 0
     - 1
     - 0

Operating point of ``ota1_ac`` at ss_hot
   In the CI run of commit f959d29 the operating point of ``ota1_ac`` at
   ss_hot converged to a wrong state (VBN -0.62 V, VCTRL -0.22 V, headroom
   -46 mV), so the gain read 12.3 dB and both int1 phase margins read
   nonsense values that pass. Three attempts each moved the failure to
   another corner: a nodeset of the bias lines (ff_hot failed, and ss_cold
   of ``ota2_ac``), ``noopiter`` (ss_hot still failed) and ``gmin=1e-10``
   (ss_cold failed), and ``gminsteps=0 srcsteps=100`` failed at tt. The row
   stands open. Outside CI, ``ota1_psrr`` run with 30 samples at each of the
   four corners also failed to converge in one ss_cold sample.

   Cause, found in the next session: the failure needs the kit's
   ``ngbehavior=hsa`` start-up file that signoff uses; a plain ``ngspice -b``
   of the same deck converged to the right state, which had hidden it. The
   bench's VCTRL servo was centred on ``v(vbn)``. In P2 the CMFB switches
   join VBN to the control-side capacitor nodes, and the drain junctions of
   the VCTRL switches tie those to VCTRL, so a servo output below ground
   pulls VBN down, which lowers the servo output further: a second,
   self-consistent state with IBIAS at -36 mV, VCN at 85 mV (bias cascodes
   off) and VCTRL at -1.02 V. Fix (fourth attempt): every servo of
   ``ota1_ac``, ``ota2_ac`` and ``ota1_psrr`` swings VCTRL over 0.3 to 1.1 V
   about a fixed 0.7 V, so it no longer depends on any circuit node.
   ``signoff sim`` then read, on the extracted int1, ota1_gain 68.5, 69.5,
   68.5 and 67.0 dB at tt, ss_cold, ss_hot and ff_hot, int1 phase margins
   83.0, 91.6, 86.5 and 81.2 degrees (CM 82.1, 82.3, 83.7, 81.2), headroom
   82, 70, 93 and 87 mV; ``ota2_ac`` and ``ota1_psrr`` (no samples) were met
   at the four corners as before.

CI run of commit f959d29
   ``CI=true bash .ci/run`` on a fresh clone with an empty HOME took 27 min
   55 s of wall time on 8 cores and 142 min of CPU time. ``signoff/spidr.toml``
   on 5 cores took 1656 s and ``signoff/int1.toml`` on 3 cores 1640 s, of
   which the fault stage of ``spidr`` took 587 s. ``make crossings`` shared the
   machine for the first 10 minutes. ``mod_dc`` took 8 to 9 minutes a corner.
   The run ended in SIGNOFF FAIL only on ``ota1_gain`` at ss_hot, which now
   stands in ``signoff/pending``. The planted faults were caught: the int2
   DAC swap by ``dc_mean`` and the open Cint1 unit by LVS.

Decision errors at ss_hot: the DFF, not the comparator
   The three wrong decisions of ``mod_dc`` at ss_hot (cycles 49, 119 and
   244 of the CI run of f959d29) all kept Y high while OUT2 was 50 to 88 mV
   below zero. A 52-cycle copy with the quantizer's inner nodes saved showed
   that the StrongARM and the SR latch had decided correctly at the strobe
   (26 ns into the cycle at ss_hot, past the last breakpoint pulse at
   23.5 ns). At the DFF clock edge, 41 ns into the cycle, the solver took
   one 1.2 ns trapezoidal step across the whole edge: the local clock lines
   rang (CK 1.79, 1.63, 1.75 V on successive points) and the master latch
   node flipped from 0 to 1.7 V with D at 0, so the slave passed the old
   value. The crossed corners' errors at sf (14) and at ss with RC low (1)
   were of the same kind. Attempts, each a whole ``mod_dc`` with the
   extracted int1 (errors at ss_hot; sf 1.7 V -40 C; ss RC low):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Wrong decisions
      * - DFF with clocked keepers in place of the ratioed ones, trapezoidal
        - 11; 0; 8
      * - ``method=gear``, reltol 3e-4, the eight pulses, DFF as drawn
        - 0; 0; 0
      * - the same with reltol 1e-3
        - 6 (and a mean error of 0.0495% FS against 0.0099%); not run; not run
      * - the same with reltol 3e-4 and no pulses, clocked-keeper DFF
        - 1; not run; not run
      * - reltol 3e-4 and the pulses, clocked-keeper DFF, Gear
        - 1 at ss_hot, 0 at tt

   The clocked-keeper DFF was not kept. ``mod_dc`` and ``mod_sine`` now
   integrate with Gear at reltol 3e-4 and keep the eight pulses. On a
   24-cycle copy at tt, Gear took 18,770 time points against 13,715 for
   the trapezoidal rule but the same 73 to 75 s, because its Newton
   iterations were cheaper. Three quarters of the time is the loading of
   the device models (about 460 MOSFETs, 164 of them in the extracted
   int1).

   With the redesigned OTA1 the same settings gave one wrong decision at
   ss_hot (cycle 94, OUT2 at -8.1 mV). A 96-cycle copy with the quantizer's
   inner nodes saved showed the same mechanism: the StrongARM and the SR
   latch decided correctly, and the solver then took one 0.41 ns step across
   the DFF clock edge, 41 ns into the cycle, in which the master-latch node
   went from 0 to 1.06 V with D at 0. Two attempts ran ``mod_dc`` at the four
   corners: reltol 2e-4 with Gear and the pulses gave no wrong decision at
   any corner (0.0099, 0.0297, 0.0099 and 0.0297% FS at tt, ss_cold, ss_hot
   and ff_hot), and ``trtol=3`` at reltol 3e-4 was stopped unfinished once
   the first had passed. ``mod_dc`` and ``mod_sine`` now run at reltol
   2e-4, and so do ``agree``'s transistor runs, which use ``mod_dc``.

Comparator offset for the model
   A first ramp of the StrongARM and SR latch input at default tolerances
   gave decisions that chattered between -0.7 and +0.6 mV: the solver's
   relative tolerance at a 0.9 V common mode is about 0.9 mV. The model's
   offset deck runs at reltol 1e-6 and then gave one clean switching point:
   2.5 uV at tt with a hysteresis below the 10 uV step of the fine ramp.

Noise of the first integrator (R9)
   The model's ``.noise`` run of int1 in its integrating phase (extracted,
   gates static) reads an output density of about 950 nV/sqrt(Hz) at 1 kHz
   with a 1/f corner near 300 kHz. Referred to the input as the plan's noise
   paragraph does, the in-band OTA noise is 59 uV at tt (56 uV of it 1/f,
   18 uV thermal), 52 uV at ss_cold, 60 uV at ss_hot and 65 uV at ff_hot,
   against the plan's 7.5 uV thermal and 4 uV 1/f allowance. About 78% of
   the 1/f noise comes from the NMOS folding sinks on VBN and 20% from the
   CMFB sinks, which are nfet_01v8 at L = 1 um. The thermal part exceeds the
   plan's formula (7.8 uV with its own noise factor of 2.2) because the
   sinks and the NMOS cascodes raise the noise factor well above 2.2. The
   model then reads 71.1 dB SNDR at tt (``signoff sim`` of the ``model``
   bench), 84.2 dB with the noise off and 71.4 dB without the supply ripple,
   so the sndr row is not met. The 1/f part is integrated from 1 Hz; from
   the first bin of the 2^16-point record (31 Hz) it would be 0.78 times as
   large, which does not change the verdict. These figures belong to the
   first drawn OTA1; the next section gives the redesign that followed.

First amplifier redesigned for noise (R9)
   Operating points of that first OTA1 at tt explained the noise. The input
   pair (pfet_01v8_lvt, 8 x 5/1 um a side, 6.6 uA a finger) ran in strong
   inversion at a source-gate voltage of 0.67 V against a threshold of
   0.44 V, a gm/Id of 8.2 and 0.43 mS a side, while the VBN folding sinks
   ran in moderate inversion at a gm/Id of 12.5 and 1.0 mS a side, with
   0.33 mS more in the CMFB sinks. Every device's noise current meets the
   pair's at the folding node, so the noise factor was about 13: of the
   sampled thermal noise on the virtual ground, the sinks gave 48%, the NMOS
   cascodes 15% (through the folding-node capacitance), the PMOS loads 10%,
   the PMOS cascodes 8% and the pair 7%. The 1/f noise of an nfet_01v8 sink
   referred to the input scales as its current over L^2 and gm_in^2.

   The redesign was tried on scratch copies with int1 flattened to its
   schematic, reading the ``model`` bench at tt, each step adding to the one
   before:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - OTA1 noise in band (sampled, 1/f)
        - Model SNDR
      * - first drawn OTA1 (extracted)
        - 59 uV (18, 56)
        - 71.1 dB
      * - 1: input pair 160/1 um a side
        - 43.2 uV
        - 73.7 dB
      * - 2: and the VBN and CMFB sinks at L = 4 um (69 and 23 um wide)
        - 21.3 uV (17.0, 12.9)
        - 79.0 dB
      * - 3: and a 1 pF differential load on the outputs
        - 16.3 uV (10.0, 12.9)
        - 80.5 dB

   At the VBN of the L = 1 um reference an L = 4 um sink carries about 1.3
   times the current per square, hence its width. The load limits the
   amplifier's noise bandwidth in P2, where the settling of about 10 ns
   time constant has room to spare. A pair of 160/0.5 um with the tail at
   200 uA settled faster but sampled more cascode noise, and sinks at
   L = 6 um did not fit the drawn row. The drawn form keeps the pair's W/L
   of attempt 1 at a quarter of its area (80/0.5 um a side, 16 units of
   2 x 5 um), so the virtual-ground parasitic stays near 270 fF; the sinks
   sit in one row of six long units (CMFB sink, VBN sink P, VBN sink N, N,
   P, CMFB sink), where the CMFB sinks at the ends stand in for dummies,
   because dummies at L = 4 um do not fit the amplifier's width; and the
   load is two 0.5 pF MIM units below the switches, one in each direction
   so that each output sees one bottom plate. On the schematic this read
   81.3, 80.5 and 80.4 dB at ss_cold, ss_hot and ff_hot.

   The drawn sinks first left the output common mode 55 mV high at ff_hot.
   The switched-capacitor CMFB settles VCTRL minus the output common mode to
   VBN minus VCM, so any difference between the sinks' current and the
   pair's and loads' shows up as a common-mode error equal to the VCTRL
   shift that corrects it. Long sinks do not track the L = 1 um reference
   over the corners: the VCTRL that the amplifier needs lay 41 mV below VBN
   at ss_cold and 22 mV above it at ff_hot. The VBN sinks were widened by 8%
   (74.4/4 um a side) to centre that range. The CMFB sinks at L = 4 um also
   put 1.5 pF of gate on VCTRL against 0.5 pF of sense capacitors, which
   slows the common mode's settling from the start-up state, so the model's
   step fixture now holds reset for twelve cycles in place of eight.

   ``signoff sim`` of the extracted int1 then read:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
      * - model SNDR (dB)
        - 80.37
        - 80.89
        - 80.57
        - 80.28
      * - OTA1 noise in band, estimate (uV)
        - 15.7
        - 13.8
        - 16.1
        - 17.3
      * - model rejection with the 3-sigma imbalance, DC to 100 kHz / 2.051 MHz (dB)
        - 65.6 / 56.3
        - 63.0 / 49.6
        - 65.6 / 56.1
        - 64.7 / 60.0
      * - int1_settle (ns)
        - 95.9
        - 94.7
        - 115.5
        - 92.7

   ``ota1_ac`` read a gain of 68.9, 70.1, 68.2 and 67.3 dB and differential
   phase margins of 83.8, 86.4, 85.2 and 82.7 degrees (common mode 83.0
   degrees or more), and the 30 samples of ``ota1_psrr`` at tt gave a worst
   of 67.9 dB (62.4 dB at 1 MHz) against 56.1 dB for the first OTA1. With
   sinks 69 um wide, ``mod_dc`` at tt read 0.0297% FS with no decision
   error and 0.594 mW. The ``ota1_ac`` deck rebuilds each loop from the leaf cells and
   now carries the load units too (``benches/gen_loop_ac.py``); without them
   it read 57 degrees at ss_cold in P2.

Amplifier placed 9.75 um too high in the first redraw
   The first LVS of the redrawn int1 found 48 nets against 42, with half of
   the input pair's gates on OUTP. Magic's ``getcell`` puts the cell's lower
   left corner, not its origin, at the box, and the amplifier's AVSS rail
   had moved down with the longer sink row, so the whole amplifier sat
   9.75 um higher and its inn bus landed on the OUTP strap. The amplifier
   is now placed by the bottom of its rail (-42.8 um once the sinks were
   widened), and DRC and LVS pass.

Supply-rejection fixture with a second DC state
   With the redesigned amplifier and the 3-sigma imbalance, the model's
   supply-rejection deck at tt converged to VCMI at -0.65 V. Its servos held
   the virtual grounds at VCMI plus or minus 50 mV, and once VCMI is below
   ground the reset switches (gate at 0 V) conduct between the virtual
   grounds and VCMI, so the servo could hold VCMI itself there. The servo
   reference in that fixture and in ``ota1_psrr`` now stops at 0.2 V, which
   leaves the normal state unchanged and has no such second solution.

Supply term of the model (R16)
   The model's supply rejection comes from its own copy of the extracted
   int1 with a deterministic 3-sigma imbalance on one side: gate sources of
   7.31 mV on the input pair (8 x 5/1 um, pfet_01v8_lvt), 2.48 mV on the
   PMOS loads (8 x 12.5/1 um), 2.76 mV on the VBN folding sinks and
   -5.16 mV on the CMFB sinks (values at tt, from the kit's own threshold
   mismatch expressions for those sizes; the kit gives these 1.8 V devices
   no width mismatch, so no width offset is applied). Signs are chosen so
   that the supply gains add. At tt this gives 53.5 dB from DC to 100 kHz
   and 41.0 dB at 1 MHz, against 56.5 and 41.9 dB for the worst of the 30
   samples of ``ota1_psrr`` on the extracted int1 (CI run of f959d29), so
   the stated imbalance is no better than the Monte Carlo, as required. At
   2.051 MHz it reads 39.6 dB at tt (nominal 65.4 dB), below the plan's
   46 dB target. The figure is an estimate.

Planted load slip (R21)
   The fault ``ota1_load`` draws one PMOS load of OTA1 (the loadp side) 10%
   narrower than its twin, in the layout and the schematic alike. The model
   accepts a width difference between the two sides of a group and measures
   the rejection with it. One ``signoff sim`` of the model with the slip
   read 80.49, 80.41 and 80.11 dB SNDR at tt, ss_hot and ff_hot, against
   80.37, 80.57 and 80.28 dB without it: the rejection from DC to 100 kHz
   fell from 65.6 to 58.9 dB at tt, but at 2.051 MHz, where the model's
   supply tone sits, it read 57.0 dB against 56.3 dB, because the stated
   3-sigma imbalance already sets it there. The fall of about 20 dB that the
   plan expected for the first OTA1 does not occur with the redesigned one,
   so the slip does not take ``model.sndr_db`` below 78 dB through the
   rejection. At ss_cold the slip moves the output common mode to 0.849 V,
   outside the model's 50 mV window, so the model refuses the circuit and
   the row reads no value there. The fault is kept as the plan states it,
   with ``fails = "spec:sndr"``. In the CI run of bd07152 signoff counted
   the ss_cold run as an error and not as a fail, so no item of ``sndr``
   went from pass to fail and the fault was not caught. It stays in as a
   listed miss in ``signoff/pending`` (``spidr:faults:ota1_load``).

Capacitances of the extracted int1
   An AC measurement on the extracted int1 reads Cs1 2.149 pF and Cint1
   4.277 pF per side at tt, about 5% above the 24 MIM units alone (2.035 and
   4.070 pF), from 25 to 28 fF of coupling per unit between the two plate
   nets in the extraction. The ratio moves from 0.500 to 0.502. The
   virtual-ground parasitic, with the input pair's gates, is 324 fF. Whether
   the extraction counts the plate coupling twice was not checked.

Behavioural model and agreement
-------------------------------

The model (``model/``) runs the two delaying integrators in units of full
scale, with the charge-conservation pole and input gain of each stage at
the OTA gain read from its output (R6, R17), slewing then linear settling
in the integrating phase, clipping at the measured output limit, input
noise (kT/C of Cs1 at the corner's temperature and OTA1's ``.noise``
estimate, both turned into white noise of the same in-band power), the
comparator offset, a seeded draw of the MIM unit mismatch, and the supply
ripple through the measured rejection. Its command bench (``python3 -m
model``) simulates the blocks at the corner first (about 65 to 100 s) and
then runs 2^16 cycles of a -6 dBFS tone.

``signoff sim`` of the ``model`` bench at tt read 71.1 dB SNDR, 71.4 dB
without the supply ripple and 84.2 dB without the noise terms, with OTA1's
gain at 68.5 dB at zero output and 47.9 dB at 1.0 V, a pole of 0.99981,
tau 7.9 ns and 52 V/us. ``signoff sim`` of ``agree`` at tt read 0.0198% FS
at each of -0.5, 0 and +0.5 FS, with no decision error in its three
transistor runs. Each of those runs took about 12 minutes for 220 cycles
while five other simulations shared the machine.

   In the CI run of commit 6a97cb1, ``agree`` read 0.0198, 0.0000, 0.0198
   and 0.0198% FS at tt, ss_cold, ss_hot and ff_hot, and the model read
   71.1, 71.9, 71.3 and 70.4 dB SNDR. One of agree's twelve transistor runs
   (ss_hot, 0 FS) counted one decision against the sign of OUT2; its
   weighted mean still equalled the model's. No row gates agree's
   ``decision_errors``, and that run was not examined further. The
   comparator offset read 2.5 uV at every corner, which is the grid of the
   offset ramp (fine step about 10 uV), not a resolved figure.

CI run of commit 6a97cb1
   ``CI=true bash .ci/run`` on a fresh clone with an empty HOME exited 0
   after 82 min 41 s of wall time on 8 cores and 374 min of CPU time.
   ``signoff/int1.toml`` on 3 cores took 2251 s and ended in SIGNOFF PASS.
   ``signoff/spidr.toml`` on 5 cores took 4929 s (spec stage 3344 s, fault
   stage 1584 s) and ended in SIGNOFF OPEN on ``sndr`` and
   ``sndr_transistor``. Both planted faults of the configuration were
   caught: the int2 DAC swap by ``dc_mean`` and the 21-bit sinc3 by
   ``sinc3_bench``. The mod_dc runs took 13 to 16 minutes a corner while
   eight simulations shared the machine, and each ``agree`` corner ran three
   such transistor runs of 220 cycles one after another.

   The run misses the 30-minute aim and the budget of about 200 CPU
   minutes. Twelve ``mod_dc`` runs (four in each configuration and four in
   the DAC-swap fault) and twelve ``agree`` transistor runs make about 5,900
   modulator cycles at 2.5 to 3.5 s a cycle. A 24-cycle copy spent three
   quarters of its time loading device models (about 460 MOSFETs, 164 of
   them in the extracted int1, 20 of those dummies), so the ways left are
   fewer extracted devices (fewer, wider fingers in the drawn OTA), a
   lighter clock generator, and a fault aimed at a shorter bench than
   ``mod_dc``. None of them was tried in this landing.

CI run of commit bd07152
   ``CI=true bash .ci/run`` on a fresh clone with an empty HOME ended after
   72 min 42 s (4362 s) of wall time on 8 cores and 347 min of CPU time,
   while one ``mod_sine`` run outside CI shared the machine on one core.
   ``signoff/int1.toml`` on 3 cores took 2148 s and ended in SIGNOFF PASS.
   ``signoff/spidr.toml`` on 5 cores took 4335 s (spec stage 3448 s, fault
   stage 887 s) and ended in SIGNOFF FAIL, only because the planted load
   slip was not caught (see the R21 note above), so CI exited 1. Every row
   of the specification but ``sndr_transistor`` was met, ``sndr`` among
   them at 80.4, 80.9, 80.6 and 80.3 dB. The DAC-swap fault, now aimed at
   ``dc_mean_typical``, was caught, and so was the 21-bit sinc3. The fault
   stage took 887 s against 1584 s before. The run still misses the 30-minute
   aim and the budget of about 200 CPU minutes; on a 2-core machine it would
   take about 175 minutes.

CI run of commit d115c90
   The same run with the load slip listed in ``signoff/pending`` exited 0
   after 75 min 47 s (4547 s) of wall time on 8 cores and 366 min of CPU
   time, again beside the one ``mod_sine`` run. ``signoff/int1.toml`` on 3
   cores took 2270 s and ended in SIGNOFF PASS; ``signoff/spidr.toml`` on 5
   cores took 4521 s (spec stage 3727 s, fault stage 794 s) and ended in
   SIGNOFF OPEN on ``sndr_transistor`` and the load-slip fault.

Merged extraction of int1
-------------------------

int1 is signed off on the project's own netlist, ``build/layout/int1_merged.spice``.
``make layout`` extracts the drawn cell with Magic as signoff does
(``signoff extract layout/extract.toml int1``), and ``layout/merge.py`` then
writes each group of parallel fingers as one device with the summed width,
``nf`` at the finger count and summed junction areas and perimeters. Devices
with every terminal on one net (the shorted dummies) are dropped. The 180
MOSFETs of Magic's netlist become 45 (172 before the loop-filter margins
work). Magic's own ``ext2spice merge`` was not used, because it writes
``M=``, which shares one mismatch draw among the copies.

Both netlists were run side by side on commit 851dc73 (circuits of cf0d439):
the merged figures are those of its CI run, and Magic's come from ``signoff
sim`` of the same benches at the same corners, with a copy of
``signoff/spidr.toml`` whose ``extracted`` key names Magic's extraction of
the same GDS (two jobs at nice 19, beside that CI run). Merged / Magic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``ota1_ac.gain_db``
     - 69.613 / 69.612
     - 71.281 / 71.285
     - 69.926 / 69.932
     - 67.235 / 67.235
   * - ``int1_step.settle_ns``
     - 109.5 / 109.5
     - 105.3 / 105.4
     - 130.6 / 130.7
     - 108.2 / 108.1
   * - ``model.sndr_db``
     - 80.16 / 79.40
     - 80.57 / 80.47
     - 79.35 / 80.01
     - 79.28 / 79.48
   * - ``model.sndr_no_noise_db``
     - 84.23 / 85.51
     - 85.66 / 85.26
     - 85.42 / 85.39
     - 84.02 / 85.54
   * - ``model.a1_min_in_range_db``
     - 66.02 / 66.08
     - 68.23 / 68.23
     - 61.30 / 60.75
     - 62.45 / 62.67
   * - ``model.ota_noise_uv``
     - 17.97 / 17.97
     - 15.42 / 15.42
     - 18.23 / 18.22
     - 20.16 / 20.17
   * - ``model.psrr_100k_db``
     - 63.19 / 63.16
     - 62.94 / 62.88
     - 65.01 / 65.00
     - 62.75 / 62.74
   * - ``model.psrr_fs_db``
     - 53.04 / 52.99
     - 51.61 / 51.53
     - 56.81 / 56.79
     - 55.12 / 55.07
   * - ``model.step_cm_v``
     - 0.9098 / 0.9097
     - 0.9092 / 0.9088
     - 0.9027 / 0.9003
     - 0.9035 / 0.9047

``ota1_psrr`` with its 30 samples at tt read a worst of 66.57 dB on the
merged netlist against 65.54 dB on Magic's, and 61.20 against 59.95 dB at
1 MHz. The phase margins of ``ota1_ac`` come from the schematic copies and
did not move. The least gain in range moves most, by 0.55 dB at ss_hot,
where the output stack's margins are smallest and the width terms below
shift the cascodes' thresholds; on Magic's netlist it keeps 0.75 dB above the
60 dB row there. On b3a36bc, before the margins work, the same comparison
read the gain within 0.017 dB, the settling within 0.2 ns and the noise
equal, and the merged netlist ran ``int1_step`` 1.5 times, ``ota1_psrr`` 3
times and the model's block simulations 1.4 times faster.

The moves have three causes:

Width terms of the kit at ss and ff
   The kit's subcircuits scale the corner's threshold shift with ``w``, so a
   merged device takes the factor of its total width where each finger took
   that of its own. At tt the shift is zero and the operating points agree
   to 1e-8 V. On b3a36bc, at ss, the input pair's threshold moved by 2.24 mV and the
   other groups by 0.16 to 0.45 mV, which moves the gain by at most
   0.017 dB and the settling by 0.2 ns. The same factor makes the merged
   NMOS groups' mismatch sigma 1.1% low. The merge is kept with this
   difference. Writing one finger with ``m`` and ``mult`` at the count
   would remove it, but puts ``m`` back on the kit's subcircuit.

Sign choice of the model's supply term at tt
   The model picks the sign of each group's stated imbalance at 1 kHz, where
   the CMFB sinks' share is 2e-2 of the supply gain, and the pick followed
   the operating point's convergence error (it also changed when only the
   merged netlist's line order was reversed). On b3a36bc, solved at reltol
   1e-7, both netlists picked the same signs and read 63.86 / 52.70 dB at
   tt, so the merged figure was the right one and Magic's 56.3 dB at
   2.051 MHz came from the other sign. On 851dc73 the two netlists' supply
   figures agree within 0.08 dB at every corner, which fits the same signs;
   the signs themselves were not printed. The pick is still ill-conditioned and stays
   as found.

Sensitivity of one record
   The model's SNDR of one 2^16-cycle record moves between 79.99 and
   81.33 dB at tt when the virtual-ground parasitic is scaled by 0.05%, so
   the SNDR differences above lie inside that spread. The worst of 30
   ``ota1_psrr`` samples differs by 1.8 dB with both seeds, about 1.3 sigma
   of a worst-of-30, which 60 samples cannot settle.

Cost of the transistor modulator
--------------------------------

``mod_dc`` ran at Gear and reltol 2e-4 with eight breakpoint pulses over 13
to 25 ns, about 670 time points a cycle and 13 to 30 minutes a corner under
CI's load. Loading the models and the operating point of the whole modulator
with the merged int1 takes 1.2 s, so almost all of the time is time points,
at about 3 ms each. Every attempt below is a whole ``mod_dc`` (269 cycles,
259 decisions counted) with the merged int1 through ``signoff sim``, with
four to eight simulations sharing the machine. Wrong decisions are counted
against OUT2 at the strobe where abs(OUT2) exceeds 1 mV.

.. list-table::
   :header-rows: 1

   * - Attempt (trapezoidal, reltol 1e-3 unless stated)
     - Points a cycle
     - Time (s)
     - Wrong decisions (tt, ss_cold, ss_hot, ff_hot)
   * - seven 1 ns pulses, four from 0.5 ns before the strobe and three
       about the DFF clock edge, placed from a coarse first run
     - 283 (tt)
     - 239 (tt)
     - 0, not run, not run, 1
   * - five 0.25 ns pulses, three from the strobe and two about the DFF
       clock, placed from a coarse first run
     - 235 to 246
     - 206 to 220
     - 2, 0, 13, 1
   * - breakpoints every 0.25 ns from 0.75 ns before the strobe to 3 ns
       after it and across the DFF clock, placed from a first run at a
       0.2 ns step
     - 253 to 260
     - 214 to 217
     - 1, 0, 3, not run
   * - breakpoints every 0.5 ns over 8 ns about each event
     - 286 to 297
     - 239 to 270
     - 3, 0, 1, 1
   * - the same at reltol 2e-4 and trtol 35
     - 286 to 297
     - 238 to 256
     - 3, 0, 0, 0
   * - the same at reltol 3e-4 and trtol 23
     - 287 to 295
     - 237 to 253
     - 1, not run, not run, 0
   * - breakpoints every 0.25 ns over 8 ns about each event
     - 429 to 436
     - 298 to 308
     - 2, not run, 0, 0
   * - Gear with breakpoints every 0.5 ns over 8 ns
     - 395 to 406
     - 343 to 362
     - 0, not run, 0, 2
   * - trtol 2 with breakpoints every 0.5 ns over 8 ns (kept)
     - 437 to 456
     - 363 to 389 (tt, ss_hot); 342 and 308 at 220 cycles (ss_cold, ff_hot)
     - 0, 0, 0, 0

The first attempts showed two causes. The strobe and the DFF clock come from
slow delay stages, and at reltol 1e-3 the solver crossed their ramps in steps
of up to 3 ns, so the edges wandered by up to 15% of their delay from cycle to
cycle (the strobe at ss_hot between 23.7 and 26.3 ns, the DFF clock between
37 and 41 ns). Breakpoints placed only at the nominal edge then missed the
event in some cycles, which gave the 13 errors at ss_hot. Breakpoints over
8 ns about each edge hold the edges within 0.5 ns. The remaining errors were
on inputs of 1 to 41 mV, and a 43-cycle copy with the StrongARM's nodes saved
showed the cause at tt: inside the breakpoint window the solver still took
steps of 0.1 ns through the latch regeneration, whose time constant is a few
tens of picoseconds there, and the latch nodes flipped within one step. A
tighter Newton tolerance alone (reltol 2e-4 at the same truncation error
tolerance) did not remove them; a truncation error tolerance 3.5 times tighter
(trtol 2) did. With trtol 2, ``mod_dc`` also read no wrong decision at the
crossings that broke decisions before (sf at 1.7 V and -40 C, and ss with
resistors and capacitors low), 458 and 438 points a cycle.

Each event's time is measured by the deck itself: a first transient of two
cycles at a 0.2 ns step finds the strobe and the DFF clock edge of the corner,
and ``alter`` then places the breakpoint pulses before the counted run. The
strobe read 18.3, 22.4, 26.0 and 15.7 ns and the DFF clock 28.7, 34.5, 41.0
and 25.1 ns at tt, ss_cold, ss_hot and ff_hot.

Smaller levers:

Fewer settling cycles
   Counting from cycle 20 instead of 69 gives the same weighted mean within
   the loop's limit-cycle phase (0.0099 to 0.0297% FS against 0.0099 to
   0.0495% FS over the four corners and one crossing, from the same runs), so
   ``mod_dc`` now runs 220 cycles, as ``agree`` already did. This saves 18%.

agree's three points in one transient
   Not taken. Set-up and operating point cost 1.2 s of each run, so one
   transient would save about 2 s a corner.

Lighter clock generator
   Not tried.

``int1_step`` on one copy
   The bench ran two copies of the whole modulator, one on the normal clock
   and one whose step P2 is held for 2 us, at reltol 1e-4 without KLU, and
   took 194 to 223 s a corner in the CI run of 8859ddc, eight runs a CI in
   both configurations. The two copies' differential outputs agree within
   1.2 nV up to the clock edge that ends the step's P2 (tt record of that
   run), so the normal copy only gave the phase length. The bench now runs
   the stretched copy alone with KLU and reads the phase length from the P2
   before the step, as the model's own step fixture does. With ``signoff
   sim`` on the merged int1 it took 47, 47, 43 and 42 s at tt, ss_cold,
   ss_hot and ff_hot, one run a core on an otherwise idle machine, and read
   95.9, 94.5, 115.3 and 92.8 ns, the CI figures. KLU alone on the two
   copies took 164 s at tt, and Gear with KLU 172 s, with the same figure.

``mod_dc`` with the kept settings takes 5.1 to 6.2 minutes a corner with six
simulations sharing the machine, against the 5-minute target, so the target
was not met and stood in ``signoff/pending`` as ``mod_dc_time``. At about 440
points a cycle, ``mod_sine`` (4165 cycles) needs about 90 minutes on one
core, twice the 45-minute target, so it stays out of ``signoff run``.

Both per-bench targets have since left ``signoff/pending``. The lock marks
``sndr_transistor`` out of reach with three recorded attempts (the settings
above, the merged int1, and the review's two trials on 64-cycle copies of
``mod_dc``), and CI's budget is now the whole run: 45 minutes of wall time on
8 cores and 200 core-minutes. The CI run of 851dc73 took 24 min 16 s and
123.8 core-minutes (README), with ``mod_dc`` at 5.3 to 6.0 minutes a corner.

signoff 1.6c reads each entry of the lock's ``out_of_reach`` list as the path
of a record file. In that CI run it printed "error sndr_transistor:
out_of_reach of sndr_transistor: there is no file attempt 1: Gear at reltol
2e-4 ...", so the row shows as an error and not as a measured row out of
reach. The entries are the lock's own text, copied byte for byte, so the
row's reason in ``signoff/pending`` starts with "tool:" and says so. The row
is open either way, because ``mod_sine`` does not run in ``signoff run``;
``make spectrum`` stands in for it.

Noise slip (planted fault)
--------------------------

The model-moving fault ``ota1_sinks`` draws OTA1's folding and CMFB sinks at
L = 1 um, the first drawn amplifier's length, in ``layout/int1.tcl`` and
``circuits/ota1.sp`` alike. The sink row becomes eight two-finger units
(dummy, CMFB P, VBN P, VBN N, VBN N, VBN P, CMFB N, dummy), and the fault's
build remakes the GDS and the merged netlist. DRC, LVS and extraction pass on
the patched copy.

The first widths, 24 and 7.5 um a side from a current ratio of 1.3 per
square, left the sinks short of current: VCTRL sat 60 to 78 mV above VBN and
the model refused the circuit at all four corners (output common mode 0.98
to 1.00 V). The first drawn amplifier's L = 1 um sinks carried 2.5 uA/um,
against 4.35 uA a square in the 74.4/4 um sinks, a ratio of about 1.7, so the
comment in ``circuits/ota1.sp`` and the figure of 1.3 in the first amplifier's
note were wrong. At 30 and 10 um a side, the first amplifier's own widths,
the output common mode is 0.898 to 0.905 V and the model reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR without / with the slip (dB)
     - OTA1 noise (uV)
     - Rejection at 2.051 MHz (dB)
   * - tt
     - 80.18 / 74.77
     - 15.67 / 37.78
     - 52.74 / 43.10
   * - ss_cold
     - 81.53 / 75.43
     - 13.81 / 33.75
     - 49.63 / 41.50
   * - ss_hot
     - 79.20 / 74.93
     - 16.07 / 38.22
     - 56.07 / 43.90
   * - ff_hot
     - 80.26 / 73.71
     - 17.32 / 40.77
     - 60.07 / 44.12

These are ``signoff sim`` runs of the ``model`` bench on the merged netlist
of commit b3a36bc, with and without the patch.

CI run of commit ab19091
   ``CI=true bash .ci/run`` on a fresh clone with an empty HOME exited 0
   after 34 min 51 s (2091 s) of wall time on 8 cores and 173.6 core-minutes
   of CPU time (``/usr/bin/time`` around the script), while one ``mod_sine``
   run outside CI shared the machine on one core. Stages: set-up and pytest
   26 s, layout and merged extraction 6 s, ``signoff/int1.toml`` 144 s
   (SIGNOFF PASS), ``signoff/spidr.toml`` 1911 s (spec stage 1594 s, fault
   stage 316 s, SIGNOFF OPEN on ``sndr_transistor`` and the listed load
   slip). Each ``mod_dc`` took 8.2 to 9.8 minutes, each ``agree`` corner 22
   to 25 minutes (three transistor runs one after another), each ``model``
   corner 1.8 to 2.4 minutes and each ``int1_step`` 3 to 3.4 minutes. No
   wrong decision was counted in any ``mod_dc`` or ``agree`` run.
   ``int1_settle`` read 95.9, 94.5, 115.3 and 92.8 ns in both configurations.
   The noise slip read 73.9 to 75.4 dB and was caught. The CPU time is below
   the budget of 200 core-minutes; on 2 cores the same work is estimated at
   about 90 minutes, half the CPU time plus the last ``agree`` corner's tail,
   against the 100-minute budget. ``mod_dc`` misses its 5-minute target
   under this load.

   The model now prints the least OTA1 gain inside integrator 1's state range
   at -6 dBFS (about -0.82 to +0.82 V differential): 62.5, 65.9, 50.7 and
   58.2 dB at tt, ss_cold, ss_hot and ff_hot, against 68.9, 70.1, 68.2 and
   67.3 dB at zero output. With the SNDR read on the record as it is, the
   model reads 80.2, 81.5, 80.0 and 80.3 dB, and 85.1, 85.9, 85.3 and 85.0 dB
   with its noise off.

CI run of commit b61d7e2
   The same run after the finger merge gained its pytest and ``.ci/run``
   its CPU-time line exited 0 after 32 min 49 s of wall time on 8 cores and
   166.7 core-minutes, again beside the one ``mod_sine`` run. Stages: set-up
   and pytest 30 s, layout 7 s, ``signoff/int1.toml`` 145 s (SIGNOFF PASS),
   ``signoff/spidr.toml`` 1786 s (spec stage 1446 s, fault stage 340 s,
   SIGNOFF OPEN on the same two items). ``mod_dc`` took 7.1 to 7.7 minutes a
   corner and ``agree`` 20 to 22 minutes. Every figure equalled the run of
   ab19091, and no run counted a wrong decision. The 2-core estimate is
   about 85 minutes.

Spectrum of ab19091
   ``make spectrum``'s bench (``signoff sim benches/modulator.toml mod_sine
   --corner tt``) ran once on commit ab19091, with the merged int1 and the
   kept solver settings, beside the CI runs of ab19091 and b61d7e2. It read
   84.95 dB SNDR against 81.35 dB for the ideal loop on the same stimulus,
   with no wrong decision in 4160 and 408 time points a cycle, in 101
   minutes of CPU time (106 minutes of wall time). The strobe read 18.2 ns
   and the DFF clock 28.6 ns. This is the first transistor figure of the
   redesigned OTA1. ``sndr_transistor`` is met by it, but the bench takes
   about twice its 45-minute target, so it is not back in ``signoff run``
   and the row stays in ``signoff/pending``.

CI run of commit 8859ddc
   ``CI=true bash .ci/run`` on a fresh clone with an empty HOME and nothing
   else running exited 0 after 36 min 45 s (2205 s) of wall time on 8 cores
   and 198.8 core-minutes as the script prints it. Stages: set-up and pytest
   38 s, layout 10 s, ``signoff/int1.toml`` 241 s (SIGNOFF PASS),
   ``signoff/spidr.toml`` 1913 s (spec stage 1540 s, fault stage 372 s,
   SIGNOFF OPEN on ``sndr_transistor`` and the listed load slip). ``mod_dc``
   took 7.1 to 7.8 minutes a corner, ``agree`` 21.6 to 23.4, ``model`` 2.2
   to 2.6 and ``int1_step`` 3.0 to 3.7 (eight runs). The code is that of
   b61d7e2, and every figure equalled its run, but the same work cost 32
   core-minutes more on this machine. The sum of the run folders' times was
   196.6 minutes; placing the same runs in the same order on two workers
   gives about 99 minutes for the three signoff stages, so with set-up the
   2-core estimate sat at the 100-minute budget. That led to the one-copy
   ``int1_step`` above.

CI run of commit 711a16a
   The same run with the one-copy ``int1_step``, on a fresh clone with an
   empty HOME and nothing else running, exited 0 after 35 min 26 s (2126 s)
   of wall time on 8 cores and 180.2 core-minutes. Stages: set-up and pytest
   46 s, layout 10 s, ``signoff/int1.toml`` 76 s (SIGNOFF PASS),
   ``signoff/spidr.toml`` 1992 s (spec stage 1573 s, fault stage 417 s,
   SIGNOFF OPEN on the same two items). ``int1_step`` took 33 to 59 s a
   corner and read the same 95.9, 94.5, 115.3 and 92.8 ns in both
   configurations; ``mod_dc`` took 7.5 to 8.8 minutes, ``agree`` 21.3 to
   23.8 and ``model`` 2.3 to 2.6, and every other figure equalled the run of
   8859ddc, with no wrong decision. The run folders' times sum to 177.6
   minutes; the same runs in the same order on two workers take 1.8, 76.2
   and 11.8 minutes for int1's configuration and the spec and fault stages,
   so with set-up, layout and the fault builds the 2-core estimate is about
   92 minutes, against the budget of 100.

CI run of commit 9a5a2f0
   The run after ``int1_step``'s post and the model's step fixture came to
   share one reader of the stretched phase, on a fresh clone with an empty
   HOME and nothing else running, exited 0 after 30 min 54 s of wall time on
   8 cores and 156.2 core-minutes. Stages: set-up and pytest 38 s, layout
   8 s, ``signoff/int1.toml`` 53 s (SIGNOFF PASS), ``signoff/spidr.toml``
   1753 s (spec stage 1390 s, fault stage 362 s, SIGNOFF OPEN on the same
   two items). ``mod_dc`` took 6.2 to 7.3 minutes a corner and ``agree``
   19.1 to 21.2, and every figure equalled the run of 711a16a. The same work
   cost 24 core-minutes less than in that run, so this machine's speed moves
   by 15 to 20% from run to run. The run folders give about 80 minutes on 2
   cores. This run was run A of the datasheet until the loop-filter margins
   work.

CI run of commit 851dc73
   The run of the loop-filter margins work (circuits of cf0d439), on a fresh
   clone with an empty HOME, exited 0 after 24 min 16 s of wall time on 8
   cores and 123.8 core-minutes, with ``make spectrum`` on one core and a
   run of int1 on Magic's netlist (two jobs at nice 19) beside it. Stages:
   set-up and pytest 27 s, layout 5 s, ``signoff/int1.toml`` 34 s (SIGNOFF
   PASS), ``signoff/spidr.toml`` 1390 s (spec stage 1138 s, fault stage
   252 s, SIGNOFF OPEN on ``sndr_transistor`` and the listed ``ota1_load``
   miss). ``agree`` took 16.2 to 17.6 minutes a corner, ``mod_dc`` 5.3 to
   6.0, ``powerup`` 2.1 to 2.4, ``model`` 1.2 to 1.5 and ``int1_step`` 26
   to 31 s. It cost 32 core-minutes less than the run of 9a5a2f0 although it
   adds ``powerup``: ``agree`` and ``mod_dc`` each ran about 16% faster,
   about the machine's run-to-run spread noted above; the cause was not
   traced. Its core-minutes over two cores give about 65 minutes on a
   2-core machine. This run was run A of the datasheet until int2 and quant were drawn.

CI run of commit ac6a0e2
   The landing's last commit, which changes documents and pending reasons
   only, on a fresh clone with an empty HOME and layout work at nice 19
   beside it: exit 0 after 24 min 59 s of wall time on 8 cores and 123.6
   core-minutes. Stages: set-up and pytest 30 s, layout 6 s,
   ``signoff/int1.toml`` 41 s (SIGNOFF PASS), ``signoff/spidr.toml`` 1422 s
   (spec stage 1196 s, fault stage 226 s, SIGNOFF OPEN on the same two
   items). Every figure of ``values.csv`` equals that of the run of 851dc73.

Loop-filter margins (R30, R31, R36, R38)
----------------------------------------

OTA1's least gain over integrator 1's range at -6 dBFS read 62.5, 65.9, 50.7
and 58.2 dB at tt, ss_cold, ss_hot and ff_hot, and its output common mode
settled 30 to 73 mV from VCM on the schematic. The figures below come from DC
sweeps of the schematic integrator in the model's static fixture (bias lines
from the bias block, output swept to +-0.82 V differential, the -6 dBFS
range), except where a run is named. "Margin" is Vds - Vdsat of one device.

Starting point
   At ss_hot and -0.82 V the NMOS cascode kept 7 mV of margin and the folding
   sink 153 mV, and at +0.82 V the PMOS cascode 54 mV and the load 90 mV. The
   triode device that makes VCN put the folding nodes too high, and the
   cascode's gm/gds fell from 161 at the quiescent point to 8. The SC-CMFB
   holds the output common mode at VCM + (VCTRL - VBN), and VCTRL settled 1
   to 73 mV below VBN because the L = 4 um sinks copied an L = 1 um
   reference, whose current per square follows the corners differently.

Attempt 1, bias alone: least gain 63.3, 66.5, 52.7, 59.4 dB
   The VBN reference and its copies were drawn at L = 4 um, and each cascode
   replica at the current per um and length of the cascodes it biases. VCTRL
   then sat 14 to 17 mV below VBN at every corner, but the ss_hot cascodes
   still kept only 25 mV (NMOS) and 37 mV (PMOS).

Attempt 2, the split of each stack: least gain 64.2, 66.4, 59.0, 60.9 dB
   VCN was lowered (triode device 0.42 to 0.55 um wide), VCP raised (1.2 to
   1.7 um), the NMOS cascodes widened from 60 to 90 um so that they run at
   2/3 of their replica's current per um, and the sinks narrowed to
   69.4 um to centre VCTRL on VBN. Every device kept 50 mV or more but the
   ss_cold loads (49 mV), and ss_hot stayed at 59.0 dB. The sink margin
   spreads by 35 mV between ss_hot and ff_hot with the triode device, so
   the NMOS stack has about 180 mV to share at ss_hot.

Attempt 3, wider PMOS cascodes: 59.2 and 59.4 dB at ss_hot
   With 240 and 300 um PMOS cascodes and their replica scaled, VCP follows
   the smaller Vdsat, so the margin went to the loads, not to the cascodes.
   Shortening the cascodes to L = 0.7 um read 58.9 dB. Not kept.

Attempt 4, the input pair at L = 1 um: met
   The pair at 80/0.5 um had gm/gds of 21, and its output conductance at the
   folding node was about three times the sinks', so it set the NMOS side's
   output resistance at every output. At 80/1 um its gm/gds is 71 and the
   least gain read 66.9, 68.9, 61.6 and 63.4 dB with the attempt-2 bias. It
   costs the pair's gm: Vdsat rose from 107 to 149 mV at tt, the model's
   OTA1 noise from 15.7 to 18.0 uV at tt on the drawn int1, and its SNDR
   fell by 0.1 to 1.0 dB. At 100 and 120 um the model at ff_hot read 18.9
   and 18.5 uV against 19.4 uV at 80 um, but a wider pair needs a taller
   pair row, which moves every row above it, and was not drawn. The SNDR
   aim of 80 dB is missed by up to 0.7 dB (figures in the README).

OTA2
   Its sinks followed the L = 1 um reference. With the L = 4 um reference they
   moved to 30/4 and 8/4 um, and the NMOS cascodes to 36 um as in OTA1. Every
   device of its output stack keeps 52 mV or more at +-0.64 V (integrator 2's
   range), the least gain there reads 67.5, 69.3, 66.1 and 64.9 dB, and VCTRL
   sits 6 to 7 mV below VBN. ``model`` prints it as ``a2_min_in_range_db``.

Drawn int1's common mode 20 mV above the schematic's
   After attempt 4 the drawn int1 held VCTRL 18 to 23 mV above VBN, the
   schematic 1 to 2 mV, and the model's step fixture read 0.931 to
   0.936 V on the drawn int1. The kit selects its model bin by the width of
   one finger, and the schematic wrote each device as one wide finger: with
   the drawn finger counts as ``nf`` in ``circuits/ota1.sp`` the schematic
   reads 21 to 24 mV as well, and the loads carry 5% more. The schematic now
   carries each device's drawn ``nf`` (LVS still matches), and the sinks
   went back to 74.4 um, which puts VCTRL 2 to 4 mV from VBN. The model's
   step fixture on the drawn int1 then read 0.903 to 0.910 V.

Noise slip left the model's window at ss_cold
   With L = 1 um widths that carry exactly the L = 4 um sinks' current at tt
   (27.6 and 9.2 um, 2.67 uA/um at the new VBN) the model's step fixture read
   the slipped int1 at 0.940, 0.959, 0.929 and 0.924 V, so ss_cold was an
   error. The static set point was within 1 to 19 mV, and the rest is the
   charge that the CMFB switches leave on VCTRL, whose gate load is a tenth of
   the L = 4 um share's. At 30 and 10 um a side (8% more current at tt) it
   reads 0.898, 0.935, 0.880 and 0.875 V, and the patch keeps those widths.

Ideal IBIAS at 0 V supplies
   In the power-up bench an ideal 10 uA source drove IBIAS to about 90 V
   while AVDD was at 0 V, and the transient stopped within the first
   microsecond on a time step too small. The bench takes the 10 uA from a
   source that runs out of voltage near AVDD, as ``bias_start`` does.

Power-up and the minimum reset time
   ``powerup`` ramps AVDD and DVDD from 0 V in 10 us with RSTN low and
   nothing preset. On the schematic (``signoff sim --schematic``, cf0d439)
   VBN settles within 1 mV 2.7 to 6.1 us after the ramp, VCMI 8.1 to
   13.0 us, and both integrators' common mode 6.6 to 10.0 us, the slowest at
   ss_cold. RSTN is released 20 us after the ramp, the minimum reset time
   that the README states, and the common mode reads within 6 mV of VCM 10
   and 50 cycles later at every corner. Inside a cycle it still moves by
   -30 to +53 mV on int1 and -20 to +26 mV on int2. In the CI run of 851dc73
   (merged int1) the rows read within 0.8 mV on int1 and 6.5 mV on int2 at
   every corner, and on the schematic (``make schematic`` on the same
   commit) within 3.1 and 5.3 mV. ``mod_dc`` and ``agree`` start from a DC
   point with the supplies up and RSTN low for 2 us, which leaves the
   outputs' common mode far above VCM at the release. They print each
   integrator's common mode at the release, from VCM (``cm1_release_mv``:
   669 to 736 mV on int1 and 560 to 654 mV on int2 over the corners in that
   CI run), and leave it 16 cycles to settle before the first counted
   cycle; the common mode at that cycle is not printed. ``int1_step``
   presets VCTRL at 0.69 V and the model's step fixture at VBN, and both
   print the preset.

Faults on the final circuit (R36)
   Every patch applies to the final files. The model on the drawn int1
   (runs of cf0d439's files with ``signoff sim``, four corners):

   .. list-table::
      :header-rows: 1

      * - Corner
        - SNDR, none / noise slip / load slip (dB)
        - OTA1 noise, none / noise slip (uV)
        - Step fixture common mode, noise slip / load slip (V)
      * - tt
        - 80.16 / 73.26 / 80.23
        - 17.98 / 46.91
        - 0.898 / 0.892
      * - ss_cold
        - 80.57 / 74.47 / 80.91
        - 15.42 / 40.95
        - 0.935 / 0.893
      * - ss_hot
        - 79.35 / 72.99 / 80.10
        - 18.23 / 46.81
        - 0.880 / 0.888
      * - ff_hot
        - 79.28 / 72.35 / 79.46
        - 20.16 / 51.62
        - 0.875 / 0.891

   The noise slip is caught at every corner. The load slip gives a figure at
   every corner now and stays a listed miss.

Datasheet and the schematic int1
--------------------------------

The datasheet's tables are written by ``doc/table.py`` and its curves by
``doc/plots.py`` (``make datasheet``), from the run folders that
``doc/runs.toml`` names with the runs that made them: A, the CI run of
23c861e (int1, int2 and quant extracted); B, ``make schematic`` on its
circuits (every block's schematic); C, ``make spectrum`` on 35815be, whose
circuits 23c861e keeps. The table holds every row of the locked limits and
of ``signoff/spidr.toml``, and fails on a row without a label, a missing
corner, a missing sample or an unreadable value. Before int2 and quant were
drawn the runs were the CI run of 851dc73, ``make schematic`` on it and
``make spectrum`` on cf0d439, and before the loop-filter margins work the
CI run of 9a5a2f0, ``make schematic`` on d880594 and ``make spectrum`` on
9a5a2f0; their figures are kept in the notes below where they explain a
change.

The model on the schematic int1
   The model's characterisation finds OTA1's device groups (input pair,
   loads, folding and CMFB sinks) by the nets of Magic's flat extraction,
   ``xota_foldp`` and so on, so it refused the schematic, where OTA1 and
   CMFB1 are subcircuit instances: "too few ota1 devices on its xota_*
   nets". It now writes the schematic int1 flat in the same way before it
   reads it (``flatten_cell``); an extracted int1 comes back unchanged, so
   the extracted figures do not move. pytest covers the flat form, an unchanged
   flat cell, a wrong node count and a second level of hierarchy.

The model's common-mode window at ss_cold
   On the schematic at ss_cold the model stopped in its step fixture:
   "output common mode at 0.830 V". The fixture resets the loop for 12
   cycles, and int1's output common mode falls from about 1.55 V at
   start-up through 0.9 V and is still falling when the step's record ends
   (0.834 V at 6.0 us, 0.830 V at 7.3 us). In the CI run of 9a5a2f0 the same fixture read
   0.862 V at ss_cold, 12 mV inside its 50 mV window, and 0.903, 0.907 and
   0.934 V at tt, ss_hot and ff_hot; on the schematic 0.878, 0.884 and
   0.901 V. ``agree`` at ss_cold stopped on the same check, and so did the
   planted load slip's model run at ss_cold in that run (0.850 V), which the
   listed miss of ``ota1_load`` in ``signoff/pending`` puts down to the
   slip itself; that run's other three corners still read above 78 dB, so
   the miss stands either way. The
   ``int1_step`` bench resets for 8 cycles and does not read the common
   mode. The slow decay over many cycles fits a switched-capacitor CMFB,
   which corrects a fraction of its error each cycle, started far from its
   settled point; neither deck starts from a settled common mode. It was not
   fixed in the landing of d880594, because a change to the fixture moved
   every model figure of that landing's CI run; the fix (a longer reset or an initial
   condition at the settled common mode, in both decks) is left open, and
   the refused corners are printed in the datasheet. The loop-filter
   margins work above fixed it: the control voltage now balances at VBN,
   the fixture starts it there, and the schematic int1 reads 0.908 to
   0.912 V at every corner, ss_cold included (``make schematic`` on 851dc73).

Spectrum of 9a5a2f0
   ``make spectrum`` on a clone of 9a5a2f0, beside ``make schematic`` and
   the datasheet work, read 84.95 dB against 81.35 dB for the ideal loop,
   no wrong decision in 4160 and 408 time points a cycle, in 111 minutes of
   wall time (6672 s, one core): the figures of the run on ab19091, whose
   circuits are the same. The model, with its noise terms, reads 77.2 dB on
   the same tone and 4096-cycle record and 80.2 dB on the row's 65,536
   cycles; a 16-bin band makes one short record's figure move by a few dB.

Spectrum of cf0d439
   ``make spectrum`` on a clone of cf0d439, the circuits of the loop-filter
   margins work, started before that landing's CI run and run beside it,
   ``make schematic`` and a run on Magic's netlist, read 84.69 dB against
   81.35 dB for the ideal loop, no wrong decision in 4160 and 408 time
   points a cycle, in 73 minutes of wall time (4409 s, one core). The model,
   with its noise terms, reads 76.7 dB on the same tone and 4096-cycle
   record and 80.2 dB on the row's 65,536 cycles (``make datasheet``).

Drawn against schematic
   From the CI run of 851dc73 and ``make schematic`` on it, int1 extracted /
   schematic:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
      * - OTA1 DC gain (dB)
        - 69.61 / 69.60
        - 71.28 / 71.27
        - 69.93 / 69.91
        - 67.24 / 67.23
      * - Least OTA1 gain in range (dB)
        - 66.02 / 66.09
        - 68.23 / 68.10
        - 61.30 / 61.07
        - 62.45 / 62.53
      * - Settling to 0.1% (ns)
        - 109.5 / 100.1
        - 105.3 / 97.5
        - 130.6 / 120.7
        - 108.2 / 97.5
      * - Virtual-ground parasitic (fF)
        - 464 / 356
        - 439 / 330
        - 473 / 365
        - 480 / 372
      * - Model SNDR (dB)
        - 80.16 / 79.70
        - 80.57 / 80.30
        - 79.35 / 79.96
        - 79.28 / 79.43
      * - Model OTA1 noise (uV)
        - 17.97 / 17.74
        - 15.42 / 15.19
        - 18.23 / 18.01
        - 20.16 / 19.96
      * - Model supply rejection to 100 kHz (dB)
        - 63.19 / 68.30
        - 62.94 / 67.44
        - 65.01 / 70.17
        - 62.75 / 71.21
      * - Model step fixture common mode (V)
        - 0.910 / 0.911
        - 0.909 / 0.911
        - 0.903 / 0.908
        - 0.904 / 0.912
      * - int1 common mode after power-up (mV)
        - 0.41 / 2.15
        - 0.77 / 3.00
        - -0.25 / 2.78
        - -0.55 / 1.56
      * - int2 common mode after power-up (mV)
        - -3.00 / -3.00
        - -6.42 / -5.20
        - -3.12 / -2.12
        - -0.89 / -0.24
      * - ``agree`` (% FS)
        - 0.0396 / 0.0198
        - 0.0198 / 0.0198
        - 0.0198 / 0.0198
        - 0.0396 / 0.0198

   The power at tt reads 0.594 / 0.594 mW, the weighted mean 0.0099% FS at
   every corner on both, with no wrong decision, and the worst of 30 supply
   rejections at tt 66.6 / 73.1 dB (DC to 100 kHz) and 61.2 / 63.7 dB
   (1 MHz). The drawing adds about 108 fF to the virtual ground, which costs
   8 to 11 ns of settling. The fall in DC rejection has not been traced to a
   net; the model's 3-sigma figure falls the same way, by 4.5 to 8.5 dB. The
   model reads the schematic int1 at every corner now, ss_cold included.

Second integrator and quantizer drawn (R34, R35, R37)
-----------------------------------------------------

int2 and quant are drawn by ``layout/int2.tcl`` and ``layout/quant.tcl`` and
signed off in ``signoff/int2.toml`` and ``signoff/quant.toml`` on their
merged extractions, as int1 is. The modulator's configurations list int1,
int2, quant, clkgen and bias as leaves. The figures below name their runs;
"extracted" is the merged netlist of the drawn block.

Shared drawing procedures
   The row and device procedures of ``layout/int1.tcl`` moved into
   ``layout/cells.tcl``, which every script sources. int2 was first drawn
   by following int1's script, and ``duplicates`` then found 210 lines of
   the switch block and most of the amplifier, capacitor array and
   top-level joins written twice. They are now procedures of
   ``cells.tcl`` (``switch_block``, ``ota_block``, ``cap_array`` and the
   joins) that each script calls with its own tables. int1's and int2's
   GDS were compared shape for shape with KLayout after each step and did
   not change. ``cells.tcl`` is 755 lines, so it is no longer small; it is
   the drawing of a folded-cascode integrator with its switch block and
   array, which both integrators share, with the amplifier rows' devices
   and nets held once. ``duplicates --repo layout`` still pairs int1.tcl
   with int2.tcl: the switch device table, the amplifier rows' kinds,
   widths and heights, and the trunk list, each block's own sizes and
   coordinates in tables of the same columns, which it counts as the same
   shape, with a few lines alike to the letter. They were left as they are, so the issue's "no block of six
   lines repeated between the layout scripts" is not met to the letter.

int2's common mode 30 mV above the schematic's
   With OTA2's devices written as single fingers in ``circuits/ota2.sp``
   (only the input pair and the CMFB share carried ``nf``), the drawn int2
   read +34 mV at tt in ``powerup`` and the schematic +2.4 mV. In
   ``int2_gain``'s operating point, whose servo holds the output common
   mode at VCM, VCTRL sat 29 mV above VBN on the extracted int2 and 0.3 mV
   on the schematic. The sinks are drawn as four 7.5 um fingers, in the
   same width bin of the kit as one 30 um finger, but the kit's models
   follow the finger count too, as int1's did (loop-filter margins above).
   With every device's drawn ``nf`` in the schematic, it read the same
   29 mV. The sinks went from 30 to 32.4 um (8.1 um fingers), which puts
   VCTRL at VBN +0.2, +6.5, -2.6 and -7.8 mV at tt, ss_cold, ss_hot and
   ff_hot (schematic with the drawn ``nf``), and the drawn int2 reads
   +3.4 mV at tt in ``powerup`` (``signoff sim``, tt).

The quantizer's built-in offset
   The first cut of the drawn quant read about +7 mV of offset with no
   mismatch, and failed its 1 mV decision. About 0.5 fF from k3 and ffck to
   ln alone and about 1 fF more on sp than on sn set it. Dummies between
   every finger of the StrongARM's pairs, twin nets wired with equal track
   and lane lengths, and a gap between the DFF clock's delay chain and the
   StrongARM brought ln and lp within 0.03 fF and sp and sn within
   0.15 fF, and the offset to +0.2 to +0.4 mV at tt (an input sweep of the
   extracted quant). The model measures it through quant's ports: -352 uV
   at tt, added to OUT2. The decision at 1 mV takes 1.2 to 2.6 ns against
   0.34 to 0.73 ns on the schematic, from that residual offset and about
   20 fF on ln and lp, where the schematic now has no wire load.

The quantizer's planted slip
   ``tests/faults/quant_latch_gate.patch`` puts the gate of one finger of
   the StrongARM's NMOS cross-coupled pair on pc, a slip of one gate
   contact. ``signoff/quant.toml`` catches it in LVS. With the gate on ln
   instead, the finger shorted ln to lp, which the drawing script refuses
   before LVS is reached, so pc was chosen.

Wire loads
   The estimated wire loads of int2, OTA2, CMFB2, quant, the StrongARM,
   the SR latch and the DFF were removed from ``circuits/``, because the
   extraction replaces them and LVS refuses ideal capacitors, as for int1.
   ``quant_tran`` takes clkgen from its own include, so that
   ``signoff/quant.toml`` lists quant alone.

The model on the drawn cells (R34)
   The model and ``agree`` take every cell that the sign-off netlist holds
   and add from ``circuits/`` only the parents it lacks. Both integrators
   are written flat, their amplifiers' inner nets named ``xota_*`` as in
   the extraction, and OTA2's devices are found by those nets. The
   comparator's offset is measured through quant's ports, with Y read
   before each strobe. Before int2 and quant were drawn, this gave the
   figures of the CI run of 851dc73 at tt to the printed digit, the
   comparator through the schematic quant included.

Spectrum of 35815be (run C)
   ``make spectrum`` on a clone of 35815be, whose circuits 23c861e keeps,
   started before that commit's CI run and sharing the machine with two CI
   runs and ``make schematic``, read 83.31 dB against 81.35 dB for the
   ideal loop, no wrong decision in 4160 and 405 time points a cycle, in
   88 minutes of wall time (5306 s, one core). The DFF clock now lags the
   strobe by 15 ns against 10 ns (33.2 ns against 28.6 ns at tt) with the
   delay chain drawn. The model, with its noise terms, reads 76.4 dB on the
   same tone and 4096-cycle record and 80.1 dB on the row's 65,536 cycles
   (``make datasheet``). The figure is 1.4 dB below cf0d439's 84.69 dB; the
   cause was not traced, and both are above the 78 dB row.

Drawn against schematic
   Extracted (the CI run of 23c861e) / schematic (``signoff sim
   --schematic`` of ``model``, ``powerup`` and ``quant_tran`` in
   ``signoff/spidr.toml`` and of ``int2_gain`` in ``signoff/int2.toml``, on
   the same circuits):

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
      * - OTA2 DC gain in int2, gates static (dB)
        - 68.17 / 68.17
        - 69.83 / 69.83
        - 68.55 / 68.55
        - 65.72 / 65.72
      * - Least OTA2 gain over int2's range (dB)
        - 66.81 / 66.86
        - 68.55 / 68.68
        - 65.80 / 65.68
        - 63.99 / 64.05
      * - int2 common mode after power-up (mV)
        - 3.46 / 2.04
        - 8.93 / 7.27
        - -0.06 / -0.14
        - -1.79 / -1.58
      * - Decision at 1 mV (ns)
        - 1.575 / 0.438
        - 2.561 / 0.728
        - 1.989 / 0.597
        - 1.232 / 0.340
      * - Y settled ahead of P2D (ns)
        - 216.3 / 221.6
        - 211.4 / 218.2
        - 204.0 / 211.6
        - 219.3 / 223.8
      * - Comparator offset, model (uV)
        - -352 / 2.5
        - -268 / 2.5
        - -352 / 2.5
        - -414 / 2.5

   The DC gain is the same to the printed digit, because the merged netlist
   holds the schematic's devices with their drawn finger counts and DC
   sees no capacitance. The schematic's 2.5 uV offset is the grid of the
   model's ramp.

The model before and after
   Before int2 and quant were drawn (the CI run of 851dc73) / after (the CI
   run of 23c861e):

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
      * - ``model.sndr_db``
        - 80.16 / 80.08
        - 80.57 / 81.05
        - 79.35 / 79.93
        - 79.28 / 78.88
      * - ``model.sndr_no_noise_db``
        - 84.23 / 84.31
        - 85.66 / 84.58
        - 85.42 / 84.30
        - 84.02 / 85.29
      * - ``model.a2_min_in_range_db``
        - 67.49 / 66.81
        - 69.48 / 68.55
        - 66.65 / 65.80
        - 64.77 / 63.99
      * - ``model.offset_uv``
        - 2.5 / -351.7
        - 2.5 / -268.3
        - 2.5 / -351.7
        - 2.5 / -414.2
      * - ``agree.mean_diff_pct``
        - 0.0396 / 0.0396
        - 0.0198 / 0.0198
        - 0.0198 / 0.0396
        - 0.0396 / 0.0396
      * - noise slip ``model.sndr_db``
        - 73.26 / 73.03
        - 74.47 / 74.42
        - 72.99 / 73.05
        - 72.35 / 72.49

   The int1 figures (gain, settling, noise, supply rejection) did not move.
   The SNDR moves by -0.4 to +0.6 dB, within the spread of one record
   (merged extraction of int1, above); ff_hot's 78.88 dB keeps 0.88 dB
   above the limit. The noise slip is still caught at every corner, and
   ``agree`` and every transistor run counted no wrong decision.

CI run of commit 23c861e
   With int2 and quant drawn, on a fresh clone with an empty HOME, with
   ``make spectrum`` on one core and the schematic runs above (three jobs
   at nice 19) beside it: exit 0 after 27 min 6 s of wall time on 8 cores
   and 139.0 core-minutes. Stages: set-up and pytest 30 s, layout 10 s,
   ``signoff/int1.toml`` 36 s, ``signoff/int2.toml`` 5 s,
   ``signoff/quant.toml`` 89 s (each SIGNOFF PASS), ``signoff/spidr.toml``
   1455 s (spec stage 1202 s, fault stage 253 s, SIGNOFF OPEN on
   ``sndr_transistor`` and the listed ``ota1_load`` miss). ``agree`` took
   15.6 to 17.5 minutes a corner, ``mod_dc`` 5.0 to 5.7, ``powerup`` about
   2 and the model 2.4 to 2.8, whose comparator ramps now run through the
   whole quant. Its core-minutes over two cores give about 70 minutes on a
   2-core machine. This run is run A of the datasheet.

CI run of commit 667acf9
   The amplifier rows' devices and nets held once in ``layout/cells.tcl``
   (every GDS, the faults' included, the same shape for shape) and the
   documents of this work, on a fresh clone with an empty HOME, with ``make
   schematic`` (seven jobs) and ``make spectrum`` sharing the 8 cores: exit
   0 after 39 min 14 s of wall time and 164.0 core-minutes. Stages: set-up
   and pytest 40 s, layout 17 s, ``signoff/int1.toml`` 58 s,
   ``signoff/int2.toml`` 12 s, ``signoff/quant.toml`` 174 s (each SIGNOFF
   PASS), ``signoff/spidr.toml`` 2050 s (spec stage 1781 s, fault stage
   269 s, SIGNOFF OPEN on the same two items). Every figure of
   ``values.csv`` equals that of the run of 23c861e. The wall time is that
   of a machine shared with 8 more simulations, within the 45-minute budget
   even so.

CI run of commit 68f91fd
   The last commit of this work that changes anything but documents (a
   pytest added), on a fresh clone with an empty HOME and nothing else
   running: exit 0 after 25 min 24 s of wall time on 8 cores and 136.7
   core-minutes. Stages: set-up and pytest 26 s, layout 11 s,
   ``signoff/int1.toml`` 32 s, ``signoff/int2.toml`` 6 s,
   ``signoff/quant.toml`` 92 s (each SIGNOFF PASS), ``signoff/spidr.toml``
   1357 s (spec stage 1088 s, fault stage 268 s, SIGNOFF OPEN on the same
   two items). Every figure of
   ``values.csv`` equals that of the run of 23c861e.


Input range and overload recovery (R42)
---------------------------------------

The input range comes from the model, and the recovery from a full-scale
overload from a transistor bench. Figures marked "model" come from the model
bench with its parameters simulated on the extracted int1, int2 and quant;
figures marked "transistors" come from ngspice runs of the whole modulator
with those blocks extracted and the clock generator and bias block as
schematics.

Level sweep in the model bench
   After its -6 dBFS figures, ``python3 -m model`` runs ``tone_run`` (the
   row's record, 65,536 counted cycles) at 20 levels from -80 to 0 dBFS on
   the same parameters and seed, saves ``level_sweep.json`` in its run
   folder and prints ``peak_sndr_db``, ``peak_level_dbfs``,
   ``zero_sndr_level_dbfs``, ``dynamic_range_db`` and ``max_input_dbfs``
   (``model/level.py``). The level of 0 dB SNDR comes from a least-squares
   line through the points at -40 dBFS and below, whose slope must lie
   between 0.8 and 1.2, and the dynamic range runs from it to the level of
   the peak. The maximum input is the last level, going up from the peak,
   before the SNDR first falls below 78 dB. A sweep that gives no range
   prints its reason and leaves the -6 dBFS figures to be judged.

   ``signoff sim -j 1 signoff/spidr.toml model --corner
   tt,ss_cold,ss_hot,ff_hot`` on commit 12bb126 (model) took 12 min 59 s
   for the four corners on one core. The sweep took 25.9, 29.4, 26.0 and
   27.0 s at tt, ss_cold, ss_hot and ff_hot, which adds about 1.8
   core-minutes to CI, and every -6 dBFS figure equals that of the CI run
   of 23c861e. A first grid of 22 levels took 33 s at tt on a loaded
   machine, so -9 and -7 dBFS were dropped.

Output common mode under mismatch (R40, R41)
--------------------------------------------

The SC-CMFB of each integrator settles its output common mode at VCM plus
(VCTRL - VBN), where VCTRL is the control voltage that balances the folding
sinks, plus the charge that its switches leave. No loop gain acts on
VCTRL - VBN. A mismatch current of the loads, the sinks or the bias lines
moves it by that current over the gm of the CMFB share.

Bench
   ``cm_mismatch`` holds the whole modulator at zero input (1 kOhm
   sources, CLK through 50 Ohm with 1 ns edges), with int1, int2 and quant
   extracted and clkgen and bias as schematics. Its operating point is
   taken in reset, with an ideal servo on each VCTRL (through 1 TH) that
   puts the output common mode at VCM + VCTRL - VBN. RSTN rises 10 ns
   after the first clock period and 16 cycles follow, in which the servos
   carry no current and the switched CMFB alone moves VCTRL. Each sample
   therefore carries its own injection and ripple under its own mismatch.
   ``benches/post/cm_mismatch.py`` reads the common mode 2 ns before the end
   of each P2. The figure is the end of P2 farthest from VCM over the last
   eight cycles, because the loop repeats a four-cycle pattern at zero input
   that moves the common mode by a few tenths of a millivolt. It also prints
   the DC part (VCTRL - VBN at the operating point), the switching part
   (mean of the last eight ends of P2 less the DC part) and the drift (that
   mean less the mean of the eight before). The rows ``int1_cm_mismatch``
   and ``int2_cm_mismatch`` hold each figure within 25 mV at every one of
   30 samples at tt.

Solver and operating point
   The transient uses the trapezoidal rule at trtol 2. In nominal runs of
   earlier versions of the deck, the default trtol of 7 read -10.8 and
   -10.9 mV against -0.4 and +4.0 mV at trtol 2, trtol 1 (435 points a
   cycle) agreed with trtol 2 within 0.1 mV, and Gear read 0.5 to 1.1 mV
   higher. Under mismatch, gmin and
   source stepping both failed on sample 1, so the deck sets ``itl1=500`` and
   nodesets on the bias lines and outputs. A version that took a second
   operating point with the servo's target moved to the DC part failed on
   sample 3, so the servo's target contains VCTRL - VBN itself and one
   operating point serves both parts.

Cost
   ``signoff sim signoff/spidr.toml cm_mismatch --samples 30 --corner tt``
   took 888.5 s of user and 12.1 s of system time with ``-j 2`` on 693b950
   (15.0 core-minutes, 7 min 36 s of wall time on a loaded 8-core machine),
   and 797.5 s with ``-j 1`` on 874d171. A run holds 17 cycles at about
   315 points a cycle.

The two runs below are of ``signoff sim signoff/spidr.toml cm_mismatch
--samples 30 --corner tt`` on the extracted blocks, on 874d171 (OTA2 as
before) and on 693b950 (OTA2's share at a third, below). Figures are in mV
from VCM.

.. list-table::
   :header-rows: 1

   * - Figure
     - int1, 874d171
     - int2, 874d171
     - int1, 693b950
     - int2, 693b950
   * - settled, worst of 30
     - -24.34
     - 27.65 (missed)
     - -24.59
     - 15.04
   * - settled, mean
     - -1.63
     - 2.62
     - -1.88
     - 2.33
   * - settled, sigma
     - 9.00
     - 11.82
     - 9.00
     - 6.56
   * - DC part, sigma (least, greatest)
     - 8.23 (-20.62, 19.00)
     - 10.83 (-23.89, 21.74)
     - 8.23 (-20.62, 19.00)
     - 6.00 (-14.91, 9.68)
   * - switching part, mean (sigma)
     - -1.99 (0.74)
     - 3.59 (0.89)
     - -2.22 (0.74)
     - 4.66 (0.54)
   * - drift, least to greatest
     - -0.36 to 0.37
     - 0.28 to 1.75
     - -0.38 to 0.34
     - 0.34 to 1.42

The settled figures of the run on 693b950, samples 1 to 30:

.. list-table::
   :header-rows: 1

   * - Samples
     - int1
     - int2
   * - 1 to 10
     - -24.59, 4.70, -9.74, 18.21, -12.61, -11.01, -6.17, -10.77, 2.78, -3.41
     - -10.84, 5.73, -7.41, 15.04, -3.14, -4.77, 4.69, -5.15, 6.63, 0.85
   * - 11 to 20
     - -2.13, -4.05, -0.28, 0.58, -6.41, -6.73, 13.83, 4.69, -5.33, -2.87
     - 2.86, 3.56, 1.54, 5.80, 3.36, -2.01, 14.29, 7.00, -4.86, -0.96
   * - 21 to 30
     - -3.03, 4.49, 5.08, 4.48, 7.25, 2.61, -8.33, -0.57, 10.00, -16.91
     - 2.85, 9.91, 6.38, 7.09, 10.89, 6.00, -1.31, 1.73, 5.17, -10.97

The DC parts of the two integrators correlate with a coefficient of 0.92
over the 30 samples, so most of the mismatch comes from the bias lines that
both amplifiers copy (VBN and VBP against the sinks, loads and tails), not
from the amplifiers themselves. The switching part is nominal charge
injection and ripple and spreads by less than 1 mV. int2's common mode was
still rising by about 1 mV between the two windows; in a nominal run of 40
cycles it moved by another 0.1 mV after the 16th.

int2 past 25 mV (fixed)
   OTA2's CMFB share carried 8 of the 40 uA of each folding node, against
   25 of 100 uA in OTA1, so the same fractional mismatch current moved its
   VCTRL further, and sample 4 settled 27.65 mV above VCM. The share is now
   13.46/4 um and the sinks 26.92/4 um, every finger 6.73 um wide, so the
   share carries a third of the sink current and share and sinks sit in
   one model bin. The DC part's sigma fell from 10.83 to 6.00 mV (8/13.5
   of it was expected) and the worst sample reads 15.04 mV. int2 was redrawn
   with the new widths: ``signoff run signoff/int2.toml`` on 693b950 ended
   in SIGNOFF PASS, with no KLayout or Magic DRC error, LVS matching 56
   devices and 28 ports, and the area unchanged at 24,378 um2.

int1 at the edge
   int1 meets the row with 0.41 mV to spare at sample 1. OTA1 is not changed
   here. A share of 40% of the same 97.4 um of sink width (39/4 um share,
   58.4/4 um sinks) would scale the DC part by 25/39, to about -13 mV at
   sample 1 and -17 mV with its switching part. The sinks' 1/f noise keeps
   its total area and current. The gate load on VCTRL would rise to about
   1.7 pF, which leaves the correction per cycle alone (below).

OTA2 figures after the change
   On 693b950, ``signoff run signoff/int2.toml`` (extracted int2) and
   ``signoff sim signoff/spidr.toml ota2_ac`` at each corner (loops rebuilt
   from the schematic leaves):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Peak SNDR (dB)
        - Level of the peak (dBFS)
        - Level of 0 dB SNDR (dBFS)
        - Dynamic range (dB)
        - SNDR at -1 dBFS (dB)
        - Maximum input (dBFS)
      * - tt
        - 82.32
        - -3
        - -86.7
        - 83.7
        - 78.21
        - -1
      * - ss_cold
        - 82.76
        - -3
        - -87.8
        - 84.8
        - 79.13
        - -1
      * - ss_hot
        - 82.90
        - -2
        - -86.6
        - 84.6
        - 79.56
        - -1
      * - ff_hot
        - 82.35
        - -2
        - -86.0
        - 84.0
        - 78.75
        - -1

What ends the range
   The ideal loop on the same record reads 86.2, 82.8, 78.9 and 44.3 dB at
   -3, -2, -1 and 0 dBFS. With its noise terms and ripple off, the model at
   tt reads 85.4, 86.1, 80.0 and 50.2 dB, and at ff_hot 86.0, 84.5, 81.1
   and 50.3 dB. At 0 dBFS integrator 2's state reaches its swing
   (1.48 V differential at tt, 1.43 V at ff_hot), and integrator 1's peaks
   at about 1.14 V against its 1.50 and 1.45 V. These were computed with
   ``tone_run`` and ``spidr.ideal.mod2`` from the ``measured.json`` of the
   run above, outside the bench. The range therefore ends where the
   second-order loop itself overloads, not at an OTA's swing or gain. The
   maximum input of -1 dBFS holds 78 dB by 0.21 dB at tt, which is inside
   the spread of one record; the next level below, -2 dBFS, reads 82.0 dB
   or more at every corner.

Overload bench
   ``benches/overload.sp`` is ``mod_dc``'s deck with the input held at
   +1.0 FS (0.6 V differential) from the DC point, through the reset
   release at 2 us and up to P2 of cycle 51, where it steps to +0.25 FS
   with a 10 ns edge through the same 1 kOhm sources. The step lies in P2,
   while the input switches are open, so cycle 52 is the first to sample
   the new level, and the modulator runs 47 cycles at full scale after the
   reset release. The run ends after 316 cycles. ``benches/post/mod_dc.py``
   takes the first counted cycle as its argument (116 here, 64 cycles after
   cycle 52, and 20 by default for ``mod_dc``) and prints the 200-cycle
   triangular-weighted mean, its error from 0.25 and the decision errors
   from cycle 5 to the end of the counted window. The deck also prints the
   largest differential output of each integrator between the reset
   release and the step. The decision row costs no run of its own, so it
   holds the same two corners as the mean: a mean that passes with a
   flipped decision would not show that the loop recovered.

   .. list-table::
      :header-rows: 1

      * - ``signoff sim signoff/spidr.toml overload``, transistors
        - tt
        - ss_hot
      * - Mean error from 0.25, cycles 116 to 315 (% FS)
        - 0.0099
        - 0.0099
      * - Wrong decisions, cycles 5 to 315
        - 0
        - 0
      * - Largest OUT1, differential, before the step (V)
        - 1.19
        - 1.18
      * - Largest OUT2, differential, before the step (V)
        - 1.77
        - 1.65
      * - Time points a cycle
        - 439
        - 433
      * - Run time, one core
        - 8 min 0 s
        - 7 min 47 s

   Both runs are of commit 4d9de1c. At tt, BS stayed at 1 through cycle 60,
   eight cycles after the step, while OUT2 came down from 1.72 V, and it
   followed the +0.25 FS pattern from cycle 61 on. The 200-cycle mean read
   0.030% FS from 0.25 when counted from cycle 52 and 0.0099% FS from
   cycle 64 on, so the 64 cycles of the row hold a wide margin. 0.0099% FS
   is also what ``mod_dc`` reads at every corner in the CI run of 23c861e. Both
   figures were read from the tt run's ``mod.txt`` with the post's
   functions. No failure was met. Each further corner would add about
   8 core-minutes to CI, which is why the rows hold tt and ss_hot, the
   corner with the least output swing (review R48).

      * - Figure
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
      * - OTA2 DC gain in int2, gates static (dB)
        - 68.17
        - 69.83
        - 68.56
        - 65.72
      * - Integrator 2 phase margin (deg)
        - 70.17
        - 71.26
        - 71.89
        - 69.10
      * - CMFB 2 phase margin (deg)
        - 73.06
        - 71.24
        - 72.70
        - 74.13
      * - VCTRL - VBN in ``ota2_ac``, nominal (mV)
        - -1.9
        - 1.5
        - -3.2
        - -6.2
      * - int2 common mode from VCM, 10 cycles after RSTN rises (mV)
        - 2.42
        - 4.69
        - -0.21
        - 1.09
      * - int2 common mode from VCM, settled, 50 cycles after (mV)
        - 2.55
        - 4.74
        - -0.18
        - 1.33

   The power-up rows come from ``signoff sim signoff/spidr.toml powerup``
   at each corner (extracted blocks). Before the change they read 3.58,
   8.97, -0.06 and -1.60 mV settled. int1's moved by 0.2 to 0.3 mV through
   int2's load (-0.71, -0.72, -1.69 and -1.58 mV settled). The CMFB 2 phase
   margin fell by 2.2 to 2.9 degrees, and the other OTA2 figures moved by
   less than 0.1 dB or degree. The model, ``agree`` and ``mod_dc`` were not
   run again after the change.

VCTRL load and correction per cycle (R41)
   ``vctrl_load`` reads the sinks' gate capacitance at the operating point
   (``signoff sim signoff/spidr.toml vctrl_load --corner tt --schematic``),
   and the extraction adds about 16 fF of wiring to AVSS on each VCTRL.
   ``cmfb_step`` starts the same fixture as ``cm_mismatch`` with both
   common modes 20 mV below their settled point and counts the error at
   the ends of P2 while it stands above 2 mV (``signoff sim
   signoff/spidr.toml cmfb_step --corner tt``, extracted blocks).

   .. list-table::
      :header-rows: 1

      * - Figure
        - cmfb1
        - cmfb2, 874d171
        - cmfb2, 693b950
      * - sense capacitor Cc, each side
        - 0.25 pF
        - 0.13 pF
        - 0.13 pF
      * - refresh capacitor Cr, each side
        - 0.1 pF
        - 50 fF
        - 50 fF
      * - sink gate on VCTRL, both sides
        - 1053 fF
        - 365 fF
        - 614 fF
      * - fast step passed to VCTRL, 2Cc/(2Cc + gate)
        - 0.32
        - 0.41
        - 0.29
      * - error removed per cycle, measured
        - 31%
        - 27%
        - 27%
      * - Cr/(Cr + Cc)
        - 0.29
        - 0.28
        - 0.28

   The old comments sized the sense capacitors at four and five times the
   gate load. The gate load is in fact 1.4 to 2.4 times the pair of sense
   capacitors. It only divides a fast step on its way to VCTRL. After the
   refresh capacitor is shared in P1, the continuous loop returns VCTRL to
   its balance, so the charge on the gate is the same before and after, and
   the error falls by Cc/(Cc + Cr) each cycle whatever the gate load. The
   comments in ``circuits/cmfb1.sp`` and ``circuits/cmfb2.sp`` now give
   these figures, and neither capacitor was resized.

Loop filter at 80 dB (R39, R41, R50)
------------------------------------

The model read 80.1, 81.0, 79.9 and 78.9 dB at tt, ss_cold, ss_hot and
ff_hot in the CI run of 7404259, short of the 80 dB design target at
ss_hot and ff_hot. At ff_hot the in-band input noise was 22.1 uV, of which
OTA1 gave 20.2 uV (1/f 16.2 uV, sampled thermal 12.0 uV) and the kT/C of
Cs1 9.0 uV.

Noise by device group
   The model now prints int1's noise at the input by device group: the
   sampled part from each group's white noise at the virtual ground, and
   the in-band 1/f part shared out in proportion to each group's flicker
   total (``model/characterise.py``, an estimate). On the extracted int1 of
   7404259 at ff_hot (``signoff sim signoff/spidr.toml model --corner
   ff_hot``), the folding sinks gave 40% of the amplifier's white noise and
   58.5% of its flicker, the CMFB sinks 12.5% and 18%, the PMOS loads 13%
   and 12.6%, the input pair 10% and 9.6%, and the NMOS cascodes 7.7% and
   under 1%. The NMOS sinks at L = 4 um set the 1/f noise, and the sinks
   and loads, whose gm is close to the pair's, set a noise factor near 8.

Levers measured on one NMOS device
   At a fixed 100 uA and 85 C (``.noise`` of a mirror, tt), an L = 8 um
   sink at twice the width made 0.32 times the drain noise density at 1 kHz
   of an L = 4 um sink, while doubling the width at L = 4 um made 0.86
   times. At the VGS of the L = 4 um reference, an L = 8 um device carries
   1.10 (ff_hot) to 1.13 (ss_cold) times the current per square of an
   L = 4 um one, so the longer sinks still follow VBN over the corners.

Variants on the schematic int1
   Each variant below was run with ``signoff sim signoff/spidr.toml model
   --corner ff_hot`` with int1 as its schematic and int2 and quant
   extracted, on copies of the tree of f7e7a87. The base reads 79.5 dB and
   22.0 uV there (78.9 dB on the extracted int1). Settling is
   ``int1_step`` at ss_hot on the same schematic (120.8 ns for the base).

   .. list-table::
      :header-rows: 1

      * - Variant
        - SNDR (dB)
        - Input noise (uV)
        - OTA1 sampled / 1/f (uV)
        - Settling at ss_hot (ns)
      * - base
        - 79.5
        - 22.0
        - 12.4 / 15.7
        - 120.8
      * - 2 pF differential load (four 0.5 pF units)
        - 79.7
        - 20.6
        - 9.7 / 15.7
        -
      * - cascode branch at 25 uA (loads, cascodes and sinks scaled)
        - 79.8
        - 19.3
        - 10.4 / 13.4
        -
      * - sinks and CMFB sinks at L = 8 um, 2 pF load
        - 80.3
        - 17.3
        - 9.5 / 11.2
        - 171.5
      * - sinks alone at L = 8 um, 2 pF load
        - 80.4
        - 18.2
        - 9.5 / 12.5
        -
      * - all three, cascodes at half width
        - 81.7
        - 15.4
        - 8.0 / 9.4
        - 201.2
      * - all three, cascodes at half width, 1.5 pF load
        - 81.3
        - 15.9
        - 8.9 / 9.4
        - 170.4
      * - all three, cascodes kept, 2 pF load
        - 81.2
        - 15.8
        - 8.3 / 9.8
        - 195.0
      * - all three, cascodes kept, 1.5 pF load
        - 80.8
        - 16.3
        - 9.2 / 9.8
        - 165.0

   The SNDR of one tone record moves by up to 1 dB between variants with
   the noise off (83.7 to 84.9 dB), so the input noise is the figure that
   ranks them. No single lever reaches the 17 uV of the plan, so all three
   were taken. The cascodes keep their widths, at a third (NMOS) and half
   (PMOS) of their replicas' current per um, which needs no new bias and
   leaves every device 60 mV or more of headroom at ff_hot.

Drawn
   The sink row at L = 8 um is 103 um wide, so the amplifier grew from 62.6
   to 110.6 um to the left of int1's origin, where only the bias pins and
   the VBN feed had to follow (``ota_left`` in the frame of
   ``layout/cells.tcl``; int2's GDS is the same shape for shape). The
   first drawn version had sinks of 97.6 um and CMFB sinks of 30 um a side.
   ``ota1_ac`` read VCTRL 23.5 to 36.5 mV above VBN over the corners, and
   ``powerup`` read int1's common mode 32.9 mV above VCM at ff_hot, because
   the sinks were scaled from a guessed 103 uA. Widening the sinks to
   107.2 um put VCTRL within 2.6 mV of VBN, but their 26.8 um fingers left
   the middle of the row more than 15 um from a substrate tap (Magic's
   LU.2, 14 errors). The extra current went to the CMFB sinks instead
   (39.6 um, 19.8 um fingers): VCTRL sits 2.1 mV below to 2.0 mV above VBN
   at the four corners, and the CMFB share now carries 23 of 80 uA a side.
   With the 2 pF load the drawn int1 settled in 207.7 ns at ss_hot, 12 ns
   inside the limit, so the load units went to 13.7 um (0.375 pF each,
   1.5 pF in all): 134.8 to 176.1 ns over the corners in
   ``signoff/int1.toml`` (SIGNOFF PASS, 48,795 um2).

The model's settling fit at ss_cold
   The model refused ss_cold with "the tail is not exponential". The drawn
   int1 slews until about 90 ns and then leaves its slew with a fast part
   (about 5.5 ns) ahead of the amplifier's own pole (about 12 ns), and the
   fit from 10% of the step down to 0.2% spanned both (largest log residual
   0.36 against 0.3). The fit now starts at 2% of the step: it reads
   11.6 ns at ss_cold and 13.9, 17.8 and 14.2 ns at tt, ss_hot and ff_hot,
   against 13.1, 17.6 and 13.7 ns from 10%, so the loop's settling error is
   taken a little larger than before at every corner. A pytest holds it on
   a two-pole tail.

CMFB sense capacitors (R41)
   The CMFB sinks at 39.6/8 um put 3.6 pF of gate on VCTRL at tt
   (``vctrl_load --schematic``), against 1.05 pF before, so a fast output
   common-mode step reaches VCTRL at 2Cc/(2Cc + gate) = 0.12 of its size,
   against 0.32 before. The correction per cycle is Cr/(Cr + Cc) and does not
   depend on that load: ``cmfb_step`` reads 31% at tt on the drawn int1,
   as before, and ``cmfb1.sp`` says so.

Planted faults (R50)
   OTA1 is not chopped, so the noise slip still moves the model: its sinks
   at L = 1 um, 23 and 9.3 um a side (2.67 uA/um at the VBN of the L = 4 um
   reference, 8% above the L = 8 um sinks' current at tt), read 74.1, 75.2,
   74.2 and 73.2 dB at tt, ss_cold, ss_hot and ff_hot, with the step
   fixture's common mode at 0.894, 0.933, 0.874 and 0.870 V (``signoff sim
   ... model`` on a copy with the patch applied, commit 3dcfd42). The load
   slip moves to the loads' new 6.25 um fingers (5.625 um on the loadp
   side).

Result
   In the CI run of 33ac890 (int1, int2 and quant extracted) the model
   reads 81.0, 80.8, 80.9 and 80.9 dB at tt, ss_cold, ss_hot and ff_hot,
   with 14.2, 11.9, 14.5 and 16.3 uV of in-band input noise. By device group
   at ff_hot, sampled and 1/f, the folding sinks give 6.0 and 5.8 uV, the
   input pair 3.7 and 5.4 uV, the PMOS loads 3.1 and 4.9 uV, the CMFB sinks
   3.8 and 3.8 uV, the P2 switches 4.2 uV and the NMOS cascodes 2.6 and
   1.5 uV, beside 9.0 uV of kT/C; at ss_hot the same groups give 5.1 and
   5.4, 3.2 and 5.2, 2.6 and 4.4, 3.2 and 3.4, 3.8, and 2.2 and 1.1 uV,
   beside 8.0 uV. No group dominates any more, so a further step needs a
   larger Cs1 or a chopped OTA1. The analog supply power at tt is 0.519 mW
   (0.601 mW before), and the Schreier figure of merit at the corner of
   least SNDR (ss_cold) is 152.7 dB. OTA1's gain reads 72.8 to 75.8 dB, its
   least gain over integrator 1's range 65.1 dB (ss_hot), integrator 1
   settles in 134.7 to 176.1 ns, the phase margins read 74.7 to 78.9 deg
   (differential) and 84.7 to 85.6 deg (common mode), and the worst of 30
   supply rejections 64.9 dB to 100 kHz and 56.8 dB at 1 MHz.

CI time on this machine
   The first CI run of this work, of commit 76ff163 (fresh clone, empty
   HOME, 8 cores, ``make spectrum`` on one core beside it), exited 0 after
   47 min 53 s and 272.0 core-minutes, against 25 to 27 minutes and 137 to
   139 core-minutes for the landing before. The machine is part of the
   cause: ``mod_dc`` at tt on the circuits of f7e7a87 took 7 min 18 s here
   with nothing else running (436 s of user time), against 5.0 to 5.7
   minutes a corner inside the earlier CI runs, and on the new circuits
   8 min 0 s (479 s). The new benches add about 45 core-minutes on this
   machine: ``overload`` 11 to 12 minutes a corner at two corners,
   ``cm_mismatch`` about 40 s a sample at 30 samples, and the model's level
   sweep 42 s a run. ``agree`` took 26 to 29 minutes a corner. Two cuts
   followed: the two OTA1 faults aim at ``sndr_typical``, the SNDR row at
   tt alone, so each reruns one model corner and not four (the noise slip
   reads 74.2 dB there), and ``quant_tran`` runs once, in
   ``signoff/quant.toml``, which now holds its ``y_ahead`` and
   ``quant_errors`` rows beside the locked decision time (the project's
   ``decision_time`` row read the same figure against the same 5 ns and was
   dropped). The CI run of 33ac890 then took 45 min 32 s and 242.5
   core-minutes (set-up and tests 69 s, layout 22 s, ``signoff/int1.toml``
   52 s, ``signoff/int2.toml`` 7 s, ``signoff/quant.toml`` 155 s,
   ``signoff/spidr.toml`` 2426 s with its spec stage at 2052 s and fault
   stage at 373 s), with ``make spectrum`` on one core beside it for its
   first 27 minutes. The run of d59e134, which changes no circuit or bench
   since, with nothing else on the machine, took 35 min 32 s and 191.3
   core-minutes (set-up and tests 58 s, layout 18 s, ``signoff/int1.toml``
   57 s, ``signoff/int2.toml`` 9 s, ``signoff/quant.toml`` 148 s,
   ``signoff/spidr.toml`` 1842 s with its spec stage at 1483 s and fault
   stage at 358 s), within the budget, with every figure equal. The two
   runs differ by 51 core-minutes, with one process beside the first, so
   CI's times are taken on a quiet machine. The transistor modulator's time point costs
   about 4.5 ms here, and the clock generator holds 133 of its 314
   transistors, which the lean clock generator is to cut to 70 or fewer.
   The run of 00b1abf, which changes documents only, ran in a fresh clone
   with an empty HOME but without the lock beside it, so ``signoff run``
   printed the lock check as not applicable in every configuration: not a
   CI run as the README states it. It took 35 min 44 s and 197.5
   core-minutes. The run of 70ab760 (``CI=true bash .ci/run`` in a fresh
   clone with the lock beside it, the lock equal in all four
   configurations) took 44 min 23 s and 256.9 core-minutes (set-up and
   tests 60 s, layout 17 s, ``signoff/int1.toml`` 47 s,
   ``signoff/int2.toml`` 9 s, ``signoff/quant.toml`` 149 s,
   ``signoff/spidr.toml`` 2381 s with its spec stage at 1969 s and fault
   stage at 412 s), past the budget of 200 core-minutes, and about 128
   minutes on two cores, past CI's hard limit of 120. The work was the
   same: both runs wrote byte-equal ``values.csv`` files in all four
   configurations, and every bench of ``signoff/spidr.toml`` took longer in
   the second (5729 s against 4231 s summed). ``powerup`` at tt alone,
   after both, took 180 s, against 167 s and 206 s inside them. On this
   machine the same CI thus costs 191 to 257 core-minutes, and only a
   cheaper design, the lean clock generator first, brings it inside the
   budget with margin.
