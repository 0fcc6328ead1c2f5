cap_bank block bench: C_f and C_g per range and code at 1 GHz

* supply and static pins, 1 kohm source impedance
vsup vdd 0 {vdd}
vlo lo_in 0 0
vc0 c0_in 0 0
vc1 c1_in 0 0
vc2 c2_in 0 0
vc3 c3_in 0 0
rlo lo_in lo 1k
rc0 c0_in code0 1k
rc1 c1_in code1 1k
rc2 c2_in code2 1k
rc3 c3_in code3 1k

* band 0
rt0 0 ctrim0 1k
rt1 0 ctrim1 1k

* timing nodes at 0.45 V through 1 Mohm, AC through 1 uF
vbias bias 0 0.45
rba bias ta 1meg
rbb bias tb 1meg
vaca xa 0 dc 0 ac 0.5
vacb xb 0 dc 0 ac 0.5 180
cca xa ta 1u
ccb xb tb 1u

xdut ta tb lo code0 code1 code2 code3 ctrim0 ctrim1 vdd 0 cap_bank

.control
echo "range,code,cf_ff,cg_ff,r" > bank_caps.csv
op
let x = v(vdd)
set vdd_value = "$&x"
setplot const
let vddv = $vdd_value
let cd = vector(32)
let cg = vector(32)
let cf = vector(32)
let rr = vector(32)

let row = 0
while row < 32
  let lov = floor(row/16)
  let code = row - 16*lov
  let b3 = floor(code/8)
  let b2 = floor((code - 8*b3)/4)
  let b1 = floor((code - 8*b3 - 4*b2)/2)
  let b0 = code - 8*b3 - 4*b2 - 2*b1
  let x = lov*vddv
  alter vlo dc = $&x
  let x = b0*vddv
  alter vc0 dc = $&x
  let x = b1*vddv
  alter vc1 dc = $&x
  let x = b2*vddv
  alter vc2 dc = $&x
  let x = b3*vddv
  alter vc3 dc = $&x

  * differential drive, +-0.5 V
  alter vacb acphase = 180
  ac lin 1 1e9 1e9
  let x = imag(i(vacb) - i(vaca))/(4*pi*1e9)
  set value = "$&x"
  setplot const
  let cd[row] = $value
  destroy all

  * common-mode drive, 0.5 V on both
  alter vacb acphase = 0
  ac lin 1 1e9 1e9
  let x = -imag(i(vaca) + i(vacb))/(2*pi*1e9)
  set value = "$&x"
  setplot const
  let cg[row] = $value
  destroy all

  let cf[row] = cd[row] - cg[row]/2
  let rr[row] = cf[row]/(cf[row] + cg[row])
  let x = cf[row]*1e15
  let y = cg[row]*1e15
  let z = rr[row]
  if lov > 0
    echo "lo,$&code,$&x,$&y,$&z" >> bank_caps.csv
  else
    echo "hi,$&code,$&x,$&y,$&z" >> bank_caps.csv
  end
  let row = row + 1
end

* figures
let x = cd[0]*1e15
echo "cd_hi_c0_ff = $&x"
let x = cd[8]*1e15
echo "cd_hi_c8_ff = $&x"
let x = cd[15]*1e15
echo "cd_hi_c15_ff = $&x"
let x = cd[16]*1e15
echo "cd_lo_c0_ff = $&x"
let x = cd[24]*1e15
echo "cd_lo_c8_ff = $&x"
let x = cd[31]*1e15
echo "cd_lo_c15_ff = $&x"
let y = cd[15]/cd[0]
echo "ratio_hi = $&y"
let y = cd[31]/cd[16]
echo "ratio_lo = $&y"
let y = vecmin(rr)
echo "r_min = $&y"

let step = 0
let k = 1
while k < 16
  let y = 100*(cd[k]/cd[k - 1] - 1)
  if y > step
    let step = y
  end
  let y = 100*(cd[k + 16]/cd[k + 15] - 1)
  if y > step
    let step = y
  end
  let k = k + 1
end
echo "step_max_pct = $&step"
.endc
.end
