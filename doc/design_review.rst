Design review
=============

The plan was read for faults before any design work, by readings that had no part in writing it and worked each
case by hand with numbers. Cases 1 to 9 come from that first review, cases 10 and 11 from a second reading of the
plan and the specification, cases 12 to 17 from a reading of the first whole circuit, simulated with small
changes to the board or to one device at a time, cases 25 to 32 from a reading of the drawn core and its
extraction, and case 33 from a self-test run after power-up. Cases 18 to 24 concern the gain step, which is not
built yet. The table gives each failing case as it stood, the fix, and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The hold capacitor tracked the detector node for only 20 ns, starting from wherever it floated while TEST_EN was
       low. Charge sharing with the RC node left it 50 to 140 mV off, so a healthy part failed a check.
     - breaks pass, pass_mc
     - sample is high from the first cycle of test mode to cycle 19, and hold and the comparator both take the
       follower output detbuf, so the hold capacitor never loads the RC node.
     - rows pass and pass_mc; ``make review-hold`` runs the self-test at tt with hold forced to 0 V and to VDD
       for the first 5 ns. In both runs hold followed detbuf within 40 ns of the start of tracking, and pass_ok
       and pass_fixed_ok were 1 at both bond-wire ends, in five mismatch samples and with 50 pF on ATB.
   * - 2
     - A -10 dBm generator into the unterminated TONE pad gives the pad the full EMF, and a voltage at RFIN is not a
       power into the core, so the detector step was taken at the wrong stimulus by 6 to 12 dB.
     - breaks det_step, det_step_nocas, pass, fail
     - The core-input level is defined by RF-port equivalence at RFOUT. The self-test benches calibrate the
       generator in the same deck, print tone_core_dbm, and print no row figure when it is more than 0.5 dB off.
     - row atten (bench inj); tone_core_dbm of selftest and selftest_nocas at every corner
   * - 3
     - The model was fitted into a 50 ohm load that the chip never presents. With the mixer alone the tank gave
       35 dB of gain and the output stage limited IIP3 near -20 dBm.
     - breaks iip3 and the model
     - IIP3 is taken with the 50 ohm source and the mixer load, and the load resistor in lna_core sets the output
       impedance near 50 to 100 ohm.
     - rows iip3 and model_s21, bench model (``benches/model.tcl``): a power sweep through the whole circuit with
       the 50 ohm source, the mixer load and no port at every corner and both bond-wire ends, the fit of k1 and
       k3, and two tones through the model. IIP3 is -5.4 dBm at worst (ss_cold, 0.5 nH), and the model's S21
       into a 50 ohm port is within 0.057 dB of the transistors'. The same runs show that compression starts at
       M1's gate-source swing, not at the output stage (doc/failures.rst). The planted fault
       ``tests/faults/cascode_bias_short.patch`` must fail iip3.
   * - 4
     - t_start measured to 2 % of the final supply current passes a bias stuck at zero current.
     - breaks startup
     - t_start runs from the end of the ramp to 2 % of the operating current of a forced start in the same deck,
       and a bias that never starts prints the whole run.
     - row startup at both ramps; the planted fault ``tests/faults/no_startup.patch`` must fail it
   * - 5
     - An 8 to 25 kOhm gate-bias resistor and a 100 pF board DC block give a 1.5 us pole, and the core current
       takes 8.6 us to settle.
     - breaks startup
     - The board DC block is 22 pF, and the gate-bias resistor times the DC block stays under 0.8 us.
     - row startup at tramp = 100n, every corner
   * - 6
     - In test mode a high-impedance tank let RFOUT swing past VDD at ff_cold, taking M2's drain-source voltage
       over 1.98 V.
     - degrades reliability
     - The load resistor keeps RFOUT near 0.2 V peak. The self-test bench prints M2's peak drain-source voltage.
     - vds_peak_v of selftest at every corner, in the datasheet
   * - 7
     - The pad, the injector and M1's Miller Cgd were left out of the input budget, so S11 at 0.5 nH was
       -5.6 to -8.9 dB at the planned current.
     - breaks s11
     - The sizing script includes every shunt at RFIN, the injector is held to 70 fF, the cascode is twice M1's
       width, and the real part is centred near 45 ohm, which takes 8 to 10 mA. The drawn core adds about 70 fF of
       wiring at RFIN, and the injector's plate floats when off, so it adds 9 to 10 fF (case 25). The binding case
       is ss_cold at 0.5 nH (-13.27 dB on the faithful netlist with Lg at 13.6 nH).
     - ``make sizing`` (doc/sizing.txt); row s11 at 0.5 nH at every corner; ``make lg-sweep``
       (doc/lg_sweep.txt); row power at tt
   * - 8
     - The CPU estimate left out the planted faults, the drawn blocks' configurations and the calibration runs.
     - breaks CI on small machines
     - Rows and faults are counted with a ceiling a run. cmp_offset takes one short run a sample.
     - the signoff run time, recorded in the README from the CI log
   * - 9
     - The 17.5 mV threshold is 3.1 sigma of a 4 mV comparator from each row, with nothing left for baseline
       drift, sigma uncertainty, kickback or charge injection.
     - degrades margin
     - The sample ends at cycle 19 after the detector has settled, the comparator is designed for 3 mV sigma, and
       hold-node errors are budgeted under 2 mV.
     - row cmp_offset (30 samples); rows det_step_mc, pass_mc and fail_mc
   * - 10
     - The flags were proven only with the tone recalibrated for each part, which a tester cannot do. A healthy
       part with 23 dB of attenuation at the tester's single -10 dBm level gets -33 dBm at the core, half the
       square-law step, and can read FAIL.
     - breaks the production test
     - Both self-test benches also run the sequence at the datasheet's fixed TONE level of -10 dBm, and the
       detector step is sized for the attenuation spread.
     - rows pass_fixed, fail_fixed, pass_fixed_mc and fail_fixed_mc of the project's configuration
   * - 11
     - No ATB load was given. A 50 pF tester channel on the follower that also fed the comparator slows the
       comparator input and can change the flags.
     - degrades det_settle and the flags
     - ATB has its own follower in pdet, so its load cannot reach detbuf. The ATB load is stated in the pin table
       (2 pF, in board.spice for every self-test run).
     - row det_settle with 2 pF on ATB; row pass_heavy_atb with 50 pF on ATB at tt
   * - 12
     - Every bench tied the chip's VSS to the board's ground. With VSS returning through its down-bonds, the decap
       resonates with the VDD and VSS wires near 0.9 GHz and K fell below 1 there (-0.11 at tt with 0.2 nH).
     - breaks k, delta and s11 in a real package
     - board.spice returns the macro's VSS through a wire with Q 20 (lvss, 0.2 nH) in every RF and whole-circuit
       bench, with the pads, the mixer load and the ATB load on the chip side. The decap has 8 ohm in series and
       the cascode gate is decoupled to VDD. The pin table states the VSS inductance that the macro needs.
     - rows k, delta and s11 with the VSS wire at every corner; ``make vss-sweep`` (doc/vss_sweep.txt) finds the
       largest VSS inductance with K above 1 at tt, ss_cold and ff_cold
   * - 13
     - xmn2's drain followed VDD, so at L 0.15 the bias current followed the supply (7.97 to 11.42 mA at tt from
       1.62 to 1.98 V) and M1's gm fell to 79 mS at ss_cold, which made S11 at ss_cold and 0.5 nH bind.
     - costs S11 margin and power
     - Both nfets of the beta multiplier sit under cascodes, so their drains stay at one voltage, and the mirrors
       are lvt pfets to leave room for them at ss_cold. The M1 replica keeps M1's current density.
     - ``make bias-record`` (doc/bias.txt): M1's gm and the supply current at 1.62, 1.8 and 1.98 V at every
       corner; rows s11 and power; supply power at every corner from bench top
   * - 14
     - The self-test benches printed no flags when the calibration missed by 0.5 dB, so a dead core read as not
       measured instead of FAIL, and an open injector let the calibration raise the tone without bound.
     - hides a FAIL and can stall CI under a fault
     - The fixed-level flags are printed whatever the calibration gives, and the calibrated level is bounded to
       10 dB either side of the fixed -10 dBm.
     - the planted fault ``tests/faults/dead_core.patch`` (the core's RF input wired to the bias line) must fail
       pass_fixed with pass_fixed_ok printed as 0
   * - 15
     - At ss_cold both StrongARM outputs sag together before they resolve, so an input near the trip point can
       hold both SR-latch inputs high at once.
     - degrades the comparator
     - See the comparator entry in doc/failures.rst.
     - bench cmp_trip, an input within 0.2 mV of the trip point at ss_cold, project row cmp_nor_overlap
   * - 16
     - The attenuation reached 22.6 dB at ff_cold and 22.7 dB at crossings with low capacitors, against the 23 dB
       ceiling, with the extracted plate capacitance still to add.
     - costs margin
     - The series capacitor is 6 x 6 um, which centres the attenuation near 20 dB at tt. With its bottom plate
       shunted to VSS the off injector put 69 to 91 fF on RFIN; the plate now floats when off (case 25), which
       moved the attenuation by under 0.1 dB.
     - row atten on the extracted injector at every corner; ``make crossings`` (doc/crossings.rst)
   * - 17
     - The failure notes gave a range for the comparator's systematic offset that runs at ss_cold fell outside.
     - wrong document
     - The datasheet states the offset mean beside its sigma, from named runs at tt and ss_cold.
     - cmp_offset with 30 samples at tt (row cmp_offset) and at ss_cold, in the datasheet
   * - 25
     - S11 at ss_cold with 0.5 nH was -9.94 dB on a reduction that reproduces the full rc mesh and -9.93 dB on the
       full mesh with RFIN's capacitance on its pin, against -10.93 dB from the benches' reduction; ss_hot kept
       0.10 dB.
     - breaks s11
     - The faithful reduction of case 26 in every bench. The injector's bottom plate floats when off, held at VSS
       by a weak-inversion device, so it adds 9.0 to 9.8 fF at RFIN instead of 69 to 91 fF. The cascode gate
       reaches its plates on m4 (case 28). Lg is re-centred once on the faithful netlist, at 13.6 nH. On the
       landed core the faithful netlist gave -9.67 dB at ss_cold and -9.83 dB at ss_hot (0.5 nH); now S11 at
       0.5 nH is -13.27 dB at worst (ss_cold).
     - rows s11 and s11_margin (at most -10.5 dB at 0.5 nH) at every corner on the faithful netlist;
       ``make lg-sweep`` (doc/lg_sweep.txt)
   * - 26
     - The reduction gave each terminal group its own resistor to its net's main node, so M1's and M2's shared
       body return was doubled and decoupled, the four vcas plates on one m1 line were put in parallel, and merged
       devices carried the kit's 50 ohm body resistors once instead of once a finger.
     - breaks the extracted figures' accuracy
     - Groups whose node sets meet are joined, each strap mesh is reduced onto its main node and all its groups at
       once with a resistor between every pair, and a merged device is one finger with m and mult equal to its
       finger count. The reduction reads within 0.007 dB of S11 and 0.002 of K of the full rc reference.
     - rows reduction_s11 (at most 0.2 dB) and reduction_k (at most 0.05), bench reduction_check, at every corner
       and both bond-wire ends; tests/test_reduce.py
   * - 27
     - The rc netlist that signoff extracts spreads each net's capacitance over four nodes, some behind the gate
       poly, and read S11 0.36 dB optimistic. Magic's distributed rc netlist carried 2.5 to 15 times more
       capacitance to VSS, and which was right was not settled.
     - at risk (s11)
     - The reference of the reduction check puts each net's lumped capacitance on its pin. On lines over field
       both of Magic's extractions give the kit's area and fringe figures exactly, and the distributed netlist
       counts each net's coupling again to substrate, so the lumped figures stand (doc/failures.rst). The rc
       netlist that signoff extracts reads S11 0.8 dB better at ss_cold than the reference, a 'tool:' note in
       signoff/pending.
     - bench reduction_check; ``make cap-check`` (doc/cap_check.txt)
   * - 28
     - The cascode gate reached M2's gates through 9.9 ohm and its MIM plates through 12 to 14 ohm of a 0.8 um m1
       line, which cost 0.56 dB of S11 at ss_cold.
     - costs S11 margin
     - vcas runs from 15 m3 straps on M2's gate bar into an m4 sheet bridged to both columns of plates: 0.33 to
       0.66 ohm from the port to the plates, and 6.5 ohm to the gates, most of it the fingers' own poly.
     - rows s11 and k at ss_cold and ff_cold, 0.5 nH
   * - 29
     - M1's gate was fed at the centre of a 60 um m1 plate with one contact a finger (5.8 ohm), worth 0.24 dB of NF
       at tt. The case also held that the channel's poly is not extracted.
     - degrades NF
     - Both ends of every finger are contacted on poly bars, and 5 m3 straps feed the plate from the drain-side
       bar. The extraction gives 4.6 ohm from RFIN to the gates, 2.7 ohm of it the fingers' channel poly, which
       Magic lumps at R/2 to each contacted end; so nothing is added, and the reduction takes R/6 off each finger
       to give the distributed R/12, 2.8 ohm in all (doc/failures.rst). NF at tt with 1 nH is 1.00 dB on the faithful netlist against
       1.12 dB for the landed core on the same reduction.
     - rows nf and nf_tt; ``make gate-check`` (doc/gate_check.txt)
   * - 30
     - The M1 replica sat in lna_bias, each finger in its own diffusion at 2.1 um pitch against M1's 0.48 um, and
       the cascode replica had 4 um fingers against M2's 8 um.
     - at risk (s11 through gm)
     - Both replicas moved into lna_core: two M1 replica fingers at each end of M1's array and two cascode replica
       fingers of 8 um at each end of M2's, at the arrays' pitch and sharing their diffusion, with a dummy on each
       side. lna_bias drives them with four units. M1's current moved by under 1 % at every corner.
     - ``make bias-record`` (doc/bias.txt); rows s11 and power
   * - 31
     - The nets between blocks carried no wire load, and S11 moves about 0.03 dB a fF at RFIN.
     - at risk (s11)
     - ip/suntap.spice carries an estimate on every net between blocks from a stated floorplan and route length,
       with the kit's area and fringe figures (2.9 fF on RFIN).
     - rows s11 and s11_margin at every corner
   * - 32
     - M1 and M2 sat about 8 um apart in one substrate with rings contacted on a third of their length, and two body
       returns that the extraction could not tell apart differed by 0.76 dB of S11.
     - at risk (s11, K)
     - Fully contacted p-tap rings, strapped to the VSS rails along their sides, separate M1 and M2 and surround each
       array. The reduction joins the two devices' body groups where they still meet.
     - rows s11 and k at every corner on the faithful netlist; bench reduction_check
   * - 33
     - No wait after power-up was given; a test raised while the bias still settles (within 3.17 us, bench
       startup) can read FAIL on a healthy core.
     - breaks pass
     - TEST_EN at least 5 us after power-up (datasheet, README).
     - row startup
