Crossings
=========

The locked corners pair slow devices with the low supply and high resistors and capacitors, and fast devices with
the high supply and low ones. The specification's ranges (1.62 to 1.98 V, -40 to 85 C, each device and passive
corner) also allow the crossings below. ``make crossings`` runs each block's shortest bench once at each of them,
outside CI, from ``records/records.toml`` (which includes signoff/suntap.toml, so the benches, rows and drawn
blocks are the CI run's): sp, noise, inj, startup, cmp_trip, cmp_offset (30 mismatch samples) and selftest. The
raw output of every run is doc/crossings.txt, which ``make crossings`` writes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_cold_hv
     - slow
     - 1.98 V
     - -40 C
     - high
   * - ss_hot_hv
     - slow
     - 1.98 V
     - 85 C
     - high
   * - ff_cold_lv
     - fast
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_lv
     - fast
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_hv
     - fast
     - 1.98 V
     - 85 C
     - low
   * - ss_hot_lowrc
     - slow
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_lowrc
     - slow
     - 1.62 V
     - -40 C
     - low
   * - ff_cold_highrc
     - fast
     - 1.98 V
     - -40 C
     - high

Results
-------

The run: ``make crossings`` on the design with the faithful reduction of lna_core, the injector's floating plate
and Lg at 13.6 nH, with the three drawn blocks extracted (lna_core reduced, as in every bench) and the other blocks
from their schematics. Each cell is the worst of the row at that crossing over both bond-wire ends.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_hv
     - ss_hot_hv
     - ff_cold_lv
     - ff_hot_lv
     - ff_hot_hv
     - ss_hot_lowrc
     - ss_cold_lowrc
     - ff_cold_highrc
   * - s21 (at least 11 dB)
     - 15.54
     - 15.75
     - 15.58
     - 15.54
     - 15.88
     - 15.64
     - 15.43
     - 15.85
   * - s11 (at most -10 dB)
     - -14.11
     - -14.07
     - -14.86
     - -14.75
     - -15.78
     - -14.18
     - -14.49
     - -13.53
   * - k (above 1)
     - 1.40
     - 1.23
     - 1.40
     - 1.34
     - 1.29
     - 1.36
     - 1.47
     - 1.07
   * - delta (below 1)
     - 0.791
     - 0.811
     - 0.762
     - 0.779
     - 0.774
     - 0.794
     - 0.777
     - 0.773
   * - nf (at most 4 dB)
     - 0.82
     - 1.21
     - 0.78
     - 1.15
     - 1.12
     - 1.20
     - 0.82
     - 0.77
   * - atten (17 to 23 dB)
     - 19.00
     - 19.08
     - 21.33
     - 21.43
     - 21.40
     - 21.44
     - 21.36
     - 18.96
   * - startup (at most 5 us)
     - 3.10
     - 3.12
     - 2.32
     - 2.32
     - 2.28
     - 2.31
     - 2.30
     - 3.13
   * - det_step (at least 30 mV)
     - 144.6
     - 116.9
     - 114.3
     - 70.2
     - 91.2
     - 62.5
     - 74.8
     - 236.4
   * - det_settle (at most 50 ns)
     - 24.9
     - 26.3
     - 17.5
     - 18.2
     - 17.5
     - 20.0
     - 18.7
     - 24.2
   * - seq_time (at most 500 ns)
     - 326.5
     - 326.4
     - 326.6
     - 326.5
     - 326.3
     - 326.9
     - 327.3
     - 326.3
   * - pass, pass_fixed, pass_heavy_atb (1)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - m2_vds_peak (at most 1.98 V)
     - 1.66
     - 1.51
     - 1.25
     - 1.10
     - 1.30
     - 1.18
     - 1.28
     - 1.62
   * - cmp_offset, sigma of 30 (at most 4 mV)
     - 2.34
     - 1.45
     - 2.33
     - 1.79
     - 1.53
     - 1.68
     - 2.11
     - 1.74
   * - cmp_nor_overlap (0 ns)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Every locked and project row is met at every crossing, the S11 margin row (at most -10.5 dB at 0.5 nH) and the
reduction check's rows included. The stretch row s11_tt (at most -15 dB at typical) misses at every crossing but
ff_hot_hv, as it does at tt. The tightest figure is K at ff_cold_highrc (1.07, at 0.5 nH), where fast devices meet
high resistors and capacitors; S11 there is -13.53 dB. The supply current in normal operation (bench startup) is
7.6 to 15.6 mA, the most at ff_hot_hv. At the fixed -10 dBm TONE level the core sees -29.2 to -31.8 dBm.

Rows that run at a corner of their own (det_settle_ff_hot_lv, at ff_cold with 85 C and 1.62 V) were run by signoff
at each crossing too, with that crossing's devices and passives at 85 C and 1.62 V; those runs are in
doc/crossings.txt and are not crossings of their own.

Misses and what was done
------------------------

The first selftest runs found det_settle at the end of its 88 ns window (87.9 ns against 50 ns) at ff_hot_lv with
the 1 nH bond wire, at ss_hot_lowrc at both ends and at ss_cold_lowrc with 1 nH, while the flags read PASS. The
cause was the bench, not the detector: it read ATB against the board's ground, and the chip's VSS moves against
that ground by 4 mV at 1.5 GHz with the RF current in its 0.2 nH down-bonds, more than the 5 % band of the smallest
steps (doc/failures.rst, "Detector settling read the chip's ground bounce"). The self-test benches now read the
detector across the ATB load, which returns to the chip's VSS, and print the ripple against the board's ground as
atb_ripple_mv: 8.8 to 12.5 mV peak to peak at the crossings with the 2 pF load. The case with fast devices at 85 C and 1.62 V is kept as the project row
det_settle_ff_hot_lv in signoff/suntap.toml (ff_cold with ``at`` on temp and vdd, 18.2 ns in the CI run). The crossings with
low resistors and capacitors cannot be reached from a locked corner through ``at``, which sets temperature,
supply and bench parameters but not the kit's passive corner, so they stay in ``make crossings``.

With 50 pF on ATB (pass_heavy_atb's runs) the detector does not settle within 88 ns at seven of the crossings
(71 ns at the eighth), and the ripple against the board's ground is 14 to 40 mV; the flags still read PASS, because the comparator takes detbuf.
The settling figure is given for the 2 pF of the pin table only.
