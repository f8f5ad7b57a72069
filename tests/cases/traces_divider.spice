divider in/3 and a 1k-1n low pass, written as the benches write raw files
V1    in   0    DC 3 AC 1 SIN(3 1 1meg)
R1    in   out  2k
R2    out  0    1k
R3    in   cap  1k
C1    cap  0    1n
.control
set num_threads=1
op
tran 10n 2u
write bench.raw v(out)
ac dec 5 1k 10meg
write plots.raw op1.all tran1.all ac1.all
set filetype=ascii
write ascii.raw tran1.all
.endc
.end
