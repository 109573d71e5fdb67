* ARTFUL clocked split-gate PMOS mirror
.subckt vref_mirror DA DB DO DT DP VDRV REC RECB EVL EVLB VDD VSS BUS PBIAS GO

* branch devices, 20/5 um: moderate inversion at 4 uA, VSG 0.50 V, gds/ID 3.9 to 4.5 %/V at VSD 0.3 to 0.6 V
xma DA ga VDD VDD sg13_lv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xmb DB gb VDD VDD sg13_lv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xmo DO GO VDD VDD sg13_lv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.7u pd=40.7u
* amplifier leg, a quarter of a branch
xmt DT gt VDD VDD sg13_lv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.7u pd=10.7u
* the output stage's source, 1 uA from the amplifier's own bias: a gate on the mirror's bus
* would step up in every recharge and let VDRV sink
xmp DP PBIAS VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* recharge switches, gate to the buffered bus while REC; alike on every gate so their injection
* cancels, and 4 um wide because at ss_cold both halves pass the bus near their threshold
xra ga REC BUS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrap ga RECB BUS VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrb gb REC BUS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrbp gb RECB BUS VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xro GO REC BUS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrop GO RECB BUS VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrt gt REC BUS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrtp gt RECB BUS VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input capacitors, k = 0.15 of about 1 pF on A, B and O
* fixed part 83 fF, switched part 68 fF (32 units on O at code 32), idle part 66 fF (31 units) to VDD
xcfa ga pa cap_cmim w=7.4u l=7.4u
xcsa ga pa cap_cmim w=6.7u l=6.7u
xcia ga VDD cap_cmim w=6.6u l=6.6u
xcfb gb pb cap_cmim w=7.4u l=7.4u
xcsb gb pb cap_cmim w=6.7u l=6.7u
xcib gb VDD cap_cmim w=6.6u l=6.6u
* O: fixed part 135 fF. With the array's 19 fF at code 32 that is the switched 152 fF of A
* and B, plus 1.5 fF that takes out O's own -0.6 % at 27 C
xcfo GO po cap_cmim w=9.42u l=9.42u
* T: a quarter of the capacitance for the same k
xcft gt pt cap_cmim w=4.8u l=4.8u

* plates: VDD during recharge, VDRV during evaluate
xpua pa EVL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtna pa EVL VDRV VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtpa pa EVLB VDRV VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpub pb EVL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtnb pb EVL VDRV VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtpb pb EVLB VDRV VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpuo po EVL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtno po EVL VDRV VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtpo po EVLB VDRV VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xput pt EVL VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtnt pt EVL VDRV VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpt pt EVLB VDRV VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends vref_mirror
