# SUNTAP

SUNTAP is a 1.5 GHz low-noise amplifier hard macro for the front end of a satellite-navigation receiver on SKY130
(sky130A). It is an inductively degenerated cascode whose headline figure is noise figure, with a production
self-test that grades parts without RF probing. In test mode a tone is switched into the core input through a
capacitive attenuator, a square-law detector senses the amplifier output, and a StrongARM comparator decides
against a threshold that sits 17.5 mV below the detector's own tracked baseline, so the tester needs only a fixed
tone level, a clock, a reference and two flag inputs.

```
                                   VDD (1 nH bond wire)     decap 25 pF + 8 ohm
                                    |
                                  ind_ld (10.5 nH, Q 8)
                                    |
 RF port -- 22 pF -- Lg 13.6 nH -- RFIN ---- lna_core (M1 480 um, M2 960 um) ---- RFOUT -- mixer 200 fF
                                    |          |      |                            |
 TONE (-10 dBm) -- tone_inj --------+        LSRC   vbg, vcas <-- lna_bias        pdet --- ATB
                                               |                     |  vbd         |
                                          bond wire 0.5 to 1 nH      +--------------+ detbuf
                                                                                    |
                                         VREF --- bline (hold = baseline - VREF/10) |
                                                    |                               |
                                                   sarm (inp = hold, inn = detbuf) -+
                                                    | comp
                               CLK, TEST_EN ----- seq (SystemVerilog) ---- PASS, FAIL

 VSS: down-bonds to the paddle, at most 0.2 nH.  Drawn in Magic: lna_core, lna_bias, tone_inj.
```

## Results

Every figure below is the worst over the corners tt, ss_hot, ss_cold and ff_cold and both bond-wire ends (0.5 and
1 nH), from the CI run of `signoff run signoff/suntap.toml` (verdict SIGNOFF PASS). "Extracted" means that the three
drawn blocks, lna_core (a reduction of its rc extraction that bench reduction_check holds to the full extraction), lna_bias and tone_inj, are
simulated from their extracted layouts, and the detector, baseline, comparator, decap, Ld and the sequencer's
buffers from their schematics; signoff's own table calls such a figure "met on the schematic" because some blocks
in the bench are not drawn. The comparator's rows come from a bench that holds the comparator alone, a schematic.
"Model" means the real-number model `model/suntap_rn.sv`, with k1, k3, Z_out and NF fitted at the same corner on the
same netlists. The whole table, with every locked and project row, is in [spec/table.md](spec/table.md).

| Figure | Limit | Worst | Where | Bench | From |
|---|---|---|---|---|---|
| S21 at 1.5 GHz | at least 11 dB | 15.2 dB | ss_cold, 1 nH | sp | extracted |
| S11 at 1.5 GHz | at most -10 dB | -13.3 dB | ss_cold, 0.5 nH | sp | extracted |
| S11 at 1.5 GHz with 0.5 dB of margin (project row) | at most -10.5 dB | -13.3 dB | ss_cold, 0.5 nH | sp | extracted |
| NF at 1.5 GHz (.noise estimate) | at most 4.0 dB | 1.24 dB | ss_hot, 1 nH | noise | extracted |
| Rollet K, 10 MHz to 10 GHz | above 1 | 1.28 | ff_cold, 0.5 nH | sp | extracted |
| abs(Delta), 10 MHz to 10 GHz | below 1 | 0.817 | ss_hot, 1 nH | sp | extracted |
| Supply power, typical | at most 20 mW | 18.4 mW | tt | top | extracted |
| Whole-circuit transient gain | at least 11 dB | 15.1 dB | ss_cold, 1 nH | top | extracted |
| Bias start-up after the supply ramp | at most 5 us | 3.16 us | ss_hot, 100 ns ramp | startup | extracted |
| Tone attenuation | 17 to 23 dB | 19.0 to 21.3 dB | ss_cold, ff_cold | inj | extracted |
| Detector step, -30 dBm at the core, healthy | at least 30 mV | 96.7 mV | ss_hot, 1 nH | selftest | extracted |
| Detector step, cascode bias removed | at most 5 mV | 0.055 mV | ff_cold, 0.5 nH | selftest_nocas | extracted |
| Detector settling on ATB (2 pF) | at most 50 ns | 28.1 ns | ss_hot, 1 nH | selftest | extracted |
| Flags read PASS, healthy core, and FAIL, cascode bias removed | 1 | 1 | every corner and 5 mismatch samples | selftest, selftest_nocas | extracted |
| Flags at the fixed -10 dBm TONE level | 1 | 1 | every corner and 5 mismatch samples | selftest, selftest_nocas | extracted |
| TEST_EN to a latched flag | at most 500 ns | 327 ns | ss_cold, 0.5 nH | selftest | extracted |
| Comparator offset sigma, untrimmed | at most 4 mV | 1.52 mV (mean 1.47 mV) | tt, 30 samples | cmp_offset | schematic |
| IIP3, 50 ohm source and mixer load | at least -12 dBm | -4.38 dBm | ss_cold, 0.5 nH | model | model, k1 and k3 from the extracted transistors |
| Model S21 against the transistors at 1.5 GHz | within 1 dB | 0.058 dB | ss_hot, 0.5 nH | model | model against extracted |
| Input P1dB (record, `make linearity`) | none | -14.0 dBm | ss_cold, 0.5 nH | model | model |
| Reduction of the core against its full rc extraction, S11 and K (project rows) | within 0.2 dB and 0.05 | 0.0064 dB and 0.0023 | ss_cold, 1 nH and ss_hot, 0.5 nH | reduction_check | extracted |
| Sequencer self-checking bench, failed checks | 0 | 0 | | seq_sim | RTL in Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | seq_sim | RTL in Icarus |
| Sequencer routed by the stock flow, violations | 0 | 0 | | seq_flow | sky130hd |
| Setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 | 1.31 ns and 0.10 ns | | seq_flow | sky130hd |
| NF at typical (stretch) | at most 3.0 dB | 1.00 dB | tt, 1 nH | noise | extracted |
| S11 at typical (stretch) | at most -15 dB | -14.8 dB (missed) | tt, 0.5 nH | sp | extracted |

The noise figures come from ngspice's .noise with the source taken at 290 K, and are estimates: the kit's
nfet_01v8 model carries no induced gate noise, and ngspice has no periodic noise analysis. M1's gate resistance
comes from the extraction of its fingers, with their channel poly taken at its distributed value. Adding van der
Ziel's correlated gate noise to M1 raises NF at tt by 0.04 dB (`make nf-induced`, doc/nf_induced.txt).

The drawn blocks each end SIGNOFF PASS on their own configuration (zero DRC errors, LVS match, and rows on the
block alone): lna_core 5,637 um², lna_bias 4,152 um², tone_inj 160 um².

The detector figures are read across the ATB load, which returns to the chip's VSS; against the board's ground ATB
also carries the chip's ground bounce at 1.5 GHz, 7.0 to 10.4 mV peak to peak (doc/datasheet.rst). The project's
own rows, the crossings of the specification's ranges (`make crossings`, doc/crossings.rst) and the records behind
the VSS pin, the Lg value and the bias are described in the datasheet.

`.ci/run` on a clean clone with an empty HOME took 801 s on 8 cores (its log's last line, "CI took 801 s"), of
which `signoff run signoff/suntap.toml` took 746 s (spec 597 s, the four planted faults 148 s), within the 30
minutes that CI aims at. The three drawn blocks' configurations ran beside it and took 15 s (lna_bias), 20 s
(tone_inj) and 132 s (lna_core, whose core_s21 row simulates the full rc extraction). The five longest ngspice runs
of that CI run, read from the times of their run folders' files, were all bench selftest_nocas, which calibrates,
checks the calibrated level and runs two sequences in one deck: 162 s at ff_cold with 0.5 nH, ss_hot with 1 nH and
ff_cold with 1 nH, and 161 s at tt with 1 nH and ss_hot with 0.5 nH. The last run on the design before the faithful
reduction, the floating injector plate and the redrawn core took 1,814 s, with spec at 1,289 s.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | gate of the input device, through the off-chip Lg of 13.6 nH (Q 30), one value for every corner, and a 22 pF DC block from the 50 ohm source |
| LSRC | in/out | source of the input device, to ground through the bond wire (0.5 to 1.0 nH, Q 20) |
| RFOUT | out | cascode drain with the on-chip Ld, drives the 200 fF mixer input |
| TONE | in | test-tone pad, 1.5 GHz at -10 dBm from a 50 ohm generator, in test mode only |
| TEST_EN | in | test mode when high; low resets the sequencer and turns the test circuits off |
| CLK | in | 100 MHz test clock, needed only in test mode |
| VREF | in | threshold reference, 0.175 V; the threshold is VREF/10 |
| ATB | out | buffered detector output in test mode, high impedance otherwise; 2 pF to VSS for the settling figure, and the flags do not depend on its load (checked with 50 pF) |
| PASS, FAIL | out | both low until a test ends; then exactly one is high until TEST_EN falls |
| VDD | supply | 1.62 to 1.98 V through a 1 nH bond wire, -40 to 85 C |
| VSS | supply | down-bonds to the paddle of at most 0.2 nH (Q 20); every row holds there, and K stays above 1 up to 0.26 nH (`make vss-sweep`, doc/vss_sweep.txt) |

## Self-test

The tester raises TEST_EN at least 5 us after power-up (bench startup), with CLK running and the tone at the TONE
pad, and reads PASS and FAIL 500 ns later. The sequence is counted in 10 ns cycles of CLK after TEST_EN has been synchronised.

| Cycle | Action |
|---|---|
| 0 to 19 | detector on, hold tracks detbuf, tone at the pad with the injector off |
| 20 | sample falls: hold keeps detbuf minus VREF/10 |
| 21 | comparator clocked, comp must read low |
| 22 to 31 | injector on, detector settles |
| 31 | comparator clocked, comp must read high |
| 32 | PASS if the first read was low and the second high, FAIL otherwise |

The detector step is quoted for a -30 dBm tone at the core input, meaning the tone drives RFOUT as a -30 dBm signal
at the RF port does. The self-test benches calibrate the generator to that level in the same deck and refuse to
print a figure when the result is more than 0.5 dB off, and they also run the sequence at the fixed -10 dBm that a
tester applies. More detail is in [doc/datasheet.rst](doc/datasheet.rst).

### Model and sequencer

`model/suntap_rn.sv` is the macro for the chip's simulations: the core as a Norton source with a cubic (k1, k3 and
Z_out at 1.5 GHz, so that it gives both the gain into the mixer and S21 into a 50 ohm port), seeded input noise from
.noise, the tone path, the detector's square law, the threshold at VREF/10, the comparator and the sequencer
`rtl/seq.sv` itself. The model bench (`benches/model.tcl`) fits it at each corner from a power sweep of the whole
circuit on transistors and prints IIP3 from two tones through the model and the model's S21 error. The seq_sim bench
runs a self-checking Icarus testbench around the model (healthy part, cascode bias removed, comparator stuck high
and low, TEST_EN dropped mid-sequence, repeated test, flags within 500 ns) and a reset test that counts unknown
outputs. The seq_flow bench takes the sequencer through the stock OpenROAD flow on sky130hd at the slow and fast
Liberty corners with a 5 % derate. The datasheet gives the model's ports and parameters.

signoff runs five planted faults, each a patch to a copy whose first lines say that it is a deliberate test bug:
the bias's start-up device left out (must fail startup), the core's RF input wired to the bias line (must fail
pass_fixed), the cascode bias resistor typed 7 um long instead of 27 um (must fail iip3, a figure of the model),
the flags latched one cycle early (must fail seq_bench), and in tone_inj's own configuration the riser from the
injector's hold device drawn on its source stripe instead of its drain stripe (must fail LVS).

## Building and testing

`make` builds the co-simulated sequencer, draws the three drawn blocks with Magic (`build/layout/CELL.mag`),
extracts the core and reduces its extraction (`build/reduced/lna_core.spice`, with the full reference beside it),
writes the sizing report, and runs the main job: the whole circuit in normal operation at the typical corner, on
the extracted blocks. `make test`
runs the project's own tests and then `signoff run`, whole, on each configuration in `signoff/`: lna_core,
lna_bias and tone_inj (each drawn block alone) and suntap (the whole macro). `.ci/run` installs what is missing
(Debian's Tcl, make, g++ and Python 3, and numpy from PyPI for the reduction of the extracted core) and calls it.
`make plots` installs matplotlib from PyPI into build/venv when the system Python lacks it.

The project needs these tools on the machine: `signoff` (the sign-off command, which judges every locked row, the
drawn blocks' DRC, LVS and extraction, and the planted faults), ngspice 45 with XSPICE d_cosim, Verilator (through
ngspice's vlnggen script), Icarus Verilog 13, Magic, the SKY130 kit in `$PDK_ROOT/sky130A`, Python 3.11, Tcl with tcltest, Yosys and OpenROAD, and
OpenROAD-flow-scripts at `$FLOW_HOME` (platform sky130hd). Only a run whose last line is SIGNOFF PASS is signed off.
In the CI run every configuration, lna_core, lna_bias, tone_inj and suntap, ended SIGNOFF PASS, and
`signoff/pending` lists no open row.

Other targets, each a record outside CI with its output in doc/: `make vss-sweep` (largest VSS inductance for K
above 1, doc/vss_sweep.txt), `make lg-sweep` (S-parameters for five values of Lg, doc/lg_sweep.txt), `make
bias-record` (M1's gm and the supply current across the supply on the extracted blocks, doc/bias.txt), `make crossings` (each block's
shortest bench at the crossings of the specification's ranges, doc/crossings.txt and doc/crossings.rst), `make
reduction-check` (bench reduction_check at every corner, doc/reduction_check.txt), `make cap-check` (Magic's
lumped and distributed capacitance of lines over field against the kit's figures, doc/cap_check.txt), `make
gate-check` (the gate resistance of single fingers in Magic's extraction, doc/gate_check.txt), `make
layout-png` (the layout pictures), `make plots` (S-parameter and NF curves at every corner, doc/sparams.png and
doc/nf.png, with the figures at 1.5 GHz in doc/curves.txt), `make nf-induced` (NF at tt with M1's induced gate
noise added, doc/nf_induced.txt), `make sizing` (doc/sizing.txt), `make nf-width` (doc/nf_width.txt), `make
review-hold` (the self-test with the hold node forced to 0 V and to VDD before the test) and `make table` (copies
the last whole run's table to spec/table.md). `make linearity` (the model bench at every corner and the model's compression and two-tone products from -40 to
0 dBm, doc/linearity.txt), `make seq-sim` (the sequencer's Icarus benches) and `make seq-flow` (the sequencer through the stock OpenROAD flow
in flow/seq, platform sky130hd, slow and fast Liberty corners, into build/seq_flow) run outside signoff as their
benches do.

The sequencer is co-simulated with Verilator rather than Icarus Verilog, because Icarus's libvvp runs only once in
an ngspice process and the self-test benches need a calibration run and a test run in one deck.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level suntap.spice |
| rtl/ | the sequencer in SystemVerilog and its co-simulation wrapper |
| model/ | the real-number model of the macro in SystemVerilog |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice testbenches, the board models and the measurement code in lib/, the model bench and its testbenches in model/, the sequencer's testbenches in seq/ |
| layout/ | one Magic Tcl script a drawn block |
| scripts/ | the sizing script, the reduction of the extracted core, the extraction checks on known structures, the VSS sweep, the layout pictures, the datasheet curves, the induced gate noise estimate and the linearity record |
| records/ | the configuration of the records made outside CI (bias, crossings, curves, induced gate noise) |
| signoff/ | the configuration, the locked rows and the list of open items |
| tests/ | the project's own tests, their cases and the planted faults |
| doc/ | datasheet, design review, design failures, crossings, the records and the layout pictures |
| spec/ | the specification table of the last whole run |
