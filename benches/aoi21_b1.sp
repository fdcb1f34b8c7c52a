aoi21_1 pin B1 delays with A1 high and A2 low, extracted netlist
* ==============================================================================
* aoi21_b1.sp : rise and fall delay of aoi21_1 from B1
* ==============================================================================

* ------------------------------------------------------------------------------
* Corner
* ------------------------------------------------------------------------------

* tt at 1.80 V and 25 C, or ss at 1.60 V and 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.80
.temp 25

* ------------------------------------------------------------------------------
* Cell and stimulus
* ------------------------------------------------------------------------------

.include build/extracted/emtal_aoi21_1.spice

* 50 ps from 20 % to 80 % is a linear ramp of 50 / 0.6 ps from 0 to 100 %.
.param ramp  = {50p / 0.6}
.param cload = 5f
.param start = 1n
.param hold  = 2n

VGND  vgnd 0 0
VPWR  vpwr 0 {vdd}
VA1   a1   0 {vdd}
VA2   a2   0 0
VB1   b1   0 pwl(0 0  {start} 0  {start + ramp} {vdd}
+                     {start + hold} {vdd}  {start + hold + ramp} 0)
Xdut  a1 a2 b1 vgnd vgnd vpwr vpwr y emtal_aoi21_1
Cload y 0 {cload}

* ------------------------------------------------------------------------------
* Delays at 50 %, output slews from 20 % to 80 %
* ------------------------------------------------------------------------------

.tran 1p {start + 2 * hold} 0 1p
.csparam supply = {vdd}

* Measured in .control, because batch mode reads .meas lines twice and a
* .meas param line fails the second time.
.control
set num_threads = 1
run
let half = supply / 2
let low  = 0.2 * supply
let high = 0.8 * supply

* A failed meas leaves its vector as it was, so each starts at zero and a
* zero ends the run with exit status 1.
let fall_delay = 0
let rise_delay = 0
meas tran fall_delay trig v(b1) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran rise_delay trig v(b1) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran fall_slew  trig v(y)  val=$&high fall=1 targ v(y) val=$&low  fall=1
meas tran rise_slew  trig v(y)  val=$&low  rise=1 targ v(y) val=$&high rise=1
if fall_delay le 0 or rise_delay le 0
  echo "error: a delay was not measured"
  quit 1
end
let ratio = rise_delay / fall_delay
if ratio < 1
  let ratio = fall_delay / rise_delay
end
echo "supply = $&supply"
echo "ratio = $&ratio"
.endc

.end
