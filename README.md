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
                                                  npn13G2v followers
```

| cell | kind | file |
|---|---|---|
| clkbuf | xschem schematic | cells/clkbuf.sch |
| delay (twice) | xschem schematic | cells/delay.sch |
| switch | xschem schematic | cells/switch.sch |
| gm | xschem schematic | cells/gm.sch |
| integrator | xschem schematic | cells/integrator.sch |
| bias | xschem schematic | cells/bias.sch |
| holdwin | SPICE subcircuit | cells/holdwin.spice |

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

RESULTS_TABLE

## Setting up and running

The project needs the tools of this machine kind on PATH: ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy, scipy and matplotlib, and `signoff`, the sign-off tool of the project. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine these two commands do all the set-up. The first runs the whole channel at typical and draws the window response, the second installs the Python packages and passes the tests:

```
make typ
python3 -m pip install numpy scipy matplotlib pytest && make test
```

| target | what it does |
|---|---|
| `make typ` | channel and bandwidth benches at typ through `signoff sim`, then `doc/window_response.png` |
| `make corners` | every bench at every corner; `CORNER=slow TEMP=85` narrows it |
| `make mc` | the offset bench with its 30 fixed-seed mismatch samples |
| `make test` | the tests of the measurement scripts |
| `make netlist` | xschem netlists of the leaf cells in build/netlist |
| `make layout`, `make model`, `make datasheet`, `make linearity-long` | not built yet; each stands as its own key in `signoff/pending` |

CI runs `.ci/run`: it installs the Python packages, runs `make test`, netlists the cells, runs `signoff run signoff/holdwin.toml` whole and prints `signoff/pending`. CI_TIME
