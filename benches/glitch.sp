piadac glitch impulse of the midscale 31-to-32 step
.param fs=1e9 clkon=1
* full-scale step at sample 3 for the output time constant, 23 to 31 at sample 9 switches T4 alone
* for the delay from its switch-pair crossing to the output's step, 31 to 32 at sample 12
.func code_at(n) {n < 3 ? 0 : (n < 7 ? 63 : (n < 9 ? 23 : (n < 12 ? 31 : 32)))}
.include harness.inc

.save v(outp) v(outn) v(vddd) v(xdut.ck1)
+ v(xdut.sw2) v(xdut.swb2) v(xdut.sw4) v(xdut.swb4) v(xdut.sw6) v(xdut.swb6)
+ v(xdut.sw8) v(xdut.swb8) v(xdut.sw9) v(xdut.swb9) v(xdut.sw10) v(xdut.swb10)
.option method=gear reltol=1e-3

.control
set num_threads=1
tran 1p 14.5n 0 10p
let vdiff = v(outn) - v(outp)
let ck = v(xdut.ck1)
let sw2 = v(xdut.sw2)
let swb2 = v(xdut.swb2)
let sw4 = v(xdut.sw4)
let swb4 = v(xdut.swb4)
let sw6 = v(xdut.sw6)
let swb6 = v(xdut.swb6)
let sw8 = v(xdut.sw8)
let swb8 = v(xdut.swb8)
let sw9 = v(xdut.sw9)
let swb9 = v(xdut.swb9)
let sw10 = v(xdut.sw10)
let swb10 = v(xdut.swb10)
write glitch.raw vdiff ck vddd sw2 swb2 sw4 swb4 sw6 swb6 sw8 swb8 sw9 swb9 sw10 swb10
.endc
.end
