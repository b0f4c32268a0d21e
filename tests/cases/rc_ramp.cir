* RC low-pass driven by a ramp
V1 a 0 PWL(0 0 1n 1 10n 1)
R1 a b 1k
C1 b 0 1p
