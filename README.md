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

RESULTS_TABLE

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
