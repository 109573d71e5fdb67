ARTFUL review R6, VREF against 1 mV of threshold shift on one amplifier input device

.include ../netlist/vref_open.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 pwl(0 0 0.2u {vdd})

* clocks and enable
vrck rck_n 0 pulse({vdd} 0 0 1n 1n 99n 1u)
vclk clk_n 0 pulse({vdd} 0 550n 1n 1n 499n 1u)
xirck rck rck_n vdd 0 sg13g2_inv_4
xiclk clk clk_n vdd 0 sg13g2_inv_4
ven en_n 0 pwl(0 {vdd} 2.3u {vdd} 2.301u 0)
xien en en_n vdd 0 sg13g2_inv_1

* normal configuration, code 32
vsearch search_n 0 {vdd}
xisearch search search_n vdd 0 sg13g2_inv_4
xisearchb searchb search vdd 0 sg13g2_inv_4
vhigh high_n 0 0
xihigh high high_n vdd 0 sg13g2_inv_4
vlow low_n 0 {vdd}
xilow low low_n vdd 0 sg13g2_inv_4

xdut rck clk en search searchb high low low low low low vref cmp
+ da da db db do do dt dt dp dp vdd vdd 0 vref_open

cload vref 0 1p

.save v(rck) v(vref)

.control
set wr_singlescale
* fifteen digits: two time points of one edge can share their first eleven
set numdgt=15
set wr_vecnames

* last full RCK period, and one 4 us earlier to show how far the shift has settled; each
* transient has its own plot, so the first run's averages are kept as variables
tran 5n 36.1u uic
wrdata vref_base.dat v(rck) v(vref)
meas tran base avg v(vref) from=35u to=36u
meas tran base_early avg v(vref) from=31u to=32u
set base = "$&base"
set base_early = "$&base_early"

* The kit's sg13_lv_nmos ties its PSP instance's delvto to 0, so the shift goes onto that
* instance by alter, after the reset that would otherwise undo it. The shift is read back,
* and the run stops if it did not land.
reset
alter @n.xdut.xamp.xn1.nsg13_lv_nmos[delvto] = 1m
let applied = 0
let applied = @n.xdut.xamp.xn1.nsg13_lv_nmos[delvto]
if abs(applied - 1e-3) > 1e-9
  echo "Error: the 1 mV threshold shift did not reach xdut.xamp.xn1"
  quit 1
end
let delvto_mv = 1000*applied
echo "delvto_mv = $&delvto_mv"

tran 5n 36.1u uic
wrdata vref_dvt.dat v(rck) v(vref)
meas tran shifted avg v(vref) from=35u to=36u
meas tran shifted_early avg v(vref) from=31u to=32u

let vref_mv = 1000*$base
let vref_dvt_mv = 1000*shifted
let dvref_mv = vref_dvt_mv - vref_mv
let dvref_31us_mv = 1000*(shifted_early - $base_early)
echo "vref_mv = $&vref_mv"
echo "vref_dvt_mv = $&vref_dvt_mv"
echo "dvref_mv = $&dvref_mv"
echo "dvref_31us_mv = $&dvref_31us_mv"
.endc
.end
