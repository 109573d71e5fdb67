ARTFUL wake at 1 MHz, power-down, then wake at 0.5 MHz, in one run

.include ../netlist/vref_open.spice
.include vref_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* KLU, about 15% faster than Sparse 1.3, with the same figures in CI (design note on the
* sign-off run time)
.option klu

vdd vdd 0 pwl(0 0 0.2u {vdd})

* The co-simulated logic cannot be restarted by a reset, so both wakes share one transient.
* Each clock is a 1 MHz train of 52 periods in series with a 0.5 MHz train from 52 us, with
* every time in a period doubled: RCK high 200 ns, CLK high from 1.1 us to 2.1 us.
vrck1 rck_n rck_slow pulse({vdd} 0 0 1n 1n 99n 1u 52)
vrck2 rck_slow 0 pulse(0 {-vdd} 52u 1n 1n 199n 2u)
vclk1 clk_n clk_slow pulse({vdd} 0 550n 1n 1n 499n 1u 52)
vclk2 clk_slow 0 pulse(0 {-vdd} 53.1u 1n 1n 999n 2u)
xirck rck rck_n vdd 0 sg13g2_inv_4
xiclk clk clk_n vdd 0 sg13g2_inv_4

* EN rises at 2.3 us, falls at 50.3 us, and rises again 4.6 us into the slow clocks, each
* time after two CLK falls with EN low have reset the logic
ven en_n 0 pwl(0 {vdd} 2.3u {vdd} 2.301u 0 50.3u 0 50.301u {vdd} 56.6u {vdd} 56.601u 0)
xien en en_n vdd 0 sg13g2_inv_1
vload load_n 0 {vdd}
xiload load load_n vdd 0 sg13g2_inv_1
vci ci_n 0 {vdd}
xici ci ci_n vdd 0 sg13g2_inv_1

xlogic en clk cmp load ci ci ci ci ci ci search searchb ready c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b vdd 0 vref_logic

xdut rck clk en search searchb c5 c4 c3 c2 c1 c0 vref cmp
+ da la db lb do lo dt lt dp lp pds vdd 0 vref_open
va da la 0
vb db lb 0
vo do lo 0
vt dt lt 0
vp dp lp 0
vpd vdd pds 0

cload vref 0 1p

.save v(rck) v(en) v(clk) v(search) v(ready) v(vref) i(vb) i(vo) i(vdd) i(vpd)
.save v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(la) v(xdut.xcore.vb)

.control
* as in the wake bench
set xtrtol=7
tran 5n 152u uic
set wr_singlescale
* fifteen digits: two time points of one edge can share their first eleven
set numdgt=15
set wr_vecnames
wrdata clock_rate.dat v(rck) v(en) v(clk) v(search) v(ready) v(vref) i(vb) i(vo) i(vdd) i(vpd) v(la) v(xdut.xcore.vb)

* codes just before EN falls and at the end
meas tran vddv max v(rck)
let half = vddv/2
foreach rate 1mhz 500khz
  if $rate eq 1mhz
    let at = 50.2e-6
  else
    let at = 151.9e-6
  end
  let code = 0
  foreach bit c5 c4 c3 c2 c1 c0
    meas tran level find v($bit) at=$&at
    let code = 2*code + (level gt half)
  end
  echo "code_{$rate} = $&code"
end
.endc
.end
