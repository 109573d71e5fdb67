ARTFUL recharge copy, current step on VDRV late in evaluate at code 32

.include ../netlist/vref_open.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* KLU, about 15% faster than Sparse 1.3, with the same figures in CI (design note on the
* sign-off run time)
.option klu

.param kick=0

vdd vdd 0 pwl(0 0 0.2u {vdd})

* clocks
vrck rck_n 0 pulse({vdd} 0 0 1n 1n 99n 1u)
vclk clk_n 0 pulse({vdd} 0 550n 1n 1n 499n 1u)
xirck rck rck_n vdd 0 sg13g2_inv_4
xiclk clk clk_n vdd 0 sg13g2_inv_4

* EN rises at 2.3 us, normal configuration
ven en_n 0 pwl(0 {vdd} 2.3u {vdd} 2.301u 0)
xien en en_n vdd 0 sg13g2_inv_1
vsearch search_n 0 {vdd}
xisearch search search_n vdd 0 sg13g2_inv_4
xisearchb searchb search vdd 0 sg13g2_inv_4

* code 32
vhigh high_n 0 0
xihigh high high_n vdd 0 sg13g2_inv_4
vlow low_n 0 {vdd}
xilow low low_n vdd 0 sg13g2_inv_4

xdut rck clk en search searchb high low low low low low vref cmp
+ da la db lb do lo dt lt dp lp pds vdd 0 vref_open
va da la 0
vb db lb 0
vo do lo 0
vt dt lt 0
vp dp lp 0
vpd vdd pds 0

* 150 nA into VDRV from the start of late evaluate on, 18.3 us after EN, once the wake has
* settled at every corner. The output stage holds VDRV, so a charge step would be gone by the
* recharge; a current that stays moves VDRV by a few mV. With the 1.1/8 um output device 50 nA
* moved VDRV by only 3.3 mV at ss_cold, less than twice the 1.7 mV that the buffer's turn-on
* puts on VDRV in every recharge of the settled loop, so the settling check refused the run.
ikick 0 kick pwl(0 0 20.6u 0 20.601u {kick})
vkick kick lp 0

cload vref 0 1p

.save v(rck) v(xdut.rec) v(lp) i(vkick)
.save v(xdut.xmir.ga) v(xdut.xmir.gb) v(xdut.go) v(xdut.xmir.gt)

.control
* The run with the step is compared with one without it, so the start's own
* settling cancels.
set wr_singlescale
* fifteen digits: two time points of one edge can share their first eleven
set numdgt=15
set wr_vecnames
tran 1n 21.2u uic
wrdata mirror_base.dat v(rck) v(xdut.rec) v(lp) i(vkick) v(xdut.xmir.ga) v(xdut.xmir.gb) v(xdut.go) v(xdut.xmir.gt)
alterparam kick=150n
reset
tran 1n 21.2u uic
wrdata mirror_kick.dat v(rck) v(xdut.rec) v(lp) i(vkick) v(xdut.xmir.ga) v(xdut.xmir.gb) v(xdut.go) v(xdut.xmir.gt)
.endc
.end
