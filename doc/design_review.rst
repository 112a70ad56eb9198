Design review
=============

The plan of stackcap was reviewed before any circuit was designed, by reviewers who had no part in it and read only
the requirements and the plan. They worked concrete cases by hand and with small calculations, and ran no circuit
simulation. A second reading of the plan later added four cases (R1 to R4). After the first cut had been simulated at
all three corners, its runs were read again and the plan was revised (cases 10 to 14 from those runs, 15 to 19 from a
reading of the revised plan). The table keeps each failing case, how bad it was, what we changed, and the test or run
that now covers it. "Open" means the case is on ``signoff/pending`` with its reason.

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
