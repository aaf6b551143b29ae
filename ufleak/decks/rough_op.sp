$levels
reset
op
let ${state}_vpwr = i(vvpwr)
let ${state}_vpb = i(vvpb)
let ${state}_vgnd = i(vvgnd)
let ${state}_vnb = i(vvnb)
let ${state}_moving = v($moving)
print ${state}_vpwr ${state}_vpb ${state}_vgnd ${state}_vnb ${state}_moving
