piadac decoder block bench

.include circuits/decoder.spice

.subckt decoder_load_latch D DB CK VDDD VSS
xpass q CK D VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpassb qb CK DB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xkeep q qb VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xkeepb qb q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinvn sw q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinvp sw q VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinvbn swb qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinvbp swb qb VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* switch driver input
csw sw VSS 3f
cswb swb VSS 3f
.ends decoder_load_latch

* supplies, decoder apart from its loads
vdec vddd 0 {vddd}
vlatch vlatch 0 {vddd}

* code sequence: count 0 to 63, then the worst steps, then 0 and 63 alternating
vd5 src5 0 pwl(0 0 32125p 0 32175p {vddd} 64125p {vddd} 64175p 0 65125p 0 65175p {vddd} 
+ 66125p {vddd} 66175p 0 67125p 0 67175p {vddd} 68125p {vddd} 68175p 0 69125p 0 69175p {vddd} 
+ 72125p {vddd} 72175p 0 73125p 0 73175p {vddd} 74125p {vddd} 74175p 0 75125p 0 75175p {vddd} 
+ 76125p {vddd} 76175p 0 77125p 0 77175p {vddd} 79125p {vddd} 79175p 0 81125p 0 81175p {vddd} 
+ 82125p {vddd} 82175p 0 83125p 0 83175p {vddd} 84125p {vddd} 84175p 0 85125p 0 85175p {vddd} 
+ 86125p {vddd} 86175p 0 87125p 0 87175p {vddd} 88125p {vddd} 88175p 0 89125p 0 89175p {vddd} 
+ 90125p {vddd} 90175p 0)
vd4 src4 0 pwl(0 0 16125p 0 16175p {vddd} 32125p {vddd} 32175p 0 48125p 0 48175p {vddd} 
+ 64125p {vddd} 64175p 0 65125p 0 65175p {vddd} 67125p {vddd} 67175p 0 68125p 0 68175p {vddd} 
+ 69125p {vddd} 69175p 0 70125p 0 70175p {vddd} 71125p {vddd} 71175p 0 73125p 0 73175p {vddd} 
+ 75125p {vddd} 75175p 0 78125p 0 78175p {vddd} 80125p {vddd} 80175p 0 81125p 0 81175p {vddd} 
+ 82125p {vddd} 82175p 0 83125p 0 83175p {vddd} 84125p {vddd} 84175p 0 85125p 0 85175p {vddd} 
+ 86125p {vddd} 86175p 0 87125p 0 87175p {vddd} 88125p {vddd} 88175p 0 89125p 0 89175p {vddd} 
+ 90125p {vddd} 90175p 0)
vd3 src3 0 pwl(0 0 8125p 0 8175p {vddd} 16125p {vddd} 16175p 0 24125p 0 24175p {vddd} 32125p {vddd} 
+ 32175p 0 40125p 0 40175p {vddd} 48125p {vddd} 48175p 0 56125p 0 56175p {vddd} 64125p {vddd} 
+ 64175p 0 65125p 0 65175p {vddd} 67125p {vddd} 67175p 0 68125p 0 68175p {vddd} 70125p {vddd} 
+ 70175p 0 71125p 0 71175p {vddd} 73125p {vddd} 73175p 0 78125p 0 78175p {vddd} 80125p {vddd} 
+ 80175p 0 81125p 0 81175p {vddd} 82125p {vddd} 82175p 0 83125p 0 83175p {vddd} 84125p {vddd} 
+ 84175p 0 85125p 0 85175p {vddd} 86125p {vddd} 86175p 0 87125p 0 87175p {vddd} 88125p {vddd} 
+ 88175p 0 89125p 0 89175p {vddd} 90125p {vddd} 90175p 0)
vd2 src2 0 pwl(0 0 4125p 0 4175p {vddd} 8125p {vddd} 8175p 0 12125p 0 12175p {vddd} 16125p {vddd} 
+ 16175p 0 20125p 0 20175p {vddd} 24125p {vddd} 24175p 0 28125p 0 28175p {vddd} 32125p {vddd} 
+ 32175p 0 36125p 0 36175p {vddd} 40125p {vddd} 40175p 0 44125p 0 44175p {vddd} 48125p {vddd} 
+ 48175p 0 52125p 0 52175p {vddd} 56125p {vddd} 56175p 0 60125p 0 60175p {vddd} 64125p {vddd} 
+ 64175p 0 65125p 0 65175p {vddd} 67125p {vddd} 67175p 0 68125p 0 68175p {vddd} 70125p {vddd} 
+ 70175p 0 71125p 0 71175p {vddd} 73125p {vddd} 73175p 0 78125p 0 78175p {vddd} 80125p {vddd} 
+ 80175p 0 81125p 0 81175p {vddd} 82125p {vddd} 82175p 0 83125p 0 83175p {vddd} 84125p {vddd} 
+ 84175p 0 85125p 0 85175p {vddd} 86125p {vddd} 86175p 0 87125p 0 87175p {vddd} 88125p {vddd} 
+ 88175p 0 89125p 0 89175p {vddd} 90125p {vddd} 90175p 0)
vd1 src1 0 pwl(0 0 2125p 0 2175p {vddd} 4125p {vddd} 4175p 0 6125p 0 6175p {vddd} 8125p {vddd} 
+ 8175p 0 10125p 0 10175p {vddd} 12125p {vddd} 12175p 0 14125p 0 14175p {vddd} 16125p {vddd} 
+ 16175p 0 18125p 0 18175p {vddd} 20125p {vddd} 20175p 0 22125p 0 22175p {vddd} 24125p {vddd} 
+ 24175p 0 26125p 0 26175p {vddd} 28125p {vddd} 28175p 0 30125p 0 30175p {vddd} 32125p {vddd} 
+ 32175p 0 34125p 0 34175p {vddd} 36125p {vddd} 36175p 0 38125p 0 38175p {vddd} 40125p {vddd} 
+ 40175p 0 42125p 0 42175p {vddd} 44125p {vddd} 44175p 0 46125p 0 46175p {vddd} 48125p {vddd} 
+ 48175p 0 50125p 0 50175p {vddd} 52125p {vddd} 52175p 0 54125p 0 54175p {vddd} 56125p {vddd} 
+ 56175p 0 58125p 0 58175p {vddd} 60125p {vddd} 60175p 0 62125p 0 62175p {vddd} 64125p {vddd} 
+ 64175p 0 65125p 0 65175p {vddd} 67125p {vddd} 67175p 0 68125p 0 68175p {vddd} 70125p {vddd} 
+ 70175p 0 71125p 0 71175p {vddd} 73125p {vddd} 73175p 0 78125p 0 78175p {vddd} 80125p {vddd} 
+ 80175p 0 81125p 0 81175p {vddd} 82125p {vddd} 82175p 0 83125p 0 83175p {vddd} 84125p {vddd} 
+ 84175p 0 85125p 0 85175p {vddd} 86125p {vddd} 86175p 0 87125p 0 87175p {vddd} 88125p {vddd} 
+ 88175p 0 89125p 0 89175p {vddd} 90125p {vddd} 90175p 0)
vd0 src0 0 pwl(0 0 1125p 0 1175p {vddd} 2125p {vddd} 2175p 0 3125p 0 3175p {vddd} 4125p {vddd} 
+ 4175p 0 5125p 0 5175p {vddd} 6125p {vddd} 6175p 0 7125p 0 7175p {vddd} 8125p {vddd} 8175p 0 
+ 9125p 0 9175p {vddd} 10125p {vddd} 10175p 0 11125p 0 11175p {vddd} 12125p {vddd} 12175p 0 13125p 0 
+ 13175p {vddd} 14125p {vddd} 14175p 0 15125p 0 15175p {vddd} 16125p {vddd} 16175p 0 17125p 0 
+ 17175p {vddd} 18125p {vddd} 18175p 0 19125p 0 19175p {vddd} 20125p {vddd} 20175p 0 21125p 0 
+ 21175p {vddd} 22125p {vddd} 22175p 0 23125p 0 23175p {vddd} 24125p {vddd} 24175p 0 25125p 0 
+ 25175p {vddd} 26125p {vddd} 26175p 0 27125p 0 27175p {vddd} 28125p {vddd} 28175p 0 29125p 0 
+ 29175p {vddd} 30125p {vddd} 30175p 0 31125p 0 31175p {vddd} 32125p {vddd} 32175p 0 33125p 0 
+ 33175p {vddd} 34125p {vddd} 34175p 0 35125p 0 35175p {vddd} 36125p {vddd} 36175p 0 37125p 0 
+ 37175p {vddd} 38125p {vddd} 38175p 0 39125p 0 39175p {vddd} 40125p {vddd} 40175p 0 41125p 0 
+ 41175p {vddd} 42125p {vddd} 42175p 0 43125p 0 43175p {vddd} 44125p {vddd} 44175p 0 45125p 0 
+ 45175p {vddd} 46125p {vddd} 46175p 0 47125p 0 47175p {vddd} 48125p {vddd} 48175p 0 49125p 0 
+ 49175p {vddd} 50125p {vddd} 50175p 0 51125p 0 51175p {vddd} 52125p {vddd} 52175p 0 53125p 0 
+ 53175p {vddd} 54125p {vddd} 54175p 0 55125p 0 55175p {vddd} 56125p {vddd} 56175p 0 57125p 0 
+ 57175p {vddd} 58125p {vddd} 58175p 0 59125p 0 59175p {vddd} 60125p {vddd} 60175p 0 61125p 0 
+ 61175p {vddd} 62125p {vddd} 62175p 0 63125p 0 63175p {vddd} 64125p {vddd} 64175p 0 65125p 0 
+ 65175p {vddd} 67125p {vddd} 67175p 0 68125p 0 68175p {vddd} 70125p {vddd} 70175p 0 71125p 0 
+ 71175p {vddd} 73125p {vddd} 73175p 0 78125p 0 78175p {vddd} 80125p {vddd} 80175p 0 81125p 0 
+ 81175p {vddd} 82125p {vddd} 82175p 0 83125p 0 83175p {vddd} 84125p {vddd} 84175p 0 85125p 0 
+ 85175p {vddd} 86125p {vddd} 86175p 0 87125p 0 87175p {vddd} 88125p {vddd} 88175p 0 89125p 0 
+ 89175p {vddd} 90125p {vddd} 90175p 0)
rd5 src5 p5 50
rd4 src4 p4 50
rd3 src3 p3 50
rd2 src2 p2 50
rd1 src1 p1 50
rd0 src0 p0 50

* latch clock as in the dac: low from 90 ps to 590 ps after each virtual clock edge
vck cksrc 0 pulse({vddd} 0 65p 50p 50p 450p 1n)
rck cksrc ck 50

xdut p5 p4 p3 p2 p1 p0 o1 ob1 o2 ob2 o3 ob3 o4 ob4 o5 ob5 o6 ob6 o7 ob7 o8 ob8 o9 ob9 o10 ob10 vddd 0 piadac_decoder

xl1 o1 ob1 ck vlatch 0 decoder_load_latch
xl2 o2 ob2 ck vlatch 0 decoder_load_latch
xl3 o3 ob3 ck vlatch 0 decoder_load_latch
xl4 o4 ob4 ck vlatch 0 decoder_load_latch
xl5 o5 ob5 ck vlatch 0 decoder_load_latch
xl6 o6 ob6 ck vlatch 0 decoder_load_latch
xl7 o7 ob7 ck vlatch 0 decoder_load_latch
xl8 o8 ob8 ck vlatch 0 decoder_load_latch
xl9 o9 ob9 ck vlatch 0 decoder_load_latch
xl10 o10 ob10 ck vlatch 0 decoder_load_latch

.control
set num_threads=1
save vddd p5 p4 p3 p2 p1 p0 o1 ob1 o2 ob2 o3 ob3 o4 ob4 o5 ob5 o6 ob6 o7 ob7 o8 ob8 o9 ob9 o10 ob10 vdec#branch
compose codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 0 63 31 32 31 47 48 47 15 48 16 32 0 32 63 31 0 63 0 63 0 63 0 63 0 63 0
let ncodes = length(codes)
let tstop = ncodes*1n + 100p
tran 5p $&tstop

let supply = v(vddd)[0]
let half = 0.5*supply
let high = 0.9*supply
let low = 0.1*supply

* cell weights, T1 to T7 then B2, B1, B0
compose weight values 8 8 8 8 8 8 8 4 2 1
let bits = 0*vector(6)
let last = 0*vector(6)
let expect = 0*vector(10)
let before = 0*vector(10)
let errors = 0
let fastest = 1
let slowest = 0

let i = 0
while i < ncodes
  let code = codes[i]
  let k = 0
  let scale = 1
  while k < 6
    let bits[k] = floor(code/scale) % 2
    let scale = 2*scale
    let k = k + 1
  end

  * decoder map
  let expect[0] = bits[5]*bits[4]
  let expect[1] = bits[5]
  let expect[2] = bits[5] + bits[4] - bits[5]*bits[4]
  let expect[3] = bits[3]
  let expect[4] = expect[0]
  let expect[5] = expect[1]
  let expect[6] = expect[2]
  let expect[7] = bits[2]
  let expect[8] = bits[1]
  let expect[9] = bits[0]
  let total = 0
  let k = 0
  while k < 10
    let total = total + weight[k]*expect[k]
    let k = k + 1
  end
  if total <> code
    echo "decoder bench error: the map gives the wrong weight for code $&code"
    quit 1
  end

  let launch = i*1n + 150p
  let start = launch - 50p
  let sample = launch + 900p
  let units = 0
  let j = 0
  while j < 10
    let cell = j + 1
    set cell = "$&cell"

    * levels with the latches transparent, before the next launch
    let level = -100
    meas tran level find v(o$cell) at=$&sample > /dev/null
    let levelb = -100
    meas tran levelb find v(ob$cell) at=$&sample > /dev/null
    if (level < -10) | (levelb < -10)
      echo "decoder bench error: no level of cell $cell at code $&code"
      quit 1
    end
    if expect[j] > 0.5
      if level < high
        let errors = errors + 1
        echo "code $&code: cell $cell true output low"
      end
      if levelb > low
        let errors = errors + 1
        echo "code $&code: cell $cell complement output high"
      end
    else
      if level > low
        let errors = errors + 1
        echo "code $&code: cell $cell true output high"
      end
      if levelb < high
        let errors = errors + 1
        echo "code $&code: cell $cell complement output low"
      end
    end
    if level > half
      let units = units + weight[j]
    end

    * data path from the pin that moved to both latch inputs
    if (i > 0) & (expect[j] <> before[j])
      set pin = 5
      if (j = 0) | (j = 2) | (j = 4) | (j = 6)
        if bits[5] = last[5]
          set pin = 4
        end
      end
      if j = 3
        set pin = 3
      end
      if j = 7
        set pin = 2
      end
      if j = 8
        set pin = 1
      end
      if j = 9
        set pin = 0
      end
      let tpin = -1
      meas tran tpin when v(p$pin)=$&half td=$&start cross=1 > /dev/null
      let ttrue = -1
      meas tran ttrue when v(o$cell)=$&half td=$&start cross=1 > /dev/null
      let tcomp = -1
      meas tran tcomp when v(ob$cell)=$&half td=$&start cross=1 > /dev/null
      if (tpin < 0) | (ttrue < 0) | (tcomp < 0)
        echo "decoder bench error: no crossing of pin $pin or cell $cell after code $&code"
        quit 1
      end
      if (ttrue > sample) | (tcomp > sample)
        echo "decoder bench error: cell $cell settles after the sample at code $&code"
        quit 1
      end
      let dtrue = ttrue - tpin
      let dcomp = tcomp - tpin
      if dtrue < fastest
        let fastest = dtrue
      end
      if dcomp < fastest
        let fastest = dcomp
      end
      if dtrue > slowest
        let slowest = dtrue
      end
      if dcomp > slowest
        let slowest = dcomp
      end
      let dtrue = 1e12*dtrue
      let dcomp = 1e12*dcomp
      set edge = falls
      if expect[j] > 0.5
        set edge = rises
      end
      echo "path to code $&code cell $cell pin $pin true $edge $&dtrue ps complement $&dcomp ps"
    end
    let j = j + 1
  end
  if units <> code
    let errors = errors + 1
    echo "code $&code: outputs weigh $&units units"
  end
  let before = expect
  let last = bits
  let i = i + 1
end

* all six bits toggling every nanosecond in the last eight codes
let window = (ncodes - 8)*1n
let idecoder = 0
meas tran idecoder avg i(vdec) from=$&window to=$&tstop > /dev/null
if idecoder = 0
  echo "decoder bench error: no supply current"
  quit 1
end

let data_path_min_ps = 1e12*fastest
let data_path_max_ps = 1e12*slowest
let decoder_skew_ps = data_path_max_ps - data_path_min_ps
let decoder_power_uw = -1e6*idecoder*supply
echo "decoder_errors = $&errors"
echo "data_path_min_ps = $&data_path_min_ps"
echo "data_path_max_ps = $&data_path_max_ps"
echo "decoder_skew_ps = $&decoder_skew_ps"
echo "decoder_power_uw = $&decoder_power_uw"
.endc

.end
