Design review
=============

The plan of the modulator was reviewed before design work by reading and hand
calculation, and two findings were checked with one DC run each on the kit's
models. A second review of the plan and the specification added finding R11,
a review of the first landing added R12 to R21, a review of the second
and third landings added R22 to R28, and a review of the loop filter's
margins added R29 to R38 (R33 belongs to the clock generator, which is not
drawn yet, and is not in this table). A review of the fifth landing added
R39 to R51, of which R43, R44, R46, R47, R49 and R51 belong to the clock
generator and the bias block and are not in this table yet.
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
     - Run: ``ota1_psrr``, ``model.sndr_db`` and ``sndr_no_ripple_db``, and
       the injected-tone pytest, and the datasheet's SNDR against ripple at
       the four corners. The model takes its rejection from the imbalance of
       R16, not from samples
   * - R4
     - Supply rejection at the worst of 30 samples sits about 10.6 dB below
       the median, so a 60 dB median gives about 49 dB.
     - Blocks ``ota1_psrr``
     - Design target of 56 dB at the worst sample.
     - ``ota1_psrr`` with 30 samples in CI; ``make psrr300`` with 300
       samples once outside CI (worst 56.1 dB, median 69.3 dB on the
       extracted int1, recorded in the design notes)
     - Run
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
     - Run (``tests/test_model.py``; ``agree`` and ``model`` in ``signoff run``)
   * - R7
     - A settling band centred on the end-of-phase value can never read
       longer than the phase, so a 48 ns time constant reads 219 ns and
       passes.
     - Could pass a failing circuit
     - The final value comes from the same step with P2 stretched to 2 us.
     - Known-answer tests: 20 ns reads 138 ns, 40 ns reads 276 ns and fails,
       a missing edge fails; ``int1_step`` stretches the step's P2 and reads
       the phase length from the P2 before it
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
     - ``.noise`` on int1 in P2 at every corner, printed by the ``model``
       bench beside the formula
     - Run. The first drawn OTA1 read 59 uV in band at tt, mostly 1/f noise
       of its NMOS folding sinks. The redesigned one (wider pair, sinks at
       L = 4 um, 1 pF output load) reads 14 to 17 uV and ``sndr`` is met
       (design notes)
   * - R10
     - A sinc3 fed with 0/1 reaches +2^21 at positive full scale, which
       wraps to the most negative code.
     - Minor
     - Inputs map to +1 and -1, 23-bit state, saturated 16-bit code.
     - ``sinc3_tb`` with BS held at 1 and at 0 for 640 cycles. At 400
       cycles the third code is 2^21 - 1, which reads 32767 without the
       clip, so a filter with no saturation passed; the clip first acts on
       the fourth code, at cycle 511.
     - Run (``sinc3_tb`` in ``signoff run``)
   * - R11
     - Settling, supply rejection and the +0.25 FS mean are binding on the
       extracted layout, but only the DC gain row would be judged on the
       drawn block. A layout 30 ns slower and 7 dB worse in rejection than
       the schematic would pass every row.
     - Could pass a failing layout
     - The drawn first integrator gets its own configuration of kind analog
       holding ``int1_settle``, ``ota1_psrr``, ``ota1_psrr_1mhz`` and
       ``dc_mean`` with the same limits, corners and samples.
     - ``signoff run signoff/int1.toml`` judges the five rows on the
       extracted int1 after DRC and LVS
     - Run
   * - R12
     - Every MIM of int1, int2, the CMFBs and the bias block had its met3
       bottom plate, with its substrate parasitic, on the virtual ground or
       control node, and a drawn array that followed the plan would have
       failed LVS against the netlists.
     - Costs margin after extraction, hurts rejection
     - The bottom plate is on the driven node and the top plate on the
       virtual ground or control node in every block.
     - Extracted virtual-ground capacitance beside the schematic's estimate
       (design notes); LVS of int1
     - Run
   * - R13
     - The DFF updated Y 4.7 ns before P2D opened the DAC gates, and the
       strobe fired while the P1 switches kicked OUT2.
     - Race on the DAC path
     - The strobe rises about 12 ns after P1 and the DFF takes the decision
       about 10 ns later, so Y settles more than 200 ns ahead of P2D.
     - ``quant_tran`` row ``y_ahead`` (at least 100 ns) at every corner
     - Run
   * - R14
     - ``switch_ron``, ``clkgen_tran`` and ``quant_tran`` carried no row, so
       CI never ran them.
     - A broken switch or clock edge would pass CI
     - Project rows on the worst gate Ron, the non-overlap gap, the lags,
       the DAC gating, Y ahead of P2D, the decision time and wrong decisions.
     - Those rows in ``signoff run`` at every corner
     - Run
   * - R15
     - CI took 48 minutes, 45 of them in ``mod_sine``, and without
       breakpoints about 6% of the decisions came out wrong in simulation.
     - CI aim missed
     - KLU in the transient decks, decision errors counted in every
       modulator run and held at zero, reltol 3e-4 with breakpoints across
       the strobe. ``mod_sine`` at 25 minutes was not reached (about 2 h on
       the extracted int1), so it runs outside ``signoff run``.
     - ``mod_dc.decision_errors`` row at every corner; recorded times
     - Run; ``mod_sine`` row open in ``signoff/pending``
   * - R16
     - signoff enables mismatch only through a row's samples at tt, so the
       model cannot draw samples at each corner for its supply term.
     - The model's supply term could not be built as planned
     - A stated deterministic 3-sigma imbalance in the model's own netlist.
     - Comparison with the worst of ``ota1_psrr``'s 30 samples
     - Run (design notes: 53.5 dB against 56.5 dB at tt)
   * - R17
     - The first integrator's state reaches 0.81 V differential at -6 dBFS,
       where a folded cascode at 1.7 V loses gain.
     - The model's corners could read high
     - Gain as a function of output from a DC sweep of int1.
     - The sweep in the model's command, and its curve in the datasheet
     - Run (``model`` bench at every corner; the datasheet's gain curve)
   * - R18
     - One well for the input pair and its tail either forward-biases the
       tail sources or raises the pair's threshold, and LVS fails on the
       body nets.
     - Blocks int1's LVS
     - The pair and its dummies in their own n-well at the tail node, the
       tail devices in the AVDD well with the loads.
     - LVS of int1 in ``signoff run signoff/int1.toml``. ``headroom_mv`` is
       read on the schematic copies in ``ota1_ac``, because the extracted
       devices are renumbered.
     - Run
   * - R19
     - The configurations ran one after another, so int1's checks ran
       ahead of the modulator benches.
     - CI aim missed
     - ``.ci/run`` started both configurations at once with the cores split
       by ``signoff run -j``. R27 replaced this order.
     - Recorded times of each configuration
     - Run
   * - R20
     - A strobe moved into P1 falls outside the old breakpoints, and the KLU
       gain was measured on a copy with wrong decisions.
     - ``sndr_transistor`` could fall back to 50 dB
     - The new strobe was run on a 180-cycle copy at tt, ss_cold and ff_hot
       first, and the breakpoints are placed across the strobe.
     - ``decision_errors`` in ``mod_dc`` and ``mod_sine``
     - Run (``mod_dc``); ``mod_sine`` outside CI
   * - R21
     - A fault on OTA1's gain cannot move a model row, because the model
       reads the same lowered gain.
     - The model-moving fault would catch nothing
     - One OTA1 PMOS load drawn 10% narrower, as a fault on ``sndr``.
     - The fault ``ota1_load`` with ``fails = "spec:sndr"``
     - Run, not caught: with the redesigned OTA1 the slip leaves the
       rejection near fs unchanged, so SNDR stays above 80 dB at three
       corners, and at ss_cold the model refuses an output common mode 51 mV
       off, which counts as an error. Listed miss in ``signoff/pending``
       (design notes)

   * - R22
     - The SNDR code removed the record's mean before the Hann window and
       counted bin 1 as noise, so ideal-loop records with a nonzero mean
       read up to 3.7 dB low.
     - Figures read low
     - The spectrum is taken of the record as it is, the signal is the
       tone's bin and its two neighbours, and the noise is bins 2 to the
       band edge.
     - pytest on an ideal-loop record on a DC offset and on two tones on a
       DC level, with known answers; ``model`` re-read in CI
     - Run
   * - R23
     - CI cost 347 to 374 core-minutes, so a 2-core machine could not land
       it. int1's configuration repeated spidr's int1 rows, the transistor
       modulator ran at Gear and reltol 2e-4, and Magic's extraction of int1
       carried one MOSFET a finger.
     - No landing on a 2-core machine
     - int1's configuration holds ``int1_step`` and the open-Cint1 fault
       alone. int1 is signed off on its own extraction with parallel fingers
       merged (172 MOSFETs into 45). The modulator decks use the trapezoidal
       rule at reltol 1e-3 and trtol 2 with breakpoints placed on each
       corner's own strobe and DFF clock edge. ``mod_dc`` counts from cycle
       20.
     - Merged and Magic figures side by side at four corners, recorded CI
       times (design notes)
     - Run
   * - R24
     - ``sndr_transistor`` left ``signoff run``, and ``make modulator``
       took about 4 hours.
     - A met row left CI
     - ``make modulator`` runs ``mod_dc`` and the model at tt. ``make
       spectrum`` runs ``mod_sine``. It returns to ``signoff run`` once it
       takes 45 minutes or less on one core.
     - ``make spectrum`` figure, decision errors and time (design notes)
     - Out of reach in ``signoff run`` (R29): ``mod_sine`` takes 73 to 111
       minutes of one core, so the row stays in ``signoff/pending`` with
       the figure of ``make spectrum``
   * - R25
     - The load slip no longer takes the model below 78 dB, so no planted
       circuit fault moved a model figure.
     - The required model-moving fault caught nothing
     - Noise slip: OTA1's folding and CMFB sinks drawn at L = 1 um, 30 and
       10 um a side, in the layout script and the schematic. Its build
       remakes the GDS and the merged netlist.
     - The fault ``ota1_sinks`` with ``fails = "spec:sndr"``
     - Run
   * - R26
     - OTA1's gain falls at the ends of its output range, and no figure
       showed the gain where the loop works.
     - Margin hidden at ss_hot
     - The model prints the least OTA1 gain inside integrator 1's state
       range at -6 dBFS (``a1_min_in_range_db``) with the range itself.
     - ``model`` in CI, pytest of the range reading, and the datasheet's
       gain curve at the four corners with the range marked
       (``doc/plots.py``)
     - Run
   * - R27
     - Both configurations started at once, so on 2 cores the modulator's
       configuration got one core for nearly all the work.
     - No landing on a 2-core machine
     - ``.ci/run`` runs int1's configuration first and then the
       modulator's, each with every core.
     - Recorded stage times
     - Run
   * - R28
     - int1_settle stands in both locks, and the two configurations could
       judge different netlists of int1.
     - One figure, two verdicts
     - The ``layout`` and ``extracted`` keys name the same files in both
       configurations.
     - Both configurations' ``int1_settle`` figures in the CI run
     - Run
   * - R29
     - ``mod_sine`` needs 73 to 111 minutes of one core with the only solver
       settings that keep every decision right, and three recorded attempts
       found no faster setting.
     - A locked row open for good
     - The lock marks ``sndr_transistor`` out of reach. ``make spectrum``
       runs on the final circuit of every landing that changes a block of
       the loop, and its figure, run and commit stand in the README, the
       datasheet and the pending row. CI's budget is 45 minutes on 8 cores
       and 200 core-minutes, so the per-bench time targets left the open
       list.
     - ``make spectrum`` and the recorded CI times (design notes)
     - Run outside CI; the row stays in ``signoff/pending``
   * - R30
     - OTA1's gain fell to 50.7 dB at ss_hot at the edge of integrator 1's
       range while its row read the quiescent point.
     - Distortion margin hidden
     - VBN reference at L = 4 um, VCN lowered and VCP raised, NMOS cascodes
       at 2/3 of their replica's current per um, OTA1's pair at L = 1 um,
       the schematic with the drawn finger counts. OTA2's sinks at L = 4 um
       and its cascodes widened in the same way.
     - Project rows ``ota1_gain_range`` and ``ota2_gain_range`` (the
       model's least gain over each integrator's range, at least 60 dB at
       every corner); the margins of each device in the design notes
     - Run
   * - R31
     - int1's output common mode settled 30 to 73 mV from VCM, because the
       CMFB control voltage that balanced the sinks was not VBN, and the
       model refused the schematic at ss_cold.
     - Lost swing and a corner without a figure
     - The sinks mirror an L = 4 um reference with the drawn finger
       counts, so the control voltage sits within a few mV of VBN. The
       model's fixture starts the control voltage at VBN.
     - Project rows ``int1_cm_settled`` and ``int2_cm_settled`` (within
       25 mV at every corner), the model at ss_cold on both views
     - Run
   * - R32
     - signoff labels every row of ``signoff/spidr.toml`` "on the
       schematic", int1's too, although the run folders hold the extracted
       int1.
     - The sign-off table hides which netlist judged int1
     - The README and the datasheet name the netlist of each row. The label
       is read again in each landing's CI run and as blocks are drawn.
     - The labels of this landing's CI run: signoff still labels every
       row of ``signoff/spidr.toml`` "on the schematic" in the CI run of
       851dc73, and ``signoff/int1.toml`` labels its row extracted (README)
     - Run
   * - R36
     - The margins work changed the files that the planted patches edit and
       moved VBN, so the noise slip could stop applying or turn into an
       error.
     - The model-moving fault lost
     - Every patch rebased on the final files. The noise slip's L = 1 um
       widths re-derived at the new VBN and checked at every corner before
       they were written (design notes, loop-filter margins).
     - The faults in CI, with each figure at every corner in the design
       notes
     - Run
   * - R38
     - The benches preset the CMFB control voltage or start from a DC point,
       and nothing stated how long RSTN must stay low.
     - A start-up fault passes CI
     - ``powerup`` ramps both supplies from 0 V with RSTN low, nothing
       preset, and releases RSTN after the 20 us that the README's port
       table states. ``mod_dc``, ``agree``, ``int1_step`` and the model
       print what they start from.
     - Project rows ``int1_cm_powerup`` and ``int2_cm_powerup`` (within
       25 mV ten cycles after the release, at every corner)
     - Run
   * - R34
     - With int2 and quant drawn, the sign-off netlist holds no ota2, cmfb2,
       strongarm or srlatch, while the model's comparator deck and its int2
       headroom reader named them and the model added the schematic int2
       and quant from ``circuits/`` over the drawn cells.
     - Two binding rows and the model-moving fault lost
     - The model and ``agree`` take every cell that the netlist holds and
       add from ``circuits/`` only the parents it lacks. int2 is written
       flat as int1 is, and OTA2's devices are found by their ``xota_*``
       nets. The comparator's offset is measured through quant's ports.
     - pytest on a netlist with int2 flat and a drawn cell present; the
       model's figures at four corners before and after (design notes)
     - Run
   * - R35
     - signoff requires each configuration to include the locked limits of
       its name, and the lock held only int1 and spidr.
     - The drawn blocks' sign-off unreachable
     - ``signoff/int2.toml`` and ``signoff/quant.toml`` include the locked
       ``int2.limits.toml`` and ``quant.limits.toml``, with benches
       ``int2_gain`` and ``quant_tran`` on the extracted blocks.
     - Both configurations in CI, before the modulator's
     - Run
   * - R37
     - The leaf list and the drawn cells' keys stood in several files, so
       drawing a block in one of them could leave ``make spectrum`` or the
       crossings on the schematic.
     - A release figure from the wrong netlist
     - ``tests/test_cells.py`` fails when ``benches/modulator.toml``,
       ``benches/crossings.toml``, ``layout/extract.toml``, a block's own
       configuration or the model's and ``agree``'s cell lists differ from
       ``signoff/spidr.toml``.
     - The pytest
     - Run
   * - R39
     - The model read 78.9 dB at ff_hot and 79.9 dB at ss_hot, within 1 dB
       of the limit on an estimate. At ff_hot OTA1 gave 20.2 uV of the
       22.1 uV of input noise, most of it the 1/f noise of the L = 4 um
       folding sinks.
     - The binding row's margin below what a review accepts
     - OTA1's folding and CMFB sinks at L = 8 um, the cascode branch at a
       quarter of the tail (25 uA), a 1.5 pF differential load, and the
       model's noise printed by device group at every corner. OTA1 is not
       chopped.
     - Project row ``sndr_aim`` (model SNDR at least 80 dB at every corner);
       the power row at tt; the figure of merit at the corner of least
       SNDR in the datasheet
     - Run
   * - R40
     - The SC-CMFB settles the output common mode at VCM + (VCTRL - VBN)
       with no loop gain on that difference, and the kit's mismatch moves
       it by about 9 mV (sigma) on OTA1 and 10 mV on OTA2, where one seed
       in 30 read -25.8 mV.
     - Swing lost on silicon
     - OTA2's CMFB share carries a third of its sink current, and OTA1's
       share 23 of 80 uA at L = 8 um. A bench takes each sample's DC
       balance with an ideal loop on VCTRL and then lets the switched CMFB
       settle from it, so the injection is each sample's own.
     - Project rows ``int1_cm_mismatch`` and ``int2_cm_mismatch`` (within
       25 mV at each of 30 samples at tt)
     - Run
   * - R41
     - ``cmfb1.sp`` called its 0.25 pF sense capacitors four times the
       VCTRL gate load, which was about 1 pF.
     - A sizing reason that was false
     - The comments give the measured gate load (3.6 pF on OTA1 with the
       L = 8 um share, 0.61 pF on OTA2) and the measured correction per
       cycle, Cr/(Cr + Cc), which does not depend on the gate load.
     - ``vctrl_load`` and ``cmfb_step`` (design benches, design notes);
       the common-mode rows and the CMFB phase margins
     - Run
   * - R42
     - Nothing stated the maximum input, SNDR against level stood at tt
       only, and no transistor run showed recovery from an overload.
     - A datasheet without its input range
     - The model sweeps SNDR from -80 to 0 dBFS at every corner and prints
       the peak, the dynamic range and the maximum input, which the port
       tables state. A transistor bench holds +1.0 FS from the operating
       point to cycle 52, then +0.25 FS.
     - Project rows ``overload_mean`` and ``overload_decisions`` at tt and
       ss_hot; the input range table and curve in the datasheet
     - Run
   * - R45
     - The lock's ``out_of_reach`` held the three attempts as text, and the
       pending reason blamed signoff. ``circuits/int2.sp`` began with a
       coordination note.
     - A false 'tool:' row and a stray line in the IP
     - The lock names three record files, which the project copies. The
       pending reason now states the row as out of reach, with its best
       figure, and the stray line is gone.
     - The lock check and the CI run's sndr_transistor item
     - Run
   * - R48
     - An overload bench and a wake-up bench at every corner, and 30
       power-up transients for the common mode under mismatch, would take
       CI past 200 core-minutes.
     - No landing on a 2-core machine
     - The overload bench runs at tt and ss_hot, each row with its reason.
       The common mode under mismatch comes from one operating point and
       17 cycles a sample, not from power-up. The OTA1 faults aim at the
       SNDR row at tt, and ``quant_tran`` runs in one configuration.
     - The recorded CI times on an 8-core machine that runs ``mod_dc`` 1.3
       to 1.5 times slower than the earlier one (README; design notes, CI
       time on this machine)
     - Open: the same work took 191 to 257 core-minutes on this machine
   * - R50
     - Chopping OTA1 would move the noise slip's 1/f noise out of band,
       leaving no planted circuit fault that moves the model.
     - The model-moving fault lost
     - OTA1 is not chopped. The noise slip is rebased on the L = 8 um
       sinks and still takes the model below 78 dB at every corner.
     - The fault stage at every corner
     - Run
   * - R52
     - The port table gave a BS delay after CLK that no bench measured.
     - An unmeasured figure
     - The BS row gives no delay: BS changes after CLK rises and is taken
       on the falling CLK edge.
     - None
     - No run

A symmetric Hann window costs about 4 dB on a 4096-point record, so the
spectrum code uses the periodic window. This is a note from the budget
review, not a fault.
