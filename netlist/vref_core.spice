* ARTFUL Banba core: diode pair, resistor string and the switches around them
.subckt vref_core VA LB VO AMPP VOL TAPL VREF SEARCH SEARCHB HOLD HOLDB ENB VDD VSS
xq VA qb VSS vref_npn
xr VA VB qb VO TOP TAP VOL TAPL VSS vref_res
xh VB TOP VO LB AMPP VOL TAPL VREF SEARCH SEARCHB HOLD HOLDB ENB VDD VSS vref_hold
.ends vref_core
