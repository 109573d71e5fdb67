ARTFUL output-branch array, mirror error with the code held in normal use

.include ../netlist/vref_open.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* KLU, about 15% faster than Sparse 1.3, with the same figures in CI (design note on the
* sign-off run time)
.option klu

.param code=32
.param b5={floor(code/32)} b4={floor(code/16) - 2*floor(code/32)} b3={floor(code/8) - 2*floor(code/16)}
.param b2={floor(code/4) - 2*floor(code/8)} b1={floor(code/2) - 2*floor(code/4)} b0={code - 2*floor(code/2)}

vdd vdd 0 pwl(0 0 0.2u {vdd})

* clocks
vrck rck_n 0 pulse({vdd} 0 0 1n 1n 99n 1u)
vclk clk_n 0 pulse({vdd} 0 550n 1n 1n 499n 1u)
xirck rck rck_n vdd 0 sg13g2_inv_4
xiclk clk clk_n vdd 0 sg13g2_inv_4

* EN rises at 2.3 us, SEARCH stays low
ven en_n 0 pwl(0 {vdd} 2.3u {vdd} 2.301u 0)
xien en en_n vdd 0 sg13g2_inv_1
vsearch search_n 0 {vdd}
xisearch search search_n vdd 0 sg13g2_inv_4
xisearchb searchb search vdd 0 sg13g2_inv_4

* code held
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
+ da la db lb do lo dt lt dp lp pds vdd 0 vref_open
va da la 0
vb db lb 0
vo do lo 0
vt dt lt 0
vp dp lp 0
vpd vdd pds 0

cload vref 0 1p

.save v(rck) i(vb) i(vo)

.control
* Branch O is outside the loop, and its gate only shares charge with VDRV at each recharge,
* so it converges over tens of periods. The post step takes no figure from a code whose last
* two periods still disagree.
set wr_singlescale
* fifteen digits: two time points of one edge can share their first eleven
set numdgt=15
set wr_vecnames
foreach code 31 32 0 63
  alterparam code=$code
  reset
  tran 5n 36u uic
  wrdata array_c{$code}.dat v(rck) i(vb) i(vo)
end
.endc
.end
