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
| PA | `cells/preamp.spice` | rhigh-degenerated PMOS pair, rhigh load with no DC, common-mode loop at 1.15 V |
| SFCS | `cells/sfcs.spice` | AC coupling on antiparallel pseudo-resistor diodes into a degenerated NMOS common-source stage, folded through a cascoded PMOS mirror onto RL2 on vss |
| BP | `cells/bandpass.spice` | Miller band-pass stage: Clf multiplied by an NMOS-input amplifier, pseudo-resistors whose gates follow the signal through NMOS followers in isolated p-wells; drawn in `layout/bandpass.py` |
| OA | `cells/outamp.spice` | AC-coupled follower and replica, degenerated PMOS pair with common-mode loop, output follower |
| CSW | `cells/colsw.spice` | HV transmission gate onto the column and a level shifter from the 1.2 V select |
| SD | `cells/settledrv.spice` | level shifter from the 1.2 V `settle` to the clamp lines of the settle switches |
| channel | `cells/channel.spice` | the blocks with estimated wire loads between the schematic blocks |

While `settle` is asserted, switches hold every coupling node at its bias and both Miller inputs
of each band-pass stage at the follower output, and short RK, so the channel recovers within
milliseconds from power-up or an electrode-offset step. The sequencer is to hold it for 12 frames
(600 us) after reset and for a 12-frame pulse on request.

## 2 Results

The table below gives each row of the specification, and the project's own rows, from one run
of `.ci/run` on a clean clone of commit efb9f2b (2026-12-23). The band-pass stages are the
extracted layout (Magic, capacitance only) in every channel bench; the other blocks are
schematics with estimated wire loads. Rows that are not met are listed with their reasons in
`signoff/pending`, which CI prints.

| row | limit | result | status |
|---|---|---|---|
| gain_500hz | 58 to 62 dB | 59.70 (ff_hot) to 61.05 dB (ss_cold); 60.59 dB at tt | met |
| gain_30hz | within 3 dB | -1.35 (ff_hot) to -0.26 dB | met |
| gain_2khz | within 3 dB | -0.52 (ss_hot) to -0.26 dB | met |
| noise (schematic .noise, stages extracted) | at most 5 uV | 2.25 to 2.64 uV (ss_hot); 2.41 uV at tt | met |
| noise_3uv (stretch) | at most 3 uV | 2.64 uV (ss_hot) | met |
| electrode_noise (stretch) | printed | 0.86 to 0.96 uV | printed |
| offset_drop | at most 5% | 0.62 to 1.09% (ff_hot, +10 mV) | met |
| gain_spread | at most 2% | 0.48% over 28 of 30 seeds at tt; two seeds find no operating point | open |
| f_low_spread (stretch) | at most 5% | 0.84% over the same 28 seeds | not judged |
| thd | at most 1% | 0.28 to 0.44% (ss_cold) | met |
| power | at most 1.0 mW | 0.529 mW at tt | met |
| record_tt | 58 to 62 dB | 60.43 dB | met |
| record | 58 to 62 dB | 59.61 (ff_hot) to 60.88 dB | met |
| stability_bp | at least 45 deg | 82.3 (ss_cold) to 84.6 deg | met |
| stability_cm | at least 45 deg | 50.3 (ff_hot) to 54.3 deg | met |
| startup | at most 100 us | 671 us (ff_hot) to 1000 us (not settled) | open |
| bp_linear_1vpp (drawn stage) | at most 1% | 0.24 to 0.47% (ss_hot) | met |
| settle_recovery (project row) | at most 10 ms | 2 ms at all five corners (the shortest the window reads) | met |
| psrr_1khz (project row) | at least 60 dB | 69.5 (ff_hot) to 73.6 dB | met |
| psrr_100hz (project row) | at least 50 dB | 57.8 (ff_hot) to 67.2 dB | met |
| bp_tuning_low (project row) | at most 5 Mohm | 2.66 to 3.19 Mohm | met |
| bp_tuning_high (project row) | at least 20 Mohm | 38.4 to 47.0 Mohm | met |
| model_gain, logic and flow rows | | not built | open |

The drawn stage alone (`signoff/bandpass.toml`) gives a peak gain of 0.977 to 0.987, a lower
edge of 5.5 to 13.0 Hz and an upper edge of 7.9 to 11.3 kHz over the corners, 244 fF of wiring
on x and 206 fF on y, and an area of 61,272 um2; DRC and LVS are clean and the planted layout
fault is caught. The offset at which the gain drops by 5% is printed as stretch rows
(offset_tolerance_pos, offset_tolerance_neg): +14.6 to +15.4 mV and -15.1 to -15.4 mV over the
five corners, +15.3 and -15.4 mV at tt. The whole run took about 34 minutes on 8 cores, most of
it the offset tolerance bench (16 minutes at one corner on the sparse solver) and the 30
mismatch seeds.

## 3 Use

The tools below must be on the machine. `signoff` is the project's sign-off command and is not
part of this repository; its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| tool | use |
|---|---|
| `signoff` | runs the benches at the corners and judges the locked limits |
| ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` | simulation, with d_cosim for the sequencer |
| KLayout with the kit's PCells | draws the band-pass stage |
| Icarus Verilog | the sequencer's benches and its d_cosim model |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys and OpenROAD | the sequencer's flow |
| OpenVAF | compiles the Verilog-A model |
| Python 3 with numpy, scipy, pytest and matplotlib (`requirements.txt`, installed into `.venv`) | measurements, fits, plots and their tests |

Run the tests and the whole sign-off of the drawn stage and of the channel (this is the command
that CI runs):

    make test

The other targets are listed below.

| target | does |
|---|---|
| `make bench BENCH=record CORNER=tt` | one bench at one corner |
| `make layout`, `make plot` | draws the band-pass stage and plots it |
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
| `signoff/` | the configurations of the channel and of the drawn stage, the locked limits copies and the pending list |
| `layout/` | the klayout.db script of the band-pass stage and its plot |
| `doc/` | datasheet, design review, design notes, changes from the original, the layout and corners notes |
