chelvo_sc__a21oi_1 at tt_025C_1v80, slew 0.0531329 ns, load 12.1644 fF
* ======================================================================
* a21oi_1_point.sp   Hand check of one a21oi_1 grid point
* ======================================================================
* benches/point.py replaces @PDK_ROOT@ and @NETLIST@ before the run, because ngspice cannot read environment variables in .include.

* ----------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------

.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice
.temp 25

* ----------------------------------------------------------------------
* Grid point
* ----------------------------------------------------------------------

* The table's slew index is the 20 % to 80 % time of a straight ramp, so
* the full ramp is that time over 0.6.
.param supply = 1.8
.param slew   = 0.0531329n
.param ramp   = {slew / 0.6}
.param load   = 12.1644f
.param edge   = 0.2n

* Input levels before and after the edge, set by alterparam for each run
.param a1_from = 0    a1_to = 0
.param a2_from = 0    a2_to = 0
.param b1_from = 1.8  b1_to = 0

* ----------------------------------------------------------------------
* Cell under test
* ----------------------------------------------------------------------

.include @NETLIST@
xcell a1 a2 b1 vgnd vnb vpb vpwr y chelvo_sc__a21oi_1
cload y 0 {load}

* Supplies
vgnd vgnd 0 0
vnb  vnb  0 0
vpb  vpb  0 {supply}
vpwr vpwr 0 {supply}

* Inputs
va1 a1 0 pulse({a1_from} {a1_to} {edge} {ramp} {ramp} 1 2)
va2 a2 0 pulse({a2_from} {a2_to} {edge} {ramp} {ramp} 1 2)
vb1 b1 0 pulse({b1_from} {b1_to} {edge} {ramp} {ramp} 1 2)

.option noinit klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.option gmin=1e-18

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

* Every run is its own transient, so it starts from the operating point
* of the state before its edge. Delays are 50 % to 50 %, slews 20 % to
* 80 % of the 1.8 V supply, and each output has 6 ns to settle.
.control

* B1 falls with A1 A2 = 00
tran 1p 6n 0 5p
meas tran b1_delay_00 trig v(b1) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran b1_slew_00 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
meas tran b1_end_00 find v(y) at=6n
print b1_delay_00 b1_slew_00 b1_end_00
destroy all

* B1 falls with A1 A2 = 01
alterparam a2_from = 1.8
alterparam a2_to = 1.8
reset
tran 1p 6n 0 5p
meas tran b1_delay_01 trig v(b1) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran b1_slew_01 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
meas tran b1_end_01 find v(y) at=6n
print b1_delay_01 b1_slew_01 b1_end_01
destroy all

* B1 falls with A1 A2 = 10
alterparam a1_from = 1.8
alterparam a1_to = 1.8
alterparam a2_from = 0
alterparam a2_to = 0
reset
tran 1p 6n 0 5p
meas tran b1_delay_10 trig v(b1) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran b1_slew_10 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
meas tran b1_end_10 find v(y) at=6n
print b1_delay_10 b1_slew_10 b1_end_10
destroy all

* A1 falls with A2 B1 = 10
* The energy is what VPWR and VPB deliver over the window, less the
* static draw at time zero over the same window and the load's C Vdd^2.
alterparam a1_from = 1.8
alterparam a1_to = 0
alterparam a2_from = 1.8
alterparam a2_to = 1.8
alterparam b1_from = 0
alterparam b1_to = 0
reset
tran 1p 6n 0 5p
let drawn = -(i(vpwr) + i(vpb))
meas tran a1_charge integ drawn from=0 to=6n
meas tran a1_static find drawn at=0
meas tran a1_end find v(y) at=6n
let a1_energy = 1.8 * (a1_charge - a1_static * 6e-9) - 12.1644e-15 * 1.8 * 1.8
print a1_energy a1_end
destroy all

quit
.endc

.end
