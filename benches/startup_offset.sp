ARTFUL start-up from the zero-current state at -40 C with 3 mV of amplifier offset of either sign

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

* EN in recharge, 3 mV of amplifier offset of either sign on the (+) input device, at -40 C
* from the row's own temperature.
* Below Q1's knee VA - VB is only a few mV, so this is where an offset of the wrong sign
* would hold the core down.
reset
let shift = 3e-3
alter @n.xdut.xamp.xn1.nsg13_lv_nmos[delvto] = $&shift
let applied = @n.xdut.xamp.xn1.nsg13_lv_nmos[delvto]
if abs(applied - shift) > 1e-9
  echo "Error: the threshold shift did not reach xdut.xamp.xn1"
  quit 1
end
tran 5n 28.2u uic
wrdata startup_cold_plus.dat v(rck) v(en) i(vb)

reset
let shift = -3e-3
alter @n.xdut.xamp.xn1.nsg13_lv_nmos[delvto] = $&shift
let applied = @n.xdut.xamp.xn1.nsg13_lv_nmos[delvto]
if abs(applied - shift) > 1e-9
  echo "Error: the threshold shift did not reach xdut.xamp.xn1"
  quit 1
end
tran 5n 28.2u uic
wrdata startup_cold_minus.dat v(rck) v(en) i(vb)
.endc
.end
