piadac glitch impulse of the midscale 31-to-32 step
.param fs=1e9 clkon=1
* full-scale step at sample 3 for the output time constant, 31 to 32 at sample 12
.func code_at(n) {n < 3 ? 0 : (n < 8 ? 63 : (n < 12 ? 31 : 32))}
.include harness.inc

.save v(outp) v(outn) v(vddd) v(xdut.ck1)
.option method=gear reltol=1e-3

.control
set num_threads=1
tran 1p 14.5n 0 10p
let vdiff = v(outn) - v(outp)
let ck = v(xdut.ck1)
write glitch.raw vdiff ck vddd
.endc
.end
