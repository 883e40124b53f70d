piadac settling on a 64-code up-down ramp at 1 GS/s
.param fs=1e9 clkon=1
* mode 0: the staircase of the static bench, one code a period, two where VDDA is 1.08 V (ss)
* mode 1: 4 periods at code 0, then 0 to 63 and back, one code a period
.param periods={vdd < 1.15 ? 2 : 1}
.func ramp(n) {n < 0 ? 0 : (n < 64 ? n : (n < 128 ? 127 - n : 0))}
.func code_at(n) {v(mode) < 0.5 ? max(0, min(63, floor(n/periods + 1e-6))) : ramp(n - 4)}
.csparam tstop={64*periods/fs + 1.3n}
.include harness.inc
vmode mode 0 0

.save v(outp) v(outn) v(vddd) v(xdut.ck1)
+ v(xdut.sw1) v(xdut.sw2) v(xdut.sw3) v(xdut.sw4) v(xdut.sw5) v(xdut.sw6) v(xdut.sw7) v(xdut.sw8) v(xdut.sw9) v(xdut.sw10)
+ v(xdut.swb1) v(xdut.swb2) v(xdut.swb3) v(xdut.swb4) v(xdut.swb5) v(xdut.swb6) v(xdut.swb7) v(xdut.swb8) v(xdut.swb9) v(xdut.swb10)
.option method=gear reltol=1e-3

.control
set num_threads=1

* static levels
tran 20p $&tstop 0 20p
let vdiff = v(outn) - v(outp)
let ck = v(xdut.ck1)
let gate1 = v(xdut.sw1)
let gate2 = v(xdut.swb1)
let gate3 = v(xdut.sw2)
let gate4 = v(xdut.swb2)
let gate5 = v(xdut.sw3)
let gate6 = v(xdut.swb3)
let gate7 = v(xdut.sw4)
let gate8 = v(xdut.swb4)
let gate9 = v(xdut.sw5)
let gate10 = v(xdut.swb5)
let gate11 = v(xdut.sw6)
let gate12 = v(xdut.swb6)
let gate13 = v(xdut.sw7)
let gate14 = v(xdut.swb7)
let gate15 = v(xdut.sw8)
let gate16 = v(xdut.swb8)
let gate17 = v(xdut.sw9)
let gate18 = v(xdut.swb9)
let gate19 = v(xdut.sw10)
let gate20 = v(xdut.swb10)
write ramp_static.raw vdiff ck vddd gate1 gate2 gate3 gate4 gate5 gate6 gate7 gate8 gate9 gate10 gate11 gate12 gate13 gate14 gate15 gate16 gate17 gate18 gate19 gate20

* the ramp
alter vmode dc = 1
tran 2p 134.5n 0 20p
let vdiff = v(outn) - v(outp)
let ck = v(xdut.ck1)
let gate1 = v(xdut.sw1)
let gate2 = v(xdut.swb1)
let gate3 = v(xdut.sw2)
let gate4 = v(xdut.swb2)
let gate5 = v(xdut.sw3)
let gate6 = v(xdut.swb3)
let gate7 = v(xdut.sw4)
let gate8 = v(xdut.swb4)
let gate9 = v(xdut.sw5)
let gate10 = v(xdut.swb5)
let gate11 = v(xdut.sw6)
let gate12 = v(xdut.swb6)
let gate13 = v(xdut.sw7)
let gate14 = v(xdut.swb7)
let gate15 = v(xdut.sw8)
let gate16 = v(xdut.swb8)
let gate17 = v(xdut.sw9)
let gate18 = v(xdut.swb9)
let gate19 = v(xdut.sw10)
let gate20 = v(xdut.swb10)
write ramp.raw vdiff ck vddd gate1 gate2 gate3 gate4 gate5 gate6 gate7 gate8 gate9 gate10 gate11 gate12 gate13 gate14 gate15 gate16 gate17 gate18 gate19 gate20
.endc
.end
