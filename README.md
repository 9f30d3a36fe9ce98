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

The figures below come from a CI run of `signoff run signoff/bucina.toml` on this design,
which ended `SIGNOFF PASS`. The tune, margin, startup, quiet and pd benches made them in ngspice
on the whole circuit, with the resonator core as extracted from its drawn layout (capacitance
only) and the LNA, buffer and bias as transistor-level schematics. The pd bench adds the
routed sequencer at transistor level behind its supply header. The model rows come from the
Verilog-A model, whose parameters the model bench takes from those blocks at each corner, and
are those of `signoff sim signoff/bucina.toml model` at each corner after the tail fit of note
31 in `doc/design_notes.rst`.
Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), slow_hot (ss, 1.08 V,
105 C, wcs passives) and fast (ff, 1.32 V, 105 C, bcs passives).

| Row | Limit | tt | slow | slow_hot | fast |
|---|---|---|---|---|---|
| loaded Q after trim, lowest channel (`main`, `main_tt`) | at least 40 | 40.06 | 40.70 | 40.65 | 40.90 |
| centre error at 5170 MHz (MHz) | at most 20 | 0.2 | 7.6 | 8.9 | 7.2 |
| centre error at 5250 MHz (MHz) | at most 20 | 4.9 | 12.5 | 13.3 | 5.6 |
| centre error at 5330 MHz (MHz) | at most 20 | 5.5 | 10.7 | 8.4 | 8.1 |
| gain to MIXIN at centre, lowest channel (dB) | at least 10 | 27.1 | 24.8 | 25.1 | 28.4 |
| noise figure at centre, highest channel (dB) | at most 10 | 6.8 | 6.1 | 9.4 | 7.8 |
| Q-40 code below onset, no mismatch (codes) | at least 2 | 6 | 6 | 9 | 7 |
| wake-up settling from EN (ns) | at most 1000 | 392 | 314 | 485 | 454 |
| largest idle amplitude at MIXIN, kicked (mV) | at most 1 | 0.16 | 0.15 | 0.15 | 0.29 |
| power-down current with the sequencer's cells (uA) | at most 5 | 0.95 | 0.84 | 0.89 | 2.56 |
| active power at the Q-40 code (mW) | at most 18 | 5.83 | | | |
| return loss across 5.15 to 5.35 GHz (dB, stretch) | at least 9 | 17.0 | 13.6 | 14.1 | 11.1 |
| model against transistors, gain at centre (dB) | at most 1 | 0.02 | 0.04 | 0.01 | 0.02 |
| model's gain, lowest channel (dB) | at least 10 | 27.1 | 24.8 | 25.1 | 28.3 |
| model's IIP3 at the 5250 MHz setting (dBm, stretch) | at least -25 | -24.8 | -22.4 | -22.3 | -23.1 |
| wake-up failures of the sequencer around the model | at most 0 | 0 | 0 | 0 | 0 |

The mismatch run (30 fixed seeds at tt process and 1.08 V) kept the Q-40 code 6 to 7 codes
below onset at -40 C and 7 to 8 codes at 105 C, against a limit of 2. The sequencer's Icarus
bench reported 0 failures and 0 unknown outputs.

The sequencer, routed by the stock OpenROAD flow (`make flow`, part of the build), has 432
cells on a block of 115.0 by 115.0 um. The flow bench found a worst setup slack of 2.68 ns and a
worst hold slack of 0.11 ns with a 5 % derate at the kit's slow and fast corners, and no
violation of the router or of the kit's KLayout deck with density.

The drawn core has its own configuration, `signoff/core.toml`, whose run ends `SIGNOFF PASS`.
It found no DRC violation, matched the layout to the schematic, and its `span` bench put the
centre of bank code 31 at 4857.4 MHz and of bank code 0 at 5642.5 MHz at tt, against limits of
at most 4900 and at least 5600 MHz. The kit's antenna deck (`make antenna`, in CI) found no
violation on the core. Eight planted faults of `bucina`, `core` and `dual` were caught. The
pair's gate on its own drain and the open tail strap were caught by the core's LVS, a wake-up trimmed past onset by
the `quiet` bench, and the three sequencer faults by its bench, the third a ramp toward QTRIM
whatever the mode. The buffer's input device cut to 2 um was caught by the model bench's gain
row, and the variant's mode switches driven with the wrong polarity by the `wide` bench's
return loss row. The drawn `modecap` has its own configuration, `signoff/blocks.toml`, whose
run ends `SIGNOFF PASS` with its capacitance row at 2.49 % against 10 % and its planted open
strip caught by LVS.

The gain to MIXIN is 27.1 dB at tt and 28.4 dB at fast, within the plan's budget of 30 dB. It
is held above 25 dB because at 25 dB the tank's own noise pushed the noise figure at slow_hot
over 10 dB.

The power-down current at fast is 2.56 uA against the plan's budget of 3.3 uA, which includes
0.8 uA for the kit buffer that drives CLK (0.73 uA measured). A rerun of the pd bench alone at
fast (`signoff sim signoff/bucina.toml pd --corner fast`) on the committed sequencer, routed
again by `make flow`, gave the same 2.56 uA.

The cost of CI is given next, as printed by `.ci/run` (user and system time of every process).
Each eight-core run is a clean clone with a copy of the shared folder beside it and an empty
HOME. The run of commit 686c36b ended `SIGNOFF PASS` in `blocks`, `bucina`, `core` and
`dual`, with the results above and the variant's below. In it the planted fault
`quiet_trim_past_onset` took 37 min, since its four wake-ups run one after another, and
`dual.toml`'s benches took 36 min. The runs of commits e32be23 and d9aea03 gave no value for
`mode_change`, whose one transient then ran past its limit of 3000 s, and the mode-change
bench now runs three shorter transients side by side (design note 50). A two-core run of
commit 354cd89 (`taskset -c 0,1 bash .ci/run`) passed the build, the tests, `blocks`,
`bucina` and `core` in 77 min, and after 88 min was still in the mismatch samples of
`narrowmargin`. It was stopped at 89 min and printed no processor time. No two-core run of
this design was made, and that stands in `signoff/pending`.

| Run | Commit | Cores | Processor time | Wall time |
|---|---|---|---|---|
| `bash .ci/run` | 354cd89 | 8 | 189 CPU-minutes | 79 min |
| `bash .ci/run` | d9aea03 | 8 | 318 CPU-minutes | 125 min, no value for `mode_change` |
| `bash .ci/run` | 686c36b | 8 | 370 CPU-minutes | 102 min |

## Dual-mode variant

`bucina_dual` is a variant of the macro with a second mode for wideband reception. With MODE
low it is the filter above. With MODE high it is a wideband LNA for 3.1 to 10.6 GHz whose gain
has a notch at the 5 GHz channel that the bank and Q codes select, so that a WLAN signal there
is rejected before the mixer. The notch comes from the same tank. A third winding of the
transformer is the source degeneration of a second LNA device, and at the tank's resonance
the impedance that the tank reflects into it collapses that device's gain. Both modes share
RFIN, RFOUT, the drawn core, the reference and the sequencer, and `bucina` is unchanged.

```
               +--[Lg]-- lna (MODE low) -- P --[primary]--+
  RFIN (pad) --+               |[Ls]                       |   three-winding transformer
               |        modeswitch: narrow gate to VSS,    +== secondary TP/TN: core and modecap (drawn)
               |        termination, series switch (/)     |
               +--[0.7 nH]--/-- lnawide (MODE high) -- WD  |
                                 |[notch winding]----------+
                                VSS
  bufferdual: from P (MODE low) or WD (MODE high), shared peaked load --> RFOUT
  biasdual: IREF --> VBN in both modes, VBL and VBB (MODE low), VBW and VBBW (MODE high), NBOFF
  sequencer: MODEIN --> MODE at QCODE 0, QTRIM for MODE low, QTRIMW for MODE high
```

The variant's rows stand in `signoff/dual.toml`, which includes the locked corners of
`signoff/dual.limits.toml`. The core and `modecap` run as extracted from their layouts, and the
other new blocks are transistor-level schematics with estimated wire loads. The figures below
come from the eight-core CI run of commit 686c36b, whose run of `signoff/dual.toml` ended
`SIGNOFF PASS`.

| Row | Limit | tt | slow | slow_hot | fast |
|---|---|---|---|---|---|
| loaded Q after trim, MODE low, lowest channel | at least 40 | 43.43 | 41.95 | 42.45 | 44.24 |
| centre error at 5170 MHz, MODE low (MHz) | at most 20 | 10.8 | 11.6 | 6.3 | 2.4 |
| centre error at 5250 MHz, MODE low (MHz) | at most 20 | 8.2 | 7.9 | 2.9 | 10.8 |
| centre error at 5330 MHz, MODE low (MHz) | at most 20 | 6.3 | 4.3 | 6.0 | 2.2 |
| gain to MIXIN at centre, MODE low, lowest channel (dB) | at least 10 | 27.02 | 24.26 | 24.25 | 27.72 |
| noise figure at centre, MODE low, highest channel (dB) | at most 10 | 6.78 | 6.12 | 9.46 | 7.89 |
| Q-40 code below onset, MODE low (codes) | at least 2 | 6 | 5 | 8 | 6 |
| return loss over 5.15 to 5.35 GHz, MODE low (dB) | at least 9 | 17.76 | 13.42 | 14.73 | 10.94 |
| active power, MODE low (mW) | at most 18 | 6.07 | | | |
| notch of bank code 31 and of bank code 0, MODE high (MHz) | at most 4900, at least 5600 | 4872.2, 5669.2 | | | |
| lowest gain over 3.1 to 4.6 and 6.0 to 10.6 GHz, MODE high (dB) | at least 8 | 13.12 | 10.88 | 9.35 | 11.67 |
| rejection over ft ± 10 MHz, lowest channel (dB) | at least 20 | 23.05 | 21.09 | 21.53 | 23.92 |
| notch centre error, largest channel (MHz) | at most 20 | 12.7 | 13.5 | 11.3 | 8.1 |
| return loss over 3.1 to 10.6 GHz, MODE high (dB) | at least 10 | 10.33 | 10.37 | 11.63 | 10.28 |
| noise figure over the passbands, MODE high (dB) | at most 10 | 7.96 | 7.64 | 9.93 | 8.77 |
| Q code below wideband onset (codes) | at least 2 | 21 | 25 | 10 | 15 |
| lowest input resistance from 1 to 20 GHz, MODE high (ohm) | at least 0 | 27.6 | 27.1 | 29.7 | 29.6 |
| active power, MODE high (mW) | at most 18 | 11.35 | | | |
| power-down current (uA) | at most 5 | | | | 3.29 |
| failures of a mode change under the sequencer | at most 0 | 0 | | | |

The mismatch run of the variant with MODE low (30 fixed seeds at tt process and 1.08 V) kept
the Q-40 code 6 to 7 codes below onset at -40 C and 7 to 8 codes at 105 C, against a limit of 2.
The narrowband gain is at most 28.45 dB, at fast, within the plan's budget of 30 dB at every
corner. With MODE low a switch opens the wideband device's input, whose off gate had coupled
the notch winding and the tank to RFIN and held the narrowband return loss under 9 dB at slow
or fast (design notes 45 and 49). The mode-change bench, run once more at slow_hot and at fast
outside CI on this design, counted 0 and 1 failures, and the miss at fast is an open item
of `signoff/pending`. The datasheet's section 11 gives the design, the channel settings, the
plot of both modes, the mode-change runs and the drawn `modecap`.

## Use

Python 3.11 with the packages in `requirements.txt`, ngspice 45 with its shared library and
XSPICE code models, Icarus Verilog 13, Magic and Netgen (for the core's LVS and extraction),
OpenVAF (for the model), KLayout, OpenROAD and Yosys with the OpenROAD flow scripts under
`$FLOW_HOME` (for the sequencer's flow), and the IHP SG13G2 kit under `$PDK_ROOT` are needed.
The project's sign-off is the command `signoff`, which must be installed. Only a run whose
last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every
item that failed stands in `signoff/pending`.

The main job trims the filter at the typical corner on the extracted core, prints the channel
table and writes the response plot to `doc/figures/response_tt.png`:

```
make tune
```

The drawn core is built by `make layout` (`build/gds/core.gds`) and extracted by
`make extract`. Runs that CI does not make are make targets whose results the datasheet
records: `make blocks` (block decks at the four corners), `make crossings`, `make bank`
(centre and Q against code), `make noise` (noise shares at slow_hot), `make wake`,
`make twotone` (two-tone intercept of the transistors), `make seqpower` (the routed sequencer
waking through its header), `make pdstep` (the power-down figure against run length and step)
`make routed-picture`, `make dualplot` (both modes of the variant at their channel
settings) and `make modeedge` (one MODE edge each way at fixed codes at every corner).

The tests pass with:

```
python3 -m pytest -q tests
```

CI (`.ci/run`) installs the Python packages, builds the gm/ID tables, the co-simulation image,
the drawn core and `modecap` with their extraction, the routed sequencer and the compiled model from source,
runs the kit's antenna deck on the core, runs the tests, runs `signoff run` on each
configuration in `signoff/`, prints `signoff/pending`, and prints its processor time.

## Layout of the repository

The table lists where each part lives.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `lna`, `resonator`, `qdac`, `bank`, `buffer`, `bias`, `core`, `bucina`, `seqpower`, and for the variant `lnawide`, `modeswitch`, `modecap`, `bufferdual`, `biasdual`, `bucina_dual` |
| `models/` | lumped coils and the two- and three-winding transformers, generated gm/ID tables, the Verilog-A model `bucina.va` |
| `flow/` | the sequencer's OpenROAD flow set-up, its fill and its routed-netlist check |
| `rtl/` | the wake-up sequencer `bucina_seq` |
| `benches/` | the sign-off benches and the sequencer's co-simulation wrapper |
| `bucina/` | measurement code, ngspice sessions and the trim search |
| `layout/` | one KLayout script a drawn block, `core.py` placing the three, and the extraction set-up |
| `tools/` | the gm/ID table generator, the finger merge of the extracted core, corner runners and plots |
| `tests/` | pytest suites, their decks in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design notes |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
