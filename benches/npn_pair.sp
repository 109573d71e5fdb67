ARTFUL diode pair, VBE of Q1 against Q2 at equal emitter current

* 2 uA into each diode-connected side, near the core's own diode current
vdd vdd 0 {vdd}
ia vdd va 2u
ib vdd qb 2u
xdut va qb 0 vref_npn

* thermal voltage at the run's temperature
bvt vt 0 v = 8.617333262e-5*(temper + 273.15)

* The reference for the difference is Q2 itself at eight times the current, which puts
* its units at Q1's current density. That difference is the model's own n VT ln 8, so the
* ratio of the two is 1 at every corner, whatever the emission coefficient (1.018) and
* the base current do to a difference taken against VT ln 8 alone.
.control
op
set equal = $curplot
alter ib dc = 16u
op
set dense = $curplot
let va_equal = {$equal}.v(va)
let qb_equal = {$equal}.v(qb)
let thermal = {$equal}.v(vt)
let qb_dense = {$dense}.v(qb)

let dvbe = va_equal - qb_equal
let dvbe_current = qb_dense - qb_equal
let dvbe_mv = 1e3*dvbe
let dvbe_current_mv = 1e3*dvbe_current
let vt_ln8_mv = 1e3*thermal*ln(8)
let dvbe_vt_err_pct = 100*(dvbe/(thermal*ln(8)) - 1)
let dvbe_ratio = dvbe/dvbe_current
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_current_mv = $&dvbe_current_mv"
echo "vt_ln8_mv = $&vt_ln8_mv"
echo "dvbe_vt_err_pct = $&dvbe_vt_err_pct"
echo "dvbe_ratio = $&dvbe_ratio"
.endc
.end
