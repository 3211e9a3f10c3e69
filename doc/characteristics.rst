.. Typed out by doc/characteristics.py from the sign-off run named below; do not edit by hand.

Figures from the CI run of commit 31643c8 (2026-12-25, started 12:03 UTC, fresh clone, empty HOME, 1254 s). Each cell gives the worst figure at that corner (the span for a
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
     - 1.736
     - 2.649
     - 2.209
     - whole circuit, extracted core
   * - worst box TC after trim over the fixed-seed mismatch run
     - <= 50 ppm/C
     - 22.87
     - 
     - 
     - whole circuit, extracted core
   * - VREF at 27 C after trim minus its target, over the mismatch run
     - -3 to 3 mV
     - -0.7139 to 0.901
     - 
     - 
     - whole circuit, extracted core
   * - VREF at 27 C before trim minus its target, reported only
     - reported (stretch)
     - -23.83 to 33.53
     - 
     - 
     - whole circuit, extracted core
   * - lowest PSRR at VREF from DC to 10 kHz, with the extracted core
     - >= 50 dB
     - 59.32
     - 54.14
     - 59.84
     - whole circuit, extracted core
   * - PSRR at VREF at 1 MHz, with the extracted core
     - >= 30 dB (stretch)
     - 30.03
     - 29.65
     - 30.44
     - whole circuit, extracted core
   * - VREF error 100 us after VDD reaches 3.0 V, ramps of 10 us to 1 ms
     - <= 0.5 %
     - 2e-05 (1 of 3)
     - 0 (1 of 3)
     - 0.00017 (2 of 3)
     - whole circuit, extracted core
   * - self-biased Kuijk core: its PTAT current within 1% of final, after VDD reaches 3.0 V
     - <= 100 us
     - 15.06 (1 of 3)
     - 0 (1 of 3)
     - 9.995 (2 of 3)
     - whole circuit, extracted core
   * - self-biased constant-gm bias: its current within 1% of final, after VDD reaches 3.0 V
     - <= 100 us
     - 3.635 (1 of 3)
     - 0 (1 of 3)
     - 1.929 (2 of 3)
     - whole circuit, extracted core
   * - largest collector-emitter voltage of any npn13G2, start-up included (breakdown 1.6 V)
     - <= 1.2 V
     - 0.6992 (1 of 3)
     - 0.7712 (1 of 3)
     - 0.5706 (2 of 3)
     - whole circuit, extracted core
   * - settled VREF shift while the test pin reads VREF into 10 pF and 1 Mohm
     - <= 0.5 mV
     - 0.00563
     - 0.004422
     - 0.0168
     - whole circuit with logic, extracted core
   * - VREF at 27 C, nominal code minus lowest code, at each process and supply corner
     - >= 40 mV
     - 49.03
     - 48.31
     - 49.88
     - whole circuit, extracted core
   * - VREF at 27 C, highest code minus nominal code, at each process and supply corner
     - >= 40 mV
     - 47.57
     - 46.88
     - 48.4
     - whole circuit, extracted core
   * - largest VREF step between adjacent codes at 27 C, at each process and supply corner
     - <= 2 mV
     - 1.536
     - 1.518
     - 1.562
     - whole circuit, extracted core
   * - supply current, enabled, test mode off, taken from a transient
     - <= 80 uA
     - 55.4
     - 
     - 
     - whole circuit, extracted core
   * - VREF at the nominal code from the whole circuit with its control logic acting
     - 0.95 to 1.1 V
     - 1.014
     - 
     - 
     - whole circuit with logic, extracted core
   * - VREF at the nominal code from the whole circuit with its control logic acting
     - 0.9 to 1.15 V
     - 1.014
     - 1.018
     - 1.011
     - whole circuit with logic, extracted core
   * - largest error of the test pin against the selected node (V_O, VPTAT, VREF), high-impedance meter
     - <= 2 mV
     - 0.01409
     - 0.01138
     - 0.01587
     - whole circuit with logic, extracted core
   * - phase margin of the Kuijk core loop
     - >= 45 deg
     - 66.3
     - 66.54
     - 65.8
     - loop benches, extracted core and schematic blocks
   * - phase margin of the summer's second-stage loop
     - >= 45 deg
     - 66.08
     - 68.6
     - 62.83
     - loop benches, extracted core and schematic blocks
   * - phase margin of the output buffer, VREF loaded by cload
     - >= 45 deg
     - 72.81
     - 74.85
     - 68.94
     - loop benches, extracted core and schematic blocks
   * - model box TC minus transistor box TC, absolute, after the same trim
     - <= 5 ppm/C
     - 0.0053
     - 0.0464
     - 0.0184
     - model, from block runs of the extracted core
   * - box TC after trim on the model, typical corner
     - <= 10 ppm/C (stretch)
     - 1.731
     - 
     - 
     - model, from block runs of the extracted core
   * - VREF noise 0.1 Hz to 10 Hz, estimated from .noise, reported only
     - reported (stretch)
     - 34.4
     - 29.3
     - 41.55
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
     - 0.002 (1 of 3)
     - 0.32 (1 of 3)
     - 7.858 (2 of 3)
     - whole circuit, extracted core
   * - falls of VOK once it has risen, on a VDD ramp with EN tied to VDD
     - <= 0
     - 1 (1 of 3)
     - 0 (1 of 3)
     - 1 (2 of 3)
     - whole circuit, extracted core
   * - starts that fall back: the core current drops under half its final value after reaching 90%
     - <= 0
     - 1 (1 of 3)
     - 0 (1 of 3)
     - 1 (2 of 3)
     - whole circuit, extracted core
   * - analog devices (gate on neither a logic net nor a rail) with gate-source or gate-drain above 3.3 V in a DC state
     - <= 0
     - 0
     - 0
     - 0
     - whole circuit, extracted core
   * - VREF against its trim code's value (+8) from t0 + 100 us to the end, with VDDL, CLK and RST_N absent
     - <= 0.5 %
     - 0
     - - (0 of 1)
     - 0
     - whole circuit with logic, extracted core
   * - READY high before VOK and its 1024 clocks or under reset, falling again, or missing when due
     - <= 0
     - 0
     - - (0 of 1)
     - 0
     - whole circuit with logic, extracted core
   * - highest level-shifter output while VDDL is gone, after losses during a V_O and a VPTAT reading
     - <= 0.1 V
     - 9.167e-10
     - 1.04e-11
     - 6.175e-07
     - whole circuit with logic, extracted core
   * - V_O minus ATEST 38 us after VDDL is lost during a V_O reading, with 1 Mohm on the pin
     - >= 900 mV
     - 968.1
     - 981.7
     - 945.1
     - whole circuit with logic, extracted core
   * - the EN-low operating point converges without a leakage path or a pseudo-transient (1) or not (0)
     - >= 1
     - 1
     - 1
     - 1
     - whole circuit, extracted core, EN low
   * - devices not on the rail-to-rail list (benches/stress_rail_to_rail.txt) with gate-source or gate-drain above 3.3 V with EN low at 3.6 V
     - <= 0
     - 0
     - 0
     - 0
     - whole circuit, extracted core, EN low
   * - sigma of the core op-amp's input offset V_OS1 over the fixed-seed mismatch run, printed only
     - reported (stretch)
     - 
     - 
     - 
     - core op-amp alone, schematic
   * - least V_SD above V_DSAT of the op-amp's first-stage devices, about 3 V_T at 125 C
     - >= 100 mV
     - 128.7
     - 113.4
     - 120.7
     - core op-amp alone, schematic
   * - VREF error 100 us after EN rises from power-down at a steady VDD
     - <= 0.5 %
     - 0
     - - (0 of 1)
     - 1e-05
     - whole circuit, extracted core, from power-down
   * - PTAT current of the core (across R1) within 1% of final, after EN rises from power-down
     - <= 100 us
     - 10.21
     - - (0 of 1)
     - 9.23
     - whole circuit, extracted core, from power-down
   * - current of the constant-gm bias within 1% of final, after EN rises from power-down
     - <= 100 us
     - 1.72
     - - (0 of 1)
     - 1.459
     - whole circuit, extracted core, from power-down
   * - largest VREF excursion above its final value during a start from power-down
     - <= 10 %
     - 0
     - - (0 of 1)
     - 0.064
     - whole circuit, extracted core, from power-down
   * - starts from power-down that fall back: the core current drops under half its final value after holding 90% for 1 us
     - <= 0
     - 0
     - - (0 of 1)
     - 0
     - whole circuit, extracted core, from power-down
   * - falls of VOK while EN is high, once it has risen
     - <= 0
     - 0
     - - (0 of 1)
     - 0
     - whole circuit, extracted core, from power-down
