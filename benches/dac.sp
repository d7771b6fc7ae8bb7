* dac: I_dac at every trim code in both ranges against the unit count ratio
.csparam vdd_level={vdd}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsup vsup 0 {vdd}

* bench current into IREF through its source impedance, and the current that reaches the pin
iref vbench iref 20n
riref iref 0 1g
ciref iref 0 1p
vpin iref iref_pin 0

vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtrimh trimh 0 0
vrange range 0 0

xdac iref_pin trim4 trim3 trim2 trim1 trim0 trimh range vctrlp vctrln vdd 0 bias_dac

* sense: a copy of the pmos diode on its own supply, drain held at VCTRLP by a follower, so it carries I_dac
* and loads VCTRLP with nothing but its gates
esense hold 0 vctrlp 0 1
vsense sense hold 0
xsense1 sense1 vctrlp vsup vsup sg13_lv_pmos w=16u l=1u ng=32
xsense2 sense2 vctrlp sense1 vsup sg13_lv_pmos w=16u l=1u ng=32
xsense3 sense3 vctrlp sense2 vsup sg13_lv_pmos w=16u l=1u ng=32
xsense4 sense4 vctrlp sense3 vsup sg13_lv_pmos w=16u l=1u ng=32
xsense5 sense5 vctrlp sense4 vsup sg13_lv_pmos w=16u l=1u ng=32
xsense6 sense6 vctrlp sense5 vsup sg13_lv_pmos w=16u l=1u ng=32
xsense7 sense7 vctrlp sense6 vsup sg13_lv_pmos w=16u l=1u ng=32
xsense8 sense8 vctrlp sense7 vsup sg13_lv_pmos w=16u l=1u ng=32
xsense9 sense9 vctrlp sense8 vsup sg13_lv_pmos w=16u l=1u ng=32
xsense10 sense10 vctrlp sense9 vsup sg13_lv_pmos w=16u l=1u ng=32
xsense11 sense11 vctrlp sense10 vsup sg13_lv_pmos w=16u l=1u ng=32
xsense12 sense12 vctrlp sense11 vsup sg13_lv_pmos w=16u l=1u ng=32
xsense13 sense13 vctrlp sense12 vsup sg13_lv_pmos w=16u l=1u ng=32
xsense14 sense14 vctrlp sense13 vsup sg13_lv_pmos w=16u l=1u ng=32
xsense15 sense15 vctrlp sense14 vsup sg13_lv_pmos w=16u l=1u ng=32
xsense16 sense vctrlp sense15 vsup sg13_lv_pmos w=16u l=1u ng=32

.control
* unit counts: n0 legs, reference in the slow range, and the code at which I_dac equals IREF
let n0 = 40
let typical = 12
let units = vector(2)
let units[0] = n0 + typical
let units[1] = (n0 + typical)/4

* runs 0 to 31 are the slow codes, 32 to 63 the fast codes, 64 and 65 code 31 with TRIMH in each range
let current = vector(66)
let pin = vector(66)
let iref_v = 0
let ref_v = 0
let vctrlp_v = 0
let vctrln_v = 0
let bias_nw = 0
let run = 0
while run < 66
  let code = run - 32*floor(run/32)
  let fast = floor(run/32)
  let half = 0
  if run > 63
    let code = 31
    let fast = run - 64
    let half = 1
  end
  let level = vdd_level*fast
  alter vrange dc = $&level
  let level = vdd_level*(floor(code/16) - 2*floor(code/32))
  alter vtrim4 dc = $&level
  let level = vdd_level*(floor(code/8) - 2*floor(code/16))
  alter vtrim3 dc = $&level
  let level = vdd_level*(floor(code/4) - 2*floor(code/8))
  alter vtrim2 dc = $&level
  let level = vdd_level*(floor(code/2) - 2*floor(code/4))
  alter vtrim1 dc = $&level
  let level = vdd_level*(code - 2*floor(code/2))
  alter vtrim0 dc = $&level
  let level = vdd_level*half
  alter vtrimh dc = $&level
  op
  let const.current[run] = i(vsense)
  let const.pin[run] = i(vpin)
  if run = typical
    let const.iref_v = v(iref)
    let const.ref_v = v(xdac.ref)
    let const.vctrlp_v = v(vctrlp)
    let const.vctrln_v = v(vctrln)
    let const.bias_nw = -i(vdd)*vdd_level*1e9
  end
  let run = run + 1
end

* deviation from IREF (n0 + code + TRIMH/2) / N_ref, IREF being the current into the pin
let deviation = 0
let run = 0
while run < 66
  let code = run - 32*floor(run/32)
  let fast = floor(run/32)
  let half = 0
  if run > 63
    let code = 31
    let fast = run - 64
    let half = 0.5
  end
  let ideal = pin[run]*(n0 + code + half)/units[fast]
  let deviation = max(deviation, abs(current[run]/ideal - 1))
  let run = run + 1
end

* linearity of each range against its end-point line
let rising = 1
let dnl = 0
let inl = 0
let fast = 0
while fast < 2
  let first = 32*fast
  let lsb = (current[first + 31] - current[first])/31
  let code = 1
  while code < 32
    let step = current[first + code] - current[first + code - 1]
    if step <= 0
      let rising = 0
    end
    let dnl = max(dnl, abs(step/lsb - 1))
    let inl = max(inl, abs((current[first + code] - current[first])/lsb - code))
    let code = code + 1
  end
  let fast = fast + 1
end

let i_code0_na = current[0]*1e9
let i_code31_na = current[31]*1e9
let i_typ_na = current[typical]*1e9
let iref_pin_na = pin[typical]*1e9
let i_typ_over_iref = current[typical]/pin[typical]
let i_typ_over_iref_fast = current[32 + typical]/pin[32 + typical]
let span_ratio = current[64]/current[0]
let span_ratio_fast = current[65]/current[32]
let monotonic = rising
let dnl_max_lsb = dnl
let inl_max_lsb = inl
let dev_max_pct = 100*deviation
print i_code0_na i_code31_na i_typ_na iref_pin_na
print i_typ_over_iref i_typ_over_iref_fast span_ratio span_ratio_fast
print monotonic dnl_max_lsb inl_max_lsb dev_max_pct
setplot const
print iref_v ref_v vctrlp_v vctrln_v bias_nw
.endc

.end
