ARTFUL start-up from the zero-current state, EN in recharge and in evaluate, slow supply ramp

.include ../netlist/vref_open.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* KLU, about 15% faster than Sparse 1.3, with the same figures in CI (design note on the
* sign-off run time)
.option klu

.param en_time=1.05u ramp=0.2u search_on=0

* every node starts at zero and the supply ramps up with EN low, as in the wake bench
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* clocks: RCK high 0 to 100 ns, CLK high 550 to 1050 ns, through kit inverters
vrck rck_n 0 pulse({vdd} 0 0 1n 1n 99n 1u)
vclk clk_n 0 pulse({vdd} 0 550n 1n 1n 499n 1u)
xirck rck rck_n vdd 0 sg13g2_inv_4
xiclk clk clk_n vdd 0 sg13g2_inv_4

* enable
ven en_n 0 pwl(0 {vdd} {en_time} {vdd} {en_time+1n} 0)
xien en en_n vdd 0 sg13g2_inv_1

* configuration and code 32
vsearch search_n 0 {vdd*(1-search_on)}
xisearch search search_n vdd 0 sg13g2_inv_4
xisearchb searchb search vdd 0 sg13g2_inv_4
vset set_n 0 0
xiset c5 set_n vdd 0 sg13g2_inv_4
vclear clear_n 0 {vdd}
xiclear clear clear_n vdd 0 sg13g2_inv_4

* zero-volt probes between each mirror drain and its load
xdut rck clk en search searchb c5 clear clear clear clear clear vref cmp
+ da la db lb do lo dt lt dp lp pds vdd 0 vref_open
va da la 0
vb db lb 0
vo do lo 0
vt dt lt 0
vp dp lp 0
vpd vdd pds 0

* the next stage's gate
cload vref 0 1p

.save v(rck) v(en) v(vdd) i(vb)

.control
* The loop rings at about 70 kHz after a start, so each case runs long enough for its
* last five periods to show the final current.
set wr_singlescale
* fifteen digits: two time points of one edge can share their first eleven
set numdgt=15
set wr_vecnames

* EN rises in the middle of a recharge
tran 5n 21.2u uic
wrdata startup_recharge.dat v(rck) v(en) i(vb)

* EN rises in mid-evaluate, 50 ns after the late window opens
alterparam en_time=1.6u
reset
tran 5n 21.7u uic
wrdata startup_evaluate.dat v(rck) v(en) i(vb)

* as before, in the search configuration, which leaves the low-current state later
alterparam search_on=1
reset
tran 5n 28.2u uic
wrdata startup_search.dat v(rck) v(en) i(vb)

* supply ramps over 10 us with EN already high
alterparam search_on=0
alterparam en_time=1n
alterparam ramp=10u
reset
tran 5n 28.2u uic
wrdata startup_ramp.dat v(rck) v(vdd) i(vb)

.endc

.end
