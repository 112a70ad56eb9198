Design review
=============

The plan of stackcap was reviewed before any circuit was designed, by reviewers who had no part in it and read only
the requirements and the plan. They worked concrete cases by hand and with small calculations, and ran no circuit
simulation. A second reading of the plan later added four cases (R1 to R4). After the first cut had been simulated at
all three corners, its runs were read again and the plan was revised (cases 10 to 14 from those runs, 15 to 19 from a
reading of the revised plan). Once the specification was built, the whole project was run from a clean clone and read
again by four reviewers who had no part in the design, each taking one part: the power train and its drivers, the model
with the logic and the flow, the layout and its extraction, and the project as a user or customer meets it. They read
netlists, waveforms and run folders and ran short benches of their own (cases 20 to 34). Unless a case says otherwise,
its figures come from that whole run, on transistors with the three drawn blocks extracted, or from the model where it
says so. The plan then gained its modes (the 1:2 ratio, the light-load clock and packets, READY at any load), and one
more reviewer worked them through by hand (cases 35 to 39, whose figures are hand calculations). The table keeps each
failing case, how bad it was, what we changed (for cases 20 to 39, what the plan decided and, last, what of it is
built so far), and the test or run that covers it. "Open" means the case is on ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power-down at ff_hot with CLK running. The clock buffer, the comparator and the controller keep switching,
       3 to 7 uA against the 2 uA row.
     - fatal
     - A latch-based kit clock gate (sg13g2_slgcp_1) at CLK, enabled by EN or by the controller's clock_on. The
       controller drops clock_on once it has reached power-down, and the comparator sits in reset with its clock low.
     - powerdown bench, CLK running at 20 MHz, ff_hot
   * - 2
     - A floating switch whose off gate returns to its named node conducts when its other terminal is lower. S1's
       bottom-plate switch to V1 would short V1 to VSS through its whole off phase.
     - fatal
     - Every off gate follows the bootstrap capacitor's bottom plate to VSS, and the bottom plate joins the terminal
       that is lower at turn-on. Each cell file tabulates the reference for each switch position.
     - converter and wake benches print switch_off_vgs_max, the largest off-state gate overdrive of any power switch
   * - 3
     - The co-simulated controller draws no current in ngspice, yet its flip-flops take several microwatts.
     - serious
     - The controller's power is added to the efficiency, quiescent and power-down figures. It now comes from its
       synthesized netlist on the kit's transistors (case 13).
     - converter, quiescent and powerdown benches print controller_uw
   * - 4
     - A bootstrap capacitor of five gate capacitances gives 5/6 of VIN of drive, and R_out grows past its budget.
     - serious
     - Bootstrap capacitors of ten gate capacitances. The drive reached on each floating switch is printed.
     - converter bench prints switch_on_vgs_min
   * - 5
     - Waking with VOUT discharged pulls S3's bottom plate and V2 about 1 V below ground.
     - serious
     - First a start-up clamp on V2 (cases R1, R2 and 11 showed it unsafe). Now a staged wake with S3 held and VOUT
       precharged (cases 11, 17 and 18).
     - wake bench prints n_node_min and the stress figures over the wake
   * - 6
     - After a wake at four segments, 16-decision windows take too long to shed segments at ff_hot, and the raw output
       never stays inside a 3% band because the ripple is wider.
     - serious
     - Windows of 4 decisions until the count has held for two windows, then READY and windows of 16. wake_us is
       taken on the 16-clock running mean of VOUT.
     - wake bench at every corner; controller testbench checks the window lengths
   * - 7
     - About 1,000 transistors need 16 to 32 CPU-minutes a converter run, and CI would run past 30 minutes.
     - serious
     - Runs start near steady state and save only measured nodes. Phase buffers are shared by the two cells of a
       stage, which took 192 transistors out. See case 14 for the later levers.
     - .ci/run prints the CPU time of every whole-converter run and the wall time
   * - 8
     - EN is the only reset. A power-up with EN high leaves registers unknown, and a 10 ns low glitch costs six clocks
       without a fire.
     - serious
     - EN passes a two-flop synchroniser and is acted on only after three agreeing samples, so a pulse shorter than two
       clocks is ignored both ways. Unknown states lead to power-down. EN must be low while VIN ramps.
     - controller testbench (glitch and unknown-state cases) and the Icarus reset test
   * - 9
     - The stress rule "at most VIN across any two terminals" cannot hold, since an on floating NMOS has its gate about
       2 V above its grounded body.
     - minor
     - The rule is that the magnitudes of VGS, VGD and VDS stay at most VIN. Junctions are stated apart.
     - gate_stress_ratio, vds_max_over_vin_mv and n_node_min of the converter and wake benches
   * - 10
     - V1 and V2 float on about 100 fF in every dead time. At ss_cold a fire drops V1 from 0.49 to 0.36 V and V2 from
       0.20 to 0.07 V within 1.5 ns, and the 'timestep too small' stops at ss_cold and ff_hot fall on such fires.
     - fatal
     - A 2 pF MIM hold capacitor on each segment's V1 and V2.
     - converter bench prints segment0_v1_range and segment0_v2_range over its window, every corner
   * - 11
     - Opening the V2 clamp at ss_cold collapses the chain: V1 falls to 0.04 V, V2 to -0.16 V and bootstrap plates to
       -0.4 V within 6 ns.
     - fatal
     - The clamp is gone. The wake runs S1 alone, then S1 and S2, with S3 held in one phase, while a current-limited
       PMOS precharges VOUT until the comparator's first decision above VREF.
     - wake bench from a fully discharged macro, every corner (gate_oxide_wake, n_node_min)
   * - 12
     - The bootstrap driver's node K floats when ON falls, so the top-plate PMOS is still on while the gate is pulled
       down. A bottom plate dips to -0.36 V and a device sees 1.55 V at tt.
     - serious
     - ONB kicks K up through a small capacitor at the first edge of turn-off, and K pulls the gate onto the bottom
       plate. The gate then falls with the bottom plate and never below it.
     - gate_oxide in the converter bench, every corner
   * - 13
     - The controller's 24 uW came from OpenSTA, which doubles a flip-flop's clock power. On the kit's transistors
       the whole controller still drew 15.4 uW with four segments active, three times its budget.
     - serious
     - Every bench that includes the controller replays its synthesized netlist on the kit's transistors over a slice
       of its own stimulus. The controller was made leaner (see the results table for its figure).
     - converter, quiescent and powerdown benches print controller_uw or controller_leakage_uw
   * - 14
     - A converter run took 35 CPU-minutes and a wake run 30 at tt, so CI would pass 45 minutes on 8 cores.
     - serious
     - A 2.5 us efficiency window between fires of the same phase, a converter run that starts regulated, a wake run
       that stops 1.5 us after READY, and fewer saved nodes.
     - .ci/run prints the CPU time of every whole-converter run and the wall time
   * - 15
     - Each toggle pushes a plate beyond its rail by its switch's share of the capacitor mismatch, so a ground switch
       driven to VIN sees more than VIN (1.09 VIN for an S1 bottom plate at ff_hot).
     - serious
     - Rail switches are driven through capacitive dividers to about 0.85 VIN, floating switches by bootstrap
       capacitors to about 0.85 VIN above their reference, and every switch is sized for that drive.
     - gate_oxide in the converter bench, every corner
   * - 16
     - At a re-wake at 1.32 V the first boosted S3 toggle puts 0.225 V of mismatch across each switch, and the bottom
       switch sees 1.07 VIN.
     - serious
     - The first four S3 toggles of every wake are unboosted (BOOST3 low), and the boost adds at most about 0.85 VIN.
     - gate_oxide_wake
   * - 17
     - From a fully discharged macro the first S1 toggle puts about 1.4 VIN across an S1 switch.
     - serious
     - After 4 clocks in which the bootstrap capacitors charge, S1 runs alone for 8 clocks and then S1 and S2 for 8,
       all unboosted. The boost of S1 and S2 starts with the first decision of the precharge.
     - wake bench from a fully discharged macro
   * - 18
     - S3's capacitors are still empty when all stages start firing, so its top switch sees up to 1.46 VIN.
     - serious
     - S3 is held in one phase (HOLD3) with unboosted gates while VOUT is precharged, so its capacitors start near
       their levels.
     - wake bench from a fully discharged macro
   * - 19
     - The precharge overshoots, and with no load the count would settle at once and READY rise with VOUT 12% high.
     - minor
     - READY rises only after a fire that follows the precharge.
     - controller testbench and wake bench (ready_us against precharge_us)
   * - R1
     - Waking at 1.32 V with VOUT at 0 V. The second S3 phase puts the 1.16 V left on the flying capacitor between
       VOUT and the clamped V2, so the bottom plate starts near -0.5 V and its switch sees about 1.7 V of VGS.
     - serious
     - The clamp is gone (case 11). S3 stays held while VOUT is precharged and starts unboosted once VOUT is above
       VREF, so no plate is pulled far below VSS. The wake's largest gate voltage is now set by the bootstrap
       drivers' own turn-off, not by this case, and stays open with gate_oxide_wake.
     - wake bench from a fully discharged macro at ff_hot (n_node_min, gate_stress_ratio)
   * - R2
     - The clamp opens after a fixed 16 clocks, which is too early for the larger output capacitors that the port table
       allows (10 nF leaves VOUT near 0.41 V, and V2 is then pulled to -0.5 V).
     - serious
     - The clamp is gone, and S3 starts only after the comparator has found VOUT above VREF, so the wake waits for the
       precharge whatever the load capacitor. The README records a wake into 10 nF at ss_cold.
     - wake bench with a 10 nF load at ss_cold, outside CI
   * - R3
     - The power-down row is taken at 85 C, but the kit's fast Liberty is characterised at -40 C, so the controller's
       leakage would be entered far too low.
     - serious
     - The powerdown bench simulates the synthesized controller's static power-down state on the kit's transistors
       at ff_hot and 85 C. That leakage (1.84 uW, powerdown bench in CI) broke the row, so the controller's core now
       sits behind a thick-oxide header that is off in power-down (doc/failures.md). The controller then leaks
       75 nW and the row reads 1.80 uA (powerdown bench, sim).
     - powerdown bench prints controller_leakage_uw
   * - R4
     - Dropping a segment only below 5 fires of 16 lets the count settle where ripple is about 42 mV.
     - serious
     - The controller drops a segment below 6 fires of 16 and adds one above 12, which still cannot hunt. At 1.28 V and
       tt the count settled on one segment firing on 53% of clocks, with 19.1 mV of ripple.
     - controller testbench; converter bench at tt and 1.28 V, outside CI (schematic with cell_s3 extracted)
   * - 20
     - With no load, READY never rises. It waits for a fire after the precharge (case 19), but VOUT stays above VREF
       and no fire comes. The model gives no READY in 20,000 clocks at 1 nA and needs 30 us at 1 uA, and a no-load wake
       on transistors at tt (reviewers' run) held VOUT at 0.637 V with READY low for all of its 12 us. A system that
       holds its load in reset until READY would never start.
     - fatal
     - The wait is bounded, either by a switched bleed of about 20 uA on VOUT from the end of the precharge to the
       first S3 fire, or by raising READY once VOUT has stayed above VREF for a set number of decisions.
       Built: READY also rises once 32 decisions in a row after the precharge have found VOUT above VREF.
     - controller testbench around the model with a wake at 0 uA; a no-load wake on transistors
   * - 21
     - The controller's power is replayed from the synthesized netlist with 5 fF on each output and no wiring. The
       routed netlist has 357 cells against 211 (91 of them hold-delay cells and 47 buffers), and two slice starts of
       the same run differ by 3.4%. At ff_hot 1 uW is 0.3 points of efficiency, so the 0.07-point miss there is inside
       the figure's error, and that error makes the figure look better than it is.
     - serious
     - Replay the routed netlist with the wire capacitance of the flow's extraction, on a slice that starts on a window
       boundary, and print the spread of two slices.
       Open: a replay of the routed netlist with its SPEF wiring was built and run (27.1 uW at tt with the flow's
       0.5 ns hold uncertainty, 12.7 uW at no load with 0.1 ns and a clock tree of the smallest buffer), but at no
       load it takes the quiescent current to 13.0 uA against the 10 uA row, so the rows still use the synthesized
       netlist until the routed core is brought down. The flow keeps the 0.1 ns hold uncertainty and the small
       clock buffers. With the light-load state of case 25 the same routed replay drew 7.05 uW at no load (quiescent
       8.35 uA, within its row), but it has not been run at 200 uA and does not yet read the run's light-load state,
       so the rows still use the synthesized netlist.
     - converter, quiescent and powerdown benches
   * - 22
     - The controller takes 9.6 uW at tt against its 5 uW budget. Eight flops of the fire logic are clocked on every
       fire whatever the segment count, and the part that runs all the time (decision counter, clock-gate latches, EN
       synchroniser) takes 3.8 uW by itself.
     - serious
     - Each segment's phase flop is clocked only while that segment runs, fires are counted by a ripple counter, and
       the light-load clock (case 25) slows the rest.
       Partly built: the phases of segments 1 to 3 sit behind a gate of their own, and at one segment with sparse
       fires the light-load state stops the decision counter and the fire tally. A ripple fire tally cost more than
       the counter it replaced (doc/failures.md). The no-load budget is met (1.83 uW in the quiescent bench at tt);
       the full-load budget is open, since the light-load state is not entered at 200 uA and tt.
     - controller figure of the converter and quiescent benches
   * - 23
     - Static timing finds no clock at three endpoints in the ripple stages of the decision counter, so their paths
       into the window logic are never timed, and the flow bench's slacks leave them out without a word.
     - serious
     - A generated clock on every ripple stage. The flow bench fails on any unconstrained endpoint except the input of
       EN's synchroniser.
       Built: a generated clock on every ripple stage once the clock tree is built, and a row for endpoints without
       a clock (logic_unconstrained).
     - flow bench
   * - 24
     - At 1.32 V the 5:8 ratio by itself loses 45 of the 80 uW lost, and all the drive levers together gain about one
       point. The efficiency row misses at ff_hot and has no margin above about 1.28 V.
     - serious
     - A 1:2 ratio in which S3 alone works between VIN and VSS, with its bottom plate switched to VSS and S1 and S2
       idle, chosen from VIN above about 1.26 V with hysteresis. Its ceiling is 90.9% at 1.32 V, and four segments give
       about 78 ohm. The same ratio makes the 0.45 V retention rail.
       Not built yet.
     - converter bench at ff_hot; a VIN ramp through the threshold on the model and once on transistors
   * - 25
     - The comparator and the controller run at 20 MHz at any load. The model gives 48% at 20 uA and 13% at 2 uA, 7
       points short of the 55% stretch row at 20 uA, while the same model clocked at 5 MHz gives 62% at 20 uA.
     - serious
     - A light-load clock. The comparator and the controller are divided down while a window fires rarely, and return
       to full rate after consecutive decisions below VREF.
       Partly built: at one segment with sparse fires the controller enters a light-load state in which the decision
       counter and the fire tally stop, and the third or fourth fire in a row ends it. The comparator still decides
       on every clock (case 36), and no divided comparator clock is built for the lightest loads. The controller's
       energy per clock falls from 0.322 to 0.089 pJ at tt, and the model gives 53.3% at 20 uA (46.6% before),
       still short of the stretch row; a converter run at 20 uA on transistors gives 51.7%.
     - the model bench's efficiency curve; one converter run at 20 uA on transistors
   * - 26
     - A single fire at no load lifts 1 nF by 38 mV, so the quiescent bench regulates at 0.638 V, more than 30 mV from
       0.6 V, and the datasheet does not mention it.
     - serious
     - Smaller packets at light load, as part of the light-load mode, and the load regulation from 0 to 200 uA in the
       datasheet.
       Not built yet, and the datasheet gives the load regulation from the model. The quiescent bench's 0.638 V came
       mostly from its own start, which put S3's capacitors at the mean of their two positions and lifted VOUT by
       about 20 mV before any fire. From a settled start it reads 0.622 V at tt, within its row. The model's row,
       after a wake with no load, still reads the last precharge step (0.657 V at tt).
     - output mean of the quiescent bench; the model's load sweep
   * - 27
     - The gate_oxide rows cannot be met by a driver whose gate is switched by logic on the VIN rail. Its off state
       holds K and the top plate at VIN against a gate at VSS, K lags the top plate as it falls at turn-off, and the
       logic's outputs overshoot their rail by 3 to 6% at every edge (logic_stress_ratio 1.053 at tt). A weaker drive
       that leaves margin raises the switch resistance at ss_cold by about the same share.
     - serious
     - The rows stay, unmet and marked out of reach with their records. Where it costs nothing, the bottom-plate
       release is slewed over about 1 ns (S1, S2 and S3 mid_p and the S3 bottom switch, whose lower terminal stays put
       after turn-off), which took the reviewers' driver bench from 1.149 to 1.033 VIN for 13 mV of drive. The benches
       print the steady-state figure apart, and the datasheet gives the peak in volts with its duration.
       Open: the rows stay unmet, and the slewed release and the steady-state figure are not built yet.
     - gate_stress_ratio of the converter and wake benches, with the steady-state figure beside it
   * - 28
     - cell_s3's switches reach P and N through Metal2 stubs 0.2 um wide and 34 to 39 um long, with one via3 and one
       via4 cut each, about 20 to 24 ohm a path. With wiring resistance extracted, the S3 pair at ss_cold reads 464.9
       ohm against its 450 ohm row, where capacitance-only extraction gives 434.1 ohm and the schematic 361.8 ohm.
     - serious
     - Wide straps with via arrays beside the switches. The wiring resistance of every power path is worked out from
       the drawn geometry and kept below 5% of its switch's, and the sizing notes give the schematic, capacitance-only
       and resistance figures side by side.
       Not built yet.
     - s3_pair at ss_cold; a resistance-extracted run kept as a record outside CI
   * - 29
     - ``make`` stops at a missed row before it draws the plot, and all corners of a bench share one run folder, so
       running a second corner, or a misspelt one, wipes the first run.
     - serious
     - A run folder for each bench and corner, and the plot drawn from that run whatever its rows say.
       Built.
     - the README's commands, tried from a fresh clone
   * - 30
     - When BELOW never changes, the comparator bench reports the end of its ramp as the trip point. The planted fault
       prints 30.1 mV in every sample, and a dead comparator would print the same.
     - serious
     - A ramp without a trip is an error, or a flag that fails the row, and the README gives the fault's offset as
       beyond 30 mV.
       Built: a ramp that never trips runs again ten times as steep, and no trip on either is an error.
     - comparator bench and its planted fault
   * - 31
     - The S1 and S2 schematics have no wiring on K, the top plate and the gate, so their kick divides at about 0.92
       where the drawn S3 gives 0.82. Once drawn they might fall near 0.66, not far from the 0.53 that already failed
       in S3.
     - serious
     - About 8 fF on each of those nodes in the S1 and S2 schematics from now on, with the sizes checked against it.
       Not built yet.
     - segment and converter benches
   * - 32
     - The datasheet has no absolute maximum ratings, pin characteristics, load or line regulation, output resistance,
       wake overshoot (0.652 V at tt), no-load output, or gate peaks in volts, and it credits a few figures made
       outside CI to a CI run.
     - minor
     - Add the missing tables from figures that the benches print, and list the records made outside CI with their
       commit.
       Partly built: the datasheet says what READY means and gives the load regulation from the model.
     - the datasheet read against the runs
   * - 33
     - Smaller drift. The cells' off-gate column names V1, VOUT or V2 where the driver takes the gate to VSS,
       cell_s3.tcl carries its own drifted copy of the helpers in row.tcl, the controller testbench skips its sequence
       checks while an output is unknown, the precharge has no time-out for a load above its current, two test decks
       are used by nothing, .ci/run prints no CPU time for the model, flow and logic benches, and the README does not
       list the checks that signoff skips (antenna, density, LEF).
     - minor
     - Each is put right where it stands.
       Built for the testbench's unknown outputs, the precharge time-out, the two test decks, the CPU times and the
       skipped checks. The off-gate column and cell_s3.tcl's copy of the helpers are not put right yet.
     - reading
   * - 34
     - A load step from 20 to 200 uA into 1 nF at ss_cold makes the model dip 50.6 mV to 0.549 V, below the 0.57 V
       band, and recover only after 2.25 us, because the controller adds one segment per 16-decision window. A
       transistor run of the same step from one running segment dips about 46 mV. At tt the model dips 15.0 mV.
     - serious
     - After a run of consecutive decisions below VREF, the controller fires at full rate and adds segments at once.
       The light-load clock comes back to full rate the same way.
       Built: a two-bit count of segment 0's falling phase edges in a run of fires. The fourth or fifth fire in a
       row adds a segment and every second fire after it another (model dip at ss_cold 28.1 mV).
     - the model bench's step at every corner; the transistor step at tt as a record
   * - 35
     - If the 1:2 ratio were chosen from a VIN sample taken on a spare decision of the main comparator, a stolen
       decision that should have fired would let the trough fall another 10 mV (tt, 200 uA, two segments at a density
       of 0.43: 43 mV of ripple against 40). A rising trip at 1.26 V with 20 mV of hysteresis and a 12 mV detector
       offset can also fall back at 1.215 V, where the 1:2 ratio gives only 0.585 V.
     - serious
     - A second, small comparator samples VIN every 64 clocks. It trips near 1.26 V falling and 1.28 V rising, with a
       detector offset within about 6 mV.
       Not built yet.
     - converter bench at ff_hot; the model's VIN ramp; the detector's offset over 20 samples
   * - 36
     - With the light-load clock divided by 4 or 16 at 20 uA, a step to 200 uA that comes just after a decision above
       VREF drops 1 nF by 40 or 160 mV before the next decision.
     - serious
     - From about 10 uA up, the comparator and the decision register stay at 20 MHz and only the window logic is
       divided. A decision below VREF fires at once and brings back full rate.
       Built with the light-load state of case 25: the comparator and the fire path keep the full clock, and the
       third or fourth fire in a row restarts the windows. The testbench steps 20 to 200 uA from that state.
     - the model's step at every corner
   * - 37
     - When VIN rises through the threshold at 200 uA with one or two segments running, the new ratio starts unboosted.
       The mid switches get 0.47 V of drive instead of 1.07 V and VOUT falls by 25 to 35 mV. RET falling at ss_cold and
       200 uA takes VOUT to about 0.41 V the same way.
     - serious
     - S3 keeps its boost across a change of ratio, the new ratio starts with four segments, a wake chooses its ratio
       before S3 starts, and the 1:2 ground switch has twice the conductance of mid_p.
       Not built yet.
     - the controller testbench's ratio cases on the model; the VIN ramp on transistors as a record
   * - 38
     - On the way back from 0.45 to 0.6 V the precharge ends 25 to 75 ns after VOUT crosses VREF and overshoots past
       0.63 V (the wake already peaks at 0.652 V at 200 uA). If VREF is still at 0.45 V when RET falls, S3 starts at
       5:8 against 0.45 V with 0.375 V of mismatch across each switch.
     - serious
     - The precharge works in pulses of about 15 ns per decision below VREF, which bounds the overshoot at 24 mV, and
       VREF must be back at 0.6 V before RET falls, as the datasheet states.
       Not built yet.
     - the controller testbench's RET cases on the model
   * - 39
     - CI already takes 174 of its 180 CPU-minutes, and a retention run, a VIN ramp, a run at 20 uA and a no-load wake
       on transistors would add about 115.
     - serious
     - The ff_hot converter run becomes the 1:2 run on transistors, the sequences of the modes run on the model in CI,
       and the other transistor runs are make targets whose results the README records beside a ledger of CPU time.
       Built for the ledger: the mode runs on transistors are make targets, and the README keeps each bench's CPU
       time in CI. A shorter wake tail, a shorter quiescent window, coarse and fine comparator ramps and a replay
       that starts at the tolerance it needs took CI from 212.4 to 162.2 CPU-minutes (CI runs of 872c573 and
       21ca0b0), with the light-load replays added.
     - .ci/run's CPU times
   * - 40
     - Runs of four or five fires in steady regulation at 200 uA brought every segment in (reported 53 mV of ripple
       at tt).
     - serious
     - A run adds one segment, then one every second fire.
     - wake bench, 5 us after READY; testbench dip case
   * - 41
     - A wake from power-down's operating point kicked K below VSS: 1.54 VIN and -0.64 V at tt.
     - serious
     - K lifted on ONB while off; flying capacitors emptied while unboosted.
     - wake_powerdown bench, every corner
   * - 42
     - Fast MOS at 85 C with low-end MIM: the drawn S3 drivers lost K to Mkup at turn-on; S3 pair 2276 ohm.
     - serious
     - S3's Mkdown 0.2 um long, not 0.5.
     - crossings bench, extracted blocks
   * - 43
     - Documents promised VOUT within one precharge step after a no-load wake; on transistors it keeps rising.
     - minor
     - README, datasheet and pending narrowed.
     - none (documents)
