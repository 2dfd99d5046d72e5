Design review
=============

The plan of Holdwin was reviewed before any design work, and a second set of cases was raised later from the plan and the specification alone. This table keeps every finding with the case that fails, its severity, the fix and the bench figure or row that covers it. A row of the specification named here is judged by ``signoff run signoff/holdwin.toml`` at every corner unless the row itself names fewer.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 50 um reset PMOS per node (about 0.25 pF of gate) driven with 3 to 4 mA has a 60 to 80 ps time constant, so the release moves by 23 to 58 ps over corners.
     - serious
     - Node switches of 80 um and an across switch of 40 um, driven by an npn13G2v pair of eight 5 um emitters at a constant 12 mA that pulls the gate down to a clamp, with a PMOS assist on the release edge.
     - channel figure gap_ps (goal 3 to 7 ps), row power
   * - R2
     - The reset release depends on an RC edge and the PMOS threshold, while quad B follows delay_b, so the gap leaves its range.
     - serious
     - Both paths start at the clock buffer output, after the duty skew. The gap is measured at every corner.
     - channel figures gap_ps, gap_min_ps and gap_max_ps
   * - R3
     - The reset, not quad B, ends the hold, so the hold is 125 ps + s - g - T_i and falls under 100 ps without a duty skew.
     - serious
     - A duty skew s near 15 ps is made in the clock buffer by a built-in offset of its input termination.
     - row hold, channel figure hold_to_reset_ps
   * - R4
     - A reset swing made by a current from iref into an rsil load follows rsil and overstresses the PMOS at slow_hot.
     - serious
     - The swing is set by a diode clamp on the gate (a Vbe plus about 0.1 V, 1.0 to 1.1 V over corners) rather than by the tail current, so it follows neither rsil nor the tail. A tail set across an rsil replica was tried first and dropped, see the design notes.
     - row reset_switch
   * - R5
     - A 1 V swing puts about 1.6 V on the off driver transistor.
     - serious
     - Driver built from npn13G2v, held to 2.0 V.
     - channel figure vce_max_hv_v (goal at most 2.0 V)
   * - R6
     - Current sources under vcc-level bases or collectors exceed 1.5 V collector-emitter.
     - serious
     - At least 0.4 V on their emitter rsil, or npn13G2v.
     - row vce
   * - R7
     - Tail-current tuning of a resistor-loaded delay core hardly moves its crossing.
     - serious
     - Constant-swing delay core whose delay goes as C V_swing / I, with delay_b at the fast end.
     - rows window_short and window_long
   * - R8
     - With 404 ohm of degeneration and 154 fF the noise exceeds 700 uVrms at slow_hot.
     - serious
     - I_T near 4 mA, 150 ohm of degeneration, about 280 fF a node, and a noise bench that counts the gap.
     - row noise
   * - R9
     - With quad bases near vcc the quads saturate at fast_cold.
     - serious
     - The quad drive rail sits about 0.32 V under vcc and vcmi about 80 mV under Vbe + 0.4 V, and the headroom is checked at every corner and at T_i = 30 ps.
     - rows function and sfdr, channel figure quad_vbc_max_v
   * - R10
     - A gm tail source under a 0.6 V emitter saturates at slow_hot.
     - serious
     - rsil resistor tails, with vcmi taken from the iref reference.
     - row function at slow_cold and slow_hot
   * - R11
     - The offset table missed quad skew and base-step feedthrough.
     - minor
     - Table corrected to about 4.1 mV.
     - row offset, 30 fixed-seed samples
   * - R12
     - The CPU time of the run was not estimated.
     - minor
     - A short top-level transient was timed first (about 6 s of CPU per simulated ns), and each bench trims itune with one staircase run and one check run, 2.7 ns of simulated time.
     - CI wall time in the README

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At T_i = 30 ps the output followers see the larger window ramp, and their collector-emitter voltage passes 1.5 V where no bench looks.
     - serious
     - Output followers are npn13G2v, and the channel bench also trims to T_i = 30 ps and takes the largest device voltages over that run too.
     - rows vce and reset_switch, channel figure vce_max_hv_v
   * - S2
     - The assembled core is never checked by LVS or extracted as one layout, so a swap of ib_p and ib_n between gm and switch would pass.
     - serious
     - Not built yet. The core is to be drawn and extracted as one cell.
     - pending key layout
   * - S3
     - With no clock, the duty skew parks the buffer in the integrate state, both quads off, and the integrator nodes float down until the followers break down.
     - serious
     - A diode-connected npn13G2 clamps each integrator node to a Vbe under vcc, and the followers are npn13G2v. The channel bench computes the parked operating point with the clock absent and includes it in the device voltages.
     - rows vce and reset_switch, channel figure vce_max_hv_v
   * - S4
     - Droop is measured at the output and divided by the input full scale, which flatters a low-gain corner.
     - serious
     - The hold bench divides the output droop by the held gain measured in the same run.
     - row droop
