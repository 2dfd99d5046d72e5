# Holdwin

Holdwin is a short-time-integration (STI) integrate-and-hold sampler on IHP SG13G2. It is one 4 GS/s channel of the front end of a time-interleaved ADC, and it carries the differential-delay architecture of the thesis "Ultrabroadband Sampling Circuits in SiGe BiCMOS Technology for Time Interleaved Analog-to-Digital Converters" (chapter 5) to a 2.5 V supply. An emitter-degenerated transconductor turns the input into a current. Two identical npn13G2 current-switch quads steer that current into a pair of cap_cmim integration nodes, and the window T_i is the difference of their two turn-off edges: quad B (crossed) turns off first, quad A (straight) T_i later. The held charge is read by emitter followers for at least 100 ps and is then cleared by sg13_lv PMOS reset switches.

The held value is the input averaged over the window, so the response is sinc(pi f T_i), and the finite edges of the window multiply it by sinc(pi f t_edge).

![Window response at typ](doc/window_response.png)

## Block diagram

```
            clkp/clkn (4 GHz, ac-coupled)
                 |
            [clkbuf] -- rst_p/rst_n --------------------------------+
              |   |     (duty skew, follower level shift)           |
       [delay_b] [delay_a] <-- vtune <-- [bias] <-- iref, itune      |
       trkb_p/n   trka_p/n                 | vbn vcmi vquad          v
inp/inn -> [gm] --ia/ib--> [switch] --x_p/x_n--> [integrator] --> outp/outn
 50 ohm    two degenerated   quad A straight      cap_cmim, PMOS      100 fF each
 to vcmi   pairs             quad B crossed       reset and driver,
           |<------------------ core, drawn as one cell ----------------->|
```

| cell | kind | file |
|---|---|---|
| clkbuf | xschem schematic | cells/clkbuf.sch |
| delay (twice) | xschem schematic | cells/delay.sch |
| gm | xschem schematic, drawn in core | cells/gm.sch |
| switch | xschem schematic, drawn in core | cells/switch.sch |
| integrator | xschem schematic, drawn in core | cells/integrator.sch |
| bias | xschem schematic | cells/bias.sch |
| core | SPICE subcircuit over gm, switch and integrator, drawn by one Magic script | cells/core.spice, layout/core.tcl |
| holdwin | SPICE subcircuit, the channel | cells/holdwin.spice |

The core brings its integration nodes x_p and x_n and the reset gate out as ports, so that the benches can reach them under one name on the schematic and on the extraction.

![Drawn core](doc/core_layout.png)

The drawn core is 181.0 by 101.5 um and mirror-symmetric about a vertical axis. It is laid out along the signal: the gm pairs at the bottom (eight separate instances a side in each pair, pairs A and B interleaved in common centroid), the quads above them, the cap_cmim units in one row with dummies at both ends and the node switches beside them, and the followers over the nodes. The reset driver stands at the right, on the switches' gate line. Every wire runs between the devices it joins. The picture is drawn by `scripts/plot_layout.py` from the GDS that `make layout` writes.

## What changed from the published design

| item | thesis | Holdwin | reason |
|---|---|---|---|
| window | about 10 ps | 20 ps, tunable from 15 to 30 ps | the quad edges on SG13G2 at 2.5 V are too slow for a clean 10 ps window, and 20 ps still gives more than 6 GHz |
| supply | -4.8 V | 2.5 V | system supply; the stack is cut to tail resistors, gm pair, quad and integration node |
| stack | cascoded stages | no npn13G2 above 1.5 V collector-emitter with the clock and input pins at their bias | the BVceo of npn13G2 is 1.4 V minimum; npn13G2v (2.2 V) takes the places that need more |
| subtractor | separate amplifier | current-mode, by crossing quad B | saves a stage and its headroom |
| reset | switched diode pair | sg13_lv PMOS with an npn13G2v driver and a clamped gate swing | fixed reset level and no diode recovery |

## Ports

| port | kind | description |
|---|---|---|
| inp, inn | analog in | 300 mVpp differential full scale, 50 ohm rsil to vcmi on each side, ac-coupled by the user through 1 nF on each pin, as characterized |
| clkp, clkn | clock in | 4 GHz square wave of at least 500 mVpp differential at the pins, from 50 ohm on each side, with 20-80 % edges of at most 20 ps, ac-coupled by the user through 10 pF on each pin, as characterized |
| itune | current in | window tuning, 15 to 50 uA into the pin |
| iref | current in | 100 uA bias reference into the pin |
| outp, outn | analog out | held output, each side loaded by 100 fF |
| vcc, gnd | supply | 2.375 to 2.625 V, 0 to 85 C |

A sine clock, slower edges or a smaller swing shorten the longest window, which then falls short of 30 ps at the slow corners, and with a sine clock T_i = 20 ps was not reached at typ.

The pins must follow their bias while vcc rises. While a pin pair is held below its bias with vcc up, as with large coupling capacitors that are still charging, npn13G2 devices of the clock buffer and the transconductor stand above 1.5 V collector-emitter, and an sg13_lv device of the integrator above 1.3 V.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row at every corner with its source, the window against itune and supply, power by block, the model's parameters and the long linearity records, with their plots. It is generated by `make datasheet` from the last `signoff run` of both configurations and names the runs. Every figure below comes from the sign-off run `signoff run signoff/holdwin.toml` that `.ci/run` makes on a fresh clone. Every bench simulates the extracted core (gm, switch and integrator as drawn, capacitance only) with clkbuf, delay and bias as schematics, and trims itune to T_i = 20 ps. The margin is the distance to the limit at the worst corner, negative where the row is missed. The noise figure is an estimate from .noise. The window plot at the top is drawn by `scripts/plot_window_response.py` from the bandwidth bench of that run at typ. At typ the held-value gain rises to about 0.2 dB above its low-frequency value between 5 and 8 GHz, where the window's sinc and the edge's sinc together would lose 0.2 to 0.5 dB, and stays within 1 dB up to 15.4 GHz, most likely because the transconductance rises with frequency (design notes, Held-value gain against frequency on the compact core).

| row | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | worst margin | state |
|---|---|---|---|---|---|---|---|---|
| function_typ | at least 30 dB | 45.8 |  |  |  |  | 15.8 dB at typ | met |
| function | at least 30 dB | 45.8 | 46.8 | 48.9 | 41.4 | 45.4 | 11.4 dB at fast_cold | met |
| bandwidth | at least 6 GHz | 15.4 | 14.0 | 12.6 | 15.9 | 16.2 | 6.62 GHz at slow_hot | met |
| sfdr | at least 38 dBc | 42.0 | 43.2 | 45.4 | 38.2 | 41.6 | 0.192 dBc at fast_cold | met |
| noise | at most 700 uVrms | 608 | 608 | 869 | 480 | 653 | -169 uVrms at slow_hot | missed, open |
| droop | at most 1 %FS | 0.140 | 0.268 | 0.313 | 0.112 | 0.329 | 0.671 %FS at fast_hot | met |
| hold | at least 100 ps | 110 | 112 | 16.5 | 112 | 107 | -83.5 ps at slow_hot | missed, open |
| offset | sigma at most 5 mV | 13.8 |  |  |  |  | -8.81 mV at typ | missed, open |
| window_short | at most 15 ps | 7.58 | 8.22 | 7.57 | 6.93 | 6.83 | 6.78 ps at slow_cold | met |
| window_long | at least 30 ps | 40.7 | 32.8 | 30.7 | 54.5 | 41.4 | 0.711 ps at slow_hot | met |
| power | at most 100 mW | 99.2 |  |  |  |  | 0.773 mW at typ | met |
| vce | at most 1.5 V | 1.40 | 1.42 | 1.39 | 1.43 | 1.43 | 0.0692 V at fast_cold | met |
| reset_switch | at most 1.3 V | 1.08 | 1.04 | 1.04 | 1.21 | 1.20 | 0.0916 V at fast_cold | met |
| model_agreement | at most 0.5 dB | 0.650 | 0.747 | 1.03 | 0.289 | 0.599 | -0.534 dB at slow_hot | missed, open |
| bandwidth_stretch | at least 9 GHz | 15.4 | 14.0 | 12.6 | 15.9 | 16.2 | 3.62 GHz at slow_hot | reached, stretch, gates nothing |
| sndr_model | at least 40 dB | 42.6 | 43.0 | 41.0 | 39.6 | 42.1 | -0.383 dB at fast_cold | not reached, stretch, gates nothing |
| gap | 3 to 7 ps | 5.77 | 3.84 | 6.45 | 5.64 | 6.26 | 0.549 ps at slow_hot | met |
| reset_lead | at least 0 ps | -17.9 | -15.3 | -10.4 | -30.2 | -22.6 | -30.2 ps at fast_cold | missed, open |
| vce_hv | at most 2 V | 1.87 | 1.93 | 1.83 | 1.87 | 1.89 | 0.0748 V at slow_cold | met |
| power_blocks | at most 100 mW | 98.7 |  |  |  |  | 1.34 mW at typ | met |
| offset_drawn | sigma at most 5 mV | 5.73 |  |  |  |  | -0.734 mV at typ | missed, open |

| row | result |
|---|---|
| offset (sigma at most 5 mV) | 13.8 mV over the 30 fixed-seed samples at typ, extracted core; pending with a 'tool:' reason, since the extracted netlist merges the separately drawn bipolar devices and so draws their mismatch once for each merged device |
| offset_drawn (sigma at most 5 mV), the project's row that stands in | 5.73 mV over the same 30 samples, extracted core with its merged bipolar devices split into the drawn ones; missed |

The binding rows hold, noise, offset and model_agreement, and the project's rows reset_lead and offset_drawn, are missed on the extracted core and stand in `signoff/pending` with their best figures. The hold is missed only at slow_hot, where the output still moves by about 2.1 mV after the held instant against a band of 1.83 mV. The followers slew their loads at about half their tail current during the window, and on the schematic their settling there stays at about the band even with no wiring at all, so the cure needs about twice the follower current, which the power limit does not leave. The noise estimate misses at slow_hot with a held gain of 0.61 there, since the degeneration was raised by a fifth to bring the gm pairs' third harmonic within the sfdr row at fast_cold. model_agreement misses at every corner but fast_cold, because the channel's held-value gain rises slightly with frequency and the model has no term for it. The reset gate reaches 90 % of its swing after quad B turns back on at every corner, and seven ways of lengthening the quads' off phase or sharpening the reset drive failed. The attempts on each row are in the design notes.

The bandwidth bench ends the band where the held-value gain first leaves plus or minus 1 dB of its value at 0.75 GHz, in either direction. It takes a frequency every 0.5 GHz up to 6.25 GHz, 3.75 and 4.25 GHz among them, with sixteen held samples wherever the tone aliases near zero, and sparser points up to 18.75 GHz.

The core configuration `signoff/core.toml` ends SIGNOFF OPEN in the same CI run: zero DRC errors in the kit's deck, an LVS match, capacitance extraction, its own row on the core alone, held_gain, the held-value gain with the window and reset driven from bench sources (limits 0.45 to 1.5), and the area of the core. Its planted fault, ib_p and ib_n swapped at quad B's emitters, is caught by LVS. The reset drive of the held_gain bench was read from the clock buffer before its rst_p and rst_n sinks were changed for the compact core, so that row checks the core alone and no longer follows the channel's reset timing exactly.

| corner | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| held_gain.gain, extracted core | 0.819 | 0.728 | 0.599 | 1.064 | 0.854 |

The core configuration also holds the wiring budgets of the core. The wiring bench (`scripts/wiring.py`) reads the capacitors of the extracted core and sums, for each net, every capacitor that touches it, to ground and coupling alike. The whole core's wiring counts each capacitor once and equals the extraction's own total. The drawn core meets the area and the two balance rows and misses the others, because the devices on each of those nets carry more than its budget before any wire is drawn (design notes, Compact layout). The missed rows stand in `signoff/pending`.

| figure | budget | drawn core |
|---|---|---|
| wiring of x_p and of x_n | at most 20 fF each, equal within 1 fF | 46.23 and 46.21 fF, 0.026 fF apart |
| coupling of each of trka_p, trka_n, trkb_p and trkb_n to x_p, against its coupling to x_n | equal within 0.2 fF | at most 0.016 fF apart |
| wiring of gate | at most 25 fF | 50.30 fF |
| wiring of outp and of outn | at most 8 fF each | 16.29 fF each |
| wiring of trka_p, trka_n, trkb_p and trkb_n | at most 8 fF each | 10.69, 13.59, 8.13 and 11.11 fF |
| wiring of ia_p, ia_n, ib_p and ib_n | at most 10 fF each | 25.59, 25.03, 22.75 and 23.25 fF |
| wiring of the whole core | at most 350 fF | 795.7 fF |
| area of the core | at most 25000 um2 | 18369 um2 |

## Behavioural model

`model/holdwin.sv` is a real-number SystemVerilog model of the channel for the system simulation of the interleaved ADC. Each period starts on the rising edge of its sample clock. The held value of period n is

y_n = gain (u_n - cubic c_n) + residue y_(n-1) + offset_v + gain noise_v g_n,

where u_n and c_n are the input and its cube weighted by the window w(t) of that period and divided by the window's sum, and g_n is a seeded standard normal draw. The window shape is a table taken from the transistors, so the loss of its finite edges is in the model. The value handed to the quantizer decide_ps after the end of the window table moves by (droop y_n + droop_offset_v) decide_ps / hold_ps.

The parameters of each corner are in `model/parameters/CORNER.params`, one `name value` pair a line. They are generated by the model bench of `signoff/holdwin.toml` on the extracted core and copied there by `make model-parameters`, and they must not be edited by hand. The model reads its file at the start of the run and stops with an error on an unknown, missing, repeated or garbled entry.

`model/harness.sv` drives the model with a fine-grained input and writes one held value a period (`make model-binary` builds it as `build/model/Vholdwin_harness`, and `scripts/model_run.py` runs it from Python).

| plusarg | default | meaning |
|---|---|---|
| +parameters=PATH | required | parameter file |
| +out=PATH | required | output file, one line `index value` a period |
| +periods=N | required | periods written |
| +skip=N | 0 | periods run before the first one written |
| +step_fs=N | 500 | input step in fs, at most 500, dividing the period |
| +dc=V, +freq1=HZ, +amplitude1=V, +phase1=DEG, +freq2, +amplitude2, +phase2 | 0 | input at the pins, differential, a constant and up to two sines |
| +seed=N | 1 | noise seed |
| +noise=0 or 1 | 1 | noise off or on |
| +decide_ps=PS | 0 | decision instant after the end of the window table |

The model's distortion is its cubic term alone, so it leaves out the higher orders of the transistors. Its transconductance has no frequency dependence, while the channel's held-value gain rises slightly with frequency, which sets its error at 6 GHz (see Results).

## Setting up and running

The project needs the tools of this machine kind on PATH: ngspice 45, xschem, Magic, Netgen, KLayout and Verilator 5, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy, scipy, matplotlib and the klayout module, and `signoff`, the sign-off tool of the project. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine these two commands do all the set-up. The first runs the whole channel at typical and draws the window response, the second installs the Python packages and passes the tests:

```
make typ
python3 -m pip install numpy scipy matplotlib pytest klayout && make test
```

| target | what it does |
|---|---|
| `make typ` | channel and bandwidth benches at typ on the extracted core through `signoff sim`, then `doc/window_response.png` from that run |
| `make corners` | every bench at every corner; `CORNER=slow TEMP=85` narrows it |
| `make mc` | the offset benches offset and offset_drawn with their 30 fixed-seed mismatch samples |
| `make offset-contributors` | after `make mc`, each device group's share of the offset and the factors of the gm pairs, from ten of its samples |
| `make test` | the tests of the measurement and layout scripts |
| `make netlist` | xschem netlists of the leaf cells, and the core's netlist over gm, switch and integrator, in build/netlist |
| `make gds` | the drawn core, build/gds/core.gds, from `layout/core.tcl` |
| `make layout` | the drawn core, its picture, then `signoff run signoff/core.toml` (DRC, LVS, extraction, the held_gain bench and the wiring and area budgets) |
| `make model` | builds the real-number model `model/holdwin.sv` under Verilator and runs it with the typ parameters on a full-scale tone near 5 GHz, 8192 held samples, printing SNDR and SFDR |
| `make model-parameters` | the model bench's fit at every corner through `signoff sim`, copied to `model/parameters/CORNER.params` |
| `make model-check` | the model bench's fit at typ, held to the range of each fitted parameter over the corners in `model/parameters` |
| `make linearity-long` | the model's fit at every corner, then long records on the model, `doc/linearity_long.csv` and `doc/linearity_long.png` |
| `make datasheet` | `doc/datasheet.md` and its plots, from the last `signoff run` of both configurations and the long linearity record |

CI runs `.ci/run`: it installs the Python packages, runs `make test`, makes the netlists, the drawn core and the model, runs `signoff run` on each configuration in `signoff/` (holdwin.toml and core.toml) and prints `signoff/pending`. The run of `.ci/run` on a fresh clone that the results above come from took 2138 s of wall time on 8 cores, on commit 4788b61. It ended SIGNOFF OPEN for both configurations, with every failed row in `signoff/pending`, and every planted fault was caught: quad B's emitters swapped by LVS, a low-voltage follower device by the vce row, and degeneration resistors drawn 4.4 um long by `make model-check`, which finds the fitted gain (1.76) and cubic term (7.43) at typ outside their ranges over corners. The datasheet and the window plot were generated from the results of that run, on that commit.
