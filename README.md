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
and its plots. The summary below is from the clean-clone CI run of commit 7ab7d27
(2026-12-24), which ended SIGNOFF PASS for both configurations. The band-pass stages are the
extracted layout (Magic, capacitance only) in every channel bench, the other blocks are
schematics with estimated wire loads, and noise is schematic `.noise`.

| row | limit | result | status |
|---|---|---|---|
| gain_500hz | 58 to 62 dB | 59.71 (ff_hot) to 61.06 dB; 60.60 dB at tt | met |
| gain_30hz, gain_2khz | within 3 dB | -1.35 dB (ff_hot, 30 Hz) at worst | met |
| noise | at most 5 uV | 2.25 to 2.64 uV (3 uV stretch met too) | met |
| offset_drop | at most 5% | 1.09% at worst (ff_hot, +10 mV) | met |
| gain_spread | at most 2% | 0.54% over 30 samples at tt (f_low 0.84%) | met |
| thd | at most 1% | 0.44% at worst | met |
| power | at most 1.0 mW | 0.535 mW at tt | met |
| record, record_tt | 58 to 62 dB | 59.59 to 60.92 dB; 60.43 dB at tt (sequencer in d_cosim) | met |
| stability_bp, stability_cm | at least 45 deg | 82.2 and 50.5 deg at worst | met |
| startup | at most 100 us | 60.5 to 60.9 us | met |
| model_gain | at most 0.5 dB | 0.045 dB at worst (ss_cold) | met |
| logic_bench, logic_reset | 0 | 0 and 0 | met |
| flow_setup, flow_hold, flow_violations | slack at least 0, no violation | 47.72 ns, 0.100 ns, 0 | met |
| bp_linear_1vpp (drawn stage) | at most 1% | 0.24 to 0.47% | met |

Project rows (settle recovery 2 ms, supply rejection at least 57.8 dB at 100 Hz and 69.6 dB at
1 kHz, tuning, the model's midband gain) are met at every corner. The offset tolerance's stretch
rows have no ss_cold value in that run, because one operating point of its grid fell back to a
transient op. `signoff/pending`, which CI prints, holds no item. The crossings of the ranges were
run outside CI, before the power-up input short went in, and are recorded in `doc/corners.rst`.
With an electrode offset the channel needs one `request` about 1 s after reset (datasheet
section 7).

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
