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

The drawn core is 276 by 316 um. The gm input devices (eight separate instances a side in each pair) sit in common centroid with pairs A and B interleaved, the cap_cmim units sit in one row with dummies at both ends, and x_p and x_n, ia and ib run as mirrored pairs on their own spines. The picture is drawn by `scripts/plot_layout.py` from the GDS that `make layout` writes.

## What changed from the published design

| item | thesis | Holdwin | reason |
|---|---|---|---|
| window | about 10 ps | 20 ps, tunable from 15 to 30 ps | the quad edges on SG13G2 at 2.5 V are too slow for a clean 10 ps window, and 20 ps still gives more than 6 GHz |
| supply | -4.8 V | 2.5 V | system supply; the stack is cut to tail resistors, gm pair, quad and integration node |
| stack | cascoded stages | no npn13G2 above 1.5 V collector-emitter | the BVceo of npn13G2 is 1.4 V minimum; npn13G2v (2.2 V) takes the places that need more |
| subtractor | separate amplifier | current-mode, by crossing quad B | saves a stage and its headroom |
| reset | switched diode pair | sg13_lv PMOS with an npn13G2v driver and a clamped gate swing | fixed reset level and no diode recovery |

## Ports

| port | kind | description |
|---|---|---|
| inp, inn | analog in | 300 mVpp differential full scale, 50 ohm rsil to vcmi on each side, ac-coupled by the user |
| clkp, clkn | clock in | 4 GHz, 500 mVpp differential from 50 ohm per side, ac-coupled by the user |
| itune | current in | window tuning, 15 to 50 uA into the pin |
| iref | current in | 100 uA bias reference into the pin |
| outp, outn | analog out | held output, each side loaded by 100 fF |
| vcc, gnd | supply | 2.375 to 2.625 V, 0 to 85 C |

## Results

Every figure below comes from the sign-off run `signoff run signoff/holdwin.toml` that `.ci/run` makes on a fresh clone. Every bench simulates the extracted core (gm, switch and integrator as drawn, capacitance only) with clkbuf, delay and bias as schematics, and trims itune to T_i = 20 ps. The margin is the distance to the limit at the worst corner, negative where the row is missed. The noise figure is an estimate from .noise. The window plot at the top is drawn by `scripts/plot_window_response.py` from the bandwidth bench of that run at typ. The held-value gain follows the product of the window's sinc and the edge's sinc, with the 1 dB point at 11.3 GHz.

| row | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | worst margin | state |
|---|---|---|---|---|---|---|---|---|
| function_typ | at least 30 dB | 43.9 |  |  |  |  | 13.9 dB at typ | met |
| function | at least 30 dB | 43.9 | 42.3 | 33.9 | 39.3 | 43.5 | 3.91 dB at slow_hot | met |
| bandwidth | at least 6 GHz | 11.3 | 9.02 | 9.06 | 11.9 | 11.5 | 3.02 GHz at slow_cold | met |
| sfdr | at least 38 dBc | 40.5 | 33 | 38.9 | 36.7 | 40.4 | -5.04 dBc at slow_cold | missed |
| noise | at most 700 uVrms | 504 | 642 | 1239 | 430 | 554 | -539 uVrms at slow_hot | missed |
| droop | at most 1 %FS | 0.808 | 1.74 | 3.8 | 0.311 | 0.57 | -2.8 %FS at slow_hot | missed |
| hold | at least 100 ps | 107 | 14.3 | 2.11 | 112 | 109 | -97.9 ps at slow_hot | missed |
| window_short | at most 15 ps | 7.54 | 8.11 | 7.46 | 6.91 | 6.78 | 6.89 ps at slow_cold | met |
| window_long | at least 30 ps | 41.1 | 33.6 | 32 | 49 | 41 | 2.05 ps at slow_hot | met |
| power | at most 100 mW | 99.5 |  |  |  |  | 0.466 mW at typ | met |
| vce | at most 1.5 V | 1.4 | 1.41 | 1.4 | 1.43 | 1.43 | 0.0693 V at fast_cold | met |
| reset_switch | at most 1.3 V | 1.08 | 1.04 | 1.03 | 1.21 | 1.2 | 0.0898 V at fast_cold | met |
| gap | 3 to 7 ps | 2.68 | 1.76 | 4.76 | 4.34 | 3.4 | -1.24 ps at slow_cold | missed |
| vce_hv | at most 2.0 V | 1.87 | 1.92 | 1.82 | 1.88 | 1.9 | 0.0828 V at slow_cold | met |
| bandwidth_stretch | at least 9 GHz | 11.3 | 9.02 | 9.06 | 11.9 | 11.5 | 0.0239 GHz at slow_cold | met, stretch, gates nothing |

| row | result |
|---|---|
| offset (sigma at most 5 mV) | 16.2 mV over the 30 fixed-seed samples at typ, extracted core; pending with a 'tool:' reason, since the extracted netlist merges the separately drawn bipolar devices and so draws their mismatch once for each merged device |
| offset_drawn (sigma at most 5 mV), the project's row that stands in | 6.70 mV over the same 30 samples, extracted core with its merged bipolar devices split into the drawn ones; missed |
| model_agreement (at most 0.5 dB) | no model yet; pending |

The binding rows sfdr, noise, droop, hold and offset, and the project's rows gap and offset_drawn, are missed on the extracted core and stand in `signoff/pending` with their best figures. In the schematic runs of the timing work, which the design notes record, hold, droop and gap were met at every corner (hold 105 to 112 ps, droop 0.16 to 0.41 %FS, gap 4.0 to 6.5 ps). The drawn core adds about 75 fF to each integration node and about 95 fF to the reset gate. At the slow corners the reset then no longer clears the integration nodes before the quads turn back on, and the later release pulls the gap under 3 ps at typ and slow_cold. The attempts on each row are in the design notes.

The core configuration `signoff/core.toml` ends SIGNOFF PASS in the same CI run: zero DRC errors in the kit's deck, an LVS match, capacitance extraction, and its own row on the core alone, the held-value gain with the window and reset driven from bench sources (limits 0.45 to 1.5). Its planted fault, ib_p and ib_n swapped at quad B's emitters, is caught by LVS.

| corner | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| core.gain, extracted core | 0.970 | 0.866 | 0.733 | 1.254 | 1.010 |

## Setting up and running

The project needs the tools of this machine kind on PATH: ngspice 45, xschem, Magic, Netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy, scipy, matplotlib and the klayout module, and `signoff`, the sign-off tool of the project. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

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
| `make layout` | the drawn core, its picture, then `signoff run signoff/core.toml` (DRC, LVS, extraction and the core bench) |
| `make model`, `make datasheet`, `make linearity-long` | not built yet; each stands as its own key in `signoff/pending` |

CI runs `.ci/run`: it installs the Python packages, runs `make test`, makes the netlists and the drawn core, runs `signoff run` on each configuration in `signoff/` (holdwin.toml and core.toml) and prints `signoff/pending`. The run of `.ci/run` on a fresh clone that the results above come from took 917 s of wall time on 8 cores. It ended SIGNOFF PASS for the core configuration, and for holdwin.toml every failed row stands in `signoff/pending`, with both planted faults caught.
