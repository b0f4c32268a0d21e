* one MOS card on the made-up model nokit_nmos
V1 a 0 1.2
M1 a a 0 0 nokit_nmos w=1u l=0.13u
R1 a 0 1k
.control
tran 1n 10n
quit
.endc
.end
