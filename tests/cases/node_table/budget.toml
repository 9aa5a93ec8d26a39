# The package's wiring budget as it stood when these cases were written, so that the cases hold if it moves.

[capacitance]       # fF to VSS
x = 8.0
y = 14.0
gain = 7.5
input = 5.5
output = 6.5

[resistance]        # Ohm in series
q2_emitter = 0.5
q1_emitter = 3.5
rf_gain = 2.5
rf_input = 3.0
