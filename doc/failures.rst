Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made. The figures in these notes
come from the block-level runs made when each failure was met, one bench at one corner with ngspice or ``signoff
sim``; those development decks are not kept in the repository.

Co-simulation
-------------

Icarus runs once a deck
   A deck that ran an .op or .sp before a transient, or two transients, left the sequencer dead in every analysis
   after the first, with ngspice printing "This VVP simulation has already run and can not be reused". Icarus's
   libvvp cannot be restarted inside one ngspice process, and the self-test benches need a calibration run and a
   test run in one deck. The sequencer is co-simulated through Verilator (ngspice's vlnggen), whose library is
   initialised again for every analysis.

Amplifier core and bias
-----------------------

Replica current at a lower drain voltage
   With the M1 replica diode-connected at a drain-source voltage of 0.8 V, M1 at 0.43 V carried 27 % less than
   its current density implied, because of DIBL at L 0.15 um. The replica is stacked under an M2 replica biased
   from vcas, so it sees M1's own drain voltage.

Bias started without its start-up device
   The beta multiplier started with its start-up device removed at three of the four corners, because pbias began
   at 0 V during the supply ramp and the mirrors conducted by themselves. Such a start depends on the ramp and the
   parasitics. Each bias line now has 1 pF to the rail its gate follows, so the mirrors stay off through any ramp
   and only the start-up device starts the loop.

S11 at the short bond wire
   At a width of 640 um S11 was -12.9 dB at 0.5 nH. M1 is 480 um, where the width sweep also finds the least
   noise figure, and Lg was retuned from 12 nH to 14.2 nH on the sp bench, because the formula leaves out the DC
   block and the shunt at RFIN.

save in the s-parameter and noise benches
   A ``save`` line dropped the s-parameter vectors and stopped .noise with "no data saved". These benches save
   everything, and sparams.inc and nf.inc stop with an error when their vectors are missing.

Board model
-----------

pi in a parameter
   board.spice wrote the loss resistors as ``{2*pi*f0*L/Q}``, and ngspice 45 stopped with "Undefined parameter
   [pi]" in every bench that included it. The constant is now written out.

Injector, detector and baseline
-------------------------------

Hold switch dead zone
   With a 0.5 um NMOS and a 1 um PMOS in the hold switch, both devices were off near 0.7 V at ss, -40 C and
   1.62 V, so hold tracked detbuf with 6.7 mV of error at 0.65 V and 56 mV at 0.7 V. The switch is now 2 um and
   4 um, which also cancels part of the NMOS charge injection, and tracks up to 0.75 V at ss_cold.

detbuf too low at the slow corners
   With 10 um followers detbuf fell to 0.50 V with the tone at ss_cold, the bottom of the comparator's input
   range. The followers are 20 um, which raises detbuf by about 40 mV.

Detector step too large
   An 18.8 kOhm load gave a 350 mV step, because the square-law device sits in moderate inversion at about twice
   its replica's current. The load is 4.9 kOhm.

Attenuation measured with both generators on
   When ``alter`` failed on a missing source, ngspice printed an error and went on with both generators driving,
   and atten.inc printed a figure. Each run now checks that only its own generator is driven and otherwise prints
   nothing.

Comparator
----------

Kickback against unequal source impedances
   The floating hold node on one input and the low-impedance detbuf on the other took unequal kickback, a
   systematic offset of -15 to -19 mV. inn is sampled onto a 0.91 pF node of its own that floats during a
   decision, so kickback lands on both inputs as common mode. The remaining systematic offset is -0.9 to +0.8 mV.

SR latch hysteresis
   With the SR gates hung directly on the latch outputs, their load depended on the latch state and gave more than
   20 mV of hysteresis. Inverters now buffer both outputs with equal loads.

Hold drift after a decision
   A floating tail node recovered slowly after each decision and moved hold by about 2 mV. The tail node is
   precharged.

Common-mode range at ss_cold
   Neither input pair alone covers 0.4 to 1.2 V at ss, -40 C and 1.62 V. A version that folded the PMOS pair
   through mirrors left the pair in triode and a gap near 0.6 V, so the comparator has NMOS and PMOS pairs with
   fixed sinks.

First-phase gain
   Strong sinks collapsed the first-phase gain. They are sized against a stronger NMOS tail.

Slow decisions
   A minimum-size inverter driving the 150 fF clock line stretched decisions to 9 ns. It was upsized, and a
   decision now takes 0.6 to 2.7 ns at 3 mV overdrive.

Switch dead zone
   The inn switch cannot pass 0.8 to 1.05 V at 1.62 V. A 20 kOhm poly resistor across it covers that band.

Offset bench clocking
   A 5 ns low phase left the sampled node unsettled and gave a 5.6 mV artefact. The bench clocks with a 16 ns low
   phase.

Threshold capacitor counted a 10 fF comparator
   bline's threshold capacitor counted 10 fF for the comparator's input, which is 50 to 63 fF in precharge, so the
   threshold came out about 5 % low. The threshold capacitor counts 60 fF.

Co-simulation library that does not load
   A d_cosim library that fails to load only gives a warning, and the logic outputs stay low. The co-simulation
   test checks that the library loaded and that the logic acted.

Layout
------

Pfet well over the shunt's p-well in tone_inj
   The first Magic DRC run of the drawn injector (``drc(full)`` in batch on build/layout/tone_inj.mag) found one
   "Can't overlap those layers" error at x 4.34 um, y 7.48 to 7.84 um, where the n-well drawn over the pfet row
   reached 20 nm into the p-well that the generator draws around the two-finger shunt. The shunt is placed
   0.1 um further right, and the run is clean.
