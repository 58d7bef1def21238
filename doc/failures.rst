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

The figures in these notes come from ``signoff sim`` and ``signoff extract`` runs on the layout as it stood when
each failure was met, and from copies of the extracted netlist edited in a development deck (the core in the
core_sp board, one corner). The final figures are those of the runs named in each note.

Stale cell reloaded
   The layout script loaded the lna_core.mag left by its last run and painted over it, so shapes taken out of the
   script came back and failed DRC and LVS. The script deletes the old cell before it starts.

Drain and source straps side by side
   In the first drawn core every source and drain stripe went up to m2 along the whole finger, so the cascode's
   drains and sources ran side by side in m1 and m2 over 240 fingers, and 1.5 um gate bands lay under the drain
   straps. The extraction put 256 fF between casn and rfout, and about 360 fF more on rfout than the 20 fF estimate
   that it replaced, which detuned the output: core_sp at tt gave an S21 of 15.4 dB at 0.5 nH and 13.5 dB at 1 nH,
   against 19.0 and 15.9 dB on the schematic, and K fell to 0.99 at 0.5 nH. Each stripe now reaches m2 on its own
   half of the finger only (drains on the upper half, sources on the lower), and the drain side carries only a
   narrow gate bar. casn to rfout is 168 fF in the final extraction.

Guard ring strapped on two sides
   With the generator's guard ring, whose vias could only be on its sides once the gate left at both finger ends,
   the top and bottom of the ring were local interconnect alone. The extraction put up to 470 ohm (260 ohm on
   average) between VSS and the fingers' bodies, and in a 20 ns transient of the core at tt this took 1.4 dB off
   the output swing (103 mV against 121 mV with the body resistors shorted). The script now draws its own guard
   rings outside the gate wiring, strapped in m1 all round, and the body resistance is 12 ohm on average.

M1 gate resistor counted twice
   xrgate (0.89 ohm) stood for the resistance of M1's gate fingers, which the kit's model leaves out. Magic's
   resistance extraction already places each finger's gate terminal at the middle of the channel and adds the poly
   from there to both contacted ends (678 ohm for each half of a 4 um finger), so the finger resistance is in the
   extracted netlist, at R/4 a finger rather than the distributed R/12. With xrgate drawn as nine strips of 3.34 um
   (clean in DRC and LVS), the extraction gave about 9 ohm from RFIN to the gates: 2.3 ohm from the port to the
   strips' contact rows, 0.9 ohm in the strips and 6.3 ohm of gate wiring, contacts and fingers. xrgate is removed
   from the schematic, so runs with ``--schematic`` leave the gate resistance out. The final extraction gives
   5.7 ohm from the rfin label to the 120 gates, 2.8 ohm of it finger poly. On the noise bench at tt NF is 1.28 and
   1.32 dB at 0.5 and 1 nH on the extracted core, against 0.90 and 0.95 dB on the schematic with xrgate and 0.86
   and 0.90 dB without it.

Self-test too slow on the extracted core
   Once extracted, every finger is a device of its own with terminals of its own, and the wire resistance ties
   the fingers into networks that the simulator must factor at every time point. The first core (360 fingers,
   16,500 resistors) had not finished one self-test run folder at tt after 15 min of CPU, and with all wire
   resistance removed the 360 fingers alone took 314 s against 77 s on the schematic. Most of the time went into
   the gate and body networks, which reduced to a few hundred nodes with 20 to 60 resistors each: a 4 ns transient
   of the core took 57 ms of CPU a time point, 20 of its 23 s in factoring. The cascode now has 120 fingers of
   8 um (the same W and L), each finger end that the generator leaves open is joined in poly to its neighbour's
   contact instead of continuous poly and local-interconnect bars, and the guard-ring contacts come in groups. The
   gate networks now have about 6 resistors a node, and the core 3,690 resistors and 240 fingers. The self-test
   at tt still took 1,899 s and 1,945 s of CPU for its lbond 0.5 nH and 1 nH run folders (run by ngspice in the
   folders of ``signoff sim signoff/suntap.toml selftest --corner tt --samples 0``, which stops a run at its
   30 minute limit), against 77 s a folder on the schematic in the same run. That is 25 times the schematic's
   time, far over the CI budget, and it stays open. On the same core the top bench took 115 s a folder against 5 s.

S11 at the short bond wire on the extracted core
   The extraction adds about 70 fF at RFIN (28 fF to VSS, 24 fF to LSRC and 18 fF to casn, which the Miller effect
   doubles), besides the body and cascode-gate resistance, and together they take about 3.5 dB off S11 at 0.5 nH:
   -9.4 dB at ss_hot and -9.1 dB at ss_cold against -12.9 and -12.6 dB on the schematic (sp bench at lbond 0.5 nH,
   ``signoff sim signoff/suntap.toml sp``). Retuning Lg does not recover it, because the real part is short: at tt
   the best value found on an earlier cut, 13 nH, gave -9.9 dB. Removing the RFIN capacitors from a copy of the
   netlist gave back 2.3 dB at ss_cold, and shorting the body or the cascode-gate resistance about 0.9 dB each.
   The layout was cut down as far as this (narrow source stripes over the gate plate, no long poly bars, the guard
   ring 0.6 um from the gate); denser tap contacts gave 0.25 dB more at twice the simulation cost. The row stays
   unmet on the extracted core at the slow corners.
