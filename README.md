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

Every figure below comes from the schematic (leaf cells netlisted by xschem, with estimated wire loads), in the sign-off run `signoff run signoff/holdwin.toml` that `.ci/run` makes on a fresh clone, with itune trimmed to T_i = 20 ps in each bench. The window plot above is drawn from the bandwidth bench of that run at typ. The point at 7.75 GHz (M = 31, aliased to 0.25 GHz) stands out because about 2 % of the previous sample is left after the reset.

| row | limit | result | state |
|---|---|---|---|
| function_typ | SNDR at least 30 dB at typ | 44.0 dB | met |
| function | at least 30 dB at every corner | 40.8 dB (fast_cold) to 45.0 dB | met |
| bandwidth | at least 6 GHz | 7.69 GHz (slow_hot) to 11.5 GHz | met on the schematic; the extracted core is not built |
| sfdr | at least 38 dBc | 38.7 dBc (fast_cold) to 43.3 dBc; no operating point at slow_cold and fast_hot | open |
| noise | at most 700 uVrms, an estimate from .noise | 388 to 623 uVrms (slow_hot) | met |
| droop | at most 1 %FS | 0.48 to 10.8 %FS (slow_hot) | open |
| hold | at least 100 ps | 20.5 ps (slow_hot) to 129 ps | open |
| offset | sigma at most 5 mV | 7.74 mV, 30 fixed-seed samples at typ | open |
| window_short | at most 15 ps | 5.9 to 7.2 ps at itune = 50 uA | met |
| window_long | at least 30 ps | 35.0 to 44.1 ps at itune = 15 uA | met |
| power | at most 100 mW at typ | 91.8 mW | met |
| vce | at most 1.5 V | 1.45 V | met |
| reset_switch | at most 1.3 V | 1.29 V (fast_cold) | met |
| model_agreement | at most 0.5 dB | no model yet | open |
| bandwidth_stretch | at least 9 GHz (stretch) | 7.69 GHz at slow_hot | missed, gates nothing |

Figures per corner printed by the benches:

| figure | unit | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| channel.function_sndr_db | dB | 44.01 | 43.57 | 44.95 | 40.8 | 44.09 |
| channel.power_mw | mW | 91.75 | 81.83 | 81.37 | 103 | 102.3 |
| channel.vce_max_v | V | 1.397 | 1.409 | 1.401 | 1.451 | 1.434 |
| channel.vce_max_hv_v | V | 1.857 | 1.92 | 1.836 | 1.841 | 1.889 |
| channel.mos_vmax_v | V | 1.073 | 1.088 | 1.098 | 1.287 | 1.18 |
| channel.gap_ps | ps | -0.2029 | -0.4251 | 4.593 | -4.589 | -1.017 |
| channel.ti_ps | ps | 19.73 | 19.81 | 18.67 | 19.9 | 19.17 |
| channel.gain |  | 0.8192 | 0.7373 | 0.5489 | 1.059 | 0.8308 |
| bandwidth.bw_1db_ghz | GHz | 10.86 | 9.382 | 7.694 | 11.53 | 11.17 |
| bandwidth.t_edge_ps | ps | 9.262 | 12.06 | 17.26 | 4.307 | 7.741 |
| sfdr.sfdr_dbc | dBc | 41.7 | no run | 43.26 | 38.69 | no run |
| noise.noise_uvrms | uVrms | 470.3 | 479.1 | 622.8 | 388.2 | 500.8 |
| hold.hold_ps | ps | 122.8 | 129.4 | 20.47 | 120.8 | 117.7 |
| hold.droop_pct | %FS | 2.433 | 4.467 | 10.77 | 0.4828 | 1.454 |
| window.ti_min_ps | ps | 6.626 | 7.166 | 6.621 | 6.034 | 5.925 |
| window.ti_max_ps | ps | 44.13 | 40.02 | 35.76 | 35.03 | 41.59 |

The channel bench also prints gap_ps and the npn13G2v voltage, which the project bounds to 3 to 7 ps and 2.0 V. The sign-off tool's goals see only row figures, so both stand in `signoff/pending` with a reason starting 'tool:', and the table above is the check that stands in.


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
| `make mc` | the offset bench with its 30 fixed-seed mismatch samples |
| `make test` | the tests of the measurement and layout scripts |
| `make netlist` | xschem netlists of the leaf cells, and the core's netlist over gm, switch and integrator, in build/netlist |
| `make gds` | the drawn core, build/gds/core.gds, from `layout/core.tcl` |
| `make layout` | the drawn core, its picture, then `signoff run signoff/core.toml` (DRC, LVS, extraction and the core bench) |
| `make model`, `make datasheet`, `make linearity-long` | not built yet; each stands as its own key in `signoff/pending` |

CI runs `.ci/run`: it installs the Python packages, runs `make test`, makes the netlists and the drawn core, runs `signoff run` on each configuration in `signoff/` (holdwin.toml and core.toml) and prints `signoff/pending`. CI_WALL_TIME
