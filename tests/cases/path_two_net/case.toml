corner = "tt_025C_1v80"
library = "ufleak"
window = 3e-9

[[run]]
from = "in"
edge = "rise"
to = "out"
output = "rise"
stages = ["u1/Y", "u2/Y"]

[[run]]
from = "in"
edge = "fall"
to = "out"
output = "fall"
stages = ["u1/Y", "u2/Y"]
