Design notes
============

These notes keep each design failure met while Holdwin was built, with its cause and the fix. The first sections cover the first cut. Figures come from schematic runs at the corner named unless a section names the extracted core.

Output followers in high injection
----------------------------------

The first output followers were npn13G2v with a 1 um emitter. At 2 mA such a device runs in high injection with a current gain near 9, and its base current of 230 uA discharged the integration nodes by 36 mV over the hold at typ. The followers then took two 2.5 um emitters (Nx 2, El 2.5), whose current gain is near 600 at the same current, with 1.2 mA tails. They have since become eight separate npn13G2v with 1 um emitters a side from 2.4 mA tails, for the settling and the offset (see Settling within the allowance).

AC-coupled sources started at the wrong level
---------------------------------------------

A pulse source starts at its first value, so the operating point charged the clock coupling capacitors to -250 mV and +250 mV. The clock at the pins then sat 500 mV off centre for several nanoseconds and never crossed zero. Every AC-coupled source in the benches now starts at its mean: the clock and the square input are repeating PWL sources that begin at zero, and the sine inputs start at zero phase.

Gm pair saturation at slow_cold
-------------------------------

With the quad drive rail at vcc - 0.4 V and vcmi at Vbe + 0.4 V, the gm pair reached 0.44 V of forward base-collector voltage at slow_cold with a full-scale input. The rail was raised to about vcc - 0.32 V, vcmi was lowered by 80 mV with a resistor in its follower, and the gm tails were reduced to 140 ohm for 1.8 mA a side. The gm pair then stays under 0.26 V and the quads under 0.25 V at slow_cold with ideal timing.

Quad drive rail
---------------

The plan puts the quad drive rail at 2 Vbe + 0.2 V. That rail must source the constant current of the delay output stages, and an npn follower for it would need its base above vcc. The rail is instead a resistor from vcc that carries the constant output-stage current, so it sits a fixed drop under vcc. Because the rail follows vcc, the off side of each quad can go straight to vcc: those transistors then see 0.3 V + Vbe, under 1.5 V at every corner.

Reset driver, first cut
-----------------------

The first reset driver used an npn13G2v pair with eight 2.5 um emitters at 13 mA. With only 0.8 to 0.9 V across it, that device quasi-saturated and released the reset 52 ps (fast_hot) to 120 ps (fast_cold) after the clock. A second cut with ten 5 um emitters and 2 mA sinks on the follower outputs released in time at every corner but drew 22 mA, which breaks the 100 mW limit of the channel. A push-pull driver with a PMOS pull-up failed because an sg13_lv PMOS gives only 75 to 100 uA/um at the available overdrive, so a fast release needs a pull-up as large as the load. A third cut with eight 5 um emitters at 9.6 mA, a 100 ohm load and a 40 um PMOS that reuses the current leaving the gate for the release edge fitted the power limit, but its gate fell and rose so slowly that the reset was fully on for only a few tens of ps. At slow_cold and slow_hot the integration nodes never returned to their reset level, the quads saturated and the held gain fell to 0.08.

Gap between the reset release and quad B
----------------------------------------

The reset path (clock buffer, follower, driver) is shorter than the quad B path (clock buffer, delay_b), so the reset was released 14 ps before quad B turned off at typ and 19 to 25 ps before at the slow corners. The common-mode ramp of 4 mA over that gap then pulled the integration nodes under the saturation limit of the quads. Resistors in series with the driver bases delayed the release but delayed the turn-on edge too, which shortened the reset. The fix kept is an asymmetric pair of follower sinks in the clock buffer: the rst_n sink carries 1 mA instead of 1.85 mA, so only the falling edge that releases the reset is slowed. The gap at typ moved from 14 ps to 7 ps. The spread over corners remained, because delay_b slows by about 25 ps from fast_cold to slow_hot while the reset path slows by about 10 ps. The rst_n sink that now keeps the gap within 3 to 7 ps is described under Gap over the corners.

Post scripts ran in the wrong folder
------------------------------------

The sign-off tool starts a bench's post script in the project's root, not in the run folder, so the scripts found no raw file. The scripts now take the run folder from SIGNOFF_DIR.

Reset gate clamp
----------------

The reset driver now pulls the gate down at its full tail current until a diode-connected npn13G2 (QCL, with 16 ohm in series) clamps it a Vbe plus about 0.1 V under vcc. The gate no longer settles exponentially through the load resistor, which only keeps it defined. The swing is 1.0 to 1.1 V over corners, so the PMOS stay under 1.3 V. With the tail taken as vcc/2 across an rsil replica the tail current still followed 1/rsil: about 12 mA, needed at the slow corners, became about 14 mA at fast_cold, where the larger base charge of the pair released the reset late and a follower tail reached 1.52 V. Now that the clamp sets the swing, the tail is a constant 12 mA mirrored from vbn, the release-assist PMOS has its gate clamped a Vbe under vcc as well, and the follower tails are npn13G2v.

Bias references without a feedback loop
---------------------------------------

The iref and itune references were beta-helper loops. At fast_hot and slow_cold ngspice could not find their operating point (gmin and source stepping failed in the reference transistor), which voids the whole run. Each reference is now two diode-connected npn13G2 over the 4.0 kohm rsil, followed by an npn13G2v emitter follower, so no loop is left. Two further measures were needed. The benches model the system's reference currents with 10 Mohm of output resistance, and self-heating is switched off in the four reference diodes, which dissipate 80 uW each and warm by about 1 K. With either left out, the operating point still failed at fast_hot. Self-heating was later restored in these diodes, and the failures were traced to the delay cell's latch (see Operating point of the whole channel).

Window range of the delay cell
------------------------------

In the assembled channel T_i against itune peaked near 24 ps at 15 to 20 uA and fell again below that, so the 30 ps end of the range could not be reached. At low tail current the core did not finish its swing within the 110 ps clock phase before the window edge. The input followers' sinks now carry 0.26 mA, their speed-up capacitors are 3 um squares, and a fixed 15 uA source into one core output makes the swing finish before the measured edge. T_i now falls steadily from about 36 to 42 ps at 15 uA to about 7 to 9 ps at 50 uA over corners.

Trim of the window
------------------

The trim steps itune through three levels in one short run and fits T_i = a / itune + b. Taken one period per level, the fit missed 20 ps by up to 5 ps at slow_hot: the first window after the parked start is early, and at low current the delay core carries some state from one period to the next. The levels now last two periods, the first window is not used, and the fitted itune is checked in a steady run whose T_i moves the fitted line before the final itune is set. The trimmed T_i now lands within about 1 ps of 20 ps. The trim costs 2.7 ns of simulated time, which is more than a fifth of the hold, offset and channel benches.

Hold ends before the droop is measured
--------------------------------------

The droop definition compares the output 10 ps and 110 ps after quad A turns off. The held output settles about 20 ps after quad A turns off, because the window edge lasts about 9 ps and the followers follow, and the reset turns on about 95 to 100 ps after quad A turns off. Both ends of the measurement therefore fall on moving output. In the sign-off run the droop row reads from 0.48 %FS (fast_cold) to 10.8 %FS (slow_hot), 2.4 %FS at typ, although at typ the output moves by under 0.1 % between 30 and 90 ps after quad A turns off. At slow_hot the output is still settling 10 ps after quad A turns off, leaves the 15 mV band at 20 ps, and the hold row reads 20 ps there. Both rows stay open. The fix was a faster quad A turn-off edge and a reset that turns on later. Both definitions have since changed (see New hold and droop definitions).

Itune reference follower
------------------------

With the beta-helper loop replaced by diodes and a follower, the itune follower ran at about 130 uA while the diodes carried 15 to 50 uA, so vtune sat up to 40 mV low at the bottom of the range and delay_a stopped switching at fast_cold with 15 uA. The follower now runs at 30 uA from a 27 kohm pull-down, which matches the diodes within a factor of two over the range. Its output resistance then rose to about 0.9 kohm, and with the 600 fF decoupling of the first cut vtune took about 0.5 ns to settle, so the trim staircase read nearly flat windows and fitted a negative itune. The decoupling is now 54 fF.

Planted fault and the operating point
-------------------------------------

The first planted fault grounded the gate of the across-pair reset switch and was aimed at the reset_switch row. In the faulted copy the operating point failed at fast_hot, so the row gave an error rather than a failure and the fault did not count as caught. The fault now lengthens the degeneration resistor of gm pair A tenfold and is aimed at the noise row, whose bench needs no transient operating point; the input-referred noise at typ then rises from 470 to 769 uVrms.

The transient operating point still fails for some trimmed itune values at slow_cold and fast_hot, with ngspice naming the first iref reference diode. Replacing the bias loops, modelling the reference sources with an output resistance and switching self-heating off in the reference diodes made it rarer, but did not remove it. The sfdr runs at slow_cold and fast_hot were void for this reason. Once the core was drawn, the benches simulate its extraction, and a schematic slip in gm no longer reaches them, so the planted circuit fault moved to the bias cell: the itune follower placed as an npn13G2, which the vce row catches.

Corners and mismatch
--------------------

The figures of this part come from schematic runs of the hold and channel benches with the trim, or from short debug decks of 1.8 ns whose itune was held at the value that the first cut's trim found at that corner (26.7 uA at typ and 27.2 uA at slow_hot), so that their T_i is near but not at 20 ps.

New hold and droop definitions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The held value is now taken 20 ps after quad A turns off, which is the settling allowance of the timing table, the same at every corner. The hold is counted from there until the output leaves a band of 1 % of full scale referred to the input (3 mV times the gain measured in the same run), and the output is followed until both the reset and quad B have turned on. Droop is the change of the output over the 100 ps from the end of the allowance, divided by the gain. The release is taken where the last reset switch to open crosses its threshold, with each gate vector compared with its own threshold replica.

First cut under the new definitions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At typ the hold bench gave a hold of 122.8 ps and a droop of 2.43 %FS under the old definitions. A debug run showed the output settled to 1.0 mV 20 ps after quad A off, moving by 1.1 mV more until 80 ps, and then leaving the band at about 113 ps after quad A off, because the reset gate crosses the threshold about 100 ps after quad A off. At slow_hot (h1sh: hold 20.5 ps, droop 10.8 %FS under the old definitions) the output was still 5.2 mV from its final value 20 ps after quad A off, against a band of 1.6 mV, and x itself 1.1 mV. The output tail there had a time constant near 7 ps, the same as x, so both the followers and quad A's turn-off were too slow.

Settling within the allowance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Doubling the follower tails alone (2.4 mA a side) cut the output's residue 20 ps after quad A off at slow_hot from 5.2 to 2.3 mV, with x itself still 0.84 mV from its final value. Eight separate followers a side at the doubled tail current, with the delays' output stages at twice their current, left 1.09 mV at slow_hot and 0.47 mV at typ, and x 0.34 and 0.20 mV. The quads' turn-off tail shortened from a time constant near 7 ps to near 5 ps at slow_hot. The output stages now run at 1.5 times the first cut's current (about 2.1 mA each), because twice the current would not fit the power limit, and their loads are 143 ohm so the swing stays at 0.3 V. The vquad rail then sits about 0.27 V under vcc instead of 0.18 V, which also lowers the quads' base-collector forward bias.

Smaller node switches
~~~~~~~~~~~~~~~~~~~~~

Node switches of 40 um instead of 80 um would have cut the gate load by about a third. At slow_hot the reset level of x fell to about vcc - 0.45 V, because the 3.6 mA of the quads through a 40 um PMOS at slow_hot drops far more than the 0.11 V of the 80 um device at typ, and the quads saturated (x at vcc - 0.75 V at the end of the window). The node switches stay at 80 um.

Reset driver tail
~~~~~~~~~~~~~~~~~

With the driver tail cut from 12 to 8 mA and the driver pair from eight to five 5 um emitters, the gate no longer reached its clamp (0.93 V swing instead of 1.07 V at typ), the release moved about 10 ps later (gap -19 ps at typ) and at slow_hot the nodes did not return to their reset level (vcc - 0.5 V). The tail stays at 12 mA. A release-assist PMOS of 160 um instead of 80 um moved the release by only 0.5 ps, because the release is set by the turn-off of the driver transistor, not by the pull-up, so it stays at 80 um.

Duty skew and the trim at slow_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A larger termination offset in the clock buffer (ROFF 27 um, 0.045 vcc) lengthened the quads' off phase by about 17 ps (quad B back on 141 ps after quad A off at typ) and moved the reset turn-on about 10 ps later. At typ the hold bench then gave 100.5 ps and 0.93 %FS. At slow_hot the trim failed: delay_a's core, at the 20 uA that T_i = 20 ps then needs, did not finish its swing in the shortened clock phase and skipped an edge in the steady check run. With ROFF 22 um (0.037 vcc) the trim works at both corners, but the reset turns on 108 ps (typ) and 103 ps (slow_hot) after quad A off, and the hold bench gave 94.9 and 94.1 ps, droop 2.06 and 2.37 %FS.

rst_p from a tap of the clock load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

rst_p follows a tap at three quarters of the clock buffer's load, so rst_p sits 0.1 V above clk_p's low level. This offset at the driver input turns the reset on later and releases it earlier: gap -0.6 ps at typ and 5.3 ps at slow_hot, from -3.8 and 1.7 ps, but the turn-on moved by only 1 to 2 ps, and the hold bench gave 96.0 ps at both corners with droop 1.70 and 1.81 %FS. At slow_hot the output still moves 1.8 mV from 20 to 80 ps after quad A off, against a droop limit of 2.0 mV at a gain of 0.675, so the settling there uses almost the whole budget.

Reset turn-on delayed in the rst_n follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 40 ohm rsil between the rst_n follower's emitter and the driver base slows the rising edge of rst_n into the driver's base capacitance and lowers its level by 0.1 V, so the reset turns on later while the sink still pulls rst_n down fast for the release. At typ the reset then crossed its threshold 122.6 ps after quad A off, and the hold bench gave 110.3 ps and 0.33 %FS with a gap of 3.8 ps. At slow_hot the release came 14 ps before quad B off, the quads' common-mode current over that gap pulled the nodes 0.2 V lower before the window, the quads saturated and the held gain fell to 0.23 (hold 0.6 ps, droop 47.7 %FS). With 25 ohm typ gave 105.7 ps and 0.54 %FS, but the gap at slow_hot was still 10.8 ps and the hold 8.7 ps. The release path (clock buffer, follower, driver) slows less than delay_b at the slow corners.

rst_n sink from a resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~

The rst_n sink was an npn13G2v current source from vbn, which carries the same current at every corner. It is now a plain rsil of about 620 ohm to ground (about 2.3 mA at typ), whose current follows 1/rsil and the supply. At slow_hot it carries less, rst_n falls more slowly and the release moves later, as delay_b does. With the 25 ohm emitter resistor kept, the hold bench gave 107.6 ps, 0.41 %FS and a gap of 5.2 ps at typ, 105.0 ps, 0.31 %FS and a gap of 6.1 ps at slow_hot, and 111.4 ps, 0.12 %FS at slow_cold. At fast_cold the run had no operating point (the iref reference diode, finding C4, which the bias cell's bleed addresses).

Integration capacitance for the held gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With three 5.8 um units a node the held gain at slow_hot was 0.655. The parasitic capacitance on each node (reset switch drains, eight follower and four quad collectors, clamps and wires) is near 90 fF, so three 4.9 um units (36 fF each) give 0.808. The settling residue then grows with the signal: the output moves 2.3 mV from 20 to 50 ps after quad A off against a band of 2.4 mV, and the hold bench gave 45.3 ps at slow_hot with droop 0.81 %FS. The channel bench at typ gave 45.2 dB, gain 1.19, gap 5.1 ps, 100.7 mW, vce 1.395 V, npn13G2v 1.878 V, mos_vmax 1.051 V and quad VBC 0.240 V at T_i = 20 ps and 0.263 V at T_i = 30 ps.

Follower device
~~~~~~~~~~~~~~~

At slow_hot with three 4.9 um units, the output moved 2.37 mV between 20 and 80 ps after quad A off, of which x itself moved 0.78 mV. npn13G2 followers instead of npn13G2v cut this to 1.39 and 0.27 mV, because the npn13G2v devices' slow charge and collector-base capacitance load x through their base current. The channel bench with npn13G2 followers at typ and at fast_cold (the latter with a 1 Mohm bleed on the reference nodes in a scratch copy) gave a collector-emitter voltage of 1.594 V and 1.605 V on the followers, over the 1.5 V limit, so the followers stay npn13G2v. Eight npn13G2v with 2.5 um emitters were worse, 2.98 mV. Follower tails of 3.2 mA instead of 2.4 mA a side gave 1.79 mV, and delay output stages at twice the first cut's current instead of 1.5 times 2.18 mV. Both cost current that the power limit does not leave.

Quad base-collector forward bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The largest quad forward bias that the channel bench prints (0.43 V at fast_cold) occurs 207 ps into the run, in the first period after the parked operating point. After the first 0.5 ns the largest value was 0.19 V at fast_cold and typ with T_i = 20 ps. In steady state the largest forward bias comes 120 to 150 ps after quad A off, when the quads turn back on while the reset is still turning on, not at the end of the window.

Cheaper reset drive
~~~~~~~~~~~~~~~~~~~

The 250 ohm gate load takes about 4 mA of the 12 mA driver tail while the reset is on. With a 1 kohm load and a 9.5 mA tail (with 3.2 mA follower tails) the channel drew 96.7 mW at typ, but the release came 11 ps after quad B off at typ and at slow_hot, because the load no longer helps the pull-up at the start of the release. A 160 um pull-up PMOS recovered 4.4 ps, and a 500 ohm load with a 10.5 mA tail (98.9 mW) 7.2 ps. With a 10 mA tail, a 500 ohm load, the 160 um pull-up, a 1:1 reference mirror and 35 ohm in the rst_n follower the gap was -2 ps at typ and 96.4 mW, but at slow_hot the gate swing fell to 0.99 V, the nodes were not reset within the shorter reset and the held output drifted by 1.75 mV over the hold. The driver keeps its 12 mA tail and 250 ohm load.

Quad instances and settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Doubling the quads into separate instances, which the offset needs, also helps the settling: each device runs at 1 mA instead of 2 mA and leaves high injection. With the single instances of the first cut the output moved 3.06 mV from 20 to 80 ps after quad A off at slow_hot, and x 1.17 mV, against 2.37 and 0.78 mV with doubled quads.

Held gain against the settling margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With three 4.9 um units (held gain 0.808 at slow_hot) the settling residue at slow_hot uses 98 % of the hold band and the hold row fails there (45.3 ps). With three 5.4 um units (44 fF) the held gain at slow_hot is 0.679 and the residue uses about 90 % of the band: the hold bench gave 107.5 ps and 0.43 %FS at typ, 102.3 ps and 0.67 %FS at slow_hot, 103.6 ps and 0.66 %FS at fast_hot, 110.8 ps and 0.32 %FS at fast_cold and 111.0 ps and 0.28 %FS at slow_cold. The fast_hot, fast_cold and slow_cold runs come from a scratch copy with a bleed on the iref and itune nodes (470 kohm, since 1 Mohm still left fast_cold without an operating point in the hold bench), which stands in for the bias cell's own bleed. At slow_hot a held gain of 0.8 needs about 1.6 mA more in the follower tails, which the power limit does not leave with the present reset driver.

A weaker rst_p sink (0.9 mA instead of 1.2 mA) turned the reset on 6 ps later at slow_hot and released it 2 ps earlier. The reset was then too short for the nodes to recover at slow_hot, the quads saturated and the held gain fell to 0.42 (hold 4.2 ps). The sink stays at 1.2 mA.

Power savings kept
~~~~~~~~~~~~~~~~~~

The reset driver's reference mirror now runs 1:1 (0.3 mA instead of 0.6 mA) with a 1:40 NMOS tail mirror, and its drop resistor is lengthened so the mirror PMOS stays further from 1.3 V at fast_cold. The clock buffer's termination divider runs at half its current with the same offset.

Trim at the long window
~~~~~~~~~~~~~~~~~~~~~~~

At slow_hot the channel bench's trim for T_i = 30 ps fitted itune near 15.5 uA, and the steady check run found no fourth quad A turn-off. At that current delay_a skips its first edge after the start, so the fourth turn-off comes after the 1.1 ns check run. The trim now takes each quad A turn-off as the first one after the quad B turn-off it is paired with, and the check run lasts 1.2 ns. The channel run was also lengthened from 9.4 to 9.7 ns, because at slow_hot only 31 complete periods were left after the four settling periods, one short of the 32 that the fit needs.

Quad forward bias in steady state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With three 5.4 um units the largest quad forward bias after the start-up was 0.195 V at typ and 0.312 V at slow_hot at T_i = 20 ps, 120 to 130 ps after quad A off, where the quads turn back on while the reset gate is still falling. At slow_hot the gate crosses the threshold 114 ps after quad A off but reaches 0.9 V only near 140 ps, and the quads' common-mode current (3.6 mA a node) pulls the nodes about 0.1 V below their held level before the switches catch them. The gm pair's largest forward bias was 0.07 V at slow_hot, -0.08 V at typ and -0.24 V at fast_cold.

Integration capacitance kept
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With three 5.8 um units (50 fF) the largest steady-state quad forward bias at slow_hot was 0.291 V at T_i = 20 ps and 0.282 V at T_i = 30 ps with a full-scale input, against 0.312 V with 5.4 um units. The units stay at 5.8 um, and the held gain at slow_hot stays near 0.66 in the hold bench (0.68 in the channel bench), short of the 0.8 that the noise budget asks for. The gain can only rise further once the quads turn back on after the reset has caught the nodes, or once the follower tails can grow (see Held gain against the settling margin).

Reset gate above vcc
~~~~~~~~~~~~~~~~~~~~

The gate still rises about 30 mV above vcc some 80 ps after quad A off, when rst_n rises at the start of the reset and couples through the driver transistor's collector-base capacitance while the pull-up PMOS is turning off. A 40 fF cap_cmim from rst_p to the gate halved the overshoot to 17 mV but released the reset 2 ps later (gap 3.2 ps at typ), so it was not kept.

Operating point at the cold and fast corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The channel bench at slow_cold and fast_cold had no operating point in the iref reference diode (finding C4) with the committed bias cell, and also with 470 kohm bleeds on iref and itune and with more gmin and source steps. With 1 Mohm bleeds on both nodes in a scratch copy the runs went through. A bleed on itune takes current from the window tuning at 15 uA, so the window bench was run with a 470 kohm bleed on iref only.

Node switches at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~

The channel bench at slow_cold (with iref fed through 100 kohm from 12 V in a scratch copy instead of the ideal source, because the bias cell still had no operating point there) gave a steady quad forward bias of 0.389 V. The 80 um node switches, at slow_cold with a 1.04 V gate swing, left the nodes about 0.32 V under vcc at the release instead of 0.11 V, and the gap and window took them to 0.58 V under vcc. With 112 um node switches the nodes came back to 0.17 V under vcc and the forward bias proxy fell from 0.41 to 0.24 V. The wider switches load the gate more and released the reset about 4 ps later at every corner (gap 1.8 ps at typ).

Centring the gap
~~~~~~~~~~~~~~~~

45 ohm in the rst_n follower restored a gap of 3.4 ps at typ, but at slow_hot the reset became too short for the nodes to recover (held gain 0.49, hold 28.9 ps). 35 ohm, with the delay preamplifier loads raised from 440 to 520 ohm so both quads turn off about 1.4 ps later, gave gaps of 3.2 ps (typ), 5.5 ps (slow_hot), 6.1 ps (slow_cold) and 2.8 ps (fast_cold), with holds of 110.9, 107.5, 112.2 and 111.9 ps. The loads are now 560 ohm, which moved the gap at typ to 4.0 ps and at slow_hot to 6.6 ps.

Gap over the corners
~~~~~~~~~~~~~~~~~~~~

With the plain rsil sink the gap ran from 1.5 ps at fast_hot to 7.0 ps at slow_cold, 4.0 ps at typ, 6.6 ps at slow_hot and 3.3 ps at fast_cold: a spread of 5.5 ps against the 4 ps of the window. The release moved by about 0.5 ps for each percent of sink current, and the sink followed 1/rsil and the supply only weakly. Half the sink through 500 ohm into a diode gave 2.6 ps at fast_hot and 5.4 ps at slow_cold. The whole sink through 250 ohm into a diode-connected npn13G2 (about 2.3 mA at typ) makes its current follow the supply less a Vbe, which also rises with temperature, and gave 3.6 ps at fast_hot, 3.9 ps at slow_cold, 4.1 ps at typ and 6.3 ps at slow_hot.

Results of the timing work on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the hold bench (hold and droop as now defined, held gain) and the channel bench at each corner, with T_i trimmed to 20 ps. Typ and slow_hot are `signoff sim` runs of the worktree. slow_cold and fast_cold ran in a scratch copy whose bench feeds iref from 12 V through 100 kohm (and, for the channel bench and the fast_cold and fast_hot hold benches, a 1 Mohm bleed on itune), because the committed bias cell has no operating point there. The fast_hot channel figures come from a debug deck at the itune that the channel bench's trim found (26.9 uA), because every channel bench run at fast_hot lost its operating point, so its T_i is 17.8 ps and its figures leave out the parked and long-window runs.

================  ==========  ==========  ==========  ==========  ==========
figure            typ         slow_cold   slow_hot    fast_cold   fast_hot
================  ==========  ==========  ==========  ==========  ==========
hold_ps           110.2       111.4       106.3       112.1       108.5
droop_pct         0.36        0.16        0.28        0.20        0.41
hold gain         0.921       0.824       0.627       1.182       0.941
gap_ps (channel)  4.25        4.03        6.52        4.47        4.07
gap range         3.7 to 4.7  3.5 to 4.4  6.0 to 6.9  4.2 to 4.7  3.6 to 4.4
ti_ps             19.81       19.93       19.32       19.90       17.76
function dB       45.0        45.8        47.7        41.4        44.6
power_mw          98.8        86.6        84.9        114.5       111.0
vce_max_v         1.399       1.414       1.398       1.431       1.372
vce_max_hv_v      1.887       1.938       1.840       1.896       1.842
mos_vmax_v        1.040       1.038       1.028       1.211       1.156
quad VBC, 20 ps   0.132       0.216       0.202       0.164       0.078
quad VBC, 30 ps   0.191       0.257       0.217       0.200       not run
================  ==========  ==========  ==========  ==========  ==========

The quad forward bias is the steady-state value from the first period the fit uses (T_i = 20 ps) or from the third period of the 1.2 ns long-window run (T_i = 30 ps). Counting the first period after the parked start, the channel bench prints 0.249, 0.349, 0.229 and 0.551 V at typ, slow_cold, slow_hot and fast_cold.

The window bench gave T_i of 6.96 and 40.3 ps at typ, 7.51 and 34.3 ps at slow_cold, 6.86 and 31.5 ps at slow_hot, 6.41 and 33.8 ps at fast_cold and 5.96 and 39.7 ps at fast_hot at itune 50 and 15 uA (the cold corners with iref fed through 100 kohm, fast_hot with a 470 kohm bleed on iref). The margin at slow_hot shrank from 5.8 to 1.5 ps, because the larger duty skew leaves delay_a's core less time to finish its swing before the measured edge.

The bandwidth bench at slow_hot, run in a scratch copy whose transients last 3.35 ns instead of 3.1 ns, gave 9.16 GHz with a window edge of 14.7 ps. With 3.1 ns the run at the lowest frequency kept only seven complete periods after the three settling periods, one short, because the reset and quad B now turn back on later in the period and the last period is no longer complete.

Supply current by block at typ (each block on its own 0 V source, 99.2 mW in that run): bias 4.53 mA (of which about 4.2 mA is the two delay output stages through the vquad rail), clock buffer 6.10 mA, delay_a 1.97 mA, delay_b 2.77 mA, integrator 20.10 mA (reset driver about 12.3 mA, followers 4.8 mA, and about 3.2 mA of the gm current that returns through the reset switches), switch 4.01 mA (the gm current dumped by the off sides). The channel bench gave 98.8 mW at typ.

Open items after the timing work
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* The held gain at slow_hot is 0.63 in the hold bench (0.65 in the channel bench), short of 0.8. Smaller integration units push the settling residue at slow_hot to the edge of the hold band (4.9 um units, hold 45.3 ps), and about 1.6 mA more in the follower tails would be needed, which the power limit does not leave with a 12 mA reset driver.
* Power is 98.8 mW at typ, under the limit but above the 97 mW aimed at. Cheaper reset drives released the reset late or left the nodes unreset at slow_hot.
* The reset gate still rises about 30 mV above vcc near the end of the hold (see Reset gate above vcc).
* The channel bench at fast_hot has no operating point with the committed bias cell nor with any of the bleeds tried, so its fast_hot figures come from a debug deck.
* Benches that count complete periods in a fixed run now lose one at slow_hot: the bandwidth bench needs its 3.1 ns transients lengthened (3.35 ns was enough).

The sfdr bench at slow_hot gave 44.5 dBc, and the bandwidth bench at typ (3.1 ns transients as committed) 11.27 GHz with a 9.0 ps window edge.

Gm pair with eight instances a side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Pairs A and B of the transconductor now have eight separate npn13G2 instances a side (QA1 to QA16, QB1 to QB16, one 0.07 x 0.9 um emitter each, no m), so that the kit's mismatch, drawn once per instance, averages over eight draws a side instead of four. The degeneration resistors, the tails and the estimated wire loads are unchanged. Each device now runs at half the current density, so its Vbe is about 18 mV lower (kT/q ln 2). Because the tails are resistors under vcmi - Vbe, each tail current rises by about 7 % (18 mV on about 0.25 V), which adds about 1.3 mW and raises Gm_d. At typ the gain of the offset bench is 0.867 with no mismatch, and the noise bench reads a held gain of 0.866 (run folders below).

With the doubled pairs the channel still works at typ: function 44.28 dB (first cut 44.01), power 94.29 mW (91.75), held gain 0.874 (0.819), vce 1.397 V and reset_switch 1.076 V, bandwidth 10.78 GHz (10.86) and sfdr 41.54 dBc (41.7). Power rose by 2.5 mW, more than the gm tails alone explain (about 1.3 mW); the rest was not traced.

Offset with the doubled gm pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the doubled gm pairs and the first-cut timing, the offset bench over 30 fixed-seed samples at typ gives a sigma of 4.74 mV against the 5 mV limit (first cut 7.74 mV). This meets the limit but not the 4.3 mV aim, and the spread of a 30-sample estimate still leaves about one chance in ten of reading above 5 mV. The factors that multiply a pair's Vbe offset were measured again with no mismatch and a fixed 5 mV under inp on the inp-side bases of one pair, against the same run with no offset (0.79 mV of systematic offset): pair A 2.48 (first cut 2.41) and pair B 1.44 (first cut 1.36). The factors are set by the release and the gap, so they must be measured again once the new reset drive lands.

Offset contributors
~~~~~~~~~~~~~~~~~~~

Each group's share of the offset was measured at typ with mismatch switched on for that group alone. The kit's mismatch libraries give every device subcircuit an instance parameter mm_ok, and a device with mm_ok = 0 takes its nominal values, so the procedure appends mm_ok = 0 to every kit device outside the group in a copy of a sample deck of the offset bench and runs the same seeds for every group. Six seeds per group were run, so each sigma below is known only to about 30 %. The results are as follows.

.. list-table::
   :header-rows: 1

   * - group
     - sigma, mV
     - first cut, mV
   * - gm pair A, eight instances a side
     - 3.64
     - 5.7
   * - gm pair B, eight instances a side
     - 2.03
     - 3.1
   * - quads
     - 2.71
     - 2.8
   * - output followers and their tails
     - 2.27
     - 2.3
   * - reset switches
     - 1.55
     - 1.1
   * - gm resistors
     - 0.66
     - 0.8
   * - cap_cmim integration units
     - 0.08
     - 0.07
   * - everything else (delays, clock buffer, bias, reset driver, clamps)
     - 0.21
     - not measured
   * - root sum square
     - 5.7
     - 7.7

The root sum square of the six-seed estimates is above the 4.74 mV of the 30-sample run with every group on, which is within the spread of six-seed estimates. The gm pairs agree with the factors: the Vbe of a pair with eight 2.6 mV draws a side differs by 1.3 mV sigma, which times 2.48 and 1.44 gives 3.2 and 1.9 mV. The quads and the followers are now as large as pair B, so separate instances there (as the plan proposes) and a faster release are the next steps.

Operating point of the bias references
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sfdr runs at slow_cold and fast_hot of the first cut had no operating point, and ngspice named the first iref reference diode. A 1 Mohm bleed to ground was added on iref and itune (rhigh, 0.5 x 368 um, because an rsil of 1 Mohm would be 71 mm long), RRI was lengthened by 2 % so that it keeps 0.4 V at the 98 uA left in the iref diodes, and self-heating was restored in the four reference diodes. The bleeds take 1.4 to 2.1 uA.

The operating point was then checked with a cold op of the whole channel (the stimulus of the benches, AC-coupled clock) at every itune from 15 to 50 uA in 1 uA steps, plus 25.39 and 27.85 uA, at each corner. A point counts as found when its op printed the reference levels.

.. list-table::
   :header-rows: 1

   * - bias cell
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - bleed, self-heating on (kept)
     - 38 of 38
     - 37 of 38 (47 uA fails)
     - 38 of 38
     - 38 of 38
     - 5 of the first 9 (15, 17, 19 and 21 uA fail; the run was stopped there)
   * - bleed, self-heating off in the diodes
     - not run
     - 36 of 38
     - 38 of 38
     - 37 of 38
     - 32 of 38
   * - first-cut bias cell (no bleed, self-heating off), new gm pairs
     - not run
     - not run
     - not run
     - not run
     - 35 of 38

The bleed is therefore not a cure. The failures are scattered over the staircase with no pattern in itune. The bias cell alone, fed by the same sources, found all 36 points at fast_hot, and switching self-heating off in every HBT of the channel still left one failure in ten at fast_hot, with a singular matrix at the clock buffer's vcbn node. A 1 pF cap_cmim on the iref node and the ngspice option rshunt = 1e12 did not help either (1 of the first 4 and 9 of 12 at fast_hot). The transient fallback of the op names xbias.xqri every time, but by then every node of the channel holds NaN, and since the bias cell alone converges the failure is likely to start elsewhere. The VBIC temperature limiter reports a NaN when the circuit is loaded, at every corner. In the sfdr bench the bleed lets slow_cold run (40.19 dBc), but fast_hot still fails, at the fitted check point of the trim with self-heating on and at the final trimmed point with it off. The cause is open. Self-heating stays on in the reference diodes, since no run shows that switching it off helps.


Window range and the itune follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The window bench with the bleeds and the doubled gm pairs (steady start at each end of the itune range):

.. list-table::
   :header-rows: 1

   * - corner
     - ti_min_ps at 50 uA
     - ti_max_ps at 15 uA
   * - typ
     - 7.13
     - 47.36
   * - slow_cold
     - 7.65
     - 41.45
   * - slow_hot
     - 7.09
     - 37.29
   * - fast_cold
     - 6.54
     - 55.63
   * - fast_hot
     - no operating point at 15 uA
     - no operating point at 15 uA

Both rows hold where the bench runs (at most 15 ps, at least 30 ps). At fast_hot the operating point at 15 uA fails, as in the cold-op sweep above. Reaching 15 uA by a step from 50 uA at 610 ps, so that the bench needs only the operating point at 50 uA, was tried and dropped: the windows were still growing 1.7 ns after the step, from 10.5 to 30.1 ps over six periods at slow_hot and from 13.7 to 45.7 ps at typ. The window also grows over the first periods after a steady start (29.8, 36.4 and 38.2 ps at slow_hot), so ti_max_ps is an average over windows that have not settled.

The slow element is the fall of vtune. When itune steps down, the itune follower QHT turns nearly off and vtune falls through the 27 kohm pull-down RHT into CBT and the base of the delay core's tail. With RHT halved (about 55 uA in the follower) the stepped windows settled within four periods (19.7, 32.6, 40.9, 42.3, 43.1 ps at slow_hot), removing CBT alone did not (12.5 to 35.8 ps), and the trimmed window of the noise bench at slow_hot came to 19.7 ps instead of 16.6 ps (where the noise estimate is 768 uVrms at a held gain of 0.612). But with RHT halved delay_a stopped switching at fast_cold at 15 uA, as the first cut found with a 130 uA follower, so RHT stays at 27 kohm. The trim steps itune down (34, 26, 20 uA), which is the slow direction, and this is the likely cause of its 16.6 ps window at slow_hot. Stepping the trim levels upward (20, 26, 34 uA), where the follower pulls vtune up quickly, or a pull-down current that follows itune, are the candidates. Upward levels were tried in a copy of the noise bench only: the trimmed window came to 20.09 ps at typ (19.23 ps with the present levels) and 21.57 ps at slow_hot (16.60 ps), where the estimate is 711 uVrms at a held gain of 0.670. The trim is shared by every bench, so the levels were left as they are.

Noise bench
~~~~~~~~~~~

The first noise bench held x with ideal sources, so the output followers never contributed, took the node capacitance and the gain from a state with the reset on and the quads conducting, and printed T_i = 20 ps and a 7 ps gap as constants. The bench now runs in two parts in one deck. A short trimmed transient of the whole channel (the trim of the other benches, then 2.2 ns with the input alternating by +-150 mV each period) gives T_i, the gap, the held gain at the output and at x, and the levels of x at the window, gap and hold. The.noise states are then simulated apart from the channel, since an operating point that also held the AC-coupled channel failed at fast_hot (stopped after its first failed op; the split deck runs there in 77 s). They are a copy of bias, delays, gm and switch with the delay inputs held (delay_a on, delay_b off for the window and on for the gap, x held at its measured level through ammeters), and a whole holdwin with the clock parked high through 50 ohm, so that the quads and the reset are off as in the hold, its outputs loaded by the 100 fF cap_cmim. The deck prints the quad drives and the reset gate of each state, and the script refuses a state that is not the one it stands for.

The estimate adds in quadrature the output current noise of the window and gap states, weighted by T_i^2 sinc^2 (pi f T_i) and by the same weight at the measured gap, turned into a differential voltage by the node capacitance of the hold state (from the differential admittance at 10 GHz) and referred to the input by the held gain at x; the reset kT/C of the differential mode, 2kT/C at the analysis temperature, referred by the same gain; and the differential output noise of the hold state, referred by the held gain at the output. In the hold state x floats at dc, so it is held at its measured level through 1 H, which is open over the sweep. The hold spectrum is integrated from 1/ (2 pi^2 t), where t is the measured time from the release to the held sample, because a current noise on x only builds up from the release. Above about 1 THz the hold spectrum flattens at about 46 pV/rtHz (the series resistance of the load seen at the output), which would make the total grow with the sweep, so every sweep stops at 500 GHz. At slow_hot the hold noise at the output is 305 uV up to 500 GHz and 328 uV up to 5 THz. A negative gap counts as no gap. The temperature is the one ngspice reports for the analysis, and SIGNOFF_TEMP, where set, must agree with it.

rsil makes the expected thermal noise in.noise (3.3846 nV/rtHz for 691 ohm at 27 C, against 3.384 nV/rtHz for 4kTR), and the noise runs use the Sparse solver (the deck sets it, because KLU gives wrong.noise results).

The estimate at every corner, with the present integrator (schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - total, uVrms
     - gm, quads and source, uVrms
     - reset kT/C, uVrms
     - hold state, uVrms
     - C node, fF
     - held gain
     - T_i, ps
     - gap, ps
   * - typ
     - 501
     - 320
     - 185
     - 339
     - 322
     - 0.866
     - 19.2
     - -0.8
   * - slow_cold
     - 512
     - 320
     - 188
     - 353
     - 347
     - 0.784
     - 19.4
     - -1.1
   * - slow_hot
     - 890
     - 583
     - 324
     - 589
     - 349
     - 0.518
     - 16.6
     - 3.7
   * - fast_cold
     - 392
     - 269
     - 138
     - 250
     - 298
     - 1.150
     - 19.8
     - -4.9
   * - fast_hot
     - 572
     - 361
     - 220
     - 385
     - 298
     - 0.826
     - 17.8
     - -1.6

The noise row misses at slow_hot, 890 against 700 uVrms, where the plan's first-cut budget gave 840. The trimmed window there is 16.6 ps, not 20 ps, so the held gain is 0.518 rather than about 0.62. Raising the gain by a smaller C_int leaves the gm and source term as it is, lowers the referred kT/C as the square root of C and the hold term as C. At the measured 16.6 ps window the total reaches 700 uVrms with a held gain of about 0.99 at slow_hot, and scaled to a 20 ps window (gm term times sqrt (16.6/20), gain 0.62) with about 0.79, which is the plan's 0.8. The first-cut hold state at typ gives 339 uV input-referred, 294 uV at the output, as the review measured. The gap is negative at four corners with the first-cut reset, and is then counted as zero.

The planted fault (RDA of pair A ten times long) was rebased on the new gm schematic, because its context lines had moved. Applied to a copy, it raises the estimate at typ to 2451 uVrms (held gain -0.160, since pair B now outweighs pair A), against 501 uVrms without it, so the noise row still caught it. Once the core was drawn this fault no longer reached the benches and was replaced (see Planted fault and the operating point).

Operating point of the whole channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The operating point of the whole channel was checked with a cold op at every itune from 15 to 50 uA in 1 uA steps, plus 25.39 and 27.85 uA, at each corner, with the stimulus of the benches (AC-coupled clock parked at its mean, input at zero). A point counts as found when its op printed the reference levels. The decks and scripts are (make_decks.py, run_corner.sh, summarize.py), one folder per variant and corner.

With the present netlist the direct Newton iteration from the initial junction voltages fails at every corner and every itune, at typ as well. Every op that is found comes from gmin stepping. At typ and slow_cold dynamic gmin stepping finishes almost every time. At fast_hot it never finishes, true gmin stepping sometimes does, and when it does not, source stepping and the transient op fail too and every node holds NaN. The transient op then names xbias.xqri, but that is only the last device to be evaluated.

The notice "The temperature limiting function received NaN" appears at the first op of each run, whether that op is found or not, so it does not mark a failure.

Attempts on the simulator and the sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt ran at fast_hot on seven itune values that failed with the present netlist (15, 16, 24, 25, 27, 28, 29 uA), unless a full sweep is named.

.. list-table::
   :header-rows: 1

   * - attempt
     - ops found
   * - present netlist, Sparse (the default)
     - 0 of 7; 8 of the first 16 of the sweep (15, 16, 24, 25, 27, 28, 29 fail; stopped there)
   * - noopiter (gmin stepping first)
     - 0 of the first 2
   * - KLU
     - 4 of 7; full sweep 28 of 38, failures scattered from 21 to 45 uA
   * - KLU with 20 gmin and 20 source steps
     - 0 of 7
   * - reltol 1e-3 instead of 1e-4
     - 4 of the first 6
   * - itl1 = 1000
     - 0 of the first 2
   * - reference sources with a compliance of 0.1 V under vcc (1 mS beyond), Sparse
     - 2 of the first 4
   * - the same with KLU
     - 2 of 7
   * - .nodeset on iref and itune
     - 3 of the first 5
   * - .nodeset on iref, itune and the bias cell's nodes
     - 2 of the first 4
   * - .nodeset on all 477 nodes from the op at typ, 26 uA
     - 2 of the first 3 at fast_hot (17 uA fails), 38 of 38 at slow_cold
   * - transient op only, 10 ps steps for 1 ns and 20 ns
     - 7 of 7 and 3 of 3, but not settled (vbn 0.91 and 0.95 V against 1.121 V, vcmi 0.08 and 0.10 V against 1.02 V, because vcmi charges the 1 nF input coupling capacitors)
   * - transient op only, 1 ns steps for 1 us, and 100 ns steps for 10 us
     - 0 of 1 and 0 of 1 (NaN, timestep too small)

None is a cure. Each changes which itune values fail, and the failures stay scattered. The transient op in.spiceinit (optran) keeps its settings across reset, but it only settles with steps far too short for the microseconds that the input coupling needs.

Attempts on the circuit, in scratch copies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - attempt
     - ops found at fast_hot
   * - every rsil replaced by an ideal resistor of its value (diagnostic only)
     - 0 of the first 1
   * - self-heating off in the seven bias cell HBTs, KLU
     - 28 of 38 (failures from 16 to 38 uA), and vbn moves from 1.1210 to 1.1071 V
   * - self-heating off in all 110 HBTs, KLU
     - 36 of 38 (32 and 41 uA fail)
   * - self-heating off in the eight hottest HBTs (QSP 24 K, QPC 20 K, delay Q20 and Q21 18 K, QEN 16 K, Q1 15 K, QEP, Q2)
     - 1 of the first 3
   * - self-heating off in the reset clamp QCL, which sits at zero bias in the op (cl and gate at vcc)
     - 1 of the first 4
   * - cross-coupled pair Q17 and Q18 of both delay cells removed (diagnostic only)
     - 7 of 7, full sweep 38 of 38, every op by dynamic gmin stepping at its first try
   * - delay cell latch tail R13 at 288.8 um instead of 144.4 um (about 105 uA instead of 208 uA)
     - 7 of 7
   * - delay cell latch tail R13 at 577.6 um
     - 7 of 7

Cause
~~~~~

The delay cell's output latch (Q17 and Q18 cross-coupled on p_p and p_n, tail Q19 through R13) has a loop gain near 3 at dc: about 104 uA a side into the 547 ohm loads R11 and R12. In the op the clock is parked and the preamplifier holds the latch firmly in one state (p_p 1.66 V, p_n 2.18 V at fast_hot), so the op itself is unique. But gmin and source stepping start from states where the preamplifier has no drive, and there the latch is bistable: the continuation meets a fold, the step is cut until it fails, and the wild iterates that follow take HBTs with self-heating to states where the thermal node turns NaN. With the latch pair removed, dynamic gmin stepping finds every op at once. Self-heating makes the failure likelier (36 of 38 with it off everywhere) but is not its cause, and no single hot or zero-current device is.

Cure
~~~~

The latch tail is halved: R13 in the delay cell at 288.8 um instead of 144.4 um, so that Q19 carries about 105 uA instead of 208 uA. Its loop gain at dc is then about 1.5. The change is in the delay cell and was made only in a scratch copy.

.. list-table::
   :header-rows: 1

   * - netlist
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - present
     - 38 of 38
     - 37 of 38 (50 uA fails)
     - 36 of 38 (17 and 19 uA fail)
     - 36 of 38 (21 and 29 uA fail)
     - 8 of the first 16 (stopped there)
   * - R13 at 216.6 um
     - not run
     - 38 of 38 (all by dynamic gmin stepping)
     - not run
     - not run
     - 38 of 38 (9 by true gmin stepping)
   * - R13 at 288.8 um
     - 38 of 38
     - 38 of 38
     - 38 of 38
     - 38 of 38
     - 38 of 38

With the change, in the scratch copy, `signoff sim` gave at fast_hot:

.. list-table::
   :header-rows: 1

   * - bench
     - figure
   * - window
     - ti_min_ps 6.55 at 50 uA, ti_max_ps 40.79 at 15 uA
   * - sfdr
     - 42.20 dBc (SNDR 40.18 dB) at the trimmed itune of 28.10 uA

How each op was found shows the margin. With the present netlist dynamic gmin stepping found 30 of 38 ops at typ, 36 at slow_cold, 17 at slow_hot, none at fast_cold and 1 at fast_hot, and the rest needed true gmin or source stepping or failed. With R13 at 288.8 um dynamic gmin stepping found all 190 at its first try. With R13 at 216.6 um it found 29 of 38 at fast_hot, so the smaller cut leaves less margin.

Cost of the cure
~~~~~~~~~~~~~~~~

A smaller latch current makes the delay cells switch earlier and with less hysteresis. The hold bench's trim edges at typ moved 1.3 ps earlier on delay_b and 1.5 ps on delay_a with R13 at 288.8 um, and 0.9 ps with 216.6 um. Because quad B now turns off earlier, the gap shrinks by about as much.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - present netlist
     - R13 at 216.6 um
     - R13 at 288.8 um
   * - window, typ: ti_min_ps, ti_max_ps
     - 7.39, 41.90
     - not run
     - 7.32, 40.97
   * - hold, typ: hold_ps, droop %FS, gain
     - 110.8, 0.323, 0.979
     - 111.4, 0.288, 0.976
     - 111.7, 0.272, 0.975
   * - channel, fast_hot: gap_ps (range)
     - no operating point in the bench
     - not run
     - 2.63 (2.17 to 2.99), missed against 3 to 7
   * - channel, typ: gap_ps (range)
     - 4.10 (3.59 to 4.51)
     - not run
     - 2.83 (2.33 to 3.24), missed

At typ the channel bench gave power 100.68 mW with the present netlist and 100.33 mW with R13 at 288.8 um, function 45.31 and 45.42 dB, and mos_vmax 1.040 and 1.081 V. The channel bench at fast_hot with R13 at 288.8 um also gave function 45.13 dB, T_i 17.6 ps at the trimmed itune, power 112.1 mW, vce 1.418 V, vce_hv 1.887 V and reset_switch 1.200 V. The cure therefore needs the release of the reset moved earlier to keep the gap. In a further scratch copy the rst_n sink resistor RSD of the clock buffer was shortened from 35 to 32.5 um as well, so that the sink carries a little more current and pulls rst_n down sooner.

.. list-table::
   :header-rows: 1

   * - channel bench, R13 at 288.8 um and RSD at 32.5 um
     - typ
     - fast_hot
   * - gap_ps (range)
     - 3.55 (3.05 to 3.95)
     - 3.45 (3.01 to 3.81)
   * - function, dB
     - 45.42
     - 45.14
   * - power, mW
     - 100.52
     - 112.41
   * - reset_switch, V
     - 1.080
     - 1.200

The gap is met at both corners but sits about 0.5 ps lower than before at typ. At slow_hot, where the gap is the largest, the channel bench of this copy gave 5.50 ps, power 86.49 mW and reset_switch 1.030 V. The op sweep of this copy found 38 of 38 at fast_hot and 38 of 38 at fast_cold, all but one by dynamic gmin stepping. The power row at typ is missed with the present netlist too (100.68 mW).

Runs not made for the latch cure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset bench's 30 mismatch samples at typ, the op sweep of the present netlist at fast_hot beyond 30 uA (each failed op takes about 100 s), and the bias cell without the 1 Mohm bleeds together with the smaller latch current.

Noise at slow_hot, degeneration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the timing work merged and the gm pairs at eight instances a side, the noise bench at slow_hot gave 828 uVrms (device 618, kT/C 294, hold state 466 uV, held gain 0.60, T_i 17.8 ps after the trim, gap 5.8 ps). Shortening both degeneration resistors from 20.3 to 15.5 um (about 142 to 110 ohm) raised the held gain to 0.68 and gave 756 uVrms (device 575, kT/C 262, hold 415 uV). The hold bench at slow_hot then gave 38.8 ps and 0.29 %FS.

Power after the merge
~~~~~~~~~~~~~~~~~~~~~

With the timing work and the eight-instance gm pairs merged, the channel bench at typ drew 100.66 mW on the schematic. The gm tails are resistors under vcmi - Vbe, and the eight-instance pairs had raised their current by the Vbe step of half the current density. Lengthening the four tail resistors from 18.9 to 20.3 um brought the tails back to the first cut's current and the channel to 99.62 mW at typ, with function 44.4 dB and gap 5.1 ps.

Trim ending on a secant
~~~~~~~~~~~~~~~~~~~~~~~

The trim fits T_i = a / itune + b to a staircase of three itune levels. When itune steps down, vtune falls only through the itune follower's pull-down, so the staircase's windows at the lower levels had not settled at the slow corners and the fitted slope was off. Moving the line through one steady check run then left T_i at 17.8 ps at slow_hot and 17.6 ps at fast_hot. The trim now adds a second steady run at the moved line and ends on the secant through both steady points in 1 / itune. On the schematic the channel bench then gave T_i = 19.9 ps at fast_hot, and the held gain of the hold bench at slow_hot rose from 0.67 to 0.75 with the longer window.

The 7.75 GHz point of the window plot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bandwidth bench fits eight held samples at each frequency with a sine and a drift term. An input one sixteenth of the sample rate away from a multiple of it (7.75 and 11.75 GHz in the first sweep) aliases to 0.25 GHz, and eight samples then cover under half of its cycle, where the sine and the drift term are nearly collinear (condition number 33 against 3.6 for the other inputs of the sweep). On the first cut at typ the 7.75 GHz point read 0.8224 with the drift term and 0.7699 without it, between its neighbours at 6.75 GHz (0.7849) and 8.75 GHz (0.7622). The residue of the previous sample (0.13 %) does not explain it. The sweep now leaves out every such input and the script refuses them.

Offset after the merge
~~~~~~~~~~~~~~~~~~~~~~

With the timing work merged (doubled quads, eight followers a side, the later reset) the offset bench over the 30 fixed-seed samples at typ gave a sigma of 6.0 mV on the schematic, against 4.74 mV with the eight-instance gm pairs and the first cut's timing. The gap at typ had grown from about -0.8 ps to about 4 ps, and each gm pair's offset is integrated over the gap, so the factors that multiply the pairs' offsets grew with it.

Drawn core
----------

These notes keep each attempt and failure met while the core (gm, switch and integrator) was drawn by the Magic script, checked and extracted. Figures of the core bench are the held-value gain at T_i = 20 ps with the window and reset driven from bench sources.

Device sources
~~~~~~~~~~~~~~

The npn13G2 and npn13G2v devices are IHP's KLayout PCells, made one at a time by a short KLayout script, flattened into a cell of their own name and read into Magic after ``gds readonly true``. The script also writes the places of the collector, base and emitter metal of each cell, taken from the PCell's C, B and E texts, so that the Magic script needs no fixed offsets for them. MOS, rsil and cap_cmim come from Magic's own generators, whose label places are read back once per generated cell.

Vias on the generator's contacts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut failed the kit's DRC with 128 Via1 width and 159 Via1 space errors, and LVS found one PMOS where the schematic has six. Magic's MOS generator puts Via1 and Metal2 on every source and drain strip by default, so the drawn Metal2 straps shorted the sources to the drains and the added vias merged with the generator's into odd cuts. The MOS are now generated with ``viasrc 0 viadrn 0`` and the gate bar keeps the generator's Metal2. Two more DRC faults were fixed at the same time: the guard ring of Magic's rsil put pSD over the EXTBlock of the resistor (EXTB.c, 60 places), so the resistors have no guard ring, and the 0.16 um guard rings and heads could not enclose a Via1, so the bulk pad sits just outside the ring and the rsil heads keep the generator's Via1.

Integration node capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every net on a Metal4 track running to a Metal5 spine at the right edge, the extracted core gave a held gain of 0.422 at typ against 0.871 on the schematic. Each integration node carried about 200 fF of wiring: 72 fF from x_p to x_n, 80 fF to vcc and 37 fF to ground, because the x tracks ran about 240 um in four channels next to the 2 um vcc track. The x nets now have spines at the left edge, run first in each channel with 2.5 um of space on both sides, and the supplies run last. The gain rose to 0.655 with about 81 fF on x_p.

Stubs from both sides of a channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Letting a row take some nets down to the channel below it (ia and ib into the gm channel, x from the integrator row into the capacitor channel) shorted inp to the ground stub of a gm tail resistor, because stubs from the row below and from the row above met at the same x. Each channel now has a lower group of tracks for the row below and an upper group for the row above, and a net in both groups gets a short spine. The gain was 0.694.

A trial placement now gives every stub position first, and a channel whose two groups share nets gets one group when no stub from below can cross a stub from above (lower-only nets at the bottom, shared nets next, upper-only nets at the top). The gm channel and the capacitor channel merge this way. Together with 0.4 um between npn cells and 0.6 um between capacitor units the gain is 0.707 at typ, with 57 fF on x_p. About 27 fF of that lies inside the devices: the finger strips of the 80 um reset PMOS couple x_p to vcc, and those of the across PMOS couple x_p to x_n, and neither is in the schematic. The remaining wiring is about 30 fF per side against the 19 fF that the schematic estimated. A smaller reset device or a smaller C_int will make this share larger.

Bias of the core bench
~~~~~~~~~~~~~~~~~~~~~~

The first core bench took vcmi and vbn from the bias cell listed as a cell without layout. The sign-off tool then judged the row only on the schematic ("bias has no layout yet") and failed it. The bench now drives vcmi and vbn from 100 ohm at the levels that the bias cell holds in the assembled channel at each corner, read from the hold bench's operating point: 1.076 and 1.152 V at typ, 1.119 and 1.195 V at slow_cold, 1.136 and 1.218 V at slow_hot, 1.022 and 1.100 V at fast_cold, 1.022 and 1.099 V at fast_hot. These are corner parameters of the core configuration and must be read again when the bias cell or its loads change. For the merged design they were read again from its channel (1.083 and 1.183 V at typ, 1.130 and 1.231 V at slow_cold, 1.147 and 1.258 V at slow_hot, 1.026 and 1.120 V at fast_cold); at fast_hot that channel found no operating point, so fast_cold's levels were moved by the bias cell's own change (1.027 and 1.125 V).

Core bench results, first cut's devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

+------------+--------------+-----------------+-------+
| corner     | schematic    | extracted core  | ratio |
+============+==============+=================+=======+
| typ        | 0.863        | 0.704           | 0.82  |
+------------+--------------+-----------------+-------+
| slow_cold  | 0.776        | 0.636           | 0.82  |
+------------+--------------+-----------------+-------+
| slow_hot   | 0.611        | 0.495           | 0.81  |
+------------+--------------+-----------------+-------+
| fast_cold  | 1.111        | 0.901           | 0.81  |
+------------+--------------+-----------------+-------+
| fast_hot   | 0.900        | 0.724           | 0.80  |
+------------+--------------+-----------------+-------+

These are the first cut's devices with the first bench (the first cut's typ timing at every corner). Schematic figures are from ``signoff sim signoff/core.toml core --schematic``, extracted ones from ``signoff run signoff/core.toml``. Putting every signal spine on the nearer edge cut the wiring on the reset gate from 108 to 90 fF and on outp from 35 to 23 fF. Narrowing the space around the x tracks from 2.5 to 1.5 um moved the typ gain only from 0.704 to 0.706, so the wider space was kept.

Planted layout fault
~~~~~~~~~~~~~~~~~~~~

The planted fault swaps ib_p and ib_n at the emitters of quad B in the script's device table, so quad B reaches the gm tails uncrossed. LVS rejects it in the fault run of ``signoff run signoff/core.toml``. Outside the sign-off run, the same patched layout was extracted and simulated at typ: the held gain became 2.10 against 0.698. With the final devices the same fault gives 1.73 at typ, inside the first bound of 2.0, so the row's upper bound is now 1.5: 50 % over the highest extracted gain (0.995 at fast_cold) and under the faulty core's 1.73. LVS remains the check that the fault entry names.

Device counts of the final design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The script was run in a scratch copy with 8 gm instances a side in each pair, every quad transistor doubled, 8 followers a side, 5 um capacitor units and four extra small MOS (2 um single-finger NMOS, 4 um two-finger and 10 um single-finger PMOS, a 3 um PMOS of 0.5 um length), against netlists edited by hand to hold the same devices. Three faults showed up and were fixed in the script. A single-finger device is labelled D and S instead of D0 and S1, so its strap vias landed on the gate. The generator's Metal2 on a one-finger gate bar is under the Metal2 area limit, and widening it for the gate pad left notches against the generator's via pads, so both gate bars are now covered whole. A narrow device's bulk pad landed past the corner of its guard ring and left a 0.06 um Metal1 neck. Finally two stubs of one net meeting their shared track 0.5 um apart from opposite sides left a Metal3 gap of 0.2 um, and such stubs are now joined at the track. After these fixes the scaled core passes the kit's DRC and matches its netlists in LVS, and the first cut's core still passes both with the same held gain (0.704 at typ).

Extracted core in the channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a scratch copy outside the project, ``cells/holdwin.spice`` took the core in place of its three blocks, ``signoff/holdwin.toml`` listed the core with its layout, and the probes named the inner nets as the extracted netlist names them. Three things turned up. The extracted netlist names the reset gate ``xintegrator_gate`` inside the core (so the probe is ``v (xdut.xcore.xintegrator_gate)``), and a probe in a sourced ``.ngs`` file is not renamed by the sign-off tool. The channel bench's post script looks for the quads in a cell named switch and stops. The bandwidth bench gave 10.42 GHz at typ on the extracted core against 10.86 GHz on the schematic. At slow_hot it found only 7 complete periods after skipping 3: the extra load on the reset gate delays the release to 0.4 to 3.6 ps after quad B turns off, so the first window has no release before it. Its post script rerun by hand with 2 skipped periods gave 7.51 GHz (schematic 7.69 GHz), and the figure is not a sign-off one.

The channel bench's post script, rerun by hand on that run with ``--vbc-cell core`` (outside the sign-off tool), gave 43.8 dB of SNDR and a held gain of 0.719 at typ on the extracted core. The gap from the reset release to quad B off was -5.1 ps against -0.2 ps on the schematic: the wiring and the finger coupling of the extracted core add about 90 fF to the reset gate (37 fF of it to vcc inside MU and the reset PMOS), which delays the release. Giving the reset gate the same wide spacing as x cut its coupling to pg from 8.7 to 6.9 fF but lengthened its stubs, so its total stayed at 90 fF, and the change was dropped.

Settled gm and switch, present integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The script was brought to the device list of the merged design: eight gm instances a side in each pair, every quad transistor doubled, 5.8 um capacitor units three a side, 112 um node switches, eight followers a side, a single-finger MN1 and a 215 um RDROP. Three units a side have no ABBA order, so an odd count now gets a dummy in the middle and the p places are searched for the same first and second moments as the n places (P N N D P P N between the two end dummies). DRC and LVS passed at once. RDROP standing upright made the core 430 um tall (117,150 um2), so resistors longer than 100 um now lie along a row of their own on top, which gives 276 by 316 um (87,347 um2).

With the smaller C_int the wiring weighs more: x_p carries about 75 fF (28 fF to ground, 23 fF to vcc, mostly inside the 22-finger node switch, 11 fF to x_n), and the reset gate about 100 fF, of which about 32 fF is wiring and the rest lies inside MU, the reset PMOS and QSA.

Core bench timing
~~~~~~~~~~~~~~~~~

The bench first drove the quads and the reset at the present channel's typ timing and levels at every corner, with T_i = 20 ps. The extracted core then gave 0.809 at typ but 0.365 at slow_cold and 0.252 at slow_hot, because the reset driver is slower there and its gate still pulled the nodes at quad B off (gate release 18.6 ps after quad B off at slow_hot). In the channel the clock buffer moves the reset edges with the corner.

The bench then took, at each corner, the clock buffer's reset levels, 20 to 80 % edges (19 to 74 ps) and the crossings of rst_p and rst_n against quad B off from the channel. The row held at every corner, but the extracted core kept only 39 % of the schematic's gain at fast_cold (0.531 against 1.358). Probing the nodes showed them 0.44 V under vcc with 62 mV of the previous sample at quad B off, against 0.10 V and 5 mV on the schematic: the bench's linear edges turn the reset gate on 12 ps later than the channel does (24 ps later on the extracted core), so the reset was too short to clear the nodes. The channel itself with the extracted core does clear them at fast_cold (hold bench below).

Shifting both reset edges so that the schematic core's gate crosses vcc - 0.45 V where the channel's does dropped the extracted gain to 0.23 to 0.77, because the release then came too early for the common-mode ramp, so that attempt was dropped. The bench now keeps the clock buffer's release crossing and shifts only the turn-on edge, by 6.8 to 17.3 ps, so that the schematic core's reset gate turns on where the channel's does. Its gains agree with the channel's hold bench on the extracted core within 3 % at typ and fast_cold, but not at slow_hot, where the channel fails (below).

+------------+-----------+-----------+-------+---------------------------+
| corner     | schematic | extracted | ratio | channel, extracted core   |
+============+===========+===========+=======+===========================+
| typ        | 1.003     | 0.771     | 0.77  | 0.781                     |
+------------+-----------+-----------+-------+---------------------------+
| slow_cold  | 0.885     | 0.688     | 0.78  | not run                   |
+------------+-----------+-----------+-------+---------------------------+
| slow_hot   | 0.739     | 0.572     | 0.77  | 0.225, nodes not reset    |
+------------+-----------+-----------+-------+---------------------------+
| fast_cold  | 1.302     | 0.995     | 0.76  | 1.007                     |
+------------+-----------+-----------+-------+---------------------------+
| fast_hot   | 1.052     | 0.791     | 0.75  | no operating point        |
+------------+-----------+-----------+-------+---------------------------+

These are the final devices (gm tails at 20.3 um, x_p and x_n as ports). Extracted figures are from ``signoff run signoff/core.toml``, which passed. The last column is the held gain of the channel's hold bench in a scratch copy of the merged design whose holdwin took the extracted core; on the schematic that bench gives 0.979 at typ and 1.284 at fast_cold.

Extracted core in the merged channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a scratch copy of the merged design whose holdwin took the extracted core (gm tails still at 18.9 um), the hold bench gave at typ a held gain of 0.781, 0.81 %FS of droop and 108 ps of hold, and at fast_cold 1.007, 0.34 %FS and 112 ps. The bandwidth bench gave 9.70 GHz at typ. At slow_hot the hold bench failed: held gain 0.225, droop 21.9 %FS, hold 2.2 ps (schematic 0.598). Probing x there showed the nodes 0.55 to 0.65 V under vcc at quad B off, falling from period to period, with 39 to 52 mV of the previous sample left, although the reset gate still released 6 to 7 ps before quad B off. The reset no longer clears the nodes at slow_hot: the drawn core adds about 100 fF to the reset gate, about 32 fF of it wiring and the rest inside the devices, the largest part being the gate bars' coupling to the PMOS guard rings (8.1 fF in each 112 um node switch, 5.9 fF, 3.9 fF). The core bench does not show this failure, because its reset drive is only an approximation of the clock buffer's.

Guard ring metal on two sides
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To cut the gate bars' coupling to the PMOS guard rings, the PMOS were generated with ring contacts and metal on the left and right sides only and with the top gate bar alone. The kit's DRC then found 76 pSD.i errors (pSD enclosure of the gate ends without a bottom bar) and two LU.d errors (an NWell tie without contacts over more than 6 um on the 112 um switches), so the change was reverted. A second attempt generated the PMOS without a guard ring and painted an n-well tap of its own 0.8 um left of each device. The kit's DRC found Cont.c errors (Activ enclosure of the tap's contacts) and Magic's flat extraction of that tap ran for over ten minutes on repeated "Device has multiple lengths" messages until it was stopped, so that change was reverted too. A bulk tap that keeps its metal away from the gate bars remains open; it would take about 26 fF off the reset gate.

Reset gate wiring
~~~~~~~~~~~~~~~~~

Placing the devices on the reset gate (QSA and MU) first in their row, next to the gate's spine, cut the gate's extracted capacitance from 99.2 to 94.6 fF at typ and left DRC and LVS clean.

Channel on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the core drawn and its extraction in every bench, the hold bench at typ gave 111.8 ps, 0.69 %FS and a held gain of 0.79 against 1.05 on the schematic, and at slow_hot 2.0 ps, 13.8 %FS and a held gain of 0.25. The extraction adds about 75 fF to each integration node, about 40 fF of it inside the devices, and about 95 fF to the reset gate, most of it the PMOS gate bars' coupling to their guard rings. At slow_hot the gate then reaches only 0.94 V of drive against 0.99 V on the schematic and crosses its threshold 9 ps later, and the node switches no longer hold x against the 3.6 mA a node that the quads carry during the reset. x stayed 0.55 to 0.6 V under vcc at the release and fell to 0.8 V under vcc during the reset.

Integration units cut from 5.8 to 4.1 um, to take back the extracted capacitance on x, restored the held gain at typ (1.02, hold 107.5 ps, droop 0.78 %FS) but not slow_hot (held gain 0.40, hold 6.7 ps). 30 and 25 ohm instead of 35 ohm under the rst_n follower, which turn the reset on earlier and faster, gave held gains of 0.27 and 0.42 at slow_hot with the 5.8 um units. With the 4.1 um units, 25 ohm and a clamp resistor of 11 um instead of 8.5 um (a larger gate swing), or 25 ohm and 140 um node switches, the nodes were reset again (held gain 0.67 at slow_hot), but the output still moved 3.1 to 3.8 mV between 20 and 40 ps after quad A off against a band of 2.0 mV, and the hold was 3.7 and 4.6 ps with droop 3.1 and 2.7 %FS. On the schematic the same residue was 1.3 to 1.6 mV.

Sign-off run with 4.1 um units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A sign-off run of the whole configuration with the 4.1 um units, stopped before its fault run, gave on the extracted core:

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - function, dB
     - 43.7
     - 40.6
     - 36.5
     - 29.0
     - 43.5
   * - held gain, channel
     - 1.04
     - 0.91
     - 0.44
     - 1.34
     - 1.03
   * - gap, ps
     - 3.8
     - 3.1
     - 6.2
     - 7.3
     - 4.9
   * - hold, ps
     - 107.5
     - 8.8
     - 6.7
     - 112.1
     - 110.4
   * - droop, %FS
     - 0.78
     - 2.21
     - 23.4
     - 0.35
     - 0.52
   * - sfdr, dBc
     - 40.1
     - 39.3
     - 34.4
     - 29.4
     - 40.4
   * - noise, uVrms (estimate from .noise)
     - 527
     - 874
     - 1605
     - 484
     - 574
   * - bandwidth, GHz
     - 11.26
     - 9.08
     - 9.29
     - 8.97
     - 11.52

Power at typ was 99.35 mW. At fast_cold the 7.3 ps gap and the held gain of 1.34 drove the quads into saturation (steady forward bias 0.52 V), and at the slow corners the nodes were not reset. A second run with the 5.8 um units was worse: function 23.7 dB at fast_cold and 26.0 dB at slow_hot, 38.9 dB at slow_cold, sfdr 34.5 dBc at slow_cold, and a steady quad forward bias of 0.44 to 0.51 V at every corner but typ and fast_hot. The 4.1 um units were kept. The offset bench gave a sigma of 19 mV over 29 of its 30 samples, against 6.0 mV on the schematic, with single samples up to 49 mV. This was first put down to the slower release of the extracted reset gate. The cause lies in the extracted netlist instead (see Offset on the extracted core).

Release-assist PMOS of 40 um
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The release-assist PMOS MU puts its 80 um drain on the reset gate. At 40 um the held gain of the hold bench on the extracted core rose at slow_hot from 0.25 to 0.31 with the 5.8 um units and from 0.40 to 0.47 with the 4.1 um units, and at slow_cold to 0.49 and 0.71, but the hold stayed at 2 to 14 ps and the droop at 1.6 to 4.3 %FS. It was not kept, because its effect on the gap at the fast corners was not run.

Gap at fast_cold on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the 4.1 um units and 35 ohm under the rst_n follower, the extracted core at fast_cold had a 7.3 ps gap, a steady quad forward bias of 0.52 V and function 29.0 dB. The channel bench at fast_cold gave, with 30 ohm under the rst_n follower, function 39.3 dB, a 4.34 ps gap and a steady forward bias of 0.35 V, and with a 40 um release assist instead, function 38.1 dB and a gap of -0.88 ps. The 30 ohm resistor was kept. Its figures at the other corners are those of the sign-off run in the README.

Open on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~

The reset does not clear the integration nodes at the slow corners on the extracted core, and the release is slower than on the schematic, which with 30 ohm under the rst_n follower pulls the gap under 3 ps at typ and slow_cold. Three kinds of attempt were recorded above (a shorter or stronger reset drive, wider node switches, a lighter reset gate) and none closed the rows. What remains is to take the reset gate's load down by about 60 fF (a bulk tap away from the PMOS gate bars, a smaller release assist), or to give the reset driver more current, which the power row does not leave without current given back elsewhere.

Offset on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted netlist that the sign-off simulates lists the parallel bipolar instances of one place as one device of summed Nx: each gm side's eight npn13G2 become one device with Nx 8, each quad position's two become one with Nx 2, and each side's eight followers one npn13G2v with Nx 8. The layout draws them as separate PCells, and the flat extraction lists them separately. The kit's npn13G2 and npn13G2v draw one 10 % emitter-area mismatch per instance whatever its Nx, so the merged netlist gives each side one draw in place of the average of eight, and the offset row read 16.2 mV over the 30 fixed-seed samples at typ.

`scripts/drawn_devices.py` splits each merged device of the extracted core back into the instances of the schematic at the same collector, base and emitter nets, which LVS has matched, and fails where the emitter counts differ. The bench offset_drawn runs the offset bench on that netlist with the same corner header and seeds. Over the same 30 samples it gave a sigma of 6.70 mV (`make mc`). The offset row stays in `signoff/pending` with a reason that starts with 'tool:', and the project's row offset_drawn, with the same limit, stands in for it. It is missed.

`make offset-contributors` reruns the first ten samples of `make mc` with the kit's mismatch switched off (mm_ok = 0) on every device outside one group, on the split netlist. The bench's replica PMOS and load capacitors keep their mismatch in every group. With ten samples each sigma is known to about 25 %. The factors come from one run with no mismatch and 5 mV under inp on the inp-side bases of one pair, against the same run without it.

.. list-table::
   :header-rows: 1

   * - group
     - sigma, mV
     - schematic, eight-instance gm pairs, first cut's timing, mV
   * - every group
     - 5.47
     - 4.74 (30 samples)
   * - gm pair A
     - 3.87
     - 3.64
   * - gm pair B
     - 2.12
     - 2.03
   * - quads
     - 0.90
     - 2.71
   * - output followers and their tails
     - 3.63
     - 2.27
   * - reset switches
     - 0.58
     - 1.55
   * - gm resistors
     - 1.63
     - 0.66
   * - cap_cmim integration units
     - 0.10
     - 0.08
   * - everything else (delays, clock buffer, bias, reset driver, clamps)
     - 1.10
     - 0.21
   * - factor of pair A
     - 2.44
     - 2.48
   * - factor of pair B
     - 1.42
     - 1.44

The factors did not move with the timing work, although the gap at typ is now 2.7 ps, where the review's estimate expected about 1.5 and 0.5. Their cause on the extracted core was not traced. The followers now give as much as pair A, although eight 2.6 mV draws a side average to about 1.3 mV of differential Vbe. Their share was not traced further. A likely path is the mismatch of the followers' junction capacitance on the integration nodes, which turns the large common-mode swing of each window into a differential one. The next steps on the offset are these two causes.

Crossed corners
---------------

The hold and window benches were run once, outside the sign-off, at four crossings of the specification's ranges, with the extracted core and the trim to T_i = 20 ps. They were added as corners to a copy of the configuration under build/ and run with `signoff sim`.

.. list-table::
   :header-rows: 1

   * - crossing
     - hold, ps
     - droop, %FS
     - held gain
     - ti_min and ti_max, ps
   * - slow and cold at high supply (ss, wcs, 0 C, 2.625 V)
     - no operating point
     - no operating point
     - no operating point
     - no operating point
   * - fast and hot at low supply (ff, bcs, 85 C, 2.375 V)
     - 106.2
     - 0.86
     - 1.02
     - 7.46 and 43.6
   * - passives slow, transistors fast (ff, bcs HBT, wcs rsil and cap_cmim, 85 C, 2.5 V)
     - 34.5
     - 1.34
     - 0.81
     - 6.50 and 35.9
   * - passives fast, transistors slow (ss, wcs HBT, bcs rsil and cap_cmim, 0 C, 2.5 V)
     - 0.56
     - 38.5
     - 0.34
     - 8.14 and 41.8

The window range holds at every crossing that ran. At slow and cold with the high supply ngspice again found no operating point (transient op failed, timestep too small), so the delay latch's cure does not reach that crossing. With slow transistors against fast passives the reset fails as it does at the slow corners, because the node switches are slow while the quads' common-mode current is high, and with fast transistors against slow passives the settling residue leaves the band. None of these was mended. They stand as the pending key crossed_corners.

Behavioural model
-----------------

The model bench (`scripts/model_bench.py`, a command bench of `signoff/holdwin.toml`) fits the model's parameters at each corner from three runs of the channel on the extracted core, all trimmed to T_i = 20 ps. A staircase of thirteen input levels, one a period in an order where a level is not tied to the one before it, gives the gain, the cubic term and the residue of the previous held value by one least-squares fit, the droop over the 100 ps hold by a second, and the window shape. The window shape is the slope of the differential integration node voltage at each instant around the window, regressed on the input levels of all periods, so that the slope set by the input stays and the part that every level shares (the reset release, feedthrough) drops out. The noise is the noise bench's estimate from .noise, run again in the same folder. Two records of the channel at 6 GHz, one and a half times the sample rate, give the held-value gain that the model is compared with. Every held sample of such a tone has the sign of its period, so one record gives only one projection of the held phasor, and the second record is the first delayed by a quarter cycle.

The table gives the figures of `make model-parameters`, which runs the model bench at the five corners with `signoff sim`. The gains and the noise come from the extracted core, and gain_6g_model and sndr_5g_db from the model with those parameters.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - gain (staircase, V/V)
     - 1.062
     - 0.842
     - 0.541
     - 1.342
     - 1.053
   * - cubic (1/V^2)
     - 1.19
     - -0.44
     - 0.91
     - 2.51
     - 1.19
   * - residue
     - 0.0013
     - 0.155
     - 0.257
     - 0.0023
     - 0.0008
   * - window edge (ps)
     - 12.9
     - 15.5
     - 21.3
     - 11.9
     - 12.2
   * - held-value gain at 6 GHz, extracted core
     - 1.020
     - 0.917
     - 0.726
     - 1.243
     - 1.006
   * - held-value gain at 6 GHz, model
     - 0.992
     - 0.699
     - 0.394
     - 1.244
     - 0.986
   * - gain_6g_error_db
     - 0.24
     - 2.36
     - 5.31
     - 0.005
     - 0.17
   * - sndr_5g_db, model
     - 42.7
     - 43.4
     - 37.1
     - 37.8
     - 42.2

The first 6 GHz records started the second phase with a cosine, whose source sits at its peak when the operating point is found, so the coupling capacitors charged to that level and the pins carried about -0.14 V of offset for the whole record. The held samples then swung to nearly twice full scale on one side. The second record is now the first delayed by a quarter cycle, and both start at zero. The source parameter for that delay was first named delay, which ngspice's parameter parser does not accept, and it is now lag.

Model agreement at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

model_agreement is met at typ, fast_cold and fast_hot and missed at slow_cold (2.36 dB) and slow_hot (5.31 dB). At both slow corners the reset does not clear the integration nodes on the extracted core (see Open on the extracted core). The staircase then finds a residue of 0.155 and 0.257, and the model divides its 6 GHz gain by 1 + r, since the held values alternate in sign. The channel's own 6 GHz records hold far more than that. The incomplete reset depends on the pattern of the levels in a way that a linear memory does not describe. Three descriptions were fitted to the same staircase runs of `make model-parameters`, and each was checked by the alternating gain g / (1 + r) that it predicts, against the 6 GHz gain of the channel divided by the window's response at 6 GHz (0.95 at slow_cold and 0.94 at slow_hot) and by the cubic term's compression at the pins' amplitude.

.. list-table::
   :header-rows: 1

   * - memory in the fit
     - slow_cold, predicted gain factor
     - slow_hot, predicted gain factor
     - rms fit residual, slow_cold and slow_hot, mV
   * - residue of the previous held value (the model as built)
     - 0.73
     - 0.43
     - 1.1 and 1.0
   * - residues of the two previous held values
     - 0.75
     - 0.44
     - 0.43 and 0.88
   * - the previous input in place of the previous held value
     - 0.69
     - 0.38
     - 2.7 and 4.0
   * - needed by the channel's 6 GHz records
     - 0.96
     - 0.79
     -

None of them comes near. The two alternating records also show that the channel does not clear the nodes in the same way for a sign change every period as for the staircase. The cure is in the circuit, with the reset gate's load that stands open under droop and hold. model_agreement stays in `signoff/pending` with its best figures, 2.36 dB at slow_cold and 5.31 dB at slow_hot.

Planted fault of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

A slip in a block that the model bench simulates moves the fitted parameters, but not model_agreement, because the model is fitted again from the same circuit. The fault therefore runs an own command, `make model-check`, which runs the model bench's fit at typ and holds each fitted parameter to its range over the five corners in `model/parameters`, widened by a tenth of the span on each side. The first slip tried was one cap_cmim unit a node left out of the drawn array. It raised the fitted gain at typ only from 1.062 to 1.192, inside the range of 0.54 to 1.34, because the three units are only about a third of each node's capacitance. The rest is the reset switches, the quad collectors, the follower bases and the clamp. The planted fault was then the degeneration resistors drawn 10.3 um long in place of 20.3 um. With the degeneration at 24.4 um in the compact core, the same one-digit slip to 14.4 um moved the fitted gain at typ only to 1.10 and the cubic term to 1.98, inside their ranges over the corners (0.62 to 1.11 and 0.59 to 1.90, each widened by a tenth of its span), so the planted fault is now the resistors drawn 4.4 um long, a dropped digit.

Held-value gain against frequency at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The datasheet's plot of the held-value gain at every corner, from the bandwidth bench of the sign-off run, shows that at slow_cold and slow_hot the gain does not follow the window's sinc. It swings from about +5 dB at 4.75 GHz to about -5 dB at 10.25 GHz at slow_hot, and from +3 to -3.7 dB at slow_cold. Each frequency of that bench is a record of eight held samples after two settling periods, and with the reset not clearing the nodes every held sample carries part of the ones before it, so the fitted amplitude depends on how the tone falls against the sample rate. The bandwidth row reads 9.02 and 9.06 GHz there, the first -1 dB crossing of that curve, and is met by the bench's definition, but the figure does not describe a window response at those corners. It follows the reset, like hold, droop and model_agreement.

Power bench left out of the sign-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sign-off run with the power bench did not run it, because signoff runs a bench only for the rows that use its figures, and no row used them. The datasheet generator then stopped on the missing log. The project's row power_blocks now holds the sum of the five blocks to the specification's 100 mW at typ, which makes the bench run there.

Compact core
------------

These notes keep the work on the compact core: the period at slow_hot on the core's schematic with the wiring budgets of the drawn core, the redrawn core, and the rows on its extraction.

Wiring budgets on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the core was redrawn, its schematic was simulated with the wiring budgets added as capacitors to ground, in a scratch configuration outside the project that listed the core as a schematic: 20 fF on x_p and x_n, 25 fF on the reset gate, 8 fF on each output and each trk net inside the core, 10 fF on ia and ib, and 8 to 10 fF on the gm emitters, the inputs, pg and the driver tail. The cap_cmim units were 5.8 um. These runs are experiments for the plan, not figures of the sign-off. The hold bench gave, with the channel's timing figures taken from the same runs:

.. list-table::
   :header-rows: 1

   * - corner
     - hold, ps
     - droop, %FS
     - held gain
     - gap, ps
     - quad B back on after quad A off, ps
     - reset gate at 90 % to quad B on, ps
   * - typ
     - 110.5
     - 0.32
     - 0.98
     - 2.4 to 2.9
     - 133.5
     - -20.5
   * - slow_cold
     - 111.2
     - 0.11
     - 0.89
     - 2.1 to 2.6
     - 133.3
     - -18.0
   * - slow_hot
     - 42.2
     - 0.24
     - 0.69
     - 4.4 to 4.9
     - 131.0
     - -14.9
   * - fast_cold
     - 112.2
     - 0.19
     - 1.24
     - 3.0 to 3.2
     - 131.6
     - -28.2
   * - fast_hot
     - 109.0
     - 0.37
     - 0.99
     - 2.2 to 2.6
     - 132.3
     - -23.1

With the budgets the reset clears the nodes at every corner, and only the hold at slow_hot is missed. There the output still moves by 1.9 to 2.2 mV between 20 and 80 ps after quad A off against a band of 2.07 mV, and the hold ends on that settling in every other period. With every budget halved the hold at slow_hot was 105.0 ps and with no wiring at all 104.0 ps, and the movement stayed at 1.9 to 2.0 mV in both runs, so the settling at slow_hot is set by the circuit, not by the wiring.

Settling at slow_hot
~~~~~~~~~~~~~~~~~~~~

During the window both integration nodes fall by about 0.2 V in common mode, because quad A carries pair A's whole current into them. The followers must slew their 108 fF loads at about 1 mA, about half of their tail current, so their base-emitter voltage falls and recovers after quad A turns off. Their recovery depends on each side's current, and the difference between the sides is a share of the held value that decays over some tens of picoseconds. At slow_hot x itself moves 0.7 mV after the held instant and the outputs 1.9 mV. Each cure was tried on the schematic with the budgets:

.. list-table::
   :header-rows: 1

   * - change
     - movement 20 to 80 ps after quad A off, mV
     - hold at slow_hot, ps
     - cost
   * - none
     - 2.15
     - 42.2
     -
   * - follower tails one third higher
     - 1.90
     - 105.7
     - 1.6 mW, over the power limit
   * - follower tails two thirds higher
     - 1.79
     - 105.7
     - about 3 mW, over the power limit
   * - npn13G2 followers
     - 1.57
     - 104.8
     - about 1.6 V collector to emitter with the nodes clamped, over the 1.5 V limit
   * - delay output stages at 1.3 times their current
     - 2.01
     - 106.0
     - about 1 mW, over the power limit
   * - tail transistors of 1 um emitters under the followers
     - 2.98
     - 9.5
     -

The hold passes in these runs only while the movement stays just under the band, and none of them brings it to half of the band. The followers need about twice their current, which the power limit does not leave while the reset driver takes 12 mA. A weaker reset driver does not fit either: a tail of 10.4 mA with a clamp resistor of 9.5 um left the nodes unreset at slow_hot (held gain 0.51), and a rst_p sink of 0.9 mA instead of 1.2 mA did the same (held gain 0.31).

Gm linearity at fast_cold
~~~~~~~~~~~~~~~~~~~~~~~~~

With the budgets the sfdr bench gave 42.0 dBc at slow_cold and 37.7 dBc at fast_cold. The third harmonic sets both. It moved with the degeneration (35.5 dBc with 16.2 um, 39.5 dBc with 24.4 um) and not with the node capacitance (37.7 dBc with 6.5 um units, a third less swing on x), so the gm pairs set it, not the nodes or the quads. The plan's estimate of -44 dBc for the gm pairs is 6 dB optimistic at fast_cold, and its remedy for the noise at slow_hot, about 20 % less degeneration, would take sfdr to about 35.5 dBc. The degeneration is now 24.4 um (170 ohm), which gave 39.5 dBc at fast_cold and lowered the held gain by about 8 % (0.64 at slow_hot, 1.16 at fast_cold). The noise estimate at slow_hot on the schematic with the budgets is then 823 uVrms.

Gap on the schematic
~~~~~~~~~~~~~~~~~~~~

With the budgets the gap ran from 2.1 ps (slow_cold) to 4.9 ps (slow_hot). A rst_n sink of 31 um instead of 32.5 um moved the release earlier by about 0.6 ps. Delay preamplifier loads of 620 ohm instead of 560 ohm turn both quads off about 1 ps later and cost no current, and with them and the new degeneration the gap ran from 3.2 ps (slow_cold and fast_hot) to 6.3 ps (slow_hot). The loads were kept and the sink was left as it was. On the same runs the window bench gave 7.2 to 31.4 ps at slow_hot and 7.9 to 32.9 ps at slow_cold, and the channel bench at typ gave 46.9 dB, 99.55 mW, 1.40 V on the npn13G2 devices, 1.88 V on the npn13G2v devices and a steady quad forward bias of 0.12 V (0.16 V at fast_cold).

Quad B's return and the reset's lead
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The timing table asks for quad B back on at least 140 ps after quad A off, with the reset gate fully on (90 % of its swing) before it. With the budgets quad B returns 131 to 134 ps after quad A off, and the gate reaches 90 % of its swing 14 to 29 ps after quad B's return. The gate takes about 30 ps from its threshold to 90 %, because the driver pair's inputs move slowly once they have crossed: rst_p falls on its 1.2 mA sink into the large diffusion charge of the npn13G2v driver. Each attempt below was run on the schematic with the budgets, at slow_hot unless named.

.. list-table::
   :header-rows: 1

   * - attempt
     - result
   * - a 196 ohm rsil under the bottom clamp of a_p in the delay core, which lowers that node's floor and delays only the turn-on edge
     - quad B back on 138 ps after quad A off (from 131), the lead -10.8 ps; 132 to 138 ps and -10.8 to -29.0 ps over the corners, the gap 1 to 2 ps smaller
   * - the same with 560 ohm
     - delay_b's core no longer finished its swing within the half period and skipped edges
   * - a built-in offset ahead of the latch, the preamplifier's p_p load 123 ohm larger
     - delay_a skipped edges at slow_hot; the offset moves an edge by the offset over the core's slope, which is 10.5 mV/ps in delay_b and 5.8 mV/ps in delay_a, so T_i and the window range move with it
   * - an offset that grows with the core current, the preamplifier sensing a_n through 504 ohm that carries the load current
     - quad B turned off 29 ps earlier, delay_a skipped edges
   * - the e_n follower sink in the delay input weaker, which slows the falling input of the turn-on edge
     - with 7 % less current the first window after the start lost its quad A edge; with 14 % quad B returned 152 ps after quad A off but the trim found no T_i of 20 ps; with 30 % the periods fell out of order and with 49 % delay_b stopped switching
   * - the clock buffer's duty offset from 44 to 60 um
     - delay_a skipped edges at slow_hot, as with 27 um in the first cut
   * - a faster reset drive, 4 ohm under the rst_n follower and a 1.7 mA rst_p sink
     - lead -5.7 ps, but the reset turned on 16 ps earlier (hold 91.9 ps, droop 4.07 %FS) and the gap fell to -0.5 ps; -19.0 ps at fast_cold

None of them closes the lead. Every change that lengthens the quads' off phase shortens the time in which delay_a's core must finish its swing, and at slow_hot with the itune of the trim's lowest step (20 uA) that core already uses almost the whole half period. The lead needs both a quad B return about 15 to 30 ps later and a gate that falls in about 15 ps, that is a delay core with a faster input and a reset driver with stronger input followers, which the power limit does not leave. The reset_lead row stays in `signoff/pending` with its figures.

Compact layout
~~~~~~~~~~~~~~

The core is drawn along the signal without a router. The gm pairs stand in two rows that face one shared set of base and emitter lines, the lower row flipped and both pairs interleaved A B B A, with the resistors at the outer ends. The quads stand in one row above them, with the trk lines across on mirrored pairs. The x lines run over the quads, and the cap_cmim row above them holds the across switch on the axis, the node switches beside it and the units in common centroid between end dummies. x rises near the axis to a line shared by two facing follower rows, and the follower tails sit above them. The reset driver and its bias mirror stand at the right, with the driver pair's collectors on the node switches' gate line, so that the gate is one straight Metal4 line. The supplies rise on Metal5 between the sixth and seventh columns of each half. The core is 181.0 by 101.5 um (18,369 um2).

The extracted wiring misses most budgets, because the devices on each net carry more than its budget before any wire is drawn. An extraction with every line, stub and riser removed, together with single-device extractions, gave these floors: about 29 fF on x (1.35 fF in each follower, 9.05 fF in MRP, 3.5 fF in MRA, 1.16 fF in each cap_cmim unit), about 40 fF on the gate (16.1 fF inside the QSA cell, 9.9 fF of it to rst_n, and 7.4 fF in each node switch), about 10.3 fF on each output, and 446 fF in the whole core.

.. list-table::
   :header-rows: 1

   * - net or figure
     - first drawn core, fF
     - budget, fF
     - compact core, fF
   * - x_p, x_n
     - 77, 85
     - 20 each, equal within 1
     - 46.23, 46.21
   * - largest trk coupling difference to x_p and x_n
     - 2.54
     - 0.2
     - 0.016
   * - gate
     - 94.6
     - 25
     - 50.3
   * - outp, outn
     - 36.3, 38.9
     - 8 each
     - 16.29, 16.29
   * - trka_p, trka_n, trkb_p, trkb_n
     - 14.8 to 22.7
     - 8 each
     - 10.69, 13.59, 8.13, 11.11
   * - ia_p, ia_n, ib_p, ib_n
     - 26.8 to 28.9
     - 10 each
     - 25.59, 25.03, 22.75, 23.25
   * - whole core
     - 1165
     - 350
     - 795.7

The core bench's held gain on the extraction is 0.88 times the schematic's at every corner, against 0.77 for the first drawn core. These attempts failed or were undone on the way:

- A gnd line between x_p and x_n with a vcc line beside x_p only left x_p and x_n 2.0 fF apart. Shield lines did not help. The balance came back when the switches' sources and wells took vcc over the capacitor row, the outer quads' vcc moved to the ends of the x_p line, and the cap_cmim plates were grounded straight onto the gnd risers.
- Line pitches of 2.2 to 3.2 um around x and trk lowered neither net, because the longer stubs took back what the sidewalls gave. Pitches of 0.65 and 1.0 um raised trka_n to 33 and 21 fF. The pitch is 1.6 um.
- The upper follower row brought down on Metal3 raised x_p from 47.2 to 47.9 fF, since Metal3 passes over the devices' own Metal1 and Metal2, and Metal5 for both rows gave 48.8 fF. The lower row rises on Metal3 and the upper one comes down on Metal5.
- With full contacts along their fingers, the node switch MRP alone put 20 fF of drain to source Metal1 coupling on x. The reset switches are drawn with contacts over 40 % of each finger (30 % in MU and MNT), at an estimated 3 ohm more in each node switch, which the capacitance-only extraction does not see. Contacts over 20 % of a 5 um finger let the drain and source straps overlap, and the script refuses such a setting.
- Node switches of sixteen fingers widened the capacitor row into the supply risers and shorted x_n. The risers are now placed from the column positions.
- Long resistors drawn as series segments pass LVS, but each segment adds two heads of resistance in the kit's model, and the extracted values read 10 to 21 % high. Every resistor is drawn in one piece except RDROP, in two, which reads 0.6 % high.
- Via squares centred off the 5 nm grid came out 0.195 um wide, Magic wrote them without a cut, and the RREF and RDROP heads were open in LVS. Every square is centred on the grid.
- npn cells overlapping by 0.4 um shorted pads to the risers. The cells abut with no gap.
- A separate gate line in the driver with a riser from the switches gave 52.0 fF on the gate. The driver pair on the switches' gate line gave 51.0 fF, and the switches' gate pads over their drain pads 50.3 fF.
- Base and emitter pads of the npn13G2 devices 0.65 um apart coupled trk to ia by about 0.9 fF a quad. At 1.4 um trka_n fell from 16.3 to 13.6 fF and ia_p from 28.7 to 25.6 fF.

Reset drive on the compact core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The channel on the compact core's extraction, before the changes below, met hold and droop at typ, slow_cold, fast_cold and fast_hot (hold 111.8 to 113.1 ps) but not at slow_hot (hold 6.3 ps, droop 1.06 %FS, held gain 0.42 against about 0.61 with the nodes reset). The gap ran from 6.4 ps (slow_cold) to 9.9 ps (slow_hot), because the heavier trk nets turn the quads off later than on the schematic with the budgets. At slow_hot the gate needed about 80 ps to fall, the driver began to let it rise again about 5 ps after it reached its clamp, and the nodes, pulled to about vcc - 0.66 V by the quads' return, were not cleared. Runs on a copy of the extraction at slow_hot:

.. list-table::
   :header-rows: 1

   * - change
     - held gain
     - hold, ps
     - gap, ps
   * - delay preamplifier loads of 560 ohm (from 620)
     - 0.44
     - 6.7
     - 7.8 to 8.3
   * - loads of 500 ohm
     - 0.45
     - 7.0
     - 6.4 to 6.8
   * - loads of 500 ohm, rst_p sink 1.5 mA (from 1.2)
     - 0.59
     - 14.2
     - 4.6 to 5.0
   * - loads of 500 ohm, rst_p sink 1.95 mA
     - 0.61
     - 16.0
     - 3.6 to 3.9
   * - loads of 500 ohm, rst_p sink 1.5 mA, 4 ohm under the rst_n follower
     - 0.61
     - 17.5
     - 2.1 to 2.4
   * - loads of 620 ohm, rst_p sink 1.5 mA, rst_n sink 1.9 mA (from 2.4)
     - 0.61
     - 17.4
     - 4.3 to 4.6

A rst_p sink of 1.5 mA brings the reset back at slow_hot, and the rst_n sink at 1.9 mA pays for it (99.14 mW at typ against 99.53 mW). The hold at slow_hot then ends on the followers' settling alone (see Settling at slow_hot). With the 620 ohm loads the gap ran from 2.1 ps at slow_cold, where the weaker rst_n sink releases latest, to 4.8 ps at fast_hot. Loads of 700 ohm gave 3.4 to 3.8 ps at slow_cold, 6.1 to 6.5 ps at slow_hot and 5.9 to 6.4 ps at fast_hot, and loads of 660 ohm with a 2.1 mA rst_n sink 4.1 to 4.5 ps and 6.9 to 7.3 ps. The loads are 700 ohm.

In the first sign-off run with these values the channel and window benches found no operating point at fast_cold, in the iref reference diode as in finding C4. The same operating point converged with the rst_n sink at 32.5 um, with the delay loads at 620 or 690 ohm, with an iref bleed of 0.5 Mohm, and with the rst_n sink at 39 um instead of 40 um, but not with more gmin and source steps. The sink is 39 um (about 2.0 mA), with which the no-clock operating point converged at every corner at both supply ends and the channel and window benches ran at fast_cold. The stronger sink releases the reset a little earlier, and the sign-off run of `.ci/run` then read a gap of 7.06 ps at slow_hot. The delay loads are therefore 670 ohm, with which the channel bench gave a gap of 3.84 to 6.45 ps over the corners and sfdr 38.19 dBc at fast_cold. In the same run one of the 30 mismatch samples of offset_drawn found no operating point in the same iref diode. The convergence of this reference remains sensitive to unrelated values, and a stronger iref bleed (0.5 Mohm, which converged at fast_cold) was not adopted in this step because it lowers every bias current by about 2 % and the sfdr row at fast_cold has 0.2 dB of margin.

Margin against the output load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hold bench was run on a copy of the compact core's extraction with 10 fF more on each output, at the slow corners. At slow_hot the hold fell from 16.6 to 10.7 ps and the droop rose from 0.23 to 0.41 %FS, the settling after the window growing from 2.12 to 2.43 mV. At slow_cold the hold stayed at 111.8 ps with 0.31 %FS of droop. The slow_hot hold has no margin against the load, since it is already missed (see Settling at slow_hot).

Held-value gain against frequency on the compact core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the compact core the held-value gain no longer swings at the slow corners, since the reset clears the nodes at every corner. It rises slowly with frequency instead. In the first sign-off run of the compact core (rst_n sink of 40 um, 700 ohm delay loads), at typ it was 0.18 dB above its 0.75 GHz value at 6.25 GHz and still within 1 dB at 14.75 GHz, where the window's sinc and its edges alone would lose more than 1 dB. The bandwidth bench, which ended at 14.75 GHz, then found no crossing at typ, fast_cold and fast_hot, and the sweep now runs to 18.75 GHz. In the same run at slow_hot the first window after the parked start lost its quad A edge at one frequency, which stopped the script, so a leading window without quad A is now taken as one of the settling periods.

The compact core couples each gm pair's emitters to each other and to the other side's base through its shared base and emitter lines: 22.4 fF from ea_p to ea_n and 23.1 fF from ea_p to inn, against 8.6 and 9.0 fF in the first drawn core. Capacitance across the degeneration lifts the transconductance at high frequency, and the degeneration is now 20 % larger, which lowers the frequency of that zero. This is the likely cause of the rise. It was not confirmed by a run with those capacitors removed.

Model agreement on the compact core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the nodes cleared, the staircase of the model bench finds a residue under 0.3 % at every corner, and the misses of the first drawn core at the slow corners shrank from 2.36 and 5.31 dB to 0.75 and 1.03 dB in the fit of `make model-parameters`. The row is now also missed at typ (0.65 dB) and fast_hot (0.60 dB), where it was met on the first drawn core, and met only at fast_cold (0.29 dB). In each case the channel's held-value gain at 6 GHz lies 1 to 5 % above its low-frequency gain, while the model's, which weights the input by the window alone, lies 4 to 7 % below it. The model has no term for a transconductance that rises with frequency (see Held-value gain against frequency on the compact core). Fitting such a term from the 6 GHz records would make the comparison circular, so it needs a block simulation of its own, for example the gm's transfer on the extracted core at several frequencies. That was not built in this step, and model_agreement stays in `signoff/pending` with these figures.

Rows on the compact core
~~~~~~~~~~~~~~~~~~~~~~~~

In the sign-off run of `.ci/run` on a fresh clone of commit 37ab03c, the extracted compact core met function, bandwidth, sfdr, droop, the window rows, power, vce, reset_switch, gap, vce_hv and power_blocks at every corner where they are judged. The hold is met at every corner but slow_hot (16.5 ps there, 107.5 to 112.1 ps elsewhere), and droop at every corner (0.11 to 0.33 %FS). Against the first drawn core, sfdr at slow_cold rose from 33.0 to 43.2 dBc and at fast_cold from 36.7 to 38.2 dBc, the noise estimate at slow_hot fell from 1239 to 869 uVrms, and offset_drawn fell from 6.70 to 5.73 mV. The README and the datasheet give every figure of that run.
