* run at tt, 1.8 V, 27 C
.param vdd=1.8
.param dvdd=1.8
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vpd pd 0 pwl(0 {dvdd} 59.5n {dvdd} 60.5n 0)
rvalid pd valid 10k
cvalid valid 0 1p
.tran 0.2n 200n

.control
save v(dvdd) v(pd) v(valid)
run
set wr_singlescale
set wr_vecnames
wrdata decisions.txt v(dvdd) v(pd) v(valid)
.endc

.end
