* Reference deck: sky130_fd_sc_hd__o22ai_1, B2 falling with A1 high and A2, B1 low, Y rising
* One input edge from the DC operating point, at slew 10 ps (a 16.667 ps 0 to 100% ramp) and
* 0.5 fF, with 50% delay and 20% to 80% slew points as the kit header sets them.
* tests/test_timing.py fills in the model library and the netlist.
.lib "$library" tt
.option gmin=1e-18 abstol=1e-15
.temp 25
$netlist
xdut a1 a2 b1 b2 vgnd vnb vpb vpwr y sky130_fd_sc_hd__o22ai_1
vvpwr vpwr 0 dc 1.8
vvpb vpb 0 dc 1.8
vvgnd vgnd 0 dc 0
vvnb vnb 0 dc 0
va1 a1 0 dc 1.8
va2 a2 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 pwl(0 1.8 50p 1.8 66.6667p 0)
cy y 0 0.5f
.control
set num_threads=1
tran 0.1p 1n 0 0.1p
meas tran delay trig v(b2) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
meas tran stack find v(xdut.a_307_297#) at=0
meas tran settled find v(y) at=1n
print delay slew stack settled
.endc
.end
