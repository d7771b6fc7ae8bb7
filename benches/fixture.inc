* the line under test, its bench current, drivers and load

* the buffers and the load run from vbench, so that vdd carries the line alone
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* bench current into IREF through its source impedance
iref vbench iref 20n
riref iref 0 1g
ciref iref 0 1p

* trim code and range as static levels from the deck's parameters
vtrim4 trim4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 trim3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_src 0 {vdd*(code-2*floor(code/2))}
vtrimh trimh_src 0 {vdd*trimh}
vrange range_src 0 {vdd*rng}

* every digital input through a kit buffer
xbin in in_src vbench 0 sg13g2_buf_1
xbsel3 sel3 sel3_src vbench 0 sg13g2_buf_1
xbsel2 sel2 sel2_src vbench 0 sg13g2_buf_1
xbsel1 sel1 sel1_src vbench 0 sg13g2_buf_1
xbsel0 sel0 sel0_src vbench 0 sg13g2_buf_1
xbtrim4 trim4 trim4_src vbench 0 sg13g2_buf_1
xbtrim3 trim3 trim3_src vbench 0 sg13g2_buf_1
xbtrim2 trim2 trim2_src vbench 0 sg13g2_buf_1
xbtrim1 trim1 trim1_src vbench 0 sg13g2_buf_1
xbtrim0 trim0 trim0_src vbench 0 sg13g2_buf_1
xbtrimh trimh trimh_src vbench 0 sg13g2_buf_1
xbrange range range_src vbench 0 sg13g2_buf_1


xdut in out sel3 sel2 sel1 sel0 trim4 trim3 trim2 trim1 trim0 trimh range iref vdd 0 gyre_ladder

* load: the next stage's buffer and its wiring
xload out_load out vbench 0 sg13g2_buf_2
cload out 0 10f
