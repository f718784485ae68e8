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

The table below gives each row of the specification as the whole sign-off run printed it,
on the schematic (no block is drawn yet), with the worst corner named. Rows that are not met
are listed with their reasons in `signoff/pending`, which CI prints.

RESULTS_TABLE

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

## 4 Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file, and `channel.spice` |
| `benches/` | ngspice decks, the electrode model, the bias references and the shared fixture |
| `measure/` | measurements called by the benches, with tests in `tests/` |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `doc/` | design review, design notes |
