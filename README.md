# Jiant

Jiant is an inductorless noise-cancelling low-noise transconductance amplifier
(LNTA) for IHP SG13G2, delivered as a hard macro. It turns a single-ended
50 ohm antenna input into a balanced output current for a double-balanced
passive mixer from 0.1 to 1 GHz, and it sleeps between receive slots on a
single enable pin. The circuits are hand-written SPICE on sg13_lv devices for
1.08 to 1.32 V and -40 to 105 C.

An NMOS common-gate stage sets the 50 ohm match over a kit resistor sink. A
PMOS mirror-based current multiplier scales its drain current by
beta = m + 1 (about 3.7 as drawn) to form the positive output. A complementary
common-source pair, AC-coupled to the input, forms the negative output and
cancels the common-gate device's channel noise when beta = gm_cs Rs (Design
of Wideband Architectures for Modern Communication Standards, section 7.2).
As in that design, the NMOS common-source device is cascoded and the
common-gate device's gate is driven at RF from the cascode's source, so the
match needs less common-gate current. Two error amplifiers hold the two
output nodes: amplifier N holds outn_i at vdd/2, and amplifier P holds the
common-gate drain x at a fraction of the common-gate Vgs above rfin, so the
four-device stack on the p side fits at 1.08 V. A constant-gm reference
biases everything.

```
              1 nF (application)
 50 ohm --||-- rfin --+-- MN_CG --x-- MP_D : MP_M --- outp_i --||-- outp
                      |    | gate  |     level shift  |   Cop
                      |    +--||-- n1d   (to amp P)  MP_T (vcmfb_p), R_TS to vdd
                      +-- R_SINK (kit rppd)
                      +--||-- MN1 gate (vb_n) -- MN1 -- n1d -- MN1C --+
                      +--||-- MP1 gate (vcmfb_n) -- MP1 ------------+-- outn_i --||-- outn
                                                                             Con
 en --> lnta_bias  constant-gm reference, start-up, power-down, references
        lnta_cmfb  amplifier N holds outn_i at vref_n through MP1's gate,
                   amplifier P holds x at vref_x through MP_T's gate,
                   both preset on enable
```

The macro's ports are listed below.

| Port | Direction | Function |
|---|---|---|
| rfin | input | antenna input, through an external DC block (1 nF in every bench) |
| outp, outn | output | balanced output current into a passive mixer, AC-coupled inside |
| en | input | enable, high = on; low powers every branch down |
| vdd, vss | supply | 1.08 to 1.32 V |

A real-number SystemVerilog model of the macro, `model/lnta.sv`, serves the
chip's simulations. Its parameters are fitted at each corner from ngspice
runs of the extracted core in the sign-off run itself, and the fitted sets
are in `model/params/`. The datasheet, `doc/datasheet.rst`, gives the
macro's characteristics, curves, layout, application circuit and model as
an integrator reads them.

The macro has no logic: the enable decoding, the precharge and the preset
pulses are transistor circuits inside the blocks, and the IIP2 calibration
loop that will bring logic comes later. So no OpenROAD flow and no Icarus
reset test of logic are built.

The transconductor core (lnta_core) is drawn by `layout/lnta_core.tcl` from
the kit's Magic device generators and signed off extracted. `make merged`
takes signoff's extraction of the drawn core and writes each transistor as
one device per schematic instance, with its gate fingers as m copies and all
the extracted capacitance, so that transients run four to ten times faster and
mismatch is drawn as for the schematic; signoff matches that netlist against
the schematic and Magic's capacitance on every run. The error amplifiers,
the bias block and the routes between the three blocks are schematic, the
routes with estimated wire loads. The core's picture, made by
`tools/layout_png.py`, is below.

![Drawn core](doc/lnta_core_layout.png)

## 1. Results

The table lists every row of the sign-off configuration with its worst figure
at each locked corner. Every figure comes from one run: the
`signoff run signoff/jiant.toml` of commit f35b9fe, whose cells, layout,
benches and configurations are those of the final commit; `.ci/run` in a
fresh clone of the final commit gives the same values. The Netlist column says what was simulated:
the core extracted from its layout (capacitance only, the merged netlist
of `make merged`), and the error
amplifiers, the bias block and the routes between blocks as schematic. The
rows of bench model judge the real-number model, fitted in the same run to
that netlist. Rows with mismatch hold the worst of 30 samples; `make
results` marks a missed figure "(miss)" when it rewrites the table. Nothing is signed off until the last
line of a run reads SIGNOFF PASS, and every row that is not met is listed in
`signoff/pending`. `.ci/run` of the final commit ends in SIGNOFF PASS for
both configurations; what `signoff/pending` still lists are crossings
outside the locked corners. The rows saturation, bias_saturation, rewake
and iip3_agree are the project's own. Row rewake holds row wake's limit
after en rises again from 200 ns of power-down. The gain imbalance at slow,
0.993 dB worst of 30 samples, is set by the mismatch draws; its nominal
figure is 0.596 dB (design notes 22.2). The datasheet, `doc/datasheet.rst`, carries the same
table with the curves, the characteristics for integration, the layout and
the model's parameters.

<!-- results begin: generated by tools/results_table.tcl (make results)
     from the values.csv of the last signoff run; do not edit by hand -->
| Row | Limit | Unit | Typical | Slow | Fast | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| gm | >= 30 | mS | 50.27 | 35.96 | 59.39 | lnta_core extracted, rest schematic | ac |
| nf | <= 4.5 | dB | 3.755 | 3.458 | 4.317 | lnta_core extracted, rest schematic | noise |
| s11 | <= -10 | dB | -11.3 | -11.58 | -10.95 | lnta_core extracted, rest schematic | ac |
| gain_imbalance | <= 1 | dB | 0.5313 | 0.9926 | 0.6831 | lnta_core extracted, rest schematic | ac |
| phase_imbalance | <= 10 | deg | 5.212 | 3.307 | 4.995 | lnta_core extracted, rest schematic | ac |
| wake | <= 1000 | ns | 505 | 765 | 335 | lnta_core extracted, rest schematic | wake |
| power_down | <= 10 | uA | - | - | 4.698 | lnta_core extracted, rest schematic | leak |
| power | <= 20 | mW | 9.082 | - | - | lnta_core extracted, rest schematic | function |
| model | <= 0.5 | dB | 0.0273 | 0.0054 | 0.0186 | model, fitted to lnta_core extracted, rest schematic | model |
| function_typical | >= 30 | mS | 58.08 | - | - | lnta_core extracted, rest schematic | function |
| function | >= 30 | mS | 58.08 | 46.34 | 65.96 | lnta_core extracted, rest schematic | function |
| cmfb_stability | >= 45 | deg | 68.14 | 71.92 | 64.79 | lnta_core extracted, rest schematic | cmfb |
| startup | >= 5 | uA | 9.778 | 6.718 | 13.56 | lnta_core extracted, rest schematic | startup |
| nf_stretch (stretch) | <= 3.5 | dB | 3.755 (miss) | - | - | lnta_core extracted, rest schematic | noise |
| iip3_stretch (stretch) | >= -5 | dBm | 0.374 | -6.097 (miss) | 2.864 | model, fitted to lnta_core extracted, rest schematic | model |
| saturation | >= 0 | mV | 57.79 | 11.29 | 28.69 | lnta_core extracted, rest schematic | op |
| bias_saturation | >= 0 | mV | 21.92 | 5.007 | 13.05 | lnta_core extracted, rest schematic | op |
| rewake | <= 1000 | ns | 465 | 770 | 315 | lnta_core extracted, rest schematic | rewake |
| iip3_agree | <= 1 | dB | 0.268 | - | - | model, fitted to lnta_core extracted, rest schematic | model |
<!-- results end -->

Figures that the table cannot show are given below, each with its run, on
the extracted core's merged netlist.

| Figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| pad and routing on rfin with S11 still at -10 dB or below | 300 fF (-10.17 dB) | 300 fF (-10.22 dB) | 300 fF (-10.05 dB) | `signoff sim signoff/jiant.toml pad --corner C --samples 0 --at cpad=200f,300f,400f` at commit f35b9fe |
| slowest second wake of the sleeps swept, 5, 20, 50, 100, 500 ns and 1 us | 535 ns (5 ns) | 840 ns (20 ns) | 425 ns (5 ns) | `signoff sim signoff/jiant.toml rewake --corner C --samples 0 --at sleep_s=5n,20n,50n,100n,500n,1u` at commit f35b9fe |
| noise figure at the worst crossing, ss, 1.08 V, 105 C | | 4.674 dB (miss) | | `make crossed` at commit f35b9fe |
| gain imbalance at ss, 1.08 V, 105 C, worst of 30 | | 1.606 dB (miss, 2 of 30) | | `make crossed` at commit f35b9fe |
| gain imbalance at ff, 1.08 V, 105 C, worst of 30 | | | 1.016 dB (miss, 1 of 30) | `make crossed` at commit f35b9fe |
| MP_T's saturation margin at ss, 1.08 V, 105 C | | -27.5 mV nominal, -86.1 mV worst of 30 | | `signoff sim signoff/jiant.toml op --corner slow --at temp=105 --samples 30` at commit f35b9fe |

Sleeps between 5 and 20 ns give slower second wakes than the swept points
at typical and slow, still within 1 us.

The crossed corners are in `doc/crossed_corners.txt` (`make crossed`). Every
bench of a binding row, and the rewake bench, ran to its end at all six
crossings, the ac bench with 30 mismatch samples. The phase imbalance
holds at every crossing, with 8.02 and 7.73 degrees at the cold,
high-supply ones. The gain imbalance holds at four: at the hot, low-supply
crossings it reads 1.606 dB at ss (2 of 30 samples outside) and 1.016 dB
at ff (1 of 30), where each sample's imbalance follows MP_T's saturation
margin, and it misses at typical, 1.08 V and 105 C too, which `make
crossed` does not run. The noise figure misses the 4.5 dB row at ss,
1.08 V and 105 C (4.674 dB). Each is listed in `signoff/pending`, and design notes 19.4
and 22.3 show that the gain imbalance at those crossings depends on the
draws. Rows wake and rewake hold at every crossing (at most 715 and
695 ns), and the function row too (44.1 mS at the lowest, ss, 1.08 V and
105 C). The
core's layout passes DRC and LVS, and `make merged` refuses the planted
open mirror drain, in `signoff run signoff/jiant_core.toml`, which
`.ci/run` makes and which also holds core_gm; the core's area is 297 922 um^2.

## 2. Use

`make` runs every bench of the sign-off configuration at the typical corner
in one `signoff sim` call on 8 cores (`JOBS=N` for another count), with 30
mismatch samples where a row has them, then prints the whole results table
for that corner with every missed row marked "(miss)" (the other corners
read "not run"). It exits non-zero after the table if any row missed. It
took 6 minutes (337 s) on 8 cores with nothing else running. `make layout` draws the
core into build/layout/ from its script, `make merged` writes its merged
netlist into build/merged/, and `make picture` redraws
doc/lnta_core_layout.png.

`make check` is what CI runs: the project's own tests of the bench
measurements, the model fit, the tables and the model in Icarus
(`tclsh tests/run_cases.tcl`), the layout and its merged netlist, then
`signoff run` on signoff/jiant.toml and signoff/jiant_core.toml. `.ci/run`
prints signoff/pending and then runs it. In a fresh clone of commit
c028f93 it took 9.5 minutes (569 s) on 8 cores with nothing else running.

The longer records are make targets outside CI, each written with the run
that made it.

| Target | Record |
|---|---|
| `make op` | every core device's saturation margin, and those of the bias and amplifier devices that set currents, at each corner, in `doc/op_margins.txt` |
| `make crossed` | every bench of a binding row, and the rewake bench, once at six of the crossings of the supply, temperature and passive corners that no locked corner covers, all with slow or fast transistors, the ac bench with 30 mismatch samples, with each row's verdict, in `doc/crossed_corners.txt` (10 minutes on 8 cores) |
| `make characteristics` | the datasheet's characteristics for integration (output impedance, pin capacitances, rfin level, compression, isolation, supply rejection) |
| `make baseband-curve` | the datasheet's curve of Gm through the mixer against the baseband's impedance |
| `make results`, `make datasheet` | the results tables of this README and of the datasheet from the last sign-off run |
| `make model-params`, `make plots` | the fitted model parameters and the datasheet's curves from the last sign-off run |

The noise split bench, `signoff sim signoff/jiant.toml noise_split --corner C`,
prints every core device group's share of the noise figure at 200, 550 and
900 MHz.

To use the model, compile `model/lnta.sv` with the chip's testbench
(`iverilog -g2012`) and name a parameter file with
`+lnta_params=model/params/typical.params`; section 8 of the datasheet
gives its ports and equations.

## 3. Tools

The project needs the following on the machine.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs the benches at every corner and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 | simulator, with the kit's OSDI models |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |
| tclsh 8.6 with tcltest | bench post-processing, the model fit and tests |
| Icarus Verilog 13 | runs the model in the model bench and its testbench |
| patch | applies planted bugs to copies in the tests |
| gnuplot | the datasheet's curves (`make plots`, `make baseband-curve`); not used by CI, and not installed by it |
| Magic 8.3 | draws the core from the kit's device generators; signoff extracts it |
| KLayout with its Python module | the layout picture; signoff's DRC |
| Netgen | signoff's LVS |

## 4. Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block: lnta (top), lnta_core, lnta_cmfb, lnta_bias |
| benches/ | one ngspice deck a bench; rigs/ holds each bench's wiring and measurement, fixtures/ the source, mixer and baseband models, post/ the Tcl post-processing |
| signoff/ | the configuration, the locked limits and the pending list |
| layout/ | the core's layout script, and the configuration that `make merged` extracts it with |
| crossed/ | the configuration of the passive crossings, outside CI |
| model/ | the real-number model (lnta.sv), its fit and command bench, the rigs of its transistor runs, its Icarus tone bench and the fitted parameters of each corner (params/, generated by the model bench, copied by `make model-params`) |
| tools/ | the finger merge, the results, model and characteristics tables, the datasheet curves, the layout picture and the crossed-corner runner |
| tests/ | known-answer cases for the measurements (cases/) and planted faults (faults/) |
| doc/ | datasheet with its curves (plots/), design review, design notes, recorded margins and crossed corners, layout picture |
