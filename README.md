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
```

| block | file | circuit |
|---|---|---|
| PA | `cells/preamp.spice` | rhigh-degenerated PMOS pair, rhigh load with no DC, common-mode loop at 1.15 V |
| SFCS | `cells/sfcs.spice` | AC coupling into a PMOS follower on a pseudo-resistor, degenerated PMOS common-source leg |
| BP | `cells/bandpass.spice` | Miller band-pass stage: Clf multiplied by an NMOS-input amplifier, pseudo-resistors whose gates follow the signal |
| OA | `cells/outamp.spice` | AC-coupled follower and replica, degenerated PMOS pair with common-mode loop, output follower |
| CSW | `cells/colsw.spice` | HV transmission gate onto the column and a level shifter from the 1.2 V select |
| channel | `cells/channel.spice` | the blocks with estimated wire loads |

## 2 Results

The table below gives each row of the specification, and the project's own rows for the
band-pass stage, from one run of `.ci/run` on a clean clone of commit 85779b9 (2026-12-23).
Every figure comes from the schematic at the five corners of the specification, since no
block is drawn yet. At ff_cold the operating point of most transients falls back to ngspice's
transient op, which the measurements refuse, so ff_cold gives no value for those rows. Rows
that are not met are listed with their reasons in `signoff/pending`, which CI prints.

| row | limit | result | status |
|---|---|---|---|
| gain_500hz | 58 to 62 dB | 59.30 (ff_hot) to 60.66 dB (ss_cold); 60.19 dB at tt | open (ff_cold) |
| gain_30hz | within 3 dB | -1.61 dB (ff_hot) to -0.28 dB | open (ff_cold) |
| gain_2khz | within 3 dB | -1.00 dB (ss_hot) to -0.65 dB | open (ff_cold) |
| noise | at most 5 uV | 2.42 to 2.78 uV (ss_hot); 2.56 uV at tt | met |
| noise_3uv (stretch) | at most 3 uV | 2.78 uV (ss_hot) | met |
| electrode_noise (stretch) | printed | 0.86 to 0.96 uV | printed |
| offset_drop | at most 5% | 0.60 to 1.09% (ff_hot) | open (ff_cold) |
| gain_spread | at most 2% | 0.58%, 30 seeds at tt | met on the schematic, band-pass stage not yet extracted |
| f_low_spread (stretch) | at most 5% | 1.19%, 30 seeds at tt | met |
| thd | at most 1% | 0.59 to 0.75% (ss_cold) | open (ff_cold) |
| power | at most 1.0 mW | 0.507 mW at tt | met |
| record_tt | 58 to 62 dB | 59.97 dB | met |
| record | 58 to 62 dB | 59.15 (ff_hot) to 60.43 dB | open (ff_cold) |
| stability_bp | at least 45 deg | 83.0 (ss_cold) to 86.0 deg | met |
| stability_cm | at least 45 deg | 53.0 (ff_hot) to 57.6 deg | met |
| startup | at most 100 us | 767 to 990 us; ss_cold stops in the ramp | open |
| bp_swing_thd (project row) | at most 1% | 0.85 to 1.31% (ss_hot) | open |
| bp_tuning_low (project row) | at most 5 Mohm | 2.68 to 3.19 Mohm | met |
| bp_tuning_high (project row) | at least 20 Mohm | 39.0 to 47.3 Mohm | met |
| model_gain, logic and flow rows | | not built | open |

## 3 Use

The tools below must be on the machine. `signoff` is the project's sign-off command and is not
part of this repository; its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| tool | use |
|---|---|
| `signoff` | runs the benches at the corners and judges the locked limits |
| ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` | simulation |
| Python 3 with numpy, scipy and pytest (`requirements.txt`, installed into `.venv`) | measurements and their tests |

Run the record bench at the typical corner:

    make bench BENCH=record CORNER=tt

Run the tests and the whole sign-off (this is the command that CI runs):

    make test

The power-up bench has no row and is not run by the sign-off. It prints the error of each
coupling node 20 ms after a cold start with an electrode offset of +10 and -10 mV:

    make bench BENCH=powerup CORNER=tt

## 4 Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file, and `channel.spice` |
| `benches/` | ngspice decks, the electrode model, the bias references and the shared fixture |
| `measure/` | measurements called by the benches |
| `tests/` | tests of the measurements (`cases/`) and the planted faults (`faults/`) |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `doc/` | design review, design notes (design failures, the gmin check) |
