* ARTFUL StrongARM comparator with SR output latch
.subckt vref_comp INP INN CLK CMPEN OUT VDD VSS

* strobe = CLK and CMPEN
xgp1 strobeb CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgp2 strobeb CMPEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgn1 strobeb CLK gmid VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgn2 gmid CMPEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip strobe strobeb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin strobe strobeb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail strobe, two gates of 0.5 um length after the input switches open, so the pair draws no
* channel charge through a switch that is still on
xdp1 strobed strobe VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn1 strobed strobe VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp2 tailon strobed VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn2 tailon strobed VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input switches, open from the strobe to the reset. The pair's gates hold the inputs on their
* own capacitance, and the kickback (about 120 mV at VO) stays off VO and the tap, which
* recover through R3 only and would otherwise still be moving at the end of evaluate.
* Minimum length and 0.5 um width keep their charge injection small
xsp1 INP strobe gp VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn1 INP strobeb gp VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp2 INN strobe gn VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn2 INN strobeb gn VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail, 1/1: the pair integrates near weak inversion, where its gain over the latch's
* threshold is high, so a fifth of the latch's mismatch reaches the input instead of a third.
* A weaker tail leaves the channel charge still flowing late in evaluate
xt tail tailon VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, 16/2: 0.7 mV of delvto sigma a device
xi1 p gp tail VSS sg13_lv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xi2 q gn tail VSS sg13_lv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* cross-coupled latch; INP above INN pulls xa low. The NMOS pair, 8/2, gives about 0.25 mV
* of input offset sigma, the PMOS pair under 0.05 mV
xln1 xa xb p VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xln2 xb xa q VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlp1 xa xb VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp2 xb xa VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset to VDD while the strobe is low
xr1 xa strobe VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr2 xb strobe VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr3 p strobe VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr4 q strobe VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* equal buffers so the latch nodes see the same load whatever state the SR latch holds
xba1 ya xa VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xba2 ya xa VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbb1 yb xb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbb2 yb xb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR latch of two NOR gates, set by ya and reset by yb, holds OUT through the reset phase
xs1 sp1 yb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2 OUT outb sp1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3 OUT yb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4 OUT outb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs5 sp2 ya VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs6 outb OUT sp2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs7 outb ya VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs8 outb OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output wire to the logic
xwo OUT VSS cparasitic c=5f
.ends vref_comp
