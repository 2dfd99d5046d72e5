$generated

# Holdwin

Short-time-integration integrate-and-hold sampler, 4 GS/s, IHP SG13G2

$provenance

## Description

Holdwin is one 4 GS/s channel of the front end of a time-interleaved ADC. It samples by short-time integration (STI): the input is turned into a current, the current is integrated on a capacitor during a window of T_i = 20 ps, and the integrated charge is held for the quantizer before the capacitor is reset. It carries the differential-delay architecture of the thesis "Ultrabroadband Sampling Circuits in SiGe BiCMOS Technology for Time Interleaved Analog-to-Digital Converters" (chapter 5) to IHP SG13G2 and a 2.5 V supply.

An emitter-degenerated npn13G2 transconductor (gm) of two identical pairs, A and B, turns the differential input into two currents. Two identical npn13G2 current-switch quads steer them into a pair of cap_cmim integration nodes. Quad B is crossed and quad A is straight, so while both conduct their currents cancel. Quad B turns off first and the integration nodes then see quad A alone, until quad A turns off T_i later. The window is therefore the difference of two turn-off edges of identical quads driven by identical delay cells, and itune sets it through the tail current of delay_a. The held charge is read by npn13G2v emitter followers and is then cleared by sg13_lv PMOS reset switches with an npn13G2v driver.

The held value is the input averaged over the window w(t). A rectangular window of width T_i gives the response sinc(pi f T_i), and the finite edges of the real window multiply it by sinc(pi f t_edge).

Each 250 ps period has three phases. The window integrates the input, the held value is available to the quantizer for at least 100 ps, and the reset then clears both integration nodes. The reset is released a few picoseconds before quad B turns off again. The held value is taken $held_delay_ps ps after quad A turns off, and this settling allowance is the same at every corner.

### Block diagram

$block_diagram

The core (gm, switch and integrator) is drawn as one cell, and every transistor-level figure of this datasheet comes from its extracted layout with capacitance only. The clock buffer (clkbuf), the two delay cells and the bias cell are simulated as schematics.

### Pins

| pin | direction | description |
|---|---|---|
| inp | analog input | positive input, 50 ohm rsil termination to vcmi, ac-coupled by the user |
| inn | analog input | negative input, 50 ohm rsil termination to vcmi, ac-coupled by the user |
| clkp | clock input | positive clock, a 4 GHz square wave of at least 500 mVpp differential at the pins, from 50 ohm on each side, with 20-80 % edges of at most 20 ps, ac-coupled by the user |
| clkn | clock input | negative clock, a 4 GHz square wave of at least 500 mVpp differential at the pins, from 50 ohm on each side, with 20-80 % edges of at most 20 ps, ac-coupled by the user |
| itune | current input | window tuning current into the pin |
| iref | current input | bias reference current into the pin |
| outp | analog output | positive held output |
| outn | analog output | negative held output |
| vcc | supply | positive supply |
| gnd | supply | ground |

### Operating conditions

| parameter | condition |
|---|---|
| supply vcc | 2.375 to 2.625 V |
| temperature | 0 to 85 C |
| sample rate | 4 GS/s, a period of 250 ps |
| clock | 4 GHz square wave of at least 500 mVpp differential at the pins, from 50 ohm on each side, with 20-80 % edges of at most 20 ps |
| coupling | 10 pF on clkp and clkn and 1 nF on inp and inn, as characterized. The pins must follow their bias while vcc rises. |
| input full scale | 300 mVpp differential (0.15 V peak) |
| itune | 15 to 50 uA into the pin |
| iref | 100 uA into the pin |
| output load | 100 fF on each of outp and outn |
| window T_i | 20 ps for every binding row, set with itune |

A sine clock, slower edges or a smaller swing shorten the longest window, which then falls short of 30 ps at the slow corners, and with a sine clock T_i = 20 ps was not reached at typ.

While a pin pair is held below its bias with vcc up, as with large coupling capacitors that are still charging, npn13G2 devices of the clock buffer and the transconductor stand above 1.5 V collector-emitter, and an sg13_lv device of the integrator above 1.3 V.

## Changes from the published design

The design of the thesis "Ultrabroadband Sampling Circuits in SiGe BiCMOS Technology for Time Interleaved Analog-to-Digital Converters" (chapter 5) runs from -4.8 V with an integration window of about 10 ps. Holdwin keeps its differential-delay window and changes the items below.

$changes_table

$vce_sentence

## Electrical characteristics

The sign-off simulates every bench at the corners below, each with the kit's corners of MOS devices, resistors, capacitors and bipolar devices.

$corner_table

$summary

$electrical_table

The margin is the distance to the limit at the worst corner, and it is negative where the row is missed. A corner in bold misses the limit.

$electrical_notes

$definitions_table

### Core alone

The core configuration judges the drawn core by itself. It bounds the held-value gain with the window and the reset driven from bench sources, the extracted wiring capacitance of the nets that matter most, and the area of the drawing.

$core_table

$core_checks

## Integration window

The window is set by itune through the tail current of delay_a. The table gives T_i against itune at every corner, from the window sweep of the sign-off run.

$sweep_table

$figure_window_tuning

$window_table

## Power

$power_text

$power_table

## Behavioural model

$model_text

$model_table

$agreement_text

$agreement_table

## Linearity of long records

$linearity_text

$linearity_table

$linearity_notes

## Characteristic plots

$plots
