ARTFUL comparator offset by trim search, driven from the core's VO and tap networks
.include ../netlist/vref_core.spice

* KLU, about 15% faster than Sparse 1.3, with the same figures in CI (design note on the
* sign-off run time)
.option klu

* the core in its search configuration, with the mirror branches as current sources
* supply up in 50 ns from all nodes at zero: the operating point of the core fails when cold
vdd vdd 0 pwl(0 0 50n {vdd})
ia vdd la 4u
ib vdd lb 4u
io vdd lo {4u*(1 + trim)}
.param trim = 0
cda la 0 60f
cdb lb 0 60f
cdo lo 0 60f

* SEARCH high and hold open, through kit inverters
vsn search_n 0 0
xis search search_n vdd 0 sg13g2_inv_1
xisb searchb search vdd 0 sg13g2_inv_1
vhn hold_n 0 {vdd}
xih hold hold_n vdd 0 sg13g2_inv_1
xihb holdb hold vdd 0 sg13g2_inv_1
ven enb 0 0
xcore la lb lo ampp vol tapl vref search searchb hold holdb enb vdd 0 vref_core
campp ampp 0 20f

* one strobe at 550 ns, as in the macro
vclk clk_n 0 pulse({vdd} 0 550n 1n 1n 499n 1u)
xiclk clk clk_n vdd 0 sg13g2_inv_4
xcmp vol tapl clk search cmp vdd 0 vref_comp

.control
* binary search on the output branch current for the trip point
let low = -0.04
let high = 0.04
let step = 0
while step < 14
  let mid = (low + high)/2
  alterparam trim = $&mid
  reset
  tran 2n 1.1u uic
  if v(cmp)[length(time)-1] > v(vdd)[length(time)-1]/2
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
meas tran vol_strobe find v(vol) at=540n
meas tran tap_strobe find v(tapl) at=540n
let offset = 1e3*(vol_strobe - tap_strobe)
echo "offset_mv = $&offset"
.endc
.end
