* every bench drives piadac the same way: code patterns from code_at(n), set by the deck

.include ../circuits/piadac.spice

* supplies and reference current
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 63.5u

* code pattern
* sample n is launched at tlaunch + n/fs with a 50 ps linear edge (40 ps from 10 to 90 percent)
.param tper={1/fs} tlaunch=150p tedge=50p
.func bit(c, k) {floor(c/pow(2, k) + 1e-6) - 2*floor(c/pow(2, k + 1) + 1e-6)}
.func sample() {floor((time - tlaunch)/tper)}
.func edge() {min(1, max(0, (time - tlaunch - sample()*tper)/tedge))}
.func level(k) {bit(code_at(sample() - 1), k) + (bit(code_at(sample()), k) - bit(code_at(sample() - 1), k))*edge()}
bd5 d5drive 0 v={vddd}*level(5)
bd4 d4drive 0 v={vddd}*level(4)
bd3 d3drive 0 v={vddd}*level(3)
bd2 d2drive 0 v={vddd}*level(2)
bd1 d1drive 0 v={vddd}*level(1)
bd0 d0drive 0 v={vddd}*level(0)
rd5 d5drive d5 50
rd4 d4drive d4 50
rd3 d3drive d3 50
rd2 d2drive d2 50
rd1 d1drive d1 50
rd0 d0drive d0 50

* clock, rising at 0, 50 ps edges; clkon=0 holds it low so the latches are transparent
vclk clkdrive 0 pulse(0 {vddd*clkon} 0 50p 50p {tper/2 - 50p} {tper})
rclk clkdrive clk 50

xdut d5 d4 d3 d2 d1 d0 clk iref outp outn vdda vddd 0 piadac

* mixer input, 200 fF on each output
xcoutp outp 0 cap_cmim w=11.5u l=11.5u
xcoutn outn 0 cap_cmim w=11.5u l=11.5u

* the cells start at code 0. with CLK low at the operating point CK is high and the master
* latches hold, so without this the operating point leaves them half-way, both switches of every
* unit off, and the bias recovers from that start for tens of nanoseconds
.ic v(xdut.xcell1.m)=0 v(xdut.xcell1.mb)={vddd} v(xdut.xcell1.q)=0 v(xdut.xcell1.qb)={vddd}
.ic v(xdut.xcell2.m)=0 v(xdut.xcell2.mb)={vddd} v(xdut.xcell2.q)=0 v(xdut.xcell2.qb)={vddd}
.ic v(xdut.xcell3.m)=0 v(xdut.xcell3.mb)={vddd} v(xdut.xcell3.q)=0 v(xdut.xcell3.qb)={vddd}
.ic v(xdut.xcell4.m)=0 v(xdut.xcell4.mb)={vddd} v(xdut.xcell4.q)=0 v(xdut.xcell4.qb)={vddd}
.ic v(xdut.xcell5.m)=0 v(xdut.xcell5.mb)={vddd} v(xdut.xcell5.q)=0 v(xdut.xcell5.qb)={vddd}
.ic v(xdut.xcell6.m)=0 v(xdut.xcell6.mb)={vddd} v(xdut.xcell6.q)=0 v(xdut.xcell6.qb)={vddd}
.ic v(xdut.xcell7.m)=0 v(xdut.xcell7.mb)={vddd} v(xdut.xcell7.q)=0 v(xdut.xcell7.qb)={vddd}
.ic v(xdut.xcell8.m)=0 v(xdut.xcell8.mb)={vddd} v(xdut.xcell8.q)=0 v(xdut.xcell8.qb)={vddd}
.ic v(xdut.xcell9.m)=0 v(xdut.xcell9.mb)={vddd} v(xdut.xcell9.q)=0 v(xdut.xcell9.qb)={vddd}
.ic v(xdut.xcell10.m)=0 v(xdut.xcell10.mb)={vddd} v(xdut.xcell10.q)=0 v(xdut.xcell10.qb)={vddd}
