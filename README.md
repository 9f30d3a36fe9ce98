<!-- ------------------------------------------------------------------------------
     README.md  Bucina filter macro, overview and use
     ------------------------------------------------------------------------------ -->

# Bucina

Bucina is a hard macro for the 5 GHz receiver of an industrial sensor-node chip. It is a
channel-select front-end filter with a loaded Q of at least 40, trimmed across 5.15 to
5.35 GHz, on IHP SG13G2 with `sg13_lv` devices only, for a 1.08 to 1.32 V supply and -40 to
105 C.

The filter uses transformer-coupled Q-enhancement. A cross-coupled NMOS pair cancels the loss
of an LC tank on the centre-tapped secondary of a 2:1 transformer, whose primary is the load
of an inductively degenerated cascode LNA. A 5-bit MIM bank sets the centre, and a PTAT tail
DAC with a fixed leg and a 5-bit trim sets Q. A common-source buffer senses the LNA drain and
drives the mixer input. A SystemVerilog sequencer wakes the filter without letting it
oscillate.

```
  50 ohm source, kit ESD pair at the pad
        |
  RFIN --[Lg]--||-- lna (CS + cascode) -- P --[primary]== secondary: TP ==+== TN (centre tap VDD)
                    |                     |                      core: pair, qdac tail, bank
                   [Ls]                 buffer --> RFOUT --1 pF--> MIXIN (150 fF || 2 kohm)
                    |
                   VSS        bias: IREF (PTAT) --> VBN, VBL, VBB
  sequencer: CLK, EN, QTRIM, BANKIN --> QON, QCODE, BANK, READY
```

## Results

The figures below come from a CI run of `signoff run signoff/bucina.toml` on this design.
The tune, margin, startup, quiet and pd benches made them from the transistor-level schematic
with estimated wire loads, in ngspice. None is from an extracted layout or from the model,
which do not exist yet. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), slow_hot
(ss, 1.08 V, 105 C, wcs passives) and fast (ff, 1.32 V, 105 C, bcs passives).

| Row | Limit | tt | slow | slow_hot | fast |
|---|---|---|---|---|---|
| loaded Q after trim, lowest channel (`main`, `main_tt`) | at least 40 | 43.4 | 46.1 | 42.2 | 44.6 |
| centre error at 5170 MHz (MHz) | at most 20 | 8.6 | 12.3 | 11.3 | 0.5 |
| centre error at 5250 MHz (MHz) | at most 20 | 0.8 | 9.5 | 10.0 | 3.4 |
| centre error at 5330 MHz (MHz) | at most 20 | 8.0 | 9.9 | 11.5 | 11.4 |
| gain to MIXIN at centre, lowest channel (dB) | at least 10 | 27.4 | 25.5 | 24.2 | 28.5 |
| noise figure at centre, highest channel (dB) | at most 10 | 6.8 | 6.2 | 9.5 | 7.9 |
| Q-40 code below onset, no mismatch (codes) | at least 2 | 6 | 6 | 8 | 6 |
| wake-up settling from EN (ns) | at most 1000 | 361 | 299 | 454 | 439 |
| largest idle amplitude at MIXIN, kicked (mV) | at most 1 | 0.16 | 0.08 | 0.07 | 0.15 |
| power-down current (uA) | at most 5 | 0.009 | 0.0002 | 0.030 | 0.97 |
| active power at the Q-40 code (mW) | at most 18 | 5.61 | | | |
| return loss across 5.15 to 5.35 GHz (dB, stretch) | at least 9 | 17.1 | 13.4 | 14.1 | 11.1 |

The mismatch run (30 fixed seeds at tt process and 1.08 V) kept the Q-40 code 6 to 7 codes
below onset at -40 C and 7 to 8 codes at 105 C, against a limit of 2. The sequencer's Icarus
bench reported 0 failures and 0 unknown outputs. The planted faults were caught. The
Verilog-A model, the sequencer's flow and the drawn core are not built yet, so their rows
stand in `signoff/pending`, and the run ends `SIGNOFF OPEN`. CI took 12 minutes of wall time on
8 cores.

The gain exceeds the plan's 25 dB budget by up to 3.5 dB at fast. That budget was kept to
protect IIP3, but at 25 dB the tank's own noise referred to the input pushed the noise figure
over 10 dB at slow_hot, so the binding noise row was given the priority.

## Use

Python 3.11 with the packages in `requirements.txt`, ngspice 45 with its shared library and
XSPICE code models, Icarus Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT` are needed.
The project's sign-off is the command `signoff`, which must be installed. Only a run whose
last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every
item that failed stands in `signoff/pending`.

The main job trims the filter at the typical corner, prints the channel table and writes the
response plot to `build/tune_response.png`:

```
make tune
```

The tests pass with:

```
python3 -m pytest -q tests
```

CI (`.ci/run`) installs the Python packages, builds the gm/ID tables and the co-simulation
image from source, runs the tests, runs `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending`.

## Layout of the repository

The table lists where each part lives.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `lna`, `resonator`, `qdac`, `bank`, `buffer`, `bias`, `core`, `bucina` |
| `models/` | lumped coils and transformer, generated gm/ID tables |
| `rtl/` | the wake-up sequencer `bucina_seq` |
| `benches/` | the sign-off benches and the sequencer's co-simulation wrapper |
| `bucina/` | measurement code, ngspice sessions and the trim search |
| `tools/` | the gm/ID table generator |
| `tests/` | pytest suites, their decks in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design notes |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
