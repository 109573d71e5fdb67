ARTFUL error amplifier offset, in late evaluate with the core's VA and VB on its inputs
.include ../netlist/vref_core.spice

* KLU, about 15% faster than Sparse 1.3, with the same figures in CI (design note on the
* sign-off run time)
.option klu

.param search=0

* supply up in 50 ns from all nodes at zero: the operating point fails in some samples at ss_cold
vdd vdd 0 pwl(0 0 50n {vdd})

* amplifier held in late evaluate, through kit inverters
vhigh high_n 0 0
xihigh high high_n vdd 0 sg13g2_inv_1
vlow low_n 0 {vdd}
xilow low low_n vdd 0 sg13g2_inv_1
vsearch search_n 0 {vdd*(1-search)}
xisearch search search_n vdd 0 sg13g2_inv_1
xisearchb searchb search vdd 0 sg13g2_inv_1

* mirror branches and leg T as sources. A tenth of branch B has its gate on VDRV, so the loop
* through the core holds VA - VB at the amplifier's offset, slowly enough to stay clear of the
* amplifier's inner poles.
ia vdd la 4u
ib vdd lb 3.6u
xmb lb vdrv vdd vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
io vdd lo 4u
it vdd lt 1u

* leg P and the gate bus
xmp vdrv pbias vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cbus bus vdd 3p

xcore la lb lo ampp vol tapl vref search searchb low high low vdd 0 vref_core
xamp ampp la vdrv x lt high search searchb high low vdd 0 low bus high low pbias vref_amp

.control
tran 20n 40u uic
let difference = v(la) - v(ampp)
meas tran early avg difference from=36u to=38u
meas tran late avg difference from=38u to=40u
* print nothing while the loop still moves
if abs(late - early) < 10u
  let offset_mv = 1e3*late
  echo "offset_mv = $&offset_mv"
end
.endc
.end
