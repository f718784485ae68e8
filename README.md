# Twin-filter electrode channel

Recording channel for an in-vitro microelectrode array. It amplifies extracellular spikes of 50 to
500 uV by 60 dB over 30 Hz to 2 kHz and places them on a shared column line through an analog
multiplexer switch. It is a port of the NEURO64 channel (chapter "Low noise multichannel IC for
recording neuronal signals using microelectrode array", sections 4.3 to 4.5) onto IHP SG13G2
`sg13_hv` devices, from one 3.0 to 3.6 V supply over 0 to 70 C. Every figure is untrimmed.

## 1 Block diagram

```
electrode      +------+   Cc   +------+   Cc   +------+   Cc   +------+   Cc   +------+   +------+
 inp  ------>  |  PA  |---||---| SFCS |---||---| BP1  |---||---| BP2  |---||---|  OA  |-->| CSW  |--> out
 inn  ------>  +------+        +------+        +------+        +------+        +------+   +------+  5 pF
 vcm             ipre          isf ics       ilf ihf ifiltr (shared)           iout       sel (vddl)
                                  |               |               |               |
 settle (vddl) --> SD --clamp/clampb--------------+---------------+---------------+
```

| block | file | circuit |
|---|---|---|
| PA | `cells/preamp.spice` | rhigh-degenerated PMOS pair, rhigh load with no DC, common-mode loop at 1.15 V; drawn in `layout/preamp.py` |
| SFCS | `cells/sfcs.spice` | AC coupling on antiparallel pseudo-resistor diodes into a degenerated NMOS common-source stage, folded through a cascoded PMOS mirror onto RL2 on vss; drawn in `layout/sfcs.py` |
| BP | `cells/bandpass.spice` | Miller band-pass stage: Clf multiplied by an NMOS-input amplifier, pseudo-resistors whose gates follow the signal through NMOS followers in isolated p-wells; drawn in `layout/bandpass.py` |
| OA | `cells/outamp.spice` | AC-coupled follower and replica, degenerated PMOS pair with common-mode loop, output follower |
| CSW | `cells/colsw.spice` | HV transmission gate onto the column and a level shifter from the 1.2 V select |
| SD | `cells/settledrv.spice` | level shifter from the 1.2 V `settle` (and, in a second instance, `inshort`) to the switch gates |
| channel | `cells/channel.spice` | the blocks, with estimated wire loads on the outputs of the blocks not yet drawn |

While `settle` is asserted, switches hold every coupling node at its bias and both Miller inputs
of each band-pass stage at the follower output, and short RK, so the channel recovers within
milliseconds from power-up or an electrode-offset step. The column sequencer holds it for one
frame after reset and for a 12-frame pulse (600 us) on request. From reset until 17 slots before
that first release it also asserts `inshort`, which joins the two inputs, so the input pair's gate
charge at power-up is shared by both electrodes, and holds the preamplifier's common-mode
integrator near its rest.

## 2 Results

The datasheet (`doc/datasheet.rst`) gives every row at every corner, with the run that made it,
and its plots. The summary below is from the clean-clone CI run of ae62c9b (2026-12-24), in which the
preamplifier, the follower and CS stage and both band-pass stages are their extracted layouts
(Magic, capacitance only, fingers of each device joined) in every channel bench, and the output
amplifier, column switch and settle drivers are schematics with estimated wire loads.

| row | limit | result | status |
|---|---|---|---|
| gain_500hz | 58 to 62 dB | 59.74 (ff_hot) to 61.11 dB; 60.64 dB at tt | met |
| gain_30hz, gain_2khz | within 3 dB | -1.34 dB (ff_hot, 30 Hz) at worst | met |
| noise | at most 5 uV | 2.26 to 2.64 uV (3 uV stretch met too) | met |
| offset_drop | at most 5% | 1.11% at worst (ff_hot, +10 mV) | met |
| gain_spread | at most 2% | 0.64% over 30 samples at tt (f_low 1.03%) | met |
| thd | at most 1% | 0.44% at worst | met |
| power | at most 1.0 mW | 0.533 mW at tt | met |
| record, record_tt | 58 to 62 dB | 59.62 to 60.96 dB; 60.48 dB at tt, one run a corner | met |
| stability_bp, stability_cm | at least 45 deg | 81.9 and 46.8 deg at worst | met |
| startup | at most 100 us | 60.7 to 62.0 us with the frame strobe (`hold`) started at the reset release; a later first strobe delays start-up by the same time and can miss the row (datasheet section 7) | met |
| model_gain | at most 0.5 dB | 0.068 dB at worst (ss_cold) | met |
| logic_bench, logic_reset | 0 | 0 and 0 | met |
| flow_setup, flow_hold, flow_violations | slack at least 0, no violation | 47.72 ns, 0.100 ns, 0 | met |
| pa_noise (drawn preamplifier alone) | at most 5 uV | 2.05 to 2.48 uV | met |
| sfcs_thd (drawn follower and CS stage alone) | at most 1% | 0.11 to 0.14% | met |
| bp_linear_1vpp (drawn band-pass stage alone) | at most 1% | 0.24 to 0.47% | met |

The drawn blocks are listed below with their sizes (layout note).

| block | size | area | critical node, extracted |
|---|---|---|---|
| preamplifier | 124.6 x 1011.7 um | 126,100 um2 | inp 42.9 fF, inn 44.2 fF to anything but their own well (at most 50 fF) |
| follower and CS stage | 99.3 x 313.6 um | 31,121 um2 | gate 0.049 fF to clamp (at most 10 fF) |
| band-pass stage (two a channel) | 104.2 x 845.5 um | 88,131 um2 | x 287.6 fF, y 219.7 fF |

Project rows (settle recovery 0 ms at the bench's 0.25 ms resolution, supply rejection at least
57.9 dB at 100 Hz and 69.9 dB at 1 kHz, tuning, the model's midband gain) are met at every
corner, and the offset tolerance reads 14.4 to 15.4 mV for either sign at every corner.
`signoff/pending`, which CI prints, lists the output amplifier and the column switch, which are
not drawn yet, the preamplifier's resistors, which are drawn from two rhigh units where the
layout plan asks for one, and the start-up row, which is missed at the crossing ss_hivdd_cold.
The crossings of the ranges were run outside CI, before the power-up input short went in and
before any block but the band-pass stage was drawn, and are recorded in the corners note
("Corners and crossings"). With an electrode offset the channel needs one `request` about 1 s
after reset (datasheet section 7).

## 3 Use

The tools below must be on the machine. `signoff` is the project's sign-off command and is not
part of this repository; its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| tool | use |
|---|---|
| `signoff` | runs the benches at the corners and judges the locked limits |
| ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` | simulation |
| KLayout with the kit's PCells | draws the preamplifier, the follower and CS stage and the band-pass stage |
| Icarus Verilog | the sequencer's benches, and its run that drives the record bench |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys and OpenROAD | the sequencer's flow |
| OpenVAF | compiles the Verilog-A model |
| Python 3 with numpy, scipy, pytest and matplotlib (`requirements.txt`, installed into `.venv`) | measurements, fits, plots and their tests |

Run the tests and the whole sign-off of each drawn block and of the channel (this is the command
that CI runs):

    make test

The other targets are listed below.

| target | does |
|---|---|
| `make bench BENCH=record CORNER=tt` | one bench at one corner |
| `make layout`, `make plot` | draws every block in `layout/` and plots it |
| `make logic`, `make flow` | the sequencer's Icarus benches and its stock flow |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI |
| `make records` | the long records on the model fitted at tt, outside CI |
| `make bench BENCH=powerup` | coupling-node errors 20 ms after a cold start, no row |

The datasheet's tables and plots are made from the spec folder of one `signoff run` by
`doc/tables.py` and `doc/plots.py`.

## 4 Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file, and `channel.spice` |
| `rtl/` | the column sequencer and its Icarus benches |
| `flow/` | the sequencer's flow script, settings and constraints |
| `model/` | the Verilog-A model, its fits, its bench and the long records |
| `benches/` | ngspice decks, the electrode model, the bias references and the shared fixture |
| `measure/` | measurements called by the benches |
| `tests/` | tests of the measurements and fits (`cases/`) and the planted faults (`faults/`) |
| `signoff/` | the configurations of the channel and of each drawn block, the locked limits copies and the pending list |
| `layout/` | one klayout.db script a drawn block, and the plot script |
| `doc/` | datasheet, design review, design notes, changes from the original, the layout and corners notes |
