ARTFUL comparator inputs at the strobe and at the end of evaluate, code held in search

.include ../netlist/vref_open.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* KLU, about 15% faster than Sparse 1.3, with the same figures in CI (design note on the
* sign-off run time)
.option klu

.param code=32
.param b5={floor(code/32)} b4={floor(code/16) - 2*floor(code/32)} b3={floor(code/8) - 2*floor(code/16)}
.param b2={floor(code/4) - 2*floor(code/8)} b1={floor(code/2) - 2*floor(code/4)} b0={code - 2*floor(code/2)}

vdd vdd 0 pwl(0 0 0.2u {vdd})

* clocks, and EN and SEARCH rising together
vrck rck_n 0 pulse({vdd} 0 0 1n 1n 99n 1u)
vclk clk_n 0 pulse({vdd} 0 550n 1n 1n 499n 1u)
xirck rck rck_n vdd 0 sg13g2_inv_4
xiclk clk clk_n vdd 0 sg13g2_inv_4
ven en_n 0 pwl(0 {vdd} 2.3u {vdd} 2.301u 0)
xien en en_n vdd 0 sg13g2_inv_1
vsearch search_n 0 pwl(0 {vdd} 2.3u {vdd} 2.301u 0)
xisearch search search_n vdd 0 sg13g2_inv_4
xisearchb searchb search vdd 0 sg13g2_inv_4

* code held, no search logic
vc5 c5_n 0 {vdd*(1 - b5)}
vc4 c4_n 0 {vdd*(1 - b4)}
vc3 c3_n 0 {vdd*(1 - b3)}
vc2 c2_n 0 {vdd*(1 - b2)}
vc1 c1_n 0 {vdd*(1 - b1)}
vc0 c0_n 0 {vdd*(1 - b0)}
xic5 c5 c5_n vdd 0 sg13g2_inv_4
xic4 c4 c4_n vdd 0 sg13g2_inv_4
xic3 c3 c3_n vdd 0 sg13g2_inv_4
xic2 c2 c2_n vdd 0 sg13g2_inv_4
xic1 c1 c1_n vdd 0 sg13g2_inv_4
xic0 c0 c0_n vdd 0 sg13g2_inv_4

xdut rck clk en search searchb c5 c4 c3 c2 c1 c0 vref cmp
+ da da db db do do dt dt dp dp vdd vdd 0 vref_open

cload vref 0 1p

.save v(rck) v(clk) v(xdut.vol) v(xdut.tapl)

.control
set wr_singlescale
* fifteen digits: two time points of one edge can share their first eleven
set numdgt=15
set wr_vecnames
let worst = 0
let settled = 1
foreach code 0 32 63
  alterparam code=$code
  reset
  tran 5n 30.1u uic
  wrdata strobe_c{$code}.dat v(rck) v(clk) v(xdut.vol) v(xdut.tapl)

  * VO - tap 2 ns before CLK rises and 2 ns before the next RCK rise, over the last five
  * periods. A code whose five strobes spread by 0.1 mV or more has not settled, and then
  * no worst difference is printed.
  let dv = v(xdut.vol) - v(xdut.tapl)
  let strobes = vector(5)
  let ends = vector(5)
  let i = 0
  while i < 5
    let at_strobe = 25e-6 + 1e-6*i + 548e-9
    let at_end = 25e-6 + 1e-6*i + 998e-9
    meas tran sample find dv at=$&at_strobe
    let strobes[i] = sample
    meas tran sample find dv at=$&at_end
    let ends[i] = sample
    let i = i + 1
  end
  let strobe_mv = 1000*mean(strobes)
  let end_mv = 1000*mean(ends)
  let diff_mv = strobe_mv - end_mv
  let spread_mv = 1000*(vecmax(strobes) - vecmin(strobes))
  if abs(diff_mv) > worst
    let worst = abs(diff_mv)
  end
  if spread_mv ge 0.1
    let settled = 0
  end
  echo "strobe_c{$code}_mv = $&strobe_mv"
  echo "end_c{$code}_mv = $&end_mv"
  echo "diff_c{$code}_mv = $&diff_mv"
  echo "strobe_spread_c{$code}_mv = $&spread_mv"
end
if settled = 1
  echo "worst_diff_mv = $&worst"
else
  echo "strobe: VO - tap has not settled at every code, so no worst difference is printed"
end
.endc
.end
