* bias: P/N current ratio of c20 starver copies with their drains at half supply, supply 1.08 to 1.32 V
.param supply=1.2

vdd vdd 0 {supply}
vbench vbench 0 {supply}
vsup vsup 0 {supply}

* bench current into IREF through its source impedance
iref vbench iref 20n
riref iref 0 1g
ciref iref 0 1p

* slow range, code 12, at which I_dac equals IREF
vtrim4 trim4 0 0
vtrim3 trim3 0 {supply}
vtrim2 trim2 0 {supply}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtrimh trimh 0 0
vrange range 0 0

xdac iref trim4 trim3 trim2 trim1 trim0 trimh range vctrlp vctrln vdd 0 bias_dac

* c20 starver fingers on their own supply, drains held at half supply as at the middle of an edge
ehalf half 0 vsup 0 0.5
vn half nd 0
xn nd vctrln 0 0 sg13_lv_nmos w=0.60u l=3.33u ng=4
vp pd half 0
xp pd vctrlp vsup vsup sg13_lv_pmos w=0.60u l=3.33u ng=4

* I_dac from a copy of the pmos diode whose drain is held at VCTRLP
esense hold 0 vctrlp 0 1
vsense sense hold 0
xsense1 sense1 vctrlp vsup vsup sg13_lv_pmos w=3.90u l=3.33u ng=26
xsense2 sense2 vctrlp sense1 vsup sg13_lv_pmos w=3.90u l=3.33u ng=26
xsense3 sense3 vctrlp sense2 vsup sg13_lv_pmos w=3.90u l=3.33u ng=26
xsense4 sense4 vctrlp sense3 vsup sg13_lv_pmos w=3.90u l=3.33u ng=26
xsense5 sense5 vctrlp sense4 vsup sg13_lv_pmos w=3.90u l=3.33u ng=26
xsense6 sense6 vctrlp sense5 vsup sg13_lv_pmos w=3.90u l=3.33u ng=26
xsense7 sense7 vctrlp sense6 vsup sg13_lv_pmos w=3.90u l=3.33u ng=26
xsense8 sense8 vctrlp sense7 vsup sg13_lv_pmos w=3.90u l=3.33u ng=26
xsense9 sense9 vctrlp sense8 vsup sg13_lv_pmos w=3.90u l=3.33u ng=26
xsense10 sense10 vctrlp sense9 vsup sg13_lv_pmos w=3.90u l=3.33u ng=26
xsense11 sense11 vctrlp sense10 vsup sg13_lv_pmos w=3.90u l=3.33u ng=26
xsense12 sense12 vctrlp sense11 vsup sg13_lv_pmos w=3.90u l=3.33u ng=26
xsense13 sense13 vctrlp sense12 vsup sg13_lv_pmos w=3.90u l=3.33u ng=26
xsense14 sense14 vctrlp sense13 vsup sg13_lv_pmos w=3.90u l=3.33u ng=26
xsense15 sense15 vctrlp sense14 vsup sg13_lv_pmos w=3.90u l=3.33u ng=26
xsense16 sense vctrlp sense15 vsup sg13_lv_pmos w=3.90u l=3.33u ng=26

.control
* the diodes are sized for a ratio of exactly 1 at tt 1.2 V, so 1 is the reference at every corner
let supplies = vector(5)
let ratios = vector(5)
let supplies[0] = 1.08
let supplies[1] = 1.14
let supplies[2] = 1.2
let supplies[3] = 1.26
let supplies[4] = 1.32
let n_over_idac = 0
let p_over_idac = 0

let step = 0
while step < 5
  let level = supplies[step]
  alterparam supply = $&level
  reset
  op
  let const.ratios[step] = i(vp)/i(vn)
  if step = 2
    let const.n_over_idac = i(vn)/i(vsense)
    let const.p_over_idac = i(vp)/i(vsense)
  end
  let step = step + 1
end

setplot const
let pn_ratio_min = vecmin(ratios)
let pn_ratio_max = vecmax(ratios)
let pn_ratio_nominal = ratios[2]
let pn_ratio_dev_pct = 100*max(abs(pn_ratio_max - 1), abs(pn_ratio_min - 1))
let pn_supply_dev_pct = 100*max(abs(pn_ratio_max/pn_ratio_nominal - 1), abs(pn_ratio_min/pn_ratio_nominal - 1))
print pn_ratio_min pn_ratio_max pn_ratio_nominal pn_ratio_dev_pct pn_supply_dev_pct
print n_over_idac p_over_idac
.endc

.end
