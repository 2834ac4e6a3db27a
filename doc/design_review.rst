Design review
=============

The plan of the modulator was reviewed before design work by reading and hand
calculation, and two findings were checked with one DC run each on the kit's
models. A second review of the plan and the specification added finding R11.
The table keeps each finding with its failing case, its severity, the fix taken
and the test or run that covers it. "Run" means that the test or bench exists
and runs in CI; "not built yet" means that the part it needs is still on the
open list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A PMOS input pair at VCM (0.9 V) has no headroom at ss, 1.7 V, -40 C.
       A standard-threshold pair needs about 1.27 V of source-gate voltage
       there and an lvt pair about 0.80 V, so the tail would sit above the
       supply.
     - Blocks every OTA and modulator row
     - Input pairs are pfet_01v8_lvt at a separate input common mode VCMI of
       about 0.45 V, made by the bias block from a replica of the pair and
       its tail. Switches at VCMI are NMOS. Reset ties the virtual grounds to
       VCMI and shorts the integrator outputs.
     - ``ota1_ac`` and ``ota2_ac`` print ``headroom_mv`` (least Vds - Vdsat
       of the signal path) at every corner
     - Run
   * - R2
     - Standard-threshold transmission gates of 2/0.15 and 4/0.15 measure
       133 kOhm at 0.9 V at ss, 1.7 V, -40 C, far above what 0.1% settling
       allows.
     - Blocks settling, DC mean and agreement at ss_cold
     - Every mid-rail switch is an lvt gate (nfet_01v8_lvt L 0.15,
       pfet_01v8_lvt L 0.35) sized for 1 kOhm or less over 0.5 to 1.3 V at
       that corner.
     - ``switch_ron`` at every corner, then ``int1_step`` at ss_cold
     - Run
   * - R3
     - A supply tone at fs + 3 kHz folds to 3 kHz in band, and no bench
       measured rejection there. A symmetric OTA at nominal also hides the
       coupling.
     - Blocks the model's SNDR row
     - ``ota1_psrr`` prints ``psrr_fs_db`` at 2.051 MHz. The model takes its
       rejection from the worst of 30 mismatch samples and carries a stated
       ripple of 2 mV peak plus 1 mV rms. Bias lines referred to AVDD are
       filtered.
     - ``ota1_psrr`` figure; the model with ripple on and off and a pytest
       on a known injected tone
     - ``ota1_psrr`` run; model not built yet
   * - R4
     - Supply rejection at the worst of 30 samples sits about 10.6 dB below
       the median, so a 60 dB median gives about 49 dB.
     - Blocks ``ota1_psrr``
     - Design target of 56 dB at the worst sample.
     - ``ota1_psrr`` with 30 samples in CI, whose worst sample (62.1 dB at
       tt) stands beside the median of the same run's per-sample values
       (71.3 dB); 300 samples once outside CI
     - 30 samples run; 300 samples not run yet
   * - R5
     - Stability was planned for the integrating phase only. In the sampling
       phase the feedback factor is 0.90 against 0.62 and the load is
       lighter, so the crossover is about 2.2 times higher. Reset is similar.
     - Costs margin
     - Phase margins are the worst of both phases, and the reset margin is
       printed.
     - ``ota1_ac`` and ``ota2_ac`` at every corner in both phases and reset
     - Run
   * - R6
     - The model's integrator pole was written 1 - (1 + Cs/Cint)/A, three
       times the leak that charge conservation gives, and the ideal loop
       falls into short limit cycles at exactly 0 and +-0.5 FS.
     - Costs margin on agreement
     - Exact pole with the virtual-ground parasitic, gain at the operating
       point, comparator offset with its sign.
     - pytest of the pole at A = 100 (0.995); agreement printed beside the
       gain at every corner
     - Not built yet (model)
   * - R7
     - A settling band centred on the end-of-phase value can never read
       longer than the phase, so a 48 ns time constant reads 219 ns and
       passes.
     - Could pass a failing circuit
     - The final value comes from the same step with P2 stretched to 2 us.
     - Known-answer tests: 20 ns reads 138 ns, 40 ns reads 276 ns and fails,
       a missing edge fails; ``int1_step`` runs both clocks
     - Run
   * - R8
     - At up to 1 s a cycle, 4096 cycles of ``mod_sine`` could run for
       70 minutes and time out.
     - Blocks ``sndr_transistor`` by time-out
     - ``mod_dc`` is timed first, ``mod_sine`` gets its time limit from that,
       runs start from a biased operating point, faults aim at short benches.
     - Recorded ``mod_dc`` time and CI time in the design notes
     - Run
   * - R9
     - OTA1 thermal noise was allowed 4.5 uV, below the 7.4 uV floor set by
       the folding devices.
     - Costs margin
     - 7.5 uV carried, 12.2 uV total.
     - ``.noise`` on int1 in P2 at ss_hot, compared with the formula
     - Not built yet (model)
   * - R10
     - A sinc3 fed with 0/1 reaches +2^21 at positive full scale, which
       wraps to the most negative code.
     - Minor
     - Inputs map to +1 and -1, 23-bit state, saturated 16-bit code.
     - ``sinc3_tb`` with BS held at 1 and at 0 for 400 cycles
     - Not built yet (decimator)
   * - R11
     - Settling, supply rejection and the +0.25 FS mean are binding on the
       extracted layout, but only the DC gain row would be judged on the
       drawn block. A layout 30 ns slower and 7 dB worse in rejection than
       the schematic would pass every row.
     - Could pass a failing layout
     - The drawn first integrator gets its own configuration of kind analog
       holding ``int1_settle``, ``ota1_psrr``, ``ota1_psrr_1mhz`` and
       ``dc_mean`` with the same limits, corners and samples.
     - The rule stands in the description of the open layout item
     - Not built yet (layout)

A symmetric Hann window costs about 4 dB on a 4096-point record, so the
spectrum code uses the periodic window. This is a note from the budget
review, not a fault.
