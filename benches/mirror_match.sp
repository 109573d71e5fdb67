ARTFUL split-gate mirror alone, branch A against branch B after one recharge
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* The bus and VDRV sit at one level, so every gate ends at VSG = 0.5 V in evaluate with k = 0.15.
vbus bus 0 {vdd - 0.435}
vdrv vdrv 0 {vdd - 0.435}
vbias pbias 0 {vdd - 0.5}

* drains held alike, VSD 0.5 V
vda da 0 {vdd - 0.5}
vdb db 0 {vdd - 0.5}
vdo do 0 {vdd - 0.5}
vdt dt 0 {vdd - 0.5}
vdp dp 0 {vdd - 0.5}

* recharge until 1.1 us, so the operating point finds the gates on the bus, and evaluate from
* 1.12 us, through kit inverters
vrec rec_n 0 pwl(0 0 1.1u 0 1.101u {vdd})
xirec rec rec_n vdd 0 sg13g2_inv_1
xirecb recb rec vdd 0 sg13g2_inv_1
vevl evl_n 0 pwl(0 {vdd} 1.12u {vdd} 1.121u 0)
xievl evl evl_n vdd 0 sg13g2_inv_1
xievlb evlb evl vdd 0 sg13g2_inv_1

xdut da db do dt dp vdrv rec recb evl evlb vdd 0 bus pbias go vref_mirror

.control
tran 1n 2.5u
meas tran ia avg i(vda) from=2u to=2.5u
meas tran ib avg i(vdb) from=2u to=2.5u
let ratio_pct = 100*(ia/ib - 1)
echo "ratio_pct = $&ratio_pct"
.endc
.end
