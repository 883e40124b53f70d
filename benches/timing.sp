piadac data and clock timing at the latch pins, whole circuit at 1 GS/s
.param fs=1e9 clkon=1
* every cell both ways, with the single-input cases of the nand and nor gates
* a flat sum of one term a period, because ngspice misreads ternaries nested about 16 deep
.func code_at(n) {63*(abs(n - 2) < 0.5) + 16*(abs(n - 4) < 0.5) + 32*(abs(n - 6) < 0.5) + 48*(abs(n - 7) < 0.5) + 32*(abs(n - 8) < 0.5) + 48*(abs(n - 9) < 0.5) + 16*(abs(n - 10) < 0.5) + 48*(abs(n - 11) < 0.5) + 31*(abs(n - 13) < 0.5) + 32*(abs(n - 14) < 0.5) + 31*(abs(n - 15) < 0.5) + 63*(abs(n - 17) < 0.5)}
.include harness.inc

.save v(clk) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vddd)
+ v(xdut.t1) v(xdut.t1b) v(xdut.t2) v(xdut.t2b) v(xdut.t3) v(xdut.t3b) v(xdut.t4) v(xdut.t4b) v(xdut.t5) v(xdut.t5b) v(xdut.t6) v(xdut.t6b) v(xdut.t7) v(xdut.t7b) v(xdut.b2) v(xdut.b2b) v(xdut.b1) v(xdut.b1b) v(xdut.b0) v(xdut.b0b) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(xdut.ck4) v(xdut.ck5) v(xdut.ck6) v(xdut.ck7) v(xdut.ck8) v(xdut.ck9) v(xdut.ck10)
.option method=gear reltol=1e-3

.control
set num_threads=1

* launch at the rising edge, for the hold margin
alterparam tlaunch=0
reset
tran 2p 19.5n 0 20p
let t1 = v(xdut.t1)
let t1b = v(xdut.t1b)
let t2 = v(xdut.t2)
let t2b = v(xdut.t2b)
let t3 = v(xdut.t3)
let t3b = v(xdut.t3b)
let t4 = v(xdut.t4)
let t4b = v(xdut.t4b)
let t5 = v(xdut.t5)
let t5b = v(xdut.t5b)
let t6 = v(xdut.t6)
let t6b = v(xdut.t6b)
let t7 = v(xdut.t7)
let t7b = v(xdut.t7b)
let b2 = v(xdut.b2)
let b2b = v(xdut.b2b)
let b1 = v(xdut.b1)
let b1b = v(xdut.b1b)
let b0 = v(xdut.b0)
let b0b = v(xdut.b0b)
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
write timing_hold.raw clk d5 d4 d3 d2 d1 d0 vddd t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b b2 b2b b1 b1b b0 b0b ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10

* launch at the setup limit
alterparam tlaunch=400p
reset
tran 2p 19.5n 0 20p
let t1 = v(xdut.t1)
let t1b = v(xdut.t1b)
let t2 = v(xdut.t2)
let t2b = v(xdut.t2b)
let t3 = v(xdut.t3)
let t3b = v(xdut.t3b)
let t4 = v(xdut.t4)
let t4b = v(xdut.t4b)
let t5 = v(xdut.t5)
let t5b = v(xdut.t5b)
let t6 = v(xdut.t6)
let t6b = v(xdut.t6b)
let t7 = v(xdut.t7)
let t7b = v(xdut.t7b)
let b2 = v(xdut.b2)
let b2b = v(xdut.b2b)
let b1 = v(xdut.b1)
let b1b = v(xdut.b1b)
let b0 = v(xdut.b0)
let b0b = v(xdut.b0b)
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
write timing_setup.raw clk d5 d4 d3 d2 d1 d0 vddd t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b b2 b2b b1 b1b b0 b0b ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10
.endc
.end
