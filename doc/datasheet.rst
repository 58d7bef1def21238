SUNTAP datasheet
================

SUNTAP is a 1.5 GHz inductively degenerated cascode LNA hard macro on SKY130 with a production self-test. Every
figure below is from the CI run of ``signoff run signoff/suntap.toml`` on schematic netlists with estimated wire
loads, at the four corners of the specification and both ends of the bond-wire range. Each table says where its
figures come from: schematic, extracted layout or model. No block is drawn yet and the real-number model is not
built yet, so every figure here is a schematic figure.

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

The application circuit is a 50 ohm source, a 22 pF DC block and an off-chip gate inductor of 14.2 nH (Q 30) into
RFIN, a bond wire of 0.5 to 1.0 nH (Q 20) from LSRC to ground, VDD through a 1 nH bond wire, and the mixer's 200 fF
on RFOUT. The same gate inductor serves every corner.

Small-signal figures at 1.5 GHz
-------------------------------

S-parameters are taken with 50 ohm ports at the board side of the DC block and at RFOUT (AC-coupled), with the
mixer load present (bench sp). K and abs(Delta) are the extremes over 10 MHz to 10 GHz. Schematic figures.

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
     - -15.69
     - 0.91
     - 2.36
     - 0.773
   * - tt, 1 nH
     - 15.56
     - -16.35
     - 0.96
     - 3.50
     - 0.775
   * - ss_hot, 0.5 nH
     - 18.17
     - -14.19
     - 1.16
     - 2.63
     - 0.776
   * - ss_hot, 1 nH
     - 15.54
     - -18.25
     - 1.22
     - 4.07
     - 0.778
   * - ss_cold, 0.5 nH
     - 17.02
     - -12.06
     - 0.81
     - 3.06
     - 0.770
   * - ss_cold, 1 nH
     - 14.63
     - -21.90
     - 0.86
     - 4.73
     - 0.772
   * - ff_cold, 0.5 nH
     - 18.52
     - -17.62
     - 0.67
     - 2.25
     - 0.766
   * - ff_cold, 1 nH
     - 15.52
     - -13.84
     - 0.72
     - 3.12
     - 0.770

Every NF figure is a .noise estimate (bench noise), with the output port noiseless and the source taken at 290 K.
It includes M1's gate resistance, which the schematic adds as a poly resistor because the kit's model leaves it
out, the gate-bias resistor and the loss of Lg. ngspice has no periodic noise analysis, so the noise of the test
circuits in their off state is included only as .noise sees it.

IIP3 (at least -12 dBm, from the model with the 50 ohm source and the mixer load) is not measured yet, because the
model is not built.

Power and start-up
------------------

Supply power in normal operation is 17.5 mW at tt (bench top, schematic). The core draws 9.3 mA and the bias
0.44 mA. The test circuits draw no static current with TEST_EN low.

The bias starts within 3.09 us of the end of a 100 ns supply ramp at every corner, and follows a 100 us ramp
(bench startup, schematic). The whole-circuit transient gain from the incident wave to a 50 ohm load is 14.5 to
18.4 dB over the corners (bench top, schematic).

Area
----

Not drawn yet.

Test mode
---------

The tester applies a 1.5 GHz tone of -10 dBm at the TONE pad from a 50 ohm generator, VREF of 0.175 V and a 100 MHz
clock, raises TEST_EN, and reads the flags 500 ns later. The threshold is VREF/10 below the detector's baseline.
The cycle table is in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Range over corners
     - Bench
   * - Tone attenuation, RF-port over TONE-port transfer to RFOUT
     - 17 to 23 dB
     - 20.1 (ss_cold) to 22.6 dB (ff_cold)
     - inj
   * - Detector step on ATB, -30 dBm at the core input, healthy core
     - at least 30 mV
     - 78.8 to 194 mV
     - selftest
   * - Detector step on ATB, cascode bias removed
     - at most 5 mV
     - 0.010 to 0.033 mV
     - selftest_nocas
   * - Detector settling on ATB within 5 %, 2 pF load
     - at most 50 ns
     - 16.3 to 27.6 ns
     - selftest
   * - TEST_EN to a latched flag
     - at most 500 ns
     - 326 to 327 ns
     - selftest
   * - Comparator offset sigma, 30 samples at tt
     - at most 4 mV
     - 1.86 mV
     - cmp_offset
   * - Peak drain-source voltage of the cascode device in test mode
     - at most 1.98 V
     - 1.16 to 1.58 V
     - selftest

The flags read PASS with the core healthy and FAIL with the cascode bias removed at every corner and in five
mismatch samples at tt, both with the tone calibrated to -30 dBm at the core and at the fixed -10 dBm. At that
fixed level the core sees -30.1 to -32.4 dBm. A 50 pF load on ATB does not change the flags, because ATB has a
follower of its own; the settling figure holds for 2 pF. Schematic figures.
