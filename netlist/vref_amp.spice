* ARTFUL error amplifier, output stage and recharge buffer
.subckt vref_amp INP INN VDRV X LT INT SEARCH SEARCHB EN ENB VDD VSS INTB BUS EVL EVLB PBIAS

* bias from the mirror's leg T, about 1 uA
xnd LT LT VSS VSS sg13_lv_nmos w=12u l=4u as=4.08p ad=4.08p ps=24.7u pd=24.7u
* tails, 0.2 uA a side; their gate holds while EVL is low, because T's current dips in the
* recharge and the load's lag would then move x and VDRV
xnta sa tg VSS VSS sg13_lv_nmos w=2.4u l=4u as=0.82p ad=0.82p ps=5.48u pd=5.48u
xntb sb tg VSS VSS sg13_lv_nmos w=2.4u l=4u as=0.82p ad=0.82p ps=5.48u pd=5.48u
xtgn tg EVL LT VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xtgp tg EVLB LT VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xtgz tg ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* sources joined in normal use, so the tails act as one and their mismatch drops out of the
* offset; in search 1 MOhm between them cuts the pair's gm for the string's extra gain
xrs sa sb VSS rppd w=0.5u l=1940u b=0
xdn sa SEARCHB sb VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp sa SEARCH sb VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, weak inversion, 24/4 um each: offset sigma about 0.45 mV from the kit's matching
xn1 d1 INP sa VSS sg13_lv_nmos w=24u l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xn2 d2 INN sb VSS sg13_lv_nmos w=24u l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u

* symmetric load: both pair drains sit on a diode, at one level over supply and temperature.
* 4/4 um keeps VSG near 0.43 V at ss_cold, which leaves the pair about 0.13 V of drain headroom
xp1 d1 d1 VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2 d2 d2 VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp3 n3 d1 VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp4 xo d2 VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.15/30 um: n3 sits 45 to 105 mV under x at the three corners, for a systematic offset near 0.13 mV;
* a larger mirror matches better but its pole slows the integration late in evaluate
xn3 n3 n3 VSS VSS sg13_lv_nmos w=0.15u l=30u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn4 xo n3 VSS VSS sg13_lv_nmos w=0.15u l=30u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Outside late evaluate the diodes are joined and the output sits on n3, at about x's level,
* while x floats on the Miller capacitor. In the recharge VA and VB fall and the pair nearly
* cuts off, and the two output paths' unequal delays would otherwise move x and VDRV.
xjn d1 INTB d2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xjp d1 INT d2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xon X INT xo VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xop X INTB xo VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xrn n3 INTB xo VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xrp n3 INT xo VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* output stage: sinks against leg P and takes the plate charge at each evaluate start. At
* 0.3/8 um its gm of a few uS left VDRV recovering from that charge through late evaluate
* (about 200 ns at ss, 85 C), so the mirror currents were still rising while C_hold tracked.
* 1.1/8 um with leg P near 2 uA recovers before the strobe and puts x near n3 at the corners
xno VDRV X no VSS sg13_lv_nmos w=1.1u l=8u as=0.37p ad=0.37p ps=2.88u pd=2.88u
xnoe no EN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Miller capacitor
xcc VDRV X cap_cmim w=31.6u l=31.6u

* leg P's bias, 0.5 uA through 1.5 MOhm; a fixed current keeps VDRV's local loop out of the
* mirror, whose currents dip in every recharge. The diode is a sixth of leg P's device, so
* leg P carries 1.7 to 2.8 uA over the corners for the output stage's gm
xpe pr ENB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd PBIAS PBIAS pr VDD sg13_lv_pmos w=0.67u l=2u as=0.23p ad=0.23p ps=2.02u pd=2.02u
xpr PBIAS VSS VSS rppd w=0.5u l=2900u b=0
xpz PBIAS EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* recharge buffer bias, 1 uA through 0.9 MOhm, on in late evaluate and while EVL is low
xbe r1 ENB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbl r2 INTB r1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbv r2 EVL r1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbr r2 nb VSS rppd w=0.5u l=1740u b=0
xbd nb nb VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbz nb ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* recharge buffer, unity gain from VDRV onto the gate bus, 8 uA only while EVL is low:
* gm near 100 uS, under 30 ns on the 3 pF of gates at ss_cold
xbt bt nb VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xbs bs EVLB bt VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.5 uA keeper whenever the bias runs: with the tail cut, the pair's source would float up
* and its turn-on would pull VDRV down by about 60 mV through the input device
xbk bs nb VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* inputs in weak inversion for gm near 100 uS; the long load keeps the loop gain near 30
xbi bd VDRV bs VSS sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.7u pd=24.7u
xbf BUS BUS bs VSS sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.7u pd=24.7u
xbm bd bd VDD VDD sg13_lv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xbo BUS bd VDD VDD sg13_lv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
* about 2 fF from EVLB returns the charge that xbi's gate takes from VDRV when the tail turns on
xbc VDRV EVLB cap_cmim w=1.15u l=1.15u

* power-down: VDRV and the bus to VDD, so every mirror gate sits at VDD, and the bias to ground.
* x also goes to VDD, with the output device cut, so that when the start-up pulls VDRV down
* about 0.55 V, the Miller capacitor leaves x near its working level instead of below ground.
* x's pull-up is long: at 0.13 um it leaked 1.6 nA into x at ff_hot, 0.4 mV at the input
xpe4 X EN VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpe2 VDRV EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpe3 BUS EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xne1 LT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xwx X VSS cparasitic c=10f
xwb BUS VSS cparasitic c=20f
.ends vref_amp
