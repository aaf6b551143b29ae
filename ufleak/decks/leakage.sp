* ufleak $title $cell $process
.lib "$library" $process
.option $options
* Newton may take 400 iterations in an op, four times the default, because each op starts from
* the last state's solution. A trial of the design and validation sessions of nand3_1, o22ai_1
* and ufl_ebuf_1 at tt, ss and ff fell back to gmin stepping, which is refused, in 7 of 18 at the
* default and in none at 400.
.option itl1=400
$netlists
vvpwr rail_vpwr 0 dc 0
vvpb rail_vpb 0 dc 0
vvgnd rail_vgnd 0 dc 0
vvnb rail_vnb 0 dc 0
$sources
$hold
$copies
btemp echo_temp 0 v=temper
.control
set num_threads=1
$points
.endc
.end
