Plan review findings
====================

Each finding of the plan review is listed with its failing case, its
severity, the fix taken and the run that covers it. The figures come from the
schematic (xschem leaves and the SPICE comparator and top level) through
``signoff sim`` unless a row says otherwise. "Next: corners" means the run
belongs to the stage that closes corners and mismatch, "Next: model" the stage
that builds the real-number model, and "Next: sequencer" the sequencer's
testbench, reset test and flow.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 30 10

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
     - status
   * - O1
     - DAC pulse made by ANDing CLK with data loses 29 to 72 ps, a 2.2% gain
       error at tt.
     - major
     - A PMOS clock switch pair driven by clockgen's matched CLK/CLKB steers
       the source current between the data pair and a dump node. The data
       pair is set by the hold latch while no current flows. Rin is rppd at
       w = 2 um with the 35 ohm head resistance in its length.
     - ``dac_pulse`` from the clk pin through clockgen, hold_retime and dac:
       -0.13% at tt, -0.43% at slow_cold, +0.39% at fast_hot against ±0.4%.
       Span row (``modulator``): 140.18, 141.68 and 140.49% FS at tt,
       slow_cold and fast_hot.
     - slow_cold misses ±0.4%; crossings next: corners
   * - L4
     - The same fault at ss, 1.08 V, 125 C: 22.8 ps short, span 142.6%.
     - major
     - As O1.
     - As O1. The ss, 1.08 V, 125 C crossing has not been run.
     - next: corners
   * - O2
     - The DAC gate line came unfiltered from a mirrored 10 uA reference,
       23 nV/rtHz at the shunt.
     - major
     - The gate line ``vbp_dac`` is the 2 uA diode's gate through 2.2 Mohm of
       rppd into 43 pF of cap_cmim (corner 1.4 to 1.9 kHz), never switched.
     - ``dac_noise`` with bias and the bench's R_ref (``.noise``, an
       estimate), scaled by the 50% duty: 4.7 nV/rtHz at tt, 5.6 nV/rtHz at
       fast_hot, at 100 kHz at the shunt.
     - done; noise sum missed, see B2
   * - B1
     - R_ref, the iref diode and its mirror give 22.9 nV/rtHz at the shunt.
     - blocker
     - As O2.
     - As O2.
     - done
   * - O3
     - A Gm-C unity-gain frequency of 775 MHz at 50 dB DC gain puts the
       integrator's pole at 2.45 MHz.
     - major
     - v2 swing kept within ±50 mV and the Gm-C pole below 0.3 MHz.
     - ``gmc_ac``, gmc_integrator loaded by the real comparator: DC gain
       55.1, 55.8 and 52.7 dB, unity-gain frequency 92.8, 92.9 and 88.9 MHz,
       pole 164, 151 and 205 kHz at tt, slow_cold and fast_hot. At fast_hot
       with 1.08 V (a crossing) the DC gain is 43.4 dB and the pole 590 kHz.
       The model SNDR with the measured gain comes with the model.
     - corners met; crossing missed; next: model
   * - O4
     - A 3 mV Gm-C offset and the ff_gm pair's own 3.3 mV put v2 at 304 mV.
     - blocker
     - ff_gm is AC coupled through 5.4 pF per side with its gates biased
       through 590 kohm of rhigh (corner 27 to 78 kHz).
     - The 30-sample closed-loop mismatch run at slow_cold and fast_hot, and
       an ff_gm and summing-node offset bench referred to v2, are not built.
       The span row at every corner runs with AC coupling in place.
     - next: corners
   * - L1
     - The reference sank to vss in power-down and was left out of a
       power-down figure read from vdd, 17.9 uA in all.
     - blocker
     - 2 uA reference drawn out of ``iref`` and sourced by the IP's PMOS diode
       from vdd, always on.
     - ``powerdown`` at fast_hot reads the whole supply current, the
       reference branch and the sequencer's transistor netlist included:
       7.37 uA against 10 uA.
     - done
   * - L2
     - enable falling one cycle before the clock stops leaves the analog
       blocks on.
     - major
     - The sequencer's reset is rst_n AND enable, asserted asynchronously
       and released through two flops. The pins force pd high and
       data_valid low.
     - ``powerdown`` enters power-down this way (enable falls at 202 ns, the
       clock stops on its next edge). The RTL pytest drops enable in each
       phase with the clock stopped. The sequencer's self-checking
       testbench comes next.
     - partly done; next: sequencer
   * - L3
     - At fast_hot with CM 0 V an input pair whose drains sit at v2 is in
       triode.
     - major
     - The Gm-C pair is folded into NMOS sinks near 0.24 V. ff_gm gates are
       AC coupled and biased near 0.35 V. Summing nodes near 0.22 V.
     - ``gmc_op`` and ``ff_op``: Vsd - Vdsat of the worst input device 78,
       69, 67 and 25 mV for the Gm-C at tt, slow_cold, fast_hot and fast_hot
       at 1.08 V; 458, 545, 319 and 281 mV for ff_gm (first cut, before the
       Gm-C rework).
     - done
   * - L5
     - A trip search that ignores the previous decision times cycles with
       about 40 mV of overdrive.
     - major
     - The comparator bench finds both conditional trip points and times
       ±1 mV around each only in cycles whose previous decision it checks.
     - ``comparator``: trip points ±11.7, ±8.8 and ±12.2 mV at tt,
       slow_cold and fast_hot, net overdrive 1 mV to within 0.015 mV,
       regeneration 0.50, 0.59 and 0.57 ns. The planted fault of a record
       that ignores the previous decision comes with the faults.
     - bench done; fault next
   * - B2
     - Gm-C input noise with gm·R = 2 is 9.4 nV/rtHz, not 7.
     - major
     - Budgeted at 9.5 nV/rtHz.
     - ``gmc_noise`` (``.noise``, an estimate): Gm-C alone 13.9, 12.5 and
       16.0 nV/rtHz at the shunt at 100 kHz at tt, slow_cold and fast_hot;
       with the input network 15.7, 14.2 and 17.9. With the DAC's 5.6 the
       fast_hot sum is 18.8 nV/rtHz against 15. It becomes the model's
       noise source.
     - missed, listed in signoff/pending
   * - B3
     - The quantisation line of 3 uV is 2.5 times too low.
     - major
     - Budgeted at 9 uV with both leaky zeros.
     - The model bench with noise sources off and on.
     - next: model
   * - B4
     - The 1099-cycle sine run takes about 20 minutes and CI 30 to 50.
     - major
     - One modulator bench with two bursts, a 512-cycle sine record,
       reltol 1e-3 on the long transients.
     - Cost per clock cycle and the wall time of each bench in
       doc/performance.rst and in CI's log: CI 26 minutes on 8 cores, the
       sine run 24 minutes against its 15-minute aim.
     - done: CI 1599 s and the sine run 13.9 min in the CI run of commit 1b34063 (doc/performance.rst)
   * - B5
     - 27 flops at 250 MHz draw 230 to 260 uA, and d_cosim hides them from
       the power row.
     - major
     - Counters on a gated CLK/8. The modulator bench adds the supply power
       of the synthesised sequencer at transistor level.
     - ``modulator`` prints ``power_sequencer_mw`` apart: 0.076 mW of
       0.931 mW at tt.
     - done

Second review of the plan
=========================

A second reading of the plan found four more cases. They are entered here
in this project's own words.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 30 10

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
     - status
   * - S1
     - Mismatch of ff_gm and the comparator, referred to v2 through the
       feed-forward weight, can take v2 beyond the master pair's linear
       range, and no bench applies it.
     - major
     - The master pair went from about 65 uS to about 150 uS (20 uA tails,
       4 kohm of degeneration) and its summing-node sinks to 3 um on a diode
       of their own, with C2 scaled to hold the v2 weight and the comparator
       redrawn (doc/loop_design.rst, v2 budget). The master latch's share,
       about 5.8 mV sigma, did not fall with gm_m, and a larger latch
       cancelled the ELD on the extraction.
     - ``cmp_offset``: 30 mismatch samples of the comparator with ff_gm on
       its summing nodes, offset referred to v2 from a v2 ramp through both
       trip points, row ``cmp_offset_v2`` (±12 mV at 3 sigma, the v2
       budget's share). On the schematic at tt, 12 samples spread from -18.1 to +15.2 mV, about 11 mV sigma. Mismatch in the master latch alone gave about 8.5 mV sigma and in every other device about 10.8 mV (5 and 4 samples), most of it the summing-node sinks' current over a master pair of 65 uS. A trial with the master pair at twice its transconductance gave about 20 mV at 3 sigma (8 samples, schematic). With the 150 uS master pair, 30 samples at tt on the extracted comparator: mean +1.9 mV, sigma 6.38 mV, 19.1 mV at 3 sigma (21.0 mV on the positive side) against ±12 mV.
     - open after three attempts, listed in signoff/pending with its best figure
   * - S2
     - Cac does not block a Gm-C offset within a burst, so a 4 mV offset
       appears at the feed-forward input and asks about 30 mV of v2.
     - major
     - The v2 budget in the loop design counts it.
     - ``modulator_offset``: the modulator bench with 4 mV of threshold
       shift on one Gm-C input device (ngspice alter of its delvto), at
       slow_cold where the feed-forward weight is largest, rows
       ``span_gmc_offset`` and ``v2_peak_gmc_offset``. At slow_cold, with the extracted comparator and before the DAC rework: span 140.25% FS, while v2's mean moves by 26 mV and its peak reaches 81.6 mV against 68 mV. With the 150 uS master pair and C2 of 7.8 pF a side: span 141.52% FS and v2 peak 20.0 mV. With C2 at 8.6 pF a side (CI run of commit b95f0a3): span 141.41% FS and v2 peak 20.0 mV.
     - done
   * - S3
     - After a long sleep the ff_gm gates sit far from their bias and
       recover with Cac's 3.6 us, so a burst after a sleep differs from one
       after a short pause.
     - major
     - int_reset is high through power-down. While it is high the gates are
       tied to their bias node, which a divider of vdd drives from a low
       impedance while pd is low (doc/notes/modulator.rst).
     - ``modulator``: +70% FS after a long sleep with the input held
       against +70% right after a -70% burst and 50 ns of sleep, row
       ``sleep_error``. 0.000% FS at tt, the two bursts giving the same mean (extracted comparator). In a trial deck of ff_gm with the bias block the gates were within 12 to 20 mV of their final bias 160 ns after pd fell (schematic).
     - done
   * - S4
     - With the clock running between bursts, the clock generator and the
       sequencer's full-rate flops draw far more than microamps.
     - major
     - clockgen is gated by pd in both phases. The sequencer's flops run
       from a clock that the pins gate. The README's pin table says that the
       clock may run or stop while enable is low.
     - ``powerdown_clocked``: the clock runs at 250 MHz while enable is low,
       row ``powerdown_clocked_current`` (10 uA at tt), printed at every
       corner. 5.0, 4.5 and 10.9 uA at tt, slow_cold and fast_hot (schematic, before the DAC rework); the row binds at tt only.
     - done

Review of the first cut
=======================

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 30 10

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
     - status
   * - R1
     - The reset switch left v1 at 2.4 mV at +70% FS, which Cac stored, so
       v2's mean sat near 29 mV against 14 mV for the ideal loop.
     - major
     - Reset switch 4 um to 240 um. Both ff_gm gates are tied to one bias
       node in reset, so Cac stores only what is left on v1.
     - ``modulator``, row ``cac_stored`` (0.3 mV). With the 65 uS comparator at tt: 0.111 mV stored, and v2's mean 20.8 mV at +70% FS against 17.5 mV for the ideal loop (Uv 18 mV), 3.3 mV over. With the 150 uS comparator (CI run of commit b95f0a3): 0.108, 0.162 and 0.113 mV stored, and v2's mean +6.7/-7.1, +6.0/-6.2 and +6.7/-7.2 mV at tt, slow_cold and fast_hot against 5.2, 4.5 and 4.5 mV for the ideal loop (0.97 Uv, Uv from the comparator bench's trip points), 1.5 to 2.7 mV over.
     - done
   * - R2
     - The ff_gm gates fall to 0 V in power-down and are 177 mV below their
       bias 1.3 us after release.
     - major
     - As S3.
     - As S3.
     - done
   * - R3
     - The DAC's charge per pulse depends on the previous decision.
     - major
     - The data pair returns to zero in every cycle: hold_retime holds dp and dn low in a blank after each clock fall, and the latches change only inside it, so every pulse starts from the same state (doc/notes/dac_and_bias.rst).
     - ``dac_pattern`` (pulses after a change against pulses after a repeat at 50%, 70% and 90% ones), row ``dac_memory`` (±0.2%): +0.024 to +0.080% at the locked corners and the six crossings (schematic).
     - done
   * - R4
     - The DAC's charge moves with the input common mode at 1.08 V and
       125 C, and the span keeps only 0.3 to 0.4% FS of margin at two
       crossings.
     - major
     - The dump path is a copy of a data switch into a node that a small regulator holds at v1's common mode, and the clock pair's bodies go to vdd, so both hand-overs of a pulse see the same voltages at every input common mode.
     - ``dac_pulse``: -0.118 to -0.020% of Idac T/2 at the locked corners and the six crossings, and within 0.14% over vin_cm 0 to 0.2 V at the two hot, low-supply crossings (schematic). ``modulator`` at ss_hot_lo_wcs and ss_cold_lo_bcs (commit 1279a4a): span 142.08 and 138.37% FS, 0.42 and 0.87% FS inside its limits (doc/crossings.rst).
     - done; the span's margin at ss_hot_lo_wcs stays small
   * - R5
     - A 4096-cycle tone gives 62.5 to 65.7 dB SNDR, set by HD2 and HD3.
     - major
     - HD2 was the DAC's memory (R3). Between the long tones of commits a862e28 and dbdc9b4, which differ by MEQ and MLP, the reference fixture and the step cap, both harmonics fell at tt. ``make spectrum`` runs the long tone. The source of HD3 is not found: the Gm-C's cubic term, the input resistors, the DAC and kickback into v1 from the feed-forward and Gm-C inputs were ruled out, and the model puts the loop's own share at slow_cold near -78 dBc (doc/long_runs.rst).
     - ``make spectrum`` (4096 data cycles, bin 4 of 4096, Hann window, 1 MHz band) on commit a862e28: 64.16 dB at tt (HD2 -69.16, HD3 -65.60 dBc) and 68.50 dB at fast_hot (HD2 -70.42, HD3 -68.97 dBc); at slow_cold ngspice stopped with its time step too small at iref. On commit dbdc9b4, with MEQ and MLP in the comparator and the step capped at 50 ps: 67.08, 64.54 and 66.16 dB at tt, slow_cold and fast_hot, HD2 -72.88, -72.65 and -70.98 dBc, HD3 -67.56, -65.33 and -68.80 dBc (doc/long_runs.rst).
     - open: slow_cold below the 66 dB aim, and with thermal noise an estimated 63.88 dB there (doc/error_budget.rst), listed in signoff/pending
   * - R6
     - Front-end noise is 19.1 to 20.4 nV/rtHz at the hot, low-supply
       crossings against 15.
     - major
     - Input pair 1000/1 um at 125 uA a side, degeneration 100 ohm, larger sinks and loads with rppd under the loads (doc/notes/gmc_integrator.rst).
     - ``noise`` (.noise estimate, schematic), row ``noise_total``: 10.4 to 14.5 nV/rtHz at the shunt at the locked corners and six crossings.
     - done
   * - R7
     - The Gm-C integrator at 125 C and 1.08 V has its pole at 374 to
       590 kHz and its unity-gain frequency 30% low.
     - major
     - Folding level set by a replica at the cascodes' density, a cascode on the bias mirror. C2 is now two grounded halves of 2.8 pF and a floating part between v2p and v2n (doc/notes/gmc_integrator.rst); the figures in this row are from before the floating part.
     - ``gmc_ac``: before the floating part of C2, pole 143 to 281 kHz at every corner and crossing and unity-gain frequency within ±10% of tt at five of nine. With it (commit dbdc9b4, doc/crossings.rst): pole 51 to 104 kHz at the six crossings, unity-gain frequency 22.2 to 47.1 MHz against 34.3 MHz at tt.
     - pole done; unity-gain spread open, listed
   * - R8
     - CMFB phase margin 44.8 degrees at ff, -40 C, 1.32 V, wcs.
     - major
     - CMFB sense pairs in weak inversion, mirror lengths reworked.
     - ``gmc_loop``: 52.0 to 66.7 degrees at every corner and crossing.
     - done
   * - R9
     - The ELD weight is a fixed current over gm_m and does not track the
       feed-forward and v2 weights.
     - major
     - The tolerance is stated in the loop design (±30% on A/e and B/e)
       and the weights are measured. The 150 uS master pair moved A inside
       it at the locked corners. A feed-forward stage that tracks the ELD
       over the crossings is not built (doc/loop_design.rst).
     - ``loop_weights``: A and B over their design values from block
       simulations at each corner and crossing. With the extracted comparator and the reworked DAC: A 0.56, 0.61 and 0.57 and B 0.84, 0.82 and 0.92 times their design values at tt, slow_cold and fast_hot. ``ff_op`` at the six crossings gives Gff from 0.30 to 0.56 mS, a spread that A follows. With the 150 uS master pair: A 0.76, 0.78 and 0.89 (rows met) and B 0.89, 0.81 and 1.14 at tt, slow_cold and fast_hot. With MEQ and MLP in the master (commit aa23a9d): A 0.76, 0.73 and 0.79 and B 0.89, 0.76 and 1.01. At the crossings the ELD trip points now stay apart at five of six, but cross at ss_hot_lo_wcs, and A or B leave ±30% at ff_hot_lo_wcs, ss_cold_lo_bcs, ss_cold_hi_bcs and ff_cold_hi_wcs (doc/crossings.rst).
     - locked corners met; crossings missed, listed
   * - R10
     - ``dac_noise`` finds no operating point at ss, -40 C, bcs.
     - minor
     - Nodesets near the biased state in ``dac_noise``.
     - ``dac_noise`` prints at the three locked corners and the six crossings: 3.97 to 5.62 nV/rtHz at the shunt (.noise estimate, schematic).
     - done
   * - R11
     - After +110% FS a step to +50% needs about 170 cycles to settle.
     - minor
     - ``make overload`` records it (doc/long_runs.rst).
     - ``make overload`` with a triangular-weighted 64-cycle mean: 194, 210 and 190 cycles at tt, slow_cold and fast_hot (commit dbdc9b4, doc/long_runs.rst). A plain mean found no recovery at slow_cold, because it keeps about one bit of quantisation error.
     - done
   * - R12
     - With a 2 uA reference the span missed at every corner: the DAC gate
       line kept its power-down level through bursts.
     - major
     - MBAL balances the source's gate current; 129 source fingers.
     - ``dac_pulse`` wake case; span row.
     - done
