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

Chip ground
-----------

K below 1 with VSS on its down-bonds
   With the macro's VSS returned through 0.2 nH (Q 20) instead of tied to the board's ground, K fell to -0.11 at
   0.89 GHz at tt and 0.5 nH (bench sp), and to -0.58 with 0.5 nH of VSS wire. The 25 pF decap and the 1.2 nH of
   VDD and VSS wires form a series loop near 0.9 GHz with a characteristic impedance of about 7 ohm, and the
   cascode gate and the pads ride on VSS there. The decap now has 8 ohm of poly in series (res_generic_po), which
   takes the least K to 1.75 over the four corners at 0.2 nH.

Cascode gate on VSS
   With the cascode-gate MIM on VSS, S11 at ss_cold and 0.5 nH was -11.8 dB with a 0.2 nH VSS wire (bench sp). The
   MIM now returns to VDD, which gives -12.0 to -12.6 dB there for the same least K within 0.05.

Bias
----

Beta multiplier followed the supply
   xmn2's drain sat one PMOS gate drive below VDD, so its drain-source voltage was 0.32 V at ss_cold against 0.83 V
   on the diode xmn1, and at L 0.15 the current followed VDD: 7.97, 9.80 and 11.42 mA of supply current at 1.62,
   1.8 and 1.98 V at tt, and M1's gm fell to 79 mS at ss_cold (make bias-record, before the change). A regular
   pfet needs 1.25 V of gate drive at ss_cold, which leaves no room for cascodes under it, so the mirrors are lvt
   pfets, and both nfets of the pair sit under cascodes whose gate is one cascode gate-source voltage above a
   resistor drop. Their drains now stay within 21 mV of each other at every corner and supply, where the
   drain-source voltages differed by up to 0.51 V before (operating points of the whole circuit at each corner and
   at 1.62, 1.8 and 1.98 V).

Longer pair devices
   Moving the pair to L 0.5 um without resizing it raised M1's current to 23 mA at tt and left xmn2 in triode at
   1.62 V (operating point of the whole circuit at tt), so the pair stays at M1's length and current density under cascodes.

Self-test benches
-----------------

Dead core reported as not measured
   With the core's RF input wired to the bias line, the calibration in the self-test bench missed -30 dBm at the
   core, and the bench then printed no flags at all, so pass_fixed read "not measured" at tt instead of FAIL
   (selftest at tt with tests/faults/dead_core.patch applied). The fixed-level flags are now printed whatever the
   calibration gives, and the calibrated generator level is bounded to 10 dB either side of the fixed -10 dBm, so
   that a dead core cannot ask for an unbounded tone.

Sparse solver option stopped a self-test
   With ``.option klu`` in both self-test decks, which took about 10 % off their time on the extracted core, the
   ff_cold run at the 0.5 nH bond wire stopped in its first transient with "Timestep too small" at 185 ns, in a run
   of ``.ci/run`` on a clean clone; the same run folder ran to its end without the option, with pass_fixed_ok = 1.
   Both decks use ngspice's default solver again.

Detector settling read the chip's ground bounce
   ``make crossings`` found det_settle at the end of its 88 ns window at ff_hot_lv with the 1 nH bond wire and at
   ss_hot_lowrc and ss_cold_lowrc, with the flags still reading PASS. In the ss_hot_lowrc 1 nH run folder, ATB
   against the board's ground carried 8.0 mV peak to peak at 1.5 GHz after injection, against a 5 % band of
   +-2.9 mV around a 58.4 mV step. The chip's VSS carried the same ripple (4.0 mV at 1.5 GHz, the RF current
   through the 0.2 nH down-bonds), and ATB against the chip's VSS only 0.7 mV. The ATB load returns to the chip's
   VSS, so the bench was reading the settling against a ground that moves with the signal. lib/detector.inc now
   reads the voltage across the ATB load (an ideal probe from ATB to the chip's VSS in each self-test bench) and
   prints the ripple against the board's ground as atb_ripple_mv. The crossing of fast devices, 85 C and 1.62 V is
   kept as the project row det_settle_ff_hot_lv; the crossings with low resistors and capacitors cannot be reached
   from a locked corner by temp and vdd, so they stay in ``make crossings`` (doc/crossings.rst).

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

Attenuation near its ceiling
   The series capacitor of 5.6 x 5.6 um gave 21.4 dB of attenuation at tt and 22.6 dB at ff_cold against the 23 dB
   ceiling, with the extracted plate still to add (bench inj). It is 6 x 6 um, which gives 20.2 dB at tt and
   19.1 to 21.5 dB over the corners. The off injector adds about 10 fF more at RFIN, which the retuned Lg absorbs.

Attenuation measured with both generators on
   When ``alter`` failed on a missing source, ngspice printed an error and went on with both generators driving,
   and atten.inc printed a figure. Each run now checks that only its own generator is driven and otherwise prints
   nothing.

Off injector on RFIN
   With the series MIM's bottom plate held at VSS by a 60 ohm shunt, RFIN carried the whole MIM: 69 to 91 fF over
   the corners (bench inj_z of signoff/tone_inj.toml), against a 70 fF budget, at about 0.03 dB of S11 a fF at
   ss_cold. The plate now floats when the injector is off, held at VSS by a weak-inversion device, so RFIN sees the
   MIM in series with the plate's few fF: 9.0 to 9.8 fF. The attenuation moved by under 0.1 dB, and with Lg
   re-centred from 12.6 to 13.6 nH the worst S11 is -13.27 dB (ss_cold, 0.5 nH).

Core-input level read at RFIN
   With the cascode bias removed RFOUT carries nothing, so bench selftest_nocas compared the tone with the RF port
   at RFIN. With the injector's plate floating when off, the injector loads RFIN by about 70 fF more when on than
   when off, so the tone (injector on) and the RF-port reference (injector off) met different input networks, and
   the comparison read -30.4 to -30.8 dBm at the calibrated level (tt, 1 nH: -30.74 dBm), past the 0.5 dB within
   which a row figure is printed. The old injector loaded RFIN alike in both states (-29.88 dBm there). The bench now
   runs the calibrated level once more on the healthy core and reads it at RFOUT, as selftest does (-30.00 dBm at
   tt, 1 nH), before it removes the cascode bias.

Long hold device read too well
   The kit's model treats the channel as one lumped element, so a 0.42/8 nfet gated on VDD as the plate's hold read
   about 10 uS of loss at RFIN as one device. Split into 16 series segments it read 30 uS, because the channel acts
   as a distributed RC line whose loss does not fall with length. The hold is a short device in weak inversion.

Plate held by leakage alone
   With no hold the plate's operating point sat at 0.45 to 1.4 V, set by the pass switch pfet's n-well junction and
   gmin, and switching the injector on would kick RFIN. The pass switch is one nfet (the pad and the plate sit at
   0 V, where the pfet never conducted), and the hold carries a tenth of a 0.8 to 2.4 uA reference.

Hold current spread
   A 4/0.15 diode against a 0.42/0.15 hold gave ratios of 1/29 to 1/126 over the corners (narrow-width threshold
   shift and DIBL in weak inversion). The diode and the hold are identical 0.5/0.5 fingers, ten against one.

Fingers on a bin edge
   ngspice found no model for W=4.2 nf=10 or W=2.1 nf=5 ("could not find a valid modelname", with ngbehavior=hsa
   too), because the finger width sits on the 0.42 um bin edge. The fingers are 0.5 um wide.

Comparator
----------

Kickback against unequal source impedances
   The floating hold node on one input and the low-impedance detbuf on the other took unequal kickback, a
   systematic offset of -15 to -19 mV. inn is sampled onto a 0.91 pF node of its own that floats during a
   decision, so kickback lands on both inputs as common mode. The systematic offset that remains is given under
   "Offset figures" below.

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
   A minimum-size inverter driving the 150 fF clock line stretched decisions to 9 ns. It was upsized. The
   decision times that hold now are given under "Slow regeneration at ss_cold".

Switch dead zone
   The inn switch cannot pass 0.8 to 1.05 V at 1.62 V. A 20 kOhm poly resistor across it covers that band.

Offset bench clocking
   A 5 ns low phase left the sampled node unsettled and gave a 5.6 mV artefact. The bench clocks with a 16 ns low
   phase. Since the input pair was enlarged, that phase still leaves part of the kickback on inf, which adds about
   2 mV at tt and 3 mV at ss_cold to the offset that cmp_offset reads. The sequencer clocks the comparator 100 ns
   apart, as cmp_trip does, and there the systematic offset is under 0.2 mV.

Threshold capacitor counted a 10 fF comparator
   bline's threshold capacitor counted 10 fF for the comparator's input, which is 50 to 63 fF in precharge, so the
   threshold came out about 5 % low. The threshold capacitor counts 60 fF.

SR latch forbidden state at ss_cold
   At ss_cold both latch outputs sagged together to about 0.6 V before they resolved, and the set and rst inverters
   both rose. With the input at the trip point the two NOR inputs of the SR latch were above VDD/2 together for
   26.1 ns over four decisions, 6.6 ns at the longest (cmp_trip at ss_cold, trip +0.16 mV), and comp went to
   whichever NOR gate won. The same bench gave 2.8 ns at tt, 8.3 ns at ss_hot and 1.2 ns at ff_cold. The PMOS of
   each inverter now takes its source from the opposite latch output instead of VDD, so set or rst can rise only
   once o1 and o2 have split by a PMOS threshold, and a common-mode sag raises neither. Both outputs still carry
   equal loads. cmp_trip now prints 0 ns at all four corners (trip -0.16 mV at ss_cold), and row cmp_nor_overlap
   holds it there.

Slow regeneration at ss_cold
   At ss_cold the regular latch PMOS has a threshold of 1.05 V against 0.71 V for the latch NMOS, so the sagged
   latch regenerated below threshold with 0.3 uA and a time constant of about 1.4 ns. A decision at 3 mV overdrive
   took 5.1 ns with comp rising and 3.1 ns falling, and at the trip point the outputs stayed unresolved for the
   whole 10 ns clock phase once the inverters no longer followed the sag. The latch PMOS is a low-threshold device
   (0.55 V at ss_cold), and the latch now carries 16 uA at its metastable point. The table gives the decision time
   at 3 mV overdrive (cmp_trip, the later of comp rising and falling).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Before
        - Now
      * - tt
        - 1.19 ns
        - 1.77 ns
      * - ss_hot
        - 2.20 ns
        - 3.01 ns
      * - ss_cold
        - 5.12 ns
        - 2.61 ns
      * - ff_cold
        - 0.75 ns
        - 1.14 ns

Offset at ss_cold
   The inputs sit at VDD - 0.96 V, which is 0.66 V at ss_cold. There the regular NMOS pair (threshold 0.71 V)
   and the PMOS pair (about 1.0 V) were both below threshold, the sinks and the latch NMOS carried the first
   phase, and a threshold shift in a sink or a latch NMOS reached the input 3.7 or 3.0 times as large. In
   cmp_offset at ss_cold, 16 of 30 mismatch samples tripped beyond the ends of the ramp at 16 mV either side and
   gave no figure, and the others spread from -15.6 to +9.6 mV. The NMOS pair is now a low-threshold device (0.60 V at ss_cold) of twice the area, and
   the sinks have four times the area at the same W/L. At ss_cold a threshold shift in the NMOS pair now reaches
   the input 0.9 times, and one in a sink or the latch NMOS 0.3 times. In precharge the input capacitance is now
   65 to 76 fF over tt, ss_cold and ff_cold, against 50 to 62 fF before. bline's threshold capacitor still counts
   60 fF, which puts the threshold about 1.5 % low.

Offset figures
   The table gives the offset of the present comparator from the runs named in it, with no mismatch and over 30
   mismatch samples. Before the input pair was changed, cmp_offset gave a mean of 0.11 mV and a sigma of 1.86 mV at
   tt, and a systematic offset of 0.00 mV at tt and 1.60 mV at ss_cold.

   .. list-table::
      :header-rows: 1

      * - Run
        - Corner
        - No mismatch
        - Mean of 30 samples
        - Sigma of 30 samples
      * - cmp_offset
        - tt
        - 2.00 mV
        - 1.47 mV
        - 1.52 mV
      * - cmp_offset
        - ss_cold
        - 3.20 mV
        - 3.55 mV
        - 2.08 mV
      * - cmp_trip
        - tt
        - -0.09 mV
        - not run
        - not run
      * - cmp_trip
        - ss_cold
        - -0.16 mV
        - not run
        - not run
      * - cmp_trip
        - ff_cold
        - +0.09 mV
        - not run
        - not run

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
   time, far over the CI budget. On the same core the top bench took 115 s a folder against 5 s. The benches now
   take the same extraction with each device's fingers merged and each strap mesh reduced to one resistor a
   terminal group (``make reduced``, scripts/reduce_extraction.py); ``signoff sim signoff/suntap.toml selftest
   --corner ff_cold`` on it took 37.7 min of CPU for its 10 run folders, under 4 min a folder.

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

MIM capacitors too close together
   With 1 um between the m3 bottom plates of the three MIM capacitors in lna_bias, the first Magic DRC run of the
   drawn block (``drc(full)`` in batch on build/layout/lna_bias.mag) found 12 capm.11 errors, because a
   capacitor's capm must stay 1.34 um from any other net's m3 and lies only 0.2 um inside its own plate on the
   left. The plates are 1.3 um apart.

Small m1 and m3 islands in lna_bias
   The same run found the top gate contact of each nfet dummy left as a 0.29 by 0.23 um piece of m1, under the
   0.083 um² of met1.6, and the via2 and via3 stacked on the vdd rail sharing 0.14 um² of m3, under the 0.24 um²
   of met3.6. The dummy contacts are 0.32 um tall and the stack sits on a 0.5 um square of m3.

lna_bias drawn over its own earlier cell
   The second ``make layout`` of lna_bias loaded the cell saved by the first one and placed every device again
   beside the old copies, and the next Magic DRC run reported layers that overlap between subcells and m4
   spacing errors at the MIM capacitors. layout/lna_bias.tcl deletes the earlier cell before it loads the new
   one.

Pfet well over the shunt's p-well in tone_inj
   The first Magic DRC run of the drawn injector (``drc(full)`` in batch on build/layout/tone_inj.mag) found one
   "Can't overlap those layers" error at x 4.34 um, y 7.48 to 7.84 um, where the n-well drawn over the pfet row
   reached 20 nm into the p-well that the generator draws around the two-finger shunt. The shunt is placed
   0.1 um further right, and the run is clean.

Faithful extraction of the core
-------------------------------

The figures in these notes come from ``signoff sim`` runs of bench sp, noise or reduction_check of
signoff/suntap.toml at one corner, and from ``make cap-check`` and ``make gate-check``.

Reduction read S11 too good
   The first reduction gave each terminal group its own resistor to its net's main node and wrote each merged
   device as W=480 nf=120. M1 and M2 share all 120 substrate nodes, so their body return was doubled and
   decoupled; the four vcas plates share one m1 line, which it put in parallel; and the kit's nfet_01v8 carries
   50 ohm body resistors an instance (rbodymod 1) that ngspice does not scale by nf, so the merged device's body
   network was 120 times too resistive. Together they read S11 0.6 to 1.0 dB too good, and with the locked row
   judged on that netlist S11 at ss_cold with the 0.5 nH bond wire was -9.67 dB on a faithful one (ss_hot
   -9.83 dB), against -10.93 dB on the benches. scripts/reduce_extraction.py now joins groups whose node sets
   meet, reduces each strap mesh onto its main node and all its groups at once (each group's current shared
   equally among its terminals, so each pair of groups gets a resistor of its own, and equal fingers give the same
   result as a Kron reduction), and writes a merged device as one finger with m and mult equal to its finger
   count. The full extraction with each net's capacitance on its pin is written beside it, and bench
   reduction_check holds the two within 0.2 dB of S11 and 0.05 of K at every corner and both bond-wire ends.
   Shorting each group's terminals into one node instead read S11 0.09 dB off the reference at ss_cold.

Channel poly already in the extraction
   Magic's rc extraction places each finger's gate terminal at the middle of its channel and joins it to each
   contacted end through half the channel's poly. On single fingers of L 0.15 um (``make gate-check``,
   doc/gate_check.txt) the gate resistance grows by 160.67 ohm/um of width with one end contacted and by
   80.35 ohm/um with both, R/2 and R/4 of the channel's R = R_sheet W/L, where the distributed gate gives R/3 and
   R/12. Adding the channel's resistance by hand would count it twice. The lumped gate is R/6 too high whatever
   the contacts, so the reduction and its reference put a negative R/6 in series with each finger's gate (-214 ohm
   for a 4 um finger, -1.79 ohm on the merged M1). At ss_cold with 0.5 nH this takes S11 from -9.95 to -9.67 dB on
   the landed core, and NF at tt from 1.157 to 1.071 dB.

Distributed capacitance counted twice
   Magic's distributed rc netlist of the core (extresist) carried 2.5 to 16 times the lumped capacitance to VSS on
   every net but vbg. On 1 um lines over field (``make cap-check``, doc/cap_check.txt) both extractions give the
   tech file's area and fringe figures exactly, 10.692 fF for 100 um of m1 and 9.435 fF of m3. With a second m1
   line 0.5 um away, the lumped netlist gives the first line 7.73 fF to substrate and 5.88 fF to its neighbour, and
   the distributed one 13.61 fF to substrate besides the same 5.88 fF. extresist gives each of its nodes the node's
   whole capacitance, coupling included, and ext2spice writes the coupling capacitors as well, so every net's
   coupling is counted again to substrate. On the drawn core the excess equals each net's coupling to the other
   nets within 0.01 fF (303 fF on casn, 42 fF on rfin). The lumped figures are used: the reduction and its
   reference put each net's lumped capacitance on its pin.

Capacitance behind the gate poly
   The rc netlist that signoff extracts spreads each net's lumped capacitance over four of the net's nodes, and
   for RFIN two of them were a finger's gate terminal behind 444 ohm of poly and a node behind 138 ohm, which read
   S11 0.36 dB optimistic. On the final core that netlist, with its lumped gates, reads S11 0.8 dB better at
   ss_cold and 0.5 nH (-14.06 against -13.27 dB) and K 0.17 higher at ff_cold than the reference. The benches do
   not use it; the only row on it is lna_core's own core_s21, and the difference stands as a 'tool:' note in
   signoff/pending.

Old reducer refused the dummies
   With the replicas drawn at the ends of M1's and M2's arrays, the outermost dummy fingers have drain, gate,
   source and body on vss. LVS drops them, but the extraction keeps them, and the first reducer stopped with
   "finger X151 matches no schematic device". The reduction drops fingers whose drain, gate and source sit on one
   net.

Lower gate resistance lowered S11
   Contacting both ends of every M1 finger took the gate network from 5.79 to 4.43 ohm, but S11 at ss_cold and
   0.5 nH fell from -10.29 to -9.68 dB on the full rc extraction, because the input sits at 25.7 + j2.0 ohm there
   and each ohm less of real part costs about 0.4 dB. A first cut with 15 straps and an m3 rail over the gate
   plate reached 3.99 ohm but gave -9.37 dB, with 6.5 fF more between casn and rfin and 12 fF more between lsrc
   and rfin. The plate has 5 straps and no rail. The cascode gate's path to its MIM plates (m4 sheet, 0.33 to
   0.66 ohm against 12 to 14 ohm), the fully contacted guard rings and the replicas won back more than the gate
   took: -11.21 dB at ss_cold on the full rc extraction with the old injector.

Cascode gate sheet over RFOUT
   A full m4 sheet for the cascode gate over the rfout strap put 75 fF between rfout and vcas. The sheet reaches
   the plates through a 6 um bridge at each column of plates only, with 15 m3 straps into M2's gate bar, which
   leaves 51 fF.

Core layout rules
   The redrawn core met met3.2 (an 0.08 um notch where a strap lost its jog), met4.5b (the vcas sheet 0.3 um from
   the plates' vdd m4, where wide metal needs 0.4 um), licon.2, mcon.2 and li.1 at the ring corners (both sides'
   contacts met there), met1 minimum area at a replica finger's spare gate contact, met3.6 on 0.4 um pads,
   met2.3b between the rfout strap and the vbg bar, and met3.3d between an nrep pad and the wide casn strap. A
   cut-back vcas sheet also left the pin on an island of its own, which LVS reported as a port with nothing on it.
   Each was mended in layout/lna_core.tcl, and Magic's and KLayout's rules pass.

Command benches
---------------

Model bench without signoff's start-up lines
   The model bench ran ngspice in its run folder without the .spiceinit that signoff gives its own decks, so
   ngbehavior=hsa was not set and every device with several fingers was binned by its whole width. The command
   benches now write signoff's start-up lines into their run folder (benches/lib/command.tcl). The first run with
   them, which also had the new wire loads, gave IIP3 -5.35 dBm at ss_cold with 0.5 nH, against -5.38 dBm before.

Model
-----

Fit bent by the strongest points
   The first model bench fitted k1, k3 and k5 over a fixed sweep from -35 to -12 dBm. At ss_cold, 0.5 nH the
   strongest points were 28 % compressed, the residuals reached 4.5e-3, and dropping one point moved IIP3 from
   -6.2 to -5.3 dBm. The fit now keeps only the points within 10 % of the weakest point's gain, and the bench
   sweeps again 12 dB lower when fewer than five remain. With that rule the same run gives -5.3 dBm, stable to
   0.1 dB when a point is dropped, and the two-tone trial of the design review also gave -5.3 dBm there.

A load-resistor slip left IIP3 in place
   The first candidate for the planted model fault was lna_core's load resistor at a tenth of its width. Z_out at
   ss_cold rose from 104 to 253 ohm and the gain into the mixer by 8.5 dB, but IIP3 moved only from -5.3 to
   -6.3 dBm, because the compression starts at M1's gate-source swing and not at the output stage. The planted
   fault is therefore the cascode bias resistor typed 7 um long instead of 27 um. vcas then sits about 0.35 V
   low, M1's drain-source voltage shrinks, and IIP3 at ss_cold falls to -15.1 dBm on the extracted layout. The
   same slip with the resistor typed as 1.41 um wide gave -11.3 dBm, which the row would not catch.

ngspice's compatibility mode changes the figures
   The model bench's decks gave 0.2 to 0.8 % different amplitudes and a 0.005 dB different NF when run by hand
   from their run folder, against the same decks run under signoff. A hand run reproduces signoff's figures
   exactly with ``set ngbehavior=hsa`` in the folder's .spiceinit, as the project's own tests already set. At
   first the difference looked like a dependence on the order of the sweep's levels, which it is not.

Sequencer flow
--------------

Synthesis hung in the first whole CI run
   The stock flow's Yosys stopped in its abc pass and signoff ended the seq_flow bench after 10 minutes, so the
   three flow rows had no figure. The hung yosys-abc sat in readline, waiting on its command pipe, while Yosys
   waited for its answer. It hung every time under signoff in an empty environment with TERM unset or set to
   dumb, and never with TERM set to xterm, as in an interactive shell; run by hand without signoff it did not
   hang either way. The bench now gives the flow TERM=xterm when TERM is unset or dumb. Synthesis takes about
   2 s, so it runs alone under a 60 s time-out, and the rest of the flow under a 900 s time-out. A flow that
   fails or times out gives no figure and exits non-zero.
