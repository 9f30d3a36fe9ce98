.. ------------------------------------------------------------------------------
.. design_review.rst  Faults found in the plan and their fixes
.. ------------------------------------------------------------------------------

=====================
Bucina design review
=====================

1. Findings
===========

The plan was read by reviewers who took no part in it, with only the requirements and the
plan in hand. Each finding below was worked as a concrete case, and the plan was changed
before any circuit existed. The last column names the bench, row or test that now covers
the case, or says plainly that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A fixed tail reference loses a quarter of the pair's gm per mA when hot while the coils
       lose 30 % of their Q, so no 5-bit trim reaches Q 40 hot and keeps two codes to onset
       cold.
     - serious
     - PTAT reference, a fixed leg switched by QON plus a 5-bit binary trim, q40 at most 27
       and onset at least three codes above it at every corner.
     - Rows ``main``, ``stability`` and ``margin_mc`` through the ``tune`` and ``margin``
       benches at all four corners and 60 mismatch samples. ``make bank`` plots Q against
       the Q code at each corner.
   * - R2
     - The running 64 MHz clock toggles the sequencer's flip-flops in power-down, about 17 uA
       from the digital supply, unseen by an analog-only bench.
     - serious
     - The sequencer gates its own clock with ``sg13g2_lgcp_1`` while EN is low. ``pd.idd_ua``
       counts the digital supply.
     - Row ``pd_current`` counts the digital supply of the co-simulated sequencer's output
       drivers. The synthesised cells are not yet at transistor level, which is listed in
       ``signoff/pending``.
   * - R3
     - A 0.5 mV kick integrated by gear at 10 ps damps the tank to a numerical Q near 71, so a
       tank one or two codes past onset looks quiet.
     - serious
     - Trapezoidal integration at 3 ps, fixed 10 uA kicks, a peak in every window, and a
       positive control past onset that must grow above 10 mV before a figure is printed.
     - Row ``startup_quiet`` through the ``quiet`` bench. The planted fault
       ``quiet_trim_past_onset`` wakes the filter to two codes past onset and must fail
       that row.
   * - R4
     - A -50 dBm tone compresses the pair and the buffer, and gear moves the transient centre
       by -46 MHz, so the settling time reads early.
     - serious
     - Tone sized from the bench's own .ac gain so MIXIN stays under 10 mV, and no figure
       unless the settled amplitude agrees with the .ac gain within 1 dB.
     - Row ``startup_settle`` through the ``startup`` bench.
   * - R5
     - "k = 0.7, Q = 10 each" has two readings for a centre-tapped secondary, and they move the
       centre from 5.25 to 4.91 GHz.
     - serious
     - Element values written out in full (kab 0.5, 0.606 to each half, R per half
       omega0 L2/20).
     - ``tests/test_passives.py`` extracts L2 = L1/4, k = 0.7, Q = 10 and kab = 0.5.
   * - R6
     - At k = 0.7 the primary's node capacitance pulls the filter mode, and a core tuned alone
       misses the band.
     - serious
     - Span and step budgeted on the whole circuit, Cp at most 200 fF, L1 at most 2 nH.
     - Rows ``centre_5170``, ``centre_5250`` and ``centre_5330`` on the whole circuit at every
       corner.
   * - R7
     - With VDD ramping while EN is high, the sequencer can power up with QON high and a code
       above onset.
     - serious
     - EN must stay low while VDD ramps, stated in the datasheet. The quiet bench starts from
       VDD at 0 V with EN low.
     - Row ``startup_quiet``.
   * - R8
     - The bench's 1 Mohm across the reference and an unstacked buffer device break a 1 uA
       power-down budget.
     - moderate
     - IREF opened by a series switch in power-down and a leakage budget per block.
     - Row ``pd_current``.
   * - R9
     - A 5-bit bank spanning 4.9 to 5.6 GHz steps 27.4 MHz at the top, so a 25 MHz step
       cannot be met.
     - moderate
     - Step at most 30 MHz and DNL at most 0.25 LSB over 5.1 to 5.4 GHz, on the whole
       circuit.
     - Rows ``centre_*``. ``make bank`` plots the centre against the bank code at four
       corners and reports the step and DNL, which the datasheet records.
   * - R10
     - A binary QDAC passes through code 31 at the 15 to 16 carry if its bits switch apart, and
       a bank change at a high Q code can oscillate.
     - moderate
     - QCODE bits switch from one register edge through matched drivers in the QDAC, and BANK
       changes only at QCODE 0.
     - The ``seq`` bench checks both rules every cycle. The ``quiet`` bench crosses the carry
       only where the trim code is 16 or more.
   * - R11
     - Gain at RFOUT overstated the mixer input, NF counted the mixer's own 2 kohm, the input
       had no DC block, and the power window had no start.
     - minor
     - Gain and centre at MIXIN, the 2 kohm noiseless in NF, a DC-block MIM in the LNA, power
       from 200 to 250 ns.
     - Rows ``gain``, ``nf`` and ``power`` through the ``tune`` bench.
   * - S1
     - QTRIM or BANKIN changing just before a clock edge lets the five next-state bits settle
       apart, so the register can store 11111 at the 15 to 16 carry and hold the pair past
       onset for about 13 cycles.
     - serious
     - Both words pass a two-flop synchroniser, and a word is used only after two equal
       successive samples.
     - The ``seq`` bench drives 400 input changes at random clock phases and checks the
       acceptance rule every cycle (row ``seq_bench``). The planted fault
       ``sequencer_words_unchecked`` takes every synchronised sample as steady and must fail
       that row.

The first cut raised the gain above the plan's budget to keep the noise figure under its
limit, and that change was read again by a reviewer who took no part in it, with the
requirements, the plan and the built netlists. Its findings are the G rows below.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - At fast the pair's third-order current, magnified about five times by the Q
       enhancement, puts the input intercept near -22.6 dBm at 28.5 dB of gain, 3.5 dB worse
       than at 25 dB.
     - moderate (stretch row)
     - Gain budget of 30 dB at every corner. The pair's linearity carries the intercept.
     - The ``tune`` bench prints ``gain_max_db`` at every corner. The model's ``iip3`` row and
       the two-tone transient that anchors it are not built yet and are listed in
       ``signoff/pending``.
   * - G2
     - At slow_hot the buffer's PTAT current through its wcs load left the drain at 0.50 V
       with 0.89 V on the gate, so RFOUT had little swing before the device left saturation.
     - moderate
     - Buffer device widened from 20 to 30 um at the same current and load cut to 188 ohm,
       which leaves the drain 0.36 V above its saturation voltage at slow_hot with 0.8 dB of
       buffer gain.
     - The buffer block deck prints ``drain_margin`` at the four corners (``make blocks``)
       and at the crossings (``make crossings``).
   * - G3
     - At fast with EN low the clock gate's own buffer and the 48 flip-flops draw about
       3.2 uA once the sequencer is at transistor level, above the plan's 1.5 uA share.
     - moderate
     - The synthesised sequencer joins ``pd`` at transistor level, and the power-down budget
       is shared out again from that figure.
     - Row ``pd_current``. The synthesised cells are not built yet, which is listed in
       ``signoff/pending``.
   * - G4
     - CI used 248 CPU-minutes, about 124 minutes of wall time on a two-core machine against
       the 120 minutes that CI gets, before the drawn core was added.
     - serious
     - CI budget of 150 CPU-minutes. The wake-up transients run at the largest step that
       moves no figure by 2 %, and the trim search sweeps coarse and then fine.
     - ``.ci/run`` prints its processor time, and one run on two cores is recorded in the
       README.
   * - G5
     - Identical driver chains on switch gates from 4 to 60 um gave edges about 15 to 1
       apart, so a 16 to 15 step passed briefly through code 31.
     - minor
     - Each qdac driver's second stage scales with its switch, and its first stage with the
       square root of that ratio.
     - The qdac block deck ``benches/blocks/qdac.sp`` steps the code across the carry both
       ways. Its figures are in the design notes.
   * - H1
     - The sequencer synthesised onto the kit's typical cells (172 cells, 48 flip-flops) and
       simulated at transistor level at fast with EN low drew 3.1 uA with the clock stopped
       and 4.0 uA with it running. With the analog part's 1.48 uA that is 5.5 uA against
       the 5 uA limit, before the flow adds its clock tree and hold buffers.
     - serious
     - ``cells/seqpower.spice`` puts the sequencer's cells behind a PMOS header switched by EN,
       with ENS released only once the sequencer's rail is up and a clamp on each output.
       The budget at fast is 2.5 uA, of which the sequencer 1.0 uA.
     - Row ``pd_current`` with the routed gate netlist at transistor level behind the header,
       at all four corners.
   * - H2
     - The sequencer's cells add about 2,500 PSP devices to ``pd``, which at its 20 ps step
       would take 20 to 45 minutes a corner.
     - serious
     - ``pd`` runs at a maximum step near 1 ns with the clock edges as breakpoints, since
       power-down carries no RF. ``pd``, ``model`` and the flow have their own shares of the
       CI time.
     - ``make pdstep`` doubles the run and halves the step at fast, outside CI. ``.ci/run``
       prints its processor time.
   * - H3
     - The clock came from an ideal source through 50 ohm, so the charge of the clock pin
       never reached the power-down figure.
     - moderate
     - The clock reaches CLK through one kit buffer on vdd_dig, so its charge is counted.
     - Row ``pd_current``, whose bench prints the clock buffer's share.
   * - H4
     - A model input of a resistor in series with a capacitor cannot be matched, so the
       model's gain reads 5.6 dB low, and the model had no IREF port.
     - serious
     - The model's input is the gate and source coils in series with Cgs and the real part
       wT Ls, taken from the LNA with its coils and the pad ESD. IREF is a port.
     - Row ``model_agreement`` at all four corners.
   * - H5
     - Gain compared at the transistors' centre fails on a 0.65 % centre error alone, and
       the model had no capacitance at P.
     - moderate
     - Each response's gain is taken at its own centre, the centre and Q errors are printed
       beside it, and the admittance at P is taken at each corner.
     - Row ``model_agreement``, with ``model.centre_err_mhz`` and ``model.q_err_pct``.
   * - H6
     - A tanh limit with a cubic term fitted to the same curve counts the third order twice,
       so the model's IIP3 reads 3 dB low.
     - moderate
     - The tanh's limit and the cubic term come from one fit, the cubic term only the residual.
     - Stretch row ``iip3``, beside the transistors' two-tone run of ``make twotone``.
   * - H7
     - The flow's stock fill cells include decaps that break the kit's Metal1 rules after
       detailed routing, and an unfilled block of 172 cells cannot meet the metal density.
     - moderate
     - FILL_CELLS of ``sg13g2_fill_1`` and ``sg13g2_fill_2`` only, USE_FILL = 1, and the kit's
       whole deck with density on the routed GDS.
     - Row ``flow_drc``.
   * - J1
     - With the rejection taken against the gains at 4.8 and 5.8 GHz, the notch's skirt sets
       the reference, and a notch half a bank step off ft leaves about 24 dB for any device and
       winding. The fallback to the highest code below onset would then give code 31 and a
       margin of 1.
     - serious
     - Passbands of 3.1 to 4.6 and 6.0 to 10.6 GHz, clear of the skirts. The rejection is taken
       against the lowest passband gain over ft ± 10 MHz, with the depth at the notch's own
       centre printed, and the WB setting takes the Q code of highest rejection.
     - Rows ``wide_rejection`` and ``wide_margin``.
   * - J2
     - Scaling VBN up in WB mode so that the pair cancels the W load as well puts code 0 past
       NB onset. The notch is then shallow, one Q step is wider than the window that 30 dB
       needs, a MODE change at QCODE 0 rings while the WB bias settles, and WB power reaches
       19 mW.
     - serious
     - VBN is the same in both modes (``biasdual`` makes it from the same reference and diode
       in both), so the notch code sits inside the tail DAC's range and only the fixed leg
       flows at QCODE 0.
     - Rows ``wide_rejection``, ``wide_power`` and ``mode_change``.
   * - J3
     - A sequencer that follows QTRIM whatever the mode ramps back toward the NB word after a
       change to NB mode, or ramps NB past onset when QTRIM is written first, and the tank
       rings.
     - serious
     - One trim word for each mode, QTRIM for NB and QTRIMW for WB. The sequencer ramps only
       toward the word of the MODE that it drives and changes MODE only at QCODE 0.
     - The sequencer's Icarus bench in both write orders, the planted fault
       ``sequencer_mode_one_word``, and row ``mode_change`` with both write orders and a
       1 µs gap.
   * - J4
     - The variant's four benches did not fit the CI budget as first written, and a whole run
       would take 105 to 115 min on 2 cores.
     - moderate
     - ``dualpd`` runs at fast alone, each bench of the variant has its own budget, 180
       CPU-minutes in all, and the variant's fault is aimed at a short bench.
     - The processor time that ``.ci/run`` prints on 8 and on 2 cores.
   * - J5
     - The W loop reflects a partly capacitive load into the secondary, which could put the
       notch 5 to 7 % above the NB centre at the same bank code, so that 5170 MHz is out of
       reach at the slow corners.
     - moderate
     - ``modecap``, a switched MIM pair across the tank outside the core, on in WB mode, sized
       so that the notch spans 4.9 to 5.6 GHz.
     - Rows ``span_wide_low``, ``span_wide_high`` and ``wide_notch``.

Closing the variant and drawing the RF blocks brought the K rows below. They were worked
from the first cut's CI run and one MODE edge at fixed codes on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - K1
     - A steered pair on one tail, its gates still moving through 40 kohm and about 0.53 pF,
       lets the source node fall to VSS at the crossing, so the tail leaves saturation and
       the stage crosses over like two grounded-source devices. The fall of WD also kicks
       the incoming gate down.
     - serious
     - No steered pair. The handover is shaped on the two grounded-source inputs in
       ``biasdual``, with each buffer line behind two RC sections, the outgoing line
       released through its RC rather than clamped, and the wideband LNA released slowly
       (design notes 40 and 41).
     - Row ``mode_change`` and ``make modeedge``, one MODE edge each way at every corner.
   * - K2
     - At slow_hot the steered pair's stack of tail, device and hot load needs the gate at
       1.02 to 1.07 V, above what the mirrored lines reach.
     - serious
     - The shaped handover has no tail. Its slow_hot stack is the live device and the load
       alone, written as a budget in design note 40.
     - Rows ``narrow_gain`` and ``wide_gain`` at slow_hot.
   * - K3
     - ``lnawide`` at 7 mA needs a 64 ohm load and loses about 2.7 dB of wideband gain at
       slow_hot, wider devices add about 130 fF at the gate, and the tank's share of the
       noise is not reduced by gm.
     - serious
     - The termination ends in a series capacitor (design note 43), and the notch winding is
       0.4 nH (note 44). ``lnawide`` was not widened and keeps 5 mA. A switch in series with
       its input opens in NB mode, with the wideband coil at 0.7 nH and the termination at
       103 ohm (note 49).
     - Rows ``wide_nf``, ``wide_gain``, ``wide_match``, ``wide_rejection`` and
       ``narrow_match`` at every corner.
   * - K4
     - Six configurations for six drawn blocks, each with a whole-circuit trim, and a fault
       that reruns an oscillating 1.2 us wake-up at four corners do not fit 110 min on
       2 cores.
     - serious
     - One ``signoff/blocks.toml`` for the drawn blocks, each row on a short bench of its
       block alone. A wake-up transient ends on a breakpoint once MIXIN passes 100 mV after
       the first window, and the positive control halts at the same level (note 47). The
       quiet wake-up raises EN 12.5 ns after the supply ramp, and the mode-change bench runs
       three transients side by side (note 50).
     - The processor and wall time that ``.ci/run`` prints on 2 cores.
   * - K5
     - A fault that patches a drawn block's schematic moves no figure once the benches
       simulate the block as extracted.
     - serious
     - The fault of ``modecap``, its first drawn block, patches its layout script with
       ``build = "make layout"``. ``buffer_device_cut`` stays a patch to the buffer's
       schematic while the buffer is not drawn, and moves to its layout script with it.
     - Faults ``modecap_strip_open`` in ``signoff/blocks.toml`` and ``buffer_device_cut`` in
       ``signoff/bucina.toml``.
   * - K6
     - A bypassed source of a steered pair gives the live gate a conductance of about
       -gm·Cgs/Cs above 1 GHz, so the input's real part turns negative from 1 to 4 GHz.
     - moderate
     - None needed, since no steered pair was built and the buffer's sources stay on VSS.
     - Row ``wide_input`` at every corner.

2. Noted, not changed
=====================

The typical-process mismatch run does not cover the fast process at -40 C, where the gm per
LSB is largest. That case belongs to the crossing runs made outside CI. The gain at the q40
code is taken where Q lies between 40 and the next code's Q, so it can read up to about 3 dB
above the gain at exactly Q 40.

Codes chosen hot and held as the part cools set the tank past onset, where the filter
oscillates. The datasheet has the host choose codes again when the temperature moves, and no
bench holds codes across corners.
