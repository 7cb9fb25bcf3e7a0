.. ===========================================================================
.. design_review.rst  plan review findings and the runs that cover them
.. ===========================================================================

==========================
Jiant design review
==========================

1. Findings on the plan
=======================

The plan was read by reviewers who had no part in it and were given only the
requirements and the plan. Each worked concrete cases through it by hand and
reported faults with a failing case. The table lists each finding, the fix
taken into the plan and the test or run that covers it. Rows and benches are
those of signoff/jiant.toml, and a row named here runs at every locked corner
unless the limits file says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 8 28 26 18 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - blocker
     - One setpoint near vdd/2 for both error amplifiers put outp_i at 0.54 V
       at slow, 1.08 V and -40 C, below what the common-gate branch and the
       current-multiplier gate need, so neither could conduct.
     - outp_i has its own setpoint vref_p, near vdd - 0.25 V, from a replica
       of MP_T at the edge of saturation.
     - Row saturation (every core device's Vds - Vdsat, bench op) and the
       recorded margins of ``make op``; rows gm and s11.
     - Fixed: amplifier P holds x at vref_x (design notes 8.1). Rows gm and
       s11 met at every corner; row saturation met with 30 samples (52.2, 3.6
       and 21.0 mV at typical, slow and fast).
   * - R2
     - blocker
     - A 50 kohm gate resistor on MP1 capped its coupling capacitor near
       1 pF, so the divider to the gate cost Gm at slow and 1 to 1.5 dB of
       gain imbalance, and its 2 MHz pole sat inside the loop band.
     - Coupling capacitors of at least ten times the gate capacitance with
       5 to 10 kohm, a gate pole of 1.6 to 4 MHz, the loop's dominant pole at
       the amplifier output and unity gain at or below a quarter of the gate
       pole.
     - Rows cmfb_stability, gm, gain_imbalance and wake.
     - Fixed: 5 to 7 pF with 5 to 10 kohm. Rows cmfb_stability (68.4, 71.3 and
       65.3 degrees), gm, gain_imbalance and wake met at every corner.
   * - R3
     - major
     - The noise budget needed overdrives in the current multiplier and MP_T
       that the 1.08 V gate path cannot hold, so the figure was 3.9 dB at
       105 C rather than the budgeted value.
     - The gate path joined the headroom table, the noise lines were
       recomputed at 0.2 V of overdrive, and beta was raised to 2.5.
     - Row nf at every corner; the per-device contributions of the noise
       bench in the design notes.
     - Row nf met at the locked corners (3.76, 3.46 and 4.31 dB); ss, 1.08 V,
       105 C still reads 4.68 dB (section 7, W3).
   * - R4
     - major
     - 115 to 250 fF on node x put its pole at 3 to 7 GHz and the
       common-gate path 8 to 17 degrees behind at 1 GHz.
     - Node x at most 100 fF with the level shift bypassed at RF, the phase
       budget taken as the difference between the paths, and a cascoded
       common-source pair held in reserve.
     - Row phase_imbalance with 30 mismatch samples at each corner.
     - Node x carries about 0.35 pF, balanced by XC_TRIM on outn_i. Row
       phase_imbalance met with 30 samples (8.50, 7.00 and 7.73 degrees).
   * - R5
     - major
     - A strong-inversion reference sets gm for its own device while the
       common-gate device runs in moderate inversion, so beta gm_cg / gm_cs
       moved -0.77 dB cold and +0.83 dB hot before mismatch.
     - The reference's gm-setting device is a scaled replica of MN_CG at the
       same length and current density, and MN1 runs at that density.
     - Row gain_imbalance at slow (-40 C) and fast (105 C); the crossed
       corners (``make crossed``).
     - Row gain_imbalance met with 30 samples (0.41, 0.70 and 0.50 dB); the
       crossings are in doc/crossed_corners.txt.
   * - R6
     - major
     - A resistive level shift fed from the constant-gm current grows with
       temperature while the PMOS threshold falls, so MP_D left saturation at
       fast and 105 C.
     - The level-shift current is a PMOS threshold less a margin over an rppd
       in the bias block, and the shift is that current in a matching rppd.
     - Row saturation at fast; row gain_imbalance at fast.
     - Row saturation met at fast with 30 samples, MP_D included; row
       gain_imbalance met at fast.
   * - R7
     - major
     - A 50 kohm isolation resistor into MP_T's gate added noise worth
       F - 1 of 0.10 at 200 MHz and the same loop problem as R2.
     - MP_T's gate filter is about 5 kohm with 5 pF or more.
     - Rows nf and cmfb_stability.
     - Fixed: MP_T's gate filter is 5 kohm with 8.4 pF. Rows nf and
       cmfb_stability met.
   * - R8
     - major
     - ngspice takes the source resistor's noise at the circuit temperature,
       so the bench would read 2.8 dB at 105 C where the figure referred to
       290 K is 3.4 dB.
     - The noise bench holds the source resistor at 290 K by setting its
       dtemp from the corner temperature after the operating point.
     - Test cases noise_resistor_105c (a bare 50 ohm series resistor reads
       3.62 dB) and noise_resistor_27c.
     - Fixed: test cases noise_resistor_105c and noise_resistor_27c pass.

The fixes hold in the circuit as built, with three departures. Node x carries
about 0.4 pF rather than 100 fF (design notes 3.5), and the phase imbalance
row reads 9.9 degrees at typical before mismatch. The reference's gm-setting
device is a replica of MN_CG as R5 asks, but the rppd corner still moves its
gm by -8 and +10 percent (design notes 1.1). The common-gate gate is no
longer held at vb_cg at RF but driven from the MN1 cascode's source (design
notes 5.1), which section 3 reviews.

2. Cases from a second reading of the plan
==========================================

A second reading of the plan and the specification, with no simulation,
raised three more cases. Each was checked by the shortest simulation that
shows it, and the table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 4 8 28 26 18 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - S1
     - major
     - After power-down the PMOS gates of MP1 and MP_T sit at vdd, and an
       error amplifier compensated for a unity gain of a quarter of the gate
       pole slews them by 0.65 V at about 0.13 V/us, so wake-up takes
       microseconds. Confirmed: without a preset vcmfb_n took 2.8 us to
       settle at typical and was still 124 mV off after 3 us at slow.
     - On enable a pulse made inside lnta_cmfb presets vcmfb_n and vcmfb_p
       to the gate voltages of scaled PMOS replicas of MP1 and MP_T through
       switches, then releases them to the amplifiers.
     - Row wake at every corner.
     - Fixed: row wake met at every corner (480, 775 and 375 ns).
   * - S2
     - major
     - The rows that the specification binds to the extracted core run on
       benches that load the schematic only, so added layout capacitance on
       rfin (0.9 pF costs S11 at 1 GHz) would pass unseen.
     - Built with the drawn core: the
       ac (with mismatch), noise and model benches instantiate the lnta_core
       netlist extracted in the same run and fail when it is missing.
     - Every row of signoff/jiant.toml on the core extracted in the same
       run.
     - Fixed: every bench of signoff/jiant.toml simulates the core extracted
       in the same run.
   * - S3
     - major
     - The common-gate branch alone recharges the external 1 nF block to
       rfin's working level through about 0.9 mA, which takes longer than
       the wake-up budget.
     - An enable-time precharge in lnta_core: a copy of MN_CG and MN_SINK
       drives rfin toward the same working point through a series switch for
       a pulse of about 290 ns after enable. Its capacitance is in the S11
       row.
     - Row wake at every corner.
     - Fixed: row wake met at every corner.

3. Review of the common-gate gate drive
=======================================

Driving the common-gate device's gate from the MN1 cascode's source changed
the architecture, so the change was reviewed again by a reading that had no
part in it, given the specification, the plan and a description of the
change with its measured figures. It reran the change's benches on the
schematic and worked the cases below. C2 was then taken up at its cause
(design notes 6.1): MN1's replica is cascoded to run at MN1's Vds, and the
gain imbalance before mismatch fell to 0.28, 0.82 and 1.09 dB at typical,
slow and fast. The other cases were taken up later; the status column
gives where each stands.

.. list-table::
   :header-rows: 1
   :widths: 4 8 28 26 18 16

   * - Id
     - Severity
     - Failing case
     - Suggested fix
     - Covered by
     - Status
   * - C1
     - blocker
     - At 1.08 V and 105 C the common-gate device leaves saturation. Its
       drain x follows vdd through outp_i while rfin follows vb_cg, and the
       level shift shrinks when hot. At ff it has 47 mV of Vds against
       192 mV needed, S11 reads -5 dB and the gain imbalance 9 to 10 dB. At
       ss S11 reads -7.7 to -9.1 dB and wake takes 1150 ns. The locked fast
       corner (1.32 V) shows only 2.6 mV of margin.
     - Set x from rfin plus a saturation voltage rather than from vdd.
     - The crossed corners (``make crossed``); row saturation at fast.
     - Fixed by the headroom change of section 5 (V1). MN_CG keeps its margin
       at every locked corner and crossing (doc/crossed_corners.txt).
   * - C2
     - blocker
     - Gain imbalance before mismatch is 1.63 dB at slow and 2.09 dB at
       fast. MN1's drain now sits near rfin (0.25, 0.33 and 0.44 V at slow,
       typical and fast) while its bias replica is a diode at vb_n (0.54,
       0.47 and 0.39 V), so MN1's current per unit moves from -33 to
       +6 percent of the replica's while the common-gate device stays within
       10 percent. gm_MN1 / gm_CG goes from 3.82 to 5.59.
     - Bias MN1's replica at MN1's own drain voltage.
     - Row gain_imbalance at slow and fast with 30 samples.
     - Fixed (design notes 6.1); row gain_imbalance met with 30 samples.
   * - C3
     - blocker
     - Phase imbalance is 9.88 degrees at typical before mismatch, and six
       mismatch samples read 9.06 to 10.27 degrees. 10 fF more on node x
       gives 10.6 degrees.
     - Cut the lag on node x, or match it on outn_i with margin.
     - Row phase_imbalance with 30 samples, and on the extracted core.
     - Fixed on the extracted core: row phase_imbalance met with 30 samples.
   * - C4
     - blocker
     - The switching mixer costs 2.9 to 3.6 dB against the static figure, so
       Gm through it is 25.1 mS at slow and 30.1 mS at typical.
     - Raise the slow-corner Gm or cut the mixer loss.
     - Rows function and function_typical.
     - Fixed with the TIA baseband (section 7, W1).
   * - C5
     - major
     - rfin carries 1.48 to 1.75 pF against the plan's 1.35 pF, leaving 210
       to 230 fF before S11 reaches -10 dB at 1 GHz. Typical at 1.08 V
       reads -10.27 dB.
     - Budget rfin's capacitance against the estimated extraction.
     - Row s11 on the extracted core.
     - Row s11 met on the extracted core (-11.32, -11.61 and -10.92 dB); 300
       fF of pad keeps it at every corner (pad bench, datasheet section 7).
   * - C6
     - minor
     - The common-gate gate follows n1d with a ratio of only 0.83 at 1 GHz,
       likely because the precharge copy's 336 um gate shares vg_cg, so the
       input conductance is 15 to 17.7 mS rather than 20 mS.
     - Move the precharge copy's gate off vg_cg.
     - Row s11.
     - Fixed: the precharge copy has its own gate resistor (V8).

The reading found the noise cancelling intact (the common-gate device gives
1.1 percent and MN1C 0.5 percent of the output noise at 900 MHz, typical),
the 100 MHz edge sound (S11 -14.7 to -19.5 dB, Gm 36.8 to 64.6 mS), no
instability in the new loop through the common-gate gate, and the cascode's
headroom positive at every corner it ran. It did not check wake at the locked
corners, the error-loop margins, leakage or anything extracted.

4. Review of the second cut
===========================

The second cut was read at its netlists, its sign-off run and its recorded
margins, with a few benches run again at crossings of the locked corners.
The table gives each case, the fix and the run that covers it. The status
column gives the state after the changes of design notes sections 8 to 12
and the drawn core of section 7; its figures come from the sign-off run
named in the README's results and from ``signoff sim`` runs of the same
commit, all on the extracted core unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 18 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - V1
     - blocker
     - MN_CG and MN_SINK left saturation when hot at low supply (-145 and
       -59 mV at ff, 1.08 V, 105 C).
     - Resistor sink; x held at a fraction of the common-gate Vgs above
       rfin by amplifier P; level shift with an I_ref share; MP_T 880 um.
       Reviewed before it was built (section 5).
     - Row saturation with 30 samples at every corner; ``make crossed``.
     - Fixed at the locked corners: smallest margin over 30 samples 52.2, 3.6
       and 21.0 mV at typical, slow and fast (op bench, extracted). MP_T at
       ss, 1.08 V, 105 C is listed (H1).
   * - V2
     - blocker
     - At slow every operating point needed ngspice's transient fallback,
       and 2 of 30 samples found none.
     - The reference's cascodes and start-up sense moved to their own copy of
       the vb_cg branch, so the core's gate filters no longer sit inside the
       reference loop; clamps on nodes that only off devices reach in
       power-down; the transient fallback removed from the configuration.
     - Sign-off run with no fallback note; every sample gives a value.
     - Fixed at the causes (design notes 12.1, 12.2 and 12.6): the extracted resistor bodies under the pivot tolerance, a second loop through the reference's cascodes, and the function bench's LO all low at time zero. The sign-off run of 505ade1 notes no transient fallback in any bench, every sample gives a value, and the configurations carry no optran line.
   * - V3
     - blocker
     - Gain imbalance with mismatch 1.67 dB at slow and 3.17 dB at fast,
       phase 11.6 and 12.5 degrees at typical and slow.
     - Matched devices split into unit instances, bias replicas in eight
       and four units, current gain 3.2 with sixteen common-gate units,
       trim retuned.
     - Imbalance rows, 30 samples, extracted core.
     - Met with 30 samples (extracted): 0.41, 0.70 and 0.50 dB and 8.50, 7.00
       and 7.73 degrees at typical, slow and fast.
   * - V4
     - major
     - 27.8 mS through the switching mixer at slow.
     - Four attempts in design notes 10.1.
     - Row function at every corner.
     - Fixed with the TIA baseband (section 7, W1).
   * - V5
     - major
     - Wake-up at slow took 1180 ns from a vb_n overshoot.
     - The vb_n replica's cascode gate moved to the cascode line, which settles
       with the reference; vb_cg driven by four units.
     - Row wake at every corner and at the crossings.
     - Fixed: 480, 775 and 375 ns at typical, slow and fast on the extracted
       core; the crossings are in doc/crossed_corners.txt.
   * - V6
     - major
     - The level-shift current loop and the common-gate gate drive had no
       stability figure.
     - The loop bench reads the level-shift loop and the common-gate gate
       drive from the driving-point impedance of a loop node (the steepest
       fall of its phase gives the damping of the dominant pair), and
       pm_deg is the smallest margin of the four loops.
     - Row cmfb_stability.
     - Fixed: row cmfb_stability 68.4, 71.3 and 65.3 degrees at typical, slow
       and fast (extracted).
   * - V7
     - major
     - S11 kept 1.2 dB on the schematic, and layout and a pad take from it.
     - Input conductance raised to about 20 mS by sixteen common-gate units;
       rfin's wiring kept short in the drawn core.
     - Row s11 on the extracted core.
     - Row s11 met: -11.32, -11.61 and -10.92 dB extracted. The pad tolerance
       fell from 400 to 300 fF with the noise change (-10.19, -10.25 and
       -10.04 dB at 300 fF, pad bench).
   * - V8
     - minor
     - The precharge copy loaded vg_cg, and the preset replicas drew 140 uA
       while running.
     - The precharge copy's gate has its own resistor from vb_cg. The preset
       replicas were rescaled to the present MP_T and MP1. Outside the preset
       XMCSD holds their cascode gates at ground.
     - Rows s11 and power.
     - Fixed: the copy's gate is moved, and the replica sinks carry 7 and 6 pA at ss, 1.08 V, -40 C and 0.13 and 0.11 uA at ff, 1.32 V, 105 C while running (schematic operating point).

5. Review of the headroom plan
==============================

The V1 change was read by a reviewer with no part in it, given the
specification, the plan, the change and its operating-point figures, who
ran the schematic at the worst corners with the kit's mismatch libraries
(30 seeds). The change was already built in a first form when the reading
started, and the findings below changed it before it was kept. Figures in
the failing case are the reviewer's, on that first form.

.. list-table::
   :header-rows: 1
   :widths: 4 8 28 26 18 16

   * - Id
     - Severity
     - Failing case
     - Action taken
     - Covered by
     - Status
   * - H1
     - blocker
     - MP_T left saturation at ss, 1.08 V, 105 C with mismatch: 3.8 mV
       nominal, sigma 22 mV, worst sample -41 mV, which read 1.74 dB of
       gain imbalance. The spread came from x (rfin_rep and amplifier P's
       offset), while MP_D kept 116 to 121 mV unused.
     - MP_T widened to 880 um, the level shift re-centred (design notes
       8.3). MP_T then read +1 mV nominal at that crossing, and the source
       resistor added for noise (design notes 10.2) takes it below zero. Not
       fixed: the extracted core reads -6.0 mV there (design notes 12.4),
       listed in signoff/pending.
     - ``make crossed``; row saturation at the locked corners.
     - Not fixed: MP_T reads -11.4 mV nominal and -92.9 mV worst of 30 samples
       at ss, 1.08 V, 105 C (signoff/pending, crossed_mp_t_hot).
   * - H2
     - major
     - MP_D had no 3-sigma room at the locked fast corner: 22.2 mV nominal,
       sigma 9.4 mV, from V_ls's spread through ib_ls.
     - Level shift re-centred; MP_D reads 29 mV nominal at fast. The spread
       of ib_ls is unchanged.
     - Row saturation at fast with 30 samples.
     - Row saturation met at fast with 30 samples; the spread of ib_ls is
       unchanged.
   * - H3
     - blocker
     - Phase imbalance failed before mismatch at typical and slow (11.4 and
       12.1 degrees), gain imbalance 0.71 dB at typical.
     - Fixed by the changes of design notes 9.
     - Imbalance rows with 30 samples.
     - Fixed: imbalance rows met with 30 samples.
   * - H4
     - major
     - Gain imbalance followed the supply when hot (1.23 to 0.82 dB from
       1.08 to 1.32 V at 105 C), because MP_T absorbed the supply change.
     - Not fixed. A second loop holding MP_T's Vsd through ib_ls was
       considered and not built. On the extracted core without mismatch the
       gain imbalance at ff and 105 C reads 0.84 dB at 1.08 V against
       0.62 dB at 1.32 V (``make crossed`` and the ac bench).
     - ``make crossed`` (ac at the hot crossings).
     - Not fixed; the hot crossings are recorded by make crossed
       (doc/crossed_corners.txt).
   * - H5
     - major
     - The operating point needed the transient fallback on 9 of 30 samples
       at typical and failed at slow, seed 28.
     - Fixed with V2 (design notes 12.1, 12.2, 12.6).
     - Sign-off run with no fallback note.
     - Fixed with V2: no operating point needs the transient fallback.
   * - H6
     - minor
     - The MP_T preset replica was not rescaled when MP_T grew.
     - The replicas were rescaled to MP_T's and MP1's present finger currents.
     - Row wake.
     - Fixed: row wake met. The preset replicas were not rescaled after the
       noise change of design notes 16.
   * - H7
     - minor
     - x's route to lnta_cmfb had no wire load; 20 fF more on x added 1.3
       degrees of phase imbalance.
     - x's route between the blocks carries an estimated 20 fF in the top level.
     - Imbalance rows.
     - Fixed: x's route carries 20 fF in the top level.
   * - H8
     - minor
     - MN1 and XMN_LSM had no 3-sigma room at slow (29 and 38 mV, sigma 10
       and 15 mV).
     - MN1C as wide as MN1 lifts n1d, and MN1 reads 60 mV at slow. XMN_LSM
       reads 26 mV.
     - Row saturation at slow with 30 samples.
     - Row saturation met at slow with 30 samples (3.6 mV, XMN_LSM).

The reading found the common-gate device's margin sound at ff, 1.08 V,
105 C (18 mV left at 3 sigma), amplifier P stable (68 to 77 degrees at the
locked corners and both hot crossings), its input range sound, the supply
ramp start-up sound, leakage at 2.5 uA and the new reference path's noise
negligible. It did not check the extracted core, the function bench or
power.

6. Review of the real-number model
==================================

The model, its fit, its command bench and its planted fault were read by a
reviewer who had no part in them, with the requirements, the plan and the
change. The reviewer ran the fit procedures and the model in Icarus on the
model bench's transistor data of the extracted core at typical and slow and
of the planted-fault copy at typical, and started no circuit simulation.
The fast corner was not checked in that reading. The findings and what was
done about each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 28 26 18 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - M1
     - major
     - A negative output delay stopped the bench. At typical delay_n was
       5.3 ps against a common fit, and on the planted-fault netlist it came
       out at -5.9 ps, so row model could not be measured.
     - Each output now gets its own corners and delay (19.2 and 18.2 ps at
       typical). Were either delay negative, both move later by the same
       amount, which keeps the magnitudes and the imbalance.
     - Row model; model_fit.test (delays-causal, transfer-antiphase).
     - Fixed: row model met at every corner (0.033, 0.008 and 0.026 dB).
   * - M2
     - major
     - The noise fit stopped the bench when the noise did not rise over the
       band (planted-fault netlist at typical, N2 = -1.6e-20).
     - The rising part is now noise_rise, zero where the noise does not
       rise, with the white part refitted alone.
     - model_fit.test (noise-falling).
     - Fixed: test noise-falling passes.
   * - M3
     - major
     - No planted fault was shown to move a model figure, and the plan asked
       for one that fails a row on the model's own Gm.
     - With M1 and M2 the model fits on the planted-fault netlist, and its
       figures move (gain_n 52.2 to 83.4 mS, c_in 1.88 to 2.53 pF, wake_tau
       167 to 552 ns at typical). The slip raises Gm (50.1 to 65.5 mS at
       500 MHz), so no row on the model's own Gm can fail with it. Its entry
       names row s11, which it fails; the model's figures with and without
       it are recorded in design note 13.4.
     - Fault long_cs_device (row s11).
     - Open: no planted fault fails a row on the model's own Gm (design notes
       13.4).
   * - M4
     - minor
     - The testbench could not catch an error in the rising noise: a
       hundredfold rise_sigma still passed.
     - A rising-noise case measures the density near 0.9 GHz over 100
       segments.
     - model.test (noise-rising).
     - Fixed: test noise-rising passes.
   * - M5
     - minor
     - An unknown en left iin at zero.
     - iin is NaN too, and the testbench drives en to x.
     - model.test (tone).
     - Fixed: test tone passes.
   * - M6
     - minor
     - One NaN sample on rfin held the outputs at NaN until en fell.
     - An unknown input gives NaN outputs for that sample alone and leaves
       the filter states.
     - model.test (tone).
     - Fixed: test tone passes.
   * - M7
     - minor
     - The datasheet gave 100 mV per tone for the cubic fit; the rig uses
       50 mV.
     - Corrected.
     - Datasheet section 8.3.
     - Superseded by the settled fit of section 7, W5 (datasheet section 8.3).
   * - M8
     - minor
     - Read as the pin's absolute voltage (0.38 V of bias), rfin would
       scale the gain through the cubic.
     - The datasheet defines rfin as the signal about the pin's bias.
     - Datasheet section 8.1.
     - Fixed in the datasheet, section 8.1.

The reading found the 500 MHz points kept out of the fit, the high-pass
corner and the cubic's sign sound at both corners read, the model's
transconductance within 0.02 dB of the transistors', the intercept referred
correctly to available source power, and the Icarus runs long enough for
the wake-up at slow.

7. Review of the drawn core and the model
=========================================

The drawn core, the model and the datasheet were read at their netlists,
scripts and documents, the whole CI ran once in a fresh clone, and a few
benches were run again at crossings and with a changed baseband. The table
gives each case, what was done and the test or run that covers it. The
status columns of every table give, unless they name another run, the
figures of ``signoff run signoff/jiant.toml`` at commit 0b0f98e with the
core extracted. That run was stopped before its function benches at
typical and fast and its planted faults had finished; every other bench of
it completed.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 18 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - W1
     - blocker
     - The function rows failed at every corner, because the bench's
       baseband (50 pF with a 1 kohm return) presented about 300 ohm at the
       beat, where the receiver's TIA presents a few ohms.
     - The baseband fixture is the TIA input of the plan (design notes
       14.1). The old fixture stays as the datasheet's application curve of
       Gm against the baseband's impedance.
     - Rows function_typical and function; ``make crossed``; the
       application curve (``make baseband-curve``).
     - The function bench reads 46.1 mS at slow on the present circuit (CI
       run of eaf0457) and 58.0 mS at typical on commit 480e99c, whose core
       differs only in XR_LS; the runs at typical and fast on the present
       circuit had not finished when this record was written. Gm stays
       within 1 dB of its static value below 34.5 ohm at the beat (commit
       8ce0917, datasheet section 7).
   * - W2
     - blocker
     - function_typical, once met, had been moved into signoff/pending.
     - Both function rows left signoff/pending.
     - Row function_typical.
     - function_typical is no longer in signoff/pending; 58.0 mS at
       typical on commit 480e99c.
   * - W3
     - major
     - The noise figure failed at ss, 1.08 V, 105 C (4.75 dB) and at ff,
       1.08 V, 105 C (4.52 dB), and the crossings ran no noise bench.
     - Noise split bench; MN1 at 10 I_ref, mirror units 28.8 um, MP_T 1320 um,
       XC_TRIM 40 um (design notes 16).
     - Row nf; bench noise_split; ``make crossed`` with the noise,
       function and leak benches.
     - Partly: ff, 1.08 V, 105 C 4.44 dB and fast 4.31 dB meet the row; ss,
       1.08 V, 105 C reads 4.68 dB and is listed in signoff/pending after five
       attempts. Crossings in doc/crossed_corners.txt.
   * - W4
     - major
     - The datasheet gave no output impedance, pin capacitances, rfin DC
       level, compression point, reverse isolation or supply rejection.
     - Benches ports, psrr and p1db and the datasheet's characteristics
       section (``make characteristics``).
     - The characteristics run named in the datasheet.
     - Done at the three corners except compression, which ran at none on the
       extracted core (datasheet section 4.1 says why).
   * - W5
     - major
     - The model's cubic was fitted inside the bias networks' settling,
       and a settled two-tone run on transistors gave an IIP3 more than
       3 dB below the model's.
     - The cubic is fitted over one settled beat period at 10 MHz spacing, two
       levels with a growth check, the larger product (design notes 13.7). IM3
       is worst below 10 MHz, and the datasheet states the range.
     - Row iip3_agree (model bench).
     - Open: row iip3_agree reads 1.32 dB at typical after the noise change
       (0.46 dB before), listed in signoff/pending (design notes 16.5).
   * - W6
     - major
     - The saturation row's probes ran without mismatch, and no row covered
       the bias devices; XMC1 read -63 mV at fast.
     - The row's description says what it covers (nominal probes at the
       node voltages of each sample). The op bench reads the bias block's
       and the amplifiers' current-setting devices by name, with mismatch,
       in row bias_saturation. The amplifiers' output mirrors were
       resized (design notes 15.1); XMC1 and XMCSC1 are not fixed (design
       notes 15.2).
     - Rows saturation and bias_saturation; ``make op``.
     - Partly: row saturation met; row bias_saturation misses at slow (XMBD,
       -35 mV worst of 30) and fast (XMC1, XMCSC1, -118 mV worst of 30) and is
       listed. MP_T at ss, 1.08 V, 105 C: -92.9 mV worst of 30 samples.
   * - W7
     - minor
     - Expect-error cases passed on any ngspice failure, and a known miss
       could be listed without a reason.
     - Each expect-error case names the message it expects, and the case
       runner stops on a known miss without a reason.
     - tests/run_cases.tcl
     - Done: the three cases match "singular matrix: check node
       xdut.xcore.mbg", "unknown subckt: xdut" and "cmfb:
       xbias.shift_top is not a circuit node".
   * - W8
     - minor
     - Documents disagreed with each other and with the code, and the
       README's figures named a run eight commits old.
     - The README's and datasheet's tables, the model parameters and
       doc/crossed_corners.txt come from runs that name their commit; each
       review table has a status.
     - README and datasheet tables.
     - Partly: the README's and datasheet's results tables are still those
       of the run of 92c1720, because the run of the present circuit did not
       finish before this record; doc/crossed_corners.txt and
       doc/op_margins.txt name their commit, and every review table carries
       a status.
   * - W9
     - minor
     - The wake bench took the final amplitude from the last ten periods
       without checking that they had settled.
     - The wake measurement fails when the last ten periods spread by more
       than 0.1 dB (test wake-not-settled).
     - Row wake.
     - Done: row wake met at every corner (480, 775 and 375 ns) with the check
       in place.
   * - W10
     - major
     - ``make`` stopped at the first missed row after 23 minutes and
       printed no table, and the benches ran one after another.
     - ``make`` runs every bench at typical in one ``signoff sim`` call,
       prints the whole table with misses marked "(miss)", and only then
       exits non-zero.
     - ``make`` in a fresh clone.
     - Built; a make run was not timed to its end here, because it was stopped
       when the machine was needed for the sign-off run.

8. Review of the receiver baseband and the noise change
=======================================================

The landing of the receiver baseband and the noise change was read at its
netlists, design notes, pending list and run records. The whole CI ran once
in a fresh clone, the ac and function benches ran again on a netlist of the
same drawn core with its parallel fingers merged, and the function, wake,
noise and ac benches ran at the six crossings, the ac bench with 30
samples. The table gives each case, its fix and the run that covers it.
Y3, Y4 and Y8 were worked on after the other cases. Their statuses give
the figures of ``signoff run signoff/jiant.toml`` and ``make crossed`` at
commit 1ba6995. For the other cases the status column gives, unless it
names another run, the figures of the
``signoff run signoff/jiant.toml`` that ``.ci/run`` made in a fresh clone of
commit 0ed376e, with the core simulated from its merged netlist, and of
``make crossed`` (doc/crossed_corners.txt) and ``make characteristics`` at
commit ca2caba, whose cells, layout and benches are the same.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 18 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - Y1
     - blocker
     - The function bench ran 30 to 50 minutes a corner on the extracted
       core, so CI took more than an hour and no run of the final circuit
       finished while it was built. Magic writes every gate finger as a
       device (609 MOS devices in 35 groups).
     - ``make merged`` writes the core with one device per schematic
       instance, its fingers as m copies, and both configurations sign off
       on it through the cell's ``extracted`` key (design notes 18.1 and
       18.2). The open-drain fault now runs ``make merged`` as its command
       (design notes 18.5).
     - Every bench's time before and after (design notes 18.1); ``.ci/run``.
     - Done: each long transient takes 2 to 5 minutes instead of 8 to 45,
       and jiant_core ends in SIGNOFF PASS on the merged netlist with both
       checks of the extraction.
   * - Y2
     - major
     - The extracted core drew dl once per finger, so its imbalance spread
       was narrower than the schematic's. A netlist with one device per
       schematic instance read 1.04 dB of gain imbalance at slow.
     - One device per schematic instance. That 1.04 dB came from devices
       written with ng, which the kit models with a third less gate
       capacitance (1.07 dB here with ng, design notes 18.2); written as m
       copies, the same statistics give 0.76 dB. The level-shift sink then
       lost saturation at slow in one sample, fixed with XR_LS at 75 um
       (design notes 18.4).
     - Rows gain_imbalance and phase_imbalance with 30 samples; row
       saturation.
     - Done: gain imbalance 0.61, 0.76 and 0.67 dB, phase imbalance 8.62,
       7.33 and 7.85 degrees at typical, slow and fast, worst of 30.
   * - Y3
     - major
     - At fast the reference's cascode XMC1 and the vb_n replica's cascode
       XMCSC1 are in triode, because casref rises with the supply; XMBD at
       slow and amplifier N's output cascode at ss, 1.08 V, 105 C too.
     - A low-voltage cascode bias fed from the reference current.
     - Row bias_saturation; op at ss, 1.08 V, 105 C.
     - Done: casref comes from a low-voltage cascode stack fed with a
       copy of the level-shift current, the vb_n replica's cascodes sit on
       a lifted line, and the amplifiers' bias and amplifier N's mirror
       were resized (design notes 20). Row bias_saturation reads 23.8,
       4.8 and 18.6 mV worst of 30 at typical, slow and fast, and no run
       needs the transient fallback. At ss, 1.08 V, 105 C amplifier N's
       cascode keeps 18.6 mV or more over 30 samples; MP_T does not
       (design notes 19.4).
   * - Y4
     - minor
     - Row iip3_agree compares a cubic fitted at 15.8 mV per tone with a
       50 mV transistor run, where the products grow faster than a cubic.
     - Compare at a level the fit did not use, inside the range where the
       products grow by 30 dB per 10 dB.
     - Row iip3_agree.
     - Done: the transient steps went from 80 to 40 ps, which took a
       numerical floor off the products, the model gained a quintic, and
       the row compares at 28.1 mV per tone, between the fit's 5 and 50 mV
       runs (design notes 21). Row iip3_agree reads 0.27 dB at typical.
   * - Y5
     - major
     - ``make crossed`` stopped the function and wake benches unfinished at
       every crossing, and the compression sweep ran at no corner.
     - On the merged netlist every bench runs to the end at all six
       crossings, the ac bench with 30 samples, and the compression sweep at
       the three corners.
     - doc/crossed_corners.txt; the characteristics table of the datasheet.
     - Done: every bench gave its figures at every crossing, and the
       misses are listed in signoff/pending (Y8 and the noise figure at ss,
       1.08 V, 105 C). The compression point reads -9.5, -15.8 and -6.3 dBm
       at typical, slow and fast, from nine source levels per corner.
   * - Y6
     - minor
     - The figures of the README, datasheet, characteristics and review
       statuses named runs of older commits.
     - One CI run of the final commit behind the results tables, and the
       records made on the same circuit.
     - README and datasheet tables.
     - Done: the results tables, the model's parameters and the datasheet's
       curves come from the ``.ci/run`` of 0ed376e (7 minutes), the crossed
       corners, margins and characteristics from ca2caba; each names its
       run.
   * - Y7
     - minor
     - The wake measurement checked only that the last ten periods spread by
       less than 0.1 dB, which a tone rising as 1 - 0.32 exp(-t / 1 us)
       passes at 940 ns.
     - Ten periods ending 1 us before the end must also lie within 0.1 dB
       of the final (tone::settle_time).
     - Row wake; test settle-slow-tail.
     - Done: the slow tail fails with 0.25 dB, and row wake reads 480, 775
       and 375 ns with the check in place.
   * - Y8
     - blocker
     - The crossings never ran the imbalance rows with mismatch. With 30
       samples the phase imbalance misses at both cold, high-supply
       crossings and the gain imbalance at the hot, low-supply ones.
     - ``make crossed`` runs the ac bench with 30 samples at every
       crossing. Centring the phase and the p side's headroom over the
       whole range follow in the balance work.
     - ac with 30 samples at every crossing.
     - Partly done: MP_T at 0.2 um and 1000 um and XC_LS at 3.1 pF take
       capacitance off outp_i and node x, so the p side lags less at
       every corner, six Con units centre the phase at 100 MHz, and the
       reference drawn as unit
       instances narrows the headroom spread (design notes 19). Both rows
       hold at the three corners and at five of the six crossings (8.34
       and 8.22 degrees at the cold ones). At ss, 1.08 V, 105 C the gain
       imbalance reads 1.365 dB (7 of 30 outside) and MP_T stays below
       its saturation edge in 25 of 30 samples; both are listed in
       signoff/pending with three seed sets showing the yield (design
       notes 19.4).

9. Case found after the sign-off
================================

The case below was found with the rewake bench after the sign-off of
commit 17a7a87.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 18 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - Z1
     - major
     - After 200 ns of power-down neither enable pulse fired, and at
       typical the gain had not settled 2.9 us after en rose.
     - Both timers cleared while en is low.
     - Row rewake.
     - Done (design notes 22).
