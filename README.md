# SUNTAP

SUNTAP is a 1.5 GHz low-noise amplifier hard macro for the front end of a satellite-navigation receiver on SKY130
(sky130A). It is an inductively degenerated cascode whose headline figure is noise figure, with a production
self-test that grades parts without RF probing. In test mode a tone is switched into the core input through a
capacitive attenuator, a square-law detector senses the amplifier output, and a StrongARM comparator decides
against a threshold that sits 17.5 mV below the detector's own tracked baseline, so the tester needs only a fixed
tone level, a clock, a reference and two flag inputs.

```
                                   VDD (1 nH bond wire)     decap 25 pF
                                    |
                                  ind_ld (10.5 nH, Q 8)
                                    |
 RF port -- 22 pF -- Lg 14.2 nH -- RFIN ---- lna_core (M1 480 um, M2 960 um) ---- RFOUT -- mixer 200 fF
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
```

## Results

Every figure below is the worst over the corners tt, ss_hot, ss_cold and ff_cold and both bond-wire ends (0.5 and
1 nH), from the CI run of `signoff run signoff/suntap.toml` (verdict SIGNOFF OPEN) on schematic netlists with
estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the model is not
built yet. The whole table, with every locked and project row, is in [spec/table.md](spec/table.md).

| Figure | Limit | Worst | Where | Bench | From |
|---|---|---|---|---|---|
| S21 at 1.5 GHz | at least 11 dB | 14.6 dB | ss_cold, 1 nH | sp | schematic |
| S11 at 1.5 GHz | at most -10 dB | -12.1 dB | ss_cold, 0.5 nH | sp | schematic |
| NF at 1.5 GHz (.noise estimate) | at most 4.0 dB | 1.22 dB | ss_hot, 1 nH | noise | schematic |
| Rollet K, 10 MHz to 10 GHz | above 1 | 2.25 | ff_cold, 0.5 nH | sp | schematic |
| abs(Delta), 10 MHz to 10 GHz | below 1 | 0.778 | ss_hot, 1 nH | sp | schematic |
| Supply power, typical | at most 20 mW | 17.5 mW | tt | top | schematic |
| Whole-circuit transient gain | at least 11 dB | 14.5 dB | ss_cold, 1 nH | top | schematic |
| Bias start-up after the supply ramp | at most 5 us | 3.09 us | ss_hot, 100 ns ramp | startup | schematic |
| Tone attenuation | 17 to 23 dB | 20.1 to 22.6 dB | ff_cold | inj | schematic |
| Detector step, -30 dBm at the core, healthy | at least 30 mV | 78.8 mV | ss_hot, 1 nH | selftest | schematic |
| Detector step, cascode bias removed | at most 5 mV | 0.033 mV | ff_cold, 0.5 nH | selftest_nocas | schematic |
| Detector settling on ATB (2 pF) | at most 50 ns | 27.6 ns | ss_hot, 1 nH | selftest | schematic |
| Flags read PASS, healthy core, and FAIL, cascode bias removed | 1 | 1 | every corner and 5 mismatch samples | selftest, selftest_nocas | schematic |
| Flags at the fixed -10 dBm TONE level | 1 | 1 | every corner and 5 mismatch samples | selftest, selftest_nocas | schematic |
| TEST_EN to a latched flag | at most 500 ns | 327 ns | ss_cold, 1 nH | selftest | schematic |
| Comparator offset sigma, untrimmed | at most 4 mV | 1.86 mV | tt, 30 samples | cmp_offset | schematic |
| IIP3 | at least -12 dBm | not measured | | model (not built) | model |
| Model S21 against the transistors | within 1 dB | not measured | | model (not built) | model |
| NF at typical (stretch) | at most 3.0 dB | 0.96 dB | tt, 1 nH | noise | schematic |
| S11 at typical (stretch) | at most -15 dB | -15.7 dB | tt, 0.5 nH | sp | schematic |

The noise figures come from ngspice's .noise with the source taken at 290 K, and are estimates: the kit's
nfet_01v8 model has no gate resistance of its own (the schematic adds it as a poly resistor), and ngspice has no
periodic noise analysis.

The CI run of `signoff run signoff/suntap.toml` took 294 s on 8 cores, and the whole of `.ci/run` 346 s. Each
whole-circuit self-test transient takes well under 150 s of CPU at tt: `signoff sim` of selftest alone (two
420 ns transients) took 51 s of CPU, and of selftest_nocas (a 420 ns and an 860 ns transient) 74 s.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | gate of the input device, through the off-chip Lg of 14.2 nH (Q 30) and a 22 pF DC block from the 50 ohm source |
| LSRC | in/out | source of the input device, to ground through the bond wire (0.5 to 1.0 nH, Q 20) |
| RFOUT | out | cascode drain with the on-chip Ld, drives the 200 fF mixer input |
| TONE | in | test-tone pad, 1.5 GHz at -10 dBm from a 50 ohm generator, in test mode only |
| TEST_EN | in | test mode when high; low resets the sequencer and turns the test circuits off |
| CLK | in | 100 MHz test clock, needed only in test mode |
| VREF | in | threshold reference, 0.175 V; the threshold is VREF/10 |
| ATB | out | buffered detector output in test mode, high impedance otherwise; 2 pF for the settling figure, and the flags do not depend on its load (checked with 50 pF) |
| PASS, FAIL | out | both low until a test ends; then exactly one is high until TEST_EN falls |
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |

## Self-test

The tester raises TEST_EN with CLK running and the tone at the TONE pad, and reads PASS and FAIL 500 ns later. The
sequence is counted in 10 ns cycles of CLK after TEST_EN has been synchronised.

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

## Building and testing

`make` builds the co-simulated sequencer and the sizing report, and runs the main job, the whole circuit in normal
operation at the typical corner. `make test` runs the project's own tests and then `signoff run`, whole, on each
configuration in `signoff/`; `.ci/run` installs what is missing and calls it.

The project needs these tools on the machine: `signoff` (the sign-off command, which judges every locked row and
planted fault), ngspice 45 with XSPICE d_cosim, Verilator (through ngspice's vlnggen script), the SKY130 kit in
`$PDK_ROOT/sky130A`, Python 3.11 and Tcl with tcltest. Only a run that ends in SIGNOFF PASS is signed off. The
current verdict is SIGNOFF OPEN: every item that is not met yet stands in `signoff/pending` with its reason.

Other targets: `make sizing` (doc/sizing.txt), `make nf-width` (the width sweep, doc/nf_width.txt), `make
review-hold` (the self-test with the hold node forced to 0 V and to VDD before the test), `make table` (copies the
last whole run's table to spec/table.md).

The sequencer is co-simulated with Verilator rather than Icarus Verilog, because Icarus's libvvp runs only once in
an ngspice process and the self-test benches need a calibration run and a test run in one deck.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level suntap.spice |
| rtl/ | the sequencer in SystemVerilog and its co-simulation wrapper |
| benches/ | ngspice testbenches, the board models and the measurement code in lib/ |
| scripts/ | the sizing script |
| signoff/ | the configuration, the locked rows and the list of open items |
| tests/ | the project's own tests, their cases and the planted faults |
| doc/ | datasheet, design review, design failures, sizing reports |
| spec/ | the specification table of the last whole run |
