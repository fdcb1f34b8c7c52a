th23w2s_1 function and sleep, extracted netlist at tt
* ==============================================================================
* th23w2s_tran.sp : th23w2s_1 through its function and a sleep
* ==============================================================================

* ------------------------------------------------------------------------------
* Corner
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.80
.temp 25

* ------------------------------------------------------------------------------
* Cell and stimulus
* ------------------------------------------------------------------------------

.include build/extracted/emtal_th23w2s_1.spice

* Eleven steps of 2 ns, inputs switching with 50 ps edges at each step start:
*   step   0  1  2  3  4  5  6  7  8  9  10
*   S      1  0  0  0  0  0  0  0  1  0  1
*   A      0  0  1  0  0  0  0  1  1  1  0
*   B      0  0  0  0  1  1  0  1  1  1  0
*   C      0  0  0  0  0  1  1  1  1  1  0
*   Z      0  0  1  0  0  1  0  1  0  1  0
.param step = 2n
.param edge = 50p

VGND vgnd 0 0
VPWR vpwr 0 {vdd}
VS s 0 pwl(0 {vdd}  {1*step} {vdd}  {1*step+edge} 0  {8*step} 0  {8*step+edge} {vdd}
+          {9*step} {vdd}  {9*step+edge} 0  {10*step} 0  {10*step+edge} {vdd})
VA a 0 pwl(0 0  {2*step} 0  {2*step+edge} {vdd}  {3*step} {vdd}  {3*step+edge} 0
+          {7*step} 0  {7*step+edge} {vdd}  {10*step} {vdd}  {10*step+edge} 0)
VB b 0 pwl(0 0  {4*step} 0  {4*step+edge} {vdd}  {6*step} {vdd}  {6*step+edge} 0
+          {7*step} 0  {7*step+edge} {vdd}  {10*step} {vdd}  {10*step+edge} 0)
VC c 0 pwl(0 0  {5*step} 0  {5*step+edge} {vdd}  {10*step} {vdd}  {10*step+edge} 0)
Xdut a b c s vgnd vgnd vpwr vpwr z emtal_th23w2s_1
Cload z 0 5f

* ------------------------------------------------------------------------------
* Level of Z at the end of each step, supply current in the slept step 8
* ------------------------------------------------------------------------------

.tran 2p {11*step} 0 10p
.csparam period = {step}

.control
set num_threads = 1
run
let k = 0
while k < 11
  let t = (k + 0.9) * period
  meas tran zlevel find v(z) at=$&t
  echo "step $&k z = $&zlevel"
  let k = k + 1
end
let t0 = 8.5 * period
let t1 = 8.95 * period
meas tran sleep_current avg i(vpwr) from=$&t0 to=$&t1
echo "sleep_current = $&sleep_current"
.endc

.end
