* a capacitor whose value is not a number
V1 a 0 1.2
R1 a 0 1k
C1 a 0 abc
.control
tran 1n 10n
quit
.endc
.end
