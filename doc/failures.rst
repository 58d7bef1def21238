Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made.

Co-simulation
-------------

Icarus runs once a deck
   A deck that ran an .op or .sp before a transient, or two transients, left the sequencer dead in every analysis
   after the first, with ngspice printing "This VVP simulation has already run and can not be reused". Icarus's
   libvvp cannot be restarted inside one ngspice process, and the self-test benches need a calibration run and a
   test run in one deck. The sequencer is co-simulated through Verilator (ngspice's vlnggen), whose library is
   initialised again for every analysis.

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
