* venla_coil: lumped coil, L with the series R that gives Q = 10 at 2.44 GHz
* The kit has no inductor model, so the gate, source and load coils stay
* outside the drawn core as this model. R is fixed at its 2.44 GHz value.

.subckt venla_coil a b l=1n
l1 a mid {l}
r1 mid b {2*3.14159265*2.44e9*l/10}
.ends venla_coil
