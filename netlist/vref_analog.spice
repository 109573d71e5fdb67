* ARTFUL analog top
.include vref_open.spice
.subckt vref_analog RCK CLK EN SEARCH SEARCHB C5 C4 C3 C2 C1 C0 VREF CMP VDD VSS
xo RCK CLK EN SEARCH SEARCHB C5 C4 C3 C2 C1 C0 VREF CMP
+ da da db db do do dt dt dp dp VDD VDD VSS vref_open
.ends vref_analog
