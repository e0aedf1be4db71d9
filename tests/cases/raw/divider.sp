raw reader check on a resistive divider

V1 in 0 SIN(0 1 1e6)
R1 in out 1k
R2 out 0 1k

.control
set num_threads=1
set filetype=binary
tran 10n 2u
write tran.raw v(in) v(out)
ac lin 3 1k 1meg
write ac.raw v(out)
tran 20n 1u
write two.raw tran1.v(out) tran2.v(out)
set filetype=ascii
write ascii.raw tran1.v(in) tran1.v(out)
quit
.endc

.end
