* 1 ohm in series with 1 ohm parallel to 2 ohm, 5/3 ohm from OUTP to OUTP__t1
.subckt ladder OUTP
R0 OUTP OUTP__n1 1
R1 OUTP__n1 OUTP__t1 1
R2 OUTP__n1 OUTP__t1 2.0
.ends ladder
