# igualperiod datasheet

igualperiod converts the ratio of a battery thermistor to a reference resistor into
the period of a square wave. One excitation current of 50 uA flows through the
reference resistor and the thermistor in series, and a charge-balancing modulator
measures the voltage across each of them, and its own offset, in three phases of N_p
packets. The host times OUT and forms M = (T_x - T_off)/(T_ref - T_off), which equals
R_th/R_ref. The scale of the converter (sampling capacitor, integration current,
delay, hysteresis, pedestal) cancels in M, so neither a clock nor a precision
reference is needed.

## Pins

| pin | domain | direction | function |
|---|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | supply | analog supply and ground |
| VDDL | 1.08 to 1.32 V | supply | logic supply of the sequencer and the shifters' low side |
| VBG | 1.2 V | input | reference from the PMIC's bandgap, no precision needed, up to 2 kohm source resistance |
| EXC | VDD | output | excitation current, 50 uA into the series string |
| REFP, REFN | VDD | input | Kelvin sense of the reference resistor |
| NTCP, NTCN | VDD | input | Kelvin sense of the thermistor |
| OUT | VDDL | output | period-modulated output to the host timer |
| RSTN | VDDL | input | reset, active low. It presets the current source and starts an offset phase, and must stay low for at least 40 us after VDD is up, which the first preset needs at slow_cold |
| MODE<1:0> | VDDL | input | 00 and 11 product (N_p = 65,536), 01 short phases (N_p = 16), 10 short phases with the pedestal doubled for the trim |
| TRIM<4:0> | VDD | input | static trim code of the integration current, from the PMIC's trim register |

REFN and NTCP are both wired to the mid node of the string on the board. Each sense
pin may carry at most about 100 pF, so that C_s settles within a packet. A filter
capacitor across the thermistor alone is not allowed, because it loads the two
phases differently.

## Operation

Every accepted comparator edge closes one packet. In the reference phase the bottom
plate of C_s steps between REFP and REFN, in the thermistor phase between NTCP and
NTCN, and in the offset phase between REFN and NTCP. OUT toggles at every packet in
the offset phase and at every second packet in the other two, so the host finds the
offset phase by its shorter half-period and counts N_p packets from there. The host
skips eight packets after each boundary and, in the product, averages over exactly
100 ms.

The reference is valid when T_ref - T_off lies within 0.8 to 1.25 of its trimmed
value. Below that window with a long T_x means an open thermistor, above it an open
reference, and a valid reference with M near 0 a shorted thermistor.

A watchdog in the comparator restarts the loop after about 200 us without an edge
(162 to 205 us over the corners, comparator bench). The restart presets the hold
capacitors for about 7 us and starts a new offset phase, so the host must discard
the frame in which it occurs. At power-up RSTN must stay low for at least 40 us
after VDD, which the preset of the hold capacitors needs at slow_cold.

## Trim

The integration current is trimmed once, at 27 C. The tester runs MODE 01 and MODE
10 at code 16 with its precision R_ref, and computes

    C_s   = (T_ref - T_off) / (100 * R_ref)
    I_int = (C_s / 12) * V_BG / (T_off,2 - T_off,1)

then the code from R_t = R0 * (0.84 + 0.01 * code) and a confirmation run
(`python3 -m igualperiod.trim`).

## Results

The figures of every specification row, with the corner, the source and the run
that made them, are in the results table of the README. In short, from the
schematic: the three-signal ratio error is within 0.085 % of full scale wherever the
whole-circuit run finishes (tt and fast_hot at 20, 110 and 200 mV, slow_cold at
20 mV), the supply current is 77.3 uA at tt with the excitation, and the loop starts
within 66 us of the supply ramp at every corner. The current source's up/down
mismatch (about 1.7 % on short slots) is the largest open item.
