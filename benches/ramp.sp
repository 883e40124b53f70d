piadac settling on a 64-code up-down ramp at 1 GS/s
.param fs={1/1.5e-9} clkon=0
* mode 0: static staircase, each code held 1.5 ns with CLK held low
* mode 1: 4 periods at code 0, then 0 to 63 and back, one code a period
.func ramp(n) {n < 0 ? 0 : (n < 64 ? n : (n < 128 ? 127 - n : 0))}
.func code_at(n) {v(mode) < 0.5 ? max(0, min(63, n)) : ramp(n - 4)}
.include harness.inc
vmode mode 0 0

.save v(outp) v(outn) v(vddd) v(xdut.ck1)
.option method=gear reltol=1e-3

.control
set num_threads=1

* static levels
tran 20p 96.3n 0 20p
let vdiff = v(outn) - v(outp)
write ramp_static.raw vdiff

* the ramp, clock running
alterparam fs=1e9
alterparam clkon=1
reset
alter vmode dc = 1
tran 2p 134.5n 0 20p
let vdiff = v(outn) - v(outp)
let ck = v(xdut.ck1)
write ramp.raw vdiff ck vddd
.endc
.end
