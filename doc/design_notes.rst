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
   point (optran) and checks the PTAT current it gets.

Relaxation oscillation at start-up
   A 15 uA pull on PG and a 15 uA kick into the bias loop restarted the core after every
   overshoot. The start-up now pulls about 3 uA from PG and under 1 uA from STUP.

Latched low-current state at ss_cold
   The cascode bias was fed from PG, so a falling PG raised the cascode gate and starved the
   mirror, and the core rested at 1.2 uA. The cascode bias is fed from IBIAS.

18.8 uA with EN low
   With no bias current the op-amp's first-stage output floated up and turned on the output
   NMOS against the EN pull-up on PG. A clamp holds that node low while IBIAS carries nothing.

Dead bias loop beside a running core
   Nothing told the start-up that the bias loop had not started. The sense leg conducts only while
   IBIAS is live, so a dead bias reads as a dead core.

Supply rejection of the core (open)
   The psrr bench gives 70.9 dB at DC but 23.9 dB at 10 kHz at tt. The chain current follows the
   ripple, because the op-amp's Miller capacitor ties PG to a ground-referenced node above the
   loop bandwidth, so the VDD ripple lands on the gate-source voltage of M0. The fix is an op-amp
   whose output is referenced to VDD at high frequency (folded first stage, compensation to VDD).
   It is not made yet and the row stays open.

Trim, V-to-I and summer
-----------------------

Dead V-to-I mirror
   The triode PMOS that sets the cascode gate was wired in the wrong pin order, so the mirror node
   sat at 0 V. The pin order was corrected.

V-to-I mirror at the edge of triode
   The cascode's V_SG with its body at VDD is about 1.0 V. The cascodes were widened to 16/1 um
   and the gate-to-gate drop raised to 0.42 V.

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
   The NMOS follower's body effect makes V_C fall about 0.6 mV/K, so I3 is not flat, and an
   ideal-summer sweep put the lowest box TC near G = 1.1 rather than 1.3. G is 1.1 from the 11:10
   pair ratio, and V_REF - V_O is about +7.4 mV instead of +10 mV, which the trim code's window of
   +2 to +25 mV still holds.

Buffer, test mux, shifters and logic
------------------------------------

Buffer output resistance of 167 ohm at ff_hot
   The wide output NMOS ran at low gate voltage, so the mirror device went into triode when 1 uA
   was drawn. The mirror was widened and the output device narrowed, and the compensation
   resistor doubled to keep the margin.

Shifter output glitch at power-up with VDDL absent
   OUT rose to 1.73 V during the VDD ramp because an internal node lagged VDD. Two 37.5 fF
   capacitors hold the shifter's power-up state.

Shifter state when VDDL collapses (open)
   A shifter with no static current cannot tell an absent VDDL from a high input, so a select that
   was high when VDDL fell stays high. At power-up every output is low. The open item is listed.

Break-before-make at the high-voltage selects
   The logic holds every select low for exactly two clocks, and the shifter's slower falling edge
   takes 5 ns of that, so the gap at SEL_H is 1.95 clocks at 10 MHz. No two selects are ever high
   together.

False unknown in the Icarus bench
   $isunknown on a concatenation reported 1 for known values in Icarus 13. The bench uses a
   reduction XOR, which is x whenever any bit is x or z.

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

Spread of V_REF - V_O over the mismatch run (open)
   The designed offset V_REF - V_O is +8.2 mV at tt, but the 30-sample mismatch run of the tc
   bench (CI run of commit 10ee672) spread it from about -0.1 to +12.6 mV, and the untrimmed VREF
   from -25 to +15 mV. Four samples fell outside the trim code's window of +2 to +25 mV and were
   refused, and constant offsets of this size, trimmed as PTAT errors, gave box TCs up to
   32.6 ppm/C in the samples that were trimmed. The summer and the V-to-I converter are the suspects, since the
   hand estimate of the summer's offset (0.45 mV sigma) is far below what was seen. The cause has
   not been traced yet.

Internal nodes in the start-up transient (open)
   The stress bench sees the inner nodes of long series stacks (the first cut's ISENSE pull-down
   and op-amp clamp, both 0.3/100 um NMOS, and the summer's cascode bias foot) reach 9 V during the
   10 us ramp at ff_hot, with VDD near 2.5 V. The peaks stay within 1% when the ramp is run again
   with reltol 1e-6 and a 10 ns step limit (nbs of the summer 9.96 V against 9.90 V, run by hand on
   the stress deck of the first cut), so they are not a time-step effect. They come from the
   quasi-static channel charge of 100 um channels: while the stack is off, its inner node has only
   junction capacitance, and the charge that the model hands to it as the gates ramp has nowhere
   to go. In silicon the node stops rising once the channel beside it is cut off, near its gate
   voltage less a threshold, and a quasi-static model is not meant for channel transit times near
   1 us (L = 100 um). We read the start-up state's stress figures with this in mind, and the
   stress bench's own row is judged on the DC states.
