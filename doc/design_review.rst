Design review
=============

The plan of Holdwin was reviewed before any design work, and a second set of cases was raised later from the plan and the specification alone. The first transistor-level cut was then reviewed, the plan revised and reviewed again, and its timing tried in bench experiments. This table keeps every finding with the case that fails, its severity, the fix and the bench figure or row that covers it. A row of the specification named here is judged by ``signoff run signoff/holdwin.toml`` at every corner unless the row itself names fewer.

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
     - row gap (3 to 7 ps), row power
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
     - row vce_hv (at most 2.0 V)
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
     - The core (gm, switch and integrator) is drawn and extracted as one cell, so LVS compares the ia, ib and x wires between its blocks. A planted layout fault swaps ib_p and ib_n between gm and switch.
     - LVS of the core configuration and its layout fault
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

Findings on the first cut
-------------------------

The first transistor-level cut was reviewed from its netlists and waveforms, with its benches rerun at the corner named, the offset contributors measured one group at a time, and the benches and scripts read against their definitions.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The reset gate swings in about 60 ps each way (245 ohm on about 190 fF), so the reset turns on 95 to 103 ps after quad A off and is fully on for only about 40 ps. The held output lags x by 6.6 mV at typ and 14.6 mV at slow_hot 10 ps after quad A off, because the falling follower's current drops from 270 to about 120 uA at the window edge.
     - serious
     - The output settles within the 20 ps allowance: each quad device is two separate instances, eight followers a side run from 2.4 mA tails, and the delay output stages run at 1.5 times the first cut's current. A larger termination offset in the clock buffer and a tap at three quarters of its load for rst_p lengthen the quads' off phase and turn the reset on later. A 35 ohm rsil under the rst_n follower delays the turn-on further, and the rst_n sink, an rsil into a diode, follows the supply and temperature as delay_b does, which keeps the release just ahead of quad B. The gate keeps its resistor load and clamp, because every cheaper drive that was tried released late or left the nodes unreset at slow_hot (design notes).
     - rows droop and hold at every corner
   * - C2
     - The hold band of 15 mV is 5 % of full scale, five times the droop limit, so the hold row passed at typ while the output still moved.
     - serious
     - One settling allowance of 20 ps after quad A off at every corner. The held value is taken at its end, the hold runs from there until the output leaves a band of 1 % of full scale referred to the input by the gain of the same run, and droop is the change over the 100 ps from there.
     - rows hold and droop, tests of the hold script
   * - C3
     - Offset sigma 7.74 mV. Pair A's offset is multiplied by 2.41 and pair B's by 1.36 on the way to the input, because the offset current times the on-resistance of the slow release is held and then integrated, and the across switch opens before the node switches.
     - serious
     - Eight separate gm instances a side in each pair, each quad device as two instances, eight separate followers a side, and the release held 3 to 7 ps before quad B off by the gap row. The node and across switches still share one gate.
     - row offset_drawn, which stands in for row offset because the extracted netlist merges the separately drawn bipolar devices, over 30 fixed-seed samples; the contributors and both factors measured again on the extracted core (design notes, Offset on the extracted core)
   * - C4
     - The sfdr runs at slow_cold and fast_hot find no operating point in the iref reference diodes, so two corners of the row are void.
     - serious
     - The cause was the delay cell's output latch, not the references. With a dc loop gain near 3 it was bistable wherever ngspice's gmin and source stepping took the preamplifier's drive away, and the failed continuation drove the self-heating HBTs to NaN. The latch tail is halved, and an operating point is found at every itune from 15 to 50 uA at every corner. The 1 Mohm bleeds on iref and itune stay, and the reference diodes have self-heating again.
     - row sfdr at every corner, window bench at both ends of the itune range
   * - C5
     - The noise bench drives x from ideal sources, so the output followers never count, takes C and gain from the reset state, and prints a window of 20 ps and a gap of 7 ps that no simulation produced.
     - serious
     - The bench takes T_i, the gap and the held gains from a trimmed transient of the channel in the same deck. It simulates the window and gap states with the core's x nodes held through ammeters, and the hold state of the whole channel with the reset and quads off and the followers into their loads. These and the reset kT/C at the analysis temperature are added in quadrature. No constant is printed as a figure.
     - row noise, still an estimate from .noise
   * - C6
     - The gap and the npn13G2v voltage were goals, which see only row figures, and stood as 'tool:' rows although a row of the project's own configuration can bound any bench figure.
     - serious
     - Both are rows of the project's configuration (gap 3 to 7 ps, npn13G2v at most 2.0 V). The release is taken where the last reset switch to open crosses its threshold.
     - rows gap and vce_hv
   * - C7
     - reset_switch read 1.287 V at fast_cold against 1.3 V, and the reset gate rose 25 to 40 mV above vcc in the hold.
     - minor
     - The mirror and clamp were resized so that every terminal pair stays at least 50 mV under 1.3 V at every corner. The gate still rises about 30 mV above vcc late in the hold, where rst_n couples through the driver's collector-base capacitance. A 40 fF cap_cmim from rst_p halved this but delayed the release by 2 ps, so it was not kept.
     - row reset_switch
   * - C8
     - Stale follower sizes in the design notes, a bandwidth script that accepted a missing frequency, no test of the temperature path of the noise script, a window plot that named no run, and a wrong cause given for the 7.75 GHz point of that plot.
     - minor
     - The notes give the drawn sizes. The bandwidth script takes the list of frequencies and fails when one is missing or unnamed. The noise script's temperature path is tested set, unset and garbled. The plot names the run that made it. The 7.75 GHz input aliases to 0.25 GHz, where eight held samples span under half a cycle and the sine fit cannot tell the tone from its drift term. The sweep now leaves out every input one sixteenth of the sample rate from a multiple of it.
     - tests of the bandwidth, noise and plot scripts

Findings on the revised plan
----------------------------

The revised plan was worked through by hand before it was built. Each finding changed the plan as stated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 50

   * - Id
     - Failing case
     - Severity
     - Fix
   * - P1
     - With a duty skew of 15 ps quad B turns back on 120 ps after quad A off, so a 120 ps hold and a 20 ps gate edge overrun it.
     - serious
     - The reset starts to turn on at least 110 ps after quad A off, quad B turns back on at least 120 ps after it, and the quads' off phase is lengthened.
   * - P2
     - A resistor pull-up fast enough for the reset gate needs about 48 ohm and 21 mA.
     - serious
     - Active drive on both edges, or a split reset with a large across switch and small node switches on separate drives.
   * - P3
     - kT/C at 85 C raises the noise total to about 840 uV, and a held gain of 0.75 at slow_hot still leaves about 710 uV.
     - serious
     - Held gain of at least 0.8 at slow_hot, through a smaller C_int with its headroom checked at T_i = 20 ps.
   * - P4
     - The fixes give about 5.0 mV of offset sigma, and a 30-sample estimate reads 1.16 sigma or more one time in ten.
     - serious
     - The design aims at 4.3 mV.
   * - P5
     - Counted from quad A off, a 100 ps hold leaves only 90 ps of settled output.
     - serious
     - The hold is counted from the end of the settling allowance.
   * - P6
     - The node switches can be off while the across switch still conducts, so a gap taken from the node switches alone misses the release.
     - minor
     - The release is taken where the last switch to open crosses its threshold.
   * - P7
     - The 64 ohm on-resistance quoted for a node switch is its value during the release. Fully on it is about 30 ohm (0.11 V at 3.6 mA).
     - minor
     - Corrected. The residue of the previous sample comes from the edges.

Experiments on the timing
-------------------------

The revised timing was tried on the first cut with the reset gates driven from bench sources (20 ps edges, separate node and across drives, reset starting 110 to 120 ps after quad A off, across switch opening last, gap 5 ps). A second run added doubled follower tails and delay output stages at twice their current. These were bench experiments on the first cut only.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Id
     - Result
     - Consequence
   * - E1
     - With ideal gates droop was still 4.3 %FS at typ and 12.1 %FS at slow_hot. From 10 to 30 ps after quad A off the output moved 4.2 and 11.3 %FS, 3.6 and 8.3 %FS of it from the followers and 3.0 %FS at slow_hot from quad A's turn-off tail on x.
     - Settling, not the reset, limits droop and hold. A settling allowance of at most 20 ps, faster followers at the window edge and a faster quad A turn-off at slow_hot.
   * - E2
     - With a duty skew near 15 ps quad B turns back on about 120 ps after quad A off, and much more skew would stop the clock buffer from switching cleanly.
     - The period has no slack. Gap, window, settling, hold and reset must fit in 5 + 20 + 20 + 100 + 105 ps.
   * - E3
     - Pair A and B offset factors of 2.11 and 1.05 with ideal gates. About a quarter comes from the on-resistance while the reset is on, and the order in which the switches open moves them by 2 % or less.
     - A release near 5 ps, a small differential reset time constant, a gap near 3 ps, and more separate instances in the gm pairs, quads and followers.
   * - E4
     - The hold bench gives a residue of 0.13 % of the previous sample.
     - The residue does not explain the 7.75 GHz point of the window plot (see C8).
   * - E5
     - Doubled follower tails settled in 20.9 ps at slow_hot and 10.2 ps at typ, and 18.5 and 9.5 ps with the delay output stages at twice their current. Four times the follower tails took 29.8 ps with a 0.56 %FS undershoot.
     - The 20 ps allowance is kept and the current is booked in the power budget.
   * - E6
     - At slow_hot quad B starts to move the output about 105 ps after quad A off, while its drive crosses zero at 127 ps.
     - The quads' off phase must grow by about 20 ps, through delay cells whose turn-on edge lags their turn-off edge or through sharper turn-on edges.

Findings on the drawn core
--------------------------

After the core was drawn and extracted, the hold bench was run on copies of the extracted netlist with chosen wiring capacitances scaled, the plan was revised, the revision was worked through by hand, and the channel was run at frequencies and in conditions that the benches do not use. These findings came from those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The drawn core carries as much wiring as integration capacitance: 77 and 85 fF on x_p and x_n against 75 fF of cap_cmim a node, 95 fF on the reset gate, 36 and 39 fF on the outputs, 1165 fF in all on 276 by 316 um.
     - serious
     - The core is redrawn along the signal with every wire between the devices it joins, and the cap_cmim units are back at 5.8 um. Each net's wiring, the x and trk coupling differences, the whole core's wiring and the area have budgets.
     - the wiring and area rows of ``signoff/core.toml``
   * - W2
     - With every net at a quarter of its drawn wiring the hold at slow_hot was 22.7 ps, so a compact core alone does not close slow_hot.
     - serious
     - On the schematic with every budget as a capacitor the hold at slow_hot ends on the followers' settling after the window, and the same happens with no wiring at all (design notes, Settling at slow_hot). The cure needs about twice the follower current, which the power limit does not leave.
     - row hold at slow_hot; open
   * - W3
     - At slow_hot quad B turns back on about 118 ps after quad A off while the reset gate is still rising through its threshold, and the quads saturate every period.
     - serious
     - With the lighter gate the reset clears the nodes at every corner on the schematic with the budgets. On the compact core's extraction, whose gate carries 50 fF of wiring, it does so at slow_hot only with the rst_p sink raised to 1.5 mA, paid for by a weaker rst_n sink. The gate still reaches 90 % of its swing after quad B's return (L1).
     - rows hold, droop and sfdr; project row reset_lead
   * - L1
     - The reset's turn-on and quad B's return follow the same clock edge, so the clock buffer's skew cannot put the reset fully on before quad B returns.
     - serious
     - Seven ways of lengthening the quads' off phase or sharpening the reset drive were tried (design notes, Quad B's return and the reset's lead). Each either left delay_a's core without time to finish its swing at slow_hot or moved the reset into the hold. Not fixed.
     - channel figures reset_lead_ps and b_return_ps, project row reset_lead; open
   * - L2
     - The wiring budgets sit within 3 fF of a case that held only 22.7 ps at slow_hot.
     - serious
     - The budgets are kept as necessary, and the schematic was run with every budget as a capacitor. At slow_hot the settling error at the held instant is about the whole band, not half of it (W2).
     - row hold at slow_hot; open
   * - L3
     - The noise at slow_hot needs a held gain of about 0.8 there, which the plan sought through 20 % less degeneration.
     - serious
     - The gm pairs' third harmonic is -37.7 dBc at fast_cold with the old degeneration, 6 dB worse than the plan's estimate, and 20 % less degeneration takes sfdr to 35.5 dBc. The degeneration is 20 % higher instead (39.5 dBc on the schematic with the budgets), which lowers the held gain at slow_hot to about 0.64. The noise stays open for the next step.
     - rows sfdr and noise
   * - L4
     - A symmetric layout cannot bring the offset sigma under 5 mV.
     - serious
     - Not addressed in the compact core beyond its symmetry; the followers' share and the pair factors remain to be traced.
     - project row offset_drawn; open
   * - L5
     - The lighter reset gate is spent twice, on turn-on speed and on current for the followers.
     - serious
     - A driver tail of 10.4 mA and a weaker rst_p sink both left the nodes unreset at slow_hot on the schematic with the budgets, so the gate's saving stays in turn-on speed and the followers keep their current.
     - rows hold and droop, power at typ
   * - V1
     - The bandwidth row counted only a drop, and its grid skipped 3.75 to 4.25 GHz, where the gain peaked at the slow corners.
     - serious
     - The 1 dB bandwidth ends where the held-value gain first leaves plus or minus 1 dB of its 0.75 GHz value. The bench runs every odd multiple of fs/16 from 0.75 to 6.25 GHz, with sixteen held samples where the tone aliases near zero, and 7.75 and 8.25 GHz for the 9 GHz row.
     - row bandwidth, tests of the bandwidth script
   * - V2
     - In a settled two-tone record near 1.9 GHz the transistors' sum products are about 1.8 dB above the model's cubic term.
     - minor
     - Not addressed yet.
     - row model_agreement; open
   * - V3
     - A sine clock or slower edges shorten the longest window, and pins below their bias overstress npn13G2 devices, while the operating conditions stated neither.
     - serious
     - Clock edges, swing and pin coupling are stated as operating conditions.
     - README and datasheet
