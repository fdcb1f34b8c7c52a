th23w2_1 set, held patterns and reset, extracted netlist at tt
* ==============================================================================
* th23w2_tran.sp : th23w2_1 through set, each held pattern and reset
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

.include build/extracted/emtal_th23w2_1.spice

* Fourteen steps of 2 ns, inputs switching with 50 ps edges at each step start.
* Z starts unknown, so step 0 is a NULL that resets it.
*   step   0  1  2  3  4  5  6  7  8  9  10 11 12 13
*   A      0  0  0  0  0  0  1  1  0  1  0  0  0  0
*   B      0  1  1  0  0  0  0  0  0  0  1  0  1  0
*   C      0  0  1  1  0  1  1  0  0  0  0  0  0  0
*   Z      0  0  1  1  0  0  1  1  0  1  1  0  0  0
.param step = 2n
.param edge = 50p

VGND vgnd 0 0
VPWR vpwr 0 {vdd}
VA a 0 pwl(0 0  {6*step} 0  {6*step+edge} {vdd}  {8*step} {vdd}  {8*step+edge} 0
+          {9*step} 0  {9*step+edge} {vdd}  {10*step} {vdd}  {10*step+edge} 0)
VB b 0 pwl(0 0  {1*step} 0  {1*step+edge} {vdd}  {3*step} {vdd}  {3*step+edge} 0
+          {10*step} 0  {10*step+edge} {vdd}  {11*step} {vdd}  {11*step+edge} 0
+          {12*step} 0  {12*step+edge} {vdd}  {13*step} {vdd}  {13*step+edge} 0)
VC c 0 pwl(0 0  {2*step} 0  {2*step+edge} {vdd}  {4*step} {vdd}  {4*step+edge} 0
+          {5*step} 0  {5*step+edge} {vdd}  {7*step} {vdd}  {7*step+edge} 0)
Xdut a b c vgnd vgnd vpwr vpwr z emtal_th23w2_1
Cload z 0 5f

* ------------------------------------------------------------------------------
* Levels of Z and of the internal node X at the end of each step
* ------------------------------------------------------------------------------

.tran 2p {14*step} 0 10p
.csparam period = {step}

.control
set num_threads = 1
run
let k = 0
while k < 14
  let t = (k + 0.9) * period
  meas tran zlevel find v(z) at=$&t
  meas tran xlevel find v(xdut.x) at=$&t
  echo "step $&k z = $&zlevel x = $&xlevel"
  let k = k + 1
end
.endc

.end
