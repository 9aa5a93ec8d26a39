=============
Design review
=============

Before any design work, the architecture plan was read by three readers who had only the requirements and the plan.
Each tried to break it by working concrete failing cases through it, one looking at normal operation, one at limits
and mode changes and one at budgets. Where a number was needed they reran the exploratory half circuit, so the figures
in rows R1 to R9 belong to that circuit and not to a sized core. The plan was changed for each of those findings, as
recorded in the design review of the plan. Rows S1 and S2 come from a second reading of the plan with nothing
simulated. Both hold for the plan as written, and their fixes are not yet in the architecture plan. Row R10 comes
from a review of the first landing, rows T1 to T3 and L1 from the design steps that found them, row L2 from a
layout-mutation probe of the drawn core, and rows R12 to
R14, R16 and R18 from a review of the drawn core and of the next steps, with nothing simulated beyond one
measurement of the core's wire resistance and one study of its wiring. Each row keeps
the failing case, its severity, the fix or the reason for none, and the test or run that covers it, and says which
of those is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 31 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The exploratory script loads each output with 20 fF, while the specification has 25 fF. At 25 fF slow_cold
       reaches 29.1 GHz and passive_slow_hot 29.9 GHz. With 5 fF of wiring on the input and output nodes, four of five
       corners drop to 27.1 to 29.7 GHz. At tt the response rises 4.9 dB to 65.7 dBOhm at 21 GHz, so the quoted
       bandwidth is the edge of a resonance.
     - high
     - The hand analysis re-sizes the core for 25 fF plus a wiring allowance with at most 2 dB of peaking, and a
       binding peaking row (2 dB above the 1 GHz value) was added to the specification. If slow_cold still misses
       30 GHz, an emitter follower isolates the load and enters the power and VCE budgets.
     - Bandwidth and peaking per corner in the hand-analysis report and the schematic benches at every corner (step 2,
       hand analysis and trim study). The ``bw`` and ``peaking`` rows on the extracted block (step 5, calibration).
       Not built yet.
   * - R2
     - With Q2's emitter grounded, the loop holds the output at 2VBE and the half current is (VCC - 2VBE)/RC, which no
       mirror leg sets. The exploratory trim table fed Q2's emitter from an ideal sink that sits at -0.39 V for 6 mA at
       tt and at -0.73 V at slow_cold and 2.375 V. A 200 um sg13_hv_nmos sink loses 16 % of its current at 0.3 V of
       compliance, so above about 2.5 mA the current no longer follows the code and the DAC step falls to zero.
     - high
     - That table is no longer treated as a design. The trim study chooses the mechanism with real HV devices at both
       supply ends, -40 C and code 31, and states the stack budget (VCC - I RC - VBE1 - VBE2 against the saturation
       voltage of the device). The candidates are injection at the cascode emitter, a split of the Q2 collector current
       and a T feedback network.
     - The trim study (step 2, hand analysis and trim study). The ``dac_monotonic`` rows at every corner (step 4, bias
       and whole block). Not built yet.
   * - R3
     - A realistic 10 pF bypass on the sink node takes 6,700 um2 of MIM, more than the area goal. With it the tt half
       gives 51.54 and 51.53 dBOhm at DC for 2.5 and 4 mA, but 60.40 and 60.62 dBOhm at 1 GHz. The replica's DC level
       moves by 0.01 dB over the code range, the comparator never flips and the search runs to an end. The brute force
       agrees, both calibration rows pass and ``zt_trim`` fails.
     - high
     - The trim path must be DC coupled. The trim study adds a figure of the replica's DC transimpedance against the
       core's 1 GHz transimpedance at codes 0, 16 and 31 at every corner, which must agree within 0.1 dB.
     - The replica-tracking study on the schematic (step 2, hand analysis and trim study), repeated on the extracted
       block (step 4, bias and whole block). Not built yet.
   * - R4
     - A single replica half compared with a fixed level sees 2VBE + Itest Zt. 2VBE runs from 1.60 V
       (passive_slow_hot) to 1.87 V (passive_fast_cold), while 100 uA of test current into a full-size half moves the
       output by about 55 mV, which makes the +/-0.5 dB window about +/-3 mV wide. The decision follows VBE and RC, the
       search converges, the brute force agrees and only ``zt_trim`` fails.
     - high
     - The replica is made pseudo-differential. Two matched scaled halves carry the trimmed current, the test current
       flows into one and out of the other, and the comparator compares their output difference with the threshold.
     - The replica-tracking study (step 2, hand analysis and trim study, and step 4, bias and whole block). The
       ``cal_code_match`` and ``zt_trim`` rows (step 5, calibration). Not built yet.
   * - R5
     - A PTAT test current into an rppd resistor, compared with a flat comparator level, aims at a target that scales
       as 1/T, about 62.1 dBOhm at slow_cold and 58.5 dBOhm at fast_hot. Every on-chip reference element carries its
       own corner (rppd +/-10 %, which also tracks RF so the trim never moves, rsil +/-14 %, rhigh +/-25 %, MIM
       +/-10 %), and each choice leaves the window at the res corners.
     - high
     - The block gets calibration pins ICAL (test current) and VCAL (comparator threshold), driven by the tester. The
       benches drive them from ideal sources, as they do the photodiode, and the datasheet states the accuracy a tester
       must give them.
     - The ``trimmed`` bench at the res bcs and wcs corners (passive_slow_hot, passive_fast_cold, slow_cold and
       fast_hot) in step 5, calibration. Not built yet.
   * - R6
     - The power row also runs every corner at 2.625 V. There each self-biased half draws 5.42 mA at fast_hot, 28.5 mW
       for both, and with the 3 mW bias target 31.5 mW is spent before any trim. That leaves 0.67 mA per half, worth
       about 0.05 dB, while fast_hot sits 0.82 dB below tt and must trim upwards. The exploratory top point (6 mA plus
       1 mA in Q1 per half) takes 36.8 mW.
     - high
     - The trim study budgets power at 85 C, 2.625 V and code 31 and sets the DAC full scale from that budget. The
       alternatives are a trim that keeps the supply current nearly constant over code, or a core current made
       independent of VCC.
     - The trim study (step 2, hand analysis and trim study). The ``power`` row at both supply ends (step 5,
       calibration). Not built yet.
   * - R7
     - VCE1 reaches 1.81 V at fast_hot and passive_slow_hot at 2.625 V, not the 1.71 V of the plan, so a collector
       drop sized from 1.71 V leaves Q1 near 1.56 V. At 2.375 V slow_cold gives 28.0 GHz, and no row measured the
       bandwidth there because slow_cold was defined at 2.625 V.
     - medium
     - Q1's collector drops about 0.4 V through a bypassed resistor near 400 Ohm, sized at Q1's smallest current at
       85 C. slow_cold was moved to 2.375 V, so the bandwidth, noise and transimpedance rows see the starved core. The
       power and VCE rows still add both supply ends at every corner, and the crossing runs outside CI take slow_cold
       and fast_hot at both supply ends.
     - The ``vce`` row and the ``bw`` row at slow_cold (step 5, calibration). The crossing study (step 6, views and
       crossings). Not built yet.
   * - R8
     - At slow_cold with a target out of range, every decision goes the same way, the code ends at 0 and done is
       asserted. A comparator stuck low (no test current, or a reference that has not started) ends at 31. Both
       calibration rows pass when the brute force also returns the rail. Near the threshold, the transient decision
       after one clock period can differ from the DC brute force by one code.
     - medium
     - When the search rails, the logic flags a range error and withholds done. In that case the brute force returns
       the end code with the range error, and it exits non-zero on any other failure. The clock period is at least 8
       replica time constants at the slowest corner.
     - The Icarus tests with CMP stuck at 0 and at 1, a planted case in the logic tests and the ``cal_converged`` row
       (step 5, calibration). Not built yet.
   * - R9
     - A co-simulation in every trimmed bench would have needed about 70 of them. At 30 s each that is 35 CPU-minutes,
       and DRC on 2 cores takes about 12 minutes rather than 6, so about 49 minutes are spent before any slow corner.
     - medium
     - One bench (``trimmed``) co-simulates once per corner and measures every trimmed figure at the code it settles
       on. The DAC sweep and the 40-sample offset use DC operating points. One co-simulation at slow_cold on the
       extracted block is timed before the trimmed rows are written.
     - The CI time is printed by ``.ci/run`` on every run and must stay under 60 minutes on a 2-core machine. The
       co-simulation timing is step 5, calibration, and is not built yet.
   * - R10
     - The README's first command failed on a fresh machine. ``make`` stopped in ``make checks``, because the
       Makefile handed the current-density check bare cell names where it wants pairs of GDS and straps files. CI
       ran only ``make test`` and ``signoff run``, so neither own check ran on a built cell.
     - medium
     - The Makefile hands the check its pairs. ``.ci/run`` runs ``make test`` and then the targets of ``make``
       (install, cells, checks, signoff), and fails when ``make checks`` fails. The strap sizing of every primitive
       reads the check's own limit table, and one sizing share (80 % of the limit) is kept in the kit module.
     - ``tests/test_checks.py`` runs ``make checks`` on the built cells and wants exit 0 and one ``worst`` line per
       cell. CI prints the current-density table of every cell.
   * - S1
     - Replica and comparator offset is trimmed into the gain. With VCAL = 100 mV the +/-0.5 dB window is about
       +/-6 mV, and the stretch offset row allows 10 mV of output offset. With 10 mV of offset in the replica halves
       and the comparator, the loop stops when the real signal is 90 or 110 mV, and the core is trimmed about 0.8 to
       0.9 dB off target. The brute-force sweep uses the same criterion, so the codes agree. ``trimmed`` runs without
       mismatch and ``offset`` reports only the output offset, so every row passes while typical dies miss the
       +/-0.5 dB window.
     - high
     - Cancel the offset, either by measuring with ICAL in both polarities and taking the difference or by auto-zeroing
       at ICAL = 0. Add a project row that checks the trimmed transimpedance within +/-0.5 dB on the mismatch samples
       at the brute-force code.
     - Step 5, calibration. Not built yet. The rule is written into the pending rows ``missing:rtl:calibration`` and
       ``missing:bench:offset``, which stay until it is met.
   * - S2
     - The current-density check sees no current in DAC legs that are switched off. Strap currents taken from one DC
       operating point at the worst corner with some trim code (12, with three of seven thermometer segments on) show
       0 A in the off legs and well under half of full current in the mirrored legs, while a die that needs code 31
       runs them at full current. No single corner is worst for every strap, because the RE current peaks cold where
       VBE is high and the RC current peaks hot at 2.625 V.
     - medium
     - Each strap is checked with its largest current magnitude over all corners, both supply ends, the codes that
       switch every leg on and off (0, 31 and each thermometer and binary step) and both CAL_EN states. The primitives
       of step 1 state the design currents of their straps as parameters, so the case does not arise there.
     - The core's straps (step 3, core layout) take each device's largest current over the five corners, both supply
       ends, codes 0 and 31 and the replica on, from the extracted core (``python -m kimtrimbias.hand.currents``). The
       core holds no DAC leg, and the codes between 0 and 31 were not run. ``tia_bias`` is step 4 and not built yet;
       the rule is written into the pending row ``missing:cell:tia_bias``.
   * - T1
     - Sizing of the follower core (step 2). With RC hung from VCC the half current is (VCC - 2VBE)/RC, which runs
       from its least at slow_cold and 2.375 V to its most at fast_hot and 2.625 V. A PTAT bias current makes this
       worse, because it adds current hot, where power peaks, and takes it away cold, where the bandwidth is short.
       Runs of the sizing routine on earlier grids (RC 300 to 350 Ohm, 1.4 mA of PTAT injection, their output not
       kept) reached only 30.1 to 30.7 GHz at slow_cold while fast_hot at 2.625 V took 33.7 to 36.3 mW.
     - high
     - HV PMOS units inject a current that is flat over temperature (bias exponent 0) at the cascode emitter, so
       most of Q2's current no longer follows VCC or VBE. The same run of the routine with a flat current gave
       31.9 GHz and 32.9 mW. The bias block must give that current flat, not PTAT. The DAC current stays PTAT, so the
       steering offset keeps its ratio to VT.
     - ``python -m kimtrimbias.hand.characterise`` (power and bandwidth per corner in the hand-analysis report). The
       ``power`` and ``bw`` rows on the extracted block (step 5, calibration). Not built yet.
   * - T2
     - Replica scale (step 2). The split device Q5 has one emitter, and the replica must copy its ratio to Q3 at the
       same current density, so a replica half cannot be smaller than a core half. Two full halves on all the time
       take about 15 mW and put the block over 35 mW at every corner at 2.625 V.
     - high
     - The replica halves sit on their own supply node VCCR, which the bias block switches off while CAL_EN is low.
       The power row is met in normal operation with the replica off, and the power with the replica on is stated
       for calibration only. The switch must drop less than 25 mV at full replica current, so that the replica
       still tracks the core.
     - The calibration table of the hand-analysis report (power with the replica on, replica DC transimpedance
       against the core). The switch and the ``power`` row with CAL_EN low are step 4, bias and whole block. Not
       built yet.
   * - T3
     - Replica tracking at the ends of the code range (step 2). Self-heating makes the core's transimpedance at DC
       differ from that at 1 GHz by up to 0.26 dB when the split carries much of Q2's current (code 0 of a DAC range
       of 5 to 7 dB). The replica measures at DC, so the search would trim such a die up to 0.26 dB off.
     - medium
     - The sizing routine sets the DAC range to just cover the untrimmed spread with 0.4 dB beyond the target at
       both ends, so that code 0 steers far less current.
     - The replica-tracking columns of the trim study at codes 0, 16 and 31, and the calibration table of the
       hand-analysis report at the trimmed code.
   * - L1
     - Wiring of the drawn core (step 3, core layout). The generator stacks the primitive cells in one column and
       routes on Metal4 trunks beside it. The RC extraction adds, per half, about 86 fF on the cascode emitter Y,
       28 fF on the follower emitter X, 33 fF on the gain node, 29 fF on the input and 24 fF on the output. At the
       trimmed code the extracted core reaches 20.5 to 22.6 GHz with 3.1 to 5.5 dB of peaking over the five
       corners, against 31.1 to 33.7 GHz and at most 1.6 dB for the schematic with its 5 fF allowance. On the
       schematic at tt and code 8 with no other wiring (``python -m kimtrimbias.hand.wiring``), 100 fF added on
       Y alone gives 5.1 dB of peaking, 35 fF on X 3.3 dB and 32 fF on the gain node 27.3 GHz against 36.6 GHz,
       while 18.5 fF on the input or 24.5 fF on the output costs at most 3.2 GHz and no peaking.
     - high
     - Not built. The core needs a compact floorplan in which Q2, Q3, Q5 and the injection units share Y within
       one cell, Q1, RE and Q2's base share X, and Q3, RC, RF, Cf and Q4 share the gain node, with the wide
       current-carrying tracks kept off these nodes. The sizing routine then runs again with the extracted
       wiring in place of the 5 fF allowance.
     - The extracted column of the hand-analysis report (``python -m kimtrimbias.hand.characterise --extracted``).
       The ``bw`` and ``peaking`` rows on the extracted block, not built yet.
   * - R12
     - Wire resistance of the HBT nets (step 3, core layout). Magic gives the wires of an npn13G2 no resistance, so in
       the core's extracted netlist every net that touches an HBT terminal is one node and Q2's emitters sit directly
       on VSS. Measured on the drawn core (``python -m kimtrimbias.extract.wire_paths build/annotated/tia_core.spice``),
       Q2P's emitters reach the VSS label through 3.5 Ohm, close to Q2's own 1/gm of about 5 Ohm, and Q2N's through
       5.1 Ohm because VSS is labelled on the left only. Q1's emitter reaches the RE head through 19.2 Ohm and the Q2
       bases through 16.4 to 16.9 Ohm, and the RF head reaches Q1's base through 26.0 Ohm, the Q3 collectors through
       9.6 to 9.8 Ohm and Q4's base through 14.2 Ohm. With these wires the trimmed code moves from 7 to 11 at tt and
       from 4 to 7 at slow_cold, and the bandwidth falls from 22.5 to 20.0 GHz and from 21.0 to 18.8 GHz while the
       peaking rises from 4.85 to 5.06 dB and from 4.11 to 4.46 dB. The code moves because the Q2 collector current
       runs along Y past Q5's emitter. In an operating point of the core bench at tt and code 8 (from a script that
       is not kept), Q5's emitter sits 12.5 to 13.4 mV below Q3's emitters and Q5 carries 75 uA against 56 uA on
       Magic's netlist.
     - high
     - A 'tool:' row for each cell with an HBT (``tia:pex:tia_core``, ``tia:pex:npn_pair``) and an own stand-in,
       ``kimtrimbias.extract.wire_resistance``. It extracts the metal and via network of every HBT net from the layout
       with ``klayout.pex`` (square counting, RPSQ and RPV of the kit's typical ITF file), puts each HBT terminal on its
       own node and each other device of those nets on its own contacts, and keeps every capacitor of Magic's netlist.
       signoff compares that netlist with the schematic and simulates it as the cell's extraction. The characterisation
       and the currents bench run on it. The redraw must join Q5's emitter to Y where Q3's emitters join it, since the
       steering ratio follows the voltage between them exponentially. The first stand-in moved every capacitor of an
       HBT net to the node nearest Magic's root, so whole nets (INP, YP, OUTP, VCAS, VST) ended on one node and a
       capacitor of the Q1P base pad sat 16.5 Ohm of wire from that base. It now puts each capacitor and each device
       terminal at the place that Magic's ``.ext`` and ``.res.ext`` give it, fails when a capacitor would move more
       than 1 Ohm of wire, and pairs identical fingers only where each place lies at least 0.25 um nearer its own
       contacts than any other's. VSS, VCC and VCCR are labelled on both sides of the core, where the block's supply
       grid will meet them, so that half N's Q2 emitters see 3.33 Ohm against 3.11 Ohm for half P (5.08 against 3.50
       with VSS labelled on the left only). With the repair the extracted core peaks 0.6 to 0.7 dB more at tt and
       slow_cold (3.18 to 3.86 dB and 2.70 to 3.29 dB) at the same bandwidth (22.8 to 22.7 GHz, 21.2 GHz).
     - ``tests/test_wire_resistance.py`` (strips, via arrays and a two-layer path against hand values, refusals of
       missing or garbled input, two capacitors at known places on one net and one moved past the bound, the
       capacitor of the Q1P base pad within 2.5 Ohm of that base on the built core, no net with more than half its
       capacitance on one node unless Magic put it there, the finger pairing just inside and past its margin). ``tests/test_core_wires.py`` (Q2P unit 0 emitter to the VSS label, 4.19 Ohm against
       a hand square count of 4.30 Ohm). signoff ``pex`` on the annotated netlists. The table of wire resistance in
       the hand-analysis report (``python -m kimtrimbias.hand.characterise --extracted build/annotated/tia_core.spice
       --plain build/extracted/tia_core.spice``).
   * - R14
     - Bench hygiene (step 2, hand analysis). The core bench added ``.option rshunt=1e8`` to every deck to help
       convergence. The leak drains the bias lines of high impedance. At tt and code 16 the DAC reference moves by
       5.5 mV and the DAC current by 1.4 to 1.6 %, and the code picked on Magic's netlist of the core reads 8 against 7
       at tt and 5 against 4 at slow_cold.
     - medium
     - Measured decks never hold the leak. Only the seed run, the operating point with self-heating off whose levels
       become the ``.nodeset``, may. The starts are the seed with the leak, the seed without it, the VBE nodeset and no
       start. Without the leak the last two fail at 9 and 8 of 25 points of a sweep over the five corners, both supply
       ends and codes 0 and 31 on the schematic and code 16 on the extraction, mostly at slow_cold and
       passive_fast_cold, so the cold corners rest on the seeds. The first start converged at all 25 points.
     - ``tests/test_bench_hygiene.py``. The hand-analysis report and the currents file were rerun without the leak.
       The sweep ran from a script that is not kept in the repository. The trim study was not rerun.
   * - R18
     - Every cell with an HBT (step 4, bias). The binding rows are judged on ``tia``, where Magic again gives the HBT
       nets no resistance, and ``tia_bias`` will hold HBTs too, so a stand-in that serves only the core leaves those
       rows on the same gap.
     - medium
     - The stand-in takes any cell's GDS and the netlist of ``signoff extract``. ``make`` annotates each cell listed in
       ``HBT_CELLS`` (today ``npn_pair`` and ``tia_core``), and ``signoff/tia.toml`` names each annotated netlist as
       the cell's extracted one. ``tia_bias`` and ``tia`` join the list as they are drawn.
     - signoff ``pex`` on ``npn_pair`` and ``tia_core``, which no longer notes the missing HBT wire resistance. The
       end-to-end case of ``tests/test_wire_resistance.py`` on a drawn HBT cell. ``tia_bias`` and ``tia`` are not
       drawn yet.
   * - R13
     - Wiring of the drawn core (step 3, core layout, and the budget of step 3b). The first drawn core was a tall
       column of primitive cells routed on long trunks (236 x 557 um), and its extraction put about 86 fF on Y, 28 fF
       on X and 33 fF on the gain node of each half, and 24 to 29 fF on each input and output. With the new units it
       reached 21.2 to 23.0 GHz with 2.8 to 4.8 dB of peaking over the five corners, against at least 30.84 GHz and
       at most 1.51 dB on the schematic with the wiring budget.
     - high
     - The schematic bench carries a wiring budget per node, kept once in ``kimtrimbias/hand/budget.toml``: 8 fF on
       X, 14 fF on Y, 7.5 fF on the gain node, 5.5 fF on the input and 6.5 fF on the output, 0.5 Ohm from Q2's
       emitters to VSS, 3.5 Ohm at Q1's emitter, 2.5 Ohm at RF's gain end and 3 Ohm at its input end, each the
       floor of the study "TIA core: floors of the wiring budget" with about a fifth added for routing. The core is
       redrawn as one compact half cell, ``tia_core_half``, placed four times: half P, half N mirrored about the
       axis, and the replica halves below, upside down. In each half X, Y, the gain node, the input and the output
       stay inside the cell; the injection units sit beside the Q2 collectors, the sinks beside Q4, the bypass
       capacitors above the ring on the collector nodes. Three recorded attempts, read from the annotated
       extraction by ``python -m kimtrimbias.extract.node_table`` (X, Y, gain, input, output in fF; Q2 emitters,
       Q1 emitter, RF gain end, RF input end in Ohm; half P):

       1. The half cell as first drawn, with each MOS row's source bus beside its drain bus: 6.86, 23.70, 8.12, 5.05, 10.70; 1.42, 2.35,
          1.61, 4.28.
       2. MOS sources on a Metal1 rail under each row, so no source metal runs beside the drain bus: Y 20.42,
          output 8.10, the rest unchanged.
       3. MOS drain buses on Metal3 over Metal2 landings, one Q2 emitter plate from Metal1 to Metal5 over both
          units with Via1 beside the kit's own and a row of TopVia1, a VSS strap as tall as the Q2 bars, VSS
          labelled over Q2 in every half: 7.62, 21.08, 8.13, 5.12, 7.08; 0.62, 2.35, 1.61, 4.28. Within it, a
          1.4 um input line with stacks over the whole Q1 base and Q5 collector bars gave 4.07 Ohm at the RF input
          end but 6.54 fF on the input and 8.15 fF on X, and was dropped; the Q2 plate without its Metal1 gave
          0.79 Ohm with 0.46 fF less on Y.

       X, the input, Q1's emitter and RF's gain end meet the budget; Y, the gain node, the output, the Q2
       emitters and RF's input end do not. Cutting shapes out of the flat extraction and rerunning Magic put 8.0 fF
       of Y (then 19.4 fF) on the injection units: the Metal1 drain strips of the kit's w=2u ng=1 units beside
       their source strips (4.5 fF), their wells (1.6 fF) and gates. Q2's collectors and the run to them carry
       4.4 fF, Q3's and Q5's emitters and their link 7.0 fF. A Y within 14 fF needs fewer drain strips, for
       example w=4u ng=2 units that share a drain, which changes the injection mirror's unit against its
       reference and is left open.
     - The extracted column of the hand-analysis report on the redrawn core (run on commit d8bfe1f, annotated
       netlist, ideal bias, code picked by the replica's DC criterion): 32.0 to 34.8 GHz (slow_cold lowest) and
       at most 1.94 dB of peaking (passive_fast_cold), zt_trim 59.95 to 60.14 dBOhm, noise at most
       19.7 pA/rtHz over the five corners, power at most 32.3 mW, VCE at most 1.372 V. The core misses
       20 pA/rtHz with fast devices at 85 C and 2.625 V (pending row ``missing:crossing:noise_fast_hot_hi``).
       Before the redraw (run on commit b57fbf0): tt 60.04 dBOhm, 22.7 GHz, 3.86 dB; slow_cold 60.31 dBOhm,
       21.2 GHz, 3.29 dB. The per-node table of the same report. The rows themselves wait for the block.
   * - R19
     - The replica halves moved out of the signal cells would carry their own wire resistance at DC, where it acts,
       while the replica already read 0.09 to 0.20 dB high, and the core benches picked the code by the core's
       1 GHz transimpedance rather than by the replica's DC criterion.
     - medium
     - The replica halves are the same half cell as the core halves, so their supply, bias and signal wiring is the
       core's, node by node; each is labelled VSS over its own Q2 strap and joins the core's VSS strap at both outer
       ends. The extracted column picks the code by the replica's DC criterion and gives the 1 GHz criterion's code
       beside it, with the replica error read on the annotated netlist.
     - The hand-analysis report (run on commit d8bfe1f): the node table gives the same figures in P, N, RP and RN
       but for 0.02 Ohm at Q1's emitter; the replica's code equals the 1 GHz code at four corners and is one lower
       at passive_fast_cold (22 against 23, 59.95 dBOhm); the replica error on the annotated netlist is +0.091 to
       +0.173 dB.
   * - R16
     - Replica bias (step 3b, the core's ports). The replica's sinks hung on VBN and its cascode and steering bases
       on VCAS and VST. With VCCR open alone, the sinks still drew about 1.2 mA through forward-biased base-collector
       junctions, partly from VST behind RT, where 3 uA moves the trim by one code, and about 3.2 mW at 2.625 V
       against 1.8 mW of margin at fast_hot.
     - high
     - The replica halves have their own ports on ``tia_core``: VCASR for the Q3 bases, VSTR for the Q5 bases and
       VBNR for the sink gates, beside VCCR. The benches tie them to VCAS, VST, VBN and VCC while CAL_EN is high and
       hold all four at VSS while it is low. Every row is read with CAL_EN low and the calibration figures with it
       high. The bias block must switch them, as the pending row of ``tia_bias`` says. While CAL_EN is low the idle
       replica HBTs run without self-heating in the benches, because they carry no current and the VBIC thermal
       node of an unbiased HBT with an emitter resistor otherwise turns NaN.
     - The hand-analysis report: power with CAL_EN low at most 32.99 mW (fast_hot at 2.625 V), and with it high
       50.6 to 65.2 mW and a replica error of +0.091 to +0.174 dB. signoff's ``lvs`` on ``tia_core`` with its 18
       ports. The switch itself is step 4, bias, and not built yet.
   * - L2
     - An HBT whose own substrate tie is cut passes every check (review of the drawn core by layout mutation). A
       seeded draw cut 2 um out of the uncontacted p+ ring that the npn13G2 PCell draws around itself, at the bottom of
       a Q2P unit. Extraction and LVS know the device by its emitter, base and collector, the kit's npnG2.b rule still
       passed because the cell's guard ring 0.7 um below also encloses TRANS, and the layout check looked only at
       contacted taps. Deleting the unit's whole ring also passed.
     - medium
     - The layout check compares every npn13G2 in a cell with a fresh kit PCell of the same parameters, layer by
       layer within the PCell's outline: every kit shape must be there, and no other shape but metals and vias. An
       emitter window in no npn13G2 fails too.
     - ``tests/test_layout_rules.py`` (the 2 um cut and the deleted ring in the variant cell, in a flattened unit and
       in a flattened top cell of ``npn_pair`` and ``tia_core``, a 1 nm cut, the unmodified cells). The signoff
       fault ``hbt_ring_cut`` in CI.
