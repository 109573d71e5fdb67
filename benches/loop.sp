ARTFUL sampled loop, charge step on VDRV in normal and in search

.include ../netlist/vref_open.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* KLU, about 15% faster than Sparse 1.3; the phase margin's mode fit answers to the solver's
* round-off by up to 14 deg (design note on the sign-off run time)
.option klu

.param search=0 kick=0

vdd vdd 0 pwl(0 0 0.2u {vdd})

* clocks
vrck rck_n 0 pulse({vdd} 0 0 1n 1n 99n 1u)
vclk clk_n 0 pulse({vdd} 0 550n 1n 1n 499n 1u)
xirck rck rck_n vdd 0 sg13g2_inv_4
xiclk clk clk_n vdd 0 sg13g2_inv_4

* EN rises at 2.3 us, and SEARCH with it in the search runs
ven en_n 0 pwl(0 {vdd} 2.3u {vdd} 2.301u 0)
xien en en_n vdd 0 sg13g2_inv_1
vsearch search_n 0 pwl(0 {vdd} 2.3u {vdd} 2.301u {vdd*(1-search)})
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

* 10 fC into VDRV late in evaluate, once the core current is within about 1% of final
ikick 0 kick pulse(0 {kick} 20.9u 1n 1n 20n 100u)
vkick kick lp 0

cload vref 0 1p

.save v(rck) v(lp) i(vkick)

.control
* Each run with the step is compared with one without it, so what is left of the
* start's own settling cancels. The runs go on for 21 periods after the step, because
* the slowest mode of the loop (a ring of about 14 periods in the first circuit) only
* shows over that many.
set wr_singlescale
* fifteen digits: two time points of one edge can share their first eleven
set numdgt=15
set wr_vecnames

* normal
tran 5n 42.5u uic
wrdata normal_base.dat v(rck) v(lp) i(vkick)
alterparam kick=0.5u
reset
tran 5n 42.5u uic
wrdata normal_kick.dat v(rck) v(lp) i(vkick)

* search
alterparam search=1
alterparam kick=0
reset
tran 5n 42.5u uic
wrdata search_base.dat v(rck) v(lp) i(vkick)
alterparam kick=0.5u
reset
tran 5n 42.5u uic
wrdata search_kick.dat v(rck) v(lp) i(vkick)
.endc
.end
