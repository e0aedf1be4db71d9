meter check with a sine current through a resistor

I1 0 in SIN(0 2m 1meg)
R1 in meter 1k
Vmeter meter 0 0

.tran 2n 5u 0 2n

.control
set num_threads=1
set filetype=binary
run
write sine.raw i(vmeter)
quit
.endc

.end
