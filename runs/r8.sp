ARTFUL review R8, output conductance of mirror branch O with the clocks running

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
+ da la db lb do lo dt lt dp lp pds vdd 0 vref_open

* zero-volt probes, O's drain is forced below
va da la 0
vb db lb 0
vt dt lt 0
vp dp lp 0
vpd vdd pds 0

* O's drain forced in 55 mV steps, each 20 ns into a recharge. LO keeps only R3 and the hold
* switch, so VO and VREF sit near ground. The first level holds through the start and 31 us
* of settling, the others for 8 periods each.
vo do 0 pwl(0 0.5 35.02u 0.5 35.03u 0.555 43.02u 0.555 43.03u 0.61 51.02u 0.61 51.03u 0.665
+ 59.02u 0.665 59.03u 0.72)

cload vref 0 1p

.save v(rck) i(vo) i(vb)

.control
tran 5n 67.1u uic
set wr_singlescale
* fifteen digits: two time points of one edge can share their first eleven
set numdgt=15
set wr_vecnames
wrdata r8.dat v(rck) i(vo) i(vb)

* Each step kicks VDRV through O's gate-drain capacitance, and the whole loop takes about
* four periods to recover, so each level is averaged over its last four.
compose drain values 0.5 0.555 0.61 0.665 0.72
let out = vector(5)
let ref = vector(5)
let k = 0
foreach mv 500 555 610 665 720
  let from = 31e-6 + 8e-6*k
  let to = from + 4e-6
  meas tran iout avg i(vo) from=$&from to=$&to
  meas tran iref avg i(vb) from=$&from to=$&to
  let out[k] = iout
  let ref[k] = iref
  let out_ua = 1e6*iout
  echo "i_{$mv}mv_ua = $&out_ua"
  let k = k + 1
end

* Slopes against V(DO) over the mean current. gds/ID is their negative, since VSD falls as
* DO rises. The fit to O against B's current takes out what is left of the loop's drift.
let centred = drain - mean(drain)
let gds_pct_per_v = -100*mean(centred*out)/mean(centred^2)/mean(out)
let ratio = out/ref
let gds_ratio_pct_per_v = -100*mean(centred*ratio)/mean(centred^2)/mean(ratio)
let ref_drift_pct = 100*(vecmax(ref) - vecmin(ref))/mean(ref)
let mean_ua = 1e6*mean(out)
echo "i_mean_ua = $&mean_ua"
echo "gds_pct_per_v = $&gds_pct_per_v"
echo "gds_ratio_pct_per_v = $&gds_ratio_pct_per_v"
echo "ref_drift_pct = $&ref_drift_pct"

* step by step, between neighbouring levels
let k = 0
foreach pair 500_555 555_610 610_665 665_720
  let local = -100*(out[k+1] - out[k])/0.055/mean(out)
  echo "gds_{$pair}mv_pct_per_v = $&local"
  let k = k + 1
end
.endc
.end
