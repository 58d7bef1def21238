SUNTAP datasheet
================

SUNTAP is a 1.5 GHz inductively degenerated cascode LNA hard macro on SKY130 with a production self-test. The
drawn core is the cascode (lna_core), its constant-gm bias (lna_bias) and the test-tone injector (tone_inj). Unless
a table says otherwise, every figure below is from the CI run of ``signoff run signoff/suntap.toml`` (``.ci/run`` on
a clean clone) at the four corners of the specification and both ends of the bond-wire range, with the three drawn
blocks simulated from their extracted layouts and the detector, baseline, comparator, decap, sequencer buffers and
the lumped Ld from their schematics. These figures are marked "extracted". lna_core is simulated from its rc
extraction with the fingers of each device merged and each strap mesh reduced to one resistor a terminal group
(``make reduced``); the section on the extraction gives what that reduction moves. Figures marked "model" come from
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

The application circuit is a 50 ohm source, a 22 pF DC block and an off-chip gate inductor of 12.6 nH (Q 30) into
RFIN, a bond wire of 0.5 to 1.0 nH (Q 20) from LSRC to ground, VDD through a 1 nH bond wire, VSS through down-bonds
to the paddle of at most 0.2 nH (Q 20), and the mixer's 200 fF on RFOUT. The same gate inductor serves every corner.
It was chosen once on the extracted core from a sweep of 12.2 to 14.2 nH (``make lg-sweep``, doc/lg_sweep.txt): at
12.6 nH the worst S11 over the corners and bond-wire ends is -10.9 dB, against -10.8 dB at 12.2 and 13.0 nH and
-9.5 dB at the 14.2 nH that served the schematic.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Requirement
   * - RFIN
     - in
     - 12.6 nH off-chip gate inductor and 22 pF DC block from the 50 ohm source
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
     - at most 0.2 nH to the board's ground (every row holds there); K stays above 1 up to 0.63 nH

The largest VSS inductance (Q 20) at which K stays above 1 from 10 MHz to 10 GHz at both bond-wire ends is 0.69 nH
at tt, 0.77 nH at ss_cold and 0.63 nH at ff_cold (``make vss-sweep``, doc/vss_sweep.txt, extracted). S11 at the
short bond wire falls faster than K with more VSS inductance, so the pin needs 0.2 nH or less. The decap has 8 ohm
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
     - 17.82
     - -12.10
     - 1.19
     - 1.61
     - 0.702
   * - tt, 1 nH
     - 15.22
     - -16.18
     - 1.24
     - 2.60
     - 0.718
   * - ss_hot, 0.5 nH
     - 17.53
     - -11.10
     - 1.49
     - 1.78
     - 0.710
   * - ss_hot, 1 nH
     - 15.06
     - -16.18
     - 1.56
     - 2.70
     - 0.730
   * - ss_cold, 0.5 nH
     - 17.26
     - -10.93
     - 1.00
     - 1.89
     - 0.699
   * - ss_cold, 1 nH
     - 14.81
     - -16.55
     - 1.05
     - 2.80
     - 0.717
   * - ff_cold, 0.5 nH
     - 18.29
     - -13.03
     - 0.89
     - 1.53
     - 0.694
   * - ff_cold, 1 nH
     - 15.47
     - -14.26
     - 0.93
     - 2.42
     - 0.703

S11 at typical misses the stretch figure of -15 dB at the short bond wire (-12.1 dB). The extraction adds about
70 fF at RFIN and resistance in M1's body and M2's gate, which take 2 to 4 dB off S11 at 0.5 nH against the
schematic.

Every NF figure is a .noise estimate (bench noise), with the output port noiseless and the source taken at 290 K.
It includes the gate resistance of M1 as the extraction gives it (5.8 ohm from RFIN to the 120 gates after
reduction), the gate-bias resistor and the loss of Lg. The kit's nfet_01v8 carries no correlated induced gate
noise. ngspice has no periodic noise analysis, so the noise of the test circuits in their off state is included only
as .noise sees it.

The kit's model leaves out induced gate noise, so its effect was estimated at tt (``make nf-induced``,
doc/nf_induced.txt, extracted). M1's own drain noise and the transfers from unit currents between its gate, drain
and source to the output were taken from .noise and AC runs of the same deck, and van der Ziel's gate noise was
added with delta = 2 gamma and a correlation of 0.395j. gamma comes out at 1.75 from the drain conductance of a
copy of M1 at zero drain voltage, and Cgs is the model's intrinsic 264 fF. The estimate raises NF at 1.5 GHz from
1.19 to 1.22 dB at the 0.5 nH bond wire and from 1.24 to 1.27 dB at 1 nH. The correlation takes back about half
of the gate noise alone. Counting the 118 fF of overlap in Cgs gives 1.27 and 1.32 dB.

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
     - 23.32
     - -583
     - -2.73
     - -12.40
   * - tt, 1 nH
     - 17.74
     - -241
     - -0.09
     - -9.75
   * - ss_hot, 0.5 nH
     - 25.52
     - -842
     - -3.93
     - -13.60
   * - ss_hot, 1 nH
     - 19.53
     - -356
     - -1.35
     - -11.00
   * - ss_cold, 0.5 nH
     - 23.53
     - -1082
     - -5.38
     - -15.01
   * - ss_cold, 1 nH
     - 18.02
     - -438
     - -2.61
     - -12.27
   * - ff_cold, 0.5 nH
     - 22.05
     - -580
     - -2.96
     - -12.62
   * - ff_cold, 1 nH
     - 16.47
     - -200
     - 0.40
     - -9.27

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
     - -16.73
     - 16.43
     - -9.09
     - 1.21
   * - ss_hot
     - -15.35
     - 16.22
     - -7.46
     - 1.52
   * - ss_cold
     - -15.32
     - 15.96
     - -8.12
     - 1.02
   * - ff_cold
     - -16.40
     - 16.77
     - -11.19
     - 0.91

.. image:: sparams.png
   :width: 70%

.. image:: nf.png
   :width: 70%

Bias and power
--------------

Both nfets of the beta multiplier sit under cascodes, so their drains stay at one voltage over the corners and the
supply, and its mirrors are lvt pfets. The table gives M1's transconductance and the macro's supply current in
normal operation before this change (lna_bias of commit 2b3c44c) and after it, from operating points of the whole
circuit (``make bias-record``, doc/bias.txt, schematic, because the probe of M1's gm needs the schematic device).

.. list-table::
   :header-rows: 1

   * - Corner
     - M1 gm before (mS)
     - M1 gm after (mS)
     - Supply current at 1.62 / 1.8 / 1.98 V before (mA)
     - Supply current at 1.62 / 1.8 / 1.98 V after (mA)
   * - tt
     - 104.9
     - 106.2
     - 7.97 / 9.80 / 11.42
     - 9.47 / 10.00 / 10.49
   * - ss_hot
     - 91.1
     - 91.4
     - 9.04 / 10.32 / 11.51
     - 9.17 / 9.58 / 9.95
   * - ss_cold
     - 79.3
     - 92.8
     - 5.49 / 6.83 / 8.08
     - 7.00 / 7.42 / 7.82
   * - ff_cold
     - 123.6
     - 128.5
     - 5.63 / 8.03 / 10.25
     - 9.51 / 10.25 / 10.93

M1's gm is given at each corner's own supply. Its spread that remains follows the reference resistor's corner
(high at ss, low at ff), as a constant-gm bias does. The bias draws 0.52 mA at tt, against the 0.4 mA that the plan
budgeted for it.

Supply power in normal operation (bench top, extracted, at each corner's own supply):

.. list-table::
   :header-rows: 1

   * - Corner
     - Power, 0.5 nH (mW)
     - Power, 1 nH (mW)
   * - tt
     - 17.15
     - 16.75
   * - ss_hot
     - 14.13
     - 13.83
   * - ss_cold
     - 10.72
     - 10.49
   * - ff_cold
     - 20.58
     - 20.01

The specification limits supply power at typical only: 16.9 mW at tt with the 0.75 nH bond wire, against 20 mW.
The test circuits draw no static current with TEST_EN low.

The bias starts within 3.18 us of the end of a 100 ns supply ramp at every corner, and follows a 100 us ramp
(bench startup, extracted). The drawn bias alone starts within 0.06 us (bench bias_start of
signoff/lna_bias.toml). The whole-circuit transient gain from the incident wave to a 50 ohm load is 14.7 to
18.1 dB over the corners (bench top, extracted).

Drawn blocks
------------

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um²)
     - Layout
     - Row on the block alone
   * - lna_core
     - 5,439
     - M1 as one array of 120 fingers of 4 um and M2 as one array of 120 fingers of 8 um, each in its own guard
       ring strapped in m1, 4 um m2 and m3 straps, gates contacted at both finger ends, four 20 um MIM plates
     - core_s21, S21 of the drawn core with the bias from the bench
   * - lna_bias
     - 4,152
     - beta-multiplier pair interdigitated with dummies, the six pfet mirrors in one interdigitated array of 28
       fingers with a dummy at each end, straight resistors, a row of MIM capacitors
     - bias_start, start-up of the drawn bias alone
   * - tone_inj
     - 160
     - pass switch, hold and the hold's ten-finger reference in one nfet row on the VSS rail, the reference's 8 um
       pfet above them, the 6 um series MIM beside them with its bottom plate on the switch side
     - inj_z and inj_off, series impedance of the injector when on and its capacitance on RFIN when off

The areas are signoff's figures (CELL.area_um2) from ``signoff run signoff/CELL.toml``, which also holds each block
to zero DRC errors and an LVS match. The three drawn blocks take 9,751 um² together, and the sequencer's placed and
routed block from the stock flow (bench seq_flow) takes a 60 x 60 um die, 3,600 um², with 810 um² of standard
cells. The detector, baseline, comparator, decap and the on-chip Ld are not drawn, so no area is given for the
macro as a whole; the 13,351 um² of the drawn parts is its lower bound. Pictures: doc/layout_lna_core.png, doc/layout_lna_bias.png and
doc/layout_tone_inj.png (``make layout-png``).

.. image:: layout_lna_core.png
   :width: 40%

.. image:: layout_lna_bias.png
   :width: 40%

.. image:: layout_tone_inj.png
   :width: 30%

Extraction of the core
----------------------

Magic's rc extraction of lna_core holds 240 fingers and about 3,900 strap resistors. A whole-circuit self-test
transient on it took 1,900 s of CPU at tt against 77 s on the schematic, past the time that CI allows, so the
benches take the same extraction with the fingers of each device merged (widths, junction areas and perimeters
summed) and each net's resistor mesh replaced by one resistor from the net's main node to each group of terminals,
equal to the group's mean terminal voltage under an equally shared current. Every extracted capacitor is kept on
its net. ``make reduction-check`` (doc/reduction_check.txt) compares the two: sp at every corner, noise and top at
tt.

.. list-table::
   :header-rows: 1

   * - Corner, bond wire
     - S11, full rc (dB)
     - S11, reduced (dB)
     - least K, full rc
     - least K, reduced
   * - tt, 0.5 nH
     - -11.47
     - -12.10
     - 1.53
     - 1.61
   * - ss_hot, 0.5 nH
     - -10.46
     - -11.10
     - 1.69
     - 1.78
   * - ss_cold, 0.5 nH
     - -10.29
     - -10.93
     - 1.82
     - 1.89
   * - ff_cold, 0.5 nH
     - -12.38
     - -13.03
     - 1.44
     - 1.53

The reduction reads S11 about 0.6 dB better at the short bond wire, K up to 0.73 higher at the long one (2.80
against 2.07 at ss_cold, 1 nH), and S21 up to 0.24 dB lower. On the full rc extraction every locked S-parameter
row still holds: S11 -10.29 dB at worst (ss_cold, 0.5 nH), K 1.44 at least (ff_cold, 0.5 nH), abs(Delta) 0.769 at
most (ss_hot, 1 nH), S21 14.83 dB at least (ss_cold, 1 nH). At tt the noise figure moves by 0.03 dB and the power
by 0.03 mW. The figures in the tables above are from the reduced extraction, as signoff judges them.

Test mode
---------

The test needs no RF probe and no calibration of the part:

#. Hold TEST_EN low, apply VDD, a 1.5 GHz tone of -10 dBm at the TONE pad from a 50 ohm generator, VREF of
   0.175 V, and the 100 MHz clock at CLK. RFIN stays terminated by the application's source.
#. Raise TEST_EN. The sequencer counts 10 ns cycles from the first clock edge after TEST_EN has been
   synchronised.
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
     - 19.7 (ss_cold) to 21.9 dB (ff_cold), 20.8 dB at tt
     - inj
   * - Detector step on ATB, -30 dBm at the core input, healthy core
     - at least 30 mV
     - 88.6 to 228 mV
     - selftest
   * - Detector step on ATB, cascode bias removed
     - at most 5 mV
     - 0.013 to 0.055 mV
     - selftest_nocas
   * - Detector settling on ATB within 5 %, 2 pF load, across the load
     - at most 50 ns
     - 16.2 to 28.2 ns
     - selftest
   * - Ripple on ATB against the board's ground after injection, 2 pF load
     - none
     - 7.0 to 10.4 mV peak to peak
     - selftest
   * - TEST_EN to a latched flag
     - at most 500 ns
     - 326 to 327 ns
     - selftest
   * - Peak drain-source voltage of the cascode device in test mode
     - at most 1.98 V
     - 1.19 to 1.54 V
     - selftest

The flags read PASS with the core healthy and FAIL with the cascode bias removed at every corner and in five
mismatch samples at tt, both with the tone calibrated to -30 dBm at the core and at the fixed -10 dBm. At that
fixed level the core sees -29.7 to -31.9 dBm. A 50 pF load on ATB does not change the flags, because ATB has a
follower of its own; the settling figure holds for 2 pF. The self-test benches print the fixed-level flags whatever
the calibration gives, so a core that does not amplify reads as FAIL (the planted fault tests/faults/dead_core.patch
prints pass_fixed_ok = 0). Extracted.

The detector's step and settling are read across the ATB load, from ATB to the chip's VSS where the load returns.
Against the board's ground ATB also carries the chip's ground bounce at 1.5 GHz, the RF current in the VSS
down-bonds, which a DC reading of ATB does not see. The detector settles within 18.9 ns at fast devices, 85 C and
1.62 V (project row det_settle_ff_hot_lv), and every row holds at the crossings of the specification's ranges
(``make crossings``, doc/crossings.rst).

The attenuation was centred near 20 dB with the schematic's gate inductor. Retuning Lg to 12.6 nH lowers the
magnitude of the RF source path at 1.5 GHz and moves it to 20.8 dB at tt.

With the injector off, its switch is open and the series capacitor's bottom plate floats. A weak-inversion nfet
holds that node at VSS, with a tenth of the current of a 0.8 to 2.4 uA reference. RFIN then carries the series
capacitor in series with the node's own capacitance, 9.0 to 9.8 fF over the corners (row inj_off of tone_inj,
at most 70 fF, extracted).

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
     - 20.8 dB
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
within 0.057 dB at every corner and bond-wire end (row model_s21, at most 1 dB), and the fitted k1 lies within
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
