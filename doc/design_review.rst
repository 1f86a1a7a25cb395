Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and worked from the specification and the plan alone. The findings R1 to R8 came from a first round of hand analysis, and S1 to S3 from a second reading of the plan and the specification. T1 to T7 came from a review of the simulated channel, and T8 from the model's block simulations, which read the netlists and simulated a few cases at the three corners. V1, V2, V4 and V5 came from a review of the plan to chop the OTA, by hand analysis of the netlists, benches and results. W1, W3 and W5 came from a review of the plan for power-down and the drawing of every block, by hand analysis of the plan, the locked limits, the netlists and the benches. The table keeps each finding with its failing case, its severity, the fix or the reason for none, and the bench and row that cover it. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet OTA input pair at vcm starves at slow_cold, since pfet_01v8 reaches a threshold of about -1.18 V there and leaves no tail headroom at VDD/2.
     - serious
     - nfet_01v8 input pair folded onto pfet sources, the input common-mode sense on nfet gates, and every pfet bias set for a threshold of 1.18 V.
     - stability bench at every corner, which prints the averager's supply current and both common modes; function at slow_cold.
   * - R2
     - Standard CMOS switches around mid-rail conduct almost nothing at slow_cold, which leaves a dead zone near 10% of full scale and slow Y settling.
     - serious
     - lvt switches, vxcm low for the nfet and vycm high for the pfet, the output matrix on the nfet; on-resistance held to 5 kohm on the input matrices (10 kohm with the source) and 100 kohm on the output matrix.
     - switches bench, rows switch_x, switch_y, switch_out and switch_cmfb at every corner, with the input and output levels swept over their ranges.
   * - R3
     - DC benches with the clock stopped leave the output common mode open, so frozen-phase outputs drift to a rail and noise, phase margin and linearity run at a wrong bias.
     - serious
     - A DC common-mode path in cmfb from outp and outn to cmctl and from cmctl to vdc. Every DC bench checks both common modes against vcm before it prints a figure.
     - the cmdev checks of linearity, noise, testmode and stability; test_mode at every corner; startup with the clock stopped.
   * - R4
     - The OTA offset alone exceeds the offset budget, and the output matrix multiplies it through the switched core capacitance.
     - serious
     - OTA sized from the kit's mismatch coefficients; cascodes on the Y drains keep the core node small; every percentage taken against the full scale at its own corner.
     - offset bench (30 samples at every corner), which prints the OTA's static term beside offset_pct; test_mode.
   * - R5
     - The Y quad's 1/f noise with first-cut devices is several times the noise limit.
     - serious
     - Y quad of 1,500 um2 a device, loads of 800 um2 a side, input matrices sized for the larger Y gates.
     - noise at every corner.
   * - R6
     - A start-up check alone passes a common-mode loop with little margin.
     - moderate
     - The input common-mode loop broken at loadbias in .ac, and a common-mode step in the startup bench.
     - cm_stability and cmfb_stability at every corner.
   * - R7
     - ngspice drops the temperature coefficient of res_xhigh_po, so the benches see a smaller full scale at -40 C than silicon and a larger one at 85 C.
     - moderate
     - The output stage swings 0.21 to 1.48 V a side at slow_cold. The cold case is simulated with the kit's coefficient folded into the input amplitude (see S1). At 85 C silicon's full scale is about 14% below the simulated one, which the model is to record against the offset figure.
     - headroom_cold at slow_cold; the model's records over -40 to 85 C with the kit's coefficients (doc/model_records.md, `make records`), where the silicon full scale spans 0.319 to 1.186 V and the output stage clips no nearer than 1.31 times full scale.
   * - R8
     - Waiting several R_f C_f for the output in every mismatch sample puts CI beyond its time.
     - minor
     - Full scale and equalized figures come from the summing-node currents over four equalization periods; transients start from the phase-0 operating point.
     - wall time printed by .ci/run.
   * - S1
     - At slow_cold with +10 mV on both inputs, silicon's R_f is about 18% above the simulated one, so the output may need more than the stage can swing, and clip inside the input range while the nonlinearity row passes.
     - serious
     - The OTA's output stage uses low-V_dsat cascodes on both sides. A project row runs the linearity bench at slow_cold with each input at +/-10.87 mV, which gives the output swing (1.27 V differential, 0.21 to 1.48 V a side) that +/-10 mV gives on silicon, and holds its nonlinearity to 3%. No reduced input range is stated.
     - headroom_cold (linearity bench, slow_cold).
   * - S2
     - The extracted core is checked at DC only, so a coupling asymmetry from the so wiring to one core node is rectified by the exchange and can take the offset past 1% unseen.
     - serious
     - The core is drawn with every select net fenced by vss tracks and routed symmetric to both core outputs, and every detector bench simulates the extracted core, so the offset row's 30 samples at every corner carry the layout's coupling. Without mismatch the extracted core gives -0.010, -0.004 and -0.018% of full scale at tt, slow_cold and fast_hot.
     - offset (30 samples at every corner, extracted core); the layout's coupling check in the design notes.
   * - S3
     - R_f C_f of 80 us leaves most of the double-frequency term of a low-frequency input on the output, and no bench applies an AC input.
     - moderate
     - The datasheet states the band and the ripple that the next stage must average, and a sine bench checks the mean of the squared signal.
     - sine bench (row sine_mean), and the datasheet.
   * - T1
     - The stability bench opens the differential loop by voltage injection alone at the OTA gates, which reads 101 degrees of phase margin where both injections give 85 to 86.
     - moderate
     - A voltage and a current injection at the gate links, combined by Middlebrook's formula.
     - stability, row phase_margin, at every corner.
   * - T2
     - The 1 pF refresh capacitors load each output with 2.5 Mohm, below the OTA's own output resistance, so the equalized OTA gain drops from 540 to 129 and each p2 edge kicks the output by 9.6% of full scale.
     - serious
     - Refresh capacitors of 10 fF, over ten times the OTA's output resistance, shorted in phase 1.
     - function, rows ota_effective_gain, p2_kick_out and p2_kick_sum, at every corner.
   * - T3
     - The offset at fast_hot is 0.80% at 3 sigma, too close to 1% for the coupling that a drawn core adds.
     - serious
     - The core's output resistance (15 to 19 Mohm, near R_f) multiplied the OTA's offset, so the loads are cascoded (450 to 640 Mohm). The start-up transient that the refresh loading kept on the summing nodes is cut with T2. The input common-mode loop's sink and reference mirror are cascoded, so the summing nodes stay well inside the benches' 20 mV check under mismatch.
     - offset, 30 samples at every corner on the extracted core.
   * - T4
     - ngspice drops the temperature coefficient of res_xhigh_po, which puts R_f about 13% lower at 85 C on silicon, so full scale falls and the OTA's static term grows in percent of full scale.
     - moderate
     - The offset bench prints a silicon estimate from the same run, with R_f scaled by the kit's coefficients at the corner's sheet resistance.
     - offset, row offset_silicon_hot (1% at 3 sigma over the 30 samples at fast_hot).
   * - T5
     - The CMFB overshoot after a common-mode step is 24% at slow_cold against 25%.
     - moderate
     - The cmctl-side p2 switches are single nfets with matched dummies, and the DC path's divider is two thirds, matching the sense capacitors against the control gates. With the DC path setting the loop's gain, the step now settles at a new level, and the overshoot is taken as the largest swing past the final value over the largest departure from it.
     - startup, rows cmfb_stability and cmfb_overshoot_margin (20%), at every corner.
   * - T6
     - A simulator's diagnostic file (bsim4v5.out) is committed.
     - minor
     - The file is removed and ignored, and the gm/ID script runs ngspice in its build folder.
     - none needed.
   * - T7
     - The noise bench divided by the frozen output, 10% above full scale at fast_hot, so 0.207% read as 0.188%.
     - minor
     - Equalized full scale in the bench, Y quad at 1,500 um2 a device.
     - noise at every corner and the crossings.
   * - T8
     - With the output matrix switching, the core puts 16 to 17 Mohm between the summing nodes, where the offset budget assumed 40 Mohm or more from 30 fF on each core output. The extracted core outputs carry about 65 fF, so the OTA's offset reaches the output 1.6 to 1.9 times over instead of 1.25.
     - moderate
     - None. The offset row is met with the factor included (0.57% at 3 sigma at fast_hot), and the model carries the factor in its offset. The stretch goal of 0.3% stayed out of reach while the OTA was not chopped, since its own offset alone gave 0.61% at fast_hot in the model bench (see V1).
     - offset, 30 samples at every corner on the extracted core; the model bench, which prints the switched core's resistance and the offset it implies.
   * - V1
     - The gate chopper swaps the pair's gate capacitance between the summing nodes, a resistance R_g = 1/(2 C_g f) between them, so every part of the OTA's offset that no chopper covers reaches the output 1 + R_f/R_g + R_f/R_core times over. An unchopped sink offset alone would miss the stretch row.
     - serious
     - Three matrices chop the OTA, at the pair's gates, at the folding nodes and at the sinks' drains, all on so, so that test mode's four frozen phases hold each chopper state twice. On sx the chopper also rectified the summing-node ripple that the core's raw phase current leaves, because every sx edge follows a phase with so low. The pair is 25 um2, which raises R_g fourfold, and the folding sources, the CMFB's return mirror and the sinks are wide enough to stay saturated at their 0.2 V, so that the cascodes' mismatch moves little current at the folds and sinks. The design notes give the figures.
     - offset and offset_stretch, 30 samples at every corner, with the chopped remainder and the chopper's term printed beside the total; test_mode; the fault with the folding chopper's select tied to vss, which inverts the OTA's loop in phase 0 and is caught by phase_margin (signoff/detector.toml).
   * - V2
     - The benches read the core's current at ammeters on the core side of the summing nodes, and the gate chopper draws its own current from the summing nodes through R_f, so that current went unseen.
     - serious
     - The averager brings its gate links out on ports of their own (gate_p, gate_n), which the detector ties to the summing nodes. The benches put zero-volt sources in series with them and count R_f times their averaged difference in every output-referred figure, and the model takes the OTA's offset from a clocked averager deck.
     - offset, function, test_mode and sine; the model bench; the tests of benches/measure.py with a known chopper current.
   * - V3
     - With pd only stopping the analog bias, the sequencer keeps running on the clock, and the matrices' and the CMFB's switching alone draws about 0.6 uA at 1.89 V against the 100 nA row.
     - serious
     - pd enters the sequencer as a second reset through its synchronizer: it asserts at once, with the clock running or stopped, and is released through the synchronizer's two flops. While it is high, sx, sy and so hold phase 0 and p1 and p2 stay low, whatever test_en says, and on its fall the sequencer starts in phase 0 as after a reset. The benches' sequencer wrapper gives the reset levels at the operating point and while rst_n or pd is asserted (benches/sequencer.inc).
     - powerdown_current at fast_hot, measured with the clock running over one whole equalization period; the sequencer's testbench against its reference model on every clock edge and every edge of pd, and the reset test with pd high from time zero and with the clock stopped (`make sequencer`, doc/sequencer.md); the logic fault, still caught. In the fresh-clone CI run of commit 622355b, powerdown_current read 75.4 nA, the sequencer's testbench 0 failures and its reset test 0 unknown outputs.
   * - V4
     - loadbias and pcascbias are driven only by devices that power-down turns off. If they float low, the Gilbert loads source about 175 nA a side through the output matrix and R_f into outputs held at vss at fast_hot, and the 1 uA reference taken to vss alone is ten times the power-down row.
     - serious
     - Every bias node that a loop or a replica drives is pulled to a stated rail in power-down: loadbias, pcascbias, iref, vbp, vbpc, cmret and the sense mirrors' gates to vdd, and ibias, cascbias, vxcm, vycm, vbn, vbnc, vtb, the sink mirror's gate and cmctl to vss. The vcm divider opens at its top, so vcm falls to vss, and the outputs are held at vss, so that R_f and the CMFB's DC path carry no current. The bench's reference steps to zero with pd. The pull-ups are long pfets, which leak under 0.1 pA into their nodes in normal operation at fast_hot.
     - powerdown_current and powerdown_levels at fast_hot, the second holding every bias level on a block's port within 50 mV of its rail; the fault with the divider's switch gate on vss (signoff/detector.toml). In the fresh-clone CI run of commit 622355b they read 75.4 nA and 0.36 mV, and the fault was caught.
   * - V5
     - The CI budget was stated below the measured baseline, and the additions for the chopper, power-down and the drawn blocks cost more than the room left.
     - moderate
     - The budget is 190 processor-minutes as .ci/run prints them, about 100 minutes on two cores. The offset and test-mode samples were made cheaper without changing what they measure (design notes).
     - the processor time that .ci/run prints.
   * - W1
     - The stability bench opened the OTA's loop by altering the averager's internal metal links by device name and printed the pair's current by device name, and the switches bench drove a node inside the CMFB. Extraction renames every device and keeps only labelled nets, so phase_margin and cm_stability would fail at every corner once the averager is drawn.
     - serious
     - The differential loop is broken at the bench's own zero-volt sources on the gate links (vgatep, vgaten in benches/channel.inc), by voltage and then current injection, and the input common-mode loop at vloadbias as before. The stability bench prints the averager's supply current from a zero-volt source in the channel's wiring in place of the pair's current. The switches bench reads every on-resistance at ports, the CMFB's as the refresh path from the output to cmctl, which includes the cmctl switch and is therefore stricter. No bench reads a device or node inside a leaf block.
     - phase_margin and cm_stability at every corner, equal to five digits before and after the change (`signoff sim signoff/detector.toml stability` on commits 54ad0e0 and 5febbef); the folding chopper's fault, which reads -95.5, -95.2 and -96.6 degrees; switch_x, switch_y, switch_out and switch_cmfb at every corner (design notes).
   * - W3
     - A power-down device on sum_p, sum_n, the gate links or the pair's gates leaks 0.05 to 0.1 nA (nfet) or far more (pfet) at 85 C through R_f, 0.5 to 1 mV a side, which no output-referred figure counts and mismatch makes unequal.
     - serious
     - No device of pd sits on those nodes. They settle through R_f to the held outputs, 0.36 mV above vss at fast_hot, and cmctl is pulled by an nfet alone.
     - offset and offset_stretch with pd low, 30 samples at every corner; the powerdown bench's levels of sum_p and sum_n (0.36 mV above vss at fast_hot), both in the fresh-clone CI run of commit 622355b.
   * - W4
     - pd only reset the sequencer, so its eleven flops kept toggling at 1.6 MHz, about 0.5 uA at ff and 1.89 V, which no bench sees, because d_cosim draws nothing from vdd.
     - serious
     - The synchronized pd gates the clock of every flop but the synchronizer's two, through a latch-based clock gate (a latch transparent while clk is low, then an AND). The clock tree is built on the gated clock alone. The datasheet gives the logic's power-down current from the flow's power report, from a gate-level run of the routed netlist with pd high and the clock running, beside the analog figure.
     - the sequencer's testbench, which counts rising edges of the gated clock while pd is high (power_down_clock_edges, 0) and checks the gated clock against the reference model; the reset test; `make flow`, which prints pd_current_na from the routed netlist at the fast corner. In the fresh-clone CI run of commit 622355b the count was 0 and pd_current_na 103.8 nA.
   * - W5
     - The CI budget did not close on the plan's own costs. From 159 processor-minutes, the wake-up bench, the power-down rows, four block configurations, the macro, a layout fault and the extracted blocks' parasitics add 60 to 100, against 190, and processor-minutes differ about threefold between machines (159 and 458 for commit 54ad0e0).
     - serious
     - The budget is a ratio against commit 54ad0e0 measured on one machine, and the saving is banked before power-down: the start-up bench clocks for 342 us instead of 1092 us and stops its clock by a pulse count, the offset and test-mode benches take zero input and full scale over one period each, and the sine and function benches loosen their step or tolerance where their figures held (design notes). Every ngspice run also takes one thread (num_threads=1), where the build's default of two had a spinning OpenMP worker beside each simulation. Power-down then adds the wake-up bench at slow_cold alone, at reltol 1e-3, and the short power-down current bench at fast_hot alone. CI takes 0.66 of commit 54ad0e0's processor time before power-down and 0.74 with it, against 0.7 and 0.8.
     - the processor time that .ci/run prints, in fresh-clone runs made one after the other on one machine: commits b858bc6, 54ad0e0 and 622355b took 111.4, 169.2 and 124.6 processor-minutes (design notes).
