piadac de-glitch latch and switch driver testbench

.include ../circuits/latch.spice
.include ../circuits/array.spice

* supplies
vsupd vddd 0 {vddd}
vsupa vdda 0 {vdd}
vsupck vddck 0 {vddd}

* clock, two inverters from a 50 ohm source, the last one as strong as the clock tree driver
vck cksrc 0 pulse(0 {vddd} 0.55n 50p 50p 0.45n 1n)
rck cksrc ckin 50
xck1n ckmid ckin 0 0 sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xck1p ckmid ckin vddck vddck sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xck2n ck ckmid 0 0 sg13_lv_nmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xck2p ck ckmid vddck vddck sg13_lv_pmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
cwckmid ckmid 0 2f
* trunk and ten branches of the clock tree
cwck ck 0 55f

* data, codes 0 63 0 31 32 31 63 0 32 31 0, changing while CK is low
vd1 dsrc1 0 pwl(0 0 1.325n 0 1.375n {vddd} 2.325n {vddd} 2.375n 0 3.325n 0 3.375n {vddd} 7.325n {vddd} 7.375n 0 8.325n 0 8.375n {vddd} 10.325n {vddd} 10.375n 0)
rd1 dsrc1 d1 50
vdb1 dbsrc1 0 pwl(0 {vddd} 1.325n {vddd} 1.375n 0 2.325n 0 2.375n {vddd} 3.325n {vddd} 3.375n 0 7.325n 0 7.375n {vddd} 8.325n {vddd} 8.375n 0 10.325n 0 10.375n {vddd})
rdb1 dbsrc1 db1 50
vd2 dsrc2 0 pwl(0 0 1.325n 0 1.375n {vddd} 2.325n {vddd} 2.375n 0 3.325n 0 3.375n {vddd} 7.325n {vddd} 7.375n 0 8.325n 0 8.375n {vddd} 10.325n {vddd} 10.375n 0)
rd2 dsrc2 d2 50
vdb2 dbsrc2 0 pwl(0 {vddd} 1.325n {vddd} 1.375n 0 2.325n 0 2.375n {vddd} 3.325n {vddd} 3.375n 0 7.325n 0 7.375n {vddd} 8.325n {vddd} 8.375n 0 10.325n 0 10.375n {vddd})
rdb2 dbsrc2 db2 50
vd3 dsrc3 0 pwl(0 0 1.325n 0 1.375n {vddd} 2.325n {vddd} 2.375n 0 3.325n 0 3.375n {vddd} 7.325n {vddd} 7.375n 0 8.325n 0 8.375n {vddd} 10.325n {vddd} 10.375n 0)
rd3 dsrc3 d3 50
vdb3 dbsrc3 0 pwl(0 {vddd} 1.325n {vddd} 1.375n 0 2.325n 0 2.375n {vddd} 3.325n {vddd} 3.375n 0 7.325n 0 7.375n {vddd} 8.325n {vddd} 8.375n 0 10.325n 0 10.375n {vddd})
rdb3 dbsrc3 db3 50
vd4 dsrc4 0 pwl(0 0 1.325n 0 1.375n {vddd} 2.325n {vddd} 2.375n 0 4.325n 0 4.375n {vddd} 5.325n {vddd} 5.375n 0 6.325n 0 6.375n {vddd} 7.325n {vddd} 7.375n 0 8.325n 0 8.375n {vddd} 9.325n {vddd} 9.375n 0)
rd4 dsrc4 d4 50
vdb4 dbsrc4 0 pwl(0 {vddd} 1.325n {vddd} 1.375n 0 2.325n 0 2.375n {vddd} 4.325n {vddd} 4.375n 0 5.325n 0 5.375n {vddd} 6.325n {vddd} 6.375n 0 7.325n 0 7.375n {vddd} 8.325n {vddd} 8.375n 0 9.325n 0 9.375n {vddd})
rdb4 dbsrc4 db4 50
vd5 dsrc5 0 pwl(0 0 1.325n 0 1.375n {vddd} 2.325n {vddd} 2.375n 0 6.325n 0 6.375n {vddd} 7.325n {vddd} 7.375n 0)
rd5 dsrc5 d5 50
vdb5 dbsrc5 0 pwl(0 {vddd} 1.325n {vddd} 1.375n 0 2.325n 0 2.375n {vddd} 6.325n {vddd} 6.375n 0 7.325n 0 7.375n {vddd})
rdb5 dbsrc5 db5 50
vd6 dsrc6 0 pwl(0 0 1.325n 0 1.375n {vddd} 2.325n {vddd} 2.375n 0 6.325n 0 6.375n {vddd} 7.325n {vddd} 7.375n 0)
rd6 dsrc6 d6 50
vdb6 dbsrc6 0 pwl(0 {vddd} 1.325n {vddd} 1.375n 0 2.325n 0 2.375n {vddd} 6.325n {vddd} 6.375n 0 7.325n 0 7.375n {vddd})
rdb6 dbsrc6 db6 50
vd7 dsrc7 0 pwl(0 0 1.325n 0 1.375n {vddd} 2.325n {vddd} 2.375n 0 6.325n 0 6.375n {vddd} 7.325n {vddd} 7.375n 0)
rd7 dsrc7 d7 50
vdb7 dbsrc7 0 pwl(0 {vddd} 1.325n {vddd} 1.375n 0 2.325n 0 2.375n {vddd} 6.325n {vddd} 6.375n 0 7.325n 0 7.375n {vddd})
rdb7 dbsrc7 db7 50
vd8 dsrc8 0 pwl(0 0 1.325n 0 1.375n {vddd} 2.325n {vddd} 2.375n 0 3.325n 0 3.375n {vddd} 4.325n {vddd} 4.375n 0 5.325n 0 5.375n {vddd} 7.325n {vddd} 7.375n 0 9.325n 0 9.375n {vddd} 10.325n {vddd} 10.375n 0)
rd8 dsrc8 d8 50
vdb8 dbsrc8 0 pwl(0 {vddd} 1.325n {vddd} 1.375n 0 2.325n 0 2.375n {vddd} 3.325n {vddd} 3.375n 0 4.325n 0 4.375n {vddd} 5.325n {vddd} 5.375n 0 7.325n 0 7.375n {vddd} 9.325n {vddd} 9.375n 0 10.325n 0 10.375n {vddd})
rdb8 dbsrc8 db8 50
vd9 dsrc9 0 pwl(0 0 1.325n 0 1.375n {vddd} 2.325n {vddd} 2.375n 0 3.325n 0 3.375n {vddd} 4.325n {vddd} 4.375n 0 5.325n 0 5.375n {vddd} 7.325n {vddd} 7.375n 0 9.325n 0 9.375n {vddd} 10.325n {vddd} 10.375n 0)
rd9 dsrc9 d9 50
vdb9 dbsrc9 0 pwl(0 {vddd} 1.325n {vddd} 1.375n 0 2.325n 0 2.375n {vddd} 3.325n {vddd} 3.375n 0 4.325n 0 4.375n {vddd} 5.325n {vddd} 5.375n 0 7.325n 0 7.375n {vddd} 9.325n {vddd} 9.375n 0 10.325n 0 10.375n {vddd})
rdb9 dbsrc9 db9 50
vd10 dsrc10 0 pwl(0 0 1.325n 0 1.375n {vddd} 2.325n {vddd} 2.375n 0 3.325n 0 3.375n {vddd} 4.325n {vddd} 4.375n 0 5.325n 0 5.375n {vddd} 7.325n {vddd} 7.375n 0 9.325n 0 9.375n {vddd} 10.325n {vddd} 10.375n 0)
rd10 dsrc10 d10 50
vdb10 dbsrc10 0 pwl(0 {vddd} 1.325n {vddd} 1.375n 0 2.325n 0 2.375n {vddd} 3.325n {vddd} 3.375n 0 4.325n 0 4.375n {vddd} 5.325n {vddd} 5.375n 0 7.325n 0 7.375n {vddd} 9.325n {vddd} 9.375n 0 10.325n 0 10.375n {vddd})
rdb10 dbsrc10 db10 50

* decoder to latch wires
cwd1 d1 0 3f
cwdb1 db1 0 3f
cwd2 d2 0 3f
cwdb2 db2 0 3f
cwd3 d3 0 3f
cwdb3 db3 0 3f
cwd4 d4 0 3f
cwdb4 db4 0 3f
cwd5 d5 0 3f
cwdb5 db5 0 3f
cwd6 d6 0 3f
cwdb6 db6 0 3f
cwd7 d7 0 3f
cwdb7 db7 0 3f
cwd8 d8 0 3f
cwdb8 db8 0 3f
cwd9 d9 0 3f
cwdb9 db9 0 3f
cwd10 d10 0 3f
cwdb10 db10 0 3f

* latches
x1 d1 db1 ck sw1 swb1 vddd 0 piadac_latch
x2 d2 db2 ck sw2 swb2 vddd 0 piadac_latch
x3 d3 db3 ck sw3 swb3 vddd 0 piadac_latch
x4 d4 db4 ck sw4 swb4 vddd 0 piadac_latch
x5 d5 db5 ck sw5 swb5 vddd 0 piadac_latch
x6 d6 db6 ck sw6 swb6 vddd 0 piadac_latch
x7 d7 db7 ck sw7 swb7 vddd 0 piadac_latch
x8 d8 db8 ck sw8 swb8 vddd 0 piadac_latch4
x9 d9 db9 ck sw9 swb9 vddd 0 piadac_latch2
x10 d10 db10 ck sw10 swb10 vddd 0 piadac_latch1

* array bias
ibn vdda vbn 31.75u
xbias vbn vbn 0 0 sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
vbc vbc 0 0.78
voutp outp 0 {vdd-0.2}
voutn outn 0 {vdd-0.2}

* array load, units and switch line wiring per cell
* cell 1, T1, 8 units
xu1_1 sw1 swb1 outp outn vbn vbc 0 piadac_unit
xu1_2 sw1 swb1 outp outn vbn vbc 0 piadac_unit
xu1_3 sw1 swb1 outp outn vbn vbc 0 piadac_unit
xu1_4 sw1 swb1 outp outn vbn vbc 0 piadac_unit
xu1_5 sw1 swb1 outp outn vbn vbc 0 piadac_unit
xu1_6 sw1 swb1 outp outn vbn vbc 0 piadac_unit
xu1_7 sw1 swb1 outp outn vbn vbc 0 piadac_unit
xu1_8 sw1 swb1 outp outn vbn vbc 0 piadac_unit
cwsw1 sw1 0 10f
cwswb1 swb1 0 10f
* cell 2, T2, 8 units
xu2_1 sw2 swb2 outp outn vbn vbc 0 piadac_unit
xu2_2 sw2 swb2 outp outn vbn vbc 0 piadac_unit
xu2_3 sw2 swb2 outp outn vbn vbc 0 piadac_unit
xu2_4 sw2 swb2 outp outn vbn vbc 0 piadac_unit
xu2_5 sw2 swb2 outp outn vbn vbc 0 piadac_unit
xu2_6 sw2 swb2 outp outn vbn vbc 0 piadac_unit
xu2_7 sw2 swb2 outp outn vbn vbc 0 piadac_unit
xu2_8 sw2 swb2 outp outn vbn vbc 0 piadac_unit
cwsw2 sw2 0 10f
cwswb2 swb2 0 10f
* cell 3, T3, 8 units
xu3_1 sw3 swb3 outp outn vbn vbc 0 piadac_unit
xu3_2 sw3 swb3 outp outn vbn vbc 0 piadac_unit
xu3_3 sw3 swb3 outp outn vbn vbc 0 piadac_unit
xu3_4 sw3 swb3 outp outn vbn vbc 0 piadac_unit
xu3_5 sw3 swb3 outp outn vbn vbc 0 piadac_unit
xu3_6 sw3 swb3 outp outn vbn vbc 0 piadac_unit
xu3_7 sw3 swb3 outp outn vbn vbc 0 piadac_unit
xu3_8 sw3 swb3 outp outn vbn vbc 0 piadac_unit
cwsw3 sw3 0 10f
cwswb3 swb3 0 10f
* cell 4, T4, 8 units
xu4_1 sw4 swb4 outp outn vbn vbc 0 piadac_unit
xu4_2 sw4 swb4 outp outn vbn vbc 0 piadac_unit
xu4_3 sw4 swb4 outp outn vbn vbc 0 piadac_unit
xu4_4 sw4 swb4 outp outn vbn vbc 0 piadac_unit
xu4_5 sw4 swb4 outp outn vbn vbc 0 piadac_unit
xu4_6 sw4 swb4 outp outn vbn vbc 0 piadac_unit
xu4_7 sw4 swb4 outp outn vbn vbc 0 piadac_unit
xu4_8 sw4 swb4 outp outn vbn vbc 0 piadac_unit
cwsw4 sw4 0 10f
cwswb4 swb4 0 10f
* cell 5, T5, 8 units
xu5_1 sw5 swb5 outp outn vbn vbc 0 piadac_unit
xu5_2 sw5 swb5 outp outn vbn vbc 0 piadac_unit
xu5_3 sw5 swb5 outp outn vbn vbc 0 piadac_unit
xu5_4 sw5 swb5 outp outn vbn vbc 0 piadac_unit
xu5_5 sw5 swb5 outp outn vbn vbc 0 piadac_unit
xu5_6 sw5 swb5 outp outn vbn vbc 0 piadac_unit
xu5_7 sw5 swb5 outp outn vbn vbc 0 piadac_unit
xu5_8 sw5 swb5 outp outn vbn vbc 0 piadac_unit
cwsw5 sw5 0 10f
cwswb5 swb5 0 10f
* cell 6, T6, 8 units
xu6_1 sw6 swb6 outp outn vbn vbc 0 piadac_unit
xu6_2 sw6 swb6 outp outn vbn vbc 0 piadac_unit
xu6_3 sw6 swb6 outp outn vbn vbc 0 piadac_unit
xu6_4 sw6 swb6 outp outn vbn vbc 0 piadac_unit
xu6_5 sw6 swb6 outp outn vbn vbc 0 piadac_unit
xu6_6 sw6 swb6 outp outn vbn vbc 0 piadac_unit
xu6_7 sw6 swb6 outp outn vbn vbc 0 piadac_unit
xu6_8 sw6 swb6 outp outn vbn vbc 0 piadac_unit
cwsw6 sw6 0 10f
cwswb6 swb6 0 10f
* cell 7, T7, 8 units
xu7_1 sw7 swb7 outp outn vbn vbc 0 piadac_unit
xu7_2 sw7 swb7 outp outn vbn vbc 0 piadac_unit
xu7_3 sw7 swb7 outp outn vbn vbc 0 piadac_unit
xu7_4 sw7 swb7 outp outn vbn vbc 0 piadac_unit
xu7_5 sw7 swb7 outp outn vbn vbc 0 piadac_unit
xu7_6 sw7 swb7 outp outn vbn vbc 0 piadac_unit
xu7_7 sw7 swb7 outp outn vbn vbc 0 piadac_unit
xu7_8 sw7 swb7 outp outn vbn vbc 0 piadac_unit
cwsw7 sw7 0 10f
cwswb7 swb7 0 10f
* cell 8, B2, 4 units
xu8_1 sw8 swb8 outp outn vbn vbc 0 piadac_unit
xu8_2 sw8 swb8 outp outn vbn vbc 0 piadac_unit
xu8_3 sw8 swb8 outp outn vbn vbc 0 piadac_unit
xu8_4 sw8 swb8 outp outn vbn vbc 0 piadac_unit
cwsw8 sw8 0 6f
cwswb8 swb8 0 6f
* cell 9, B1, 2 units
xu9_1 sw9 swb9 outp outn vbn vbc 0 piadac_unit
xu9_2 sw9 swb9 outp outn vbn vbc 0 piadac_unit
cwsw9 sw9 0 4f
cwswb9 swb9 0 4f
* cell 10, B0, 1 unit
xu10_1 sw10 swb10 outp outn vbn vbc 0 piadac_unit
cwsw10 sw10 0 3f
cwswb10 swb10 0 3f

.control
set num_threads=1
save v(vddd) v(ck) vsupd#branch
+ v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10)
+ v(sw1) v(sw2) v(sw3) v(sw4) v(sw5) v(sw6) v(sw7) v(sw8) v(sw9) v(sw10)
+ v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6) v(swb7) v(swb8) v(swb9) v(swb10)
tran 0.5p 11.7n 0 2p

let vd = v(vddd)[0]
let half = 0.5*vd
let tol = 0.1*vd
let failures = 0
let events = 0
let delay_sum = 0
let cross_min = 1e3
let cross_max = -1e3

* delay extremes per edge and group (t: weight 8, b: weights 4, 2, 1)
let rise_t_min = 1e6
let rise_t_max = -1e6
let rise_b_min = 1e6
let rise_b_max = -1e6
let fall_t_min = 1e6
let fall_t_max = -1e6
let fall_b_min = 1e6
let fall_b_max = -1e6
let rise_t_count = 0
let rise_b_count = 0
let fall_t_count = 0
let fall_b_count = 0

let n = 1
while n le 10
  let t_open = n*1e-9 + 0.45e-9
  let t_new = n*1e-9 + 0.55e-9
  let t_old = t_new - 1e-9
  let t_hold = n*1e-9 + 0.25e-9
  let t_hold_end = n*1e-9 + 0.58e-9
  let t_done = n*1e-9 + 1.55e-9

  let t_ck = -1
  meas tran t_ck when v(ck)=$&half rise=1 td=$&t_open > /dev/null
  if t_ck lt 0
    echo "ERROR: no CK rising edge in cycle $&n"
    let failures = failures + 1
    let t_ck = t_new
  end

  foreach c 1 2 3 4 5 6 7 8 9 10
    let d_new = -1e3
    let d_old = -1e3
    let hold_pp = -1e3
    let hold_ppb = -1e3
    let sw_end = -1e3
    meas tran d_new find v(d$c) at=$&t_new > /dev/null
    meas tran d_old find v(d$c) at=$&t_old > /dev/null
    meas tran hold_pp pp v(sw$c) from=$&t_hold to=$&t_hold_end > /dev/null
    meas tran hold_ppb pp v(swb$c) from=$&t_hold to=$&t_hold_end > /dev/null
    meas tran sw_end find v(sw$c) at=$&t_done > /dev/null
    if (d_new lt -1) or (d_old lt -1) or (hold_pp lt -1) or (hold_ppb lt -1) or (sw_end lt -1)
      echo "ERROR: a level or hold measure failed for cell $c in cycle $&n"
      let failures = failures + 1
    end

    * hold: SW and SWB stay put while CK is low and D moves
    if (hold_pp gt tol) or (hold_ppb gt tol)
      echo "ERROR: cell $c does not hold in cycle $&n (SW moves $&hold_pp V, SWB $&hold_ppb V)"
      let failures = failures + 1
    end

    let up = d_new gt half
    let was_up = d_old gt half
    if abs(sw_end - up*vd) gt tol
      echo "ERROR: cell $c has SW at $&sw_end V at the end of cycle $&n"
      let failures = failures + 1
    end

    if up ne was_up
      let t_sw = -1
      let v_cross = -1
      if up
        meas tran t_sw when v(sw$c)=$&half rise=1 td=$&t_open > /dev/null
      else
        meas tran t_sw when v(sw$c)=$&half fall=1 td=$&t_open > /dev/null
      end
      meas tran v_cross find v(sw$c) when v(sw$c)=v(swb$c) cross=1 td=$&t_open > /dev/null
      let delay = (t_sw - t_ck)*1e12
      if (t_sw lt 0) or (v_cross lt 0) or (delay gt 700)
        echo "ERROR: cell $c has no SW edge or SW/SWB crossing in cycle $&n"
        let failures = failures + 1
      else
        let events = events + 1
        let delay_sum = delay_sum + delay
        let pct = 100*v_cross/vd
        let cross_min = 0.5*(cross_min + pct - abs(cross_min - pct))
        let cross_max = 0.5*(cross_max + pct + abs(cross_max - pct))
        if up and ($c le 7)
          let rise_t_min = 0.5*(rise_t_min + delay - abs(rise_t_min - delay))
          let rise_t_max = 0.5*(rise_t_max + delay + abs(rise_t_max - delay))
          let rise_t_count = rise_t_count + 1
        end
        if up and ($c gt 7)
          let rise_b_min = 0.5*(rise_b_min + delay - abs(rise_b_min - delay))
          let rise_b_max = 0.5*(rise_b_max + delay + abs(rise_b_max - delay))
          let rise_b_count = rise_b_count + 1
        end
        if (not up) and ($c le 7)
          let fall_t_min = 0.5*(fall_t_min + delay - abs(fall_t_min - delay))
          let fall_t_max = 0.5*(fall_t_max + delay + abs(fall_t_max - delay))
          let fall_t_count = fall_t_count + 1
        end
        if (not up) and ($c gt 7)
          let fall_b_min = 0.5*(fall_b_min + delay - abs(fall_b_min - delay))
          let fall_b_max = 0.5*(fall_b_max + delay + abs(fall_b_max - delay))
          let fall_b_count = fall_b_count + 1
        end
      end
    end
  end
  let n = n + 1
end

if (rise_t_count eq 0) or (rise_b_count eq 0) or (fall_t_count eq 0) or (fall_b_count eq 0)
  echo "ERROR: some group of cells never switched both ways"
  let failures = failures + 1
end

* skews from the extremes
let rise_hi = 0.5*(rise_t_max + rise_b_max + abs(rise_t_max - rise_b_max))
let rise_lo = 0.5*(rise_t_min + rise_b_min - abs(rise_t_min - rise_b_min))
let fall_hi = 0.5*(fall_t_max + fall_b_max + abs(fall_t_max - fall_b_max))
let fall_lo = 0.5*(fall_t_min + fall_b_min - abs(fall_t_min - fall_b_min))
let rise_spread = rise_hi - rise_lo
let fall_spread = fall_hi - fall_lo
let cell_skew_ps = 0.5*(rise_spread + fall_spread + abs(rise_spread - fall_spread))
let rise_group = 0.5*(abs(rise_t_max - rise_b_min) + abs(rise_b_max - rise_t_min) + abs(abs(rise_t_max - rise_b_min) - abs(rise_b_max - rise_t_min)))
let fall_group = 0.5*(abs(fall_t_max - fall_b_min) + abs(fall_b_max - fall_t_min) + abs(abs(fall_t_max - fall_b_min) - abs(fall_b_max - fall_t_min)))
let group_skew_ps = 0.5*(rise_group + fall_group + abs(rise_group - fall_group))
let crossing_min_pct = cross_min
let crossing_max_pct = cross_max
let ck_to_sw_ps = delay_sum/events

* supply power of the ten latches and their drivers
let i_avg = 1
meas tran i_avg avg vsupd#branch from=1.6n to=11.6n > /dev/null
if i_avg gt 0
  echo "ERROR: supply current measure failed"
  let failures = failures + 1
end
let power_uw = -i_avg*vd*1e6

echo "rise delay, weight 8: $&rise_t_min to $&rise_t_max ps; weights 4 2 1: $&rise_b_min to $&rise_b_max ps"
echo "fall delay, weight 8: $&fall_t_min to $&fall_t_max ps; weights 4 2 1: $&fall_b_min to $&fall_b_max ps"
echo "cell_skew_ps = $&cell_skew_ps"
echo "group_skew_ps = $&group_skew_ps"
echo "crossing_min_pct = $&crossing_min_pct"
echo "crossing_max_pct = $&crossing_max_pct"
echo "ck_to_sw_ps = $&ck_to_sw_ps"
echo "power_uw = $&power_uw"
echo "check_failures = $&failures"
.endc

.end
