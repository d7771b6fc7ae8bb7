delayed copy through a matched line
vin src 0 pwl(0 0 1n 0 2n 2.4 6n 2.4 8n 0)
rs src in 50
t1 in 0 out 0 z0=50 td=1.5n
rl out 0 50
.option gear reltol=1e-4
.tran 0.1n 12n
.control
set wr_singlescale
set wr_vecnames
run
wrdata wrdata_ngspice.txt v(in) v(out)
quit
.endc
.end
