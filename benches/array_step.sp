ARTFUL output-branch array, charge coupled from VDRV onto the gate at held codes

* Evaluate phase with the reset switch off: set bits' plates follow VDRV, clear bits' stay at
* VDD. The gate is held by vg, so its AC current gives the VDRV-to-gate capacitance of the code.
.param code=31
.param b5={floor(code/32)} b4={floor(code/16) - 2*floor(code/32)} b3={floor(code/8) - 2*floor(code/16)}
.param b2={floor(code/4) - 2*floor(code/8)} b1={floor(code/2) - 2*floor(code/4)} b0={code - 2*floor(code/2)}

vdd vdd 0 {vdd}
vevl evl 0 {vdd}
vrecb recb 0 {vdd}
vc5 c5 0 {vdd*b5}
vc4 c4 0 {vdd*b4}
vc3 c3 0 {vdd*b3}
vc2 c2 0 {vdd*b2}
vc1 c1 0 {vdd*b1}
vc0 c0 0 {vdd*b0}
vdrv vdrv 0 dc 0.7 ac 1
vg g 0 0.45

xdut g vdrv recb evl c5 c4 c3 c2 c1 c0 vdd 0 vref_array

.control
* capacitance in fF from the imaginary part of vg's current at 1 MHz
foreach code 31 32 63
  alterparam code=$code
  reset
  ac lin 1 1meg 1meg
  let c = abs(imag(i(vg))) / (2*pi*1e6) * 1e15
  set c_{$code} = "$&c"
end
let c_31 = $c_31
let c_32 = $c_32
let c_63 = $c_63
let lsb_ff = c_63 / 63
let step_ff = c_32 - c_31
let dnl = step_ff / lsb_ff - 1
echo "coupling_c63_ff = $&c_63"
echo "lsb_ff = $&lsb_ff"
echo "step_ff = $&step_ff"
echo "dnl_lsb = $&dnl"
.endc
.end
