piadac data and clock timing at the master latch pins, whole circuit at 1 and 2 GS/s
.param fs=1e9 clkon=1
* every cell both ways, with the single-input cases of the nand and nor gates
* a flat sum of one term a period, because ngspice misreads ternaries nested about 16 deep
.func code_at(n) {63*(abs(n - 2) < 0.5) + 16*(abs(n - 4) < 0.5) + 32*(abs(n - 6) < 0.5) + 48*(abs(n - 7) < 0.5) + 32*(abs(n - 8) < 0.5) + 48*(abs(n - 9) < 0.5) + 16*(abs(n - 10) < 0.5) + 48*(abs(n - 11) < 0.5) + 31*(abs(n - 13) < 0.5) + 32*(abs(n - 14) < 0.5) + 31*(abs(n - 15) < 0.5) + 63*(abs(n - 17) < 0.5)}
.include harness.inc

* threshold probes
* diode-connected devices at 100 nA a square give the threshold that a clocked device turns off at
xvtn vtn vtn 0 0 sg13_lv_nmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
ivtn vddd vtn 1u
xvtp vtp vtp vddd vddd sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
ivtp vtp 0 1u

.save v(clk) v(clkdrive) v(vddd) v(vtn) v(vtp)
+ v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(d5drive) v(d4drive) v(d3drive) v(d2drive) v(d1drive) v(d0drive)
+ v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.b2) v(xdut.b1) v(xdut.b0)
+ v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(xdut.ck4) v(xdut.ck5) v(xdut.ck6) v(xdut.ck7) v(xdut.ck8) v(xdut.ck9) v(xdut.ck10)
+ v(xdut.ckb1) v(xdut.ckb2) v(xdut.ckb3) v(xdut.ckb4) v(xdut.ckb5) v(xdut.ckb6) v(xdut.ckb7) v(xdut.ckb8) v(xdut.ckb9) v(xdut.ckb10)
+ v(xdut.sw1) v(xdut.sw2) v(xdut.sw3) v(xdut.sw4) v(xdut.sw5) v(xdut.sw6) v(xdut.sw7) v(xdut.sw8) v(xdut.sw9) v(xdut.sw10)
+ v(xdut.swb1) v(xdut.swb2) v(xdut.swb3) v(xdut.swb4) v(xdut.swb5) v(xdut.swb6) v(xdut.swb7) v(xdut.swb8) v(xdut.swb9) v(xdut.swb10)
.option method=gear reltol=1e-3

.control
set num_threads=1

* 1 GS/s, launch at the hold limit, then at the setup limit
alterparam tlaunch=0
reset
tran 2p 20n 0 20p
write timing_hold.raw
alterparam tlaunch=550p
reset
tran 2p 20n 0 20p
write timing_setup.raw

* 2 GS/s, the same codes
alterparam fs=2e9
alterparam tlaunch=50p
reset
tran 2p 10.5n 0 10p
write timing_hold_2g.raw
alterparam tlaunch=250p
reset
tran 2p 10.5n 0 10p
write timing_setup_2g.raw
.endc
.end
