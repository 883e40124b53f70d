piadac cells and switch drivers, whole circuit at 1 GS/s, and the cell clock at 2 GS/s
.param fs=1e9 clkon=1
* every cell turns on and off, and the midscale step 31 to 32 and back
* a flat sum of one term a period, because ngspice misreads ternaries nested about 16 deep
.func code_at(n) {63*(abs(n - 2) < 0.5) + 31*(abs(n - 4) < 0.5) + 32*(abs(n - 5) < 0.5) + 31*(abs(n - 6) < 0.5) + 63*(abs(n - 7) < 0.5) + 32*(abs(n - 8) < 0.5) + 31*(abs(n - 9) < 0.5)}
.include harness.inc

.save v(vddd)
+ v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(xdut.ck4) v(xdut.ck5) v(xdut.ck6) v(xdut.ck7) v(xdut.ck8) v(xdut.ck9) v(xdut.ck10)
+ v(xdut.sw1) v(xdut.sw2) v(xdut.sw3) v(xdut.sw4) v(xdut.sw5) v(xdut.sw6) v(xdut.sw7) v(xdut.sw8) v(xdut.sw9) v(xdut.sw10)
+ v(xdut.swb1) v(xdut.swb2) v(xdut.swb3) v(xdut.swb4) v(xdut.swb5) v(xdut.swb6) v(xdut.swb7) v(xdut.swb8) v(xdut.swb9) v(xdut.swb10)
.option method=gear reltol=1e-3

.control
set num_threads=1
tran 2p 11.5n 0 20p
let ck1 = v(xdut.ck1)
let ck2 = v(xdut.ck2)
let ck3 = v(xdut.ck3)
let ck4 = v(xdut.ck4)
let ck5 = v(xdut.ck5)
let ck6 = v(xdut.ck6)
let ck7 = v(xdut.ck7)
let ck8 = v(xdut.ck8)
let ck9 = v(xdut.ck9)
let ck10 = v(xdut.ck10)
let sw1 = v(xdut.sw1)
let sw2 = v(xdut.sw2)
let sw3 = v(xdut.sw3)
let sw4 = v(xdut.sw4)
let sw5 = v(xdut.sw5)
let sw6 = v(xdut.sw6)
let sw7 = v(xdut.sw7)
let sw8 = v(xdut.sw8)
let sw9 = v(xdut.sw9)
let sw10 = v(xdut.sw10)
let swb1 = v(xdut.swb1)
let swb2 = v(xdut.swb2)
let swb3 = v(xdut.swb3)
let swb4 = v(xdut.swb4)
let swb5 = v(xdut.swb5)
let swb6 = v(xdut.swb6)
let swb7 = v(xdut.swb7)
let swb8 = v(xdut.swb8)
let swb9 = v(xdut.swb9)
let swb10 = v(xdut.swb10)
write latch.raw vddd ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10

* the clock at the cells at 2 GS/s
alterparam fs=2e9
reset
tran 2p 5n 0 10p
let ck1 = v(xdut.ck1)
let ck2 = v(xdut.ck2)
let ck3 = v(xdut.ck3)
let ck4 = v(xdut.ck4)
let ck5 = v(xdut.ck5)
let ck6 = v(xdut.ck6)
let ck7 = v(xdut.ck7)
let ck8 = v(xdut.ck8)
let ck9 = v(xdut.ck9)
let ck10 = v(xdut.ck10)
write latch_2g.raw vddd ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10
.endc
.end
