* dac: bias current at every trim code, slow range, typical bench current
.include benches/typical_code.inc
.csparam vdd_level={vdd}
.csparam typical_code={code_slow}

vdd vdd 0 {vdd}

* bench current drawn from IREF through its source impedance
iref iref 0 20n
riref iref 0 1g
ciref iref 0 1p

vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtrimh trimh 0 0
vrange range 0 0

xdac iref trim4 trim3 trim2 trim1 trim0 trimh range vctrlp vctrln vdd 0 bias_dac

* sense device, a copy of the nmos diode with its drain held at the diode's voltage by a follower,
* so it carries I_dac exactly and loads VCTRLN with nothing but its own gate
esense sense_drive 0 vctrln 0 1
vsense sense_drive sense 0
xsense sense vctrln 0 0 sg13_lv_nmos w=2u l=1u ng=4

.control
* runs 0 to 31 are the codes with TRIMH low, 32 is code 31 with TRIMH high, 33 the typical code
let current = vector(34)
let run = 0
while run < 34
  let code = run
  let half = 0
  if run = 32
    let code = 31
    let half = 1
  end
  if run = 33
    let code = typical_code
    let half = 1
  end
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
  let run = run + 1
end

* linearity over the 32 codes, end-point line
let lsb = (current[31] - current[0])/31
let dnl = 0
let inl = 0
let rising = 1
let code = 1
while code < 32
  let step = current[code] - current[code - 1]
  if step <= 0
    let rising = 0
  end
  let dnl = max(dnl, abs(step/lsb - 1))
  let inl = max(inl, abs((current[code] - current[0])/lsb - code))
  let code = code + 1
end

let i_code0_na = current[0]*1e9
let i_code31_na = current[31]*1e9
let i_code31h_na = current[32]*1e9
let i_typ_na = current[33]*1e9
let span_ratio = current[32]/current[0]
let monotonic = rising
let dnl_max_lsb = dnl
let inl_max_lsb = inl
let i_typ_over_iref = current[33]/20e-9
let lsb_na = lsb*1e9
print i_code0_na i_code31_na i_code31h_na i_typ_na lsb_na
print span_ratio monotonic dnl_max_lsb inl_max_lsb i_typ_over_iref
.endc

.end
