Design review
=============

The plan of stackcap was reviewed before any circuit was designed, by reviewers who had no part in it and read only
the requirements and the plan. They worked concrete cases by hand and with small calculations, and ran no circuit
simulation. A second reading of the plan later added four cases (R1 to R4). The table keeps each failing case, how
bad it was, what we changed, and the test or run that now covers it. "Open" means the case is on
``signoff/pending`` with its reason.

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
     - Every off gate sits at VSS through a cascode. The bootstrap capacitor's bottom plate joins the terminal that is
       lower at turn-on. Each cell file tabulates the reference for each switch position.
     - converter and wake benches print switch_off_vgs_max, the largest off-state gate overdrive of any power switch
   * - 3
     - The co-simulated controller draws no current in ngspice, yet its flip-flops take several microwatts.
     - serious
     - Controller power from OpenSTA on the synthesized netlist, at the corner's Liberty and with the run's VCD, is
       added to efficiency, quiescent and power-down figures. The controller still misses its 4 uW budget (open).
     - converter, quiescent and powerdown benches print controller_uw
   * - 4
     - A bootstrap capacitor of five gate capacitances gives 5/6 of VIN of drive, and R_out grows past its budget.
     - serious
     - Bootstrap capacitors of ten gate capacitances. The drive reached on each floating switch is printed.
     - converter bench prints switch_on_vgs_min
   * - 5
     - Waking with VOUT discharged pulls S3's bottom plate and V2 about 1 V below ground.
     - serious
     - For 16 clocks after precharge a start-up switch in each segment clamps V2 to VSS, S1 and S2 stay open and S3
       runs alone from VIN.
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
       stage, which took 192 transistors out. The converter run still takes longer than its 15-minute budget (open).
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
     - The rule is |VGS|, |VGD| and |VDS| at most VIN. Junctions are stated apart.
     - stress_vgs_max, stress_vgd_max, stress_vds_max and n_node_min of the converter and wake benches
   * - R1
     - Waking at 1.32 V with VOUT at 0 V. The second S3 phase puts the 1.16 V left on the flying capacitor between
       VOUT and the clamped V2, so the bottom plate starts near -0.5 V and its switch sees about 1.7 V of VGS.
     - serious
     - Open. The wake bench prints the lowest n+ node and the largest VGS so the case shows up, and the stress figures
       are not yet gating rows.
     - wake bench, ff_hot
   * - R2
     - The clamp opens after a fixed 16 clocks, which is too early for the larger output capacitors that the port table
       allows (10 nF leaves VOUT near 0.41 V, and V2 is then pulled to -0.5 V).
     - serious
     - Open. The datasheet states 1 nF as the load the wake sequence is designed for, and a level check of VOUT
       against VIN/2 is the intended fix.
     - not run yet
   * - R3
     - The power-down row is taken at 85 C, but the kit's fast Liberty is characterised at -40 C, so the controller's
       leakage would be entered far too low.
     - serious
     - Open. The controller's leakage is still the fast Liberty's, and the powerdown bench says so.
     - powerdown bench prints controller_leakage_uw
   * - R4
     - Dropping a segment only below 5 fires of 16 lets the count settle where ripple is about 42 mV.
     - serious
     - The controller drops a segment below 6 fires of 16 and adds one above 12, which still cannot hunt.
     - controller testbench; a run at 1.28 V is not done yet
