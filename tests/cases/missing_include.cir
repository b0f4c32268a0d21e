* include of a file that is never written, so ngspice exits with an error
.include not_written.spice
V1 a 0 1
R1 a 0 1k
