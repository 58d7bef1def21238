SUNTAP datasheet
================

SUNTAP is a 1.5 GHz inductively degenerated cascode LNA hard macro on SKY130 with a production self-test. The
drawn core is the cascode (lna_core), its constant-gm bias (lna_bias) and the test-tone injector (tone_inj). Unless
a table says otherwise, every figure below is from the CI run of ``signoff run signoff/suntap.toml`` (``.ci/run`` on
a clean clone) at the four corners of the specification and both ends of the bond-wire range, with the three drawn
blocks simulated from their extracted layouts and the detector, baseline, comparator, decap, sequencer buffers and
the lumped Ld from their schematics. These figures are marked "extracted". lna_core is simulated from a reduction
of its rc extraction that bench reduction_check holds within 0.2 dB of S11 and 0.05 of K of the full extraction
at every corner (section "Extraction of the core"). Figures marked "model" come from
the real-number model ``model/suntap_rn.sv``, whose parameters the model bench fits at the same corner on the same
netlists.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.62 V
     - 85 C
     - high
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ff_cold
     - fast
     - 1.98 V
     - -40 C
     - low

The application circuit is a 50 ohm source, a 22 pF DC block and an off-chip gate inductor of 13.6 nH (Q 30) into
RFIN, a bond wire of 0.5 to 1.0 nH (Q 20) from LSRC to ground, VDD through a 1 nH bond wire, VSS through down-bonds
to the paddle of at most 0.2 nH (Q 20), and the mixer's 200 fF on RFOUT. The same gate inductor serves every corner.
It was chosen once on the faithful netlist of the extracted core from a sweep of 12.8 to 14.4 nH (``make
lg-sweep``, doc/lg_sweep.txt): at 13.6 nH the worst S11 over the corners and bond-wire ends is -13.27 dB, against
-12.98 dB at 13.2 nH and -13.01 dB at 14.0 nH.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Requirement
   * - RFIN
     - in
     - 13.6 nH off-chip gate inductor and 22 pF DC block from the 50 ohm source
   * - LSRC
     - in/out
     - bond wire of 0.5 to 1.0 nH to ground
   * - RFOUT
     - out
     - mixer input of 200 fF; 50 ohm ports are AC-coupled for S-parameters
   * - TONE
     - in
     - 1.5 GHz at -10 dBm from a 50 ohm generator, test mode only
   * - TEST_EN, CLK
     - in
     - 100 MHz clock in test mode; TEST_EN low resets the sequencer
   * - VREF
     - in
     - 0.175 V
   * - ATB
     - out
     - 2 pF for the settling figure; the flags hold with 50 pF
   * - PASS, FAIL
     - out
     - 1 pF tester inputs
   * - VDD
     - supply
     - 1.62 to 1.98 V through a 1 nH bond wire
   * - VSS
     - supply
     - at most 0.2 nH to the board's ground (every row holds there); K stays above 1 up to 0.26 nH

The largest VSS inductance (Q 20) at which K stays above 1 from 10 MHz to 10 GHz at both bond-wire ends is 0.29 nH
at tt, 0.34 nH at ss_cold and 0.26 nH at ff_cold (``make vss-sweep``, doc/vss_sweep.txt, extracted), so the pin
needs 0.2 nH or less. On the earlier core and its first reduction, which read K too high, the sweep gave 0.63 to 0.77 nH. The decap has 8 ohm
of poly in series to damp its resonance with the VDD and VSS wires near 0.9 GHz, and the cascode gate is decoupled
to VDD.

Small-signal figures at 1.5 GHz
-------------------------------

S-parameters are taken with 50 ohm ports at the board side of the DC block and at RFOUT (AC-coupled), with the
mixer load present (bench sp). K and abs(Delta) are the extremes over 10 MHz to 10 GHz. Extracted.

.. list-table::
   :header-rows: 1

   * - Corner, bond wire
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
     - least K
     - greatest abs(Delta)
   * - tt, 0.5 nH
     - 18.36
     - -14.77
     - 0.95
     - 1.42
     - 0.754
   * - tt, 1 nH
     - 15.65
     - -16.42
     - 1.00
     - 1.52
     - 0.785
   * - ss_hot, 0.5 nH
     - 18.07
     - -13.41
     - 1.18
     - 1.35
     - 0.777
   * - ss_hot, 1 nH
     - 15.49
     - -16.55
     - 1.24
     - 1.34
     - 0.817
   * - ss_cold, 0.5 nH
     - 17.75
     - -13.27
     - 0.80
     - 1.56
     - 0.764
   * - ss_cold, 1 nH
     - 15.20
     - -17.49
     - 0.84
     - 1.45
     - 0.801
   * - ff_cold, 0.5 nH
     - 18.85
     - -16.24
     - 0.72
     - 1.28
     - 0.736
   * - ff_cold, 1 nH
     - 15.93
     - -14.40
     - 0.76
     - 1.76
     - 0.753

S11 at typical misses the stretch figure of -15 dB at the short bond wire (-14.77 dB). The extraction adds about
70 fF of wiring at RFIN, the off injector 9 to 10 fF and the route from the pad 2.9 fF.

Every NF figure is a .noise estimate (bench noise), with the output port noiseless and the source taken at 290 K.
It includes the gate resistance of M1 as the extraction gives it, with each finger's channel poly taken at its
distributed value (2.8 ohm from RFIN to the 120 gates, both ends of every finger contacted), the gate-bias
resistor and the loss of Lg. The kit's nfet_01v8 carries no correlated induced gate
noise. ngspice has no periodic noise analysis, so the noise of the test circuits in their off state is included only
as .noise sees it.

The kit's model leaves out induced gate noise, so its effect was estimated at tt (``make nf-induced``,
doc/nf_induced.txt, extracted). M1's own drain noise and the transfers from unit currents between its gate, drain
and source to the output were taken from .noise and AC runs of the same deck, and van der Ziel's gate noise was
added with delta = 2 gamma and a correlation of 0.395j. gamma comes out at 1.73 to 1.74 from the drain conductance of a
copy of M1 at zero drain voltage, and Cgs is the model's intrinsic 265 fF. The estimate raises NF at 1.5 GHz from
0.95 to 0.99 dB at the 0.5 nH bond wire and from 1.00 to 1.04 dB at 1 nH. The correlation takes back about a third
of the gate noise alone. Counting the 118 fF of overlap in Cgs gives 1.05 and 1.10 dB.

Linearity
---------

IIP3 is taken in the application: the 50 ohm source, the mixer's 200 fF and no 50 ohm port. The model bench
(``benches/model.tcl``) sweeps the available power of a single tone at 1.5 GHz through the whole circuit on
transistors, fits k1 and k3 of y = k1 x + k3 x^3 to the fundamental at RFOUT (x is the incident wave at the RF
port), and runs two tones 20 MHz apart through the model in Icarus. V_IP3 = 2 sqrt(k1/(3 abs(k3))) gives the same
figure within 0.01 dB. The fit keeps the points within 10 % of the weakest point's gain. The model is a cubic, so
its input P1dB lies 9.6 dB under its IIP3 (``make linearity``, doc/linearity.txt, which also lists the transistors'
gain at each level of the sweep beside the model's).

.. list-table::
   :header-rows: 1

   * - Corner, bond wire
     - k1 (V/V)
     - k3 (V/V^3)
     - IIP3 (dBm)
     - input P1dB (dBm)
   * - tt, 0.5 nH
     - 23.96
     - -491
     - -1.87
     - -11.54
   * - tt, 1 nH
     - 18.34
     - -212
     - 0.62
     - -9.02
   * - ss_hot, 0.5 nH
     - 26.47
     - -665
     - -2.75
     - -12.42
   * - ss_hot, 1 nH
     - 20.36
     - -308
     - -0.55
     - -10.22
   * - ss_cold, 0.5 nH
     - 24.35
     - -890
     - -4.38
     - -14.02
   * - ss_cold, 1 nH
     - 18.73
     - -384
     - -1.87
     - -11.54
   * - ff_cold, 0.5 nH
     - 22.58
     - -473
     - -1.96
     - -11.63
   * - ff_cold, 1 nH
     - 16.99
     - -163
     - 1.43
     - -8.24

The specification asks for at least -12 dBm. Compression starts at M1's gate-source swing, which the input
network's Q multiplies, not at the output stage: a load resistor of ten times the value raised the gain into the
mixer by 8.5 dB at ss_cold and lowered IIP3 by only 1 dB (doc/failures.rst). IIP3 and P1dB are from the model,
with k1 and k3 from the extracted transistors.

Curves
------

The curves below come from the extracted layout of the drawn blocks, in signoff sim runs of benches sp_sweep and
noise_sweep of records/records.toml (``make plots``), with the 0.75 nH bond wire. NF is a .noise estimate with the
source at 290 K. The figures at 1.5 GHz read from the same data, including tt at both bond-wire ends, are in
doc/curves.txt.

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 (dB)
     - S21 (dB)
     - S22 (dB)
     - NF (dB)
   * - tt
     - -21.83
     - 16.91
     - -9.29
     - 0.97
   * - ss_hot
     - -19.22
     - 16.69
     - -7.49
     - 1.21
   * - ss_cold
     - -19.82
     - 16.39
     - -8.17
     - 0.82
   * - ff_cold
     - -20.11
     - 17.28
     - -11.67
     - 0.74

.. image:: sparams.png
   :width: 70%

.. image:: nf.png
   :width: 70%

Bias and power
--------------

Both nfets of the beta multiplier sit under cascodes, so their drains stay at one voltage over the corners and the
supply, and its mirrors are lvt pfets. M1's replica is drawn at both ends of M1's array and the cascode's replica
at both ends of M2's, so the replica shares M1's pitch, diffusion and finger width. The table gives M1's
transconductance and the macro's supply current in normal operation before the cascodes were added (lna_bias of
commit 2b3c44c, schematic) and now, from operating points of the whole circuit with the drawn blocks extracted
(``make bias-record``, doc/bias.txt).

.. list-table::
   :header-rows: 1

   * - Corner
     - M1 gm before (mS)
     - M1 gm now (mS)
     - Supply current at 1.62 / 1.8 / 1.98 V before (mA)
     - Supply current at 1.62 / 1.8 / 1.98 V now (mA)
   * - tt
     - 104.9
     - 106.9
     - 7.97 / 9.80 / 11.42
     - 9.66 / 10.21 / 10.71
   * - ss_hot
     - 91.1
     - 89.5
     - 9.04 / 10.32 / 11.51
     - 8.96 / 9.38 / 9.76
   * - ss_cold
     - 79.3
     - 90.1
     - 5.49 / 6.83 / 8.08
     - 6.74 / 7.17 / 7.61
   * - ff_cold
     - 123.6
     - 133.4
     - 5.63 / 8.03 / 10.25
     - 10.23 / 11.01 / 11.72

M1's gm is given at each corner's own supply. Its spread that remains follows the reference resistor's corner
(high at ss, low at ff), as a constant-gm bias does. Beside M1's 9.61 mA the bias and the off test circuits draw
0.60 mA at tt, against the 0.4 mA that the plan budgeted for the bias.

Supply power in normal operation (bench top, extracted, at each corner's own supply):

.. list-table::
   :header-rows: 1

   * - Corner
     - Power, 0.5 nH (mW)
     - Power, 1 nH (mW)
   * - tt
     - 18.61
     - 18.16
   * - ss_hot
     - 14.68
     - 14.37
   * - ss_cold
     - 11.06
     - 10.82
   * - ff_cold
     - 23.56
     - 22.87

The specification limits supply power at typical only: 18.4 mW at tt with the 0.75 nH bond wire, against 20 mW.
With the replicas drawn beside M1 the extracted macro draws 10.21 mA at tt, 2 % above its schematic's 10.02 mA;
with the replicas in lna_bias's schematic and the first reduction of the core it drew 9.4 mA (16.9 mW).
The test circuits draw no static current with TEST_EN low.

The bias starts within 3.17 us of the end of a 100 ns supply ramp at every corner, and follows a 100 us ramp
(bench startup, extracted). The drawn bias alone starts within 0.06 us (bench bias_start of
signoff/lna_bias.toml) with the replica stack of the core as its load. The whole-circuit transient gain from the
incident wave to a 50 ohm load is 15.1 to 18.7 dB over the corners (bench top, extracted).

Drawn blocks
------------

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um²)
     - Layout
     - Row on the block alone
   * - lna_core
     - 5,637
     - M1 as one array of 120 fingers of 4 um with two replica fingers and a dummy each side at both ends, M2 as
       one array of 120 fingers of 8 um with the cascode replica at both ends likewise, each array in its own
       fully contacted guard ring, 4 um m2 and m3 straps, every gate contacted at both finger ends, the cascode
       gate on an m4 sheet bridged to four 20 um MIM plates
     - core_s21, S21 of the drawn core with the bias from the bench
   * - lna_bias
     - 4,152
     - beta-multiplier pair interdigitated with dummies, the pfet mirrors in one interdigitated array with a dummy
       at each end, straight resistors, a row of MIM capacitors
     - bias_start, start-up of the drawn bias alone
   * - tone_inj
     - 160
     - pass switch, hold and the hold's ten-finger reference in one nfet row on the VSS rail, the reference's 8 um
       pfet above them, the 6 um series MIM beside them with its bottom plate on the switch side
     - inj_z and inj_off, series impedance of the injector when on and its capacitance on RFIN when off

The areas are signoff's figures (CELL.area_um2) from ``signoff run signoff/CELL.toml``, which also holds each block
to zero DRC errors and an LVS match. The three drawn blocks take 9,949 um² together, and the sequencer's placed and
routed block from the stock flow (bench seq_flow) takes a 60 x 60 um die, 3,600 um², with 810 um² of standard
cells. The detector, baseline, comparator, decap and the on-chip Ld are not drawn, so no area is given for the
macro as a whole; the 13,549 um² of the drawn parts is its lower bound. Pictures: doc/layout_lna_core.png, doc/layout_lna_bias.png and
doc/layout_tone_inj.png (``make layout-png``).

.. image:: layout_lna_core.png
   :width: 40%

.. image:: layout_lna_bias.png
   :width: 40%

.. image:: layout_tone_inj.png
   :width: 30%

Extraction of the core
----------------------

Magic's rc extraction of lna_core (``signoff extract``) holds every finger as a device of its own and 14,223
resistors of straps, rings and gate poly, which a whole-circuit transient cannot afford in CI. The benches take
the same extraction reduced by scripts/reduce_extraction.py (``make reduced``). The fingers of each device become
one finger with m and mult equal to the finger count, so that the kit's body resistors, which it gives each
instance, and its mismatch scale with the count. Terminal groups whose node sets meet are joined (the bodies of M1
and M2 share the substrate's nodes), and each net's resistor mesh is reduced onto its main node and all its
terminal groups at once, with each group's current shared equally among its terminals. Magic lumps each finger's
channel poly at R/2 to each contacted end, where the distributed gate gives R/12 with both ends contacted, so each
finger's gate takes R/6 off (doc/failures.rst). Every extracted capacitor goes to its net's main node.

The reference is the full extraction with the same gate correction and each net's capacitance on its pin. Bench
reduction_check runs the sp deck on both at every corner and both bond-wire ends in CI, against project rows of
at most 0.2 dB of S11 (reduction_s11) and 0.05 of K (reduction_k).

.. list-table::
   :header-rows: 1

   * - Corner, bond wire
     - S11, reduced (dB)
     - S11, reference (dB)
     - least K, reduced
     - least K, reference
   * - tt, 0.5 nH
     - -14.766
     - -14.769
     - 1.420
     - 1.418
   * - tt, 1 nH
     - -16.421
     - -16.424
     - 1.518
     - 1.519
   * - ss_hot, 0.5 nH
     - -13.407
     - -13.410
     - 1.349
     - 1.346
   * - ss_hot, 1 nH
     - -16.547
     - -16.552
     - 1.336
     - 1.336
   * - ss_cold, 0.5 nH
     - -13.272
     - -13.275
     - 1.559
     - 1.557
   * - ss_cold, 1 nH
     - -17.490
     - -17.496
     - 1.448
     - 1.448
   * - ff_cold, 0.5 nH
     - -16.243
     - -16.249
     - 1.276
     - 1.276
   * - ff_cold, 1 nH
     - -14.395
     - -14.397
     - 1.761
     - 1.763

The reduction reads within 0.0064 dB of S11 and 0.0023 of K of the reference. The rc netlist that signoff extracts
is not used by the benches: it spreads each net's capacitance over four of the net's nodes, some of them gate
terminals behind the fingers' poly, and keeps the lumped gate, and reads S11 -14.06 dB at ss_cold with the 0.5 nH
bond wire and K 1.45 at ff_cold, 0.8 dB and 0.17 better than the reference. Magic's distributed rc netlist counts
each net's coupling capacitance again to substrate and is not used either (``make cap-check``, doc/cap_check.txt).

Test mode
---------

The test needs no RF probe and no calibration of the part:

#. Hold TEST_EN low, apply VDD, a 1.5 GHz tone of -10 dBm at the TONE pad from a 50 ohm generator, VREF of
   0.175 V, and the 100 MHz clock at CLK. RFIN stays terminated by the application's source.
#. Raise TEST_EN at least 5 us after VDD has reached its level, once the bias has settled (bench startup). A
   test raised before then can read FAIL on a healthy part. The sequencer counts 10 ns cycles from the first
   clock edge after TEST_EN has been synchronised.
#. Read PASS and FAIL 500 ns after TEST_EN rose. Exactly one is high, and it stays high until TEST_EN falls.
#. Lower TEST_EN to clear both flags and power the test circuits down. A new test may start at once.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Action
   * - 0 to 19
     - detector on, the hold node tracks detbuf, tone at the pad with the injector off
   * - 20
     - sample falls: the hold node keeps detbuf less VREF/10 (17.5 mV)
   * - 21
     - comparator clocked, comp must read low (detbuf above the hold node)
   * - 22 to 30
     - injector on, the detector settles to the injected tone
   * - 31
     - comparator clocked, comp must read high (detbuf dropped by more than VREF/10)
   * - 32
     - PASS if the first read was low and the second high, FAIL otherwise; injector off

The threshold of VREF/10 sits between the two rows that the specification sets on the detector step with a
-30 dBm tone at the core input: at least 30 mV with the core healthy and under 5 mV with the cascode bias
removed. A stuck comparator or a dead detector fails one of the two reads and gives FAIL.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Range over corners
     - Bench
   * - Tone attenuation, RF-port over TONE-port transfer to RFOUT
     - 17 to 23 dB
     - 19.0 (ss_cold) to 21.3 dB (ff_cold), 20.2 dB at tt
     - inj
   * - Detector step on ATB, -30 dBm at the core input, healthy core
     - at least 30 mV
     - 96.7 to 237 mV
     - selftest
   * - Detector step on ATB, cascode bias removed
     - at most 5 mV
     - 0.013 to 0.055 mV
     - selftest_nocas
   * - Detector settling on ATB within 5 %, 2 pF load, across the load
     - at most 50 ns
     - 16.2 to 28.1 ns
     - selftest
   * - Ripple on ATB against the board's ground after injection, 2 pF load
     - none
     - 9.1 to 13.0 mV peak to peak
     - selftest
   * - TEST_EN to a latched flag
     - at most 500 ns
     - 326 to 327 ns
     - selftest
   * - Peak drain-source voltage of the cascode device in test mode
     - at most 1.98 V
     - 1.19 to 1.53 V
     - selftest

The flags read PASS with the core healthy and FAIL with the cascode bias removed at every corner and in five
mismatch samples at tt, both with the tone calibrated to -30 dBm at the core and at the fixed -10 dBm. At that
fixed level the core sees -29.3 to -31.6 dBm. A 50 pF load on ATB does not change the flags, because ATB has a
follower of its own; the settling figure holds for 2 pF. The self-test benches print the fixed-level flags whatever
the calibration gives, so a core that does not amplify reads as FAIL (the planted fault tests/faults/dead_core.patch
prints pass_fixed_ok = 0). Extracted.

The detector's step and settling are read across the ATB load, from ATB to the chip's VSS where the load returns.
Against the board's ground ATB also carries the chip's ground bounce at 1.5 GHz, the RF current in the VSS
down-bonds, which a DC reading of ATB does not see. The detector settles within 18.2 ns at fast devices, 85 C and
1.62 V (project row det_settle_ff_hot_lv), and every row holds at the crossings of the specification's ranges
(``make crossings``, doc/crossings.rst).

The attenuation is 20.2 dB at tt with Lg at 13.6 nH.

With the injector off, its switch is open and the series capacitor's bottom plate floats. A weak-inversion nfet
holds that node at VSS, with a tenth of the current of a 0.8 to 2.4 uA reference. RFIN then carries the series
capacitor in series with the node's own capacitance, 9.0 to 9.8 fF over the corners (row inj_off of tone_inj,
at most 70 fF, extracted). The injector therefore loads RFIN by about 70 fF more when on than when off, so
selftest_nocas, whose RFOUT carries nothing, checks the calibrated tone on the healthy core at RFOUT before it
removes the cascode bias, as selftest does.

Comparator
----------

The StrongARM comparator's offset over 30 mismatch samples (bench cmp_offset, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
   * - tt
     - 1.47
     - 1.52
   * - ss_cold
     - 3.55
     - 2.08

The specification holds the sigma to 4 mV. Most of the mean is an artefact of the bench's clocking, whose 16 ns low
phase does not let the kickback on the sampled input settle. With the sequencer's own spacing of 100 ns, the
systematic offset found at the trip point by bisection (bench cmp_trip, no mismatch) is -0.09 mV at tt, -0.03 mV at
ss_hot, -0.16 mV at ss_cold and +0.09 mV at ff_cold. With the input held within 0.2 mV of that trip point, the two
inputs of the SR latch are never high together at any corner (row cmp_nor_overlap, 0 ns), and a decision at 3 mV of
overdrive takes 1.1 to 3.0 ns.

Real-number model
-----------------

``model/suntap_rn.sv`` stands for the macro in the chip's simulations. RFIN and TONE are real inputs that carry the
incident wave of a 50 ohm generator (half its EMF), RFOUT and ATB are real outputs in volts, and the logic pins are
as on the macro. Times are in ns, and the sources carry no timescale, so the simulator's command file gives
``+timescale+1ns/1ps``. The core is a Norton source: the current (k1 x + k3 x^3)/abs(Z_out) drives abs(Z_out)
alone, which gives the gain into the mixer, or abs(Z_out || PORT_OHM), which gives S21 into a port. The model adds
the input-referred noise of the .noise run as an incident wave of density (F - 1) k 290 K 50 ohm over
NOISE_BW_HZ about 1.5 GHz, from seeded ``$dist_normal`` quadratures. In test mode the tone reaches the core
through ATTEN_DB, the detector's output falls by DET_GAIN times the squared RFOUT amplitude with a first-order
time constant, the hold node keeps detbuf less VREF/10, the comparator reads detbuf against it, and the sequencer
``rtl/seq.sv`` itself runs the test.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Source
   * - K1, K3
     - 14, -150
     - model bench: transistor power sweep at the corner, fit
   * - ZOUT_RE, ZOUT_IM
     - 70, 0 ohm
     - model bench: AC run, current into RFOUT with the source terminated
   * - NF_DB
     - 1.2 dB
     - model bench: .noise at 1.5 GHz in the application load
   * - PORT_OHM
     - 0 (mixer load alone)
     - 50 for S-parameter figures
   * - NOISE_BW_HZ, SEED
     - 50 MHz, 1
     - stated bandwidth and seed of the noise
   * - ATTEN_DB
     - 20.2 dB
     - bench inj at tt
   * - FEEDTHROUGH_DB
     - -35 dB
     - core output with the cascode bias removed, against a healthy core; the square roots of the two detector
       steps' ratio give -32 to -42 dB over the corners
   * - DET_BASE_V, DET_GAIN, DET_TAU_NS
     - 0.82 V, 5 /V, 7 ns
     - round figures near the self-test run at tt, not fitted at each corner
   * - THRESHOLD_RATIO, CMP_OFFSET_V
     - 0.1, 0 V
     - the design's threshold; the comparator's offset is left to the user

The model bench compares the model's S21 into a 50 ohm port with the transistors' .sp at 1.5 GHz. The two agree
within 0.058 dB at every corner and bond-wire end (row model_s21, at most 1 dB), and the fitted k1 lies within
0.7 % of the AC run's gain. Test benches can clear ``cascode_on`` for a part with its cascode bias removed, or
force ``comp`` for a stuck comparator.

Sequencer
---------

``rtl/seq.sv`` is checked by the seq_sim bench: a self-checking Icarus testbench around the model runs a healthy
part (PASS), the cascode bias removed (FAIL), the comparator stuck high and stuck low (FAIL), TEST_EN dropped
mid-sequence (both flags low), and a repeated test, and checks that the flags latch within 500 ns of TEST_EN and
clear when it falls. A reset test starts every input and register unknown, drives TEST_EN low, and counts the
outputs that are X or Z. Both counts are 0 (rows seq_bench and seq_reset).

The stock OpenROAD flow (platform sky130hd, ``flow/seq``) places and routes the sequencer with the 100 MHz clock,
the slow Liberty view at 1.60 V and -40 C, the fast one at 1.95 V and -40 C, and a 5 % derate. It routes with no
violation, with 1.31 ns of setup slack and 0.10 ns of hold slack at worst (bench seq_flow, rows seq_route,
seq_setup and seq_hold). The block holds 92 cells, 15 of them flip-flops.
