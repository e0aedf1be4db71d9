* stand-in for pa_switch with known capacitances, for the drain capacitance bench
.subckt pa_switch OUTP OUTN GP GN VCAS VSS VDDD
CP OUTP VSS 0.30p
CN OUTN VSS 0.32p
CX OUTP OUTN 0.05p
RG GP GN 1meg
RB VCAS VDDD 1meg
.ends
