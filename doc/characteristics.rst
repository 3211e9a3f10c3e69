.. Typed out by doc/characteristics.py from the sign-off run named below; do not edit by hand.

Figures from the CI run of commit cd05382 (2026-12-25, started 01:55 UTC, fresh clone, empty HOME, 993 s). Each cell gives the worst figure at that corner (the span for a
two-sided limit or a reported figure); mismatch rows are at tt over the 30 fixed-seed samples.
A dash means that no run there gave a figure, 'n of m' that only n of its m runs did, and an
empty cell that the row is not run at that corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - box TC of VREF from -40 to 125 C after trim, at every corner, with the extracted core
     - <= 25 ppm/C
     - 5.469
     - 7.471
     - 5.592
     - whole circuit, extracted core
   * - worst box TC after trim over the fixed-seed mismatch run
     - <= 50 ppm/C
     - 29.36
     - 
     - 
     - whole circuit, extracted core
   * - VREF at 27 C after trim minus its target, over the mismatch run
     - -3 to 3 mV
     - -0.7574 to 0.7372
     - 
     - 
     - whole circuit, extracted core
   * - VREF at 27 C before trim minus its target, reported only
     - reported (stretch)
     - -34.42 to 28.5
     - 
     - 
     - whole circuit, extracted core
   * - lowest PSRR at VREF from DC to 10 kHz, with the extracted core
     - >= 50 dB
     - 68.73
     - 69.84
     - 61.8
     - whole circuit, extracted core
   * - PSRR at VREF at 1 MHz, with the extracted core
     - >= 30 dB (stretch)
     - 30
     - 29.49
     - 30.4
     - whole circuit, extracted core
   * - VREF error 100 us after VDD reaches 3.0 V, ramps of 10 us to 1 ms
     - <= 0.5 %
     - 0.0001
     - 0
     - 0.0126
     - whole circuit, extracted core
   * - self-biased Kuijk core: its PTAT current within 1% of final, after VDD reaches 3.0 V
     - <= 100 us
     - 12.96
     - 13.65
     - 5.761
     - whole circuit, extracted core
   * - self-biased constant-gm bias: its current within 1% of final, after VDD reaches 3.0 V
     - <= 100 us
     - 3.755
     - 4.731
     - 42.9
     - whole circuit, extracted core
   * - largest collector-emitter voltage of any npn13G2, start-up included (breakdown 1.6 V)
     - <= 1.2 V
     - 0.6859
     - 0.7711
     - 0.5579
     - whole circuit, extracted core
   * - settled VREF shift while the test pin reads VREF into 10 pF and 1 Mohm
     - <= 0.5 mV
     - 0.005809
     - 0.005088
     - 0.01622
     - whole circuit with logic, extracted core
   * - VREF at 27 C, nominal code minus lowest code, at each process and supply corner
     - >= 40 mV
     - 49.03
     - 48.32
     - 49.87
     - whole circuit, extracted core
   * - VREF at 27 C, highest code minus nominal code, at each process and supply corner
     - >= 40 mV
     - 47.57
     - 46.88
     - 48.38
     - whole circuit, extracted core
   * - largest VREF step between adjacent codes at 27 C, at each process and supply corner
     - <= 2 mV
     - 1.536
     - 1.517
     - 1.562
     - whole circuit, extracted core
   * - supply current, enabled, test mode off, taken from a transient
     - <= 80 uA
     - 54.96
     - 
     - 
     - whole circuit, extracted core
   * - VREF at the nominal code from the whole circuit with its control logic acting
     - 0.95 to 1.1 V
     - 1.016
     - 
     - 
     - whole circuit with logic, extracted core
   * - VREF at the nominal code from the whole circuit with its control logic acting
     - 0.9 to 1.15 V
     - 1.016
     - 1.019
     - 1.012
     - whole circuit with logic, extracted core
   * - largest error of the test pin against the selected node (V_O, VPTAT, VREF), high-impedance meter
     - <= 2 mV
     - 0.01419
     - 0.01145
     - 0.01593
     - whole circuit with logic, extracted core
   * - phase margin of the Kuijk core loop
     - >= 45 deg
     - 72.67
     - 76.47
     - 66.93
     - loop benches, extracted core and schematic blocks
   * - phase margin of the summer's second-stage loop
     - >= 45 deg
     - 65
     - 67.41
     - 61.89
     - loop benches, extracted core and schematic blocks
   * - phase margin of the output buffer, VREF loaded by cload
     - >= 45 deg
     - 72.82
     - 74.86
     - 68.95
     - loop benches, extracted core and schematic blocks
   * - model box TC minus transistor box TC, absolute, after the same trim
     - <= 5 ppm/C
     - 0.0514
     - 0.0731
     - 0.0413
     - model, from block runs of the extracted core
   * - box TC after trim on the model, typical corner
     - <= 10 ppm/C (stretch)
     - 5.416
     - 
     - 
     - model, from block runs of the extracted core
   * - VREF noise 0.1 Hz to 10 Hz, estimated from .noise, reported only
     - reported (stretch)
     - 35.39
     - 30.11
     - 42.83
     - model, from block runs of the extracted core
   * - failed checks of the self-checking bench around the logic model
     - <= 0
     - 0
     - 
     - 
     - RTL in Icarus
   * - outputs unknown after reset in Icarus
     - <= 0
     - 0
     - 
     - 
     - RTL in Icarus
   * - worst setup slack at the slow and fast corners
     - >= 0 ns
     - 9.534
     - 
     - 
     - routed netlist, OpenROAD
   * - worst hold slack at the slow and fast corners
     - >= 0 ns
     - 0.0806
     - 
     - 
     - routed netlist, OpenROAD
   * - violations left after detailed routing
     - <= 0
     - 0
     - 
     - 
     - routed netlist, OpenROAD
   * - largest VREF excursion above its final value during start-up
     - <= 10 %
     - 0.292
     - 0.277
     - 1.26
     - whole circuit, extracted core
   * - starts that fall back: the core current drops under half its final value after reaching 90%
     - <= 0
     - 0
     - 0
     - 0
     - whole circuit, extracted core
   * - analog devices (gate on neither a logic net nor a rail) with gate-source or gate-drain above 3.3 V in a DC state
     - <= 0
     - 0
     - 0
     - 44
     - whole circuit, extracted core
   * - VREF against its trim code's value (+8) from t0 + 100 us to the end, with VDDL, CLK and RST_N absent
     - <= 0.5 %
     - 0
     - 0
     - 0
     - whole circuit with logic, extracted core
   * - READY high before VOK and its 1024 clocks or under reset, falling again, or missing when due
     - <= 0
     - 0
     - 0
     - 0
     - whole circuit with logic, extracted core
   * - highest level-shifter output while VDDL is gone, after losses during a V_O and a VPTAT reading
     - <= 0.1 V
     - 9.219e-10
     - 1.415e-11
     - 5.99e-07
     - whole circuit with logic, extracted core
   * - V_O minus ATEST 38 us after VDDL is lost during a V_O reading, with 1 Mohm on the pin
     - >= 900 mV
     - 969.8
     - 983
     - 947
     - whole circuit with logic, extracted core
