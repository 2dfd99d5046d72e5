Design notes
============

These notes keep each design failure met while the first cut of Holdwin was built, with its cause and the fix. The figures come from schematic runs at the corner named.

Output followers in high injection
----------------------------------

The first output followers were npn13G2v with a 1 um emitter. At 2 mA such a device runs in high injection with a current gain near 9, and its base current of 230 uA discharged the integration nodes by 36 mV over the hold at typ. The followers now use two 2.5 um emitters (Nx 2, El 2.5), whose current gain is near 600 at the same current, and the tails were cut to 1.2 mA.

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

The reset path (clock buffer, follower, driver) is shorter than the quad B path (clock buffer, delay_b), so the reset was released 14 ps before quad B turned off at typ and 19 to 25 ps before at the slow corners. The common-mode ramp of 4 mA over that gap then pulled the integration nodes under the saturation limit of the quads. Resistors in series with the driver bases delayed the release but delayed the turn-on edge too, which shortened the reset. The fix kept is an asymmetric pair of follower sinks in the clock buffer: the rst_n sink carries 1 mA instead of 1.85 mA, so only the falling edge that releases the reset is slowed. The gap at typ moved from 14 ps to 7 ps. The spread over corners remains, because delay_b slows by about 25 ps from fast_cold to slow_hot while the reset path slows by about 10 ps.

Post scripts ran in the wrong folder
------------------------------------

The sign-off tool starts a bench's post script in the project's root, not in the run folder, so the scripts found no raw file. The scripts now take the run folder from SIGNOFF_DIR.

Reset gate clamp
----------------

The reset driver now pulls the gate down at its full tail current until a diode-connected npn13G2 (QCL, with 16 ohm in series) clamps it a Vbe plus about 0.1 V under vcc. The gate no longer settles exponentially through the load resistor, which only keeps it defined. The swing is 1.0 to 1.1 V over corners, so the PMOS stay under 1.3 V. With the tail taken as vcc/2 across an rsil replica the tail current still followed 1/rsil: about 12 mA, needed at the slow corners, became about 14 mA at fast_cold, where the larger base charge of the pair released the reset late and a follower tail reached 1.52 V. Now that the clamp sets the swing, the tail is a constant 12 mA mirrored from vbn, the release-assist PMOS has its gate clamped a Vbe under vcc as well, and the follower tails are npn13G2v.

Bias references without a feedback loop
---------------------------------------

The iref and itune references were beta-helper loops. At fast_hot and slow_cold ngspice could not find their operating point (gmin and source stepping failed in the reference transistor), which voids the whole run. Each reference is now two diode-connected npn13G2 over the 4.0 kohm rsil, followed by an npn13G2v emitter follower, so no loop is left. Two further measures were needed. The benches model the system's reference currents with 10 Mohm of output resistance, and self-heating is switched off in the four reference diodes, which dissipate 80 uW each and warm by about 1 K. With either left out, the operating point still failed at fast_hot.

Window range of the delay cell
------------------------------

In the assembled channel T_i against itune peaked near 24 ps at 15 to 20 uA and fell again below that, so the 30 ps end of the range could not be reached. At low tail current the core did not finish its swing within the 110 ps clock phase before the window edge. The input followers' sinks now carry 0.26 mA, their speed-up capacitors are 3 um squares, and a fixed 15 uA source into one core output makes the swing finish before the measured edge. T_i now falls steadily from about 36 to 42 ps at 15 uA to about 7 to 9 ps at 50 uA over corners.

Trim of the window
------------------

The trim steps itune through three levels in one short run and fits T_i = a / itune + b. Taken one period per level, the fit missed 20 ps by up to 5 ps at slow_hot: the first window after the parked start is early, and at low current the delay core carries some state from one period to the next. The levels now last two periods, the first window is not used, and the fitted itune is checked in a steady run whose T_i moves the fitted line before the final itune is set. The trimmed T_i now lands within about 1 ps of 20 ps. The trim costs 2.7 ns of simulated time, which is more than a fifth of the hold, offset and channel benches.

Hold ends before the droop is measured
--------------------------------------

The droop definition compares the output 10 ps and 110 ps after quad A turns off. The held output settles about 20 ps after quad A turns off, because the window edge lasts about 9 ps and the followers follow, and the reset turns on about 95 to 100 ps after quad A turns off. Both ends of the measurement therefore fall on moving output. In the sign-off run the droop row reads from 0.48 %FS (fast_cold) to 10.8 %FS (slow_hot), 2.4 %FS at typ, although at typ the output moves by under 0.1 % between 30 and 90 ps after quad A turns off. At slow_hot the output is still settling 10 ps after quad A turns off, leaves the 15 mV band at 20 ps, and the hold row reads 20 ps there. Both rows stay open. The fix is a faster quad A turn-off edge and a reset that turns on later, which the reset driver's slow fall does not allow yet.

Itune reference follower
------------------------

With the beta-helper loop replaced by diodes and a follower, the itune follower ran at about 130 uA while the diodes carried 15 to 50 uA, so vtune sat up to 40 mV low at the bottom of the range and delay_a stopped switching at fast_cold with 15 uA. The follower now runs at 30 uA from a 27 kohm pull-down, which matches the diodes within a factor of two over the range. Its output resistance then rose to about 0.9 kohm, and with the 600 fF decoupling of the first cut vtune took about 0.5 ns to settle, so the trim staircase read nearly flat windows and fitted a negative itune. The decoupling is now 54 fF.

Planted fault and the operating point
-------------------------------------

The first planted fault grounded the gate of the across-pair reset switch and was aimed at the reset_switch row. In the faulted copy the operating point failed at fast_hot, so the row gave an error rather than a failure and the fault did not count as caught. The fault now lengthens the degeneration resistor of gm pair A tenfold and is aimed at the noise row, whose bench needs no transient operating point; the input-referred noise at typ then rises from 470 to 769 uVrms.

The transient operating point still fails for some trimmed itune values at slow_cold and fast_hot, with ngspice naming the first iref reference diode. Replacing the bias loops, modelling the reference sources with an output resistance and switching self-heating off in the reference diodes made it rarer, but did not remove it. The sfdr runs at slow_cold and fast_hot are void for this reason.
