# Haavo

Haavo sizes single-stage, low-voltage, high-gain amplifiers on IHP SG13G2 at
1.2 V. The stage folds a PMOS input pair into node X, the low-voltage drain of
an NMOS self-cascode load. A PMOS cross-coupled pair at X cancels the
conductance there, so the output resistance is set by the PMOS self-cascode top
source. The gain then rests on a small difference of two conductances, so the
cross-coupled pair's tail current is trimmed by a 6-bit binary DAC, and the tool
predicts the trim code of every process corner and mismatch sample.

The tool is proved on two blocks: the amplifier, which is laid out, extracted
and signed off, and the PTAT front end of a temperature sensor beside it.

## Commands

```
make          # gm/ID tables, sizing report, netlist and layout of the amplifier
make test     # pytest, then the sign-off of the amplifier
```

The steps can be run one at a time:

```
python3 -m haavo tables                                    # gm/ID tables, build/tables/
python3 -m haavo tables --bipolar                          # npn13G2 tables, build/tables/npn13G2_CORNER.npz
python3 -m haavo size                                      # sizing report and drift table, build/design/amplifier.json
python3 -m haavo model --process ss --temp 125 --vdd 1.14  # stage model, trimmed at 27 C
python3 -m haavo predict --process tt                      # trim codes of a corner, from the model
python3 -m haavo predict --process tt --seed 3 --netlist build/netlist/amplifier.spice
                                                           # trim codes of a mismatch sample, from its operating point
python3 -m haavo views                                     # SPICE netlist, its LVS copy, layout and LEF
python3 -m haavo.views.xschem                              # xschem schematic and symbol, xschem/ (committed)
python3 -m haavo.views.veriloga                            # Verilog-A model, veriloga/ (committed), and its OSDI file
python3 -m haavo layout                                    # layout
python3 -m haavo stretch                                   # stretch rows against signoff/pending, after the sign-off
python3 -m haavo.checks.klayout_lvs                        # the kit's KLayout LVS of the layout
python3 -m haavo.checks.rules                              # the own rule deck, rules/layout_rules.drc
```

`make test` runs pytest, then the kit's KLayout LVS and the own rule deck
(`make checks`), then the sign-off.

## Hand-over views

The LEF abstract is build/lef/amplifier.lef, written by `python3 -m haavo
views` (or `make lef`) from the layout build/layout/amplifier.gds, whose
lower-left corner is at the origin. The macro is of class BLOCK, with its
pins on the metal under their labels (Metal3 tracks, and the Metal4 supply
straps vdd and vss) and its layer names those of the kit's technology LEF.
Metal1 and Metal2 are obstructed over the whole block, and every other metal
shape is an obstruction, so a router may cross the block on Metal3 and above
between the block's own shapes. A place-and-route flow reads the kit's
technology LEF first and then this file (in OpenROAD, `read_lef` for each,
or the macro's LEF and GDS in the flow's list of macros), and places the
macro as it places the kit's SRAM blocks. The pins are listed in the
following table.

| Pin | Direction | Use |
|---|---|---|
| inp, inn | input | analog |
| outp, outn | output | analog |
| vocm, ibias | input | analog |
| trim[0] to trim[5] | input | signal |
| vdd | inout | power |
| vss | inout | ground |

To place the amplifier in a user's xschem, the project's xschem/ folder is
appended to the library path in the user's xschemrc, after the kit's own
xschemrc is sourced:

```
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :/path/to/haavo/xschem
```

The symbol amplifier.sym is then placed by name, and xschem netlists it as a
subcircuit from amplifier.sch. The testbench tests/cases/xschem/amplifier_tb.sch
does exactly this with its own xschemrc. It ties the trim pins for code 24,
the trimmed code at tt, and prints the gain at mid-output (`gain_mid_db`),
which tests/test_symbol_in_use.py compares with the trim bench within 0.1 dB.
The symbol's pins must follow the subcircuit's ports in order, because a flow
that includes build/netlist/amplifier.spice connects an instance's nets in the
order of the symbol's pins. `check_symbol` in haavo/views/xschem.py fails
otherwise.

The Verilog-A model veriloga/amplifier.va (module amplifier_va) is written by
`python3 -m haavo.views.veriloga` from the stage model and the wiring
capacitance of the extracted layout, and compiled by OpenVAF into
build/veriloga/amplifier.osdi (`make veriloga`). It has the amplifier's pins,
with the trim bits named trim0 to trim5, and one parameter, corner (0 tt,
1 ss_hot, 2 ff_cold). It holds, for each corner, the output conductance and
transconductance at the seven output levels at the trimmed code, their change
with the code and with temperature between 27 C and the corner's own, the
second pole, the supply current, the common-mode output conductance and the
output limits. Past the latch code its output conductance is negative, so a
loop around it latches where the transistors would. The model holds at an
ibias of exactly 1 uA and does not follow the current at its ibias pin.
ngspice loads it from its start-up file, and a netlist then uses it through
a model card:

```
* .spiceinit
osdi '/path/to/haavo/build/veriloga/amplifier.osdi'

* netlist
.model amplifier_va_model amplifier_va corner=0
Namp inp inn outp outn vocm ibias trim0 trim1 trim2 trim3 trim4 trim5 vdd vss amplifier_va_model
```

build/veriloga/amplifier.spice wraps it as a subcircuit amplifier with the
transistor netlist's ports, and every bench takes `--osdi` to load it. The
model has no common-mode loop inside, only its closed-loop output conductance,
so the trim bench's common-mode probe does not run on it.

The kit's KLayout LVS (its run_lvs.py in deep mode, with its default
simplification) compares the layout with build/netlist/amplifier.cdl. That
netlist is the SPICE netlist written with the kit's element letters (M for
the transistors, C for the MIM capacitors) and with the floorplan's dummy
devices, whose terminals are all on their rail. The kit's deck compares
every device, while the sign-off's LVS drops shorted dummies, so only this
copy lists them. The check fails on any mismatch, on a deck that does not
finish and on a log or database that gives no verdict.

The trim bench (benches/trim.py) predicts the latch code before it searches:
from the model at a process corner, and from one operating point of the
netlist under test for a mismatch sample. It sets the trimmed code from the
prediction, looks for the true latch code no more than four codes either side,
and prints predicted_code, best_code, trimmed_code, code_error_lsb (the size of
the code error) and code_error_signed_lsb (the predicted best code less the best
code found). It also
measures the gain by a loop-gain probe and, at the corners, the phase margin of
the common-mode loop. The latch bench (benches/latch.py) holds the seven output
levels at the predicted trimmed code without a search, and the recovery bench
(benches/recovery.py) times the return from an overload in a closed loop of
gain 10 (doc/reports/benches.rst). The supply-ramp bench
(benches/supply_ramp.py) runs outside the sign-off, in studies, and shows
whether the output common mode settles after the supply ramps up. Every bench
takes `--netlist`, `--process`, `--temp` and `--vdd` for a study, and
`--capacitors bcs` or `wcs` for the MIM corners of the crossings.

`make test` runs `signoff run signoff/amplifier.toml`. Only a last line of
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every
failing item stands in signoff/pending with its reason; that list is printed
before the run.

signoff/pending is the one list of unmet figures. It also holds every part not
built yet, and every stretch row of signoff/*.limits.toml that is not measured
or not met, keyed project:stretch:ROW. A stretch row gates nothing in the
sign-off, so `python3 -m haavo stretch` runs after it and reads
build/signoff/amplifier/report.json. It fails when a stretch row is missed or
not measured without its project:stretch row, or when such a row stands while
its figure is met. The rows of a block without a sign-off configuration (the
PTAT front end today) count as not measured.

## Tools

The project needs the following tools on the PATH, and the kit under
PDK_ROOT (default /opt/pdk).

| Tool | Use |
|---|---|
| Python 3.11 with numpy and klayout | the haavo package, layout generation |
| ngspice (45) | benches and tables |
| KLayout | layout views and the kit's DRC and LVS decks |
| Magic | extraction inside the sign-off |
| netgen | LVS inside the sign-off |
| xschem | schematic views |
| OpenVAF | the Verilog-A model |
| IHP SG13G2 kit (ihp-sg13g2 under PDK_ROOT) | device models, layers and rules |
| signoff | the sign-off: DRC, LVS, extraction and the specification's rows |

## Layout of the repository

| Path | Contents |
|---|---|
| design/amplifier.toml | sizes of the amplifier, each with its reason |
| xschem/ | generated xschem schematic and symbol of the amplifier |
| veriloga/ | generated Verilog-A model of the trimmed amplifier |
| haavo/ | the tool: design reader, device list, tables, stage model, netlist and operating-point reading (operating.py), trim prediction (predict.py), views, layout and LEF, and the own checks (haavo/checks/) |
| rules/ | the own KLayout rule deck: LU.b over every part of N+ Activ, and the wide-metal spaces M1.e to M5.f over the merged parallel run |
| benches/ | benches run by the sign-off, with their measurement scripts, and the studies run outside CI (load_study.py for load and reference variants against the drift grid, swing_study.py for output-branch variants against the gain over the swing, mismatch_study.py for the drift of mismatch samples, corner_samples.py for the trim bench's rows of mismatch samples at ss_hot or ff_cold, ptat_study.py for a first cut of the PTAT front end over temperature) |
| signoff/ | sign-off configuration, the locked specification and the pending list |
| doc/datasheet/ | the amplifier's datasheet (amplifier.rst), the copy of the sign-off run that it quotes (run/), and make_datasheet.py, which writes its tables and plots from that run |
| doc/ | design review and reports (doc/reports/model.rst for the tables and model, doc/reports/sizing.rst for the sizing, doc/reports/prediction.rst for the trim prediction, doc/reports/ptat.rst for the first-cut study of the PTAT front end, doc/reports/benches.rst for the latch, loop-gain, common-mode, recovery and supply-ramp benches, the common-mode compensation, the crossings and the run times) |
| tests/ | pytest tests; tests/cases and tests/fixtures hold their inputs |
