Design notes
============

Failures met while the first cut was built, each with its cause and the fix that was made. Open
ones say so.

Core, op-amp, bias and start-up
-------------------------------

No operating point from Newton
   With npn13G2 self-heating on, Newton produced NaN on the thermal node, and with it off Newton
   still did not find the loop's working point, even from node sets. The silent transient fallback
   then returned states with VDD at 0 V. The core npn instances run with selft=0 (a few uW in the
   array, under 10 mK of rise), and every bench asks ngspice for a pseudo-transient operating
   point (optran) and checks the PTAT current it gets. The Newton failure that remained was later
   traced to the 28 dummy npn units (see Dummy npn units stall Newton).

Relaxation oscillation at start-up
   In the first cut a 15 uA pull on PG and a 15 uA kick into the bias loop restarted the core after
   every overshoot. The start-up no longer pulls PG at all (see below) and the kick stays under
   1 uA.

Latched low-current state at ss_cold
   The cascode bias was fed from PG, so a falling PG raised the cascode gate and starved the
   mirror, and the core rested at 1.2 uA. The cascode bias is fed from IBIAS.

18.8 uA with EN low
   With no bias current the first cut's op-amp turned its output stage on against the EN pull-up
   on PG. A clamp holds the first-stage output STAGE1 at VDD while IBIAS carries nothing, which
   turns off the PMOS output stage.

Supply rejection of the core
   The first cut gave 20.6 dB at 10 kHz at tt, because its NMOS output stage and Miller capacitor
   held PG to a ground-referenced node above the loop bandwidth, so the ripple landed on V_SG of
   M0, MO and MT. bgr_opamp is now a folded cascode (the same 800 um2 PMOS pair, NMOS folding
   cascodes, cascoded PMOS load) followed by a PMOS common-source stage from VDD with a 0.5 uA
   NMOS sink. The Miller capacitor runs from PG to the first-stage output STAGE1, whose load is
   referenced to VDD, so at high frequency the output stage is a diode from VDD and PG follows the
   supply. The pair's wells sit on TAIL, because a well on VDD couples about a quarter of the
   gate capacitance into A and B. INP stays on B, and the output is taken from M2's folded
   branch, so the loop sign is that of the first cut.

   With the first cut's V-to-I and the schematic core, the psrr bench gave 60.2 dB at 10 kHz at tt,
   57.1 dB at ff_hot and 28.4 dB at ss_cold. With the amplifier V-to-I and the extracted core it
   gives 69.0 dB at tt, 70.8 dB at ss_cold and 61.7 dB at ff_hot (CI run of commit e995226).
   The share of each supply pin comes from benches/psrr_paths.sp, which wires the blocks as
   bgr_top does but feeds each block's VDD pin through a source of its own, so one AC run puts the
   ripple on one block alone. It has no signoff entry yet and was run with ngspice on the kit
   header of signoff's psrr deck. PSRR at VREF, in dB:

   =====================================  ======  ======  ======  ========================
   Ripple on                              DC      10 kHz  1 MHz   10 kHz at ss_cold
   =====================================  ======  ======  ======  ========================
   bgr_core (op-amp and mirror)           76.9    71.5    74.5    72.9
   bgr_summer                             118.6   99.5    62.5    99.3
   bgr_buffer                             126.9   95.1    45.8    93.7
   bgr_bias                               84.7    77.7    29.1    75.0
   bgr_vtoi                               73.3    73.1    72.5    28.4
   bgr_startup                            159.4   88.5    87.0    99.3
   bgr_trim, bgr_testmux and shifters     140.1   60.1    61.1    59.5
   every pin (matches the psrr bench)     67.5    60.2    28.6    28.4
   =====================================  ======  ======  ======  ========================

   The tt columns come from the final cells. The ss_cold column was run before the output sink
   and the zero resistor were changed (both leave the V-to-I path alone). At ss_cold the whole
   shortfall enters through the V-to-I supply pin, flat from DC, which points at a device of
   bgr_vtoi out of saturation at 3.0 V and -40 C. At tt the 10 kHz figure is set by the trim
   chain, test mux and shifters, whose share rises from 140 dB at DC, so it is capacitive
   coupling into V_O or VPTAT. At 1 MHz the bias path sets the figure (29 dB), which is why
   psrr_1meg misses its stretch value of 30 dB.

Start-up on the first-stage output
   With a PMOS output stage a PG pull-down would have to beat tens of microamps. The start-up
   instead holds STAGE1 near VDD while the sensed core current is low, so the output stage is off
   and its own sink pulls PG down. It releases once the quarter-unit sense leg beats a threshold
   sink mirrored from VBN of bgr_bias, which carries about half the sense current at its working
   point and tracks I_PTAT. VOK has a condition of its own (see VOK on starved legs). The DC point
   left by the first cut's PG pull-down and op-amp clamp is gone, because the pull and the clamp
   now act on the same node in the same direction.

   A pull all the way to VDD failed at tt after a 10 us ramp. On release STAGE1 had to fall about
   0.7 V before the output stage conducted, and the Miller capacitor dragged PG down with it, so
   the core overshot 2.5 times and fell back. The pull now ends in a PMOS diode five times wider
   than the output stage (W/L 100 against 20), so STAGE1 waits just above the point where the
   output stage conducts and the output stage then carries a fifth of its sink.

Threshold lifted by the bias kick
   The bias kick was gated by the core-down signal, so it kept pushing STUP until the core was
   up. That lifted the bias current, and the threshold with it, by about a quarter, and VOK rose
   at 1.15 to 1.63 times the final core current. The kick is now gated by DEAD, which is high
   only while the bias sinks carry nothing, and VOK now rises at 0.51 to 0.56 of the final core
   current after the 10 us ramp at all three corners.

Dead bias loop beside a running core
   A dead bias must read as a dead core, or a core running without its op-amp bias would never
   kick the bias loop. The first cut passed the sense current through a PMOS gated by IBIAS, but
   that device left the sense leg 0.1 V of drain-source voltage at tt, so the sense current was
   well below a quarter of the unit. The sense leg now drives ISENSE directly, and a detector in
   bgr_startup (a 0.1 uA always-on PMOS pull-up against a VBN-mirrored sink) raises DEAD while
   the bias is off. DEAD pulls ISENSE to VSS through a 1/1 um NMOS and drives the bias kick, so
   no fixed stack of long devices sits on the threshold.

Core rang below half its current at ff_hot
   With a 1 uA output sink the core overshot 1.2 times after the 10 us ramp at ff_hot and then
   rang down to 40% of its final current, because PG falls faster than the slew-limited loop can
   follow. One 0.5 uA sink unit halves that fall. It also lowers the output stage's gm, and the
   26 kohm zero resistor then left a right-half-plane zero near 1 MHz and 40.6 deg at ff_hot. A
   160 kohm resistor puts the zero in the left half-plane, and the stability bench now gives
   76.5 deg at tt, 80.1 deg at ss_cold and 70.7 deg at ff_hot (cload 2 pF and 30 pF alike, the
   core loop does not see the VREF load).

No operating point with EN low
   With the bias off, TAIL and the input pair's wells (about 1600 um2) float, and the idd bench's
   EN-low operating point did not converge (gmin and source stepping failed). The bias-absent
   clamp now pulls TAIL to VSS as well as STAGE1 to VDD, so nothing puts the supply on an analog
   V_SG with EN low. The idd bench gave 51.8 uA enabled and 45 pA disabled at tt. Pulling D1 and
   D2 to VSS as well made the ff_hot point converge but stopped the tt start-up after the 10 us
   ramp at 3 us with 'timestep too small' on a Q2 instance, so those two switches were taken out
   again.

   With the V-to-I's PMOS pass device the EN-low point converged at ff_hot (20 nA, signoff sim of
   the idd bench on commit a5ed4bb) but no longer at tt or ss_cold: every step of ngspice's
   ladder failed, and the idd and stress benches ran past their 10 minutes. In power-down the
   pass device's and its twin's drains (xp, xo), the amplifier's tail and cascode sources, the
   summer's tails and node x, and the buffer's IB input and tail are held by off channels alone,
   whose conductance PSP puts at 1e-15 S. Starting every npn unit at zero (see Dummy npn units
   stall Newton) did not help, nor did switches on xp, xo, tail, c1 and c2 of bgr_vtoi (still
   failing after 10 minutes at tt, hand runs of the idd deck). A 1 pS path from every node to
   ground (option rshunt=1e12) made the tt point converge by gmin stepping in 6 s, and the
   benches that need an operating point now set it (see Leakage path on every node).

Slow op-amp wake-up
   After a ramp the 2 uA tail charges TAIL, the pair's gate capacitance and its wells for several
   microseconds before the pair conducts, and the displacement current through the gates pushes
   0.1 to 0.3 uA into A and B. The chain shows a short blip before the core starts, so the
   startup bench counts a fall-back only after the core current has reached 90% of its final
   value.

VREF overshoot on slow ramps
   With 100 us and 1 ms ramps the start-up releases while VDD is near 1.2 V, and the core
   regulates from about 1.8 V on. With the extracted core (CI run of commit e995226, and again
   fec42e5) the startup bench gave 34.5% at tt and 22.2% at ff_hot with the 1 ms ramp, 26.0% at
   ff_hot with 100 us and 29.4% at ss_cold with 1 ms, against 10% at most; the 10 us ramp met it
   everywhere. The startup bench prints the overshoot for the row startup_overshoot instead of
   failing the run, so the other start-up figures of those ramps still count.

   Cause in bgr_vtoi. At tt with the 1 ms ramp (signoff sim, work tree of ed441d7) V_BE3 was
   0.575 V at VDD = 1.8 V against 0.649 V final, I3 0.13 uA against 2.14 uA, and VREF peaked at
   1.366 V at VDD = 1.93 V: the summer output VREF_I sat near VDD (1.79 V at VDD = 1.8 V) while
   V_BE2 - V_BE3 was four times its final value, and came into regulation only at VDD = 2.0 V.
   A DC sweep of VDD on benches/vtoi_tb.sp (ideal 2 uA bias, V_O = 0.995 V) showed I3 final only
   above VDD = 2.85 V and 6% of final at 1.8 V. The limit was the follower's drain path: the
   triode PMOS between the mirror gates has its gate at ground and its source at VDD - V_SG(MA),
   so its drive falls with VDD and it starved the follower (0.13 uA at VDD = 1.8 V with the
   amplifier output at VDD), while the follower itself needs V_C + V_GS (about 1.9 V) on its gate.

   Attempt 1 (kept in outline): a PMOS pass device. bgr_vtoi now has an NMOS input pair (gates
   near 1.0 V, tail near 0.35 V, so the pair takes no headroom from VDD) with a PMOS mirror load,
   whose output g drives the gates of a PMOS pass device MP into R6 and of its twin MO into Q3,
   each with a low-voltage cascode whose gate is the IB diode (V_SD of MP and MO about 0.22 V at
   tt). The sweep then gave I3 final from 3.6 V down to 1.45 V, and the loop ran. Its Miller
   capacitor from g to V_C carried the supply ripple (g follows VDD, V_C does not) into the pass
   device's current but not into MO's, so vtoi_tb gave only 56.7 dB at 10 kHz against 86.7 dB
   before. Not kept in that form.

   Attempt 2: the compensation capacitor (2 pF) runs from V_C into the source c2 of an NMOS
   cascode on M2's drain (current-buffer compensation). c2 is ground referenced, so Cc carries no
   supply ripple. The cascode gates (nc) come from a 1 uA stack of two NMOS diodes (about 1.8 V).
   vtoi_tb at tt: 100 dB at 10 kHz, 90 dB loop gain at DC and 100 deg by the bench's figure, but
   the buffer's zero near the crossing keeps the loop gain flat near -5 dB from 3 to 10 MHz, and
   the phase passes -180 deg near 12 MHz with only about 6.5 dB of gain margin. A 65 kohm series
   resistor with Cc made it worse (23 deg).

   Attempt 3 (the cell): as attempt 2 with 1 pF from g to VDD. Gain margin about 8.6 dB at tt,
   8.3 dB at ss_cold and 8.7 dB at ff_hot (phase -180 deg near 5.5 MHz), and g follows VDD at high
   frequency. vtoi_tb (ngspice on the kit's corner .lib lines, as signoff's header):

   ========  ======  ======  ==========  ======  =========  ==========  =======
   Corner    PM deg  fc MHz  loop DC dB  PSRR    I3 error   I3 at 27 C  IDD uA
                                         10 kHz  max %      uA
   ========  ======  ======  ==========  ======  =========  ==========  =======
   tt        70.4    1.00    90.4        100.3   0.011      2.1401      9.27
   ss_cold   68.9    1.09    --          99.8    0.007      1.9464      8.90
   ff_hot    72.0    0.86    --          92.1    0.024      2.3766      9.67
   ========  ======  ======  ==========  ======  =========  ==========  =======

   I3 at 27 C at tt moved from 2.13999 to 2.14008 uA (+0.004%), so V_REF - V_O (+19 mV at tt)
   stays; the summer error at 27 C is 0.005 mV as before. The headroom figures at tt: tail
   0.35 V, MP and MO 0.22 V (0.20 V at ss_cold, 0.26 V at ff_hot), the cascodes 2.1 and 2.4 V.
   The startup bench (signoff sim, extracted core) now gives 7.69% at tt with the 1 ms ramp
   (build/su_new_tt_1m), 5.88% at ff_hot with 1 ms (build/su_new_ff_1m) and 15.9% at ff_hot with
   100 us (build/su_new_ff_100u). At tt V_BE3 is within 1 mV of final from VDD = 1.84 V on; the
   peak (1.094 V at VDD = 1.84 V) comes with V_O 5% above final and the summer still 21 mV off.
   At ff_hot with 100 us V_BE3 is final from VDD = 1.7 V, but the core current runs 30% above its
   final value at VDD = 1.8 to 1.9 V (0.666 V across the chain against 0.511 V), and VREF peaks at
   1.166 V. That rest of the overshoot is the core's, not the V-to-I's (see Core current above its
   final value after the legs' headroom returns).
   At ss_cold with the 1 ms ramp the run now goes through and gives 2.63% (build/su_new_ss_1m).
   The 10 us ramp at tt gives 0.007% (build/su_new_tt_10u); the 10 us ramp at the other corners
   and the mismatch set were not rerun with this cell.
   The stress bench at ff_hot counts six bgr_vtoi devices in the EN-low state (IB at VDD on the
   gates of XMBN, XMBC, XMCP and XMCO over grounded drains; nc low under g at VDD on XMC1 and
   XMC2), with 3.4 to 3.6 V gate-drain, beside 31 such devices of the other blocks.

Core current above its final value after the legs' headroom returns
   Each core leg is M0 under a PMOS cascode whose gate sits at VCASC (about 0.9 V), so the legs
   carry their working current only once VDD passes VCASC + V_SG of the cascode + V_DSsat of M0,
   about 1.72 V at ff_hot. Below that the op-amp sees too little current and drives PG to VSS and
   STAGE1 to within 0.15 V of VDD. In the startup bench at ff_hot with the 100 us ramp
   (build/su_base_ff_100u, work tree of a5ed4bb, with a copy of its deck that also records A, B,
   the op-amp's inner nodes and the current of MO) PG sat at 0.02 V up to VDD = 1.72 V, where B
   crossed A, and then needed about 8 us to climb the 1 V back to its working point, because it
   moves only at the first stage's slew rate through the 2.4 pF Miller capacitor. VDD rose by
   0.3 V in that time, the core current ran to 1.30 times its final value and VREF peaked at
   1.166 V (15.9%). The bias and the start-up were not the cause: the bias was at 95% of its final
   current from VDD = 1.3 V, and the start-up had released at 1.31 V.

   bgr_startup now clamps the wind-up. A replica of the sense leg (2.5/5 um, gate on PG) carries
   what the legs would carry at this PG, against three threshold units from VBN, 1.34 times the
   sense leg's working current. Over the three corners the threshold unit carries 0.438 (ss_cold,
   read at VDD = 2.55 V), 0.447 (tt) and 0.451 (ff_hot) of the sense leg's working current, so the
   clamp level moves by 3% at most. The excess goes into a stacked NMOS diode, and a 4:1 stacked
   mirror pulls STAGE1 down with it, so PG stays near its working point and STAGE1 stays where the
   output stage conducts, and the op-amp takes over as soon as the legs have headroom. With the
   clamp the ff_hot 100 us ramp gives an overshoot of 1.26%, the core current peaking 3% above
   final.

   A single 4/2 um mirror device leaked too much. While the clamp is off, the replica leaves the
   threshold sinks in triode and OVER rests near 0.2 V at ff_hot, and the mirror's subthreshold
   current into STAGE1 lowered the core current by 0.18% and VREF by 0.9 mV there. Stacking the
   diode and the mirror took the core current back to its value without the clamp (6.128 uA in MO).

VOK on starved legs
   On the 1 ms ramp VOK rose at 0.14% of the final core current (build/su_base_tt_1m, tt). The
   threshold was not the cause, since the bias was at 91% of its final current when VOK rose
   (VDD = 1.19 V). The sense leg has no cascode, and its drain sits on ISENSE, so it carries what
   M0 would carry at this PG while the cascoded legs still have no headroom. VOK now needs a second
   condition: a leg replica in bgr_startup (the sense leg's size under a cascode at the legs'
   density, its gate from an NMOS diode at the density of the core's cascode bias) must carry 0.6
   of the sense leg's working current, so it starves at the same VDD as the legs. The start-up
   pull is still released by the sense leg alone, because the core has to leave its zero state
   while the legs are starved. VOK now rises at 0.61 to 0.77 of the final core current on every
   ramp and corner of the table below.

Start-up runs with the clamp
   signoff sim of the startup bench, extracted core, work tree of commit e450877, one run each
   (build/su_v2_<corner>_<ramp>):

   ========  ======  ========  ========  ========  =======  =========  =========  =========
   Corner    Ramp    Settle    Core      Bias      npn_vce  Overshoot  VOK core   Fall-backs
                     error %   start us  start us  V        %          ratio
   ========  ======  ========  ========  ========  =======  =========  =========  =========
   tt        10 us   0.00001   12.96     3.75      0.685    0.008      0.701      0
   tt        100 us  0.00001   0         0         0.686    0.034      0.657      0
   tt        1 ms    0.0001    0         0         0.685    0.293      0.617      0
   ss_cold   10 us   0         13.63     4.73      0.771    0          0.705      0
   ss_cold   100 us  0         0         0         0.771    0.012      0.678      0
   ss_cold   1 ms    0         0         0         0.771    0.277      0.630      0
   ff_hot    10 us   0.00017   5.76      1.91      0.558    0.008      0.767      0
   ff_hot    100 us  0.00016   0         0         0.555    1.258      0.627      0
   ff_hot    1 ms    0.0126    0         42.88     0.554    0.247      0.611      0
   ========  ======  ========  ========  ========  =======  =========  =========  =========

   Before the clamp the 1 ms ramp gave 7.69% at tt (build/su_base_tt_1m), 5.88% at ff_hot and 2.63%
   at ss_cold (build/su_new_ff_1m and build/su_new_ss_1m, as above), and the 100 us ramp 15.9% at
   ff_hot (build/su_base_ff_100u). The ss_cold run with the 100 us ramp, which stopped at 101 us
   with 'timestep too small' on a Q3 unit in the CI run of commit fec42e5, now runs through, with
   and without the clamp (build/su_base_ss_100u, 0.014%). With the clamp the psrr bench gives
   68.7 dB at 10 kHz at tt (build/psrr_v2_tt), and the stability bench 72.6 deg for the core loop
   at tt (build/stab_v2_tt) against 73.8 deg on its deck with the start-up cell of a5ed4bb, because
   the two replicas add 25 um2 of gate to PG. The idd bench at tt (build/idd_v2_tt) printed 54.6 uA
   enabled, against 52.3 uA from the same transient with the start-up cell of a5ed4bb, but gave no
   figure: its EN-low operating point ran into the 10-minute limit. That operating point alone, run
   by hand on the bench's deck, had not converged after 15 minutes with either start-up cell, so
   the stall is not from this change, and it is not traced yet.

   At ff_hot with the 10 us ramp the core current rings after the release, from 0.90 to 0.49 of
   its final value and back to 1.11, as it did before the clamp (a copy of the bench deck on the
   cells of a5ed4bb). The ring stays below the 90% at which the bench starts its fall-back count,
   but VOK, which now follows the leg replica, drops for about 1 us at the dip. This is not mended
   yet.

Start-up transients that stop on a Q3 unit
   Since the dummy npn units were left out of the simulated core, the startup bench at ss_cold
   stops with 'timestep too small' on the first Q3 unit (x221) at 71.7 us on the 100 us ramp and
   at 484 us on the 1 ms ramp (CI run of commit e234622), and gives no figure there. Both stops
   come as the core starts: in the 1 ms run at VDD = 1.45 V ISENSE rises from 0.04 to 0.18 V within
   5 us and PG falls, while Q3 already carries the V-to-I's current (V_BE3 0.752 V) and the chain
   voltage is still 0.4 mV. The runs made on the deck that signoff wrote, work tree of commit
   e234622, one at a time:

   - gear with a 0.1 us step limit in place of 0.5 us (100 us ramp): still running after 20
     minutes, so it was stopped; it cannot fit the bench's 10 minutes.
   - trapezoidal integration, 0.5 us step limit: the 100 us ramp ran through (5.7 minutes,
     overshoot 0.012%, settle error 0%) and so did the 1 ms ramp (8.9 minutes, overshoot 0.28%),
     close to the figures that the same runs gave with the dummies in (0.012% and 0.277%).
   - trapezoidal integration on all nine runs, with the step limit raised to tramp/1000 for the
     1 ms ramp to keep it inside 10 minutes (signoff sim of the startup bench, build/su_trap):
     six runs were met, but the 10 us ramp at ss_cold stopped at 2.2 us (VDD = 0.67 V), and the
     1 ms ramps at ss_cold and tt stopped at 482.8 us and 361.5 us, on x221 again. These are the
     times at which the gear run of ss_cold and the tt run with the leakage path stopped (see
     Leakage path on every node), so the stop belongs to the moment the core's sense current
     rises, not to the integration method.

   - the 28 dummy units put back into the simulated core (layout/extracted.py keeping them, work
     tree of commit 69dd373, signoff sim of the startup bench, build/su_dum): all nine runs gave
     figures and met every row, with the same figures as before where both gave one (ss_cold:
     settle error 0%, overshoot 0.012% on the 100 us ramp and 0.277% on the 1 ms ramp, no fall-back,
     largest V_CE 0.771 V). The ss_cold runs took 390 s (10 us), 396 s (100 us) and 564 s (1 ms).
     With a 1 us step limit on every ramp (build/su_dum1u) the 1 ms runs went through faster
     (387 s at ss_cold) but the 100 us ramp at ss_cold stopped at 23.0 us on x221, so the dummies
     move the stop rather than remove it. The other whole-circuit benches gave the same figures
     with the dummies in (psrr, idd, trim, testload, stress, top and tc at the three corners), but
     every run took about a tenth longer, and the top bench at ff_hot took 560 s against the 10
     minutes allowed (473 s without the dummies in the CI run of commit e234622). Over the 30
     mismatch samples every sample of tc gave a figure and met its rows (worst box TC 31.15 ppm/C,
     trim error -0.94 to +0.84 mV, build/dum_tc_mc). These differ from the CI run's 29.36 ppm/C and
     -0.76 to +0.74 mV, because the dummies' own area draws change the draws of the devices after
     them, so each sample is a different part.

   A charge tolerance of 1e-12 made it worse (the tt 10 us ramp stopped too). The bench keeps gear
   and the 0.5 us step limit and the simulated core keeps the dummies out, because with them the
   top bench runs too close to its time limit and the stop only moves. At this point the two
   ss_cold runs went on the open list; the cause in the npn13G2 card is not found.

   After the level shifters gained their VDDL sense, the CI run of commit 6943883 (2026-12-25,
   1213 s) moved the stops: the ss_cold 100 us ramp ran through, the 10 us ramp stopped at
   2.48 us and the 1 ms ramp at 483.5 us, both on x221, and the stress bench's start-up transient
   at ss_cold stopped at 7.35 us. Hand runs of the CI run's ss_cold decks, one thread each
   (scratch copies of the run folders, not committed):

   - itl4=100, maxord=2, or gmin=1e-11: the 10 us ramp stopped at the same 2.48269 us in each.
     gmin=1e-11 carried the 1 ms ramp through, but in 615 s, over the bench's 10 minutes.
   - The waveform up to the stop shows where it comes from. On the 10 us ramp at VDD = 0.74 V
     the node U2 of the start-up's bias-dead detect, between two of its three 100 um long
     PMOS whose gates sit at VSS, falls from 0.40 V to -1.36 V within 0.5 us: while VDD is under
     their threshold nothing holds U1 and U2 but the channels' 1e-15 S, and the stop follows.
     With a 1 Tohm resistor from U1 and from U2 to VDD added to a copy of the netlist, the
     10 us ramp ran through (383 s). In silicon the junction leakage of those p+ diffusions
     holds them near the well.
   - rshunt=1e12, the 1 pS leakage path that the benches with an operating point already use:
     the 10 us ramp ran through in 22 s. A signoff sim of the startup bench with it (all nine
     runs, work tree of commit 6943883 with the option added) gave a figure in every run and met
     every row: settle error 0.0126% at most (ff_hot, 1 ms), core within 1% 13.65 us after t0
     at most (ss_cold, 10 us), bias 42.9 us (ff_hot, 1 ms), largest V_CE 0.771 V, overshoot
     1.26% at most, no fall-back; each run took about a minute, against six to nine before.
     The tt 1 ms ramp, which stopped with this option in an earlier state of the circuit, ran
     through too.
   - The same option in the sequence bench stopped its ff_hot run at 11.3 us on x221, and in the
     top bench it gave the same figures in the same time (about 500 s each), so neither takes it.
   - The stress bench already had the option. Its ss_cold start-up transient ran through with a
     step limit of 0.5 us (as in the startup bench) or 0.1 us in place of 0.2 us (85 s each);
     with 0.5 us the signoff sim of the stress bench gave figures at all three corners (0, 0 and
     44 analog devices above 3.3 V).

   The startup bench now sets rshunt=1e12 and the stress bench's start-up transient the 0.5 us
   step limit. The stops are still a property of the simulation of this circuit, not fixed in
   the npn13G2 card: the same decks stop or run through with small changes of the step, so each
   bench that runs a transient keeps the setting under which all its runs give figures, and the
   open list keeps the Q3 node's convergence as an item.

   With the power-down scheme every bench that judges a start lost its leakage path and its
   step limit. In the whole run on commit 69a67db the startup bench then stopped on a Q3 unit
   (x277) at ss_cold on all three ramps, at tt on the 100 us and 1 ms ramps and at ff_hot on the
   1 ms ramp (x281), and the sequence bench at ss_cold at 2.48 us. The tt 100 us stop came with
   A and B driven below VSS by the op-amp's tail pull-down and went away with a weaker one (see
   Ring after release from the op-amp's tail). The ss_cold 10 us start with EN tied to VDD stops
   at 10.7 us with VDD already steady at 3.0 V, the bias not started and no node moving more than
   0.14 V in the last 0.3 us, which points at the npn13G2 card at near-zero current and -40 C. A
   shorter bias-dead pull-up (0.3/30 um) lets that run through, but VOK then rises for 65 ns
   before the core runs, so it was not taken. The stress bench, which judges no start, runs its
   two start-ups at a 0.2 us step limit: at 0.5 us and with trapezoidal integration its ss_cold
   ramp stopped at 1.4 us and 2.1 us. The rows that lose their figure stand on the open list.

   Hand runs of the startup bench's ss_cold 10 us deck (copies of a signoff sim run folder, work
   tree of commit 6d2918d, one thread each, 2026-12-25) narrow it down without removing it:

   - The run stops at 1.73 us (VDD = 0.52 V, every node following VDD smoothly, nothing
     starting) with every option tried: gmin=1e-10, itl4=50, pivrel=0.1, pivtol=1e-20,
     abstol=1e-11 or 1e-9, KLU in place of SPARSE, trapezoidal integration (1.77 us). The same
     deck with the run cut to 4 us, whose default step limit is then 80 ns, runs past it; the
     node voltages of the two runs at 1.73 us differ by 24 mV at most. The stop follows the step
     path, and after the first rejected 0.5 us step Newton fails at every smaller step down to
     6e-19 s.
   - The unit named is only the first npn instance whose convergence test fails. With the four
     Q3 units replaced by plain diodes the same run stops at the same time naming the first Q1
     unit (x281); with one Q3 unit left out it runs through. A copy of the kit's card with the
     quasi-saturation (gamm, qco) or the parasitic substrate transistor switched off stops at the
     same time.
   - On KLU the failing runs report singular matrices at the internal node of an rppd unit of the
     core (x225) or at the internal source node of a MOS, which SPARSE handles by reordering. On
     SPARSE a run that stops spends minutes in these reorderings before it gives up (2.5 minutes
     to the 1.73 us stop, against 2 s on KLU), which is where most of the startup bench's time
     goes. A signoff sim of the startup bench on KLU (all nine runs, 75 s in all) gave the same
     figures where a run went through (tt 10 us: core 15.06 us, one fall-back) and stopped in
     six of nine runs, as on SPARSE; on KLU the start from power-down at tt stopped at 8.3 us,
     which runs through on SPARSE. The start benches keep SPARSE.
   - SPARSE with pivtol=1e-20 in place of its default 1e-13 reorders no more and stops as fast
     as KLU: the same 1.73 us stop in 8 s. In the CI run of commit c33c1e1 the start from
     power-down at ss_cold ran past its 10 minutes on the default setting (in the CI run of
     commit eb48061, same circuit, it had finished with the core up 11.59 us after t0), and the
     faulted copy's did the same, which held the whole run for 19 minutes. With pivtol=1e-20
     (signoff sim runs on the work tree of commit c33c1e1) the start gave the same figures at tt
     (core 10.209 us against 10.212 us) and ff_hot (9.2305 us, equal) and stopped at ss_cold at
     9.65 us, 7.6 us after EN, as the detector flipped (DOWN falling at 6 V/us, SN and ISENSE
     rising, the supply current passing 78 uA); the startup bench took 97 s for its nine runs,
     four of which gave figures (tt 10 us, ss_cold 1 ms, ff_hot 10 us and 100 us), against
     three in the CI run of commit eb48061. The start and startup benches now set it.
   - The stop at the detector's flip moves with a few femtofarads. With 20 fF of wiring on SN in
     place of 3 fF the ss_cold start ran through (core up 11.54 us after t0) and so did tt and
     ff_hot; with 20 fF on REL ss_cold ran through and tt stopped at 8.33 us; as a 20 fF MIM
     capacitor on SN beside the 3 fF, tt stopped at 8.42 us and ss_cold at 9.75 us (hand runs of
     the start bench's decks and signoff sim runs, pivtol=1e-20). No such capacitor was taken:
     a change that the simulator's path decides is no fix.

Whole run time
   The CI run of commit c33c1e1 took 2356 s on 8 cores, over the 25 minutes allowed: the start
   from power-down at ss_cold ran into its 10-minute limit on SPARSE's default pivot threshold,
   and so did the faulted copy's, each holding the run at its end. With pivtol=1e-20 in the start
   and startup benches (see Start-up transients that stop on a Q3 unit) the CI run of commit
   0627d1e took 1495 s, still too close to the bound. Of its 8740 CPU seconds in the whole
   circuit's benches the tc bench took 4159 over its 33 runs, the top bench 1646 over three (544
   to 557 s each, against its 10 minutes), the model bench 471 and the stress bench 430. On KLU
   the tc bench's 33 runs took 2645 CPU seconds and gave the same trim codes and trim errors,
   with box TCs within 0.0005 ppm/C (signoff sim run of the work tree of commit 0627d1e, four
   runs at a time beside another four), so its decks use KLU; its .noise deck, which the model
   bench shares, stays on SPARSE, where the model bench gave the same noise figures and model
   agreements within 0.0005 ppm/C at the three corners. The CI run of commit 31643c8 then took
   1254 s (the whole circuit's benches 940 s, its faults 165 s, the drawn core's sign-off about
   2 minutes). The top bench's runs took 533 to 546 s there, close to their 10 minutes, and ran
   past them on a slower machine; its clock was then changed (Top bench with the full READY
   count), which brought the tt run to about 300 s. The CI run of commit c4a2cd8 (2026-12-26)
   then passed in 1835 s, over the 25 minutes, with no run over 330 s: the work itself, about
   9,550 run-seconds in the whole circuit's benches, fills the 8 cores (open list: ci_time).

Chain voltage before the core starts (open)
   At ss_cold with the 100 us ramp the chain voltage IPTAT_O - VBE2 rises to 0.121 V at
   VDD = 2.02 V, swings to -0.126 V 0.5 us later, and the real start follows from VDD = 2.09 V
   (build/su_v2_ss_100u). The same swing shows after the 10 us ramp at ss_cold (0.187 V, then
   -0.145 V) and at tt (0.209 V, then -0.090 V, also before the clamp), at tt with 100 us (0.153 V,
   then -0.075 V) and at ff_hot with 10 us (0.231 V, then 0.002 V). It is not a start that falls
   back. A copy of the bench deck that records the current of the output leg MO shows MO carrying
   under 5 pA up to VDD = 2.0 V, and from VDD = 2.05 V the current rises once, with no dip larger
   than 1.4% of its value at the end of that run (80 us). The swing is charge from the summer. At
   ss_cold the bias starts only near VDD = 1.95 V, and its summer sink then lifts tail2 of the
   summer's second pair, which is also the well of the 800 um2 PMOS whose gate is V_O, by about 1.1
   V within about a microsecond (a copy of the deck of build/su_base_ss_100u). With MO and Q2 still
   off the chain has no DC path, so V_O and IPTAT_O follow the well up and then down as tail2
   settles. After the real start VREF rises to 0.74 V near VDD = 2.15 V, dips to 0.69 V and then
   settles (build/su_base_ss_100u), which is not traced yet. The fix of the swing belongs in
   bgr_summer_amp or in the order in which its bias arrives (the summer's sink held off until the
   start-up releases, then turned on over some microseconds), and neither is made yet.

Start-up over the mismatch set (partly open)
   ``make startup-mismatch`` runs the startup bench after the 10 us ramp at tt over the 30
   fixed-seed samples. Its command was run once, on one core instead of two, and 28 samples start
   once without falling back, with the core within 1% of final 11.0 to 12.0 us after t0, a settle
   error of 0.000%, a VREF overshoot of 0.001% and VOK rising at 0.51 to 0.60 of the final core
   current. VREF at t0 + 1 ms spreads from 0.946 to 1.002 V untrimmed. Sample 10, which had a
   zero-current DC point in the first cut, starts like the others. Samples 16 and 27 stop at 2.96
   us, with VDD near 1 V, with 'timestep too small' on a QA instance, so they give no figure. The
   same stop ends the ss_cold run with the 1 ms ramp, and its cause (the npn13G2 instance at
   near-zero current) is not traced yet.

   With the clamp and the leg replica (``make startup-mismatch``'s command with the output in
   build/su_v2_mismatch, work tree of commit 859c00b, two runs at a time, 25.5 minutes) 29 samples
   give figures and all of them are met: no start falls back, the core is within 1% of final
   12.7 to 13.2 us after t0, the bias 3.6 to 4.0 us after t0, the settle error is 0.00001%, the
   VREF overshoot 0.012% at most, the largest npn V_CE 0.693 V, and VOK rises at 0.63 to 0.79 of
   the final core current. VREF at t0 + 1 ms spreads from 0.995 to 1.045 V untrimmed. Sample 20
   stops at 15.3 us with 'timestep too small' on a Q3 unit, while its core is just starting after
   the chain swing described under Chain voltage before the core starts, so it gives no figure.

   With the startup bench's 1 pS leakage path (its command with six runs at a time in place of
   two, output in build/signoff/startup_mismatch, work tree of commit 6943883 with the bench
   change, 2026-12-25, about 5 minutes) 28 samples give figures and all of them are met: no start
   falls back, the core is within 1% of final 12.6 to 13.3 us after t0, the bias 3.6 to 4.0 us
   after t0, the settle error is 0.00001% at most, the VREF overshoot 0.01% at most, the largest
   npn V_CE 0.691 V, and VOK rises at 0.65 to 0.75 of the final core current. VREF at t0 + 1 ms
   spreads from 0.982 to 1.045 V untrimmed. Sample 20 now runs through; samples 21 (at 1.9 us,
   VDD near 0.6 V) and 24 (at 15.3 us) stop with 'timestep too small' on a Q3 unit and give no
   figure.

   The start from power-down over the same samples (``make start-mismatch``'s command with seven
   runs at a time in place of two, output in build/start_mismatch, work tree of commit c33c1e1
   with the start bench's pivtol setting, 2026-12-25, 6.7 minutes) gives figures for 25 of the 30
   samples at tt and 17 at ss_cold. Every sample that gives figures meets every start row: the
   core within 1% of its current 9.94 to 10.78 us (tt) and 11.26 to 12.40 us (ss_cold) after EN's
   edge, the bias 1.67 to 1.86 us, a settle error of 0.00001% at most, no VREF overshoot, no
   fall-back, no fall of VOK, and a largest npn V_CE of 0.788 V; VREF 200 us after EN spreads from
   0.990 to 1.048 V untrimmed. Samples 3, 19, 20 and 30 at tt stop at 8.23 to 8.30 us and 11 of
   the ss_cold samples at 9.23 to 11.24 us, each with 'timestep too small' on an npn unit as the
   core starts (see Start-up transients that stop on a Q3 unit); sample 17 at tt and sample 21 at
   ss_cold find no power-down operating point. These stay on the open list (start_mismatch).

Operating points that end in NaN at the Q3 node (partly open)
   Six of the 30 mismatch samples of the tc bench give no figure in the CI run of commit fec42e5.
   In samples 14 and 22 the readings transient stops about 3 us after the V_O gate closes onto the
   meter's 10 pF, which was left at VPTAT (55 mV). V_O drops with it, the V-to-I's amplifier runs
   to its rail (out1 at 0.05 V), and the run stops with 'timestep too small' on a Q3 unit as the
   amplifier comes back into regulation (sample 14's deck, run by hand to 25 us). In samples 15,
   16 and 25 the pseudo-transient operating point itself fails, and every node of sample 25 ends
   at NaN, with a Q3 unit named first. These runs were made by hand on the CI run's decks:

   - chgtol=1e-13: sample 14's readings run past the stop; sample 25's operating point still fails.
   - reltol=1e-3, or a 10 ns step limit: sample 14 runs past the stop (50 s and 67 s).
   - rshunt=1e12 (1 pA/V on every node): sample 14 runs past the stop, sample 25's operating point
     still fails. A signoff sim run of the startup bench at ss_cold with the 100 us ramp and this
     option (extracted core) ran through, and its printed rows were met (overshoot 2.3%, settle
     error 0%, no fall-back counted). Its waveform shows more than the rows do: the core chain
     rises to 0.094 V at VDD = 2.03 V, swings to -0.106 V 0.3 us later and starts again from
     VDD = 2.12 V, and VREF dips from 0.745 V to 0.682 V near VDD = 2.26 V before it settles.
     This happens below the 3.0 V supply range and before the core reaches 90% of its final
     current, where the bench's fall-back count starts, so the count does not see it. The mirror
     carries no current during that swing (see Chain voltage before the core starts).
   - The Q3 units' area draw switched off (mm_ok=0) in sample 25: the operating point still fails.
   - Nodesets of all 944 node voltages, taken from a supply-ramp transient of sample 25 (which
     starts in 21 s and gives VREF 1.0196 V at 30 us): the operating point still ends at NaN, after
     7.6 minutes.

   A plain Newton operating point fails at the nominal part too, because of the dummy npn units
   (next note), so the benches rely on gmin stepping and the pseudo-transient. The benches that
   need an operating point set rshunt=1e12 (see Leakage path on every node).

   The tc bench now needs no operating point at 27 C. Its readings come from a transient that
   ramps VDD from 0 V over 10 us with every node at 0 V (uic), rests until 40 us and then holds
   each selection for 15 to 20 us, and VREF before trim is read in the rest. Its temperature
   data come from one DC sweep from 125 C down to -40 C in 1 K steps, so only the 125 C point is
   a fresh operating point and 27 C is reached by stepping. With the pass-device V-to-I the old
   bench lost samples 5, 22, 25 and 29 (signoff sim of tc at tt over the 30 samples, commit
   a5ed4bb), each with a pseudo-transient operating point at 27 C that failed. Sample 22 fails at
   27 C also from nodesets of its converged ramp, and also along a DC sweep of VDD from 0 V,
   while its operating point at 125 C converges at once. With the new bench all four give
   figures (tc.py run by hand on their decks). Over the 30 samples (signoff sim of tc at tt on
   the work tree between commits 6f6e2bc and 39355e5, sample 14 by hand with 39355e5) every
   sample gives a figure: the worst box TC after trim is 19.87 ppm/C (sample 9), VREF after trim
   lies within -0.65 to +0.82 mV of target, and the untrimmed VREF has a sigma of 16.2 mV.
   Sample 14's readings stopped with 'timestep too small' on a Q3 unit 4.7 us after the ramp at
   the 50 ns step limit, and went through at 20 ns, so the bench repeats the readings at 20 ns
   after such a stop. At tt the readings agree with the old bench's within 1 uV, and the finer
   temperature grid gives 5.50 ppm/C at code 0 against 5.36 ppm/C in 5 K steps. The dummy npn
   units of the next note stall Newton in every whole-circuit start. Whether they alone explain
   these samples' failing points at 27 C was not checked, because the bench no longer needs them.

Dummy npn units stall Newton
   ngspice starts every VBIC junction of a DC analysis at its critical voltage, and from there an
   npn13G2 unit that carries no current does not converge. A single unit with C at 1 V and B, E
   at 0 V ran 886 iterations without converging (hbt_bcs, 27 C, gmin and source stepping off),
   with B at 0.6 V it converged in 6. Taking the card's intrinsic collector resistance RCI (the
   quasi-saturation model) out made every bias converge in 5 iterations, and starting the unit
   with the instance flag off (junctions at 0 V) in 3. Looser tolerances (vntol 1 mV, abstol
   1 nA), gmin of 1e-10 and 5000 iterations did not help. A lone unit still reaches its point
   through gmin or source stepping.

   The core holds 28 dummy units with all four pins on VSS, so every whole-circuit Newton start
   carries 28 units at zero current. In the trim bench's deck at ff_hot_low (schematic core,
   hand runs of the deck that signoff wrote), Newton alone from nodesets of all 789 node voltages
   of a converged supply ramp (VREF 1.01354 V) failed with the dummies and converged without
   them, to the same VREF. The usual ladder (Newton, gmin stepping, source stepping, then the
   pseudo-transient) failed after 184 s with them, converged by gmin stepping in 5.6 s without
   them, and in 8.4 s with every npn unit started off. This is why a plain Newton fails even for
   the nominal part, and why nodesets of a converged state did not help the tc bench's samples.

   A dummy whose four pins share one net has no voltage across any junction, so leaving it out
   of a simulated netlist changes no figure. The copy of the extracted core that
   layout/extracted.py writes for simulation leaves out every npn13G2 instance whose four pins
   are one net (28 units), while LVS still compares the drawn cell with its dummies. The psrr
   bench at ss_cold gave 69.839 dB at 10 kHz with and without them (signoff sim, commits bbe1018
   and 6a98110, both with the leakage path below), and its two operating points took 22 s
   against 29 s. The schematic core, which the crossings simulate, still holds its dummies.

Leakage path on every node
   The benches that need an operating point (psrr, trim, testload, idd, stress, tc, stability) run ngspice with
   rshunt=1e12, a 1 pS conductance from every node to ground. In silicon every node has junction
   or well leakage of this order at the hot corner, and in the model the nodes held by off
   channels alone (EN low, the dummies' inner nodes) have only PSP's 1e-15 S, which leaves gmin
   stepping nothing to land on. With the option the operating points that failed at the
   crossings converge by gmin stepping, and so do the EN-low points at tt and ss_cold. At tt it
   moved psrr at 10 kHz from 68.032 to 68.035 dB, the test-load shift from 0.0053 to 0.0058 mV
   and the trim span down from 49.034 to 49.032 mV, and left idd at 52.31 uA (signoff sim runs
   before and after the change, 2026-12-24). The disabled current that the idd bench prints is
   now the shunts' own current (2.5 nA at tt), not the circuit's leakage.

   The option is not in the configurations. With it the start-up bench's 1 ms ramp at tt stopped
   at 362 us (VDD near 1.2 V) with 'timestep too small' on a Q3 unit, and the same deck without
   it ran through (hand run, 203 s). Since the level shifters' VDDL sense the start-up bench
   runs all nine ramps with it and sets it (Start-up transients that stop on a Q3 unit), while
   the sequence bench stops with it at ff_hot and does without.
   In the CI run of commit 1e321e5, whose tc bench did not set it, the tc bench's fresh point at
   125 C took minutes by gmin stepping in every sample, where the same samples with the option
   took about 30 s (signoff sim of tc over the 30 samples with the option in the configuration,
   commit bbe1018 and the start-up change), so tc.py sets it too.

Trim walk stopped on a Q3 unit
   With the leakage path and the dummies left out, the trim bench's code walk stopped with
   'timestep too small' on a Q3 unit at its first code step at ff_hot (20.003 us), and without
   the leakage path it stopped at ss_cold instead (62 us), while the other corner ran through
   (signoff sim runs of the trim bench at ff_hot and ss_cold, work trees of commit d827173). Trim
   bits with 2 ns edges in place of the floor() steps of the harness carried ss_cold but stopped
   ff_hot at 20.003 us with the leakage path and at 110 us without it. Code steps of 500 ns in
   place of 10 ns made every corner stop near 32 us, and itl4=100 changed nothing. A charge
   tolerance of 1e-12 (chgtol, 100 times ngspice's default) with the leakage path carried both
   corners (ff_hot spans 49.867 and 48.382 mV, step 1.562 mV; ss_cold 48.320 and 46.882 mV, step
   1.517 mV against 1.526 mV with the default), and tt gave 49.032 and 47.573 mV, step 1.536 mV,
   as before. The trim bench now sets it. Why the Q3 units alone stop is not found.

Crossings of the ranges
   ``make crossings`` was run once on commit ed441d7 (schematic core, the configuration
   benches/crossings/bgr_crossings.toml, 2026-12-24, 10:36 to 11:12 UTC). The stability bench
   met every row at all four crossings (pm_core 70.4 to 81.2 deg, pm_summer 61.3 to 67.4 deg,
   pm_buffer 67.6 deg and up). At ss_cold_high every row was met (psrr 58.3 dB, trim spans 48.3
   and 46.9 mV, step 1.52 mV, testload 0.004 mV). At ff_hot_low psrr (61.7 dB) and testload
   (0.016 mV) were met and the trim bench's operating point failed. At ff_wcs and ss_bcs the
   operating points of psrr, trim and testload failed ('Transient op failed, timestep too
   small', a QA unit named at ss_bcs).

   The failing runs were repeated with signoff sim on commit a5ed4bb (PMOS-pass V-to-I,
   2026-12-24 15:37 to 16:10 UTC). At ff_wcs psrr (58.2 dB), trim (spans 48.3 and 46.9 mV, step
   1.52 mV) and testload (0.015 mV) now gave figures, and so did trim at ss_bcs (spans 49.9 and
   48.4 mV, step 1.57 mV). Trim at ff_hot_low and psrr and testload at ss_bcs still stopped with
   'Transient op failed, timestep too small'. With rshunt=1e12 (see Leakage path on every node)
   all three converge: trim at ff_hot_low gives spans of 49.9 and 48.4 mV and a step of
   1.56 mV (107 s), psrr at ss_bcs 61.3 dB at 10 kHz (23 s) and testload at ss_bcs 0.0046 mV
   (39 s), and psrr and testload at ff_hot_low give 61.7 dB and 0.016 mV.

   ``make crossings`` was run again on the work tree of commit 69dd373 (schematic core with its
   dummies, 2026-12-24, 22:06 to 22:19 UTC, 13 minutes on one core). 14 of its 16 runs gave
   figures and met every row: psrr 58.3 dB (ss_cold_high), 61.3 dB (ff_hot_low) and 58.6 dB
   (ff_wcs); trim spans 48.3 mV and more down and 46.9 mV and more up, largest step 1.563 mV;
   testload 0.016 mV at most; pm_core 69.3 deg, pm_summer 61.5 deg and pm_buffer 67.6 deg at
   the lowest. psrr and testload at ss_bcs gave no figure: every operating-point method failed,
   with a singular matrix at the base of a dummy unit (xqd22). The sign-off benches simulate
   the extracted core with the dummies left out (Dummy npn units stall Newton), so the crossings
   configuration now does the same. With it the two runs met their rows (signoff sim of
   bgr_crossings.toml at ss_bcs): psrr 75.8 dB at 10 kHz and a test-load shift of 0.0043 mV.

   The whole ``make crossings`` was then run on the extracted core (work tree of commit 1ebd144,
   22:40 to 23:02 UTC). 15 of its 16 runs met every row: psrr 64.6 dB (ss_cold_high), 73.3 dB
   (ff_hot_low), 68.3 dB (ff_wcs) and 75.8 dB (ss_bcs), trim spans 48.3 mV and more down and
   46.9 mV and more up with a largest step of 1.563 mV, test-load shifts of 0.016 mV at most,
   and pm_core 66.4 deg, pm_summer 61.5 deg and pm_buffer 68.8 deg at the lowest over the first
   three crossings. The stability bench at ss_bcs gave no figure: its operating point failed on
   KLU and SPARSE ran past the 10 minutes. The stability deck was the one bench with an
   operating point that had no leakage path (see Leakage path on every node). With it the
   ss_bcs run gave pm_core 70.2 deg, pm_summer 62.7 deg and pm_buffer 67.6 deg, and the three
   sign-off corners gave the figures of the CI run of commit e234622 within 0.02 deg (signoff
   sim runs, build/stab_rs_*), each on KLU in under a minute, where the tt runs had needed
   SPARSE and took 96 to 192 s.

Power-down state with no operating point
   With EN low at a steady VDD the whole circuit had no operating point without the benches' 1 pS
   path from every node to ground, because nodes held only by off channels floated. Every node
   is now set with EN low by a device to the rail on which its own mirror's source sits, and each
   path from a PMOS-side node to an NMOS-side node is cut by one series switch, the only device
   that carries VDD. The core's legs get the same 4/0.4 um PMOS switch between each mirror unit
   and its cascode (about 10 mV at 4 uA), the bias legs NMOS switches or, on STUP, a transmission
   gate, and the op-amp, which has no EN input, takes its cuts from its own bias detector Q. The
   powerdown bench now finds the operating point by Newton, gmin and source stepping alone at
   every corner, with no leakage path (figures in the datasheet).

Test leg's drain left floating with the test off
   With the test leg off at MT's gate, ST floated to 0 V at ss_cold with MT's gate at VDD, and
   XMT carried 3.59 V gate-drain. The leg's switch and its pulls are now driven by TON (EN and
   PTEST_H), so ST is held at VDD and CT at VSS whenever the test is off.

Stacks whose inner node takes the model's channel charge
   Counted in the start-up transients at 3.6 V, the inner nodes of three stacks of long devices
   reached 9 to 22 V: the start-up's always-on bias-dead pull-up (three 0.3/100 um PMOS), the
   summer's cascode bias diode (1/5 um over 1/100 um) and the start-up's second threshold sink
   with its hysteresis switch below it. Each inner node had only junction capacitance while its
   stack was off. The pull-up and the cascode bias diode are now single long devices, which have
   no inner node, and the hysteresis switch sits above its sink, so that the sink's inner node
   still reaches VSS through the sink with the switch open. The summer's cascode sources sx and
   sy rose to 4.8 V on the VDD ramp while vbc lagged, and got 1 pF each.

Switches that overlap at EN's edge
   At EN's edge the summer's second-stage switch XMSLD turned on before the VREF_I pull-down let
   go, which pulled ldp to 0.25 V with XMLD's gate still at VDD (3.35 V gate-drain for about
   10 ns, tt). The pull-up of ldp is twice as strong now.

Start from power-down
   The start-up rows all passed with both start-up pulls removed, because a VDD ramp from 0 V with
   every node at 0 V turns the PMOS mirrors on by itself. The start bench starts from the
   power-down operating point and raises EN through 1 kohm in 100 ns, at every corner, with no
   leakage path; the fault startup_pull_removed, with the first-stage pull-up's gate tied to its
   source, was meant to leave the core at zero current there and fail (it does not: see The core
   starts without the first-stage pull). The startup bench, which ramps VDD with EN tied to it,
   lost its leakage path and its step limit too.

Charge on the mirror drains at EN's edge
   With EN low the mirror drains sit at VDD. When the leg switches close, that charge runs through
   the cascodes into R2A, R2B and R1 for a few ns, and the core's own current across R1 reached
   94% of its final value and fell back, while PG stayed at VDD and no mirror current flowed. The
   start bench counts a start once the core holds 90% of its current for 1 us. The chain voltage
   IPTAT_O - VBE2 was first used for the core current, as in the startup bench, but it swings to
   0.85 V (tt) before the output leg carries any current, pushed by the summer through V_O (see
   Chain swing before start), so the start bench reads the core across R1.

VOK dropped after the start-up let go
   After the 10 us ramp at ff_hot the core rang down to 0.49 of its current and VOK dropped for
   about 1 us, because the detector released and re-engaged at one threshold. A second threshold
   sink is now switched in while the core is down, so the pull lets go near one half of the
   working current and comes back only below a quarter, and VOK comes from a latch that EN clears.
   With EN alone clearing it, the latch powered up set near VDD = 0.8 V on a ramp with EN tied to
   VDD, so the start-up pull clears it too: VOK falls when the core falls below a quarter of its
   current.

VOK before the core on the 10 us ramp (open)
   On the 10 us ramp at tt the startup bench counts one VOK fall: VOK rises at VDD = 2.6 V, while
   the bias and the core are both dead, and falls again at 3.0 V. The waveform (hand run of the
   bench's KLU deck, work tree of commit 6d2918d) shows DEAD below 0.5 V all through the ramp
   although the bias carries under 1% of its current: the detect's 0.3/100 um pull-up delivers a
   few nA at VDD - G of about 1 V, and the kick device's 30 um2 gate hangs on DEAD. With DEAD low,
   XMDP lets SN go, ISENSE floats to about half of VDD, DOWN and REL flip, and the leg replica's
   weak sink lets LEGH pass, so the latch sets. An inverter of DEADB driving the kick's gate (DEAD
   then carries only logic gates) took the false VOK away on the 10 us ramps at tt and ff_hot and
   on the 100 us ramp at ff_hot (KLU hand runs: 0 VOK falls where the cell gave 1), but in signoff
   sim runs of the start bench on SPARSE the power-down operating point at ff_hot then failed (the
   powerdown bench's too) and the ss_cold start ran past 10 minutes; on KLU the ss_cold start
   stopped at 10.0 us. The cell keeps the kick on DEAD, and the row stays on the open list.

Core current ring after the start (open)
   The start bench's fall-back count passes at tt and ff_hot, but the waveforms of the CI run of
   commit 8007e01 show the core's current across R1 ringing once the core starts from power-down:
   it reaches 90% of its final value 6.6 us (tt) and 5.3 us (ff_hot) after EN, overshoots to 1.46
   and 1.43 times it, and dips to 0.60 and 0.55 of it at 10.3 and 9.5 us before it settles within
   0.03% from 15 us on; VREF itself does not overshoot by more than 0.064%, because the summer is
   still slewing. The ff_hot dip is 0.05 above the half of final current at which the count
   starts. The faulted copy without the first-stage pull, in the same run, rings as well (tt up
   to 1.34 times, ff_hot down to 0.51), so the pull's release is not the only cause. On the VDD
   ramps the core's chain voltage reaches 1.48 to 1.54 times its final value on the 10 us ramps
   and 1.21 times at ff_hot on the 100 us ramp. VOK on those ramps rises at VDD = 2.55 V (tt,
   10 us), 1.55 V (ff_hot, 10 us) and 1.00 V (ff_hot, 100 us), before the core runs (see VOK
   before the core on the 10 us ramp). The core loop's large-signal recovery after the release
   is not traced (open list: core_ring_after_start).

Over-current clamp dead at low VDD
   With an NMOS switch in the clamp's replica leg the clamp could not act below VDD = 1.9 V, and
   VREF overshot 13.1% on the 100 us ramp at ff_hot. The switch is a PMOS, and the overshoot is
   2.19% there.

Q3 surge with the V-to-I amplifier at its rail
   With its amplifier at a rail the pass device's twin pushed hundreds of microamps into Q3. A
   1/15 um NMOS in the twin's leg, which is also its power-down switch, saturates at 10.3 uA with
   the amplifier at its low rail (bgr_vtoi alone, tt, IB of 2 to 40 uA), 4.8 times I3, and drops
   about 0.15 V at I3. A 20 fF capacitor on the node between the twin's cascode and this device
   let the tt 10 us ramp run past 15.8 us, where it had stopped on a Q3 unit with the amplifier in
   its linear range.

First stage out of headroom at ff_hot
   The first stage's output cascode kept 15 mV of V_SD and the input pair 0.14 V at ff_hot. The
   output device is 4/4 um, for about 0.7 V of V_SG at ff_hot (0.82 V at tt, 0.91 V at ss_cold),
   and the cascode bias diodes are wider. The opamp bench prints each first-stage device's V_SD
   above its V_DSAT at every corner, with a least margin of 129 mV at tt, 113 mV at ss_cold and
   121 mV at ff_hot (op-amp alone, row opamp_headroom, at least 100 mV).

Folding sinks in the op-amp's offset
   The 2/40 um folding sinks added about 0.19 mV to sigma(V_OS1). With 3/60 um units the sinks
   give 0.13 mV against the pair's 0.26 mV (100-sample runs of the op-amp alone with mismatch on
   one group at a time), and the opamp bench over the 30 fixed-seed samples gives 0.365 mV at tt.
   Units of 4/80 um cut the sinks' share to 0.10 mV, but their gate load slowed VBN so much at
   start-up that the core fell back to 0.2 of its current after the 10 us ramp at tt.

Core loop margin with the smaller output device
   The 4/4 um output device moved the output pole, and the core loop's margin fell from 70 to 42
   deg. The zero resistor was doubled to 900 um (45 units of 20 um in the drawn core), which gave
   64.0 deg at tt in the stability bench.

Op-amp pulls that held Q between the rails
   The op-amp's power-down pulls were first of switch size. During the VDD ramp its detector
   output Q then sat between the rails and fed VDD into VBN, which pulled PG down. The pulls
   beside the switches are 0.3/20 um.

The core starts without the first-stage pull
   The planted fault startup_pull_removed ties the first-stage pull-up's gate to its source. In
   the whole run on commit 69a67db the core still started from power-down at every corner (core
   start 9.5 us at tt, 15.4 us at ss_cold and 12.6 us at ff_hot after EN), so the start bench
   does not catch the fault and it stands on the open list. What lifts the core out of its zero
   state without the pull is not traced: the charge left on the mirror drains at EN's edge (see
   Charge on the mirror drains at EN's edge) and the op-amp's output at zero input are the two
   candidates. The design is not made weaker to catch the fault.

   On VDD ramps with EN tied to VDD the core starts without the pull as well. Hand runs of the
   startup bench's 10 us decks (copies of signoff sim run folders of the work tree of commit
   6d2918d, on KLU, with the kick buffer described under VOK before the core on the 10 us ramp
   in both the cell and the faulted copy) gave core starts 13.47 us (tt), 16.35 us (ss_cold) and
   10.38 us (ff_hot) after VDD reached 3.0 V without the pull, against 13.46 us, a stop on an npn
   unit at 1.7 us, and 10.00 us with it. At ff_hot the run without the pull had 0.99% VREF
   overshoot and no fall-back, the run with it 7.86% and one fall-back, so on that ramp the pull
   makes the start worse. In none of these runs is the pull what starts the core.

Ring after release from the op-amp's tail
   On the 10 us ramp at tt the core overshot to 1.5 times its current after the start-up let go,
   rang with the over-current clamp at about 0.7 us and fell to a quarter of its current. The
   op-amp's tail, fed from IBIAS, switched on while VBN was still charging the folding sinks'
   1600 um2 of gate, pulled D1 and D2 up and cut the NMOS cascodes off, so the first stage was dead
   until 19.7 us and STAGE1 was driven by the clamp alone. The tail now takes its gate from the
   PMOS cascode bias diode (6.4/12 um, four times that diode), so it follows the sink units and
   cannot run ahead of them. The tt runs of the startup bench and the start bench then showed no
   fall-back, and the 1 ms ramp's overshoot at tt rose from 3.81% to 9.89%, close to the 10% row
   (signoff sim runs on the work tree of commit c8c5100). With the tail switched on, a flip of QB
   on the 100 us ramp at tt drove A and B below VSS through the strong tail pull-down, and the run
   stopped on a Q3 unit; a 1/20 um pull-down, the weakest that still kept the power-down operating
   point without the leakage path, removed that stop. In the whole run on commit e8b36a6 with
   this op-amp, though, the start from power-down at ss_cold stopped on a Q3 unit at 13.3 us, the
   stress bench's start-ups stopped at two corners and two tc samples stopped, none of which
   stopped without it, so the change was taken out again. The ring stays open
   (startup_fall_back on the open list).

Trim, V-to-I and summer
-----------------------

Figures in the notes from 'V-to-I level shift moved with the MOS corner' on come from signoff
sim runs of the nominal part in the work tree on 2026-12-24, made with the cells as these notes
describe them, unless a note names another geometry.

Dead V-to-I mirror
   The triode PMOS that sets the cascode gate was wired in the wrong pin order, so the mirror node
   sat at 0 V. The pin order was corrected.

V-to-I mirror at the edge of triode
   The cascode's V_SG with its body at VDD is about 1.0 V. The cascodes were widened to 16/1 um
   and the gate-to-gate drop raised to 0.42 V (0.3 V at the present 2 uA).

Summer input pairs in triode
   The load mirror was sized by square law and ran at V_GS of 1.53 V. Long sg13_hv NMOS behave
   like k' of about 30 uA/V2, so the load is 18/60 um at about 0.3 V of overdrive.

Summer cascode bias too low
   The subtractor's bottom devices sat at 0.08 V drain-source. A 100 um triode foot in the bias
   stack gives 0.48 V.

Summer unstable with plain Miller compensation
   The right-half-plane zero near 530 kHz left -5 deg of margin. The Miller current is fed back
   into the cascode source, and Cc was raised to 6.5 pF once the 800 um2 gate on the V_O side was
   seen to couple pair 2's tail into the 75 kohm V_O node (48 deg in the path, 63.5 deg after).

Summer gain of 1.1
   With the first cut's follower pair, V_C fell about 0.6 mV/K through the NMOS body effect and
   an ideal-summer sweep put the lowest box TC near G = 1.1 rather than 1.3. G is 1.1 from the
   11:10 pair ratio. The amplifier V-to-I below makes I3 follow V_O/R6, and at G = 1.1 the tc
   bench's estimate at the best code is still 2.3 ppm/C at tt, so G was left at 1.1.

V-to-I level shift moved with the MOS corner
   The first cut made V_C from V_O with a PMOS and then an NMOS follower, so V_C carried
   V_SG,p - V_GS,n. That term follows the MOS corner and temperature, and the PTAT trim cannot
   remove it (36 ppm/C after trim with ss MOS and typical passives). bgr_vtoi now forces V_O
   across R6 with a two-stage amplifier (PMOS pair, NMOS load, NMOS common-source stage with
   Miller capacitor and nulling resistor) driving an NMOS follower whose source is R6. The
   follower's drain current goes through the cascoded mirror into Q3. The block testbench
   (benches/vtoi_tb.sp) feeds V_O through 100 kohm and loads V_BE3 with Q3's four units and the
   summer. It gives I3 within 0.02% of V_O/R6 at -40, 27 and 125 C at tt, ss_cold and ff_hot, a
   loop margin of 52.6 deg (ff_hot) to 70.1 deg (ss_cold) at about 1 MHz, and 82 dB or more of
   supply rejection at 10 kHz for this path, referred to VREF as 1.1 times the V_BE3 ripple. The
   block draws 9.3 uA at tt, 8.9 uA at ss_cold and 9.7 uA at ff_hot. Over ten mismatch samples
   at tt, I3 strayed from the replica's V_O/R6 by -1.4 to +1.3% (mirror, amplifier and R6
   mismatch together), and one sample gave no operating point (Q3 in the pseudo-transient).

Follower without drain voltage at ss_cold
   A first try lengthened the triode PMOS between the mirror gates to 9 um to keep a 0.4 V drop
   at the new 2 uA. At ss_cold it dropped about 0.8 V, the follower's drain fell onto its source,
   the amplifier output went to VDD and I3 came out 25% low. The device is back at 4.5 um, which
   drops 0.3 V at ss_cold and leaves the follower 0.65 V.

V_REF - V_O set by R6
   Q2 and Q3 are now four units each, so V_REF - V_O is G times V_T ln(I2/I3) with I2 about
   4 uA. R6 of 36 units (about 470 kohm, I3 about 2.1 uA at tt) gives +19.4 mV at 27 C at tt and
   ff_hot (trim bench, nominal code).

Summer pair 1 short of V_SD at 125 C
   The smaller I3 and the four-unit Q2 and Q3 put V_BE3 near 0.5 V at 125 C, and pair 1's
   sources (8 by 10 um fingers, near weak inversion) sat only 0.11 V above node x at ff_hot.
   Narrower fingers of the same area raise V_SG, but the load's mismatch then meets a pair of
   lower gm. Over ten mismatch samples of the V-to-I testbench at tt, the summer's error at 27 C
   (VREF_I - V_O - 1.1 (V_BE2 - V_BE3)) had a sigma of 0.46 mV with the former 8 by 10 um
   fingers, 0.51 mV with 4 by 20 um and 0.61 mV with 2.5 by 32 um (nine samples). Both pairs now
   use 4 by 20 um fingers. The trim bench prints pair 1's smallest V_SD at the nominal code from
   27 to 125 C (summer_vsd_min_v), 0.283 V at tt and 0.271 V at ff_hot. The trim bench has no
   figure at ss_cold (see below), so the V-to-I testbench prints it too, with the real summer on
   V_BE3 (0.312 V at 125 C at ss_cold). The replicas keep the 11:10 ratio. The summer loop margin
   is 64.9 deg at tt and 61.7 deg at ff_hot with 2 and 30 pF on VREF. At ss_cold it was run only
   with the 2.5 by 32 um fingers (69.7 deg at 2 and 30 pF), because one such run takes over 20
   minutes.

Trim chain re-centred
   The new V-to-I moved the best code at tt to about +19. R_BASE gained 7.3 kohm (25 units and a
   3.6 um unit in place of 22 and 6.5 um). The tc bench at tt now gives best_code -1 with an
   estimated 2.3 ppm/C, and VREF at code 0 and 27 C is 1.0161 V, which is VREF_TARGET. With it
   the readings at tt give code 0 and 6.0 ppm/C after trim (see the next note for the gap).
   The trim bench gives k_v = 0.971 at tt and ff_hot (VREF span over V_O span), so K_V is 0.971, and
   R_LSB/R_T did not move.

First point of a temperature sweep
   With the follower V-to-I the tc bench's sweep at the best code (-1) gave 5.3 ppm/C at tt
   against the 2.3 ppm/C that the sweeps at -16 and +15 predicted. The fresh operating point at
   27 C read 1.01458 V, and the first steps of the two sweeps jumped to 1.01494 V at 26 C and
   1.01423 V at 28 C, after which both ran smoothly. In that step the core's PTAT drop grew by
   only 73% of the following steps, and the V-to-I and summer followed the core.

   With the pass-device V-to-I the jump is gone (signoff sim of the tc bench at tt, commit
   6f6e2bc). At code 0 the box TC is 5.36 ppm/C with or without the 27 C point, and at the best
   code (-1) it is 2.08 ppm/C with it and 2.06 ppm/C without it, where the sweeps at -16 and +15
   predict 2.11 ppm/C. The fresh 27 C point lies 0.035 mV above the line through its neighbours,
   which is the curvature of VREF near its peak. The jump was traced no further, because the
   circuit it came from is no longer in the design.

tc and trim benches apart at ss_cold
   The tc bench read 1.024 V at code 0 and 27 C at ss_cold, and the trim bench 0.985 V. The tc
   bench sets 27 C with ngspice's option temp on a deck whose .temp is -40 C. That is not the
   cause. An operating point of the whole circuit at ss_cold with .temp 27 and one with .temp -40
   and option temp=27 agree to ten digits in every node printed (VREF 1.02085 V at code 0 with
   the present blocks). The trim bench's figure was the wrong one. Its DC sweep over the codes
   needs gmin stepping at every code at ss_cold, and a span of exactly 0 mV above code 0 is a
   sweep that stopped moving, not a headroom limit. With the present blocks a sweep from code 0
   reaches -13 and +3 and steps by 1.51 mV (1.0012 to 1.0254 V). In a run that converged from
   code -32 to -21, the V-to-I and summer nodes printed along it kept their saturation margins.

Trim sweep at ss_cold
   At ss_cold every code step of the trim bench's DC sweep fails Newton from the previous point
   and goes through gmin stepping. Sooner or later one step also fails that, ngspice falls back to
   a fresh pseudo-transient operating point, and that stops with 'timestep too small' in the
   core's npn array. With the present cells the first operating point at code -32 failed in all
   four runs (three pseudo-transient settings), while it had converged with the former R_BASE.
   Starting at code 0 converged, but the sweep stopped at code -2
   with the SPARSE solver and at codes -14 and +4 with KLU. Option rshunt=1e12 and itl2=500
   made it worse. The tc bench's reading transient at ss_cold stopped the same way at 5 us. Fixed
   by the trim bench's code walk in transients (Trim bench without a DC sweep, below) and the tc
   bench's readings after a supply ramp: the trim rows have figures at every corner in the CI run
   of commit cd05382.

V_O reading loaded by the meter
   The model bench found the tc bench's V_O reading 0.92 to 1.19 mV below the whole circuit's DC
   V_O at 27 C at the three corners (reading_v_o_error_mv, CI run of commit cd05382), while its VPTAT and VREF readings agreed within 0.11 mV. The
   100 Mohm meter draws about 10 nA from V_O, and V_O is the tap of the R_O chain reached through
   six NMOS switches of the tap tree, about 100 kohm together with the chain below the tap. A copy
   of the tc bench's readings deck at tt (extracted core with its dummies, which give the same
   readings, hand runs) gave V_O = 0.99567 V on the
   pin and 0.99568 V on the node with the 100 Mohm meter, against 0.99671 V before the selection
   and 0.99671 V on both with a 1 Tohm meter. The reading is right for the circuit as loaded, and
   a tester sees the same drop. The trim code uses V_O only in its window check on V_REF - V_O,
   so no code moves. The datasheet gives the drop under the test mode.

Planted trim chain fault
   tests/faults/trim_lsb_length_slip.patch types the LSB unit in gen_trim.py as 2.1 um instead of
   1.2 um, and ``make rtl`` types out bgr_trim.sp again from the patched generator. On a patched
   copy of commit fcba37a (with the Makefile rule of 7f7e506) the trim bench at tt gave a largest step of 2.478 mV (limit 2 mV),
   spans of 79.0 and 76.7 mV and VREF at the nominal code of 1.0461 V, and the model bench at
   tt gave trim code -20 (the transistors' own readings give -19), VREF after trim 19.5 mV below
   target and a box TC of 54.48 ppm/C on the model against 54.46 ppm/C on the transistors
   (signoff sim runs, 2026-12-24 22:25 to 22:31 UTC). The fault is aimed at the trim bench, the
   shortest one that catches it.

Trim target one code off zero TC
   VREF_TARGET was VREF at code 0 on a typical part, but the tc bench's least box TC at tt lay at
   code -1, so the target carried one code of slope: the nominal box TC was 5.47 ppm/C (CI run of
   commit cd05382) where the model gave about 2.2 at the zero-TC VREF. The tc bench now prints the
   continuous setting of least box TC at tt, interpolated between codes, and VREF at 27 C there.
   It lay at -1.22 codes with 1.72 ppm/C and VREF = 1.01422 V. VREF_TARGET became 1.0143 V and
   the chain's base length was cut from 3.6 to 1.9 um of extra length (one code is 378 ohm, and
   rppd gives 257 ohm/um), in two attempts: 1.8 um left the setting at +0.067 code (2.00 ppm/C),
   1.9 um at -0.006 code (1.82 ppm/C). With the re-sized op-amp and the power-down switches
   the tc bench at tt trims to code 0 with a box TC of 1.74 ppm/C, and the setting of least box
   TC lies at -0.023 code (signoff sim of the tc bench on commit 368d761 at tt).

Buffer, test mux, shifters and logic
------------------------------------

Buffer output resistance of 167 ohm at ff_hot
   The wide output NMOS ran at low gate voltage, so the mirror device went into triode when 1 uA
   was drawn. The mirror was widened and the output device narrowed, and the compensation
   resistor doubled to keep the margin.

Shifter output glitch at power-up with VDDL absent
   OUT rose to 1.73 V during the VDD ramp because an internal node lagged VDD. Two 37.5 fF
   capacitors hold the shifter's power-up state.

Shifter state when VDDL collapses
   A latch with no static current can't tell an absent VDDL from a held input. In the first cut
   both input pull-downs let go when VDDL fell, so a select that was high stayed high and the test
   mux kept ATEST on its node. Only power-up without VDDL came up low.

   Each shifter now senses VDDL itself. XMDN, with VDDL on its gate, holds DET low against XMDP, a
   0.3/100 um PMOS whose gate is also on VDDL. XMDP passes about 0.1 uA from VDD while VDDL is up
   and nothing once VDDL is gone, because DET then sits at VDD. When VDDL falls under about 0.5 to
   0.7 V, DET rises and XMCL pulls N2 low, so XMP1 lifts N1 and OUT goes low (OUTB high). The
   sizes follow from two fights. XMDN is a tenth of the width of XMN1, so once XMDN can no longer
   hold DET against XMDP's fraction of a microamp, XMN1 (whose gate follows VDDL down with the
   input) can't hold N1 against the 21 to 24 uA of XMP1 either. XMCL carries 18 times the current
   of XMP2 at all three corners (a DC run of the two devices alone). While VDDL is up, DET stays
   under 2 mV and XMCL is off, so the shifter switches as before.

   The block testbench benches/lvlshift_tb.sp drives the input from a VDDL gate, so a high input
   follows VDDL down. It has a bench entry that no row names and was run with
   ``signoff sim signoff/bgr.toml lvlshift_tb --corner tt,ss_cold,ff_hot`` (build/lvl_tb):

   ========  ==========  =======  =======  ==========  ==========  ==========  ===========
   Corner    Power-up    Rise     Fall     IDD, VDDL   OUT after   Release     VDDL where
             OUT, V      ns       ns       up, uA      loss, V     after 1 us  OUT falls
                                                                   fall, ns    (slow), V
   ========  ==========  =======  =======  ==========  ==========  ==========  ===========
   tt        0.012       2.97     8.70     0.098       3e-9        579         0.60
   ss_cold   0.016       4.07     10.26    0.083       1e-9        451         0.69
   ff_hot    0.012       2.45     8.64     0.103       6e-7        730         0.46
   ========  ==========  =======  =======  ==========  ==========  ==========  ===========

   The release is timed from the start of the 1 us VDDL fall, and the last column comes from a
   fall over 100 us. With VDDL absent the shifter draws 1 pA to 1 nA. The same bench on the
   shifter of commit e234622 (a copy of the tree, DET line left out) kept OUT at VDD after both
   losses at all three corners, so its release measures found nothing and the run failed. The
   four shifters add about 0.4 uA to the supply current at tt: the idd bench gave 54.96 uA in the
   CI run of commit cd05382 against 54.6 uA in that of commit 0cbcfb1, before the change.

   The whole-circuit benches that use the shifters were run again with the new cell (signoff sim,
   one corner each). The top bench at tt gave VREF 1.0161 V, READY at 119.35 us and a readback
   error of 0.0142 mV, as before (build/top_tt, 527 s while other runs shared the machine).
   The testload bench at tt gave 0.0058 mV (build/testload_tt). The stress bench at ff_hot
   (build/stress_ff) counts 456 devices, 220 of them above 3.3 V in some state, against 444 and
   212 on the old cell (build/stress_base_ff), and still 44 analog devices with gate oxide above
   3.3 V. The eight new entries are XMDP, with VDD across drain and source while VDDL is up (its
   gate oxide sees at most 2.28 V), and XMCL in the selected shifter, with VDD from gate to drain
   like the other latch pull-downs.

Break-before-make at the high-voltage selects
   The logic holds every select low for exactly two clocks, and the shifter's slower falling edge
   takes 5 ns of that, so the gap at SEL_H is 1.95 clocks at 10 MHz. No two selects are ever high
   together.

False unknown in the Icarus bench
   $isunknown on a concatenation reported 1 for known values in Icarus 13. The bench uses a
   reduction XOR, which is x whenever any bit is x or z.

Control logic through OpenROAD
------------------------------

bgr_ctrl goes through the OpenROAD flow scripts' stock flow for ihp-sg13g2 (flow/config.mk) to
detailed routing, and the flow repairs timing at the standard cells' slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) corners. Then OpenSTA times the routed block (flow/timing.tcl) on the wires
that OpenRCX extracts, with every cell and wire delay derated by 5%: late arrivals are multiplied
by 1.05 and early ones by 0.95, on clock and data paths alike. The kit's extraction rules have one
RC corner, so both cell corners share one extraction. The constraints are:

=========  ============================================================================
Port       Constraint
=========  ============================================================================
CLK        10 MHz, 0.5 ns uncertainty for setup and 0.1 ns for hold
TM, VOK    10 ns max delay to the synchronisers' first flops, no hold check
RST_N      false path
outputs    20 ns output delay, 20 fF load
=========  ============================================================================

TM and VOK get a max delay rather than a false path so that the two TM bits reach their
synchronisers close together. RST_N asserts asynchronously and its release is not synchronised.
After a release only the synchronisers' first flops and the gap counter's low bit can change on
the first clock edge, and each of them tolerates taking that edge one clock late, so recovery and
removal are not timed.

In the signoff sim run of the flow bench on commit 43be1e2 the worst setup slack is 9.534 ns, on
the max delay from TM[0] at the fast corner, and the worst hold slack is 0.081 ns, from
tm_meta[1] to tm_sync[1] at the fast corner (0.097 ns with no derate, timed by hand on the same
routed database). The detailed router leaves no violation (27 after its first iteration). The
whole run takes about a minute on one core, 22 s of it in global and detailed routing.

Hold buffers for a setup uncertainty
   The first constraints gave the clock 0.5 ns of uncertainty for setup and hold alike. Hold
   repair then put 62 delay cells on 21 endpoints, and the cell area grew from 1,823 to
   2,996 um2 (flow run by hand before commit 43be1e2). Jitter does not enter a hold check, which
   launches and captures on the same edge, and the tree's skew is propagated once it is built, so
   the hold uncertainty is now 0.1 ns. Five hold buffers remain.

Fillers left out of the router's count
   The stock flow places its fillers after detailed routing, so the router's violation count,
   which the flow bench reports, would not cover them. flow/fill.tcl places them ahead of detailed
   routing instead, and the stock fill step then finds no free site.

Planted READY timer fault
   The fault ready_count_kept leaves the READY count uncleared while VOK is low. The logic bench
   at first caught it only by the order of its checks: the short timer's check passed, because
   VOK had not been high before, and the long timer's check saw READY after 1,008 clocks instead
   of 1,026, because its count kept the clocks of the short check (one failure in the planted run
   of `signoff run --only faults` made just before commit 43be1e2, with the same patch and bench).
   The bench now runs the short timer's check again after its count has filled, where the fault
   raises READY 3 clocks after VOK instead of 18 (two failures on a patched copy, run by hand).
   The clean run that the faults check starts after its planted runs covers every row, and it was
   stopped, so no complete faults check has been run with this fault yet.

Drawn core
----------

The core is drawn by layout/bgr_core.py as rows of the kit's PCells, each row with a routing
channel above it: Metal2 stubs rise from sources and drains onto Metal3 tracks of their nets, and
Metal4 spines join a net's tracks left of the rows. The npn units are copies of the fixed cell in
sg13g2_pr.gds, 26 units in common centroid inside a ring of 28 dummies, with substrate ties
between the rows. R2A/R2B and R1/R_T are interleaved 10 um units with end dummies, the op-amp's
input pair is a cross-coupled quad with dummies, and every port is labelled on metal in the top
cell.

Op-amp drawn twice
   The first layout held the first-cut op-amp while the folded cascode was being sized. Its rows
   were redrawn from the folded cascode's netlist once that settled, and the NMOS folding sinks
   of 40 um length widened the cell from about 98,000 to 170,800 um2.

Ideal wire loads refused by LVS
   LVS fails a schematic that holds the kit's cparasitic elements, which bgr_kuijk and bgr_opamp
   carried as estimated wire loads. A drawn block gets its wiring from the extraction, so both
   cells lost their wire loads in the same change that gave signoff/bgr.toml the layout key.

Loop bench without the start-up
   The drawn core alone has a zero-current solution. A resistor pull-down on PG left the extracted
   core at zero current at ss_cold (100 Mohm) and at tt (30 Mohm), so benches/core_loop.sp copies
   bgr_startup's scheme with a few small transistors that pull the first-stage output up while
   the sensed current is low, and the run checks that this pull is off once the core runs.

Whole circuit
-------------

Slow whole-circuit transient
   A 100 ohm and 5 fF clock input (0.5 ps) forced tiny steps at every clock edge, and the top run
   crawled at about 11 s per microsecond. The bench drives the bridge inputs through their resistor
   alone.

Two DC states from a cold start
   A temperature sweep that started from a fresh operating point at -40 C settled about 3 mV below
   the state that the start-up transient reaches. Every sweep now starts from the working point at
   27 C and steps away from it, and the tc bench checks that the sweep starts where the 27 C point
   is.

Pseudo-transient operating points stalled by the trim stimulus
   The benches first built the trim bits from a code node with floor(). ngspice's pseudo-transient
   operating point ramps every source, so the code node swept through the floor() steps and the
   ramp stopped with 'timestep too small' at QA for most codes other than 0, after minutes of
   gmin and source stepping. Each trim bit is now worked out inside its own source from the code
   parameter, and the fresh operating points of the tc bench converge in seconds. This was the
   cause of most of the convergence trouble listed here, and it was found late.

Readings with the VPTAT leg on
   A fresh operating point with PTEST high did not converge (before the fix above). The tc bench takes its readings as a
   tester does, from one transient that holds each selection for 20 us, with the 1 Mohm load
   switched in for the VREF reading. The meter's 10 pF kicks V_O each time a gate closes, so the
   PTAT current is checked inside the reading windows.

Self-heating back on in the extracted core
   The layout carries no instance parameters, so every npn13G2 of Magic's extraction came back
   with the card's selft=1. The whole-circuit runs then stopped with NaN in the temperature
   limiter and 'timestep too small' on Q3 units, in the tc bench at every corner and in half of
   the mismatch samples, and the core loop bench needed ngspice's transient fallback. The
   extracted netlist now passes through layout/extracted.py, which adds selft=0 to each npn13G2
   as the schematic has it, and both configurations sign off on that copy (the key extracted).
   The core loop bench then ran in 43 s instead of 251 s.

Readings transient stopped on the extracted core
   With the 0.5 us step limit of the first cut, the tc bench's readings stopped with 'timestep too
   small' on a Q3 unit 0.9 us after the VREF gate closed onto the meter. Closing that gate onto
   the meter's 10 pF, left at VPTAT by the reading before, pulls VREF from 1.016 V to 0.58 V, the
   V-to-I's R6 node dips to 0.57 V with it, and VREF then overshoots to 1.17 V before it settles
   about 5 us later. A 50 ns limit carried tt and ss_cold through, but 4 of the 30 mismatch
   samples still stopped there (CI run of commit e995226, 2026-12-24 06:55 UTC). The tc and top
   benches now read VPTAT, then V_O, then VREF, as a tester may, so the pin sits near VREF when
   its gate closes. Sample 12 then ran through (its readings deck run by hand). The dip itself,
   with the V-to-I following VREF, is not traced yet.

Trim bench without a DC sweep
   At ss_cold every code step of the DC sweep needed gmin stepping, the sweep stopped part way,
   and the first operating point at code -32 did not converge at all. The trim bench now steps
   the code in two transients that start from code 0 (whose operating point converges at every
   corner) and walk one code at a time down to -32 and up to +31, and benches/trim_post.py reads
   VREF over the last 0.55 us of each code. A single staircase that jumped from +31 to -32 stopped
   with 'timestep too small' on a Q3 unit at that jump at ss_cold. A hold of 3 us left steps from
   1.22 to 1.77 mV at tt where the DC sweep gave 1.53 mV, because the buffer settles a 1.5 mV step
   slowly (VREF still 0.3 mV behind VREF_I 3 us after the step), so each code is held 6 us.

Planted Kuijk fault out of reach of the benches
   Once the core is drawn, the whole-circuit benches simulate its extracted layout, so the patch
   that swaps the Kuijk op-amp's inputs in the schematic no longer changed any figure (the psrr
   bench gave 69.05 dB with and without it). It now belongs to the drawn core's configuration,
   where LVS reports the two swapped devices. The schematic benches get a fault of their own, the
   output buffer's inputs swapped, which latches VREF and leaves a trim span of 0 mV at tt.

Top bench with the full READY count
   The top bench runs bgr_ctrl as it is built for the product, with 1024 clocks at 10 MHz from
   VOK to READY, so it lasts 205 us. On SPARSE with a 5 ns step limit and the trtol of 1 that
   ngspice sets for XSPICE devices, 100 us took 7.8 minutes at tt. KLU, a 50 ns step limit and the
   usual trtol of 7 gave the same printed figures in 2.8 minutes.

   In the CI run of commit eb37e0e (2026-12-26, 1655 s, on a machine slower than the one before)
   all three top runs ran into their 10 minutes, and the tt run alone, one thread on an idle
   machine, took 756 s. The clock set the step: a pulse source's corners are breakpoints, after
   each of which ngspice cuts the step to a tenth and regrows it at most twofold a point, so every
   10 MHz period took 26 time points (53,855 over the run), and without the clock 20 us took a
   quarter of the points. Slower pulse edges saved little: with 5, 10 and 20 ns edges the first
   20 us took 4,868, 4,475 and 4,063 points against 5,460, and a triangle clock took 6,240. The
   clock is now a smooth function of time with 4.4 ns edges and no breakpoints, under a 20 ns step
   limit, which leaves two or more points in each 50 ns half period; CLK drives nothing but its
   bridge. The whole run takes 11,429 points against 53,855. This bench judges no start (the start bench does,
   from power-down with EN rising and no step limit); its VREF from 12 to 60 us, through the rise
   and fall-back before the core runs, stays within 0.5 mV of the pulse clock's run.

   The first try of that clock put READY 1015 clock periods after VOK_L's last rise where the
   logic gives 1026 (two synchroniser flops and 1024 counts): the bridge gives x between its two
   thresholds, and a sample there followed by one above them 20 ns later is two rising edges to
   Icarus (0 to x, then x to 1), so some periods counted twice. The pulse clock did it too, more
   rarely, since its x and 1 mostly fell within one 1 ns tick of Icarus: it gave 1024.1 periods.
   CLK now has a bridge of its own with one threshold at VDDL/2, and gives 1025.97. A hand run of
   the signoff run folder at tt, one thread beside two other runs, took 309 s, and gives VREF
   1.014341 V and a readback error of 0.0141 mV, as before, with READY at 118.74 us (118.55 us
   before); in the CI run of commit 628734e the three top runs took 333 to 361 s. The sequence bench keeps its pulse clock and two-threshold bridge
   at 1 MHz; its READY check counts the analog clock edges, so a double count there would show as
   a READY fault, and none has.

Start-up in the pin orders
   The pin table lets VDDL be absent or late, and RST_N and CLK come from the VDDL domain, so the
   reference must start from VDD alone. TRIM[5:0] and EN are VDD-level pins, so the code applies
   from the first microsecond whatever VDDL does. benches/sequence.sp runs the whole circuit with
   bgr_ctrl in Icarus, trim code +8 and CLK at 1 MHz, in one of four pin orders chosen by the
   parameter order. Beside it sits a second copy of the circuit with the same code, VDDL from
   5 us and the logic held in reset. That copy's VREF, averaged from t0 + 100 us to the end of the
   run, is the code's value, so each run judges VREF against a part that had VDDL from the start.
   benches/sequence_post.py prints the largest VREF error from t0 + 100 us to the end, READY's
   rise in clocks after the later of VOK_L and the RST_N release, and a failure count (READY high
   before that point or under reset, rising with fewer than 1024 clocks, falling again, or missing
   when the run gives it room).

   ======  =================================  ======  ==========  ======  =========  ========
   Order   Pins                               Run     VREF, V     Error   READY      Failures
                                                                  %       clocks
   ======  =================================  ======  ==========  ======  =========  ========
   0       VDDL, CLK and RST_N absent         150 us  1.0283      0       --         0
   1       VDDL 1 ms late, RST_N 10 us later  2.1 ms  1.0283      0       1026       0
   2       VDDL at 5 us, RST_N held low       1.1 ms  1.0283      0       --         0
   3       VDDL at 5 us, RST_N at 8 us        1.1 ms  1.0283      0       1026       0
   ======  =================================  ======  ==========  ======  =========  ========

   The table is tt. Order 0 comes from ``signoff sim signoff/bgr.toml sequence --corner tt``
   (build/seq_tt) and orders 1 to 3 from ``make top-variants VARIANT_CORNERS=tt``
   (build/top_variants_tt, 33 minutes with two runs at a time). VREF is the sequence copy at
   t0 + 100 us, and the error is 0 to four decimals because the two copies differ only in their
   logic pins. Code 0 gives 1.0161 V at tt (top bench), so a part that read code 0 would miss the
   0.5% window by more than half again. The 1026 clocks are the 1024 of the count and the two
   synchroniser flops. In order 1 VOK_L rises at 1000.5 us, when VDDL arrives, and READY at
   2035.1 us. In orders 2 and 3 VOK_L rises at 16.8 us, and READY in order 3 at 1042.1 us. In
   orders 0 and 2 READY never rises.

   Order 0 is the bench sequence of signoff/bgr.toml, which CI runs at the three corners (rows
   sequence_vref and sequence_ready). It took 84 s at tt, 84 s at ss_cold and 86 s at ff_hot
   (signoff sim runs build/seq_tt, build/seq_ss and build/seq_ff, two runs at a time) and gave
   1.0283, 1.0285 and 1.0288 V with no error and no failure. The other orders are the bench
   sequence_long, which no row names, and ``make top-variants`` runs them at the three corners.
   ``make top-variants VARIANT_CORNERS=ss_cold,ff_hot`` (build/top_variants, 55 minutes with two
   runs at a time, 11 to 25 minutes a run) met every order at both corners. VREF was 1.0285 V at
   ss_cold and 1.0288 V at ff_hot, with errors of 0.0002% at most and no failure. READY rose 1026
   clocks after the later of VOK_L and the RST_N release in orders 1 and 3 at ss_cold and in
   order 1 at ff_hot. In order 3 at ff_hot the count was 1028, because VOK_L rose at 10.55 us,
   dropped from 11.31 to 12.25 us with the core current's ring after the 10 us ramp (see Start-up
   runs with the clamp) and restarted the count. VOK_L rose at 18.7 us at ss_cold and 10.5 us at
   ff_hot, and at 1000.6 and 1000.5 us in order 1.

VDDL lost during a reading
   benches/vddl_loss.sp starts from the working point with VDDL up, selects V_O, drops VDDL in
   1 us and brings it back, then selects VPTAT (SEL1 and PTEST) and lets VDDL fall over 20 us. The
   select sources follow VDDL, as a logic output does. Two microseconds after each loss a 1 Mohm
   load is switched onto ATEST, so a pin left on its node would be held there. The bench prints
   the highest shifter output while VDDL is gone (shifter_high_v), V_O minus ATEST 38 us after the
   first loss (atest_gap_vo_mv), ATEST and VPTAT at the end of each loss, and the readbacks while
   the selections are on. signoff sim runs of the bench at each corner:

   ========  ===========  ========  ===========  ===========  ===========  =======================
   Corner    Shifters     V_O -     ATEST at     VPTAT at     V_O read-    Run
             while gone,  ATEST,    end of loss  end of loss  back, mV
             V            mV        mV           mV
   ========  ===========  ========  ===========  ===========  ===========  =======================
   tt        9e-10        969.8     26.9         1e-5         0.014        build/loss6_tt, 117 s
   ss_cold   1e-11        983.0     27.3         5e-8         0.012        build/loss6_ss, 141 s
   ff_hot    6e-7         947.0     26.9         0.005        0.016        build/final_loss_ff, 106 s
   ========  ===========  ========  ===========  ===========  ===========  =======================

   ATEST falls with the 10 us time constant of the 1 Mohm load and the meter's 10 pF, and the
   VPTAT leg is off once PTEST_H falls. VREF at the end of the run is within 3 uV of its value
   before the first selection at every corner.

   The runs stop with 'timestep too small' on a Q3 unit (X221 of the extracted core) in several
   settings, always while the core is starting or just as the shifters let go during the slow
   loss, which turns the VPTAT leg off. A first form of the bench ramped VDD from 0 V. It ran
   at tt and ss_cold, but ff_hot stopped at 11.3 us, during start-up, and with chgtol=1e-12 or a
   20 ns step limit that run had not ended after 10 minutes. The bench now starts from the
   pseudo-transient operating point with the 1 pS leakage path, as the testload bench does. With
   a 50 ns step limit ff_hot ran (41 s) and tt stopped at 95.05 us (95.03 us with chgtol=1e-12).
   With 20 ns tt and ss_cold ran and ff_hot stopped at 98.05 us. With 10 ns all three run, which
   is the bench as committed. The Q3 stops themselves are the ones of
   Operating points that end in NaN at the Q3 node, and their cause is not found.

   The first form of the bench, run on the shifter of commit e234622 at tt, had not ended after
   10 minutes, so it gave no figure.

Spread of V_REF - V_O over the mismatch run (open)
   The designed offset V_REF - V_O is +8.2 mV at tt, but the 30-sample mismatch run of the tc
   bench (CI run of commit 10ee672) spread it from about -0.1 to +12.6 mV, and the untrimmed VREF
   from -25 to +15 mV. Four samples fell outside the trim code's window of +2 to +25 mV and were
   refused, and constant offsets of this size, trimmed as PTAT errors, gave box TCs up to
   32.6 ppm/C in the samples that were trimmed. The summer and the V-to-I converter are the suspects, since the
   hand estimate of the summer's offset (0.45 mV sigma) is far below what was seen. The cause has
   not been traced yet.

Internal nodes in the start-up transient
   The stress bench sees the inner nodes of long series stacks (the first cut's ISENSE pull-down
   and op-amp clamp, both 0.3/100 um NMOS, and the summer's cascode bias foot) reach 9 V during the
   10 us ramp at ff_hot, with VDD near 2.5 V. The peaks stay within 1% when the ramp is run again
   with reltol 1e-6 and a 10 ns step limit (nbs of the summer 9.96 V against 9.90 V, run by hand on
   the stress deck of the first cut), so they are not a time-step effect. They come from the
   quasi-static channel charge of 100 um channels: while the stack is off, its inner node has only
   junction capacitance, and the charge that the model hands to it as the gates ramp has nowhere
   to go. In silicon the node stops rising once the channel beside it is cut off, near its gate
   voltage less a threshold, and a quasi-static model is not meant for channel transit times near
   1 us (L = 100 um). The start-up state's stress figures are read with this in mind, and the
   stress bench's own row is judged on the DC states. No circuit change was made for it; that
   silicon stops these nodes near a gate voltage less a threshold is reasoning about the device,
   not a run.

Python model
------------

bgr/model.py gives VREF against temperature from the signal-flow equations, and every parameter
comes from a block run at the same corner. The model bench (benches/model_bench.py, bench model
in signoff/bgr.toml) makes the block runs through signoff's header and netlist, fits the model,
trims it with bgr/trim.py on its own readings at 27 C, and then sweeps the whole circuit at that
code with the tc bench's functions. It also takes the whole circuit's own readings, so a model
code that differs from the transistors' code shows up. Each block run is one DC sweep from 125
to -40 C in 1 K steps, so that 27 C is on the grid. The box TC is taken on the 5 K points from
-40 to 125 C against VREF at 27 C, for the model and the transistors alike.

The equations, with k the trim code:

- I_PTAT = (dV_BE + V_core + V_OS1) / R1, with dV_BE = V_BE(I_PTAT, QA) - V_BE(I_PTAT, QB),
  solved by iteration
- V_O = V_BE(I_PTAT, Q2) + I_PTAT R_O(k), with R_O(k) = R_BASE + (k + 32) R_LSB
- I3 = (V_O - V_vtoi) / R6
- VREF = V_O + G (V_BE2 - V_BE3) + a (V_O - 1 V) + V_sum + V_OS2, with V_BE3 = V_BE(I3, Q3)

V_BE(I, area) is the unit's V_BE at I divided by the device's area in units, so a draw of unit
areas enters as the sum of a device's unit areas.

.. list-table::
   :header-rows: 1

   * - Block run
     - Circuit
     - Parameters
   * - npn
     - seven single npn13G2 units (selft=0), diode connected, 0.125 to 8 uA
     - V_BE of one unit as a cubic in ln I at each temperature, fitted within 50 uV (6 uV at tt)
   * - core
     - the drawn core (extracted) with bgr_bias, bgr_startup and bgr_trim at code 0, Q3 fed 2.1 uA
     - I_PTAT(T), and with R1 and the npn fit the core's own offset V_core = I_PTAT R1 - dV_BE;
       also the bias currents of the V-to-I, summer and buffer
   * - chain
     - bgr_trim at codes -32, 0 and +31 fed 6 uA, and five w=1u l=10u rppd units as R1 and R_T
     - R_BASE, R_LSB, R1 and R_T against temperature
   * - vtoi
     - bgr_vtoi with V_O from a source at 0.97 and 1.03 V, Q3 of four units, bias from the core run
     - R6 and V_vtoi, the V_O at which I3 would be zero
   * - summer
     - bgr_summer and bgr_buffer, V_BE2 from four units at 6 uA, V_BE3 10 to 25 mV below it,
       V_O at 0.97 to 1.03 V, bias from the core run
     - G, a and V_sum, fitted within 20 uV

The V-to-I and summer runs take bgr_bias's output currents from the core run as sinks that
follow temperature (a B source on pwl(temper)). The buffer's offset follows its bias current,
-147 uV at 2 uA and -213 uV at 3 uA at 125 C and ff_hot, and bgr_bias gives 1.6 uA at -40 C and
2.6 uA at 125 C at tt. The block runs set reltol=1e-6. With the usual 1e-4, each point of a
sweep stopped about 36 uV short on a lone npn unit (27 C at tt, against a fresh operating point
of the same deck), while V_BE2 in the sweeps of the core run and of the whole circuit lay within
2 uV of that operating point (hand runs).

The drawn core is an extracted netlist, so no source can be placed at its op-amp input, and the
sensitivities to the offsets come from the equations: VREF moves by 6.82 times V_OS1 and by 1.00
times V_OS2 at tt, 27 C and code 0. At tt G is 1.1004 and V_core is +0.002 mV at 27 C.

Model against the transistors
   signoff sim of the model bench at each corner, work tree of commit 42d5ea5 (build/model2_tt,
   build/model2_ss_cold, build/model2_ff_hot). Box TC over -40 to 125 C in 5 K steps, VREF
   difference over the 1 K grid, run time of the whole bench at one corner:

   =======  =====  ==========  =========  ==========  =========  ==========  ======  ========
   Corner   Model  Transistor  Model box  Transistor  Agreement  Largest     Noise   Run time
            code   code        TC ppm/C   box TC      ppm/C      VREF diff.  uV rms  s
   =======  =====  ==========  =========  ==========  =========  ==========  ======  ========
   tt       0      0           5.416      5.467       0.051      0.007 mV    35.4    124
   ss_cold  -3     -3          7.398      7.471       0.073      0.010 mV    30.1    136
   ff_hot   2      2           5.551      5.592       0.041      0.009 mV    42.8    123
   =======  =====  ==========  =========  ==========  =========  ==========  ======  ========

   doc/model_temperature.png shows the three sweeps. The first cut of the bench (commit 7b6cc39,
   build/model_tt, build/model_ss_cold and build/model_ff_hot) fed the V-to-I and the summer from
   fixed 2 uA sinks and kept reltol=1e-4. It gave agreements of 0.009, 0.037 and 0.071 ppm/C, but
   VREF differences of up to 0.075, 0.040 and 0.137 mV, the last at ff_hot above 115 C, where the
   whole circuit's buffer offset grows with its bias current. Comparing each node of a DC sweep of
   the whole circuit with the model (hand runs at tt and ff_hot) traced the two causes above.

   The tc bench reads V_O 0.92 to 1.19 mV below the model's V_O at the three corners, while its
   VPTAT and VREF readings lie within 0.01 and 0.11 mV of the model's. A DC sweep of the whole
   circuit at tt and code 0 gave V_O = 0.996710 V at 27 C, 2.5 uV from the model, so the gap
   lies in the tc bench's V_O reading through the test pin, not in the model. The trim uses V_O
   only in its window on V_REF - V_O, so the code does not move. The cause is not traced.

Noise
   The noise figure is an estimate from one .noise run of the whole circuit at the model's code,
   on ngspice's default solver (KLU breaks .noise), with VREF integrated from 0.1 to 10 Hz. The
   rppd units do make noise in .noise: two w=1u l=10u units in series gave 294 nV rms over that
   band where two ideal 2.6 kohm resistors gave 14.6 nV (hand run on the kit header). The figure
   holds the flicker noise of the kit's models and no drift.

Offsets for the model's yield
   The offsets_core and offsets_summer benches (signoff sim with 30 fixed-seed mismatch samples
   at tt and -j 2, as make model-offsets runs them, output in build/offsets_core_mc and
   build/offsets_summer_mc, every sample with a figure) give the offset of the Kuijk op-amp as
   V_B - V_A in the closed core (sigma 0.348 mV, -0.62 to +0.55 mV), VREF - V_O of the summer and
   buffer from ideal inputs (sigma 0.866 mV) and I3 of the V-to-I from a fixed V_O (sigma 0.77%).
   Both benches bias the summer, buffer and V-to-I with 2 uA, where bgr_bias gives 2.04 uA at
   27 C at tt. The yield takes sigma(V_OS1) = 0.348 mV and sigma(V_OS2) = 0.893 mV, which carries
   the I3 spread as G V_T times it (0.22 mV). The npn13G2 units' areas are drawn with the 10%
   sigma of the card (qarea in the kit's sg13g2_hbt_mod_mismatch.lib), one draw a unit. Mirror
   and resistor mismatch are not drawn. Their errors scale I_PTAT or dV_BE, which the PTAT trim
   takes out at first order.

   ``make model-yield`` (10,000 draws, seed 1, on the model bench's block runs at tt, work tree
   of commit 42d5ea5, 139 s): 7 draws (0.07%) are refused by the trim because their code would
   fall outside -32 to +31, and every trimmed draw meets both bars. The box TC after trim has a
   median of 7.2 ppm/C, a 99th percentile of 26.1 ppm/C and a largest value of 39.3 ppm/C against
   50 ppm/C, and VREF after trim lies within -0.81 to +0.86 mV of target against +-3 mV. The yield
   is 99.93% (lower 95% bound 99.87%). The untrimmed VREF has a sigma of 14.1 mV, against
   14.5 mV over the 30 transistor samples of the tc bench (CI run of commit 0cbcfb1), whose
   worst box TC was 29.4 ppm/C.

Fault builds that collide in the temporary folder
   In the CI run of commit 1c67ec3 (2026-12-25, 1064 s) the planted fault buffer_inputs_swapped
   was not judged: its build stopped in layout/bgr_core.py, because the kit's PCell library, as it
   loads, writes bondpad_code_pre.py into the temporary folder and deletes it again, and the
   trim_lsb_length_slip fault's build, which sign-off ran at the same time in its own copy of the
   project, had deleted the file first. The fault was caught in every earlier CI run, where the
   two builds did not overlap. The Makefile now runs the layout script with TMPDIR in the build
   folder, so every copy of the project has its own.
